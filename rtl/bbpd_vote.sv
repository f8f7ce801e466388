// bbpd_vote: Alexander (bang-bang) phase vote over each 16-bit word, counted group by group at
// 250 MHz; the word clock reads the vote decoded from registered counts.
//
// Bit order (Cirlock architecture, Logic; the lane relies on it): within a word d[k] is in time
// order, d[0] the earliest bit; e[k] is the edge sample half a UI after d[k], between d[k] and
// d[k+1]. A word votes 16 pairs: pair 0 is (d[15], e[15], d[0]) with d[15] and e[15] from the
// previous word; pair k = 1..15 is (d[k-1], e[k-1], d[k]).
// For a pair (a, ea, b) with a transition a != b:
//   ea == b : the edge sample already shows the new bit, the clock samples late,
//             vote UP = +1 (raise the DCO frequency);
//   ea == a : the edge sample still shows the old bit, the clock samples early, vote DN = -1.
// No transition: 0. The word's vote is the sum over its 16 pairs, -16..+16.
//
// Pipelining: at each clk250 rising edge the capture register (reg_stage) holds group `phase`
// of a word: its 4 data bits cap_d[3:0] and edge samples cap_e[3:0] (cap_e[3] after cap_d[3]).
// The group's 4 pairs are (last_d, last_e, cap_d[0]) with the previous group's last bit and edge
// sample, then (cap_d[k-1], cap_e[k-1], cap_d[k]) for k = 1..3.
//   edge 1: the pairs' UP and DN flags register, with the group's phase;
//   edge 2: their counts (0..4 each) go to the group's slot; for group 3 the four groups' counts
//           load the word's count buffer (at the edge where `phase` goes from 0 to 1).
// `vote` is decoded from the count buffer (sum of UP counts minus sum of DN counts); it holds for
// 4 clk250 periods and the word clock reads it 8 ns after it loads (reg_stage). Each 250 MHz path
// is one group's pair logic, or a 4-bit count and its slot; the 16-pair sums run in the word
// clock's 8 ns window.
// A pair votes only when both of its groups hold captured samples (cap_v, last_v): the partial
// word after a reset or a state load casts no stale votes. rst_n (asynchronous, active low) and
// ld (asynchronous, active high) clear the flags and counts; rst_n has priority.
module bbpd_vote (
    input  logic              clk250,
    input  logic              rst_n,
    input  logic              ld,
    input  logic [1:0]        phase,     // index in its word of the group in the capture register
    input  logic [3:0]        cap_d,
    input  logic [3:0]        cap_e,
    input  logic              cap_v,
    output logic signed [5:0] vote       // vote of the word in the word buffer, -16..+16
);
    logic       last_d, last_e, last_v;   // previous group's d[3], e[3] and valid flag
    logic [3:0] a, ea, va;
    logic [3:0] up, dn;
    logic [3:0] f_up, f_dn;                // registered flags of the last group
    logic [1:0] f_ph;                      // its phase
    logic [2:0] g_up, g_dn;                // its counts, 0..4
    logic [5:0] s_up, s_dn;                // slots: counts of groups 0 and 1 ([2:0] group 0)
    logic [2:0] s2_up, s2_dn;              // slot: counts of group 2
    logic [11:0] w_up, w_dn;               // count buffer of the whole word, 3 bits a group
    logic [4:0] n_up, n_dn;                // the word's counts, 0..16

    assign a  = {cap_d[2:0], last_d};
    assign ea = {cap_e[2:0], last_e};
    assign va = {cap_v, cap_v, cap_v, last_v & cap_v};

    assign up = va & (a ^ cap_d) & ~(ea ^ cap_d);
    assign dn = va & (a ^ cap_d) & ~(ea ^ a);

    assign g_up = {2'b00, f_up[0]} + {2'b00, f_up[1]} + {2'b00, f_up[2]} + {2'b00, f_up[3]};
    assign g_dn = {2'b00, f_dn[0]} + {2'b00, f_dn[1]} + {2'b00, f_dn[2]} + {2'b00, f_dn[3]};

    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            last_d <= 1'b0;  last_e <= 1'b0;  last_v <= 1'b0;
            f_up   <= '0;    f_dn   <= '0;    f_ph   <= 2'd0;
            s_up   <= '0;    s_dn   <= '0;    s2_up  <= '0;  s2_dn <= '0;
            w_up   <= '0;    w_dn   <= '0;
        end else if (ld) begin
            last_d <= 1'b0;  last_e <= 1'b0;  last_v <= 1'b0;
            f_up   <= '0;    f_dn   <= '0;    f_ph   <= 2'd0;
            s_up   <= '0;    s_dn   <= '0;    s2_up  <= '0;  s2_dn <= '0;
            w_up   <= '0;    w_dn   <= '0;
        end else begin
            last_d <= cap_d[3];
            last_e <= cap_e[3];
            last_v <= cap_v;
            f_up   <= up;
            f_dn   <= dn;
            f_ph   <= phase;
            case (f_ph)
                2'd0: begin s_up[2:0] <= g_up; s_dn[2:0] <= g_dn; end
                2'd1: begin s_up[5:3] <= g_up; s_dn[5:3] <= g_dn; end
                2'd2: begin s2_up     <= g_up; s2_dn     <= g_dn; end
                default: begin
                    w_up <= {g_up, s2_up, s_up};
                    w_dn <= {g_dn, s2_dn, s_dn};
                end
            endcase
        end
    end

    assign n_up = {2'b00, w_up[2:0]} + {2'b00, w_up[5:3]} + {2'b00, w_up[8:6]} + {2'b00, w_up[11:9]};
    assign n_dn = {2'b00, w_dn[2:0]} + {2'b00, w_dn[5:3]} + {2'b00, w_dn[8:6]} + {2'b00, w_dn[11:9]};
    assign vote = $signed({1'b0, n_up}) - $signed({1'b0, n_dn});
endmodule
