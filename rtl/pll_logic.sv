// ============================================================================
// pll_logic.sv    Calibration, sequencer, lock detect and registers of the PLL
// ============================================================================

`timescale 1ns / 1ps

module pll_logic #(
    parameter int BIAS_WAIT_CYCLES = 8192,
    parameter int SETTLE_CYCLES    = 150,
    parameter int TRK_BITS         = 10,
    parameter int TRK_NOMINAL      = 192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        fb,
    input  logic        win,
    input  logic        above,
    input  logic        rep_clk,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [3:0]  band,
    output logic [7:0]  code,
    output logic [TRK_BITS-1:0] trk,
    output logic [4:0]  tap_sel,
    output logic [4:0]  rep_sel,
    output logic [3:0]  ratio,
    output logic        vco_en,
    output logic        div_en,
    output logic        pfd_en,
    output logic        pump_en,

    // force is a SystemVerilog keyword, so the pin keeps its name as an
    // escaped identifier (connect it as .\force (net)).
    output logic        \force ,
    output logic        lock
);

    // ------------------------------------------------------------------------
    // Calibration constants
    // ------------------------------------------------------------------------

    // K is the code times the count difference over 16 taps in RULE_CYCLES
    // at the design bandwidth. It is set once from the model at the typical
    // corner and holds at every corner.
    localparam int K              = 12566;
    localparam int RULE_CYCLES    = 4096;
    localparam int SEARCH_CYCLES  = 512;
    localparam int COUNT_FLOOR    = 64;
    localparam int COMBINED_FLOOR = 1300;

    // Counts of the slope pairs s +- 4 with s +- 8, s +- 2 with s +- 4, and
    // s +- 1 with s +- 2. Each is long enough for 8 dn_h - dn_2h to clear its
    // floor of 1300 counts in every band of the stored tuning tables, and at
    // that floor one count in each chord moves the code by 0.7%.
    localparam int WIDE_CYCLES   = 16384;
    localparam int MIDDLE_CYCLES = 32768;
    localparam int NARROW_CYCLES = 114688;

    // A slope below its floor is counted again at up to four times its
    // length. A slope that would miss the floor even then asks for a code
    // above 460, beyond the pump's 255 codes. The counter holds the longest
    // count, the narrow pair's at s + 2, which reaches about 465,000.
    // A slope of a code up to about 231 meets its floor at twice the length,
    // and one of 232 to 255 at four times, so two doublings still cover the
    // pump's range. Counted from the lengths, calibration takes up to
    // 0.82 ms at taps 8 to 23 and 1.6 ms at tap 24 at twice the length
    // (0.81 ms at tap 16 in the logic bench), and 1.9 ms and 3.7 ms at four
    // times. One that ends in cal_error after every length takes up to
    // 3.7 ms.
    localparam int DOUBLINGS  = 2;
    localparam int COUNT_BITS = 19;

    // RATIO holds N - 16, and values below 8 are refused
    localparam int RATIO_LOW = 8;

    // The chord floor asks the chord for the same least KVCO as a floor of 64
    // counts over 8 taps in 4096 cycles, because 64 counts over taps 8 to 24
    // in 512 cycles would reject a good ring at the slow corner.
    localparam int CHORD_FLOOR = 16;

    // Stored taps, off the knees of the tuning curve
    localparam int STORE_LOW  = 8;
    localparam int STORE_HIGH = 24;

    // The replica's chord s +- REPLICA_HALF, each count REPLICA_CYCLES long
    // after REPLICA_SETTLE cycles at its tap, so one update takes 16,684
    // cycles (66.7 us).
    localparam int REPLICA_HALF   = 4;
    localparam int REPLICA_CYCLES = 8192;
    localparam int REPLICA_SETTLE = 150;
    localparam int REPLICA_FLOOR  = 64;

    // ------------------------------------------------------------------------
    // Reset and standby pin
    // ------------------------------------------------------------------------

    logic reset_n, standby_pin, standby_bit, above_sync;

    pll_reset_sync reset_sync (
        .clk     (clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    pll_sync standby_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (standby),
        .q       (standby_pin)
    );

    // The comparator's latch is clocked by the reference too, but its
    // decision can resolve late, so it crosses two flops like a pin.
    pll_sync above_sync_flops (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (above),
        .q       (above_sync)
    );

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    logic                             enable, start_cal, skip_cal, auto_recal, track_en;
    logic [3:0]                       ratio_field;
    logic [$clog2(DOUBLINGS + 1)-1:0] doublings;
    logic                             commit;
    logic [3:0]                       commit_band, band_stored;
    logic [7:0]                       commit_code, code_cal;
    logic [4:0]                       commit_tap, tap_stored;
    logic                             run, busy;
    logic [COUNT_BITS-1:0]            count, count_a, count_b, count_c, count_d;
    logic                             lost, lost_event, cal_done, cal_error;
    logic [3:0]                       cause;
    logic                             center, retrim_start, retrim_measured, closed;
    logic                             retrim_converged, retrim_exhausted, trk_moved, track_limit;
    logic                             trk_preset, preset_codes;
    logic                             replica_start, replica_calibrating, replica_ready, replica_error, replica_limit, trk_limit;
    logic [15:0]                      replica_chord, replica_cal;
    logic [TRK_BITS-1:0]              trk_code, trk_level;
    logic                             code_divide, replica_divide, code_divided, replica_divided;
    logic [23:0]                      code_numerator, code_denominator, replica_numerator, replica_denominator, rounded;

    pll_registers #(
        .TRK_BITS   (TRK_BITS),
        .COUNT_BITS (COUNT_BITS),
        .DOUBLINGS  (DOUBLINGS),
        .RATIO_LOW  (RATIO_LOW)
    ) registers (
        .clk           (clk),
        .reset_n       (reset_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .enable        (enable),
        .standby       (standby_bit),
        .start_cal     (start_cal),
        .skip_cal      (skip_cal),
        .auto_recal    (auto_recal),
        .track_en      (track_en),
        .ratio         (ratio_field),
        .divider_ratio (ratio),
        .commit        (commit),
        .commit_band   (commit_band),
        .commit_code   (commit_code),
        .commit_tap    (commit_tap),
        .band          (band_stored),
        .code          (code_cal),
        .tap           (tap_stored),
        .preset_codes  (preset_codes),
        .trk_level     (trk_level),
        .trk_preset    (trk_preset),
        .trk_code      (trk_code),
        .locked        (lock),
        .lost          (lost),
        .cal_done      (cal_done),
        .cal_error     (cal_error),
        .cause         (cause),
        .track_limit   (track_limit),
        .count_a       (count_a),
        .count_b       (count_b),
        .count_c       (count_c),
        .count_d       (count_d),
        .doublings     (doublings),
        .replica       (replica_chord),
        .replica_cal   (replica_cal)
    );

    assign track_limit = trk_limit || replica_limit;

    pll_sequencer #(
        .BIAS_WAIT_CYCLES (BIAS_WAIT_CYCLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES),
        .SEARCH_CYCLES    (SEARCH_CYCLES),
        .RULE_CYCLES      (RULE_CYCLES),
        .WIDE_CYCLES      (WIDE_CYCLES),
        .MIDDLE_CYCLES    (MIDDLE_CYCLES),
        .NARROW_CYCLES    (NARROW_CYCLES),
        .K                (K),
        .COUNT_FLOOR      (COUNT_FLOOR),
        .COMBINED_FLOOR   (COMBINED_FLOOR),
        .DOUBLINGS        (DOUBLINGS),
        .COUNT_BITS       (COUNT_BITS),
        .CHORD_FLOOR      (CHORD_FLOOR),
        .STORE_LOW        (STORE_LOW),
        .STORE_HIGH       (STORE_HIGH)
    ) sequencer (
        .clk         (clk),
        .reset_n     (reset_n),
        .enable      (enable),
        .standby     (standby_pin || standby_bit),
        .start_cal   (start_cal),
        .ratio_low   (ratio_field < 4'(RATIO_LOW)),
        .skip_cal    (skip_cal),
        .auto_recal  (auto_recal),
        .track_en    (track_en),
        .lost_event  (lost_event),
        .lock        (lock),
        .trk_moved        (trk_moved),
        .retrim_converged (retrim_converged),
        .retrim_exhausted (retrim_exhausted),
        .center           (center),
        .retrim_start     (retrim_start),
        .retrim_measured  (retrim_measured),
        .closed           (closed),
        .replica_start       (replica_start),
        .replica_calibrating (replica_calibrating),
        .replica_ready       (replica_ready),
        .replica_error       (replica_error),
        .divide_start       (code_divide),
        .divide_numerator   (code_numerator),
        .divide_denominator (code_denominator),
        .divide_done        (code_divided),
        .divide_rounded     (rounded),
        .run         (run),
        .busy        (busy),
        .count       (count),
        .band_stored (band_stored),
        .tap_stored  (tap_stored),
        .commit      (commit),
        .commit_band (commit_band),
        .commit_code (commit_code),
        .commit_tap  (commit_tap),
        .band        (band),
        .tap_sel     (tap_sel),
        .vco_en      (vco_en),
        .div_en      (div_en),
        .pfd_en      (pfd_en),
        .pump_en     (pump_en),
        .force_tap   (\force ),
        .lost        (lost),
        .cal_done    (cal_done),
        .cal_error   (cal_error),
        .cause       (cause),
        .count_a     (count_a),
        .count_b     (count_b),
        .count_c     (count_c),
        .count_d     (count_d),
        .doublings   (doublings)
    );

    pll_tracker #(
        .BITS         (TRK_BITS),
        .NOMINAL      (TRK_NOMINAL),
        .COUNT_BITS   (COUNT_BITS),
        .TARGET       (RULE_CYCLES)
    ) tracker (
        .clk          (clk),
        .reset_n      (reset_n),
        .track        (closed && lock && track_en),
        .dither       (closed && track_en),
        .above        (above_sync),
        .center       (center),
        .preset       (trk_preset),
        .preset_code  (trk_code),
        .retrim_start (retrim_start),
        .measured     (retrim_measured),
        .count        (count),
        .converged    (retrim_converged),
        .exhausted    (retrim_exhausted),
        .level        (trk_level),
        .trk          (trk),
        .moved        (trk_moved),
        .limit        (trk_limit)
    );

    // Replica counted at tap s of the calibration, or the stored tap in lock
    pll_replica #(
        .HALF          (REPLICA_HALF),
        .CYCLES        (REPLICA_CYCLES),
        .SETTLE_CYCLES (REPLICA_SETTLE),
        .FLOOR         (REPLICA_FLOOR)
    ) replica (
        .clk         (clk),
        .reset_n     (reset_n),
        .rep_clk     (rep_clk),
        .start       (replica_start),
        .calibrating (replica_calibrating),
        .track       (closed && lock && track_en),
        .commit      (commit),
        .preset      (preset_codes),
        .tap         (replica_calibrating ? commit_tap : tap_stored),
        .code_cal    (code_cal),
        .ready       (replica_ready),
        .error       (replica_error),
        .rep_sel     (rep_sel),
        .code        (code),
        .limit       (replica_limit),
        .chord_last  (replica_chord),
        .chord_cal   (replica_cal),
        .divide_start       (replica_divide),
        .divide_numerator   (replica_numerator),
        .divide_denominator (replica_denominator),
        .divide_done        (replica_divided),
        .divide_rounded     (rounded)
    );

    // ------------------------------------------------------------------------
    // Divider of the code rule and the replica
    // ------------------------------------------------------------------------

    // The code rule divides at the end of a calibration and the replica only
    // in lock, so the two never overlap. Should both start together, the code
    // rule is served and the replica keeps its last code until its next update.
    logic        divide, divided, for_replica;

    assign divide          = code_divide || replica_divide;
    assign code_divided    = divided && !for_replica;
    assign replica_divided = divided && for_replica;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            for_replica <= 1'b0;
        else if (divide)
            for_replica <= !code_divide;
    end

    pll_round_divider #(.WIDTH(24)) divider (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (divide),
        .numerator   (code_divide ? code_numerator : replica_numerator),
        .denominator (code_divide ? code_denominator : replica_denominator),
        .done        (divided),
        .rounded     (rounded)
    );

    pll_counter #(
        .WIDTH (COUNT_BITS)
    ) counter (
        .clk     (clk),
        .reset_n (reset_n),
        .fb      (fb),
        .run     (run),
        .busy    (busy),
        .count   (count)
    );

    pll_lock_detect lock_detect (
        .clk     (clk),
        .reset_n (reset_n),
        .active  (pfd_en),
        .win     (win),
        .lock    (lock),
        .lost    (lost_event)
    );

endmodule
