// ============================================================================
// pll_sequencer.sv    Start-up, calibration, closing and standby sequencer
// ============================================================================

`timescale 1ns / 1ps

module pll_sequencer #(
    parameter int BIAS_WAIT_CYCLES  = 8192,
    parameter int SETTLE_CYCLES     = 150,
    parameter int RING_START_CYCLES = 8,
    parameter int HANDSHAKE_TIMEOUT = 64,
    parameter int SEARCH_CYCLES     = 512,
    parameter int RULE_CYCLES       = 4096,
    parameter int WIDE_CYCLES       = 16384,
    parameter int MIDDLE_CYCLES     = 32768,
    parameter int NARROW_CYCLES     = 114688,
    parameter int K                 = 12000,
    parameter int COUNT_FLOOR       = 64,
    parameter int COMBINED_FLOOR    = 1300,
    parameter int DOUBLINGS         = 2,
    parameter int COUNT_BITS        = 19,
    parameter int CHORD_FLOOR       = 16,
    parameter int STORE_LOW         = 8,
    parameter int STORE_HIGH        = 24,
    parameter int LOCK_TIMEOUT      = 256,
    parameter int RETRIM_CYCLES     = 3300
) (
    input  logic                             clk,
    input  logic                             reset_n,

    // control
    input  logic                             enable,
    input  logic                             standby,
    input  logic                             start_cal,
    input  logic                             ratio_low,
    input  logic                             skip_cal,
    input  logic                             auto_recal,
    input  logic                             track_en,
    input  logic                             lost_event,
    input  logic                             lock,

    // tracker
    input  logic                             trk_moved,
    input  logic                             retrim_converged,
    input  logic                             retrim_exhausted,
    output logic                             center,
    output logic                             retrim_start,
    output logic                             retrim_measured,
    output logic                             closed,

    // replica
    output logic                             replica_start,
    output logic                             replica_calibrating,
    input  logic                             replica_ready,
    input  logic                             replica_error,

    // divider of the code rule, shared with the replica
    output logic                             divide_start,
    output logic [23:0]                      divide_numerator,
    output logic [23:0]                      divide_denominator,
    input  logic                             divide_done,
    input  logic [23:0]                      divide_rounded,

    // counter
    output logic                             run,
    input  logic                             busy,
    input  logic [COUNT_BITS-1:0]            count,

    // stored codes
    input  logic [3:0]                       band_stored,
    input  logic [4:0]                       tap_stored,
    output logic                             commit,
    output logic [3:0]                       commit_band,
    output logic [7:0]                       commit_code,
    output logic [4:0]                       commit_tap,

    // analog controls
    output logic [3:0]                       band,
    output logic [4:0]                       tap_sel,
    output logic                             vco_en,
    output logic                             div_en,
    output logic                             pfd_en,
    output logic                             pump_en,
    output logic                             force_tap,

    // status
    output logic                             lost,
    output logic                             cal_done,
    output logic                             cal_error,
    output logic [3:0]                       cause,
    output logic [COUNT_BITS-1:0]            count_a,
    output logic [COUNT_BITS-1:0]            count_b,
    output logic [COUNT_BITS-1:0]            count_c,
    output logic [COUNT_BITS-1:0]            count_d,
    output logic [$clog2(DOUBLINGS + 1)-1:0] doublings
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [4:0] SEARCH_TAP     = 5'd16;
    localparam logic [4:0] CHORD_LOW_TAP  = 5'd8;
    localparam logic [4:0] CHORD_HIGH_TAP = 5'd24;
    localparam logic [4:0] LAST_TAP       = 5'd31;
    localparam logic [3:0] LAST_BAND      = 4'd15;

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(SEARCH_CYCLES);

    localparam int DOUBLING_BITS = $clog2(DOUBLINGS + 1);

    localparam logic [3:0] CAUSE_TAP     = 4'd3;
    localparam logic [3:0] CAUSE_TIMEOUT = 4'd4;
    localparam logic [3:0] CAUSE_ABORT   = 4'd5;
    localparam logic [3:0] CAUSE_REPLICA = 4'd6;
    localparam logic [3:0] CAUSE_RATIO   = 4'd7;
    localparam logic [3:0] CAUSE_RETRIM  = 4'd8;

    localparam int LONGEST_COUNT = NARROW_CYCLES << DOUBLINGS;
    localparam int LONGEST       = BIAS_WAIT_CYCLES > LONGEST_COUNT ? BIAS_WAIT_CYCLES : LONGEST_COUNT;
    localparam int TIMER_BITS    = $clog2(LONGEST + SETTLE_CYCLES + HANDSHAKE_TIMEOUT + 1);

    localparam logic [TIMER_BITS-1:0] BIAS_LAST     = TIMER_BITS'(BIAS_WAIT_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST   = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_EXPIRY = TIMER_BITS'(SETTLE_CYCLES - 1 + HANDSHAKE_TIMEOUT);
    localparam logic [TIMER_BITS-1:0] RING_LAST     = TIMER_BITS'(RING_START_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST  = TIMER_BITS'(HANDSHAKE_TIMEOUT - 1);
    localparam logic [TIMER_BITS-1:0] SEARCH_LAST   = TIMER_BITS'(SEARCH_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] WIDE_LENGTH   = TIMER_BITS'(WIDE_CYCLES);
    localparam logic [TIMER_BITS-1:0] MIDDLE_LENGTH = TIMER_BITS'(MIDDLE_CYCLES);
    localparam logic [TIMER_BITS-1:0] NARROW_LENGTH = TIMER_BITS'(NARROW_CYCLES);
    localparam logic [TIMER_BITS-1:0] RULE_LAST     = TIMER_BITS'(RULE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] LOCK_LAST     = TIMER_BITS'(LOCK_TIMEOUT - 1);
    localparam logic [TIMER_BITS-1:0] RETRIM_LAST   = TIMER_BITS'(RETRIM_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] RETRIM_EXPIRY = TIMER_BITS'(RETRIM_CYCLES - 1 + HANDSHAKE_TIMEOUT);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        OFF,
        BIAS_WAIT,
        SETTLE,
        COUNT,
        STOP,
        TAP_RULE,
        CODE_RULE,
        REPLICA_WAIT,
        PRECHARGE,
        CLOSED,
        STANDBY,
        HALT,
        RETRIM_WAIT,
        RETRIM_COUNT,
        RETRIM_STOP
    } state_t;

    typedef enum logic [2:0] {
        SEARCH,
        BRACKET,
        CHORD_LOW,
        CHORD_HIGH,
        OUTER_LOW,
        INNER_LOW,
        INNER_HIGH,
        OUTER_HIGH
    } step_t;

    state_t                         state, state_n;
    step_t                          step, step_n;
    logic [TIMER_BITS-1:0]          timer, timer_n;
    logic [1:0]                     bit_index, bit_index_n;
    logic [3:0]                     search_band, search_band_n;
    logic [3:0]                     trial_band, trial_band_n;
    logic [3:0]                     last_band, last_band_n;
    logic [COUNT_BITS-1:0]          last_count, last_count_n;
    logic [3:0]                     spare_band, spare_band_n;
    logic                           spare_valid, spare_valid_n;
    logic [4:0]                     trial_tap, trial_tap_n;
    logic [4:0]                     stored_tap, stored_tap_n;
    logic [COUNT_BITS-1:0]          chord_low, chord_low_n;
    logic [COUNT_BITS-1:0]          chord_high, chord_high_n;
    logic [COUNT_BITS-1:0]          count_a_n, count_b_n, count_c_n, count_d_n;
    logic signed [COUNT_BITS:0]     inner, inner_n;
    logic signed [COUNT_BITS:0]     outer, outer_n;
    logic [DOUBLING_BITS-1:0]       doublings_n;
    logic                           started, started_n;
    logic                           short_precharge, short_precharge_n;
    logic                           cal_request, cal_request_n;
    logic                           lock_seen, lock_seen_n;
    logic                           retrim_first, retrim_first_n;
    logic                           tap_start, tap_start_n;
    logic                           code_start, code_start_n;
    logic                           replica_start_n;
    logic                           run_n, lost_n, cal_done_n, cal_error_n;
    logic [3:0]                     cause_n;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic logic calibrating(state_t s);
        return s == SETTLE || s == COUNT || s == STOP || s == TAP_RULE || s == CODE_RULE || s == REPLICA_WAIT;
    endfunction

    function automatic logic retrimming(state_t s);
        return s == RETRIM_WAIT || s == RETRIM_COUNT || s == RETRIM_STOP;
    endfunction

    function automatic logic [COUNT_BITS-1:0] distance(logic [COUNT_BITS-1:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // Inner half span h of the widest slope pair whose chords s +- h and
    // s +- 2h fit the string. Taps 2 to 29 always fit s +- 1 and s +- 2, so
    // the rule covers every tap that a slope pair allows, not only the
    // stored range.
    function automatic logic [4:0] pair_half(logic [4:0] tap);
        if (tap >= 5'd8 && tap <= LAST_TAP - 5'd8)
            return 5'd4;
        if (tap >= 5'd4 && tap <= LAST_TAP - 5'd4)
            return 5'd2;
        return 5'd1;
    endfunction

    function automatic logic [TIMER_BITS-1:0] slope_last(logic [4:0] half, logic [DOUBLING_BITS-1:0] doubled);
        logic [TIMER_BITS-1:0] length;
        length = half == 5'd4 ? WIDE_LENGTH : half == 5'd2 ? MIDDLE_LENGTH : NARROW_LENGTH;
        return (length << doubled) - 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Rules
    // ------------------------------------------------------------------------

    logic       tap_done, tap_error;
    logic [3:0] tap_cause;
    logic [4:0] tap_found;
    logic       code_done, code_error, code_longer;
    logic [3:0] code_cause;
    logic [7:0] code_found;
    logic [4:0] half;
    logic [DOUBLING_BITS-1:0] code_doublings;

    assign half = pair_half(stored_tap);

    pll_tap_rule #(
        .TARGET      (SEARCH_CYCLES),
        .CHORD_LOW   (int'(CHORD_LOW_TAP)),
        .CHORD_HIGH  (int'(CHORD_HIGH_TAP)),
        .CHORD_FLOOR (CHORD_FLOOR),
        .TAP_MIN     (STORE_LOW),
        .TAP_MAX     (STORE_HIGH),
        .COUNT_BITS  (COUNT_BITS)
    ) tap_rule (
        .clk        (clk),
        .reset_n    (reset_n),
        .start      (tap_start),
        .count_low  (chord_low),
        .count_high (chord_high),
        .done       (tap_done),
        .error      (tap_error),
        .cause      (tap_cause),
        .tap        (tap_found)
    );

    pll_code_rule #(
        .K              (K),
        .RULE_CYCLES    (RULE_CYCLES),
        .WIDE_CYCLES    (WIDE_CYCLES),
        .MIDDLE_CYCLES  (MIDDLE_CYCLES),
        .NARROW_CYCLES  (NARROW_CYCLES),
        .COUNT_FLOOR    (COUNT_FLOOR),
        .COMBINED_FLOOR (COMBINED_FLOOR),
        .DOUBLINGS      (DOUBLINGS),
        .COUNT_BITS     (COUNT_BITS)
    ) code_rule (
        .clk              (clk),
        .reset_n          (reset_n),
        .start            (code_start),
        .inner            (inner),
        .outer            (outer),
        .half             (3'(half)),
        .doublings        (doublings),
        .done             (code_done),
        .error            (code_error),
        .cause            (code_cause),
        .code             (code_found),
        .longer           (code_longer),
        .longer_doublings (code_doublings),

        .divide_start       (divide_start),
        .divide_numerator   (divide_numerator),
        .divide_denominator (divide_denominator),
        .divide_done        (divide_done),
        .divide_rounded     (divide_rounded)
    );

    assign commit_band = trial_band;
    assign commit_tap  = stored_tap;
    assign commit_code = code_found;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    logic       begin_cal, begin_close, close_short, begin_chord, next_count, fail;
    logic       begin_retrim;
    logic [TIMER_BITS-1:0] retrim_last;
    logic [3:0] fail_cause, chosen_band, search_base;
    logic       fast;

    always_comb begin
        state_n           = state;
        step_n            = step;
        timer_n           = timer + 1'b1;
        bit_index_n       = bit_index;
        search_band_n     = search_band;
        trial_band_n      = trial_band;
        last_band_n       = last_band;
        last_count_n      = last_count;
        spare_band_n      = spare_band;
        spare_valid_n     = spare_valid;
        trial_tap_n       = trial_tap;
        stored_tap_n      = stored_tap;
        chord_low_n       = chord_low;
        chord_high_n      = chord_high;
        count_a_n         = count_a;
        count_b_n         = count_b;
        count_c_n         = count_c;
        count_d_n         = count_d;
        inner_n           = inner;
        outer_n           = outer;
        doublings_n       = doublings;
        started_n         = started;
        short_precharge_n = short_precharge;
        cal_request_n     = cal_request || start_cal;
        lock_seen_n       = lock_seen || lock;
        retrim_first_n    = retrim_first;
        retrim_measured   = 1'b0;
        tap_start_n       = 1'b0;
        code_start_n      = 1'b0;
        replica_start_n   = 1'b0;
        run_n             = run;
        lost_n            = lost || lost_event;
        cal_done_n        = cal_done;
        cal_error_n       = cal_error;
        cause_n           = cause;
        commit            = 1'b0;

        begin_retrim = 1'b0;
        retrim_last  = retrim_first ? SETTLE_LAST : RETRIM_LAST;

        begin_cal   = 1'b0;
        begin_close = 1'b0;
        close_short = 1'b0;
        begin_chord = 1'b0;
        next_count  = 1'b0;
        fail        = 1'b0;
        fail_cause  = '0;
        chosen_band = trial_band;
        search_base = search_band;
        fast        = count > TARGET;

        // Disable, standby or a new start abort a calibration, and the stored
        // codes keep their last committed values.
        if (calibrating(state) && (!enable || standby || start_cal)) begin
            run_n         = 1'b0;
            cal_error_n   = 1'b1;
            cause_n       = CAUSE_ABORT;
            cal_request_n = 1'b0;
            if (!enable)
                state_n = OFF;
            else if (standby) begin
                // The request stays, so that wake calibrates again and
                // does not halt on the abort.
                state_n       = STANDBY;
                cal_request_n = 1'b1;
            end else
                state_n = HALT;
        end else begin
            case (state)
                OFF: begin
                    timer_n = '0;
                    if (enable)
                        state_n = BIAS_WAIT;
                end

                // bias and ring bias low-pass
                BIAS_WAIT: begin
                    if (!enable)
                        state_n = OFF;
                    else if (timer >= BIAS_LAST) begin
                        timer_n = timer;
                        if (!standby) begin
                            if (skip_cal && !cal_request)
                                begin_close = 1'b1;
                            else
                                begin_cal = 1'b1;
                        end
                    end
                end

                // tap buffer and ring settling, stop flag clear
                SETTLE: begin
                    if (timer >= SETTLE_LAST && !busy) begin
                        state_n   = COUNT;
                        run_n     = 1'b1;
                        started_n = 1'b0;
                        timer_n   = '0;
                    end else if (timer >= SETTLE_EXPIRY) begin
                        fail       = 1'b1;
                        fail_cause = CAUSE_TIMEOUT;
                    end
                end

                // counting window
                COUNT: begin
                    if (busy)
                        started_n = 1'b1;
                    if (!started && !busy && timer >= TIMEOUT_LAST) begin
                        fail       = 1'b1;
                        fail_cause = CAUSE_TIMEOUT;
                    end else if (timer >= (step >= OUTER_LOW ? slope_last(half, doublings) : SEARCH_LAST)) begin
                        state_n = STOP;
                        run_n   = 1'b0;
                        timer_n = '0;
                    end
                end

                // stopped flag back in this domain, count stable
                STOP: begin
                    if (busy) begin
                        if (timer >= TIMEOUT_LAST) begin
                            fail       = 1'b1;
                            fail_cause = CAUSE_TIMEOUT;
                        end
                    end else begin
                        case (step)
                            SEARCH: begin
                                search_base = fast ? trial_band : search_band;
                                if (bit_index != 2'd0) begin
                                    search_band_n = search_base;
                                    bit_index_n   = bit_index - 2'd1;
                                    trial_band_n  = search_base | (4'd1 << (bit_index - 2'd1));
                                    next_count    = 1'b1;
                                end else begin
                                    last_band_n  = trial_band;
                                    last_count_n = count;
                                    if (fast && trial_band == LAST_BAND) begin
                                        spare_valid_n = 1'b0;
                                        begin_chord   = 1'b1;
                                    end else begin
                                        trial_band_n = fast ? trial_band + 4'd1 : trial_band - 4'd1;
                                        step_n       = BRACKET;
                                        next_count   = 1'b1;
                                    end
                                end
                            end

                            // the nearer of the two bands around the target, the faster on a tie
                            BRACKET: begin
                                if (distance(count) < distance(last_count))
                                    chosen_band = trial_band;
                                else if (distance(count) > distance(last_count))
                                    chosen_band = last_band;
                                else
                                    chosen_band = trial_band < last_band ? trial_band : last_band;
                                spare_band_n  = chosen_band == trial_band ? last_band : trial_band;
                                spare_valid_n = 1'b1;
                                begin_chord   = 1'b1;
                            end

                            CHORD_LOW: begin
                                chord_low_n = count;
                                trial_tap_n = CHORD_HIGH_TAP;
                                step_n      = CHORD_HIGH;
                                next_count  = 1'b1;
                            end

                            CHORD_HIGH: begin
                                chord_high_n = count;
                                tap_start_n  = 1'b1;
                                state_n      = TAP_RULE;
                            end

                            // slope at s - 2h, s - h, s + h and s + 2h
                            OUTER_LOW: begin
                                count_a_n   = count;
                                trial_tap_n = stored_tap - half;
                                step_n      = INNER_LOW;
                                next_count  = 1'b1;
                            end

                            INNER_LOW: begin
                                count_c_n   = count;
                                trial_tap_n = stored_tap + half;
                                step_n      = INNER_HIGH;
                                next_count  = 1'b1;
                            end

                            INNER_HIGH: begin
                                count_d_n   = count;
                                trial_tap_n = stored_tap + (half << 1);
                                step_n      = OUTER_HIGH;
                                next_count  = 1'b1;
                            end

                            default: begin
                                count_b_n    = count;
                                inner_n      = $signed({1'b0, count_d}) - $signed({1'b0, count_c});
                                outer_n      = $signed({1'b0, count}) - $signed({1'b0, count_a});
                                code_start_n = 1'b1;
                                state_n      = CODE_RULE;
                            end
                        endcase
                    end
                end

                // A tap outside the stored range sends the chord to the other
                // bracketing band once.
                TAP_RULE: begin
                    if (tap_done) begin
                        if (tap_error && tap_cause == CAUSE_TAP && spare_valid) begin
                            spare_valid_n = 1'b0;
                            chosen_band   = spare_band;
                            begin_chord   = 1'b1;
                        end else if (tap_error) begin
                            fail       = 1'b1;
                            fail_cause = tap_cause;
                        end else begin
                            stored_tap_n    = tap_found;
                            trial_tap_n     = tap_found - (pair_half(tap_found) << 1);
                            step_n          = OUTER_LOW;
                            next_count      = 1'b1;
                            replica_start_n = 1'b1;
                        end
                    end
                end

                // A slope below its floor is counted again, longer.
                CODE_RULE: begin
                    if (code_done) begin
                        if (code_longer) begin
                            doublings_n = code_doublings;
                            trial_tap_n = stored_tap - (half << 1);
                            step_n      = OUTER_LOW;
                            next_count  = 1'b1;
                        end else if (code_error) begin
                            fail       = 1'b1;
                            fail_cause = code_cause;
                        end else
                            state_n = REPLICA_WAIT;
                    end
                end

                // band, tap, code and the replica's chord are written in one cycle
                REPLICA_WAIT: begin
                    if (replica_ready) begin
                        commit      = 1'b1;
                        cal_done_n  = 1'b1;
                        begin_close = 1'b1;
                    end
                end

                PRECHARGE: begin
                    if (!enable)
                        state_n = OFF;
                    else if (standby)
                        state_n = STANDBY;
                    else if (cal_request)
                        begin_cal = 1'b1;
                    else if (timer >= (short_precharge ? RING_LAST : SETTLE_LAST)) begin
                        state_n = CLOSED;
                        timer_n = '0;
                    end
                end

                // A loop that has not locked within the time-out since closing
                // is re-trimmed, because drift in standby can leave the lock
                // point beyond the window, where neither lock nor lost rises.
                CLOSED: begin
                    if (lock_seen || timer == LOCK_LAST)
                        timer_n = timer;
                    if (!enable)
                        state_n = OFF;
                    else if (standby)
                        state_n = STANDBY;
                    else if (cal_request || (lost_event && auto_recal))
                        begin_cal = 1'b1;
                    else if (track_en && !lock_seen && !lock && timer == LOCK_LAST)
                        begin_retrim = 1'b1;
                end

                // vctrl forced at the stored tap, the ring's bias settling
                RETRIM_WAIT: begin
                    if (!enable)
                        state_n = OFF;
                    else if (standby)
                        state_n = STANDBY;
                    else if (cal_request)
                        begin_cal = 1'b1;
                    else if (timer >= retrim_last && !busy) begin
                        state_n   = RETRIM_COUNT;
                        run_n     = 1'b1;
                        started_n = 1'b0;
                        timer_n   = '0;
                    end else if (timer >= RETRIM_EXPIRY) begin
                        fail       = 1'b1;
                        fail_cause = CAUSE_TIMEOUT;
                    end
                end

                RETRIM_COUNT: begin
                    if (busy)
                        started_n = 1'b1;
                    if (!enable || standby || cal_request) begin
                        run_n   = 1'b0;
                        state_n = RETRIM_WAIT;
                        timer_n = '0;
                    end else if (!started && !busy && timer >= TIMEOUT_LAST) begin
                        fail       = 1'b1;
                        fail_cause = CAUSE_TIMEOUT;
                    end else if (timer >= RULE_LAST) begin
                        state_n = RETRIM_STOP;
                        run_n   = 1'b0;
                        timer_n = '0;
                    end
                end

                // the tracker steps trk by the count's error
                RETRIM_STOP: begin
                    if (busy) begin
                        if (timer >= TIMEOUT_LAST) begin
                            fail       = 1'b1;
                            fail_cause = CAUSE_TIMEOUT;
                        end
                    end else begin
                        retrim_measured = 1'b1;
                        if (retrim_converged) begin
                            begin_close = 1'b1;
                            close_short = 1'b1;
                        end else if (retrim_exhausted) begin
                            fail          = 1'b1;
                            fail_cause    = CAUSE_RETRIM;
                            cal_request_n = auto_recal;
                        end else begin
                            state_n        = RETRIM_WAIT;
                            timer_n        = '0;
                            retrim_first_n = 1'b0;
                        end
                    end
                end

                // codes held, vctrl held at the stored tap
                STANDBY: begin
                    timer_n = '0;
                    if (!enable)
                        state_n = OFF;
                    else if (!standby) begin
                        if (cal_request)
                            begin_cal = 1'b1;
                        else if (cal_error && cause != CAUSE_RATIO)
                            state_n = HALT;
                        else begin
                            begin_close = 1'b1;
                            close_short = 1'b1;
                        end
                    end
                end

                default: begin
                    timer_n = '0;
                    if (!enable)
                        state_n = OFF;
                    else if (cal_request)
                        begin_cal = 1'b1;
                end
            endcase

            // A stopped replica or a chord below its floor halts the loop as
            // a failed re-trim does, so no code is left to drift untracked.
            if (replica_error && (calibrating(state) || state == CLOSED)) begin
                fail       = 1'b1;
                fail_cause = CAUSE_REPLICA;
                if (state == CLOSED)
                    cal_request_n = auto_recal;
            end
        end

        // A start with RATIO below 8 is refused before anything moves, so the
        // loop, the stored codes and trk stay as they were. Only a wake from
        // standby, which has no state to return to, halts.
        if (begin_cal && ratio_low) begin
            begin_cal     = 1'b0;
            cal_request_n = 1'b0;
            cal_error_n   = 1'b1;
            cause_n       = CAUSE_RATIO;
            if (state == STANDBY)
                state_n = HALT;
        end

        // next count at a new band or tap
        if (begin_chord) begin
            trial_band_n = chosen_band;
            trial_tap_n  = CHORD_LOW_TAP;
            step_n       = CHORD_LOW;
            next_count   = 1'b1;
        end
        if (next_count) begin
            state_n = SETTLE;
            timer_n = '0;
        end

        if (begin_cal) begin
            state_n       = SETTLE;
            step_n        = SEARCH;
            timer_n       = '0;
            bit_index_n   = 2'd3;
            search_band_n = 4'd0;
            trial_band_n  = 4'd8;
            trial_tap_n   = SEARCH_TAP;
            doublings_n   = '0;
            cal_request_n = 1'b0;
            cal_done_n    = 1'b0;
            cal_error_n   = 1'b0;
            cause_n       = '0;
        end

        if (begin_close) begin
            state_n           = PRECHARGE;
            timer_n           = '0;
            short_precharge_n = close_short;
            lost_n            = 1'b0;
            lock_seen_n       = 1'b0;
        end

        if (begin_retrim) begin
            state_n        = RETRIM_WAIT;
            timer_n        = '0;
            retrim_first_n = 1'b1;
        end

        // A calibration after tracking first waits out the ring's bias
        // low-pass, because trk returns to its nominal code as it starts.
        if (begin_cal && trk_moved) begin
            state_n       = BIAS_WAIT;
            timer_n       = '0;
            cal_request_n = 1'b1;
        end

        if (fail) begin
            state_n     = HALT;
            run_n       = 1'b0;
            cal_error_n = 1'b1;
            cause_n     = fail_cause;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= OFF;
            step            <= SEARCH;
            timer           <= '0;
            bit_index       <= '0;
            search_band     <= '0;
            trial_band      <= '0;
            last_band       <= '0;
            last_count      <= '0;
            spare_band      <= '0;
            spare_valid     <= 1'b0;
            trial_tap       <= '0;
            stored_tap      <= '0;
            chord_low       <= '0;
            chord_high      <= '0;
            count_a         <= '0;
            count_b         <= '0;
            count_c         <= '0;
            count_d         <= '0;
            inner           <= '0;
            outer           <= '0;
            doublings       <= '0;
            started         <= 1'b0;
            short_precharge <= 1'b0;
            cal_request     <= 1'b0;
            lock_seen       <= 1'b0;
            retrim_first    <= 1'b0;
            tap_start       <= 1'b0;
            code_start      <= 1'b0;
            replica_start   <= 1'b0;
            run             <= 1'b0;
            lost            <= 1'b0;
            cal_done        <= 1'b0;
            cal_error       <= 1'b0;
            cause           <= '0;
        end else begin
            state           <= state_n;
            step            <= step_n;
            timer           <= timer_n;
            bit_index       <= bit_index_n;
            search_band     <= search_band_n;
            trial_band      <= trial_band_n;
            last_band       <= last_band_n;
            last_count      <= last_count_n;
            spare_band      <= spare_band_n;
            spare_valid     <= spare_valid_n;
            trial_tap       <= trial_tap_n;
            stored_tap      <= stored_tap_n;
            chord_low       <= chord_low_n;
            chord_high      <= chord_high_n;
            count_a         <= count_a_n;
            count_b         <= count_b_n;
            count_c         <= count_c_n;
            count_d         <= count_d_n;
            inner           <= inner_n;
            outer           <= outer_n;
            doublings       <= doublings_n;
            started         <= started_n;
            short_precharge <= short_precharge_n;
            cal_request     <= cal_request_n;
            lock_seen       <= lock_seen_n;
            retrim_first    <= retrim_first_n;
            tap_start       <= tap_start_n;
            code_start      <= code_start_n;
            replica_start   <= replica_start_n;
            run             <= run_n;
            lost            <= lost_n;
            cal_done        <= cal_done_n;
            cal_error       <= cal_error_n;
            cause           <= cause_n;
        end
    end

    // ------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------

    // Every control is a flop, so no decode glitch reaches the ring, divider
    // or pump. A commit drives the new band and tap in the same cycle as the
    // register block takes them.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band      <= 4'd8;
            tap_sel   <= 5'd16;
            vco_en    <= 1'b0;
            div_en    <= 1'b0;
            pfd_en    <= 1'b0;
            pump_en   <= 1'b0;
            force_tap <= 1'b1;
        end else begin
            band      <= calibrating(state_n) || commit ? trial_band_n : band_stored;
            tap_sel   <= calibrating(state_n) ? trial_tap_n : commit ? stored_tap : tap_stored;
            vco_en    <= calibrating(state_n) || retrimming(state_n) || state_n == PRECHARGE || state_n == CLOSED;
            div_en    <= calibrating(state_n) || retrimming(state_n) || state_n == CLOSED;
            pfd_en    <= state_n == CLOSED;
            pump_en   <= state_n == CLOSED;
            force_tap <= state_n != CLOSED;
        end
    end

    // ------------------------------------------------------------------------
    // Tracker controls
    // ------------------------------------------------------------------------

    assign center       = begin_cal || commit;
    assign retrim_start = begin_retrim;
    assign closed       = state == CLOSED;

    assign replica_calibrating = calibrating(state);

endmodule
