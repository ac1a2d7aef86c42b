// ============================================================================
// reset_test.sv    Unknown outputs of the logic after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic        clk     = 1'b0;
    logic        fb      = 1'b0;
    logic        rep_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        standby = 1'b0;
    logic        win     = 1'b0;
    logic        above   = 1'b0;
    logic        we      = 1'b0;
    logic [3:0]  addr    = 4'd0;
    logic [15:0] wdata   = 16'd0;

    logic [15:0] rdata;
    logic [3:0]  band, ratio;
    logic [7:0]  code;
    logic [9:0]  trk;
    logic [4:0]  tap_sel, rep_sel;
    logic        vco_en, div_en, pfd_en, pump_en, force_tap, lock;

    int unknowns = 0;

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
        .\force  (force_tap),
        .lock    (lock)
    );

    // reference at 250 MHz, feedback and replica unrelated to it
    always #2.0 clk = ~clk;
    always #1.7 fb = ~fb;
    always #0.6 rep_clk = ~rep_clk;

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int found = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                found++;
        return found;
    endfunction

    // every output, with rdata at every address
    task automatic check(input string when);
        int found;
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #0.5;
            found = unknown_bits(rdata, 16);
            if (address == 0)
                found += unknown_bits(16'(band), 4) + unknown_bits(16'(code), 8)
                       + unknown_bits(16'(tap_sel), 5) + unknown_bits(16'(rep_sel), 5) + unknown_bits(16'(ratio), 4)
                       + unknown_bits(16'(trk), 10)
                       + unknown_bits(16'({vco_en, div_en, pfd_en, pump_en, force_tap, lock}), 6);
            if (found != 0)
                $display("%s: %0d unknown output bits at address %0d", when, found, address);
            unknowns += found;
        end
    endtask

    initial begin
        repeat (8) @(posedge clk);
        check("in reset");

        @(negedge clk);
        rst_n = 1'b1;
        repeat (16) @(posedge clk);
        check("after reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
