// prbs7_check: PRBS7 checker on the received word
module prbs7_check (
    input  logic        clk,         // clk250
    input  logic        en,          // word enable: reg_stage wen
    input  logic        rst_n,
    input  logic        ld,
    input  logic        clr,        // clears the count and the seen flag
    input  logic [15:0] word,       // word[0] the earliest bit
    output logic        lock,
    output logic        seen,       // locked at least once since the last clear
    output logic [15:0] errors      // saturating
);
    localparam logic [4:0] LOSE = 5'd4;   // errors in one word that drop the lock

    logic [6:0] hist;               // last 7 bits, hist[6] the oldest
    logic [6:0] h_next;
    logic [4:0] nerr;
    logic       clean_q;            // the last word had no errors

    // x^7 + x^6 + 1: each bit is the XOR of the bits 7 and 6 before it. Unlocked, the history
    // takes the received bits (self-synchronising); locked, it runs on its own, so that one bit
    // error counts once.
    function automatic logic [11:0] check(input logic [6:0] h0, input logic [15:0] w,
                                          input logic own);
        logic [6:0] h;
        logic       pred;
        logic [4:0] e;
        h = h0;
        e = '0;
        for (int k = 0; k < 16; k++) begin
            pred = h[6] ^ h[5];
            if (pred != w[k]) e = e + 5'd1;
            h = {h[5:0], own ? pred : w[k]};
        end
        check = {h, e};
    endfunction

    assign {h_next, nerr} = check(hist, word, lock);

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            hist <= '0; lock <= 1'b0; seen <= 1'b0; errors <= '0; clean_q <= 1'b0;
        end else if (ld) begin
            hist <= '0; lock <= 1'b0; seen <= 1'b0; errors <= '0; clean_q <= 1'b0;
        end else if (en) begin
            hist <= h_next;
            if (lock) begin
                if ({1'b0, errors} + {12'd0, nerr} > 17'hFFFF) errors <= 16'hFFFF;
                else errors <= errors + {11'd0, nerr};
                if (nerr > LOSE) lock <= 1'b0;
                clean_q <= 1'b0;
            end else begin
                // Two clean words in a row, and not all zeros
                clean_q <= (nerr == 5'd0) && (h_next != 7'd0);
                if (clean_q && nerr == 5'd0 && h_next != 7'd0) begin
                    lock <= 1'b1;
                    seen <= 1'b1;
                end
            end
            if (clr) begin
                errors <= '0;
                seen   <= lock;
            end
        end
    end
endmodule
