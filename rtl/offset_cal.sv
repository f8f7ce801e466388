// offset_cal: slicer offset search
module offset_cal (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        ld,
    input  logic [23:0] ld_trim,      // trim3..trim0
    input  logic [3:0]  ld_done,
    input  logic [3:0]  ld_fail,
    input  logic        start,        // level; held until done
    input  logic [3:0]  cap_d,        // capture register of reg_stage
    input  logic [3:0]  cap_e,
    input  logic        cap_v,
    input  logic        trim_we,      // register write of one trim
    input  logic [1:0]  trim_sel,
    input  logic [5:0]  trim_data,
    output logic [23:0] trim,         // trim3..trim0, each {ts, t4..t0}
    output logic        cal,
    output logic        cal_b,
    output logic        done,         // level; falls after start falls
    output logic [3:0]  cal_done,
    output logic [3:0]  cal_fail
);
    localparam logic [8:0] SETTLE = 9'd255;   // groups after cal rises (1 us)
    localparam logic [5:0] SKIP   = 6'd15;    // groups after a code change
    localparam logic [5:0] GROUPS = 6'd31;    // 32 groups: 64 decisions a slicer

    typedef enum logic [2:0] {IDLE, SETTLING, WAITING, COUNTING, JUDGE, DECIDE, FINISHED} oc_t;

    oc_t         st;
    logic [8:0]  gcnt;
    logic [2:0]  bitno;             // 5: sign, 4..0: magnitude bit, 7: final check
    logic [27:0] ones;              // ones counted, 7 bits a slicer
    logic [7:0]  dec;               // this group's two decisions of each slicer
    logic [27:0] ones_add;
    logic [3:0]  high;              // each slicer said 1 more often than 0
    logic [3:0]  high_q, fail_q;    // both taken at JUDGE, a clk250 period before DECIDE
    logic [23:0] trim_dec;          // trims after this decision
    logic [3:0]  fail_dec;

    // Decisions of D0, E90, D180, E270 (deser4: D0 and E90 give bits 1 and 3)
    assign dec = {cap_e[2], cap_e[0], cap_d[2], cap_d[0], cap_e[3], cap_e[1], cap_d[3], cap_d[1]};

    // Counts and their verdicts (JUDGE)
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            logic [6:0] o;
            o = ones[7*i +: 7];
            ones_add[7*i +: 7] = o + {6'd0, dec[2*i]} + {6'd0, dec[2*i+1]};
            high[i] = (o > 7'd32);
            // Still one-sided at the end of the range
            fail_dec[i] = (trim[6*i +: 5] == 5'd31) && (trim[6*i+5] ? (o == 7'd64) : (o == 7'd0));
        end
    end

    // Trims from the registered verdicts (DECIDE)
    always_comb begin
        trim_dec = trim;
        for (int i = 0; i < 4; i++) begin
            if (bitno == 3'd5) begin
                // Sign: a slicer that says 1 too often needs a positive code
                trim_dec[6*i+5] = high_q[i];
                trim_dec[6*i+4] = 1'b1;
            end else if (bitno != 3'd7) begin
                // Keep the bit while the decisions still lean the same way
                trim_dec[6*i + int'(bitno)] = (trim[6*i+5] == high_q[i]);
                if (bitno != 3'd0) trim_dec[6*i + int'(bitno) - 1] = 1'b1;
            end
        end
    end

    assign done = (st == FINISHED);

    always_ff @(posedge clk250 or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            st <= IDLE; gcnt <= '0; bitno <= '0; ones <= '0; high_q <= '0; fail_q <= '0;
            trim <= '0; cal <= 1'b0; cal_b <= 1'b1; cal_done <= '0; cal_fail <= '0;
        end else if (ld) begin
            st <= IDLE; gcnt <= '0; bitno <= '0; ones <= '0; high_q <= '0; fail_q <= '0;
            trim <= ld_trim; cal <= 1'b0; cal_b <= 1'b1; cal_done <= ld_done; cal_fail <= ld_fail;
        end else if (!start && st != IDLE) begin
            // Abort or finish: the trims found so far stay
            st <= IDLE; cal <= 1'b0; cal_b <= 1'b1;
        end else begin
            case (st)
                IDLE: begin
                    if (start) begin
                        st <= SETTLING; gcnt <= '0; bitno <= 3'd5;
                        trim <= '0; cal <= 1'b1; cal_b <= 1'b0;
                        cal_done <= '0; cal_fail <= '0;
                    end else if (trim_we) begin
                        trim[6*int'(trim_sel) +: 6] <= trim_data;
                    end
                end
                SETTLING: begin
                    if (gcnt == SETTLE) begin
                        st <= WAITING; gcnt <= '0;
                    end else gcnt <= gcnt + 9'd1;
                end
                WAITING: begin
                    if (gcnt[5:0] == SKIP) begin
                        st <= COUNTING; gcnt <= '0; ones <= '0;
                    end else gcnt <= gcnt + 9'd1;
                end
                COUNTING: begin
                    if (cap_v) begin
                        ones <= ones_add;
                        if (gcnt[5:0] == GROUPS) st <= JUDGE;
                        gcnt <= gcnt + 9'd1;
                    end
                end
                // Verdicts registered, so that the trims change a clk250 period later: one
                // period a step, beside the 16 groups that each step waits after its change
                JUDGE: begin
                    high_q <= high;
                    fail_q <= fail_dec;
                    st     <= DECIDE;
                end
                DECIDE: begin
                    gcnt     <= '0;
                    trim     <= trim_dec;
                    if (bitno == 3'd7) begin
                        cal_fail <= fail_q;
                        st <= FINISHED; cal <= 1'b0; cal_b <= 1'b1; cal_done <= 4'hF;
                    end else begin
                        st <= WAITING;
                        bitno <= (bitno == 3'd0) ? 3'd7 : bitno - 3'd1;
                    end
                end
                FINISHED: ;
                default: st <= IDLE;
            endcase
        end
    end
endmodule
