`timescale 1ps/1ps
// rx_cosim: d_cosim wrapper of rx_logic for the transistor lane (ngspice XSPICE d_cosim with
// Icarus Verilog through ivlng). One input vector and one output vector, the output carried as
// two ports for ivlng's sake (below; Cirlock notes on tools, ngspice):
//   din[10:0]  = {ld, rst_n, clk250, e4[3:0], d4[3:0]}
//                d4 = din[3:0], e4 = din[7:4], clk250 = din[8], rst_n = din[9], ld = din[10]
//   dout[50:0] = {dout_hi, dout_lo} =
//                {vote[5:0] (two's complement), word[15:0], word_clk, dco_rst, p[7:0], c[7:0],
//                 r[7:0], band[2:0]}
//                band = dout[2:0], r = dout[10:3], c = dout[18:11], p = dout[26:19],
//                dco_rst = dout[27], word_clk = dout[28], word = dout[44:29], vote = dout[50:45]
// ivlng maps d_cosim's node lists most significant bit first: the instance's input list is
// [ld rst_n clk250 e3 e2 e1 e0 d3 d2 d1 d0] and its output list starts with vote[5].
// ivlng (ngspice 45) carries at most 32 bits a port (one 32-bit VPI word): a 33-bit port loses
// its low bits and wider ones fail. dout is therefore declared as two ports, dout[50:32] then
// dout[31:0]; ivlng keeps the declaration order, so d_cosim's output list is exactly that of one
// 51-bit vector, most significant bit first: vote[5] ... band[0].
// ivlng also drops output changes that the Verilog makes on its own at time 0 (before the first
// input from ngspice): dout is held at zero until 2 ps, so that every bit that is 1 then reaches
// ngspice as a change. Set the d_cosim model's `delay` (its default is 1 ns).
//
// State to load: the text file `logic_state.txt` in the simulator's working folder, read at
// time 0, one value a line in hex, in this order:
//   band (0..7), integrator (18 bits, code * 4096, 0..3F000), dsm accumulator (12 bits),
//   p (8 bits), word phase (0..3)
// e.g. "5\n14800\n800\n07\n1\n" is band 5, integrator 20.5, accumulator 2048, p[2:0] on,
// phase 1. rx_logic's header gives each field's meaning. ld comes from din[10]; the deck holds it
// high for the first few hundred ps. The load reaches rx_logic (ld_core) 1 ps after the file has
// been read, once the decoded load values (rowcol of the loaded code) have settled: a rising ld
// in the same time step as its data would load stale codes. A missing or short file, or a field out
// of range, prints an ERROR line and loads the start code instead (band 3, 32.0, 0, 0, 0).
//
// C_INT and C_PROP are the parameters' values unless the simulator's arguments give
// +c_int=<n> or +c_prop=<n> (d_cosim sim_args after the .vvp file; ngspice lower-cases them).
module rx_cosim #(
    parameter int C_INT  = 8,
    parameter int C_PROP = 3
) (
    input  logic [10:0]  din,
    output logic [50:32] dout_hi,
    output logic [31:0]  dout_lo
);
    logic [42:0] ld_state = {3'd3, 18'(32 * 4096), 12'd0, 8'd0, 2'd0};
    logic        loaded   = 1'b0;
    logic [3:0]  c_int    = 4'(C_INT);
    logic [3:0]  c_prop   = 4'(C_PROP);

    initial begin : read_state
        integer   fd;
        integer   got;
        integer   arg;
        reg [31:0] v [0:4];
        got = 0;
        // ngspice passes sim_args in lower case: +c_int=<n>, +c_prop=<n>
        if ($value$plusargs("c_int=%d", arg) || $value$plusargs("C_INT=%d", arg)) begin
            if (arg >= 0 && arg <= 12) c_int = 4'(arg);
            else $display("rx_cosim: ERROR: +C_INT=%0d outside 0..12; keeping %0d", arg, c_int);
        end
        if ($value$plusargs("c_prop=%d", arg) || $value$plusargs("C_PROP=%d", arg)) begin
            if (arg >= 0 && arg <= 8) c_prop = 4'(arg);
            else $display("rx_cosim: ERROR: +C_PROP=%0d outside 0..8; keeping %0d", arg, c_prop);
        end
        fd = $fopen("logic_state.txt", "r");
        if (fd == 0) begin
            $display("rx_cosim: ERROR: cannot open logic_state.txt; loading the start code");
        end else begin
            for (int i = 0; i < 5; i++)
                if ($fscanf(fd, "%h", v[i]) == 1) got = got + 1;
            $fclose(fd);
            if (got != 5)
                $display("rx_cosim: ERROR: logic_state.txt holds %0d of 5 values; loading the start code", got);
            else if (v[0] > 7 || v[1] > 32'h3F000 || v[2] > 32'hFFF || v[3] > 32'hFF || v[4] > 3)
                $display("rx_cosim: ERROR: logic_state.txt value out of range; loading the start code");
            else
                ld_state = {v[0][2:0], v[1][17:0], v[2][11:0], v[3][7:0], v[4][1:0]};
        end
        $display("rx_cosim: band %0d integrator %h acc %h p %h phase %0d C_INT %0d C_PROP %0d",
                 ld_state[42:40], ld_state[39:22], ld_state[21:10], ld_state[9:2],
                 ld_state[1:0], c_int, c_prop);
        /* verilator lint_off STMTDLY */
        #1 loaded = 1'b1;
        /* verilator lint_on STMTDLY */
    end

    logic                ld_core;
    logic [2:0]          band;
    logic [7:0]          r, c, p;
    logic [15:0]         word;
    logic                word_clk, dco_rst;
    logic signed [5:0]   vote;
    // fine and state are rx_logic's observation outputs for the model; the lane reads the codes
    // through dout only, so they end here (waiver reasoned: kept for $dumpvars and debug).
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0]          fine;
    logic [42:0]         state;
    /* verilator lint_on UNUSEDSIGNAL */

    assign ld_core = din[10] & loaded;

    rx_logic u_logic (
        .clk250   (din[8]),
        .rst_n    (din[9]),
        .d4       (din[3:0]),
        .e4       (din[7:4]),
        .c_int    (c_int),
        .c_prop   (c_prop),
        .band_up  (1'b0),
        .band_dn  (1'b0),
        .ld       (ld_core),
        .ld_state (ld_state),
        .band     (band),
        .r        (r),
        .c        (c),
        .p        (p),
        .word     (word),
        .word_clk (word_clk),
        .dco_rst  (dco_rst),
        .vote     (vote),
        .fine     (fine),
        .state    (state)
    );

    logic [50:0] dout;
    logic        out_en = 1'b0;

    /* verilator lint_off STMTDLY */
    initial #2 out_en = 1'b1;    // simulation wrapper: release dout after the load (see above)
    /* verilator lint_on STMTDLY */

    assign dout    = out_en ? {vote, word, word_clk, dco_rst, p, c, r, band} : '0;
    assign dout_hi = dout[50:32];
    assign dout_lo = dout[31:0];
endmodule
