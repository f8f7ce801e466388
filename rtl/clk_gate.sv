// clk_gate: clock gate of the word-rate logic
module clk_gate (
    input  logic clk,
    input  logic en,       // taken while clk is low
    input  logic en_ld,    // a second enable, ORed with en ahead of the latch
    output logic gclk      // clk's rising edges while en or en_ld is high
);
`ifdef RX_FLOW
    // The kit's integrated clock gate, in the flow only (flow/config.mk defines RX_FLOW); its
    // test enable, ORed inside the cell, takes en_ld, so en reaches the latch directly
    sky130_fd_sc_hd__sdlclkp_1 u_icg (.CLK(clk), .GATE(en), .SCE(en_ld), .GCLK(gclk));
`else
    logic en_l;

    always_latch begin
        if (!clk) en_l = en | en_ld;
    end

    assign gclk = clk & en_l;
`endif
endmodule
