// offset_cal against synthetic comparators
`timescale 1ns / 1ps
// Each line of +cases=FILE holds four offsets in uV, one a slicer. A slicer's decision is
// noise-free: 1 when offset + step * code < 0, code the signed trim {ts, t4..t0} that
// offset_cal drives (+step=UV, the trim step). Prints one line a slicer:
// "case N slicer I ts T mag M fail F", then "offset_cal_tb: done".
module offset_cal_tb;
    logic        clk250 = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  cap_d, cap_e;
    logic [23:0] trim;
    logic        cal, cal_b, done;
    logic [3:0]  cal_done, cal_fail;

    offset_cal dut (
        .clk250, .rst_n, .ld(1'b0), .ld_trim(24'd0), .ld_done(4'd0), .ld_fail(4'd0),
        .start, .cap_d, .cap_e, .trim_we(1'b0), .trim_sel(2'd0), .trim_data(6'd0),
        .trim, .cal, .cal_b, .done, .cal_done, .cal_fail);

    always #2 clk250 = ~clk250;

    integer off_uv [4];
    integer step_uv;
    logic [3:0] d;

    // slicer i's decision at its own trim code
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            integer mag;
            integer code;
            mag = trim[6*i +: 5];
            code = trim[6*i + 5] ? mag : -mag;
            d[i] = (off_uv[i] + step_uv * code) < 0;
        end
    end

    // slicer 0 is D0 (cap_d bits 1, 3), 1 is E90 (cap_e 1, 3), 2 is D180 (cap_d 0, 2),
    // 3 is E270 (cap_e 0, 2): both bits of a group carry the slicer's decision
    assign cap_d = {d[0], d[2], d[0], d[2]};
    assign cap_e = {d[1], d[3], d[1], d[3]};

    integer fd, n, k, cycles;
    string cases;

    initial begin
        if (!$value$plusargs("cases=%s", cases) || !$value$plusargs("step=%d", step_uv)) begin
            $display("offset_cal_tb: error: give +cases=FILE and +step=UV");
            $finish;
        end
        fd = $fopen(cases, "r");
        if (fd == 0) begin
            $display("offset_cal_tb: error: cannot open %s", cases);
            $finish;
        end
        k = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d\n", off_uv[0], off_uv[1], off_uv[2], off_uv[3]);
            if (n != 4) begin
                if (n > 0) $display("offset_cal_tb: error: case %0d unread", k);
                break;
            end
            rst_n = 1'b0;
            start = 1'b0;
            repeat (2) @(negedge clk250);
            rst_n = 1'b1;
            start = 1'b1;
            cycles = 0;
            while (!done && cycles < 5000) begin
                @(negedge clk250);
                cycles = cycles + 1;
            end
            if (!done) $display("offset_cal_tb: error: case %0d not done", k);
            for (int i = 0; i < 4; i++)
                $display("case %0d slicer %0d ts %0d mag %0d fail %0d", k, i, trim[6*i + 5],
                         trim[6*i +: 5], cal_fail[i]);
            start = 1'b0;
            @(negedge clk250);
            k = k + 1;
        end
        $fclose(fd);
        $display("offset_cal_tb: done");
        $finish;
    end
endmodule
