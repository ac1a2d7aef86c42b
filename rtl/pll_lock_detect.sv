// ============================================================================
// pll_lock_detect.sv    Lock and loss-of-lock detection from the PFD window
// ============================================================================

`timescale 1ns / 1ps

module pll_lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOST_CYCLES = 4
) (
    input  logic clk,
    input  logic reset_n,
    input  logic active,
    input  logic win,
    output logic lock,
    output logic lost
);

    logic [6:0] run;

    // win is registered by the PFD on the falling reference edge, so it is
    // stable at the rising edge and needs no synchroniser.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run  <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!active) begin
                run  <= '0;
                lock <= 1'b0;
            end else if (!lock) begin
                if (!win)
                    run <= '0;
                else if (run == 7'(LOCK_CYCLES - 1)) begin
                    run  <= '0;
                    lock <= 1'b1;
                end else
                    run <= run + 7'd1;
            end else begin
                if (win)
                    run <= '0;
                else if (run == 7'(LOST_CYCLES - 1)) begin
                    run  <= '0;
                    lock <= 1'b0;
                    lost <= 1'b1;
                end else
                    run <= run + 7'd1;
            end
        end
    end

endmodule
