// rowcol: fine code to the row and column thermometers of the DCO fine array.
//
// Cirlock architecture, Blocks and ports (dco_array): fine code n = 8*row + col; rows below
// `row` are fully on; row `row` has `col` cells on, counted from the left in even rows and from
// the right in odd rows. Each cell (i, j) decodes locally:
//   on(i, j) = r[i] | (r[i-1] & ~r[i] & (i even ? c[j] : ~c[j]))     (r[-1] taken as 1)
// so the column word is the plain thermometer of `col` in even rows and the thermometer of
// 8 - col in odd rows (the odd row's cells use ~c). Stepping n by one therefore changes exactly
// one cell, also across a row boundary: n = 8k+7 -> 8k+8 sets r[k] and moves c by one bit.
// r[7] stays 0 (n <= 63, row 7 is never full). Purely combinational.
module rowcol (
    input  logic [5:0] n,
    output logic [7:0] r,
    output logic [7:0] c
);
    logic [2:0] row;
    logic [2:0] col;
    logic [3:0] ccnt;   // ones in c, counted from c[0]: col (even row) or 8 - col (odd row)

    assign row  = n[5:3];
    assign col  = n[2:0];
    assign ccnt = row[0] ? (4'd8 - {1'b0, col}) : {1'b0, col};

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            r[i] = (4'(i) < {1'b0, row});
            c[i] = (4'(i) < ccnt);
        end
    end
endmodule
