// rx_logic: Cirlock receive logic, first cut: the CDR loop from the deserialisers' groups to
// the DCO codes (Cirlock architecture, Logic).
//
// Data path and clocks
//   clk250:   reg_stage: capture register, 16-bit word buffer, word_clk = clk250 / 4
//             bbpd_vote: UP/DN flags and counts group by group, into a count buffer; the
//             word's vote is decoded from it
//   word_clk: vote --> integrator(C_INT: registered step, then clamped sum) --> dsm1 --> rowcol
//                  |     --> r, c (registered)
//                  \--> prop_path(C_PROP) --> p;   vote_q (observation)
//   band: the start code or the loaded band, stepped by band_up / band_dn (the sequencer's,
//   next issue).
//
// Bit order (the lane relies on it): d4[k] in time order, d4[0] the earliest bit of its 4 ns
// group; e4[k] is the edge sample half a UI after d4[k], between d4[k] and d4[k+1]; e4[3] lies
// between d4[3] and the next group's d4[0]. A word is 4 groups in time order: word[4g+k] is
// group g's d4[k], word[0] the earliest bit; its 16 edge samples follow the same order.
// `word` changes 4 ns after word_clk's rising edge and is read on its next rising edge.
//
// Loop latency, counted in the register stage (the Icarus bench rtl/tb/tb_rx_logic.sv counts
// it): the clk250 edge that captures a word's last group is E0; E1 registers that group's vote
// flags and loads the word buffer; E2 loads the word's vote counts; word_clk rises at E4: the
// integrator's step, vote_q and p change (1 word clock after E0); the next word_clk edge, E8,
// moves the integrator, the delta-sigma and r, c (2 word clocks after E0). For the word's first
// group, captured at E0 - 3, that is 1.75 and 2.75 word clocks; the deserialiser adds at most
// one clk250 period (0.25 word clock) from the slicer decision to the capture, so a slicer
// decision reaches p within 2 and r, c within 3 word clocks (limit 4 word clocks).
//
// Reset: rst_n (asynchronous, active low) resets band, r, c, p, the integrator and the
// delta-sigma to the start code: band 3, n = 32 (integrator 32.0, accumulator 0), p all off.
// dco_rst = ~rst_n: a single inversion of the pin, so it is high for exactly as long as rst_n is
// low and has no glitch. No synchroniser is needed on rst_n's release: dco_rst holds the ring
// (and with it clk250) at rest during reset, and the first clk250 edge comes only after the ring
// starts, some ns after the release.
//
// State-load port (design review R3): ld is an asynchronous load (like an asynchronous reset
// that loads data, `posedge ld` in each state register; rst_n has priority). While ld is high
// the outputs show the loaded codes; when it falls the loop runs on from that state at the next
// clk250 edge. ld_state must be settled before ld rises (in simulation: not in the same time
// step, or the registers take the decoded codes of the old state), and ld must fall a recovery
// time before a clk250 rising edge.
//   ld_state = {band[2:0], integrator[17:0], dsm accumulator[11:0], p[7:0], word phase[1:0]}
//            = bits [42:40], [39:22], [21:10], [9:2], [1:0].
// The word phase is reg_stage's group counter: the index in its word of the group held in the
// capture register, so the first clk250 edge after the load captures group (phase + 1) mod 4 of
// a word. The fine code shown is n = integrator[17:12] + (accumulator < integrator[11:0]) (see
// dsm1). The pending vote (the integrator's registered step) and the word being assembled are
// cleared by a load; that partial word votes only over the groups captured after it. The
// integrator value loaded must lie in 0..63.0 (0..258048). `state` gives the same fields, for
// the model's hand-over to the transistor lane.
//
// Next issue, places left for: freq_detect (counts clk250 over refclk, drives the band and loads
// the integrator through the sequencer), offset_cal (trims, cal), sequencer (drives band_up,
// band_dn at codes 4 and 59 with the integrator's reload; holds the vote outside PHASE_LOCK and
// TRAINED), watchdog (ORs into dco_rst and the logic reset), prbs7_check (on `word`), regs
// (drives c_int, c_prop, status).
module rx_logic (
    input  logic              clk250,
    input  logic              rst_n,
    input  logic [3:0]        d4,
    input  logic [3:0]        e4,
    input  logic [3:0]        c_int,     // integral gain: 2^-C_INT fine codes per vote (0..12)
    input  logic [3:0]        c_prop,    // proportional cells used (0..8)
    input  logic              band_up,   // band step, word-clock domain (the sequencer's, next
    input  logic              band_dn,   //   issue; tied low until then)
    input  logic              ld,
    input  logic [42:0]       ld_state,
    output logic [2:0]        band,
    output logic [7:0]        r,
    output logic [7:0]        c,
    output logic [7:0]        p,
    output logic [15:0]       word,
    output logic              word_clk,
    output logic              dco_rst,
    output logic signed [5:0] vote,      // vote of the last word (observation)
    output logic [5:0]        fine,      // fine code n that r, c show (observation)
    output logic [42:0]       state      // same layout as ld_state
);
    localparam logic [2:0] BAND_START = 3'd3;
    localparam logic [7:0] R_START    = 8'b0000_1111;   // rowcol(32): rows 0..3 full
    localparam logic [7:0] C_START    = 8'b0000_0000;   // row 4 (even), col 0

    // ---------------------------------------------------------------- state-load fields
    logic [2:0]  ld_band;
    logic [17:0] ld_integ;
    logic [11:0] ld_acc;
    logic [7:0]  ld_p;
    logic [1:0]  ld_phase;

    assign ld_band  = ld_state[42:40];
    assign ld_integ = ld_state[39:22];
    assign ld_acc   = ld_state[21:10];
    assign ld_p     = ld_state[9:2];
    assign ld_phase = ld_state[1:0];

    // ---------------------------------------------------------------- 250 MHz register stage
    logic [1:0]        phase;
    logic [3:0]        cap_d, cap_e;
    logic              cap_v;
    logic [15:0]       wd;
    logic signed [5:0] vote_w;    // vote of the word in the buffer, decoded from registered counts

    reg_stage u_reg (
        .clk250   (clk250),
        .rst_n    (rst_n),
        .ld       (ld),
        .ld_phase (ld_phase),
        .d4       (d4),
        .e4       (e4),
        .phase    (phase),
        .word_clk (word_clk),
        .cap_d    (cap_d),
        .cap_e    (cap_e),
        .cap_v    (cap_v),
        .wd       (wd)
    );

    bbpd_vote u_vote (
        .clk250 (clk250),
        .rst_n  (rst_n),
        .ld     (ld),
        .phase  (phase),
        .cap_d  (cap_d),
        .cap_e  (cap_e),
        .cap_v  (cap_v),
        .vote   (vote_w)
    );

    assign word = wd;

    // ---------------------------------------------------------------- word clock: vote
    logic signed [5:0] vote_q;    // vote at the last word clock (observation; the integrator
                                  // registers its own scaled copy)

    always_ff @(posedge word_clk or negedge rst_n or posedge ld) begin
        if (!rst_n)
            vote_q <= '0;
        else if (ld)
            vote_q <= '0;
        else
            vote_q <= vote_w;
    end

    assign vote = vote_q;

    // ---------------------------------------------------------------- proportional path
    prop_path u_prop (
        .clk    (word_clk),
        .rst_n  (rst_n),
        .ld     (ld),
        .ld_p   (ld_p),
        .vote   (vote_w),
        .c_prop (c_prop),
        .p      (p)
    );

    // ---------------------------------------------------------------- integral path
    logic [17:0]        integ;
    logic signed [17:0] step;
    logic               clamp_lo, clamp_hi;
    logic [11:0]        acc;
    logic [5:0]         n_d, n_l;

    integrator u_int (
        .clk      (word_clk),
        .rst_n    (rst_n),
        .ld       (ld),
        .ld_acc   (ld_integ),
        .vote     (vote_w),
        .c_int    (c_int),
        .acc      (integ),
        .step     (step),
        .clamp_lo (clamp_lo),
        .clamp_hi (clamp_hi)
    );

    dsm1 u_dsm (
        .clk      (word_clk),
        .rst_n    (rst_n),
        .ld       (ld),
        .ld_acc   (ld_acc),
        .ld_x     (ld_integ),
        .x        (integ),
        .step     (step),
        .clamp_lo (clamp_lo),
        .clamp_hi (clamp_hi),
        .acc      (acc),
        .n        (fine),
        .n_d      (n_d),
        .n_l      (n_l)
    );

    // Row and column codes, registered so that the DCO array sees flop outputs only. The next and
    // the load values are decoded apart, so the asynchronous load value never depends on ld.
    logic [7:0] r_d, c_d, r_l, c_l;

    rowcol u_rc_d (.n(n_d), .r(r_d), .c(c_d));
    rowcol u_rc_l (.n(n_l), .r(r_l), .c(c_l));

    always_ff @(posedge word_clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            r <= R_START;
            c <= C_START;
        end else if (ld) begin
            r <= r_l;
            c <= c_l;
        end else begin
            r <= r_d;
            c <= c_d;
        end
    end

    // ---------------------------------------------------------------- band
    // Stepped by one at a word clock with band_up or band_dn, held at 0 and 7. The sequencer
    // (next issue) drives the steps at fine codes 4 and 59, with the integrator's reload.
    always_ff @(posedge word_clk or negedge rst_n or posedge ld) begin
        if (!rst_n)
            band <= BAND_START;
        else if (ld)
            band <= ld_band;
        else if (band_up && !band_dn && band != 3'd7)
            band <= band + 3'd1;
        else if (band_dn && !band_up && band != 3'd0)
            band <= band - 3'd1;
    end

    // ---------------------------------------------------------------- DCO start-up hold
    assign dco_rst = ~rst_n;

    assign state = {band, integ, acc, p, phase};
endmodule
