// watchdog: clk250 activity seen from refclk
module watchdog (
    input  logic clk250,
    input  logic refclk,
    input  logic rst_n,
    input  logic ld,
    output logic wd_rst,    // holds the DCO and resets the loop
    output logic sticky     // has fired since rst_n or the last load
);
    localparam logic [3:0] SILENT = 4'd8;   // refclk periods without a toggle
    localparam logic [2:0] HOLD   = 3'd4;   // refclk periods of reset

    // clk250 / 64 toggle: clk250 / 16 aliases with refclk at lock
    logic [4:0] div;
    logic       tog;

    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            div <= '0; tog <= 1'b0;
        end else if (ld) begin
            div <= '0; tog <= 1'b0;
        end else begin
            div <= div + 5'd1;
            if (div == 5'd31) tog <= ~tog;
        end
    end

    // refclk side
    logic       s1, s2, s3;
    logic [3:0] quiet;
    logic [2:0] held;

    always_ff @(posedge refclk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            s1 <= 1'b0; s2 <= 1'b0; s3 <= 1'b0;
            quiet <= '0; held <= '0; wd_rst <= 1'b0; sticky <= 1'b0;
        end else if (ld) begin
            s1 <= 1'b0; s2 <= 1'b0; s3 <= 1'b0;
            quiet <= '0; held <= '0; wd_rst <= 1'b0; sticky <= 1'b0;
        end else begin
            s1 <= tog;
            s2 <= s1;
            s3 <= s2;
            if (wd_rst) begin
                quiet <= '0;
                if (held == HOLD - 3'd1) begin
                    wd_rst <= 1'b0;
                    held   <= '0;
                end else begin
                    held <= held + 3'd1;
                end
            end else if (s2 != s3) begin
                quiet <= '0;
            end else if (quiet == SILENT - 4'd1) begin
                quiet  <= '0;
                wd_rst <= 1'b1;
                sticky <= 1'b1;
            end else begin
                quiet <= quiet + 4'd1;
            end
        end
    end
endmodule
