// ============================================================================
// pll_tap_rule.sv    Stored tap from the chord counts
// ============================================================================

`timescale 1ns / 1ps

module pll_tap_rule #(
    parameter int TARGET      = 512,
    parameter int CHORD_LOW   = 8,
    parameter int CHORD_HIGH  = 24,
    parameter int CHORD_FLOOR = 16,
    parameter int TAP_MIN     = 8,
    parameter int TAP_MAX     = 24,
    parameter int COUNT_BITS  = 19
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high,
    output logic                  done,
    output logic                  error,
    output logic [3:0]            cause,
    output logic [4:0]            tap
);

    localparam logic [3:0] CAUSE_FLOOR = 4'd1;
    localparam logic [3:0] CAUSE_TAP   = 4'd3;

    localparam logic signed [23:0] TARGET_S = 24'(TARGET);
    localparam logic signed [23:0] LOW_S    = 24'(CHORD_LOW);
    localparam logic signed [23:0] SPAN_S   = 24'(CHORD_HIGH - CHORD_LOW);
    localparam logic signed [23:0] FLOOR_S  = 24'(CHORD_FLOOR);

    logic signed [23:0] low, high, difference, scaled;
    logic               too_flat, below_string, divided;
    logic [23:0]        rounded;

    // s = round(low + span x (target - c_low) / (c_high - c_low)), on s x difference
    assign low          = 24'(count_low);
    assign high         = 24'(count_high);
    assign difference   = high - low;
    assign scaled       = LOW_S * difference + SPAN_S * (TARGET_S - low);
    assign too_flat     = difference < FLOOR_S;
    assign below_string = scaled < 0;

    pll_round_divider #(.WIDTH(24)) divider (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (start && !too_flat && !below_string),
        .numerator   (scaled),
        .denominator (difference),
        .done        (divided),
        .rounded     (rounded)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done  <= 1'b0;
            error <= 1'b0;
            cause <= '0;
            tap   <= '0;
        end else begin
            done <= 1'b0;
            if (start && (too_flat || below_string)) begin
                done  <= 1'b1;
                error <= 1'b1;
                cause <= too_flat ? CAUSE_FLOOR : CAUSE_TAP;
            end else if (divided) begin
                done  <= 1'b1;
                error <= rounded < 24'(TAP_MIN) || rounded > 24'(TAP_MAX);
                cause <= (rounded < 24'(TAP_MIN) || rounded > 24'(TAP_MAX)) ? CAUSE_TAP : 4'd0;
                tap   <= rounded[4:0];
            end
        end
    end

endmodule
