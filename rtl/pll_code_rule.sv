// ============================================================================
// pll_code_rule.sv    Pump code from a pair of slope chords
// ============================================================================

`timescale 1ns / 1ps

module pll_code_rule #(
    parameter int K              = 12000,
    parameter int RULE_CYCLES    = 4096,
    parameter int WIDE_CYCLES    = 16384,
    parameter int MIDDLE_CYCLES  = 32768,
    parameter int NARROW_CYCLES  = 114688,
    parameter int COUNT_FLOOR    = 64,
    parameter int COMBINED_FLOOR = 1300,
    parameter int CODE_MIN       = 1,
    parameter int CODE_MAX       = 127
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic signed [17:0] inner,
    input  logic signed [17:0] outer,
    input  logic [2:0]         half,
    output logic               done,
    output logic               error,
    output logic [3:0]         cause,
    output logic [6:0]         code,

    // divider shared with the replica
    output logic               divide_start,
    output logic [23:0]        divide_numerator,
    output logic [23:0]        divide_denominator,
    input  logic               divide_done,
    input  logic [23:0]        divide_rounded
);

    localparam logic [3:0] CAUSE_FLOOR = 4'd1;
    localparam logic [3:0] CAUSE_CODE  = 4'd2;

    // floors of the inner chord, the outer chord and the combination
    localparam logic signed [17:0] INNER_FLOOR = 18'(COUNT_FLOOR / 2);
    localparam logic signed [17:0] OUTER_FLOOR = 18'(COUNT_FLOOR);
    localparam logic signed [23:0] FLOOR       = 24'(COMBINED_FLOOR);

    // The code is K over the count difference over 16 taps in RULE_CYCLES.
    // D = 8 x inner - outer is three times the difference over 4h taps, so a
    // pair that counts L cycles takes 3K x 4h x L / (16 x RULE_CYCLES) over D.
    // Every pair's weight 4h x L / (16 x RULE_CYCLES) is a whole number.
    localparam int WIDE_WEIGHT   = 4 * 4 * WIDE_CYCLES / (16 * RULE_CYCLES);
    localparam int MIDDLE_WEIGHT = 4 * 2 * MIDDLE_CYCLES / (16 * RULE_CYCLES);
    localparam int NARROW_WEIGHT = 4 * 1 * NARROW_CYCLES / (16 * RULE_CYCLES);

    logic signed [23:0] combined;
    logic               too_flat, divided, outside;
    logic [23:0]        numerator, rounded;

    assign combined = 24'sd8 * 24'(inner) - 24'(outer);
    assign too_flat = inner < INNER_FLOOR || outer < OUTER_FLOOR || combined < FLOOR;
    assign outside  = rounded < 24'(CODE_MIN) || rounded > 24'(CODE_MAX);

    always_comb begin
        case (half)
            3'd4:    numerator = 24'(3 * K * WIDE_WEIGHT);
            3'd2:    numerator = 24'(3 * K * MIDDLE_WEIGHT);
            default: numerator = 24'(3 * K * NARROW_WEIGHT);
        endcase
    end

    assign divide_start       = start && !too_flat;
    assign divide_numerator   = numerator;
    assign divide_denominator = combined;
    assign divided            = divide_done;
    assign rounded            = divide_rounded;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done  <= 1'b0;
            error <= 1'b0;
            cause <= '0;
            code  <= '0;
        end else begin
            done <= 1'b0;
            if (start && too_flat) begin
                done  <= 1'b1;
                error <= 1'b1;
                cause <= CAUSE_FLOOR;
            end else if (divided) begin
                done  <= 1'b1;
                error <= outside;
                cause <= outside ? CAUSE_CODE : 4'd0;
                code  <= rounded[6:0];
            end
        end
    end

endmodule
