// ============================================================================
// pll_replica.sv    Replica chord counter and pump code in lock
// ============================================================================

`timescale 1ns / 1ps

module pll_replica #(
    parameter int HALF              = 4,
    parameter int CYCLES            = 8192,
    parameter int SETTLE_CYCLES     = 150,
    parameter int FLOOR             = 64,
    parameter int HANDSHAKE_TIMEOUT = 64,
    parameter int COUNT_BITS        = 16
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  rep_clk,

    // sequencer and registers
    input  logic                  start,
    input  logic                  calibrating,
    input  logic                  track,
    input  logic                  commit,
    input  logic                  preset,
    input  logic [4:0]            tap,
    input  logic [7:0]            code_cal,
    output logic                  ready,
    output logic                  error,

    // tap r and pump
    output logic [4:0]            rep_sel,
    output logic [7:0]            code,
    output logic                  limit,

    // read back
    output logic [COUNT_BITS-1:0] chord_last,
    output logic [COUNT_BITS-1:0] chord_cal,

    // divider shared with the code rule
    output logic                  divide_start,
    output logic [23:0]           divide_numerator,
    output logic [23:0]           divide_denominator,
    input  logic                  divide_done,
    input  logic [23:0]           divide_rounded
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int TIMER_BITS = $clog2(CYCLES + SETTLE_CYCLES + HANDSHAKE_TIMEOUT + 1);
    localparam int WIDTH      = 24;

    localparam logic [TIMER_BITS-1:0] SETTLE_LAST   = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_EXPIRY = TIMER_BITS'(SETTLE_CYCLES - 1 + HANDSHAKE_TIMEOUT);
    localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST  = TIMER_BITS'(HANDSHAKE_TIMEOUT - 1);
    localparam logic [TIMER_BITS-1:0] COUNT_LAST    = TIMER_BITS'(CYCLES - 1);

    localparam logic signed [COUNT_BITS:0] FLOOR_S = (COUNT_BITS + 1)'(FLOOR);
    localparam logic [4:0]                 SPAN    = 5'(HALF);

    // tap r below or above tap s, kept on the string
    function automatic logic [4:0] side(logic [4:0] centre, logic high);
        if (high)
            return centre > 5'd31 - SPAN ? 5'd31 : centre + SPAN;
        return centre < SPAN ? 5'd0 : centre - SPAN;
    endfunction

    // ------------------------------------------------------------------------
    // Counter in the replica's domain
    // ------------------------------------------------------------------------

    logic                  run, busy;
    logic [COUNT_BITS-1:0] count;

    pll_counter #(
        .WIDTH (COUNT_BITS)
    ) counter (
        .clk     (clk),
        .reset_n (reset_n),
        .fb      (rep_clk),
        .run     (run),
        .busy    (busy),
        .count   (count)
    );

    // ------------------------------------------------------------------------
    // Chord at s - h, then s + h
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } state_t;

    state_t                  state;
    logic [TIMER_BITS-1:0]   timer;
    logic                    high, pending, pending_high, started, for_cal, valid;
    logic                    fresh, fresh_high;
    logic [COUNT_BITS-1:0]   count_held, count_low;
    logic signed [COUNT_BITS:0] chord;
    logic                    go_cal, go_lock, keep;
    logic                    divided, dividing;
    logic [WIDTH-1:0]        rounded;

    assign chord   = $signed({1'b0, count_held}) - $signed({1'b0, count_low});
    assign go_cal  = start && calibrating;
    assign go_lock = track && valid;
    assign keep    = for_cal ? calibrating : go_lock;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            timer        <= '0;
            high         <= 1'b0;
            pending      <= 1'b0;
            pending_high <= 1'b0;
            fresh        <= 1'b0;
            fresh_high   <= 1'b0;
            started      <= 1'b0;
            for_cal      <= 1'b0;
            run          <= 1'b0;
            rep_sel      <= '0;
            count_held   <= '0;
            count_low    <= '0;
            chord_last   <= '0;
            ready        <= 1'b0;
            error        <= 1'b0;
            divide_start <= 1'b0;
        end else begin
            error        <= 1'b0;
            divide_start <= 1'b0;
            fresh        <= 1'b0;
            timer        <= timer + 1'b1;

            if (go_cal || (state == IDLE && go_lock)) begin
                state   <= SETTLE;
                timer   <= '0;
                high    <= 1'b0;
                pending <= 1'b0;
                for_cal <= go_cal;
                run     <= 1'b0;
                rep_sel <= side(tap, 1'b0);
                if (go_cal)
                    ready <= 1'b0;
            end else if (state == IDLE || !keep) begin
                state   <= IDLE;
                timer   <= '0;
                high    <= 1'b0;
                pending <= 1'b0;
                run     <= 1'b0;
                rep_sel <= side(tap, 1'b0);
            end else if (state == SETTLE) begin
                // The last count is taken as the next one starts, because the
                // counter restarts only once run has crossed into its domain.
                // It goes into a plain register, so that only a wire crosses,
                // and every update falls on the same cycle of its interval.
                if (timer >= SETTLE_LAST && !busy) begin
                    count_held   <= count;
                    fresh      <= pending;
                    fresh_high <= pending_high;
                    pending      <= 1'b0;
                    if (pending && pending_high && for_cal)
                        state <= IDLE;
                    else begin
                        state   <= COUNT;
                        timer   <= '0;
                        run     <= 1'b1;
                        started <= 1'b0;
                    end
                end else if (timer >= SETTLE_EXPIRY) begin
                    error <= 1'b1;
                    state <= IDLE;
                end
            end else begin
                if (busy)
                    started <= 1'b1;
                if (!started && !busy && timer >= TIMEOUT_LAST) begin
                    error <= 1'b1;
                    state <= IDLE;
                    run   <= 1'b0;
                end else if (timer >= COUNT_LAST) begin
                    state        <= SETTLE;
                    timer        <= '0;
                    run          <= 1'b0;
                    pending      <= 1'b1;
                    pending_high <= high;
                    high         <= !high;
                    rep_sel      <= side(tap, !high);
                end
            end

            // chord from the held count, a cycle after it crossed
            if (fresh && !fresh_high && !go_cal)
                count_low <= count_held;
            else if (fresh && !go_cal) begin
                chord_last <= chord < 0 ? '0 : chord[COUNT_BITS-1:0];
                if (chord < FLOOR_S) begin
                    error <= 1'b1;
                    state <= IDLE;
                    run   <= 1'b0;
                end else if (for_cal)
                    ready <= 1'b1;
                else
                    divide_start <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Code = code_cal x chord_cal / chord, rounded half up
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] product;
    logic             tracked;
    logic [7:0]       tracked_code;

    assign product = WIDTH'(code_cal) * WIDTH'(chord_cal);

    // A divide starts only on a chord above the floor, which chord_last then holds
    assign divide_numerator   = product;
    assign divide_denominator = WIDTH'(chord_last);
    assign divided            = divide_done;
    assign rounded            = divide_rounded;

    // A commit or a preset of the codes drops any update in flight, and the
    // pump takes the calibrated code until the next update.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            valid        <= 1'b0;
            chord_cal    <= '0;
            dividing     <= 1'b0;
            tracked      <= 1'b0;
            tracked_code <= 8'd1;
            limit        <= 1'b0;
        end else if (commit || preset) begin
            valid     <= commit;
            chord_cal <= commit ? chord_last : chord_cal;
            dividing  <= 1'b0;
            tracked   <= 1'b0;
            limit     <= 1'b0;
        end else begin
            if (divide_start)
                dividing <= 1'b1;
            else if (divided && dividing) begin
                dividing     <= 1'b0;
                tracked      <= 1'b1;
                tracked_code <= rounded > WIDTH'(255) ? 8'd255 : rounded == '0 ? 8'd1 : rounded[7:0];
                limit        <= rounded > WIDTH'(255) || rounded == '0;
            end
        end
    end

    // The pump's pins are a flop, so no mux glitch reaches the pump.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code <= 8'd32;
        else
            code <= tracked ? tracked_code : code_cal;
    end

endmodule
