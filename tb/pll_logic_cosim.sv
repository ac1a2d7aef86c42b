// ============================================================================
// pll_logic_cosim.sv    Logic wrapper for the loop co-simulation
// ============================================================================

`timescale 1ns / 1fs

module pll_logic_cosim #(
    parameter int  BAND       = 8,
    parameter int  CODE       = 32,
    parameter int  TAP        = 16,
    parameter int  RATIO      = 15,
    parameter real RELEASE_NS = 4.0
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic win,
    input  logic above,
    input  logic rep_clk,
    output logic lock,

    // Tap r's select as single bits, so that the co-simulation's port order
    // leaves no doubt about which bit is which.
    output logic rep_sel4,
    output logic rep_sel3,
    output logic rep_sel2,
    output logic rep_sel1,
    output logic rep_sel0
);

    localparam logic [3:0] CTRL_ADDR  = 4'd0;
    localparam logic [3:0] RATIO_ADDR = 4'd1;
    localparam logic [3:0] BAND_ADDR  = 4'd2;
    localparam logic [3:0] ICP_ADDR   = 4'd3;
    localparam logic [3:0] TAP_ADDR   = 4'd4;

    // enable and skip_cal
    localparam logic [15:0] CTRL_SKIP = 16'h0009;

    // A 0.3 ps period runs the 8192-cycle bias wait and the closing in about
    // 2.5 ns of analog time, so the logic reaches CLOSED as built before the
    // PFD is enabled and the first reference edge.
    localparam real FAST_HALF_NS = 0.00015;

    logic        fast = 1'b0;
    logic        released = 1'b0;
    logic        clk;
    logic        rst_n = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [3:0]  band, ratio;
    logic [7:0]  code;
    logic [4:0]  tap_sel, rep_sel;
    logic        vco_en, div_en, pfd_en, pump_en, force_tap;

    assign clk = released ? ref_clk : fast;

    assign {rep_sel4, rep_sel3, rep_sel2, rep_sel1, rep_sel0} = rep_sel;

    pll_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .standby (1'b0),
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
        .trk     (),
        .tap_sel (tap_sel),
        .rep_sel (rep_sel),
        .ratio   (ratio),
        .vco_en  (vco_en),
        .div_en  (div_en),
        .pfd_en  (pfd_en),
        .pump_en (pump_en),
        .\force  (force_tap),
        .lock    (lock)
    );

    // ------------------------------------------------------------------------
    // Start-up clock
    // ------------------------------------------------------------------------

    initial begin
        while (!released)
            #(FAST_HALF_NS) fast = !fast;
    end

    initial begin
        #(RELEASE_NS);
        if (fast)
            @(negedge fast);
        if (ref_clk)
            $display("ERROR: pll_logic_cosim: the reference is high at the hand-over");
        if (!(pfd_en && pump_en))
            $display("ERROR: pll_logic_cosim: the sequencer has not closed the loop by the hand-over");
        released = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge fast);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge fast);
        we    = 1'b0;
    endtask

    task automatic expect_read(input logic [3:0] address, input logic [15:0] value);
        @(negedge fast);
        addr = address;
        #(FAST_HALF_NS / 2);
        if (rdata !== value)
            $display("ERROR: pll_logic_cosim: register %0d reads %0d, not %0d", address, rdata, value);
    endtask

    // ------------------------------------------------------------------------
    // Preset codes, then the sequencer runs as after any reset
    // ------------------------------------------------------------------------

    initial begin
        repeat (4) @(negedge fast);
        rst_n = 1'b1;
        repeat (4) @(negedge fast);

        write(RATIO_ADDR, 16'(RATIO));
        write(BAND_ADDR, 16'(BAND));
        write(ICP_ADDR, 16'(CODE));
        write(TAP_ADDR, 16'(TAP));
        write(CTRL_ADDR, CTRL_SKIP);
        expect_read(BAND_ADDR, 16'(BAND));
        expect_read(ICP_ADDR, 16'(CODE));
        expect_read(TAP_ADDR, 16'(TAP));

        wait (pfd_en && pump_en && !force_tap);
        $display("pll_logic_cosim: closed band=%0d code=%0d tap=%0d ratio=%0d at %.4f ns",
                 band, code, tap_sel, ratio, $realtime);
    end

    always @(posedge lock)
        $display("pll_logic_cosim: lock rose at %.4f ns", $realtime);

    always @(negedge lock)
        if (released)
            $display("pll_logic_cosim: lock fell at %.4f ns", $realtime);

endmodule
