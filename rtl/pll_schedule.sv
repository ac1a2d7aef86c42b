// ============================================================================
// pll_schedule.sv    Pump code scheduled on the tracking DAC
// ============================================================================

`timescale 1ns / 1ps

module pll_schedule #(
    parameter int  BITS     = 9,
    parameter int  NOMINAL  = 192,
    parameter int  BASE     = 192,
    parameter real EXPONENT = 1.5
) (
    input  logic            clk,
    input  logic            reset_n,
    input  logic [6:0]      code_cal,
    input  logic [BITS-1:0] level,
    output logic [6:0]      code
);

    // ------------------------------------------------------------------------
    // Scale table
    // ------------------------------------------------------------------------

    // ib_vco is BASE + trk units of the DAC, so the scale is
    // ((trk + BASE) / (NOMINAL + BASE))^EXPONENT, rounded in units of 1/256.
    // Only the differences of the rounded scale between neighbouring codes
    // are stored, and the product code_cal x scale is walked from the
    // nominal code, where the scale is exactly one, adding or taking away
    // code_cal once a cycle. The walk telescopes, so the product is exact
    // without a multiplier. It follows the integer code, so the modulator's
    // dither never reaches the pump.
    localparam int UNITY        = 256;
    localparam int DELTA_BITS   = 3;
    localparam int PRODUCT_BITS = 18;

    function automatic int scale(int index);
        real share;
        share = (real'(index) + real'(BASE)) / (real'(NOMINAL) + real'(BASE));
        return $rtoi(real'(UNITY) * (share ** EXPONENT) + 0.5);
    endfunction

    logic [DELTA_BITS-1:0] deltas [2**BITS-1];

    for (genvar index = 0; index < 2**BITS - 1; index++) begin : entry
        localparam int DELTA = scale(index + 1) - scale(index);
        if (DELTA < 0 || DELTA >= 2**DELTA_BITS || scale(2**BITS - 1) * 127 >= 2**PRODUCT_BITS) begin : unfit
            $error("pll_schedule: the scale does not fit its table");
        end
        localparam logic [DELTA_BITS-1:0] VALUE = DELTA_BITS'(DELTA);
        assign deltas[index] = VALUE;
    end

    // ------------------------------------------------------------------------
    // Walk of the product
    // ------------------------------------------------------------------------

    logic [BITS-1:0]         position;
    logic [6:0]              code_seen;
    logic [PRODUCT_BITS-1:0] target;
    logic [DELTA_BITS-1:0]   units, delta;
    logic                    going_up, moving, direction;

    // a code's units are finished in the direction in which they began
    assign moving    = units != '0 || position != level;
    assign direction = units != '0 ? going_up : position < level;
    assign delta     = deltas[direction ? position : position - 1'b1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            position  <= BITS'(NOMINAL);
            code_seen <= 7'd32;
            target    <= PRODUCT_BITS'(32 * UNITY);
            units     <= '0;
            going_up  <= 1'b0;
        end else if (code_cal != code_seen) begin
            position  <= BITS'(NOMINAL);
            code_seen <= code_cal;
            target    <= {3'b000, code_cal, 8'd0};
            units     <= '0;
        end else if (moving) begin
            if (units == delta) begin
                position <= direction ? position + 1'b1 : position - 1'b1;
                units    <= '0;
            end else begin
                target   <= direction ? target + PRODUCT_BITS'(code_cal) : target - PRODUCT_BITS'(code_cal);
                units    <= units + 1'b1;
                going_up <= direction;
            end
        end
    end

    // ------------------------------------------------------------------------
    // One code step a cycle
    // ------------------------------------------------------------------------

    // The target is compared with the present code plus or minus 0.75 of a
    // step, so that a target near a rounding edge never toggles the code.
    localparam int MARGIN = UNITY / 4;

    logic [PRODUCT_BITS-1:0] upper, lower;
    logic                    up, down;

    assign upper = {3'b000, code, 8'd0} + PRODUCT_BITS'(UNITY - MARGIN);
    assign lower = {3'b000, code, 8'd0} - PRODUCT_BITS'(UNITY - MARGIN);
    assign up    = target >= upper && code != 7'd127;
    assign down  = target <= lower && code != 7'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code <= 7'd32;
        else if (up)
            code <= code + 7'd1;
        else if (down)
            code <= code - 7'd1;
    end

endmodule
