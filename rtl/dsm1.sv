// dsm1: first-order delta-sigma to the fine code
module dsm1 (
    input  logic               clk,       // clk250 through the word gate
    input  logic               rst_n,
    input  logic               ld,
    input  logic [11:0]        ld_acc,
    input  logic [17:0]        ld_x,      // integrator value loaded with it
    input  logic [17:0]        x,         // integrator's base value at this clock
    input  logic signed [17:0] step,      // integrator's step at this clock
    input  logic               clamp_lo,
    input  logic               clamp_hi,
    output logic [11:0]        acc,
    output logic [5:0]         n,         // fine code, registered
    output logic [5:0]         n_d,       // fine code at the next clock
    output logic [5:0]         n_l        // fine code a state load gives
);
    logic [13:0] t;
    logic [5:0]  n_s;
    logic [11:0] acc_d;

    // Carry-save: acc + frac(x) + frac(step) beside the integrator's own adder
    assign t     = {2'b00, acc} + {2'b00, x[11:0]} + {2'b00, step[11:0]};
    assign n_s   = x[17:12] + step[17:12] + {4'd0, t[13:12]};
    assign n_d   = clamp_lo ? 6'd0  : clamp_hi ? 6'd63 : n_s;
    assign acc_d = (clamp_lo || clamp_hi) ? acc : t[11:0];
    // The stored pair fixes the code: a carry leaves acc below frac(x)
    assign n_l   = ld_x[17:12] + {5'd0, (ld_acc < ld_x[11:0])};

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            acc <= '0;
            n   <= 6'd0;
        end else if (ld) begin
            acc <= ld_acc;
            n   <= n_l;
        end else begin
            acc <= acc_d;
            n   <= n_d;
        end
    end
endmodule
