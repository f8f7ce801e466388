// prop_path: proportional path of the loop
module prop_path (
    input  logic              clk,    // clk250 through the word gate
    input  logic              rst_n,
    input  logic              ld,
    input  logic [7:0]        ld_p,
    input  logic signed [5:0] vote,
    input  logic [3:0]        c_prop,
    input  logic              run,    // low: all cells off
    input  logic              hold,   // high: no change
    output logic [7:0]        p
);
    logic [7:0] on;

    // Cells on after an up vote, C_PROP 9..15 act as 8
    always_comb begin
        for (int k = 0; k < 8; k++)
            on[k] = (4'(k) < c_prop);
    end

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n)
            p <= '0;
        else if (ld)
            p <= ld_p;
        else if (!run)
            p <= '0;
        else if (hold)
            p <= p;
        else if (vote > 0)
            p <= on;
        else if (vote < 0)
            p <= '0;
    end
endmodule
