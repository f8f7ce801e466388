// prbs7_check: PRBS7 checker on the received word
module prbs7_check (
    input  logic        clk,        // clk250 through the word gate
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
    logic [15:0] miss;              // bits that differ from the prediction
    logic [4:0] nerr;
    logic [4:0] add_q;              // the last locked word's errors, counted a word later
    logic       clean_q;            // the last word had no errors

    // x^7 + x^6 + 1: each bit is the XOR of the bits 7 and 6 before it. Unlocked, the history
    // takes the received bits (self-synchronising); locked, it runs on its own, so that one bit
    // error counts once.
    function automatic logic [22:0] check(input logic [6:0] h0, input logic [15:0] w,
                                          input logic own);
        logic [6:0]  h;
        logic        pred;
        logic [15:0] m;
        h = h0;
        for (int k = 0; k < 16; k++) begin
            pred = h[6] ^ h[5];
            m[k] = (pred != w[k]);
            h = {h[5:0], own ? pred : w[k]};
        end
        check = {h, m};
    endfunction

    // Ones in 16 bits as a tree of four nibbles
    function automatic logic [4:0] ones16(input logic [15:0] m);
        logic [2:0] q [4];
        for (int i = 0; i < 4; i++)
            q[i] = {2'b00, m[4*i]} + {2'b00, m[4*i+1]} + {2'b00, m[4*i+2]} + {2'b00, m[4*i+3]};
        ones16 = ({2'b00, q[0]} + {2'b00, q[1]}) + ({2'b00, q[2]} + {2'b00, q[3]});
    endfunction

    assign {h_next, miss} = check(hist, word, lock);
    assign nerr = ones16(miss);

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            hist <= '0; lock <= 1'b0; seen <= 1'b0; errors <= '0; clean_q <= 1'b0; add_q <= '0;
        end else if (ld) begin
            hist <= '0; lock <= 1'b0; seen <= 1'b0; errors <= '0; clean_q <= 1'b0; add_q <= '0;
        end else begin
            hist  <= h_next;
            add_q <= lock ? nerr : 5'd0;
            if ({1'b0, errors} + {12'd0, add_q} > 17'hFFFF) errors <= 16'hFFFF;
            else errors <= errors + {11'd0, add_q};
            if (lock) begin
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
