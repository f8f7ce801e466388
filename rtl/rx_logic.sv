// rx_logic: Cirlock receive logic
module rx_logic
    import rx_pkg::*;
(
    input  logic               clk250,
    input  logic               rst_n,
    input  logic               refclk,
    input  logic [3:0]         d4,
    input  logic [3:0]         e4,
    input  logic               reg_we,
    input  logic [3:0]         reg_addr,
    input  logic [7:0]         reg_wdata,
    input  logic               ld,
    input  logic [STATE_W-1:0] ld_state,
    output logic [2:0]         band,
    output logic [7:0]         r,
    output logic [7:0]         c,
    output logic [7:0]         p,
    output logic [5:0]         trim0,
    output logic [5:0]         trim1,
    output logic [5:0]         trim2,
    output logic [5:0]         trim3,
    output logic               cal,
    output logic               cal_b,
    output logic               dco_rst,
    output logic [15:0]        word,
    output logic               word_clk,
    output logic [7:0]         reg_rdata,
    output logic               trained,
    output logic [STATE_W-1:0] state,
    output logic signed [5:0]  vote,
    output logic [5:0]         fine,
    output logic [2:0]         seq_state
);
    // Interface stub: the loop at fixed gains, no sequencer yet
    logic [1:0]        phase;
    logic [3:0]        cap_d, cap_e;
    logic              cap_v;
    logic signed [5:0] vote_w;
    logic [17:0]       integ;
    logic signed [17:0] step;
    logic              clamp_lo, clamp_hi;
    logic [11:0]       acc;
    logic [5:0]        n_d, n_l;
    logic [7:0]        r_d, c_d, r_l, c_l;

    reg_stage u_reg (
        .clk250(clk250), .rst_n(rst_n), .ld(ld), .ld_phase(ld_state[PHASE_L +: PHASE_N]),
        .d4(d4), .e4(e4), .phase(phase), .word_clk(word_clk), .cap_d(cap_d), .cap_e(cap_e),
        .cap_v(cap_v), .wd(word));

    bbpd_vote u_vote (
        .clk250(clk250), .rst_n(rst_n), .ld(ld), .phase(phase), .cap_d(cap_d), .cap_e(cap_e),
        .cap_v(cap_v), .vote(vote_w));

    always_ff @(posedge word_clk or negedge rst_n or posedge ld) begin
        if (!rst_n)   vote <= '0;
        else if (ld)  vote <= '0;
        else          vote <= vote_w;
    end

    prop_path u_prop (
        .clk(word_clk), .rst_n(rst_n), .ld(ld), .ld_p(ld_state[P_L +: P_N]), .vote(vote_w),
        .c_prop(rx_pkg::C_PROP_RST), .p(p));

    integrator u_int (
        .clk(word_clk), .rst_n(rst_n), .ld(ld), .ld_acc(ld_state[INTEG_L +: INTEG_N]),
        .vote(vote_w), .c_int(rx_pkg::C_INT_RST), .acc(integ), .step(step), .clamp_lo(clamp_lo),
        .clamp_hi(clamp_hi));

    dsm1 u_dsm (
        .clk(word_clk), .rst_n(rst_n), .ld(ld), .ld_acc(ld_state[ACC_L +: ACC_N]),
        .ld_x(ld_state[INTEG_L +: INTEG_N]), .x(integ), .step(step), .clamp_lo(clamp_lo),
        .clamp_hi(clamp_hi), .acc(acc), .n(fine), .n_d(n_d), .n_l(n_l));

    rowcol u_rc_d (.n(n_d), .r(r_d), .c(c_d));
    rowcol u_rc_l (.n(n_l), .r(r_l), .c(c_l));

    always_ff @(posedge word_clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            r <= '0;  c <= '0;  band <= '0;
        end else if (ld) begin
            r <= r_l; c <= c_l; band <= ld_state[BAND_L +: BAND_N];
        end else begin
            r <= r_d; c <= c_d;
        end
    end

    assign trim0 = '0;  assign trim1 = '0;  assign trim2 = '0;  assign trim3 = '0;
    assign cal = 1'b0;  assign cal_b = 1'b1;
    assign dco_rst = ~rst_n;
    assign trained = 1'b0;
    assign seq_state = S_OFFSET_CAL;
    assign reg_rdata = {reg_we, reg_addr[0], refclk, 5'd0} & 8'd0;
    assign state = {ld_state[STATE_W-1:BAND_L+BAND_N], band, integ, acc, p, phase};
endmodule
