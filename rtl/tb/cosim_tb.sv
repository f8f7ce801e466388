// cosim_tb: rx_cosim driven through its vectors
`timescale 1ps/1ps
module cosim_tb;
    logic        refclk = 0, ld = 1, rst_n = 1, clk250 = 0;
    logic [3:0]  e4 = 4'h0, d4 = 4'h0;
    logic [77:64] dout_2;
    logic [63:32] dout_1;
    logic [31:0]  dout_0;
    logic [77:0]  dout;

    rx_cosim u_cosim (.din({refclk, ld, rst_n, clk250, e4, d4}), .dout_2(dout_2),
                      .dout_1(dout_1), .dout_0(dout_0));

    assign dout = {dout_2, dout_1, dout_0};

    // Print the output vector's fields by their documented positions
    task automatic show(input string tag);
        $display("dout %s band %0d r %b c %b p %b trim0 %h trim1 %h trim2 %h trim3 %h cal %b cal_b %b dco_rst %b word_clk %b word %h vote %0d trained %b",
                 tag, dout[2:0], dout[10:3], dout[18:11], dout[26:19], dout[32:27], dout[38:33],
                 dout[44:39], dout[50:45], dout[51], dout[52], dout[53], dout[54], dout[70:55],
                 $signed(dout[76:71]), dout[77]);
    endtask

    initial begin
        #100 show("loaded");
        $display("state %h", u_cosim.u_logic.state);
        ld = 0;
        repeat (8) begin #2000 clk250 = ~clk250; end
        show("running");
        $display("cosim_tb: done");
        $finish;
    end
endmodule
