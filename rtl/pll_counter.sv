// ============================================================================
// pll_counter.sv    Feedback edge counter in the divider domain
// ============================================================================

`timescale 1ns / 1ps

module pll_counter #(
    parameter int WIDTH = 17
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             fb,
    input  logic             run,
    output logic             busy,
    output logic [WIDTH-1:0] count
);

    logic run_fb;
    logic counting;

    // start and stop into the divider domain
    pll_sync run_sync (
        .clk     (fb),
        .reset_n (reset_n),
        .d       (run),
        .q       (run_fb)
    );

    // The first edge with run_fb high restarts the count at 1, and the count
    // saturates, so a runaway ring never wraps to a small number.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            counting <= 1'b0;
            count    <= '0;
        end else begin
            counting <= run_fb;
            if (run_fb) begin
                if (!counting)
                    count <= WIDTH'(1);
                else if (count != '1)
                    count <= count + 1'b1;
            end
        end
    end

    // The count is read only after this flag has fallen in the reference
    // domain, two reference edges after the last counted feedback edge.
    pll_sync busy_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (counting),
        .q       (busy)
    );

endmodule
