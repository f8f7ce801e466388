// regs: register file
module regs
(
    input  logic        clk,          // clk250 through the word gate
    input  logic        rst_n,
    input  logic        ld,
    input  logic [3:0]  ld_c_int,
    input  logic [3:0]  ld_c_prop,
    input  logic        we,           // write port, taken from the pins at word_clk's edge
    input  logic [3:0]  waddr,
    input  logic [7:0]  wdata,
    input  logic [3:0]  raddr,        // read address, the pins
    // status
    input  logic [2:0]  seq,
    input  logic        trained,
    input  logic        wd_sticky,    // refclk domain
    input  logic [2:0]  restarts,
    input  logic [3:0]  cal_done,
    input  logic [3:0]  cal_fail,
    input  logic [2:0]  band,
    input  logic [5:0]  fine,
    input  logic [23:0] trim,
    input  logic [15:0] prbs_errors,
    input  logic        prbs_lock,
    input  logic        prbs_seen,
    // controls
    output logic [3:0]  c_int,
    output logic [3:0]  c_prop,
    output logic        hold,
    output logic        manual,
    output logic        recal,        // one word clock
    output logic        prbs_clr,     // one word clock
    output logic [2:0]  band_man,
    output logic [5:0]  fine_man,
    output logic        trim_we,      // one word clock
    output logic [1:0]  trim_sel,
    output logic [5:0]  trim_data,
    output logic [7:0]  rdata
);
    localparam logic [3:0] A_CTRL = 4'd0, A_MODE = 4'd1, A_STATUS = 4'd2, A_CAL = 4'd3,
                           A_BAND = 4'd4, A_FINE = 4'd5, A_TRIM0 = 4'd6, A_TRIM3 = 4'd9,
                           A_ERR_LO = 4'd10, A_ERR_HI = 4'd11, A_PRBS = 4'd12;

    logic wd_s1, wd_s2;
    // offset_cal's registers read through copies taken at the word enable, so that every read
    // comes from word-rate registers (a read may lag the search by a word)
    logic [23:0] trim_q;
    logic [3:0]  done_q, fail_q;

    always_ff @(posedge clk or negedge rst_n or posedge ld) begin
        if (!rst_n) begin
            c_int <= rx_pkg::C_INT_RST; c_prop <= rx_pkg::C_PROP_RST; hold <= 1'b0; manual <= 1'b0;
            recal <= 1'b0; prbs_clr <= 1'b0; band_man <= '0; fine_man <= '0;
            trim_we <= 1'b0; trim_sel <= '0; trim_data <= '0; wd_s1 <= 1'b0; wd_s2 <= 1'b0;
            trim_q <= '0; done_q <= '0; fail_q <= '0;
        end else if (ld) begin
            c_int <= ld_c_int; c_prop <= ld_c_prop; hold <= 1'b0; manual <= 1'b0;
            recal <= 1'b0; prbs_clr <= 1'b0; band_man <= '0; fine_man <= '0;
            trim_we <= 1'b0; trim_sel <= '0; trim_data <= '0; wd_s1 <= 1'b0; wd_s2 <= 1'b0;
            trim_q <= '0; done_q <= '0; fail_q <= '0;
        end else begin
            trim_q   <= trim;
            done_q   <= cal_done;
            fail_q   <= cal_fail;
            wd_s1    <= wd_sticky;
            wd_s2    <= wd_s1;
            recal    <= 1'b0;
            prbs_clr <= 1'b0;
            trim_we  <= 1'b0;
            if (we) begin
                case (waddr)
                    A_CTRL: begin c_int <= wdata[3:0]; c_prop <= wdata[7:4]; end
                    A_MODE: begin
                        hold <= wdata[0]; manual <= wdata[1];
                        recal <= wdata[2]; prbs_clr <= wdata[3];
                    end
                    A_BAND: band_man <= wdata[2:0];
                    A_FINE: fine_man <= wdata[5:0];
                    default:
                        if (waddr >= A_TRIM0 && waddr <= A_TRIM3) begin
                            trim_we   <= 1'b1;
                            trim_sel  <= 2'(waddr - A_TRIM0);
                            trim_data <= wdata[5:0];
                        end
                endcase
            end
        end
    end

    // Read
    logic [5:0] t0, t1, t2, t3;
    logic [7:0] e_lo, e_hi;
    assign {t3, t2, t1, t0} = trim_q;
    assign {e_hi, e_lo}     = prbs_errors;

    always_comb begin
        case (raddr)
            A_CTRL:   rdata = {c_prop, c_int};
            A_MODE:   rdata = {6'd0, manual, hold};
            A_STATUS: rdata = {restarts, wd_s2, trained, seq};
            A_CAL:    rdata = {fail_q, done_q};
            A_BAND:   rdata = {5'd0, band};
            A_FINE:   rdata = {2'd0, fine};
            4'd6:     rdata = {2'd0, t0};
            4'd7:     rdata = {2'd0, t1};
            4'd8:     rdata = {2'd0, t2};
            4'd9:     rdata = {2'd0, t3};
            A_ERR_LO: rdata = e_lo;
            A_ERR_HI: rdata = e_hi;
            A_PRBS:   rdata = {6'd0, prbs_seen, prbs_lock};
            default:  rdata = '0;
        endcase
    end
endmodule
