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
    parameter int DOUBLINGS      = 2,
    parameter int COUNT_BITS     = 19,
    parameter int CODE_MIN       = 1,
    parameter int CODE_MAX       = 255
) (
    input  logic                                clk,
    input  logic                                reset_n,
    input  logic                                start,
    input  logic signed [COUNT_BITS:0]          inner,
    input  logic signed [COUNT_BITS:0]          outer,
    input  logic [2:0]                          half,
    input  logic [$clog2(DOUBLINGS + 1)-1:0]    doublings,
    output logic                                done,
    output logic                                error,
    output logic [3:0]                          cause,
    output logic [7:0]                          code,
    output logic                                longer,
    output logic [$clog2(DOUBLINGS + 1)-1:0]    longer_doublings,

    // divider shared with the replica
    output logic                                divide_start,
    output logic [23:0]                         divide_numerator,
    output logic [23:0]                         divide_denominator,
    input  logic                                divide_done,
    input  logic [23:0]                         divide_rounded
);

    localparam int DOUBLING_BITS = $clog2(DOUBLINGS + 1);

    localparam logic [3:0] CAUSE_FLOOR = 4'd1;
    localparam logic [3:0] CAUSE_CODE  = 4'd2;

    // floors of the inner chord, the outer chord and the combination
    localparam logic signed [23:0] INNER_FLOOR = 24'(COUNT_FLOOR / 2);
    localparam logic signed [23:0] OUTER_FLOOR = 24'(COUNT_FLOOR);
    localparam logic signed [23:0] FLOOR       = 24'(COMBINED_FLOOR);

    // a floor at the scale of a count 2^step times longer, rounded up
    function automatic logic signed [23:0] scaled(logic signed [23:0] floor, int step);
        return (floor + 24'((1 << step) - 1)) >>> step;
    endfunction

    // The code is K over the count difference over 16 taps in RULE_CYCLES.
    // D = 8 x inner - outer is three times the difference over 4h taps, so a
    // pair that counts L cycles takes 3K x 4h x L / (16 x RULE_CYCLES) over D,
    // and twice that for each doubling of L.
    // Every pair's weight 4h x L / (16 x RULE_CYCLES) is a whole number.
    localparam int WIDE_WEIGHT   = 4 * 4 * WIDE_CYCLES / (16 * RULE_CYCLES);
    localparam int MIDDLE_WEIGHT = 4 * 2 * MIDDLE_CYCLES / (16 * RULE_CYCLES);
    localparam int NARROW_WEIGHT = 4 * 1 * NARROW_CYCLES / (16 * RULE_CYCLES);

    // D takes COUNT_BITS + 4 bits and a sign, within the divider's 24
    logic signed [23:0]       wide_inner, wide_outer, combined;
    logic                     too_flat, divided, outside, reach;
    logic [23:0]              numerator, rounded;
    logic [DOUBLING_BITS-1:0] reach_doublings;

    assign wide_inner = 24'(inner);
    assign wide_outer = 24'(outer);
    assign combined   = 24'sd8 * wide_inner - wide_outer;
    assign too_flat   = wide_inner < INNER_FLOOR || wide_outer < OUTER_FLOOR || combined < FLOOR;
    assign outside    = rounded < 24'(CODE_MIN) || rounded > 24'(CODE_MAX);

    // Shortest longer count at which the differences counted, scaled by the
    // ratio of the lengths, would meet every floor. Each floor is compared
    // at its own scale, rounded up, to keep the products out of the adders.
    always_comb begin
        reach           = 1'b0;
        reach_doublings = doublings;
        for (int step = DOUBLINGS; step >= 1; step--) begin
            if (int'(doublings) + step <= DOUBLINGS
                    && wide_inner >= scaled(INNER_FLOOR, step)
                    && wide_outer >= scaled(OUTER_FLOOR, step)
                    && combined >= scaled(FLOOR, step)) begin
                reach           = 1'b1;
                reach_doublings = DOUBLING_BITS'(int'(doublings) + step);
            end
        end
    end

    always_comb begin
        case (half)
            3'd4:    numerator = 24'(3 * K * WIDE_WEIGHT) << doublings;
            3'd2:    numerator = 24'(3 * K * MIDDLE_WEIGHT) << doublings;
            default: numerator = 24'(3 * K * NARROW_WEIGHT) << doublings;
        endcase
    end

    assign divide_start       = start && !too_flat;
    assign divide_numerator   = numerator;
    assign divide_denominator = combined;
    assign divided            = divide_done;
    assign rounded            = divide_rounded;

    // A slope below its floor asks the sequencer for the longer count, or
    // fails where the longest would still miss.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done             <= 1'b0;
            error            <= 1'b0;
            cause            <= '0;
            code             <= '0;
            longer           <= 1'b0;
            longer_doublings <= '0;
        end else begin
            done <= 1'b0;
            if (start && too_flat) begin
                done             <= 1'b1;
                error            <= !reach;
                cause            <= reach ? 4'd0 : CAUSE_FLOOR;
                longer           <= reach;
                longer_doublings <= reach_doublings;
            end else if (divided) begin
                done   <= 1'b1;
                error  <= outside;
                cause  <= outside ? CAUSE_CODE : 4'd0;
                code   <= rounded[7:0];
                longer <= 1'b0;
            end
        end
    end

endmodule
