// integrator: integral path of the loop
module integrator
(
    input  logic               clk,       // clk250 through the word gate
    input  logic               rst_n,
    input  logic               ld,
    input  logic [17:0]        ld_acc,
    input  logic signed [5:0]  vote,
    input  logic [3:0]         c_int,
    input  logic               hold,      // no change
    input  logic               sload,     // load sload_val at this clock
    input  logic [17:0]        sload_val,
    output logic [17:0]        acc,
    output logic [17:0]        base,      // value the step is added to at this clock
    output logic signed [17:0] step,      // step added at this clock
    output logic               clamp_lo,  // base + step < 0
    output logic               clamp_hi   // base + step > 63.0
);
    logic [3:0]         sh;
    logic signed [17:0] step_q;
    logic signed [19:0] sum;
    logic [17:0]        acc_d;

    // Scale: 2^-C_INT codes a vote, C_INT 13..15 act as 12
    assign sh = (c_int > 4'd12) ? 4'd0 : (4'd12 - c_int);

    assign base     = sload ? sload_val : acc;
    assign step     = (sload || hold) ? 18'sd0 : step_q;
    assign sum      = $signed({2'b00, base}) + 20'(step);
    assign clamp_lo = (sum < 0);
    assign clamp_hi = (sum > $signed({2'b00, rx_pkg::INTEG_TOP}));
    assign acc_d    = clamp_lo ? '0 : clamp_hi ? rx_pkg::INTEG_TOP : sum[17:0];

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            acc    <= '0;
            step_q <= '0;
        end else if (ld) begin
            acc    <= ld_acc;
            step_q <= '0;
        end else begin
            acc    <= acc_d;
            step_q <= (sload || hold) ? 18'sd0 : (18'(vote) <<< sh);
        end
    end
endmodule
