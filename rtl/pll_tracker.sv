// ============================================================================
// pll_tracker.sv    Drift tracker and re-trim of the ring's bias DAC
// ============================================================================

`timescale 1ns / 1ps

module pll_tracker #(
    parameter int BITS          = 9,
    parameter int NOMINAL       = 192,
    parameter int FRACTION_BITS = 10,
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

    // One DAC step is 1/384 of ib_vco at the nominal code, 0.11, 0.08 and
    // 0.14% of the ring's frequency at tt, ss and ff, or 2.0, 2.0 and 1.8 mV
    // of vctrl (tap 16, the logic bench's plant on the stored DAC table). A
    // full supply swing at a fixed temperature moves the lock code by 103,
    // 113 and 88 steps. The integrator moves one step in 2^10 cycles (4.1 us,
    // 1.2 to 1.6 bias time constants), 244 steps a millisecond, so a swing
    // over 1 ms is followed with 2.2 times to spare. Four time constants a
    // step would give only 76. To a one-step error the loop answers like a
    // 39 kHz pole, below the bias low-pass, and to larger errors more slowly.
    // The decisions' delay (two flops and the modulator's 16 cycles) sets a
    // small limit cycle. In the logic bench's drift ramps (RTL on the model's
    // plant) vctrl stays within 0.4 mV of the stored tap.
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
    // 512 steps, the whole range, at the first gain.
    localparam int SIZE_BITS = 11;

    logic signed [ERROR_BITS-1:0] error;
    logic [ERROR_BITS-1:0]        magnitude;
    logic [SIZE_BITS-1:0]         size, previous_size;
    logic [SIZE_BITS:0]           rounded;
    logic [SIZE_BITS-1:0]         scaled;
    logic                         negative, previous_negative;
    logic                         have_previous, single, single_up, flipped, bracketed, back;
    logic [$clog2(ROUNDS)-1:0]    round;
    logic [1:0]                   gain, gain_n;
    logic signed [BITS+1:0]       move, landed;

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

    // A crossing halves the gain, because the count per step grows five- to
    // eightfold from the top of the DAC's range to its bottom.
    assign gain_n  = flipped && gain != 2'd3 ? gain + 2'd1 : gain;
    assign rounded = {1'b0, size} + ((SIZE_BITS + 1)'(1) << (GAIN_SHIFT - 1 + int'(gain_n)));
    assign scaled  = SIZE_BITS'(rounded >> (GAIN_SHIFT + int'(gain_n)));

    always_comb begin
        if (back)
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
    assign step_now = measured && !exhausted;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous_size     <= '0;
            previous_negative <= 1'b0;
            have_previous     <= 1'b0;
            single            <= 1'b0;
            single_up         <= 1'b0;
            round             <= '0;
            gain              <= '0;
        end else if (retrim_start) begin
            have_previous     <= 1'b0;
            single            <= 1'b0;
            round             <= '0;
            gain              <= '0;
        end else if (measured) begin
            previous_size     <= size;
            previous_negative <= negative;
            have_previous     <= 1'b1;
            single            <= move == 1 || move == -1;
            single_up         <= move == 1;
            round             <= round + 1'b1;
            gain              <= gain_n;
        end
    end

endmodule
