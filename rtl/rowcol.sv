// rowcol: fine code to row and column codes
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
