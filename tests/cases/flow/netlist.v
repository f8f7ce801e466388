module rx_logic (clk250, word);
  input clk250;
  output [15:0] word;
  sky130_fd_sc_hd__dfrtp_1 \u_reg.wd[0]$_DFF_PN0_  (
    .CLK(clk250),
    .Q(word[0])
  );
  sky130_fd_sc_hd__dfbbp_1 \u_reg.wd[1]$_DFFSR_PPP_  (
    .CLK(clk250),
    .Q(word[1])
  );
  sky130_fd_sc_hd__dfrtp_2 \u_reg.wclk$_DFFSR_PPP_  (
    .CLK(clk250)
  );
  sky130_fd_sc_hd__nand2_1 _123_ (
    .A(word[0])
  );
endmodule
