// prop_path: the CDR loop's proportional path, the DCO's proportional cells p[7:0].
//
// At each word clock, from the word's vote (Cirlock architecture, Blocks and ports):
//   vote > 0 : p[k] = 1 for k < C_PROP, the rest 0;
//   vote < 0 : all off;
//   vote = 0 : unchanged.
// C_PROP 0..8 (9..15 act as 8). rst_n (asynchronous, active low) turns all cells off; ld
// (asynchronous, active high) loads ld_p; rst_n has priority.
module prop_path (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              ld,
    input  logic [7:0]        ld_p,
    input  logic signed [5:0] vote,
    input  logic [3:0]        c_prop,
    output logic [7:0]        p
);
    logic [7:0] on;   // cells on for an UP word

    always_comb begin
        for (int k = 0; k < 8; k++)
            on[k] = (4'(k) < c_prop);
    end

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n)
            p <= '0;
        else if (ld)
            p <= ld_p;
        else if (vote > 0)
            p <= on;
        else if (vote < 0)
            p <= '0;
    end
endmodule
