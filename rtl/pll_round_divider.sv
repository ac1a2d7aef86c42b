// ============================================================================
// pll_round_divider.sv    Sequential divider rounding halves up
// ============================================================================

`timescale 1ns / 1ps

module pll_round_divider #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             done,
    output logic [WIDTH-1:0] rounded
);

    localparam int STEP_BITS = $clog2(WIDTH + 1);

    logic [STEP_BITS-1:0] steps;
    logic [WIDTH-1:0]     divisor;
    logic [WIDTH-1:0]     quotient;
    logic [WIDTH-1:0]     remainder;
    logic [WIDTH:0]       shifted;

    assign shifted = {remainder, quotient[WIDTH-1]};
    assign rounded = quotient + WIDTH'({remainder, 1'b0} >= {1'b0, divisor});

    // restoring division
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            steps     <= '0;
            divisor   <= '0;
            quotient  <= '0;
            remainder <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                steps     <= STEP_BITS'(WIDTH);
                divisor   <= denominator;
                quotient  <= numerator;
                remainder <= '0;
            end else if (steps != '0) begin
                if (shifted >= {1'b0, divisor}) begin
                    remainder <= WIDTH'(shifted - {1'b0, divisor});
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
                done  <= (steps == 1);
            end
        end
    end

endmodule
