// tb_rx_logic: Icarus bench of the receive logic
`timescale 1ps/1fs
module tb_rx_logic;
    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL: %s", what);
        end
    endtask

    // ------------------------------------------------------------------ reference functions
    function automatic logic [15:0] rc_ref(input int n);   // {r, c} by the array's law
        int row, col;
        logic [7:0] r, c;
        row = n / 8;
        col = n % 8;
        for (int i = 0; i < 8; i++) r[i] = (i < row);
        for (int j = 0; j < 8; j++) c[j] = (row % 2 == 0) ? (j < col) : (j < 8 - col);
        return {r, c};
    endfunction

    function automatic logic [63:0] cells(input logic [7:0] r, input logic [7:0] c);
        logic [63:0] on;
        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++) begin
                logic below;
                below = (i == 0) ? 1'b1 : r[i-1];
                on[8*i+j] = r[i] | (below & ~r[i] & ((i % 2 == 0) ? c[j] : ~c[j]));
            end
        return on;
    endfunction

    function automatic int clamp_int(input int v);
        if (v < 0) return 0;
        if (v > 63 * 4096) return 63 * 4096;
        return v;
    endfunction

    // ------------------------------------------------------------------ rowcol, all codes
    logic [5:0] rc_n;
    logic [7:0] rc_r, rc_c;
    rowcol u_rowcol (.n(rc_n), .r(rc_r), .c(rc_c));

    task automatic test_rowcol;
        logic [63:0] prev, now;
        for (int n = 0; n < 64; n++) begin
            rc_n = 6'(n);
            #1;
            now = cells(rc_r, rc_c);
            check({rc_r, rc_c} == rc_ref(n), $sformatf("rowcol n=%0d r=%b c=%b", n, rc_r, rc_c));
            check($countones(now) == n, $sformatf("rowcol n=%0d cells on %0d", n, $countones(now)));
            if (n > 0)
                check($countones(now ^ prev) == 1 && (now & ~prev) != 0,
                      $sformatf("rowcol step %0d->%0d changes %0d cells", n - 1, n, $countones(now ^ prev)));
            prev = now;
        end
    endtask

    // ------------------------------------------------------------------ integrator
    logic              i_clk = 0, i_rst_n = 1, i_ld = 0;
    logic [17:0]        i_ld_acc, i_acc, i_base;
    logic signed [17:0] i_step;
    logic               i_lo, i_hi, i_hold = 0, i_sload = 0;
    logic [17:0]        i_sval = '0;
    logic signed [5:0]  i_vote;
    logic [3:0]         i_c_int;
    integrator u_integrator (.clk(i_clk), .rst_n(i_rst_n), .ld(i_ld), .ld_acc(i_ld_acc),
                             .vote(i_vote), .c_int(i_c_int), .hold(i_hold), .sload(i_sload),
                             .sload_val(i_sval), .acc(i_acc), .base(i_base), .step(i_step),
                             .clamp_lo(i_lo), .clamp_hi(i_hi));

    task automatic int_case(input int start, input int vote, input int c_int, input int words,
                            input int want, input string what);
        i_ld_acc = 18'(start);
        #1 i_ld = 1;                       // load data settles before ld rises (netlist runs)
        #1 i_ld = 0;
        #1;
        i_vote = 6'(vote);
        i_c_int = 4'(c_int);
        // one word clock registers the scaled vote (the load cleared the step), then `words` adds
        repeat (words + 1) begin #1 i_clk = 1; #1 i_clk = 0; end
        check(int'(i_acc) == want, $sformatf("integrator %s: %0d, expected %0d", what, i_acc, want));
    endtask

    task automatic test_integrator;
        i_rst_n = 0; #1;
        check(i_acc == 18'd0, "integrator reset to 0.0 (start code)");
        i_rst_n = 1; #1;
        int_case(32 * 4096, 16, 8, 1, 32 * 4096 + 256, "32.0 + 16 votes at C_INT 8");
        int_case(32 * 4096, -16, 0, 1, 16 * 4096, "32.0 - 16 votes at C_INT 0");
        int_case(32 * 4096, 5, 12, 1, 32 * 4096 + 5, "32.0 + 5 votes at C_INT 12");
        int_case(32 * 4096, 5, 15, 1, 32 * 4096 + 5, "C_INT 15 acts as 12");
        int_case(63 * 4096 - 100, 16, 8, 1, 63 * 4096, "clamp at 63.0 from below");
        int_case(60 * 4096, 16, 0, 5, 63 * 4096, "held at 63.0 over 5 UP words");
        int_case(63 * 4096, -1, 12, 1, 63 * 4096 - 1, "leaves 63.0 on a DN vote");
        int_case(100, -16, 8, 1, 0, "clamp at 0 from above");
        int_case(3 * 4096, -16, 0, 5, 0, "held at 0 over 5 DN words");
        int_case(0, 1, 12, 1, 1, "leaves 0 on an UP vote");
        // hold: no change; a synchronous load replaces the value and drops the pending step
        i_hold = 1;
        int_case(20 * 4096, 16, 0, 3, 20 * 4096, "held over 3 UP words");
        i_hold = 0;
        i_sval = 18'(41 * 4096 + 5); i_sload = 1;
        #1 i_clk = 1; #1 i_clk = 0; i_sload = 0;
        check(i_acc == 18'(41 * 4096 + 5), $sformatf("integrator synchronous load: %0d", i_acc));
        #1 i_clk = 1; #1 i_clk = 0;
        check(i_acc == 18'(41 * 4096 + 5), "integrator: no stale step after a synchronous load");
    endtask

    // ------------------------------------------------------------------ dsm1
    logic        s_clk = 0, s_rst_n = 1, s_ld = 0;
    logic [11:0] s_ld_acc, s_acc;
    logic [17:0] s_ld_x, s_x;
    logic [5:0]  s_n, s_n_d, s_n_l;
    dsm1 u_dsm1 (.clk(s_clk), .rst_n(s_rst_n), .ld(s_ld), .ld_acc(s_ld_acc), .ld_x(s_ld_x),
                 .x(s_x), .step(18'sd0), .clamp_lo(1'b0), .clamp_hi(1'b0), .acc(s_acc),
                 .n(s_n), .n_d(s_n_d), .n_l(s_n_l));

    task automatic dsm_case(input int x, input int acc0);
        int sum, lo, hi;
        s_ld_acc = 12'(acc0);
        s_ld_x = 18'(x);
        s_x = 18'(x);
        #1 s_ld = 1;
        #1 s_ld = 0;
        #1;
        check(s_n == 6'(x / 4096 + ((acc0 < x % 4096) ? 1 : 0)) && s_acc == 12'(acc0),
              $sformatf("dsm1 load x=%0d acc=%0d: n=%0d", x, acc0, s_n));
        sum = 0; lo = 99; hi = -1;
        for (int k = 0; k < 4096; k++) begin
            #1 s_clk = 1; #1 s_clk = 0;
            sum += int'(s_n);
            if (int'(s_n) < lo) lo = int'(s_n);
            if (int'(s_n) > hi) hi = int'(s_n);
            // the stored pair fixes the code (the relation the state load relies on)
            if (s_n != 6'(x / 4096 + ((int'(s_acc) < x % 4096) ? 1 : 0))) begin
                check(0, $sformatf("dsm1 x=%0d word %0d: n=%0d not int+(acc<frac)", x, k, s_n));
                break;
            end
        end
        check(sum == x, $sformatf("dsm1 mean x=%0d/4096: sum of n over 4096 words %0d", x, sum));
        check(lo >= x / 4096 && hi <= x / 4096 + 1 && hi <= 63,
              $sformatf("dsm1 x=%0d/4096: n in %0d..%0d", x, lo, hi));
    endtask

    task automatic test_dsm1;
        s_rst_n = 0; #1;
        check(s_n == 6'd0 && s_acc == 0, "dsm1 reset to n 0, acc 0 (start code)");
        s_rst_n = 1; #1;
        dsm_case(20 * 4096 + 1234, 0);
        dsm_case(20 * 4096 + 1234, 3000);
        dsm_case(32 * 4096, 77);
        dsm_case(1, 0);
        dsm_case(4095, 4095);
        dsm_case(62 * 4096 + 4095, 4095);
        dsm_case(63 * 4096, 4095);
        dsm_case(0, 123);
        dsm_case(5 * 4096 + 700, 700);
        dsm_case(5 * 4096 + 700, 699);
    endtask

    // ------------------------------------------------------------------ prop_path
    logic              q_clk = 0, q_rst_n = 1, q_ld = 0;
    logic [7:0]        q_ld_p, q_p;
    logic signed [5:0] q_vote;
    logic [3:0]        q_c_prop;
    logic              q_run = 1, q_hold = 0;
    prop_path u_prop (.clk(q_clk), .rst_n(q_rst_n), .ld(q_ld), .ld_p(q_ld_p), .vote(q_vote),
                      .c_prop(q_c_prop), .run(q_run), .hold(q_hold), .p(q_p));

    task automatic test_prop;
        logic [7:0] want;
        q_rst_n = 0; #1;
        check(q_p == 0, "prop_path reset: all off");
        q_rst_n = 1;
        for (int cp = 0; cp < 16; cp++) begin
            q_c_prop = 4'(cp);
            for (int k = 0; k < 8; k++) want[k] = (k < cp);
            q_vote = 1;   #1 q_clk = 1; #1 q_clk = 0;
            check(q_p == want, $sformatf("prop_path C_PROP %0d vote +1: p %b", cp, q_p));
            q_vote = 0;   #1 q_clk = 1; #1 q_clk = 0;
            check(q_p == want, $sformatf("prop_path C_PROP %0d vote 0 holds: p %b", cp, q_p));
            q_vote = -1;  #1 q_clk = 1; #1 q_clk = 0;
            check(q_p == 0, $sformatf("prop_path C_PROP %0d vote -1: p %b", cp, q_p));
            q_vote = 0;   #1 q_clk = 1; #1 q_clk = 0;
            check(q_p == 0, $sformatf("prop_path C_PROP %0d vote 0 holds off: p %b", cp, q_p));
        end
        q_ld_p = 8'hA5;
        #1 q_ld = 1;
        #1;
        check(q_p == 8'hA5, "prop_path load");
        q_ld = 0;
        q_c_prop = 3; q_hold = 1; q_vote = 1; #1 q_clk = 1; #1 q_clk = 0;
        check(q_p == 8'hA5, "prop_path hold: unchanged on an UP vote");
        q_hold = 0; q_run = 0; #1 q_clk = 1; #1 q_clk = 0;
        check(q_p == 8'h00, "prop_path not running: all off");
        q_run = 1;
    endtask

    // ------------------------------------------------------------------ bit streams
    localparam int NB = 8192;          // stream bits
    logic d_bits [0:NB];
    logic e_bits [0:NB];
    int   m_bits [0:NB];
    logic [6:0] lfsr = 7'h7F;

    function automatic logic prbs7_next();
        logic b;
        b = lfsr[6] ^ lfsr[5];
        lfsr = {lfsr[5:0], b};
        return b;
    endfunction

    // mode per bit: 1 late (edge sample shows the next bit), -1 early (shows this bit),
    // 0 quiet (constant data)
    task automatic make_stream(input int seg_mode [], input int seg_bits []);
        int i = 0;
        foreach (seg_mode[s])
            for (int k = 0; k < seg_bits[s] && i <= NB; k++) begin
                m_bits[i] = seg_mode[s];
                d_bits[i] = (seg_mode[s] == 0) ? ((i > 0) ? d_bits[i-1] : 1'b0) : prbs7_next();
                i++;
            end
        for (; i <= NB; i++) begin m_bits[i] = 0; d_bits[i] = d_bits[i-1]; end
        for (i = 0; i < NB; i++)
            e_bits[i] = (m_bits[i] > 0) ? d_bits[i+1] : d_bits[i];
        e_bits[NB] = d_bits[NB];
    endtask

    function automatic int vote_ref(input int s);   // word whose first stream bit is s
        int v = 0;
        for (int i = s - 1; i <= s + 14; i++) begin
            if (i < 0) continue;
            if (d_bits[i] != d_bits[i+1]) v += (e_bits[i] == d_bits[i+1]) ? 1 : -1;
        end
        return v;
    endfunction

    // ------------------------------------------------------------------ bbpd_vote
    logic              v_clk = 0, v_rst_n = 1, v_ld = 0, v_cap_v = 0;
    logic [1:0]        v_phase;
    logic [3:0]        v_cap_d, v_cap_e;
    logic signed [5:0] v_vote;
    bbpd_vote u_bbpd (.clk250(v_clk), .rst_n(v_rst_n), .ld(v_ld), .phase(v_phase),
                      .cap_d(v_cap_d), .cap_e(v_cap_e), .cap_v(v_cap_v), .vote(v_vote));

    // Clock stream groups g0 .. g0+ngroups-1 through bbpd_vote, the stream's group 4w + k being
    // group k of word w; after each group-0 clock the previous word's vote is checked against
    // the reference (the count buffer loads one clk250 period after the word's last group).
    task automatic vote_stream(input int g0, input int ngroups, input string tag, input int want);
        for (int g = g0; g < g0 + ngroups; g++) begin
            v_phase = 2'(g % 4);
            for (int k = 0; k < 4; k++) begin
                v_cap_d[k] = d_bits[4 * g + k];
                v_cap_e[k] = e_bits[4 * g + k];
            end
            v_cap_v = 1'b1;
            #1 v_clk = 1;
            #1 v_clk = 0;
            if (g % 4 == 0 && g >= 4) begin
                int s = 4 * g - 16;         // first bit of the word just completed
                int nt = 0;
                int vr;
                vr = (want == 99) ? vote_ref(s) : want;
                for (int i = s - 1; i <= s + 14; i++) if (i >= 0) nt += (d_bits[i] != d_bits[i+1]);
                check(int'(v_vote) == vr, $sformatf("vote %s word at bit %0d: %0d, reference %0d", tag, s, v_vote, vr));
                if (want == 99 && s > 0 && m_bits[s - 1] == 1 && m_bits[s + 14] == 1)
                    check(int'(v_vote) == nt && nt > 0, $sformatf("vote late word at %0d: %0d, transitions %0d", s, v_vote, nt));
                else if (want == 99 && s > 0 && m_bits[s - 1] == -1 && m_bits[s + 14] == -1)
                    check(int'(v_vote) == -nt && nt > 0, $sformatf("vote early word at %0d: %0d, transitions %0d", s, v_vote, nt));
            end
        end
    endtask

    task automatic test_vote;
        int mode [] = '{1, -1, 1, -1};
        int bits [] = '{2048, 2048, 2048, 2048};
        make_stream(mode, bits);
        v_rst_n = 0; #1;
        check(v_vote == 0, "vote reset");
        v_rst_n = 1; #1;
        vote_stream(0, 2001, "PRBS7", 99);
        // hand-made stream: 1010... (d[k] = 1 for even k); a late clock gives +16 a word, an
        // early one -16; the first word after a load has no pair 0 (15), and the first early
        // word's pair 0 uses the last late edge sample (+1 - 15)
        for (int i = 0; i < 200; i++) d_bits[i] = (i % 2 == 0);
        for (int i = 0; i < 200; i++) e_bits[i] = (i < 64) ? d_bits[i + 1] : d_bits[i];
        v_ld = 1; #1 v_ld = 0; #1;
        vote_stream(0, 4, "hand", 0);
        vote_stream(4, 4, "hand first late", 15);
        vote_stream(8, 8, "hand late", 16);
        vote_stream(16, 4, "hand late to early", 16);
        vote_stream(20, 4, "hand first early", -14);
        vote_stream(24, 12, "hand early", -16);
        for (int i = 144; i < 200; i++) begin d_bits[i] = 0; e_bits[i] = 1; end
        vote_stream(36, 4, "hand last early", -16);
        vote_stream(40, 8, "no transitions", 0);
        v_ld = 1; #1;
        check(v_vote == 0, "vote cleared by a load");
        v_ld = 0;
    endtask

    // ------------------------------------------------------------------ rx_logic, loop
    localparam int SW = rx_pkg::STATE_W;

    logic              clk250 = 0, clk_run = 0;
    logic              rst_n = 1, ld = 0, refclk = 0;
    logic [3:0]        d4 = 0, e4 = 0, c_int = 8, c_prop = 3;
    logic [SW-1:0]     ld_state = rx_pkg::START_STATE;
    logic [2:0]        band, seq_state;
    logic [7:0]        r, c, p, reg_rdata;
    logic [5:0]        trim0, trim1, trim2, trim3;
    logic [15:0]       word;
    logic              word_clk, dco_rst, cal, cal_b, trained;
    logic signed [5:0] vote;
    logic [5:0]        fine;
    logic [SW-1:0]     state;

    rx_logic dut (.clk250(clk250), .rst_n(rst_n), .refclk(refclk), .d4(d4), .e4(e4),
                  .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0), .ld(ld), .ld_state(ld_state),
                  .band(band), .r(r), .c(c), .p(p), .trim0(trim0), .trim1(trim1), .trim2(trim2),
                  .trim3(trim3), .cal(cal), .cal_b(cal_b), .dco_rst(dco_rst), .word(word),
                  .word_clk(word_clk), .reg_rdata(reg_rdata), .trained(trained), .state(state),
                  .vote(vote), .fine(fine), .seq_state(seq_state));

    always #2000 if (clk_run) clk250 = ~clk250;

    // A state with the loop's fields set, the rest as the start state
    function automatic logic [SW-1:0] mk_state(input int bnd, input int integ, input int acc,
                                               input logic [7:0] pp, input int ph, input int sq,
                                               input int ci, input int cp);
        logic [SW-1:0] v;
        v = rx_pkg::START_STATE;
        v[rx_pkg::BAND_L  +: rx_pkg::BAND_N]  = 3'(bnd);
        v[rx_pkg::INTEG_L +: rx_pkg::INTEG_N] = 18'(integ);
        v[rx_pkg::ACC_L   +: rx_pkg::ACC_N]   = 12'(acc);
        v[rx_pkg::P_L     +: rx_pkg::P_N]     = pp;
        v[rx_pkg::PHASE_L +: rx_pkg::PHASE_N] = 2'(ph);
        v[rx_pkg::SEQ_L   +: rx_pkg::SEQ_N]   = 3'(sq);
        v[rx_pkg::CINT_L  +: rx_pkg::CINT_N]  = 4'(ci);
        v[rx_pkg::CPROP_L +: rx_pkg::CPROP_N] = 4'(cp);
        return v;
    endfunction

    task automatic drive_group(input int j);
        for (int k = 0; k < 4; k++) begin
            d4[k] = d_bits[4 * j + k];
            e4[k] = e_bits[4 * j + k];
        end
    endtask

    // Reference loop state, updated at each word clock
    int I_ref, A_ref, n_ref, vq_ref;
    logic [7:0] p_ref;

    function automatic logic [7:0] on_cells(input int cp);
        logic [7:0] v;
        for (int k = 0; k < 8; k++) v[k] = (k < cp);
        return v;
    endfunction

    // Run `edges` clk250 edges after a release (reset or load), checking the vote and the word
    // at every word clock and the loop at every word enable against the reference.
    task automatic run_loop(input int edges, input string tag, output int n_words);
        logic wc_prev, en_now;
        logic signed [5:0] v_now;
        int   bad = 0;
        n_words = 0;
        wc_prev = word_clk;
        for (int j = 0; j < edges; j++) begin
            drive_group(j);
            en_now = dut.wen | dut.wen_ld;
            v_now = vote;
            @(posedge clk250);
            #1;
            if (word_clk && !wc_prev) begin
                // vote counts complete one edge after the word's last group, captured at edge
                // j - 4; its first stream bit is 4 * (j - 7)
                int vr;
                vr = vote_ref(4 * (j - 7));
                if (int'(vote) != vr ||
                    (j >= 10 && word != {d_bits[4*(j-3)-1], d_bits[4*(j-3)-2], d_bits[4*(j-3)-3],
                                         d_bits[4*(j-3)-4], d_bits[4*(j-3)-5], d_bits[4*(j-3)-6],
                                         d_bits[4*(j-3)-7], d_bits[4*(j-3)-8], d_bits[4*(j-3)-9],
                                         d_bits[4*(j-3)-10], d_bits[4*(j-3)-11], d_bits[4*(j-3)-12],
                                         d_bits[4*(j-3)-13], d_bits[4*(j-3)-14], d_bits[4*(j-3)-15],
                                         d_bits[4*(j-3)-16]})) begin
                    if (bad < 5)
                        $display("  differs: loop %s edge %0d: vote %0d/%0d word %h", tag, j, vote, vr, word);
                    bad++;
                end
            end
            if (en_now) begin
                // the word enable, one edge after word_clk rises: the loop takes the vote of
                // the word whose first stream bit is 4 * (j - 8)
                int vr, carry, sh;
                vr = vote_ref(4 * (j - 8));
                sh = (c_int > 12) ? 0 : 12 - int'(c_int);
                I_ref = clamp_int(I_ref + vq_ref * (1 << sh));
                carry = (A_ref + I_ref % 4096) >= 4096;
                A_ref = (A_ref + I_ref % 4096) % 4096;
                n_ref = I_ref / 4096 + carry;
                vq_ref = vr;
                if (vr > 0) p_ref = on_cells(int'(c_prop));
                else if (vr < 0) p_ref = 8'h00;
                n_words++;
                if (int'(v_now) != vr || p != p_ref || int'(state[39:22]) != I_ref ||
                    int'(state[21:10]) != A_ref || int'(fine) != n_ref || {r, c} != rc_ref(n_ref)) begin
                    if (bad < 5)
                        $display("  differs: loop %s edge %0d: vote %0d/%0d p %h/%h I %0d/%0d A %0d/%0d n %0d/%0d",
                                 tag, j, v_now, vr, p, p_ref, state[39:22], I_ref, state[21:10], A_ref,
                                 fine, n_ref);
                    bad++;
                end
            end
            wc_prev = word_clk;
            @(negedge clk250);
        end
        check(bad == 0, $sformatf("loop %s: %0d of %0d word clocks differ from the reference", tag, bad, n_words));
    endtask

    // Reset, then load PHASE_LOCK at band 3, 32.0 with the gains; refclk stays still, so
    // neither the time-outs nor the watchdog run
    task automatic do_start;
        clk_run = 0;
        #10 rst_n = 0;
        #10 rst_n = 1;
        ld_state = mk_state(3, 32 * 4096, 0, 8'h00, 0, 2, int'(c_int), int'(c_prop));
        #10 ld = 1;
        #10 ld = 0;
        I_ref = 32 * 4096; A_ref = 0; n_ref = 32; vq_ref = 0; p_ref = 0;
        clk250 = 0;
        #500 clk_run = 1;
    endtask

    task automatic test_reset_code;
        clk_run = 0;
        #10 rst_n = 0;
        #10;
        check(band == 0 && r == 8'h00 && c == 8'h00 && p == 8'h00 && fine == 0 && dco_rst == 1 &&
              cal == 0 && cal_b == 1 && {trim3, trim2, trim1, trim0} == 0 && trained == 0 &&
              seq_state == rx_pkg::S_OFFSET_CAL && state == rx_pkg::START_STATE,
              $sformatf("reset start code: band %0d r %b c %b p %b fine %0d dco_rst %b",
                        band, r, c, p, fine, dco_rst));
        #10 rst_n = 1;
        #1 check(dco_rst == 0, "dco_rst follows rst_n");
    endtask

    task automatic test_loop;
        int nw;
        int mode [] = '{0, 1, -1, 0, 1, 1, -1};
        int bits [] = '{64, 1600, 3000, 200, 1000, 1000, 1328};
        make_stream(mode, bits);
        c_int = 8; c_prop = 3;
        do_start();
        run_loop(NB / 4 - 8, "C_INT 8 C_PROP 3", nw);
        check(I_ref != 32 * 4096, "loop C_INT 8 moved the integrator");
        begin
            int mode2 [] = '{1, -1, 1};
            int bits2 [] = '{1024, 2048, 5120};
            make_stream(mode2, bits2);
        end
        c_int = 0; c_prop = 8;
        do_start();
        run_loop(NB / 4 - 8, "C_INT 0 C_PROP 8, both ends", nw);
        check(fine == 63 && r == 8'b0111_1111 && c == 8'b0000_0001, "loop at the top code 63");
        begin
            int mode3 [] = '{1, -1, 1, -1};
            int bits3 [] = '{1500, 3000, 2200, 1492};
            make_stream(mode3, bits3);
        end
        c_int = 4; c_prop = 2;
        do_start();
        run_loop(NB / 4 - 8, "C_INT 4 C_PROP 2, both ends", nw);
        c_int = 11; c_prop = 5;
        do_start();
        run_loop(600, "C_INT 11 C_PROP 5 (reset gains)", nw);
        clk_run = 0;
    endtask

    int seen_top = 0, seen_bottom = 0;
    always @(posedge word_clk) begin
        #2;
        if (fine == 63 && state[39:22] == 18'(63 * 4096)) seen_top++;
        if (fine == 0 && state[39:22] == 0) seen_bottom++;
    end

    // ------------------------------------------------------------------ state load
    task automatic test_load;
        int nw;
        int mode [] = '{1, -1};
        int bits [] = '{4096, 4096};
        make_stream(mode, bits);
        c_int = 8; c_prop = 3;
        for (int P = 0; P < 4; P++) begin
            int band_l = 5 - P, I_l = 20 * 4096 + 2048 + 37 * P, A_l = 2000 + 300 * P;
            logic [7:0] p_l;
            int n_l;
            int first_rise;
            logic wc0;
            p_l = 8'h07 >> P;
            clk_run = 0;
            #100;
            ld_state = mk_state(band_l, I_l, A_l, p_l, P, 2, 8, 3);
            ld_state[rx_pkg::TRIM_L +: 24] = 24'hA5C3_1F ^ 24'(P);
            ld_state[rx_pkg::STEP_L +: 10] = 10'(47 * 16 + P);
            ld_state[rx_pkg::KNOWN_L] = 1'b1;
            #10 ld = 1;
            #10;
            n_l = I_l / 4096 + ((A_l < I_l % 4096) ? 1 : 0);
            check(band == 3'(band_l) && p == p_l && fine == 6'(n_l) && {r, c} == rc_ref(n_l) &&
                  state == ld_state && word_clk == (P == 3 || P == 0) &&
                  {trim3, trim2, trim1, trim0} == ld_state[rx_pkg::TRIM_L +: 24],
                  $sformatf("load phase %0d: codes band %0d p %h n %0d (expected %0d, %h, %0d), state %h",
                            P, band, p, fine, band_l, p_l, n_l, state));
            clk250 = 0;
            clk_run = 1;
            repeat (6) @(posedge clk250);
            #1 check(state == ld_state && {r, c} == rc_ref(n_l), $sformatf("load phase %0d: held while ld is high", P));
            @(negedge clk250);
            ld = 0;
            wc0 = word_clk;
            first_rise = -1;
            for (int j = 0; j < 4; j++) begin
                @(posedge clk250); #1;
                if (word_clk && !wc0 && first_rise < 0) first_rise = j;
                wc0 = word_clk;
            end
            check(first_rise == (6 - P) % 4, $sformatf("load phase %0d: first word clock at edge %0d, expected %0d",
                                                     P, first_rise, (6 - P) % 4));
            clk_run = 0;
            #100;
            ld = 1; #10;
            clk250 = 0;
            clk_run = 1;
            @(negedge clk250);
            ld = 0;
            I_ref = I_l; A_ref = A_l; n_ref = n_l; vq_ref = 0; p_ref = p_l;
            run_loop(600, $sformatf("after load, phase %0d", P), nw);
            check(band == 3'(band_l), $sformatf("load phase %0d: band kept", P));
        end
        clk_run = 0;
    endtask

    // ------------------------------------------------------------------ latency
    task automatic test_latency;
        int mode [] = '{0, 1, 0};
        int bits [] = '{12 + 16 * 8, 16, 4000};
        int e_last, e_p = -1, e_rc = -1;
        logic [7:0] p0, r0, c0;
        make_stream(mode, bits);
        // after the load (phase 0) the first edge captures group 1 of a word, so a word starts
        // at stream group 3 + 4m; the late word is bits 140..155, its last group stream group 38
        c_int = 0; c_prop = 3;
        do_start();
        e_last = 38;
        p0 = p; r0 = r; c0 = c;
        for (int j = 0; j < 60; j++) begin
            drive_group(j);
            @(posedge clk250);
            #1;
            if (e_p < 0 && p != p0) e_p = j;
            if (e_rc < 0 && (r != r0 || c != c0)) e_rc = j;
            @(negedge clk250);
        end
        $display("latency: from the word's first group: p %0d, r/c %0d clk250 edges (%0.2f, %0.2f word clocks)",
                 e_p - e_last + 3, e_rc - e_last + 3, (e_p - e_last + 3) / 4.0, (e_rc - e_last + 3) / 4.0);
        check(e_p - e_last == 5, $sformatf("latency to p: %0d clk250 edges, expected 5", e_p - e_last));
        check(e_rc - e_last == 9, $sformatf("latency to r/c: %0d clk250 edges, expected 9", e_rc - e_last));
        clk_run = 0;
    endtask

    // ------------------------------------------------------------------ freq_detect
    logic        f_clk = 0, f_ref = 0, f_rst_n = 1, f_start = 0, f_n256 = 0, f_done, f_tog;
    logic [13:0] f_count;
    real         f_half = 2000.0;
    freq_detect u_fd (.clk250(f_clk), .rst_n(f_rst_n), .ld(1'b0), .refclk(f_ref), .start(f_start),
                      .n256(f_n256), .done(f_done), .count(f_count), .ref_tog(f_tog));

    task automatic fd_case(input real period_ps, input int n, input string what);
        real want;
        f_half = period_ps / 2.0;
        f_n256 = (n == 256);
        @(posedge f_clk) f_start <= 1;
        wait (f_done);
        @(posedge f_clk) f_start <= 0;
        want = n * 64000.0 / period_ps;
        check($abs(real'(f_count) - want) <= 1.0,
              $sformatf("freq_detect %s: %0d counts over %0d periods, expected %0.1f", what, f_count, n, want));
        wait (!f_done);
    endtask

    task automatic test_fd;
        fork
            forever #(f_half) f_clk = ~f_clk;
            forever #32000 f_ref = ~f_ref;
        join_none
        #1 f_rst_n = 0;
        #100 f_rst_n = 1;
        fd_case(4000.0, 32, "lock, N = 32");
        fd_case(4000.0, 256, "lock, N = 256");
        fd_case(4200.0, 32, "-4.8 %, N = 32");
        fd_case(3900.0, 256, "+2.6 %, N = 256");
        fd_case(5330.0, 32, "band 0 start, N = 32");
        f_rst_n = 0;
        disable fork;
    endtask

    // ------------------------------------------------------------------ offset_cal
    logic        o_clk = 0, o_rst_n = 1, o_start = 0, o_cal, o_cal_b, o_done;
    logic [3:0]  o_d = 0, o_e = 0, o_cdone, o_cfail;
    logic [23:0] o_trim;
    real         o_os [4];                    // offsets of D0, E90, D180, E270 (V)
    int          o_seed = 11;
    offset_cal u_oc (.clk250(o_clk), .rst_n(o_rst_n), .ld(1'b0), .ld_trim(24'd0), .ld_done(4'd0),
                     .ld_fail(4'd0), .start(o_start), .cap_d(o_d), .cap_e(o_e),
                     .trim_we(1'b0), .trim_sel(2'd0), .trim_data(6'd0), .trim(o_trim),
                     .cal(o_cal), .cal_b(o_cal_b), .done(o_done), .cal_done(o_cdone),
                     .cal_fail(o_cfail));

    localparam real LSB = 1.84e-3;            // slicer trim step (slicer block, first cut)

    // Threshold a trim code adds: a positive code raises the input at which the decision flips
    function automatic real trim_v(input logic [5:0] t);
        return (t[5] ? 1.0 : -1.0) * real'(t[4:0]) * LSB;
    endfunction

    int y_seed = 7;
    function automatic logic slice(input real v, input real os, input logic [5:0] t, input bit sys);
        real n;
        if (sys) n = real'($dist_normal(y_seed, 0, 1000)) * 1.0e-6;    // 1 mV rms
        else     n = real'($dist_normal(o_seed, 0, 1000)) * 1.0e-6;
        return (v + os - trim_v(t) + n) > 0.0;
    endfunction

    // Inputs shorted: each group carries two decisions of each slicer
    always @(posedge o_clk) begin
        #1;
        o_d[1] = slice(0.0, o_os[0], o_trim[5:0], 1'b0);   o_d[3] = slice(0.0, o_os[0], o_trim[5:0], 1'b0);
        o_e[1] = slice(0.0, o_os[1], o_trim[11:6], 1'b0);  o_e[3] = slice(0.0, o_os[1], o_trim[11:6], 1'b0);
        o_d[0] = slice(0.0, o_os[2], o_trim[17:12], 1'b0); o_d[2] = slice(0.0, o_os[2], o_trim[17:12], 1'b0);
        o_e[0] = slice(0.0, o_os[3], o_trim[23:18], 1'b0); o_e[2] = slice(0.0, o_os[3], o_trim[23:18], 1'b0);
    end

    task automatic oc_case(input real os0, input real os1, input real os2, input real os3,
                           input logic [3:0] want_fail, input string what);
        int cycles = 0;
        o_os[0] = os0; o_os[1] = os1; o_os[2] = os2; o_os[3] = os3;
        @(negedge o_clk) o_start = 1;
        while (!o_done && cycles < 20000) begin @(posedge o_clk); cycles++; end
        check(o_done && !o_cal && o_cal_b && o_cdone == 4'hF,
              $sformatf("offset_cal %s: done after %0d clk250 periods (%0.2f us)", what, cycles, cycles * 0.004));
        check(cycles * 4 <= 20000, $sformatf("offset_cal %s: %0d ns, limit 20 us", what, cycles * 4));
        check(o_cfail == want_fail, $sformatf("offset_cal %s: cal_fail %b, expected %b", what, o_cfail, want_fail));
        for (int i = 0; i < 4; i++) begin
            real res;
            res = o_os[i] - trim_v(o_trim[6*i +: 6]);
            if (want_fail[i])
                check(o_trim[6*i +: 5] == 5'd31 && o_trim[6*i+5] == (o_os[i] > 0),
                      $sformatf("offset_cal %s: slicer %0d ends at the range end, code %h", what, i, o_trim[6*i +: 6]));
            else
                check($abs(res) <= 1.5 * LSB,
                      $sformatf("offset_cal %s: slicer %0d offset %0.1f mV, code %h, residual %0.2f mV",
                                what, i, o_os[i] * 1e3, o_trim[6*i +: 6], res * 1e3));
        end
        $display("offset_cal %s: trims %h %h %h %h", what, o_trim[5:0], o_trim[11:6], o_trim[17:12], o_trim[23:18]);
        @(negedge o_clk) o_start = 0;
        @(negedge o_clk);
    endtask

    task automatic test_offset_cal;
        fork
            forever #2000 o_clk = ~o_clk;
        join_none
        #1 o_rst_n = 0;
        #10 o_rst_n = 1;
        oc_case(20.0e-3, -33.0e-3, 5.3e-3, -0.9e-3, 4'b0000, "four offsets");
        oc_case(-44.0e-3, 52.0e-3, 0.4e-3, -12.0e-3, 4'b0000, "four offsets, other signs");
        oc_case(80.0e-3, -80.0e-3, 10.0e-3, -70.0e-3, 4'b1011, "beyond the range (cannot succeed)");
        // abort: start falls during the search, cal falls and the search stops
        o_os[0] = 1e-3; o_os[1] = 1e-3; o_os[2] = 1e-3; o_os[3] = 1e-3;
        @(negedge o_clk) o_start = 1;
        repeat (400) @(posedge o_clk);
        check(o_cal && !o_done, "offset_cal: searching with cal high");
        @(negedge o_clk) o_start = 0;
        // start is registered: cal falls on the second edge after it
        @(posedge o_clk); #1;
        check(o_cal, "offset_cal: cal held for the edge that registers start");
        @(posedge o_clk); #1;
        check(!o_cal && o_cal_b, "offset_cal: an abort lowers cal");
        o_rst_n = 0;
        disable fork;
    endtask

    // ------------------------------------------------------------------ prbs7_check
    logic        b_clk = 0, b_rst_n = 1, b_clr = 0, b_lock, b_seen;
    logic [15:0] b_word = 0, b_errors;
    logic [6:0]  b_lfsr = 7'h35;
    prbs7_check u_pc (.clk(b_clk), .rst_n(b_rst_n), .ld(1'b0), .clr(b_clr), .word(b_word),
                      .lock(b_lock), .seen(b_seen), .errors(b_errors));

    function automatic logic [15:0] prbs_word();
        logic [15:0] w;
        for (int k = 0; k < 16; k++) begin
            w[k] = b_lfsr[6] ^ b_lfsr[5];
            b_lfsr = {b_lfsr[5:0], w[k]};
        end
        return w;
    endfunction

    task automatic b_tick;
        #5 b_clk = 1; #5 b_clk = 0;
    endtask

    task automatic test_prbs;
        int locked_at = -1;
        #1 b_rst_n = 0;
        #5 b_rst_n = 1;
        for (int w = 0; w < 8; w++) begin
            b_word = prbs_word(); b_tick();
            if (b_lock && locked_at < 0) locked_at = w;
        end
        check(locked_at >= 0 && locked_at <= 3, $sformatf("prbs7_check: locked after %0d words", locked_at + 1));
        check(b_errors == 0, $sformatf("prbs7_check: %0d errors on a clean stream", b_errors));
        // five single-bit errors, one every 10 words
        for (int w = 0; w < 60; w++) begin
            b_word = prbs_word();
            if (w % 10 == 3 && w < 50) b_word[w % 16] = ~b_word[w % 16];
            b_tick();
        end
        check(b_errors == 5 && b_lock, $sformatf("prbs7_check: 5 bit errors counted as %0d, lock %b", b_errors, b_lock));
        // a burst drops the lock; the checker locks again on a clean stream
        b_word = ~prbs_word(); b_tick();
        check(!b_lock, "prbs7_check: a burst drops the lock");
        for (int w = 0; w < 6; w++) begin b_word = prbs_word(); b_tick(); end
        check(b_lock && b_seen, "prbs7_check: locks again");
        b_clr = 1; b_word = prbs_word(); b_tick(); b_clr = 0;
        check(b_errors == 0, "prbs7_check: clear");
        // all zeros never lock
        b_rst_n = 0; #1 b_rst_n = 1;
        for (int w = 0; w < 8; w++) begin b_word = 0; b_tick(); end
        check(!b_lock && !b_seen, "prbs7_check: no lock on zeros");
        // saturation
        for (int w = 0; w < 10; w++) begin b_word = prbs_word(); b_tick(); end
        force u_pc.errors = 16'hFFFE;
        b_word = prbs_word(); b_tick();
        release u_pc.errors;
        b_word = prbs_word() ^ 16'h0003; b_tick();
        b_word = prbs_word(); b_tick();     // a word's errors are added at the next word
        check(b_errors == 16'hFFFF, $sformatf("prbs7_check: count saturates at FFFF (%h)", b_errors));
    endtask

    // ------------------------------------------------------------------ bring-up with a DCO
    `include "tb_rx_system.svh"

    initial begin
        if ($test$plusargs("system_only")) begin
            test_system();
            $display("tb_rx_logic: %0d passed, %0d failed", n_pass, n_fail);
            $finish;
        end
        test_rowcol();
        test_integrator();
        test_dsm1();
        test_prop();
        test_vote();
        test_reset_code();
        test_loop();
        check(seen_top > 0 && seen_bottom > 0,
              $sformatf("loop reached both fine ends (top %0d, bottom %0d word clocks)", seen_top, seen_bottom));
        test_load();
        test_latency();
        test_fd();
        test_offset_cal();
        test_prbs();
        // the bring-up with a DCO is nine tenths of the run's time
        if (!$test$plusargs("units_only")) test_system();
        $display("tb_rx_logic: %0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
