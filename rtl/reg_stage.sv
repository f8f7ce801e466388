// reg_stage: 250 MHz capture of the deserialisers' groups and assembly of the 16-bit word;
// makes the word clock (clk250 / 4).
//
// Inputs d4/e4 are launched by deser4 on clk250's falling edge and captured here on its rising
// edge (Cirlock architecture, Lane; design review R5). Bit order: d4[k] in time order, d4[0]
// the earliest bit of its 4 ns group; e4[k] is the edge sample half a UI after d4[k], between
// d4[k] and d4[k+1]; e4[3] lies between d4[3] and the next group's d4[0]. A word is 4 groups in
// time order: word bit 4g+k is group g's d4[k] (wd[0] the earliest bit).
//
// Group counter ph (the word phase of the state-load port): ph is the index, within its word,
// of the group now held in the capture register (cap_d/cap_e). At each clk250 rising edge:
//   cap <= d4/e4 (so the group on the pins is group (ph + 1) mod 4 of its word);
//   ph = 0..2: slot[ph] <= cap_d;  ph = 3: the word buffer wd <= {cap_d, slot2, slot1, slot0}.
// bbpd_vote counts the edge samples' votes from the capture register, one clk250 period behind.
// word_clk is ph[1] delayed by one clk250 period (a flop of its own, so no glitch; the flow
// treats it as a generated clock): high while ph is 3 or 0, rising at the edge where ph goes
// from 2 to 3. bbpd_vote loads the word's vote counts at the edge where ph goes from 0 to 1, so
// the word clock reads them 8 ns after they load and 8 ns before they change; the word buffer
// loads 4 ns after the word clock rises and holds 12 ns before its next rising edge.
// After a reset word_clk is low (ph 0); a load gives it the level it has in that phase.
//
// cap_v flags a captured group; a reset or a state load clears it, so that bbpd_vote does not
// vote over groups that were never captured. rst_n (active low) and ld (active high) are
// asynchronous; rst_n has priority.
module reg_stage (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        ld,
    input  logic [1:0]  ld_phase,
    input  logic [3:0]  d4,
    input  logic [3:0]  e4,
    output logic [1:0]  phase,
    output logic        word_clk,
    output logic [3:0]  cap_d,     // capture register: group `phase` of its word
    output logic [3:0]  cap_e,
    output logic        cap_v,
    output logic [15:0] wd         // word buffer, wd[0] earliest; changes 4 ns after word_clk rises
);
    logic [1:0] ph;
    logic       wclk;
    logic [3:0] s0, s1, s2;

    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            ph    <= 2'd0;
            wclk  <= 1'b0;
            cap_d <= '0;  cap_e <= '0;  cap_v <= 1'b0;
            s0    <= '0;  s1    <= '0;  s2    <= '0;
            wd    <= '0;
        end else if (ld) begin
            ph    <= ld_phase;
            wclk  <= ~(ld_phase[1] ^ ld_phase[0]);     // high in phases 3 and 0
            cap_d <= '0;  cap_e <= '0;  cap_v <= 1'b0;
            s0    <= '0;  s1    <= '0;  s2    <= '0;
            wd    <= '0;
        end else begin
            ph    <= ph + 2'd1;
            wclk  <= ph[1];
            cap_d <= d4;
            cap_e <= e4;
            cap_v <= 1'b1;
            case (ph)
                2'd0:    s0 <= cap_d;
                2'd1:    s1 <= cap_d;
                2'd2:    s2 <= cap_d;
                default: wd <= {cap_d, s2, s1, s0};
            endcase
        end
    end

    assign phase    = ph;
    assign word_clk = wclk;
endmodule
