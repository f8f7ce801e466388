// bbpd_vote: bang-bang phase vote of a word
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

    // Pairs (d[k-1], e[k-1], d[k]); the first takes the previous group's last bit
    assign a  = {cap_d[2:0], last_d};
    assign ea = {cap_e[2:0], last_e};
    assign va = {cap_v, cap_v, cap_v, last_v & cap_v};

    // Up: the edge sample already shows the new bit (late clock); down: still the old one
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

    // Word's vote from the count buffer
    assign n_up = {2'b00, w_up[2:0]} + {2'b00, w_up[5:3]} + {2'b00, w_up[8:6]} + {2'b00, w_up[11:9]};
    assign n_dn = {2'b00, w_dn[2:0]} + {2'b00, w_dn[5:3]} + {2'b00, w_dn[8:6]} + {2'b00, w_dn[11:9]};
    assign vote = $signed({1'b0, n_up}) - $signed({1'b0, n_dn});
endmodule
