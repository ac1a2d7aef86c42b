# ============================================================================
# test_tracker.py    Re-trim and integrator against the logic, and the schedule
# ============================================================================

import re
import shutil
import subprocess

import pytest

from benches.logic import ROOT
from model import plant, tracker

TOP = (1 << plant.TRK_BITS) - 1


def simulate(folder, bench, top):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, and the cross-check runs on it")
    (folder / "bench.sv").write_text(bench)
    image = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(folder / "bench.sv"),
                            *map(str, sorted((ROOT / "rtl").glob("*.sv")))], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return [tuple(map(int, line.split())) for line in run.stdout.splitlines() if re.fullmatch(r"-?\d+( -?\d+)+", line)]


def rtl_default(name, module="pll_logic"):
    text = (ROOT / "rtl" / f"{module}.sv").read_text()
    found = re.search(rf"parameter\s+(?:int|real)\s+{name}\s*=\s*([\d.]+)", text)
    assert found, f"no default of {name} in {module}"
    return float(found.group(1))


def test_model_follows_the_rtl_parameters():
    assert rtl_default("TRK_BITS") == plant.TRK_BITS
    assert rtl_default("TRK_NOMINAL") == plant.TRK_NOMINAL
    assert rtl_default("BITS", "pll_tracker") == plant.TRK_BITS
    assert rtl_default("NOMINAL", "pll_tracker") == plant.TRK_NOMINAL
    assert rtl_default("FRACTION_BITS", "pll_tracker") == tracker.FRACTION_BITS
    assert rtl_default("DITHER_CYCLES", "pll_tracker") == tracker.DITHER_CYCLES
    assert rtl_default("GAIN_SHIFT", "pll_tracker") == tracker.GAIN_SHIFT
    assert rtl_default("HALF_STEP", "pll_tracker") == tracker.HALF_STEP
    assert rtl_default("ROUNDS", "pll_tracker") == tracker.ROUNDS
    assert rtl_default("TRK_BITS", "pll_registers") == plant.TRK_BITS


@pytest.mark.parametrize("counts_per_step", [3.0, 3.6, 4.8, 7.2, 10.3])
@pytest.mark.parametrize("solution", [66.7, 193.0, 336.3])
def test_retrim_converges_within_half_a_step(counts_per_step, solution):
    def count(level):
        return round(tracker.TARGET_COUNT + counts_per_step * (level - solution))

    level, rounds = tracker.retrim(count, plant.TRK_NOMINAL)
    assert abs(level - solution) <= 0.5 + 1 / counts_per_step
    assert rounds <= tracker.ROUNDS


def test_retrim_beyond_the_range_fails():
    with pytest.raises(tracker.RetrimError):
        tracker.retrim(lambda level: tracker.TARGET_COUNT - 2400 + 2 * level, plant.TRK_NOMINAL)


def test_retrim_steps_the_right_way():
    # a fast ring (count above the target) lowers trk
    assert tracker.retrim(lambda level: tracker.TARGET_COUNT + 4 * (level - 137), plant.TRK_NOMINAL)[0] == 137
    assert tracker.retrim(lambda level: tracker.TARGET_COUNT + 4 * (level - 253), plant.TRK_NOMINAL)[0] == 253


RETRIM_BENCH = """
`timescale 1ns / 1ps
module retrim_test;
    logic clk = 1'b0, reset_n = 1'b0, start = 1'b0, measured = 1'b0, preset = 1'b0;
    logic [9:0] preset_code = 10'd192;
    logic [15:0] count;
    logic converged, exhausted, moved, limit;
    logic [9:0] level, trk;
    int rings[RING_COUNT][3] = '{RING_TABLE};
    pll_tracker tracker (.clk(clk), .reset_n(reset_n), .track(1'b0), .dither(1'b0), .above(1'b0),
                         .center(1'b0), .preset(preset), .preset_code(preset_code), .retrim_start(start),
                         .measured(measured), .count(count), .converged(converged), .exhausted(exhausted),
                         .level(level), .trk(trk), .moved(moved), .limit(limit));
    always #2 clk = ~clk;
    initial begin
        #10 reset_n = 1'b1;
        foreach (rings[i]) begin
            int rounds, done;
            @(negedge clk) preset = 1'b1;
            @(negedge clk) preset = 1'b0; start = 1'b1;
            @(negedge clk) start = 1'b0;
            rounds = 0;
            done = 0;
            while (!done) begin
                count = 16'(4096 + (rings[i][0] * (10 * int'(level) - rings[i][1])) / 100
                            - (rings[i][2] * (int'(level) * int'(level) - rings[i][1] * rings[i][1] / 100))
                              / 100000);
                rounds++;
                @(negedge clk);
                if (converged || exhausted) begin
                    int failed;
                    failed = int'(exhausted);
                    measured = 1'b1;
                    @(negedge clk) measured = 1'b0;
                    @(negedge clk);
                    $display("%0d %0d %0d %0d", i, int'(level), rounds, failed);
                    done = 1;
                end else begin
                    measured = 1'b1;
                    @(negedge clk) measured = 1'b0;
                    repeat (16) @(negedge clk);
                end
            end
        end
        $finish;
    end
endmodule
"""
# Counts per step in tenths at code 0, the code that holds the target in tenths, and the bend
# of the count in 1e-5 counts a step squared, from the bottom end beyond code 0 to half a step
# beyond the top code. The bent rings fall from 7.6 to 1.3 counts a step over the range, as the
# model's ring does at ss.
RINGS = [(36, 667, 0), (36, 1930, 0), (103, 3363, 0), (72, 3857, 0), (30, 5115, 0), (18, -150, 0),
         (76, 300, 616), (76, 1925, 616), (76, 4650, 616), (76, 5050, 616), (62, 800, 500)]


def bench_text():
    table = ", ".join(f"'{{{a}, {b}, {c}}}" for a, b, c in RINGS)
    return RETRIM_BENCH.replace("RING_COUNT", str(len(RINGS))).replace("RING_TABLE", table)


def ring_count(counts_per_step, solution, bend):
    def count(code):
        linear = int(counts_per_step * (10 * code - solution) / 100)
        return 4096 + linear - int(bend * (code * code - int(solution * solution / 100)) / 100000)
    return count


def test_retrim_follows_a_bent_ring():
    # A gain halved at each crossing ran out of rounds near the top code (503 for 505).
    for ring in RINGS[6:]:
        level, rounds = tracker.retrim(ring_count(*ring), plant.TRK_NOMINAL)
        assert abs(level - ring[1] / 10) <= 0.5 + 100 / ring[0], (ring, level)
        assert rounds <= 5, (ring, rounds)


def test_retrim_matches_the_model(tmp_path):
    rows = simulate(tmp_path, bench_text(), "retrim_test")
    assert len(rows) == len(RINGS)
    for (index, level, rounds, exhausted), ring in zip(rows, RINGS):
        count = ring_count(*ring)
        try:
            expected = tracker.retrim(count, plant.TRK_NOMINAL)
            assert (level, rounds, exhausted) == (*expected, 0), (index, level, rounds)
        except tracker.RetrimError:
            assert exhausted == 1 and rounds == tracker.ROUNDS, (index, level, rounds)


INTEGRATOR_BENCH = """
`timescale 1ns / 1ps
module integrator_test;
    logic clk = 1'b0, reset_n = 1'b0, track = 1'b0, above = 1'b0, preset = 1'b0, dither = 1'b0;
    logic [9:0] preset_code = 10'd400;
    logic converged, exhausted, moved, limit;
    logic [9:0] level, trk;
    pll_tracker tracker (.clk(clk), .reset_n(reset_n), .track(track), .dither(dither), .above(above),
                         .center(1'b0), .preset(preset), .preset_code(preset_code), .retrim_start(1'b0),
                         .measured(1'b0), .count(16'd4096), .converged(converged), .exhausted(exhausted),
                         .level(level), .trk(trk), .moved(moved), .limit(limit));
    always #2 clk = ~clk;
    initial begin
        #10 reset_n = 1'b1;
        @(negedge clk);
        $display("1 %0d %0d %0d", level, trk, limit);
        track = 1'b1;
        above = 1'b1;
        repeat (10 * 1024) @(negedge clk);
        $display("2 %0d %0d %0d", level, trk, limit);
        repeat (330 * 1024) @(negedge clk);
        $display("3 %0d %0d %0d", level, trk, limit);
        above = 1'b0;
        repeat (530 * 1024) @(negedge clk);
        $display("4 %0d %0d %0d", level, trk, limit);
        track = 1'b0;
        preset = 1'b1;
        @(negedge clk) preset = 1'b0;
        repeat (4) @(negedge clk);
        $display("5 %0d %0d %0d", level, trk, limit);
        $finish;
    end
endmodule
"""


def test_integrator_rate_direction_and_end_stops(tmp_path):
    rows = {row[0]: row[1:] for row in simulate(tmp_path, INTEGRATOR_BENCH, "integrator_test")}
    nominal, top = plant.TRK_NOMINAL, TOP
    assert rows[1] == (nominal, nominal, 0)
    # above the tap raises trk, one step in 2^FRACTION_BITS cycles
    assert tracker.FRACTION_BITS == 8
    assert rows[2][0] == nominal + 40
    assert rows[3] == (top, top, 1)
    assert rows[4] == (0, 0, 1)
    # a preset of TRACK, held while tracking is off
    assert rows[5] == (400, 400, 0)
