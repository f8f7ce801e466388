// rx_pkg: shared constants of the receive logic
package rx_pkg;
    // Sequencer states
    localparam logic [2:0] S_OFFSET_CAL = 3'd0;
    localparam logic [2:0] S_FREQ_ACQ   = 3'd1;
    localparam logic [2:0] S_PHASE_LOCK = 3'd2;
    localparam logic [2:0] S_TRAINED    = 3'd3;

    // Loop constants
    localparam logic [17:0] INTEG_TOP  = 18'(63 * 4096);     // integrator clamp, 63.0
    localparam logic [3:0]  C_INT_RST  = 4'd11;              // design review D10
    localparam logic [3:0]  C_PROP_RST = 4'd5;               // doc/logic.md, loop gains

    // Frequency detector and acquisition
    localparam int FINE_PPM       = 1620;   // DCO fine step, first-cut median at typical
    localparam int BAND_STEP_PPM  = 79000;  // DCO band step, first cut
    localparam int COUNT_32       = 512;    // clk250 counts over 32 refclk periods at lock
    localparam int COUNT_256      = 4096;   // over 256 periods
    // Integrator LSBs (1/4096 code) a count: 4096 * 1e6 / (16 * N * FINE_PPM), rounded
    localparam int K32  = (256_000_000 / 32 + FINE_PPM / 2) / FINE_PPM;
    localparam int K256 = (256_000_000 / 256 + FINE_PPM / 2) / FINE_PPM;
    // Half a band in N = 32 counts
    localparam int HALF_BAND_32 = (COUNT_32 * BAND_STEP_PPM / 2 + 500_000) / 1_000_000;
    // Band step in fine codes, 6.4 fixed point, before any is measured
    localparam logic [9:0] STEP_NOMINAL = 10'((BAND_STEP_PPM * 16 + FINE_PPM / 2) / FINE_PPM);

    // Hand-off thresholds and the neighbour-band margin (design review R6)
    localparam logic [5:0] CODE_LOW   = 6'd4;
    localparam logic [5:0] CODE_HIGH  = 6'd59;
    localparam logic [5:0] END_MARGIN = 6'd12;

    // State layout (ld_state, state): field LSB and width
    localparam int PHASE_L = 0;    localparam int PHASE_N = 2;    // reg_stage group counter
    localparam int P_L     = 2;    localparam int P_N     = 8;    // proportional cells
    localparam int ACC_L   = 10;   localparam int ACC_N   = 12;   // delta-sigma accumulator
    localparam int INTEG_L = 22;   localparam int INTEG_N = 18;   // integrator, 6.12
    localparam int BAND_L  = 40;   localparam int BAND_N  = 3;
    localparam int TRIM_L  = 43;   localparam int TRIM_N  = 24;   // trim0 lowest, 6 bits each
    localparam int SEQ_L   = 67;   localparam int SEQ_N   = 3;    // sequencer state
    localparam int DONE_L  = 70;   localparam int DONE_N  = 4;    // cal_done[3:0]
    localparam int FAIL_L  = 74;   localparam int FAIL_N  = 4;    // cal_fail[3:0]
    localparam int CINT_L  = 78;   localparam int CINT_N  = 4;    // CTRL c_int
    localparam int CPROP_L = 82;   localparam int CPROP_N = 4;    // CTRL c_prop
    localparam int LAST_L  = 86;   localparam int LAST_N  = 10;   // last band step learned, 6.4
    localparam int KNOWN_L = 96;   localparam int KNOWN_N = 7;    // band step b measured
    localparam int STEP_L  = 103;  localparam int STEP_N  = 70;   // band step b (b to b+1), 6.4
    localparam int STATE_W = 173;

    // State that rst_n gives (the start code, design review D2); used by the cosimulation
    // wrapper and the benches, not by rx_logic itself
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [STATE_W-1:0] START_STATE =
        {70'd0, 7'd0, STEP_NOMINAL, C_PROP_RST, C_INT_RST, 4'd0, 4'd0, S_OFFSET_CAL,
         24'd0, 3'd0, 18'd0, 12'd0, 8'd0, 2'd0};
    /* verilator lint_on UNUSEDPARAM */
endpackage
