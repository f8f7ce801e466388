// dsm1: first-order delta-sigma on the integrator's 12-bit fraction; emits the fine code.
//
// At each word clock the integrator loads x' = clamp(x + step, 0, 63.0) (integrator), and here
//   {carry, acc} <= acc + x'[11:0];   n <= x'[17:12] + carry.
// The mean of n over 4096 words equals x' exactly when it holds still (the accumulator returns
// to its start after 4096 additions, having carried frac(x') times).
// Because acc and x' update together, the stored pair fixes the code:
//   n = x[17:12] + (acc < x[11:0])
// (a carry leaves acc = old + frac - 4096 < frac; no carry leaves acc >= frac). A state load uses
// that relation (n_l), so the loaded codes are the ones the loop itself would show.
//
// Carry-save form, so that this path runs beside the integrator's adder instead of after it:
// when x + step is not clamped, with t = acc + x[11:0] + step[11:0] (three operands, 14 bits),
//   acc' = t[11:0]   and   n' = x[17:12] + step[17:12] + t[13:12]   (modulo 64).
// With c_f the carry of x[11:0] + step[11:0] and c the delta-sigma carry,
// t = acc + x'[11:0] + 4096 c_f, so t[11:0] = acc', t[13:12] = c + c_f, and
// x'[17:12] = x[17:12] + step[17:12] + c_f: n' = x'[17:12] + c as defined, exact in 0..63.
// When the sum clamps, x' is 0 or 63.0 with a zero fraction: acc holds and n' is 0 or 63. n stays in 0..63 (design review
// R6). rst_n (asynchronous, active low): acc 0, n 32; ld (asynchronous, active high):
// acc <= ld_acc, n <= n_l; rst_n has priority.
module dsm1 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ld,
    input  logic [11:0]        ld_acc,
    input  logic [17:0]        ld_x,      // integrator value loaded with it
    input  logic [17:0]        x,         // integrator value now
    input  logic signed [17:0] step,      // integrator's step at this clock
    input  logic               clamp_lo,  // x + step < 0: the integrator loads 0
    input  logic               clamp_hi,  // x + step > 63.0: the integrator loads 63.0
    output logic [11:0]        acc,
    output logic [5:0]         n,         // fine code, registered
    output logic [5:0]         n_d,       // fine code loaded at the next clock
    output logic [5:0]         n_l        // fine code a state load gives
);
    logic [13:0]       t;       // acc + x[11:0] + step[11:0], 0 .. 3 * 4095
    logic [5:0]        n_s;     // unclamped code, modulo 64: exact (0..63) whenever no clamp
                                // applies, and unused when one does
    logic [11:0]       acc_d;

    assign t     = {2'b00, acc} + {2'b00, x[11:0]} + {2'b00, step[11:0]};
    assign n_s   = x[17:12] + step[17:12] + {4'd0, t[13:12]};
    assign n_d   = clamp_lo ? 6'd0  : clamp_hi ? 6'd63 : n_s;
    assign acc_d = (clamp_lo || clamp_hi) ? acc : t[11:0];
    assign n_l   = ld_x[17:12] + {5'd0, (ld_acc < ld_x[11:0])};

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            acc <= '0;
            n   <= 6'd32;
        end else if (ld) begin
            acc <= ld_acc;
            n   <= n_l;
        end else begin
            acc <= acc_d;
            n   <= n_d;
        end
    end
endmodule
