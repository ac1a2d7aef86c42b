// ============================================================================
// pll_tracker.sv    Drift tracker and re-trim of the ring's bias DAC
// ============================================================================

`timescale 1ns / 1ps

module pll_tracker #(
    parameter int BITS          = 10,
    parameter int NOMINAL       = 192,
    parameter int FRACTION_BITS = 8,
    parameter int DITHER_CYCLES = 16,
    parameter int COUNT_BITS    = 16,
    parameter int TARGET        = 4096,
    parameter int HALF_STEP     = 2,
    parameter int GAIN_SHIFT    = 2,
    parameter int ROUNDS        = 8
) (
    input  logic                  clk,
    input  logic                  reset_n,

    // tracking
    input  logic                  track,
    input  logic                  dither,
    input  logic                  above,
    input  logic                  center,
    input  logic                  preset,
    input  logic [BITS-1:0]       preset_code,

    // re-trim
    input  logic                  retrim_start,
    input  logic                  measured,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  converged,
    output logic                  exhausted,

    // DAC
    output logic [BITS-1:0]       level,
    output logic [BITS-1:0]       trk,
    output logic                  moved,
    output logic                  limit
);

    // ------------------------------------------------------------------------
    // Sizing
    // ------------------------------------------------------------------------

    // One DAC step is 1/384 of ib_vco at the nominal code, 0.13, 0.09 and
    // 0.15% of the ring's frequency at tt, ss and ff, or 1.9, 2.1 and 1.7 mV
    // of vctrl (tap 16, the logic bench's plant on the stored DAC table). The
    // integrator moves one step in 2^8 cycles (1.0 us, 0.3 to 0.4 bias time
    // constants), 977 steps a millisecond. Over 1 ms from 0.735 V and -40 C
    // to 0.665 V and 125 C the lock code of the ratio cases climbs up to 480
    // steps a millisecond at tt, and tap 28 up to 750 (model bench's runs at
    // the DAC's codes on the ring before its slvt bias devices, schematic).
    // At 2^9 cycles tap 28 lagged 31 mV there, and at 2^10 the ratio cases
    // lagged up to 67 mV. The decisions' delay
    // (two flops and the modulator's 16 cycles) sets a limit cycle of one
    // integer step, 0.2 mV of vctrl peak to peak at tt and 0.4 mV at ss in
    // the same model. In the logic bench's drift ramps (RTL on the model's
    // plant, stored tables of the present ring) vctrl stays within 0.23 mV
    // of the stored tap.
    localparam int WIDTH = BITS + FRACTION_BITS;
    localparam int ERROR_BITS = COUNT_BITS + 1;

    localparam logic [BITS-1:0]          TOP       = '1;
    localparam logic [FRACTION_BITS-1:0] HALF      = FRACTION_BITS'(1) << (FRACTION_BITS - 1);
    localparam logic [WIDTH-1:0]         FULL      = '1;
    localparam logic [$clog2(DITHER_CYCLES)-1:0] DITHER_LAST = $clog2(DITHER_CYCLES)'(DITHER_CYCLES - 1);

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0]         total;
    logic [FRACTION_BITS-1:0] fraction;
    logic [BITS-1:0]          stepped;
    logic                     step_now;

    assign level    = total[WIDTH-1:FRACTION_BITS];
    assign fraction = total[FRACTION_BITS-1:0];
    assign moved    = level != BITS'(NOMINAL);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            total <= {BITS'(NOMINAL), HALF};
        else if (center)
            total <= {BITS'(NOMINAL), HALF};
        else if (preset)
            total <= {preset_code, HALF};
        else if (step_now)
            total <= {stepped, fraction};
        else if (track) begin
            if (above && total != FULL)
                total <= total + 1'b1;
            else if (!above && total != '0)
                total <= total - 1'b1;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            limit <= 1'b0;
        else
            limit <= level == '0 || level == TOP;
    end

    // ------------------------------------------------------------------------
    // Proportional step
    // ------------------------------------------------------------------------

    // A quarter step follows the comparator's decision on top of the
    // integrator. Where a drift ramp reverses, the bias low-pass still
    // carries the old ramp's lag (rate x tau, about 0.3 step at 110 steps a
    // millisecond), and the step takes most of it back at once.
    localparam logic [WIDTH-1:0] KICK = WIDTH'(1) << (FRACTION_BITS - 2);

    logic [WIDTH-1:0]         lead;
    logic [BITS-1:0]          lead_level;
    logic [FRACTION_BITS-1:0] lead_fraction;

    always_comb begin
        if (!track)
            lead = total;
        else if (above)
            lead = total > FULL - KICK ? FULL : total + KICK;
        else
            lead = total < KICK ? '0 : total - KICK;
    end

    assign lead_level    = lead[WIDTH-1:FRACTION_BITS];
    assign lead_fraction = lead[FRACTION_BITS-1:0];

    // ------------------------------------------------------------------------
    // First-order modulator on the fraction
    // ------------------------------------------------------------------------

    logic [$clog2(DITHER_CYCLES)-1:0] phase;
    logic [FRACTION_BITS-1:0]         sigma;
    logic [FRACTION_BITS:0]           sum;
    logic                             carry;
    logic [BITS-1:0]                  base;

    assign sum = {1'b0, sigma} + {1'b0, lead_fraction};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= '0;
            sigma <= '0;
            carry <= 1'b0;
            base  <= BITS'(NOMINAL);
        end else if (!dither) begin
            phase <= '0;
            carry <= 1'b0;
            base  <= level;
        end else begin
            phase <= phase + 1'b1;
            if (phase == DITHER_LAST) begin
                sigma <= sum[FRACTION_BITS-1:0];
                carry <= sum[FRACTION_BITS];
                base  <= lead_level;
            end
        end
    end

    // The DAC code is a flop, so the code never glitches into the bias.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            trk <= BITS'(NOMINAL);
        else
            trk <= !dither ? level : carry && base != TOP ? base + 1'b1 : base;
    end

    // ------------------------------------------------------------------------
    // Re-trim
    // ------------------------------------------------------------------------

    // Errors beyond 2^11 counts are taken as 2^11, which still moves trk by
    // 512 steps, half the range, at the first gain.
    localparam int SIZE_BITS     = 11;
    localparam int PRODUCT_BITS  = SIZE_BITS + BITS;
    localparam int QUOTIENT_BITS = 10;
    localparam int SHIFTED_BITS  = SIZE_BITS + 1 + QUOTIENT_BITS;

    logic signed [ERROR_BITS-1:0]   error;
    logic [ERROR_BITS-1:0]          magnitude;
    logic [SIZE_BITS-1:0]           size, previous_size;
    logic [SIZE_BITS:0]             rounded;
    logic [SIZE_BITS-1:0]           scaled;
    logic                           negative, previous_negative;
    logic                           have_previous, single, single_up, flipped, bracketed, back;
    logic [$clog2(ROUNDS)-1:0]      round;
    logic signed [BITS+1:0]         move, landed, last_move, taken;

    assign error     = $signed({1'b0, count}) - ERROR_BITS'(TARGET);
    assign magnitude = error < 0 ? ERROR_BITS'(-error) : ERROR_BITS'(error);

    // The count's error is registered every cycle, which keeps the count's
    // subtraction out of the path into the integrator. The sequencer reads
    // the verdict only after the counter's stop flag has crossed back, when
    // the count has been still for more than a cycle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            size     <= '0;
            negative <= 1'b0;
        end else begin
            size     <= magnitude > ERROR_BITS'((1 << SIZE_BITS) - 1) ? '1 : magnitude[SIZE_BITS-1:0];
            negative <= error < 0;
        end
    end

    assign flipped   = have_previous && negative != previous_negative;
    assign bracketed = flipped && single;
    assign converged = size <= SIZE_BITS'(HALF_STEP) || bracketed;
    assign exhausted = !converged && round == $clog2(ROUNDS)'(ROUNDS - 1);

    // After a one-step move that crossed the target, the nearer of the last
    // two codes is kept.
    assign back = bracketed && size > previous_size;

    // Slope of the count in trk
    // The count per step falls three- to fivefold from the bottom of the
    // DAC's range to its top (model bench's runs at ss, schematic), so every
    // move after the first is scaled by the count's change over the last
    // move that changed it the right way.
    logic signed [SIZE_BITS+1:0] signed_error, previous_error, change;
    logic [SIZE_BITS:0]          slope_change, use_change;
    logic [BITS-1:0]             slope_steps, use_steps;
    logic                        have_slope, fresh, use_slope;

    assign signed_error   = negative ? -$signed({2'b00, size}) : $signed({2'b00, size});
    assign previous_error = previous_negative ? -$signed({2'b00, previous_size}) : $signed({2'b00, previous_size});
    assign change         = last_move > 0 ? signed_error - previous_error : previous_error - signed_error;
    assign fresh          = have_previous && last_move != 0 && change > 0;
    assign use_change     = fresh ? change[SIZE_BITS:0] : slope_change;
    assign use_steps      = fresh ? (last_move < 0 ? BITS'(-last_move) : BITS'(last_move)) : slope_steps;
    assign use_slope      = fresh || have_slope;

    // First move at the fixed gain
    assign rounded = {1'b0, size} + ((SIZE_BITS + 1)'(1) << (GAIN_SHIFT - 1));
    assign scaled  = SIZE_BITS'(rounded >> GAIN_SHIFT);

    // Serial divider
    // The quotient takes eleven cycles after the sequencer's measured pulse,
    // well inside the settling wait that follows it.
    logic [PRODUCT_BITS-1:0]   remainder;
    logic [SIZE_BITS:0]        divisor;
    logic [QUOTIENT_BITS-1:0]  quotient;
    logic [$clog2(QUOTIENT_BITS)-1:0] position;
    logic                      dividing, divided, divide_now, quotient_negative;
    logic [PRODUCT_BITS-1:0]   numerator;
    logic [SHIFTED_BITS-1:0]   trial;

    assign numerator  = PRODUCT_BITS'(size) * PRODUCT_BITS'(use_steps) + PRODUCT_BITS'(use_change >> 1);
    assign divide_now = measured && !converged && !exhausted && use_slope;
    assign trial      = SHIFTED_BITS'(divisor) << position;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remainder         <= '0;
            divisor           <= '0;
            quotient          <= '0;
            position          <= '0;
            dividing          <= 1'b0;
            divided           <= 1'b0;
            quotient_negative <= 1'b0;
        end else if (retrim_start || center || preset) begin
            dividing <= 1'b0;
            divided  <= 1'b0;
        end else if (divide_now) begin
            remainder         <= numerator;
            divisor           <= use_change;
            quotient_negative <= negative;
            divided           <= 1'b0;
            if (SHIFTED_BITS'(numerator) >= SHIFTED_BITS'(use_change) << QUOTIENT_BITS) begin
                quotient <= '1;
                dividing <= 1'b0;
                divided  <= 1'b1;
            end else begin
                quotient <= '0;
                position <= $clog2(QUOTIENT_BITS)'(QUOTIENT_BITS - 1);
                dividing <= 1'b1;
            end
        end else if (dividing) begin
            if (SHIFTED_BITS'(remainder) >= trial) begin
                remainder          <= PRODUCT_BITS'(SHIFTED_BITS'(remainder) - trial);
                quotient[position] <= 1'b1;
            end
            if (position == '0) begin
                dividing <= 1'b0;
                divided  <= 1'b1;
            end else
                position <= position - 1'b1;
        end else
            divided <= 1'b0;
    end

    // Step
    always_comb begin
        if (divided)
            move = quotient_negative ? (BITS+2)'(quotient == '0 ? 1 : quotient)
                                     : -(BITS+2)'(quotient == '0 ? 1 : quotient);
        else if (back)
            move = single_up ? -(BITS+2)'(1) : (BITS+2)'(1);
        else if (converged)
            move = '0;
        else if (scaled == '0)
            move = negative ? (BITS+2)'(1) : -(BITS+2)'(1);
        else
            move = negative ? (BITS+2)'(scaled) : -(BITS+2)'(scaled);
    end

    assign landed   = $signed({2'b00, level}) + move;
    assign stepped  = landed < 0 ? '0 : landed > $signed({2'b00, TOP}) ? TOP : landed[BITS-1:0];
    assign taken    = $signed({2'b00, stepped}) - $signed({2'b00, level});
    assign step_now = divided || (measured && !exhausted && !divide_now);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous_size     <= '0;
            previous_negative <= 1'b0;
            have_previous     <= 1'b0;
            have_slope        <= 1'b0;
            slope_change      <= '0;
            slope_steps       <= '0;
            round             <= '0;
        end else if (retrim_start) begin
            have_previous     <= 1'b0;
            have_slope        <= 1'b0;
            round             <= '0;
        end else if (measured) begin
            previous_size     <= size;
            previous_negative <= negative;
            have_previous     <= 1'b1;
            round             <= round + 1'b1;
            if (fresh) begin
                have_slope    <= 1'b1;
                slope_change  <= use_change;
                slope_steps   <= use_steps;
            end
        end
    end

    // The move as landed, after the DAC's end stops
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            last_move     <= '0;
            single    <= 1'b0;
            single_up <= 1'b0;
        end else if (retrim_start) begin
            last_move     <= '0;
            single    <= 1'b0;
        end else if (step_now) begin
            last_move     <= taken;
            single    <= taken == 1 || taken == -1;
            single_up <= taken == 1;
        end
    end

endmodule
