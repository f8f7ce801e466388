// rx_cosim: rx_logic for the lane's d_cosim
`timescale 1ps/1ps
module rx_cosim (
    // Vectors (also in doc/logic.md; ivlng maps each node list most significant bit first):
    //   din[11:0]  = {refclk, ld, rst_n, clk250, e4[3:0], d4[3:0]}
    //   dout[77:0] = {trained, vote[5:0], word[15:0], word_clk, dco_rst, cal_b, cal,
    //                 trim3, trim2, trim1, trim0, p[7:0], c[7:0], r[7:0], band[2:0]}
    //   band [2:0], r [10:3], c [18:11], p [26:19], trim0 [32:27], trim1 [38:33], trim2 [44:39],
    //   trim3 [50:45], cal 51, cal_b 52, dco_rst 53, word_clk 54, word [70:55], vote [76:71],
    //   trained 77.
    // ivlng carries at most 32 bits a port, so dout goes out as dout_2 [77:64], dout_1 [63:32] and
    // dout_0 [31:0], declared in that order. It also drops outputs set at time 0: dout is held at
    // zero until 2 ps.
    //
    // logic_state.txt in the working folder: one line holding the state as exactly 44 hex
    // digits (rx_pkg layout), read at time 0. A missing, short or garbled file, or a field out of
    // range, prints a line starting with "rx_cosim: ERROR" and loads the start state instead.
    input  logic [11:0]  din,
    output logic [77:64] dout_2,
    output logic [63:32] dout_1,
    output logic [31:0]  dout_0
);
    localparam int STATE_DIGITS = (rx_pkg::STATE_W + 3) / 4;

    logic [rx_pkg::STATE_W-1:0] ld_state = rx_pkg::START_STATE;
    logic               loaded   = 1'b0;

    // Read and check the state file
    initial begin : read_state
        integer              fd;
        integer              ch;
        integer              digits;
        logic                bad;
        logic [4*STATE_DIGITS-1:0] v;
        logic [3:0]          nib;
        digits = 0;
        bad    = 1'b0;
        v      = '0;
        fd = $fopen("logic_state.txt", "r");
        if (fd == 0) begin
            $display("rx_cosim: ERROR: cannot open logic_state.txt; loading the start state");
        end else begin
            ch = $fgetc(fd);
            while (ch != -1 && ch != 10 && ch != 13) begin
                nib = 4'd0;
                if (ch >= 48 && ch <= 57)       nib = 4'(ch - 48);
                else if (ch >= 97 && ch <= 102) nib = 4'(ch - 87);
                else if (ch >= 65 && ch <= 70)  nib = 4'(ch - 55);
                else if (ch != 32 && ch != 9)   bad = 1'b1;
                if (ch != 32 && ch != 9) begin
                    v      = {v[4*STATE_DIGITS-5:0], nib};
                    digits = digits + 1;
                end
                ch = $fgetc(fd);
            end
            $fclose(fd);
            if (bad)
                $display("rx_cosim: ERROR: logic_state.txt holds a character that is not hex; loading the start state");
            else if (digits != STATE_DIGITS)
                $display("rx_cosim: ERROR: logic_state.txt holds %0d hex digits, not %0d; loading the start state",
                         digits, STATE_DIGITS);
            else if (v[4*STATE_DIGITS-1:rx_pkg::STATE_W] != '0)
                $display("rx_cosim: ERROR: logic_state.txt is wider than %0d bits; loading the start state", rx_pkg::STATE_W);
            else if (v[rx_pkg::INTEG_L +: rx_pkg::INTEG_N] > rx_pkg::INTEG_TOP)
                $display("rx_cosim: ERROR: integrator %h above 63.0; loading the start state", v[rx_pkg::INTEG_L +: rx_pkg::INTEG_N]);
            else if (v[rx_pkg::SEQ_L +: rx_pkg::SEQ_N] > rx_pkg::S_TRAINED)
                $display("rx_cosim: ERROR: sequencer state %0d unknown; loading the start state", v[rx_pkg::SEQ_L +: rx_pkg::SEQ_N]);
            else
                ld_state = v[rx_pkg::STATE_W-1:0];
        end
        $display("rx_cosim: band %0d integrator %h acc %h p %h phase %0d state %0d c_int %0d c_prop %0d",
                 ld_state[rx_pkg::BAND_L +: rx_pkg::BAND_N], ld_state[rx_pkg::INTEG_L +: rx_pkg::INTEG_N], ld_state[rx_pkg::ACC_L +: rx_pkg::ACC_N],
                 ld_state[rx_pkg::P_L +: rx_pkg::P_N], ld_state[rx_pkg::PHASE_L +: rx_pkg::PHASE_N], ld_state[rx_pkg::SEQ_L +: rx_pkg::SEQ_N],
                 ld_state[rx_pkg::CINT_L +: rx_pkg::CINT_N], ld_state[rx_pkg::CPROP_L +: rx_pkg::CPROP_N]);
        // Raise the load only once the decoded load values have settled
        /* verilator lint_off STMTDLY */
        #1 loaded = 1'b1;
        /* verilator lint_on STMTDLY */
    end

    logic               ld_core;
    logic [2:0]         band;
    logic [7:0]         r, c, p;
    logic [5:0]         trim0, trim1, trim2, trim3;
    logic               cal, cal_b, dco_rst, word_clk, trained;
    logic [15:0]        word;
    logic signed [5:0]  vote;
    // Observation outputs for the model; the lane reads dout only (kept for $dumpvars)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]         reg_rdata;
    logic [5:0]         fine;
    logic [2:0]         seq_state;
    logic [rx_pkg::STATE_W-1:0] state;
    /* verilator lint_on UNUSEDSIGNAL */

    assign ld_core = din[10] & loaded;

    rx_logic u_logic (
        .clk250(din[8]), .rst_n(din[9]), .refclk(din[11]), .d4(din[3:0]), .e4(din[7:4]),
        .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0), .ld(ld_core), .ld_state(ld_state),
        .band(band), .r(r), .c(c), .p(p), .trim0(trim0), .trim1(trim1), .trim2(trim2),
        .trim3(trim3), .cal(cal), .cal_b(cal_b), .dco_rst(dco_rst), .word(word),
        .word_clk(word_clk), .reg_rdata(reg_rdata), .trained(trained), .state(state),
        .vote(vote), .fine(fine), .seq_state(seq_state));

    logic [77:0] dout;
    logic        out_en = 1'b0;

    /* verilator lint_off STMTDLY */
    initial #2 out_en = 1'b1;
    /* verilator lint_on STMTDLY */

    assign dout   = out_en ? {trained, vote, word, word_clk, dco_rst, cal_b, cal,
                              trim3, trim2, trim1, trim0, p, c, r, band} : '0;
    assign dout_2 = dout[77:64];
    assign dout_1 = dout[63:32];
    assign dout_0 = dout[31:0];
endmodule
