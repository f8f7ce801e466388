// sequencer: bring-up and band hand-offs
module sequencer
(
    input  logic               clk,          // clk250 through the word gate
    input  logic               rst_n,        // rst_n and the watchdog
    input  logic               ld,
    input  logic [2:0]         ld_seq,
    input  logic [2:0]         ld_band,
    input  logic [9:0]         ld_last,
    input  logic [6:0]         ld_known,
    input  logic [69:0]        ld_step,
    // calibration
    input  logic               cal_ok,       // every slicer calibrated since rst_n
    input  logic               cal_end,      // offset_cal done
    input  logic               recal,        // register request, one word clock
    output logic               cal_start,
    // frequency detector
    input  logic               ref_tog,
    input  logic               fd_done,
    input  logic [13:0]        fd_count,
    output logic               fd_start,
    output logic               fd_n256,
    // loop
    input  logic signed [5:0]  vote,
    input  logic [17:0]        integ,
    input  logic               manual,
    input  logic [2:0]         band_man,
    input  logic [5:0]         fine_man,
    output logic               sload,
    output logic [17:0]        sload_val,
    output logic               loop_run,
    output logic [2:0]         band,
    // status and state
    output logic [2:0]         seq,
    output logic               trained,
    output logic [2:0]         restarts,
    output logic [9:0]         last_step,
    output logic [6:0]         known,
    output logic [69:0]        steps
);
    // Time-outs in refclk periods, twice each state's worst case
    localparam logic [11:0] T_CAL  = 12'd625;    // 2 x 20 us
    localparam logic [11:0] T_ACQ  = 12'd3200;   // 2 x 102 us: 9 counts at N = 32, 5 at 256
    localparam logic [11:0] T_LOCK = 12'd1563;   // 2 x 50 us
    localparam logic [10:0] SETTLE_WORDS = 11'd1023;
    localparam logic [9:0]  STEP_MIN = 10'(24 * 16);   // band steps accepted, 6.4
    localparam logic [9:0]  STEP_MAX = 10'(54 * 16);

    // Acquisition steps
    typedef enum logic [2:0] {FA_BAND, FA_NEIGH, FA_FINE, FA_H59, FA_NUP, FA_H4, FA_NDN, FA_END} fa_t;
    // One count: codes loaded, detector started, count scaled (three word clocks), count taken
    typedef enum logic [2:0] {M_SET, M_RUN, M_DIFF, M_MUL, M_CALC, M_TAKE} m_t;

    logic [2:0]  st;
    fa_t         fa;
    m_t          ms;
    logic [2:0]  mband;             // band and code of the count
    logic [5:0]  mcode;
    logic [2:0]  lock_band;         // band chosen
    logic [5:0]  lock_code;
    logic signed [28:0] k_prev, k_lock;   // N = 32 counts of the band below and the lock band,
                                          // as (512 - count) x K32
    logic [5:0]  n_prev;            // code of the band below's count
    logic        have_prev;
    logic [13:0] c_59, c_4;
    logic [9:0]  step_est;          // 6.4
    logic [17:0] x0;                // integrator value found
    logic        lreq;              // load band and integrator at the next clock
    logic [17:0] lval;
    logic [2:0]  lband;
    logic        tick, tog_q;
    logic [11:0] tcnt;
    logic        recal_pend;
    logic [5:0]  wcnt;
    logic [6:0]  flips;
    logic        lsign, lsign_v;
    logic        ho_pend;           // hand-off waiting for its load
    logic        settling;
    logic [10:0] scnt;
    logic        s_up;
    logic [2:0]  s_bound;
    logic [9:0]  s_x;               // integrator at the hand-off, 6.4
    logic        man_q;
    // Inputs from the clk250 logic, taken at the word enable
    logic        fd_done_q, cal_end_q, cal_ok_q, rt_q;
    logic        in_v;              // the inputs have been taken since the reset or load
    logic signed [5:0] vq;          // the vote, a word later, for PHASE_LOCK's count
    logic [13:0] cnt_q;
    // The count's arithmetic, one stage a word clock
    logic signed [14:0] diff_q;     // count difference
    logic signed [28:0] corr_q;     // count difference in integrator LSBs
    logic [5:0]  n_q;               // fine code of an N = 32 count at code 32
    logic [9:0]  stf_q;             // band step of two N = 32 counts
    logic [9:0]  meas_q;            // band step of a hand-off count
    logic        meas_ok;
    logic [17:0] x0_q;              // integrator value of the fine count

    assign seq       = st;
    assign trained   = (st == rx_pkg::S_TRAINED);
    assign sload     = lreq;
    assign sload_val = lval;
    assign loop_run  = (st == rx_pkg::S_PHASE_LOCK || st == rx_pkg::S_TRAINED) && !manual;
    assign tick      = rt_q ^ tog_q;

    // Arithmetic: a count difference scaled to integrator LSBs (each product by a constant)
    logic signed [14:0] diff;
    logic signed [28:0] corr32, corr256;

    always_comb begin
        case (fa)
            FA_BAND, FA_NEIGH: diff = 15'(rx_pkg::COUNT_32) - $signed({1'b0, cnt_q});
            FA_FINE:  diff = 15'(rx_pkg::COUNT_256) - $signed({1'b0, cnt_q});
            FA_NUP:   diff = $signed({1'b0, c_59}) - $signed({1'b0, cnt_q});
            FA_NDN:   diff = $signed({1'b0, c_4}) - $signed({1'b0, cnt_q});
            default:  diff = '0;
        endcase
    end
    assign corr32  = 29'(diff_q) * 29'(rx_pkg::K32);
    assign corr256 = 29'(diff_q) * 29'(rx_pkg::K256);

    // Clamp helpers
    function automatic logic [5:0] code_clamp(input logic signed [19:0] lsb);
        if (lsb < 0)                 code_clamp = 6'd0;
        else if (lsb > 20'sd258048)  code_clamp = 6'd63;
        else                         code_clamp = lsb[17:12];
    endfunction

    function automatic logic [17:0] integ_clamp(input logic signed [28:0] lsb);
        if (lsb < 0)                                         integ_clamp = '0;
        else if (lsb > $signed({11'd0, rx_pkg::INTEG_TOP}))  integ_clamp = rx_pkg::INTEG_TOP;
        else                                                 integ_clamp = lsb[17:0];
    endfunction

    function automatic logic step_ok(input logic signed [28:0] s);
        step_ok = (s >= $signed({19'd0, STEP_MIN})) && (s <= $signed({19'd0, STEP_MAX}));
    endfunction

    // Fine code for an N = 32 count at code 32, from (512 - count) x K32
    function automatic logic [5:0] code32(input logic signed [28:0] k);
        logic signed [28:0] d;
        d = 29'sd32 + ((k + 29'sd2048) >>> 12);
        if (d < 0)              code32 = 6'd0;
        else if (d > 29'sd63)   code32 = 6'd63;
        else                    code32 = d[5:0];
    endfunction

    function automatic logic [5:0] dist32(input logic [5:0] n);
        dist32 = (n >= 6'd32) ? n - 6'd32 : 6'd32 - n;
    endfunction

    // Band step for a count pair at N = 32, 6.4, from (hi - lo) x K32
    function automatic logic [9:0] step_from(input logic signed [28:0] k);
        logic signed [28:0] s;
        s = (k + 29'sd128) >>> 8;
        if (step_ok(s)) step_from = s[9:0];
        else            step_from = rx_pkg::STEP_NOMINAL;
    endfunction

    logic [9:0]  step_up, step_dn;       // steps for a hand-off from the present band
    logic signed [28:0] code_now;        // integ, signed
    logic [2:0]  band_m1, lock_m1;
    assign band_m1 = band - 3'd1;
    assign lock_m1 = lock_band - 3'd1;
    assign step_up  = known[band] ? steps[10*int'(band) +: 10] : last_step;
    assign step_dn  = (band != 3'd0 && known[band_m1]) ? steps[10*int'(band_m1) +: 10] : last_step;
    assign code_now = $signed({11'd0, integ});

    logic signed [28:0] eq;              // equivalent code measured, LSBs
    logic signed [28:0] meas;            // band step measured, 6.4
    always_comb begin
        eq    = $signed({11'd0, mcode, 12'd0}) + corr_q;
        meas  = '0;
        if (fa == FA_NUP) meas = ($signed({11'd0, rx_pkg::CODE_HIGH, 12'd0}) - eq + 29'sd128) >>> 8;
        if (fa == FA_NDN) meas = (eq - $signed({11'd0, rx_pkg::CODE_LOW, 12'd0}) + 29'sd128) >>> 8;
    end

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            st <= rx_pkg::S_OFFSET_CAL; fa <= FA_BAND; ms <= M_SET;
            band <= '0; mband <= '0; mcode <= 6'd32; lock_band <= '0; lock_code <= 6'd32;
            k_prev <= '0; k_lock <= '0; n_prev <= '0; have_prev <= 1'b0; c_59 <= '0; c_4 <= '0;
            step_est <= rx_pkg::STEP_NOMINAL; x0 <= '0;
            lreq <= 1'b0; lval <= '0; lband <= '0;
            tog_q <= 1'b0; tcnt <= '0; recal_pend <= 1'b0;
            wcnt <= '0; flips <= '0; lsign <= 1'b0; lsign_v <= 1'b0;
            ho_pend <= 1'b0; settling <= 1'b0; scnt <= '0; s_up <= 1'b0; s_bound <= '0; s_x <= '0;
            restarts <= '0; last_step <= rx_pkg::STEP_NOMINAL; known <= '0; steps <= '0;
            cal_start <= 1'b0; fd_start <= 1'b0; fd_n256 <= 1'b0; man_q <= 1'b0;
            fd_done_q <= 1'b0; cal_end_q <= 1'b0; cal_ok_q <= 1'b0; rt_q <= 1'b0; cnt_q <= '0; in_v <= 1'b0;
            vq <= '0;
            diff_q <= '0; corr_q <= '0; n_q <= '0; stf_q <= '0; meas_q <= '0; meas_ok <= 1'b0; x0_q <= '0;
        end else if (ld) begin
            st <= ld_seq; fa <= FA_BAND; ms <= M_SET;
            band <= ld_band; mband <= '0; mcode <= 6'd32; lock_band <= ld_band; lock_code <= 6'd32;
            k_prev <= '0; k_lock <= '0; n_prev <= '0; have_prev <= 1'b0; c_59 <= '0; c_4 <= '0;
            step_est <= ld_last; x0 <= '0;
            lreq <= 1'b0; lval <= '0; lband <= ld_band;
            tog_q <= 1'b0; tcnt <= '0; recal_pend <= 1'b0;
            wcnt <= '0; flips <= '0; lsign <= 1'b0; lsign_v <= 1'b0;
            ho_pend <= 1'b0; settling <= 1'b0; scnt <= '0; s_up <= 1'b0; s_bound <= '0; s_x <= '0;
            restarts <= '0; last_step <= ld_last; known <= ld_known; steps <= ld_step;
            cal_start <= 1'b0; fd_start <= 1'b0; fd_n256 <= 1'b0; man_q <= 1'b0;
            fd_done_q <= 1'b0; cal_end_q <= 1'b0; cal_ok_q <= 1'b0; rt_q <= 1'b0; cnt_q <= '0; in_v <= 1'b0;
            vq <= '0;
            diff_q <= '0; corr_q <= '0; n_q <= '0; stf_q <= '0; meas_q <= '0; meas_ok <= 1'b0; x0_q <= '0;
        end else begin
            // The clk250 logic's outputs are taken at the word enable, so that everything below
            // is timed from word enable to word enable; each reaches the sequencer a word later
            fd_done_q <= fd_done;
            cnt_q     <= fd_count;
            cal_end_q <= cal_end;
            cal_ok_q  <= cal_ok;
            rt_q      <= ref_tog;
            in_v      <= 1'b1;
            vq        <= vote;
            tog_q <= rt_q;
            man_q <= manual;
            lreq  <= 1'b0;
            if (lreq) band <= lband;
            if (recal) recal_pend <= 1'b1;

            if (manual) begin
                // Codes from the registers; the sequencer waits
                lreq <= 1'b1; lval <= {fine_man, 12'd0}; lband <= band_man;
                cal_start <= 1'b0; fd_start <= 1'b0; ho_pend <= 1'b0; settling <= 1'b0;
            end else if (man_q || (recal_pend && st != rx_pkg::S_OFFSET_CAL)) begin
                // Leaving manual codes, or a calibration asked for: start again
                st <= recal_pend ? rx_pkg::S_OFFSET_CAL : rx_pkg::S_FREQ_ACQ; fa <= FA_BAND; ms <= M_SET; mband <= '0;
                have_prev <= 1'b0; tcnt <= '0; fd_start <= 1'b0; cal_start <= 1'b0;
            end else if (tick && tcnt == ((st == rx_pkg::S_OFFSET_CAL) ? T_CAL : (st == rx_pkg::S_FREQ_ACQ) ? T_ACQ : T_LOCK)
                         && st != rx_pkg::S_TRAINED) begin
                // Time-out: acquire again, keeping the trims
                st <= rx_pkg::S_FREQ_ACQ; fa <= FA_BAND; ms <= M_SET; mband <= '0; have_prev <= 1'b0;
                tcnt <= '0; fd_start <= 1'b0; cal_start <= 1'b0;
                if (restarts != 3'd7) restarts <= restarts + 3'd1;
            end else begin
                if (tick) tcnt <= tcnt + 12'd1;
                case (st)
                    // ------------------------------------------------ OFFSET_CAL
                    rx_pkg::S_OFFSET_CAL: begin
                        if (!in_v) begin
                            // cal_ok_q not yet taken
                        end else if (cal_ok_q && !recal_pend && !cal_start) begin
                            st <= rx_pkg::S_FREQ_ACQ; tcnt <= '0; fa <= FA_BAND; ms <= M_SET; mband <= '0;
                            have_prev <= 1'b0;
                        end else if (!cal_start) begin
                            cal_start <= 1'b1; recal_pend <= 1'b0;
                        end else if (cal_end_q) begin
                            cal_start <= 1'b0; recal_pend <= 1'b0;
                            st <= rx_pkg::S_FREQ_ACQ; tcnt <= '0; fa <= FA_BAND; ms <= M_SET; mband <= '0;
                            have_prev <= 1'b0;
                        end
                    end
                    // ------------------------------------------------ FREQ_ACQ
                    rx_pkg::S_FREQ_ACQ: begin
                        case (ms)
                            M_SET: begin
                                // Codes of this count
                                case (fa)
                                    FA_BAND:  begin mcode <= 6'd32; fd_n256 <= 1'b0; end
                                    FA_NEIGH: begin mband <= lock_band + 3'd1; mcode <= 6'd32; fd_n256 <= 1'b0; end
                                    FA_FINE:  begin mband <= lock_band; mcode <= lock_code; fd_n256 <= 1'b1; end
                                    FA_H59:   begin mband <= lock_band; mcode <= rx_pkg::CODE_HIGH; fd_n256 <= 1'b1; end
                                    FA_NUP:   begin
                                        mband <= lock_band + 3'd1;
                                        mcode <= code_clamp($signed({2'b00, rx_pkg::CODE_HIGH, 12'd0}) -
                                                 $signed({2'b00, step_est, 8'd0}) + 20'sd2048);
                                        fd_n256 <= 1'b1;
                                    end
                                    FA_H4:    begin mband <= lock_band; mcode <= rx_pkg::CODE_LOW; fd_n256 <= 1'b1; end
                                    FA_NDN:   begin
                                        mband <= lock_band - 3'd1;
                                        mcode <= code_clamp($signed({2'b00, rx_pkg::CODE_LOW, 12'd0}) +
                                                 $signed({2'b00, step_est, 8'd0}) + 20'sd2048);
                                        fd_n256 <= 1'b1;
                                    end
                                    default: ;
                                endcase
                                if (fa == FA_END) begin
                                    lreq <= 1'b1; lval <= x0; lband <= lock_band;
                                    st <= rx_pkg::S_PHASE_LOCK; tcnt <= '0;
                                    wcnt <= '0; flips <= '0; lsign_v <= 1'b0;
                                end else begin
                                    ms <= M_RUN;
                                end
                            end
                            M_RUN: begin
                                // Load the codes, then count
                                if (!fd_start && !fd_done_q) begin
                                    lreq <= 1'b1; lval <= {mcode, 12'd0}; lband <= mband;
                                    fd_start <= 1'b1;
                                end else if (fd_start && fd_done_q) begin
                                    fd_start <= 1'b0;
                                    ms <= M_DIFF;
                                end
                            end
                            // The count's arithmetic in three word clocks: its result is taken
                            // three word clocks later, beside counts of 2 to 16 us
                            M_DIFF: begin
                                diff_q <= diff;
                                ms <= M_MUL;
                            end
                            M_MUL: begin
                                corr_q <= (fa == FA_BAND || fa == FA_NEIGH) ? corr32 : corr256;
                                ms <= M_CALC;
                            end
                            M_CALC: begin
                                n_q     <= code32(corr_q);
                                stf_q   <= step_from((fa == FA_BAND) ? corr_q - k_prev : k_lock - corr_q);
                                meas_q  <= meas[9:0];
                                meas_ok <= step_ok(meas);
                                x0_q    <= integ_clamp($signed({11'd0, lock_code, 12'd0}) + corr_q);
                                ms <= M_TAKE;
                            end
                            M_TAKE: begin
                                ms <= M_SET;
                                case (fa)
                                    FA_BAND: begin
                                        if (diff_q > 15'(rx_pkg::HALF_BAND_32) && mband != 3'd7) begin
                                            k_prev <= corr_q; n_prev <= n_q; have_prev <= 1'b1;
                                            mband <= mband + 3'd1;
                                        end else begin
                                            lock_band <= mband; k_lock <= corr_q;
                                            lock_code <= n_q;
                                            if (have_prev)
                                                step_est <= stf_q;
                                            if (n_q < rx_pkg::END_MARGIN && mband != 3'd0) begin
                                                // Band below was counted on the way up
                                                if (dist32(n_prev) < dist32(n_q)) begin
                                                    lock_band <= mband - 3'd1;
                                                    k_lock <= k_prev;
                                                    lock_code <= n_prev;
                                                end
                                                fa <= FA_FINE;
                                            end else if (n_q > 6'd63 - rx_pkg::END_MARGIN && mband != 3'd7) begin
                                                fa <= FA_NEIGH;
                                            end else begin
                                                fa <= FA_FINE;
                                            end
                                        end
                                    end
                                    FA_NEIGH: begin
                                        step_est <= stf_q;
                                        // Keep the band whose code is nearer 32
                                        if (dist32(n_q) < dist32(lock_code)) begin
                                            lock_band <= mband; lock_code <= n_q; k_lock <= corr_q;
                                        end
                                        fa <= FA_FINE;
                                    end
                                    FA_FINE: begin
                                        x0 <= x0_q;
                                        if (lock_band != 3'd7)      fa <= FA_H59;
                                        else if (lock_band != 3'd0) fa <= FA_H4;
                                        else                        fa <= FA_END;
                                    end
                                    FA_H59: begin
                                        c_59 <= cnt_q;
                                        fa <= FA_NUP;
                                    end
                                    FA_NUP: begin
                                        if (meas_ok) begin
                                            steps[10*int'(lock_band) +: 10] <= meas_q;
                                            known[lock_band] <= 1'b1;
                                            last_step <= meas_q;
                                        end
                                        if (lock_band != 3'd0) fa <= FA_H4;
                                        else                   fa <= FA_END;
                                    end
                                    FA_H4: begin
                                        c_4 <= cnt_q;
                                        fa <= FA_NDN;
                                    end
                                    FA_NDN: begin
                                        if (meas_ok) begin
                                            steps[10*int'(lock_m1) +: 10] <= meas_q;
                                            known[lock_m1] <= 1'b1;
                                            if (lock_band == 3'd7 || !known[lock_band])
                                                last_step <= meas_q;
                                        end
                                        fa <= FA_END;
                                    end
                                    default: fa <= FA_END;
                                endcase
                            end
                            default: ms <= M_SET;
                        endcase
                    end
                    // ------------------------------------------------ PHASE_LOCK
                    rx_pkg::S_PHASE_LOCK: begin
                        // Sign changes of the vote over 64 words. The locked loop makes 7 to 16
                        // (the delta-sigma's dither moves the phase about 26 ps a word against
                        // the proportional path's 3 ps), so done asks for 8, not 16.
                        logic [6:0] f;
                        f = flips;
                        // The vote taken a word later: the count's window moves by a word
                        if (vq != 0) begin
                            if (lsign_v && (vq > 0) != lsign) f = f + 7'd1;
                            lsign   <= (vq > 0);
                            lsign_v <= 1'b1;
                        end
                        wcnt <= wcnt + 6'd1;
                        if (wcnt == 6'd63) begin
                            flips <= '0;
                            if (f >= 7'd8) begin
                                st <= rx_pkg::S_TRAINED; tcnt <= '0;
                            end
                        end else begin
                            flips <= f;
                        end
                    end
                    // ------------------------------------------------ TRAINED
                    default: begin
                        if (settling) begin
                            // Learn the band step from the settled code
                            if (scnt == SETTLE_WORDS) begin
                                logic signed [28:0] s;
                                settling <= 1'b0;
                                s = s_up ? ($signed({19'd0, s_x}) - $signed({19'd0, integ[17:8]}))
                                         : ($signed({19'd0, integ[17:8]}) - $signed({19'd0, s_x}));
                                if (step_ok(s)) begin
                                    steps[10*int'(s_bound) +: 10] <= s[9:0];
                                    known[s_bound] <= 1'b1;
                                    last_step <= s[9:0];
                                end
                            end else scnt <= scnt + 11'd1;
                        end
                        if (ho_pend) begin
                            ho_pend <= 1'b0;
                        end else if (integ[17:12] >= rx_pkg::CODE_HIGH && band != 3'd7) begin
                            // Hand-off up: the equivalent code in the band above
                            ho_pend <= 1'b1; lreq <= 1'b1; lband <= band + 3'd1;
                            lval <= integ_clamp(code_now - $signed({11'd0, step_up, 8'd0}));
                            settling <= 1'b1; scnt <= '0; s_up <= 1'b1; s_bound <= band;
                            s_x <= integ[17:8];
                        end else if (integ[17:12] < rx_pkg::CODE_LOW && band != 3'd0) begin
                            ho_pend <= 1'b1; lreq <= 1'b1; lband <= band - 3'd1;
                            lval <= integ_clamp(code_now + $signed({11'd0, step_dn, 8'd0}));
                            settling <= 1'b1; scnt <= '0; s_up <= 1'b0; s_bound <= band - 3'd1;
                            s_x <= integ[17:8];
                        end else if ((band == 3'd7 && integ == rx_pkg::INTEG_TOP) || (band == 3'd0 && integ == '0)) begin
                            // End of the whole range: acquire again
                            st <= rx_pkg::S_FREQ_ACQ; fa <= FA_BAND; ms <= M_SET; mband <= '0; have_prev <= 1'b0;
                            tcnt <= '0; settling <= 1'b0;
                            if (restarts != 3'd7) restarts <= restarts + 3'd1;
                        end
                    end
                endcase
            end
        end
    end
endmodule
