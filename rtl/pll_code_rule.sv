// ============================================================================
// pll_code_rule.sv    Pump code from the two slope chords
// ============================================================================

`timescale 1ns / 1ps

module pll_code_rule #(
    parameter int K           = 12000,
    parameter int COUNT_FLOOR = 64,
    parameter int CODE_MIN    = 1,
    parameter int CODE_MAX    = 127
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic signed [16:0] inner,
    input  logic signed [16:0] outer,
    input  logic [3:0]         inner_span,
    input  logic               clamped,
    output logic               done,
    output logic               error,
    output logic [3:0]         cause,
    output logic [6:0]         code
);

    localparam logic [3:0] CAUSE_FLOOR = 4'd1;
    localparam logic [3:0] CAUSE_CODE  = 4'd2;

    // floors of the inner chord, the outer chord and the combination
    localparam logic signed [16:0] INNER_FLOOR    = 17'(COUNT_FLOOR / 2);
    localparam logic signed [16:0] OUTER_FLOOR    = 17'(COUNT_FLOOR);
    localparam logic signed [23:0] COMBINED_FLOOR = 24'(3 * COUNT_FLOOR);

    logic signed [23:0] combined;
    logic               too_flat, divided, outside;
    logic [23:0]        numerator, denominator, rounded;

    // Unclamped, the chords cancel the curvature as D = 8 x inner - outer and
    // code = round(3K / D). With the outer chord clamped at an end of the
    // string, the inner chord alone gives code = round(K x span / (16 x inner)).
    assign combined    = 24'sd8 * 24'(inner) - 24'(outer);
    assign too_flat    = inner < INNER_FLOOR || (!clamped && (outer < OUTER_FLOOR || combined < COMBINED_FLOOR));
    assign numerator   = clamped ? 24'(K) * 24'(inner_span) : 24'(3 * K);
    assign denominator = clamped ? 24'sd16 * 24'(inner) : combined;
    assign outside     = rounded < 24'(CODE_MIN) || rounded > 24'(CODE_MAX);

    pll_round_divider #(.WIDTH(24)) divider (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (start && !too_flat),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divided),
        .rounded     (rounded)
    );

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
