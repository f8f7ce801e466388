// integrator: the CDR loop's integral path, in fine codes.
//
// 18 bits unsigned, 6 integer and 12 fraction (acc = code * 4096). Each word clock adds
// vote * 2^-C_INT fine codes, that is vote << (12 - C_INT) LSBs (C_INT 0..12; 13..15 act as 12),
// and clamps the sum to [0, 63.0] (design review R6): with the fraction zero at 63.0 the
// delta-sigma after it never emits 64 or -1. The word's vote is scaled and registered first
// (step), so a vote moves the integrator at the word clock after the one that registers it; the
// scaling is then out of the path integrator -> delta-sigma -> row/column codes.
// acc_d is the value loaded at the next word clock; dsm1 accumulates its fraction in the same
// clock, so that the fine code is a function of the stored (integrator, accumulator) pair; it
// works from acc, step and the clamp flags directly (carry-save, see dsm1).
// rst_n (asynchronous, active low) loads the start code 32.0; ld (asynchronous, active high) loads
// ld_acc; both clear the registered step. rst_n has priority.
module integrator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ld,
    input  logic [17:0]        ld_acc,
    input  logic signed [5:0]  vote,      // the word's vote, sampled at the word clock
    input  logic [3:0]         c_int,
    output logic [17:0]        acc,
    output logic signed [17:0] step,      // the registered step added at this clock
    output logic               clamp_lo,  // acc + step < 0: acc_d is 0
    output logic               clamp_hi   // acc + step > 63.0: acc_d is 63.0
);
    localparam logic [17:0] START = 18'(32 * 4096);
    localparam logic [17:0] TOP   = 18'(63 * 4096);

    logic [3:0]         sh;       // 12 - C_INT, limited to 0..12
    logic signed [17:0] step_q;   // registered vote in LSBs, -65536 .. +65536 (vote * 4096 at most)
    logic signed [19:0] sum;      // range -65536 .. 258048 + 65536
    logic [17:0]        acc_d;    // value loaded at the next word clock

    assign sh   = (c_int > 4'd12) ? 4'd0 : (4'd12 - c_int);
    assign sum  = $signed({2'b00, acc}) + 20'(step_q);

    assign clamp_lo = (sum < 0);
    assign clamp_hi = (sum > $signed({2'b00, TOP}));
    assign acc_d    = clamp_lo ? '0 : clamp_hi ? TOP : sum[17:0];
    assign step     = step_q;

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            acc    <= START;
            step_q <= '0;
        end else if (ld) begin
            acc    <= ld_acc;
            step_q <= '0;
        end else begin
            acc    <= acc_d;
            step_q <= 18'(vote) <<< sh;
        end
    end
endmodule
