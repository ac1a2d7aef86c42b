// ============================================================================
// pll_logic_tb.sv    Wrapper of the logic with its divider and replica clocks
// ============================================================================

`timescale 1ns / 1fs

module pll_logic_tb;

    localparam real PERIOD_NS = 4.0;

    // ------------------------------------------------------------------------
    // Pins of the logic
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        standby = 1'b0;
    logic        win     = 1'b0;
    logic [3:0]  addr    = '0;
    logic [15:0] wdata   = '0;
    logic        we      = 1'b0;
    reg          fb      = 1'b0;
    logic        above   = 1'b0;
    reg          rep_clk = 1'b0;

    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [7:0]  code;
    wire  [9:0]  trk;
    wire  [4:0]  tap_sel, rep_sel;
    wire  [3:0]  ratio;
    wire         vco_en, div_en, pfd_en, pump_en, force_on, lock;

    // Every output that the plant follows, so that one value change wakes it
    wire  [22:0] controls = {rep_sel, band, tap_sel, ratio, vco_en, div_en, pfd_en, pump_en, force_on};

    // ------------------------------------------------------------------------
    // Plant controls, written by the cocotb test
    // ------------------------------------------------------------------------

    real  half_period_ns = 0.0;   // divider output in open loop, 0 holds fb
    logic closed         = 1'b0;  // fb edges placed by the loop model
    real  phase_ns       = 0.0;   // error of the next fb edge, positive late
    logic in_window      = 1'b0;  // last comparison inside the sampler window
    real  vctrl_v        = 0.0;   // control node, for the comparator
    real  threshold_v    = 0.0;   // tap s plus the comparator's offset
    real  bias_share     = 0.0;   // share of the gap the bias low-pass closes in a cycle
    real  trk_filtered   = 192.0; // DAC code as the ring's bias low-pass passes it
    real  rep_half_ns    = 0.0;   // prescaled replica at tap r, 0 holds rep_clk

    pll_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .standby (standby),
        .fb      (fb),
        .win     (win),
        .above   (above),
        .rep_clk (rep_clk),
        .addr    (addr),
        .wdata   (wdata),
        .we      (we),
        .rdata   (rdata),
        .band    (band),
        .code    (code),
        .trk     (trk),
        .tap_sel (tap_sel),
        .rep_sel (rep_sel),
        .ratio   (ratio),
        .vco_en  (vco_en),
        .div_en  (div_en),
        .pfd_en  (pfd_en),
        .pump_en (pump_en),
        .\force  (force_on),
        .lock    (lock)
    );

    // ------------------------------------------------------------------------
    // Reference, 250 MHz
    // ------------------------------------------------------------------------

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Divider output
    // ------------------------------------------------------------------------

    // Open loop: fb toggles every half period while the ring and divider run,
    // and sits low while the divider is held in reset.
    always begin
        if (closed)
            @(negedge closed);
        else if (!div_en) begin
            fb = 1'b0;
            @(div_en or closed);
        end else if (!vco_en || half_period_ns <= 0.0)
            @(vco_en or div_en or closed or half_period_ns);
        else
            #(half_period_ns) if (!closed && div_en && vco_en) fb = ~fb;
    end

    // Closed loop: each falling reference edge places the next fb pulse
    // around the coming rising edge, phase_ns late.
    always @(negedge clk)
        if (closed) begin
            fb <= #(PERIOD_NS / 2.0 + phase_ns) 1'b1;
            fb <= #(PERIOD_NS + phase_ns) 1'b0;
        end

    // The PFD registers its window flag on the falling reference edge
    always @(negedge clk)
        win <= in_window;

    // ------------------------------------------------------------------------
    // Prescaled replica
    // ------------------------------------------------------------------------

    // The replica's edges are simulated only while its counter runs or is
    // still stopping, to save simulation time. The counter restarts at its
    // first edge after run, so the edges left out would never be counted.
    wire rep_counting = dut.replica.run || dut.replica.busy;

    always begin
        if (rep_half_ns <= 0.0 || !rep_counting)
            @(rep_half_ns or rep_counting);
        else
            #(rep_half_ns) if (rep_half_ns > 0.0) rep_clk = ~rep_clk;
    end

    // ------------------------------------------------------------------------
    // Comparator and the ring's bias low-pass
    // ------------------------------------------------------------------------

    always @(posedge clk)
        above <= vctrl_v > threshold_v;

    // first order, stepped once a reference cycle
    always @(posedge clk)
        trk_filtered <= trk_filtered + (real'(trk) - trk_filtered) * bias_share;

endmodule
