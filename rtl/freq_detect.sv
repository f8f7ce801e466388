// freq_detect: clk250 counted over refclk periods
module freq_detect (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        ld,
    input  logic        refclk,
    input  logic        start,     // level; held until done
    input  logic        n256,      // 256 refclk periods, else 32
    output logic        done,      // level; falls after start falls
    output logic [13:0] count,     // clk250 periods over the N refclk periods
    output logic        ref_tog    // toggles at each refclk rising edge
);
    typedef enum logic [2:0] {IDLE, ARM, SKIP, COUNT, DONE} fd_t;

    logic       sync1, sync2, sync3;
    logic       edge_seen;
    fd_t        st;
    logic [7:0] periods;
    logic [13:0] cnt;
    logic [7:0] last;

    assign edge_seen = sync2 & ~sync3;
    assign last      = n256 ? 8'd255 : 8'd31;
    assign done      = (st == DONE);

    // Synchronise refclk
    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            sync1 <= 1'b0; sync2 <= 1'b0; sync3 <= 1'b0; ref_tog <= 1'b0;
        end else if (ld) begin
            sync1 <= 1'b0; sync2 <= 1'b0; sync3 <= 1'b0; ref_tog <= 1'b0;
        end else begin
            sync1 <= refclk;
            sync2 <= sync1;
            sync3 <= sync2;
            if (edge_seen) ref_tog <= ~ref_tog;
        end
    end

    // Count from the second edge after start, so the DCO settles for a whole period first
    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            st <= IDLE; periods <= '0; cnt <= '0; count <= '0;
        end else if (ld) begin
            st <= IDLE; periods <= '0; cnt <= '0; count <= '0;
        end else begin
            case (st)
                IDLE:  if (start) st <= ARM;
                ARM:   if (!start) st <= IDLE; else if (edge_seen) st <= SKIP;
                SKIP:  if (!start) st <= IDLE;
                       else if (edge_seen) begin
                           st      <= COUNT;
                           periods <= '0;
                           cnt     <= '0;
                       end
                COUNT: begin
                    if (!start) st <= IDLE;
                    else if (edge_seen && periods == last) begin
                        st    <= DONE;
                        count <= (cnt == 14'h3FFF) ? cnt : cnt + 14'd1;
                    end else begin
                        if (edge_seen) periods <= periods + 8'd1;
                        if (cnt != 14'h3FFF) cnt <= cnt + 14'd1;
                    end
                end
                DONE:    if (!start) st <= IDLE;
                default: st <= IDLE;
            endcase
        end
    end
endmodule
