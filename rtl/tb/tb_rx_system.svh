// tb_rx_system: bring-up in a behavioural lane

    logic              y_clk250 = 0, y_rst_n = 1, y_refclk = 0, y_ld = 0, y_we = 0, y_dead = 0;
    logic [3:0]        y_addr = 0, y_d4 = 0, y_e4 = 0;
    logic [7:0]        y_wdata = 0;
    logic [SW-1:0]     y_ld_state = rx_pkg::START_STATE;
    logic [2:0]        y_band, y_seq;
    logic [7:0]        y_r, y_c, y_p, y_rdata;
    logic [5:0]        y_t0, y_t1, y_t2, y_t3;
    logic [15:0]       y_word;
    logic              y_word_clk, y_dco_rst, y_cal, y_cal_b, y_trained;
    logic signed [5:0] y_vote;
    logic [5:0]        y_fine;
    logic [SW-1:0]     y_state;

    rx_logic sys (.clk250(y_clk250), .rst_n(y_rst_n), .refclk(y_refclk), .d4(y_d4), .e4(y_e4),
                  .reg_we(y_we), .reg_addr(y_addr), .reg_wdata(y_wdata), .ld(y_ld),
                  .ld_state(y_ld_state), .band(y_band), .r(y_r), .c(y_c), .p(y_p),
                  .trim0(y_t0), .trim1(y_t1), .trim2(y_t2), .trim3(y_t3), .cal(y_cal),
                  .cal_b(y_cal_b), .dco_rst(y_dco_rst), .word(y_word), .word_clk(y_word_clk),
                  .reg_rdata(y_rdata), .trained(y_trained), .state(y_state), .vote(y_vote),
                  .fine(y_fine), .seq_state(y_seq));

    // DCO law: 7.9 % a band, 0.162 % a fine cell, a proportional cell 1/16 of a fine cell
    localparam real BAND_RATIO = 1.079;
    localparam real FINE_RATIO = 1.00162;
    real y_f0 = 500.0e6 / (BAND_RATIO ** 3 * FINE_RATIO ** 33.3);
    real y_os [4] = '{20.0e-3, -33.0e-3, 80.0e-3, -0.9e-3};   // D0, E90, D180, E270 (V)
    real y_ui = 1000.0 / (1.0 + 100.0e-6);                    // transmitter at +100 ppm (ps)
    real y_tx0 = 137.0;
    logic y_bits [127];

    initial begin : tx_pattern
        logic [6:0] l;
        l = 7'h7F;
        for (int i = 0; i < 127; i++) begin
            y_bits[i] = l[6] ^ l[5];
            l = {l[5:0], y_bits[i]};
        end
    end

    function automatic real dco_f();
        real n;
        n = real'($countones(cells(y_r, y_c))) + real'($countones(y_p)) / 16.0;
        return y_f0 * BAND_RATIO ** real'(y_band) * FINE_RATIO ** n;
    endfunction

    function automatic real lvl(input longint i);
        return y_bits[int'(((i % 127) + 127) % 127)] ? 0.2 : -0.2;
    endfunction

    // Transmitter at the slicers: +/-200 mV, 80 ps linear edges
    function automatic real tx_v(input real t);
        real x, f, h;
        longint i;
        x = (t - y_tx0) / y_ui;
        i = longint'($floor(x));
        f = x - real'(i);
        h = 40.0 / y_ui;
        if (f < h)       return lvl(i - 1) + (lvl(i) - lvl(i - 1)) * (0.5 + f / (2.0 * h));
        if (f > 1.0 - h) return lvl(i) + (lvl(i + 1) - lvl(i)) * ((f - (1.0 - h)) / (2.0 * h));
        return lvl(i);
    endfunction

    function automatic logic y_slice(input real t, input int s, input logic [5:0] tr);
        real v, tj;
        tj = t + real'($dist_normal(y_seed, 0, 2000)) / 1000.0;     // 2 ps rms
        v  = y_cal ? 0.0 : tx_v(tj);
        return slice(v, y_os[s], tr, 1'b1);
    endfunction

    // DCO: a period starts at the D180 sample; clk250 rises every second period and the group
    // of the two periods before goes to the logic 1 ps later
    initial begin : dco
        real  t, T;
        int   k;
        logic [3:0] gd, ge;
        gd = 0; ge = 0; k = 0;
        forever begin
            if (y_dco_rst || y_dead) begin
                y_clk250 = 0;
                wait (!y_dco_rst && !y_dead);
                #5000;
                k = 0;
            end
            T = 1.0e12 / dco_f();
            t = $realtime;
            if (k % 2 == 0) begin
                y_clk250 = 1;
                y_d4 <= #1 gd;
                y_e4 <= #1 ge;
                gd[0] = y_slice(t, 2, y_t2);            ge[0] = y_slice(t + T / 4, 3, y_t3);
                gd[1] = y_slice(t + T / 2, 0, y_t0);    ge[1] = y_slice(t + 3 * T / 4, 1, y_t1);
            end else begin
                y_clk250 = 0;
                gd[2] = y_slice(t, 2, y_t2);            ge[2] = y_slice(t + T / 4, 3, y_t3);
                gd[3] = y_slice(t + T / 2, 0, y_t0);    ge[3] = y_slice(t + 3 * T / 4, 1, y_t1);
            end
            #(T);
            k++;
        end
    end

    initial forever #32000 y_refclk = ~y_refclk;

    // +skip_acq (the flow's activity run): when the calibration ends, a load puts the lock band
    // and code in the integrator and the sequencer in PHASE_LOCK, in place of FREQ_ACQ's counts
    initial if ($test$plusargs("skip_acq")) begin
        wait (y_rst_n === 1'b0);
        wait (y_rst_n === 1'b1 && y_seq == rx_pkg::S_FREQ_ACQ);
        y_ld_state = y_state;
        y_ld_state[rx_pkg::BAND_L +: 3] = 3'd3;
        y_ld_state[rx_pkg::INTEG_L +: 18] =
            18'($rtoi((33.3 + $ln(1000.0 / y_ui) / $ln(FINE_RATIO)) * 4096.0));
        y_ld_state[rx_pkg::SEQ_L +: 3] = rx_pkg::S_PHASE_LOCK;
        #1 y_ld = 1;
        #10000 y_ld = 0;
        $display("system: %0.2f us: loaded band 3, integrator %0.3f, PHASE_LOCK", $realtime / 1.0e6,
                 real'(y_ld_state[rx_pkg::INTEG_L +: 18]) / 4096.0);
    end

    // Record state changes, cal and dco_rst
    real y_t_release = 0.0, y_t_state [5];
    int  y_cal_rises = 0, y_dco_rst_rises = 0;
    always @(y_seq) begin
        if (y_seq <= 3) y_t_state[y_seq] = $realtime;
        $display("system: %8.2f us: state %0d band %0d fine %0d", $realtime / 1.0e6, y_seq, y_band, y_fine);
    end
    always @(posedge y_cal) y_cal_rises++;
    always @(posedge y_dco_rst) y_dco_rst_rises++;

    // Band, r and c change on one word_clk edge: at a hand-off the code jumps by a band step on
    // the edge that moves the band
    logic [2:0]  y_band_q = 0;
    logic [15:0] y_rc_q = 0;
    int          y_band_alone = 0, y_band_moves = 0;
    always @(posedge y_word_clk) begin
        #1;
        if (y_band != y_band_q && y_seq == rx_pkg::S_TRAINED && !y_dco_rst && !y_ld) begin
            y_band_moves++;
            if ({y_r, y_c} == y_rc_q || {y_r, y_c} != rc_ref(int'(y_fine))) y_band_alone++;
        end
        y_band_q = y_band;
        y_rc_q   = {y_r, y_c};
    end

    // Trace of the loop in PHASE_LOCK and TRAINED, one line a microsecond
    initial if ($test$plusargs("trace")) forever begin
        #1000000;
        if (y_seq >= 2)
            $display("trace: %8.2f us: state %0d band %0d integ %0.3f fine %0d vote %0d flips %0d dco %0.1f ppm",
                     $realtime / 1.0e6, y_seq, y_band, real'(y_state[rx_pkg::INTEG_L +: 18]) / 4096.0,
                     y_fine, y_vote, sys.u_seq.flips, (dco_f() / (1.0e6 / y_ui * 0.5e6) - 1.0) * 1.0e6);
    end

    task automatic y_write(input logic [3:0] a, input logic [7:0] v);
        @(negedge y_word_clk);
        y_we = 1; y_addr = a; y_wdata = v;
        @(posedge y_word_clk);
        #1 y_we = 0;
        @(posedge y_clk250) #1;         // the register file acts at the next clk250 edge
    endtask

    task automatic y_read(input logic [3:0] a, output logic [7:0] v);
        y_addr = a;
        #1 v = y_rdata;
    endtask

    // Wait for a condition in 1 us steps; returns the microseconds waited, -1 on time-out
    task automatic y_wait_trained(input int max_us, output int waited);
        waited = -1;
        for (int u = 0; u < max_us; u++) begin
            if (y_trained) begin waited = u; break; end
            #1000000;
        end
    endtask

    task automatic test_system;
        int          w;
        logic [7:0]  v, e_lo, e_hi;
        logic [23:0] trims;
        int          band0, dco_rises0, cal_rises0;

        $display("system: bring-up from rst_n");
        #1 y_rst_n = 0;
        #100000 y_rst_n = 1;
        y_t_release = $realtime;
        y_wait_trained(300, w);
        check(w >= 0, $sformatf("system: trained %0d us after rst_n (limit 200 us)", w));
        check(w >= 0 && w <= 200, "system: reset to trained within 200 us");
        if (w >= 0)
            $display("system: OFFSET_CAL %0.1f us, FREQ_ACQ %0.1f us, PHASE_LOCK %0.1f us",
                     (y_t_state[1] - y_t_state[0]) / 1.0e6, (y_t_state[2] - y_t_state[1]) / 1.0e6,
                     (y_t_state[3] - y_t_state[2]) / 1.0e6);
        // trims: D180's 80 mV is beyond the range, the others within 1.5 LSB
        check(y_state[rx_pkg::FAIL_L +: 4] == 4'b0100,
              $sformatf("system: cal_fail %b, expected 0100 (D180 beyond range)", y_state[rx_pkg::FAIL_L +: 4]));
        check($abs(y_os[0] - trim_v(y_t0)) <= 1.5 * LSB && $abs(y_os[1] - trim_v(y_t1)) <= 1.5 * LSB &&
              $abs(y_os[3] - trim_v(y_t3)) <= 1.5 * LSB && y_t2 == 6'h3F,
              $sformatf("system: trims %h %h %h %h", y_t0, y_t1, y_t2, y_t3));
        $display("system: trained at band %0d fine %0d", y_band, y_fine);

        // PRBS through the trained loop, counted from 5 us after training
        #5000000;
        y_write(4'd1, 8'h08);
        #20000000;
        y_read(4'd12, v);
        check(v[0] == 1, "system: PRBS checker locked 20 us after training");
        y_read(4'd10, e_lo); y_read(4'd11, e_hi);
        $display("system: %0d PRBS errors in 20 us trained", {e_hi, e_lo});
        check({e_hi, e_lo} == 0, $sformatf("system: %0d PRBS errors in 20 us trained", {e_hi, e_lo}));

        // Registers
        y_read(4'd0, v);  check(v == 8'h5B, $sformatf("regs: CTRL reset value %h (C_INT 11, C_PROP 5)", v));
        y_write(4'd0, 8'h3A);
        y_read(4'd0, v);  check(v == 8'h3A, $sformatf("regs: CTRL write and read %h", v));
        y_write(4'd0, 8'h5B);
        y_read(4'd2, v);  check(v == 8'h0B, $sformatf("regs: STATUS %h (TRAINED, no watchdog, no restart)", v));
        y_read(4'd3, v);  check(v == 8'h4F, $sformatf("regs: CAL %h", v));
        y_read(4'd4, v);  check(v == {5'd0, y_band}, $sformatf("regs: BAND %h", v));
        y_read(4'd5, v);  check(v[7:6] == 0 && v[5:0] == y_fine, $sformatf("regs: FINE %h", v));
        y_read(4'd9, v);  check(v == {2'd0, y_t3}, $sformatf("regs: TRIM3 %h", v));
        trims = {y_t3, y_t2, y_t1, y_t0};
        y_write(4'd6, 8'h25);
        @(posedge y_word_clk) #1;
        check(y_t0 == 6'h25, $sformatf("regs: TRIM0 write sets trim0 (%h)", y_t0));
        y_write(4'd6, {2'd0, trims[5:0]});
        @(posedge y_word_clk) #1;
        check({y_t3, y_t2, y_t1, y_t0} == trims, "regs: trims restored");

        // Drift: the DCO slows 300 ppm a microsecond until the band hands off
        band0 = int'(y_band);
        $display("system: drift from band %0d fine %0d", y_band, y_fine);
        y_write(4'd6 + 4'd4, 8'h00);   // PRBS_ERR is read only: no effect
        y_write(4'd1, 8'h08);          // clear the PRBS count
        for (int u = 0; u < 250 && int'(y_band) == band0; u++) begin
            repeat (10) begin #100000 y_f0 = y_f0 * (1.0 - 30.0e-6); end
        end
        #1;
        $display("system: hand-off to band %0d at fine %0d, state %0d", y_band, y_fine, y_seq);
        check(int'(y_band) == band0 + 1 && y_trained, "system: drift hands off to the band above, still trained");
        check(y_fine >= 5 && y_fine <= 20, $sformatf("system: code after the hand-off %0d (59 - band step)", y_fine));
        #25000000;
        begin
            real st;
            st = real'(y_state[rx_pkg::STEP_L + 10 * band0 +: 10]) / 16.0;
            $display("system: band step %0d learned %0.2f codes, law %0.2f", band0, st,
                     $ln(BAND_RATIO) / $ln(FINE_RATIO));
            check(y_state[rx_pkg::KNOWN_L + band0] &&
                  $abs(st - $ln(BAND_RATIO) / $ln(FINE_RATIO)) <= 1.5,
                  $sformatf("system: band step %0d learned %0.2f codes, law %0.2f", band0, st,
                            $ln(BAND_RATIO) / $ln(FINE_RATIO)));
        end
        y_read(4'd10, e_lo); y_read(4'd11, e_hi);
        $display("system: %0d PRBS errors across the hand-off", {e_hi, e_lo});
        check({e_hi, e_lo} == 0 && y_trained,
              $sformatf("system: %0d PRBS errors across the hand-off", {e_hi, e_lo}));

        check(y_band_moves > 0 && y_band_alone == 0,
              $sformatf("system: %0d hand-offs, %0d without r and c on the same edge", y_band_moves, y_band_alone));

        // Watchdog: clk250 stops
        dco_rises0 = y_dco_rst_rises;
        cal_rises0 = y_cal_rises;
        trims = {y_t3, y_t2, y_t1, y_t0};
        y_dead = 1;
        #(12 * 64000);
        check(y_dco_rst_rises == dco_rises0 + 1 && y_band == 0 && y_fine == 0,
              $sformatf("watchdog: dco_rst after clk250 stops (%0d), start code band %0d fine %0d",
                        y_dco_rst_rises - dco_rises0, y_band, y_fine));
        y_dead = 0;
        y_wait_trained(300, w);
        check(w >= 0, $sformatf("watchdog: trained again %0d us after the restart", w));
        check(y_cal_rises == cal_rises0 && {y_t3, y_t2, y_t1, y_t0} == trims,
              "watchdog: no calibration, trims kept");
        y_read(4'd2, v);
        check(v[4] == 1 && v[3] == 1, $sformatf("watchdog: STATUS %h shows the sticky bit", v));

        // Fine end of band 7: loaded in lock at code 60, the DCO drifts slower until the code
        // pins at 63.0 and the sequencer acquires again
        y_f0 = 500.0e6 / (1.0 - 100.0e-6) / (BAND_RATIO ** 7 * FINE_RATIO ** 60);
        y_ld_state = y_state;
        y_ld_state[rx_pkg::BAND_L +: 3] = 3'd7;
        y_ld_state[rx_pkg::INTEG_L +: 18] = 18'(60 * 4096);
        y_ld_state[rx_pkg::SEQ_L +: 3] = rx_pkg::S_TRAINED;
        #1 y_ld = 1;
        #10000 y_ld = 0;
        #5000000;
        for (int u = 0; u < 60 && y_seq == rx_pkg::S_TRAINED; u++)
            repeat (10) begin #100000 y_f0 = y_f0 * (1.0 - 30.0e-6); end
        check(y_seq == rx_pkg::S_FREQ_ACQ,
              $sformatf("band 7 end: state %0d after the fine code pinned", y_seq));

        // Manual codes
        y_write(4'd4, 8'd2);
        y_write(4'd5, 8'd40);
        y_write(4'd1, 8'h02);
        repeat (4) @(posedge y_word_clk);
        #1 check(y_band == 2 && y_fine == 40 && {y_r, y_c} == rc_ref(40),
                 $sformatf("manual codes: band %0d fine %0d", y_band, y_fine));
        y_write(4'd1, 8'h00);
        repeat (4) @(posedge y_word_clk);
        #1 check(y_seq == rx_pkg::S_FREQ_ACQ, $sformatf("manual codes off: acquires again (state %0d)", y_seq));
    endtask
