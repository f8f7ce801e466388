// bbpd_vote: bang-bang phase vote of a word
module bbpd_vote (
    input  logic              clk250,
    input  logic              rst_n,
    input  logic              ld,
    input  logic [1:0]        phase,     // index in its word of the group in the capture register
    input  logic [3:0]        cap_d,
    input  logic [3:0]        cap_e,
    input  logic              cap_v,
    output logic signed [5:0] vote       // vote of the last whole word, -16..+16
);
    logic       last_d, last_e, last_v;   // previous group's d[3], e[3] and valid flag
    logic [3:0] a, ea, va;
    logic [3:0] up, dn;
    logic [2:0] nu, nd;                   // this group's up and down pairs, 0..4
    logic signed [3:0] g;                 // this group's vote, -4..+4
    logic signed [4:0] part;              // the word's groups so far, -12..+12
    logic signed [5:0] sum;

    // Pairs (d[k-1], e[k-1], d[k]); the first takes the previous group's last bit
    assign a  = {cap_d[2:0], last_d};
    assign ea = {cap_e[2:0], last_e};
    assign va = {cap_v, cap_v, cap_v, last_v & cap_v};

    // Up: the edge sample already shows the new bit (late clock); down: still the old one
    assign up = va & (a ^ cap_d) & ~(ea ^ cap_d);
    assign dn = va & (a ^ cap_d) & ~(ea ^ a);

    assign nu  = {2'b00, up[0]} + {2'b00, up[1]} + {2'b00, up[2]} + {2'b00, up[3]};
    assign nd  = {2'b00, dn[0]} + {2'b00, dn[1]} + {2'b00, dn[2]} + {2'b00, dn[3]};
    assign g   = $signed({1'b0, nu}) - $signed({1'b0, nd});
    assign sum = 6'(part) + 6'(g);

    // A running sum over the word's groups; the vote register takes the whole word at the edge
    // after its last group's capture, which is the word enable (reg_stage's wen)
    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            last_d <= 1'b0;  last_e <= 1'b0;  last_v <= 1'b0;
            part   <= '0;    vote   <= '0;
        end else if (ld) begin
            last_d <= 1'b0;  last_e <= 1'b0;  last_v <= 1'b0;
            part   <= '0;    vote   <= '0;
        end else begin
            last_d <= cap_d[3];
            last_e <= cap_e[3];
            last_v <= cap_v;
            case (phase)
                2'd0:    part <= 5'(g);
                2'd3:    vote <= sum;
                default: part <= 5'(sum);
            endcase
        end
    end
endmodule
