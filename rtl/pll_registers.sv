// ============================================================================
// pll_registers.sv    Register block on the reference clock
// ============================================================================

`timescale 1ns / 1ps

module pll_registers #(
    parameter int TRK_BITS   = 10,
    parameter int COUNT_BITS = 19,
    parameter int DOUBLINGS  = 2,
    parameter int RATIO_LOW  = 8
) (
    input  logic                             clk,
    input  logic                             reset_n,

    // register port
    input  logic [3:0]                       addr,
    input  logic [15:0]                      wdata,
    input  logic                             we,
    output logic [15:0]                      rdata,

    // control
    output logic                             enable,
    output logic                             standby,
    output logic                             start_cal,
    output logic                             skip_cal,
    output logic                             auto_recal,
    output logic                             track_en,
    output logic [3:0]                       ratio,
    output logic [3:0]                       divider_ratio,

    // stored codes, preset here or committed by the calibration
    input  logic                             commit,
    input  logic [3:0]                       commit_band,
    input  logic [7:0]                       commit_code,
    input  logic [4:0]                       commit_tap,
    output logic [3:0]                       band,
    output logic [7:0]                       code,
    output logic [4:0]                       tap,
    output logic                             preset_codes,

    // tracking DAC, read back or preset
    input  logic [TRK_BITS-1:0]              trk_level,
    output logic                             trk_preset,
    output logic [TRK_BITS-1:0]              trk_code,

    // status
    input  logic                             locked,
    input  logic                             lost,
    input  logic                             cal_done,
    input  logic                             cal_error,
    input  logic [3:0]                       cause,
    input  logic                             track_limit,
    input  logic [COUNT_BITS-1:0]            count_a,
    input  logic [COUNT_BITS-1:0]            count_b,
    input  logic [COUNT_BITS-1:0]            count_c,
    input  logic [COUNT_BITS-1:0]            count_d,
    input  logic [$clog2(DOUBLINGS + 1)-1:0] doublings,
    input  logic [15:0]                      replica,
    input  logic [15:0]                      replica_cal
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] CTRL        = 4'd0;
    localparam logic [3:0] RATIO       = 4'd1;
    localparam logic [3:0] BAND        = 4'd2;
    localparam logic [3:0] ICP         = 4'd3;
    localparam logic [3:0] TAP         = 4'd4;
    localparam logic [3:0] STATUS      = 4'd5;
    localparam logic [3:0] COUNT_A     = 4'd6;
    localparam logic [3:0] COUNT_B     = 4'd7;
    localparam logic [3:0] COUNT_C     = 4'd8;
    localparam logic [3:0] COUNT_D     = 4'd9;
    localparam logic [3:0] COUNT_HIGH  = 4'd10;
    localparam logic [3:0] TRACK       = 4'd11;
    localparam logic [3:0] REPLICA     = 4'd12;
    localparam logic [3:0] REPLICA_CAL = 4'd13;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // A commit by the calibration wins over a write in the same cycle. A
    // RATIO below RATIO_LOW is kept for the read-back and the sequencer,
    // which refuses to calibrate on it, and never reaches the divider.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b1;
            standby       <= 1'b0;
            start_cal     <= 1'b0;
            skip_cal      <= 1'b0;
            auto_recal    <= 1'b0;
            track_en      <= 1'b1;
            ratio         <= 4'd15;
            divider_ratio <= 4'd15;
            band          <= 4'd8;
            code          <= 8'd32;
            tap           <= 5'd16;
        end else begin
            start_cal <= we && addr == CTRL && wdata[2];

            if (we) begin
                case (addr)
                    CTRL: begin
                        enable     <= wdata[0];
                        standby    <= wdata[1];
                        skip_cal   <= wdata[3];
                        auto_recal <= wdata[4];
                        track_en   <= wdata[5];
                    end
                    RATIO: begin
                        ratio <= wdata[3:0];
                        if (wdata[3:0] >= 4'(RATIO_LOW))
                            divider_ratio <= wdata[3:0];
                    end
                    BAND:    band  <= wdata[3:0];
                    ICP:     code  <= wdata[7:0];
                    TAP:     tap   <= wdata[4:0];
                    default: ;
                endcase
            end

            if (commit) begin
                band <= commit_band;
                code <= commit_code;
                tap  <= commit_tap;
            end
        end
    end

    assign trk_preset   = we && addr == TRACK;
    assign preset_codes = we && (addr == BAND || addr == ICP || addr == TAP);
    assign trk_code   = wdata[TRK_BITS-1:0];

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    logic [15:0] count_a_low, count_b_low, count_c_low, count_d_low, count_high;

    // Counts as a low word each, and their top bits and the doublings of
    // their length in one word
    assign count_a_low = count_a[15:0];
    assign count_b_low = count_b[15:0];
    assign count_c_low = count_c[15:0];
    assign count_d_low = count_d[15:0];
    assign count_high  = 16'({doublings, count_d[COUNT_BITS-1:16], count_c[COUNT_BITS-1:16],
                              count_b[COUNT_BITS-1:16], count_a[COUNT_BITS-1:16]});

    always_comb begin
        case (addr)
            CTRL:        rdata = {10'd0, track_en, auto_recal, skip_cal, 1'b0, standby, enable};
            RATIO:       rdata = {12'd0, ratio};
            BAND:        rdata = {12'd0, band};
            ICP:         rdata = {8'd0, code};
            TAP:         rdata = {11'd0, tap};
            STATUS:      rdata = {7'd0, track_limit, cause, cal_error, cal_done, lost, locked};
            COUNT_A:     rdata = count_a_low;
            COUNT_B:     rdata = count_b_low;
            COUNT_C:     rdata = count_c_low;
            COUNT_D:     rdata = count_d_low;
            COUNT_HIGH:  rdata = count_high;
            TRACK:       rdata = 16'(trk_level);
            REPLICA:     rdata = replica;
            REPLICA_CAL: rdata = replica_cal;
            default:     rdata = 16'd0;
        endcase
    end

endmodule
