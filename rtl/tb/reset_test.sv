// reset_test: outputs of rx_logic after rst_n
`timescale 1ps/1ps
module reset_test;
    localparam int SW = rx_pkg::STATE_W;

    logic              clk250 = 1'b0, refclk = 1'b0, rst_n = 1'b0, ld = 1'b0, reg_we = 1'b0;
    logic [3:0]        d4 = 4'h0, e4 = 4'h0, reg_addr = 4'h0;
    logic [7:0]        reg_wdata = 8'h00;
    logic [SW-1:0]     ld_state = '0;
    logic [2:0]        band, seq_state;
    logic [7:0]        r, c, p, reg_rdata;
    logic [5:0]        trim0, trim1, trim2, trim3, fine;
    logic              cal, cal_b, dco_rst, word_clk, trained;
    logic [15:0]       word;
    logic signed [5:0] vote;
    logic [SW-1:0]     state;

    rx_logic dut (.clk250(clk250), .rst_n(rst_n), .refclk(refclk), .d4(d4), .e4(e4),
                  .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .ld(ld),
                  .ld_state(ld_state), .band(band), .r(r), .c(c), .p(p), .trim0(trim0),
                  .trim1(trim1), .trim2(trim2), .trim3(trim3), .cal(cal), .cal_b(cal_b),
                  .dco_rst(dco_rst), .word(word), .word_clk(word_clk), .reg_rdata(reg_rdata),
                  .trained(trained), .state(state), .vote(vote), .fine(fine),
                  .seq_state(seq_state));

    always #2000  clk250 = ~clk250;
    always #32000 refclk = ~refclk;

    // One line an output: "out SAMPLE NAME WIDTH BITS"; reg_rdata at each address
    task automatic dump(input int k);
        $display("out %0d band %0d %b", k, $bits(band), band);
        $display("out %0d r %0d %b", k, $bits(r), r);
        $display("out %0d c %0d %b", k, $bits(c), c);
        $display("out %0d p %0d %b", k, $bits(p), p);
        $display("out %0d trim0 %0d %b", k, $bits(trim0), trim0);
        $display("out %0d trim1 %0d %b", k, $bits(trim1), trim1);
        $display("out %0d trim2 %0d %b", k, $bits(trim2), trim2);
        $display("out %0d trim3 %0d %b", k, $bits(trim3), trim3);
        $display("out %0d cal %0d %b", k, $bits(cal), cal);
        $display("out %0d cal_b %0d %b", k, $bits(cal_b), cal_b);
        $display("out %0d dco_rst %0d %b", k, $bits(dco_rst), dco_rst);
        $display("out %0d word %0d %b", k, $bits(word), word);
        $display("out %0d word_clk %0d %b", k, $bits(word_clk), word_clk);
        $display("out %0d trained %0d %b", k, $bits(trained), trained);
        $display("out %0d state %0d %b", k, $bits(state), state);
        $display("out %0d vote %0d %b", k, $bits(vote), vote);
        $display("out %0d fine %0d %b", k, $bits(fine), fine);
        $display("out %0d seq_state %0d %b", k, $bits(seq_state), seq_state);
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #1 $display("out %0d reg_rdata@%0d %0d %b", k, a, $bits(reg_rdata), reg_rdata);
        end
        reg_addr = 4'h0;
    endtask

    // Samples after the release, in clk250 periods
    int at [6] = '{1, 4, 16, 64, 256, 1024};

    initial begin
        int n;
        n = 0;
        #1 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        repeat (8) @(posedge refclk);
        @(negedge clk250) rst_n = 1'b1;
        $display("reset_test: released at %0t ps", $time);
        for (int k = 0; k < 6; k++) begin
            while (n < at[k]) begin @(posedge clk250); n++; end
            #1000 dump(k);
        end
        $display("reset_test: done");
        $finish;
    end
endmodule
