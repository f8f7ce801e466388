// clk_gate: clock gate of the word-rate logic
module clk_gate (
    input  logic clk,
    input  logic en,       // taken while clk is low
    output logic gclk      // clk's rising edges while en is high
);
`ifdef RX_FLOW
    // The kit's integrated clock gate, in the flow only (flow/config.mk defines RX_FLOW)
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_l;

    always_latch begin
        if (!clk) en_l = en;
    end

    assign gclk = clk & en_l;
`endif
endmodule
