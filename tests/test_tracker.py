# ============================================================================
# test_tracker.py    Pump-code schedule and re-trim against the logic
# ============================================================================

import re
import shutil
import subprocess

import pytest

from benches.logic import ROOT
from model import plant, tracker

TOP = (1 << plant.TRK_BITS) - 1

SCHEDULE_BENCH = """
`timescale 1ns / 1ps
module schedule_test;
    logic clk = 1'b0, reset_n = 1'b0;
    logic [6:0] code_cal = 7'd32;
    logic [7:0] level = 8'd93;
    logic [6:0] code;
    int cals[3] = '{23, 41, 81};
    pll_schedule schedule (.clk(clk), .reset_n(reset_n), .code_cal(code_cal), .level(level), .code(code));
    always #2 clk = ~clk;
    initial begin
        #10 reset_n = 1'b1;
        foreach (cals[i]) begin
            @(negedge clk) code_cal = 7'(cals[i]);
            level = 8'd93;
            repeat (200) @(negedge clk);
            for (int value = 93; value <= 255; value++) begin
                level = 8'(value);
                repeat (40) @(negedge clk);
                $display("%0d %0d %0d", cals[i], value, code);
            end
            for (int value = 254; value >= 0; value--) begin
                level = 8'(value);
                repeat (40) @(negedge clk);
                $display("%0d %0d %0d", cals[i], value, code);
            end
        end
        $finish;
    end
endmodule
"""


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


def rtl_default(name):
    text = (ROOT / "rtl" / "pll_logic.sv").read_text()
    found = re.search(rf"parameter\s+(?:int|real)\s+{name}\s*=\s*([\d.]+)", text)
    assert found, f"no default of {name} in pll_logic"
    return float(found.group(1))


def test_model_follows_the_rtl_parameters():
    assert rtl_default("TRK_BITS") == plant.TRK_BITS
    assert rtl_default("TRK_NOMINAL") == plant.TRK_NOMINAL
    assert rtl_default("TRK_BASE") == plant.TRK_BASE
    assert rtl_default("SCHEDULE_EXPONENT") == tracker.EXPONENT
    assert 2.2 <= tracker.EXPONENT <= 2.5


def test_schedule_matches_the_model_step_by_step(tmp_path):
    rows = simulate(tmp_path, SCHEDULE_BENCH, "schedule_test")
    assert len(rows) == 3 * (163 + 255)
    code = None
    for code_cal, level, seen in rows:
        if level == 93 and (code is None or code_cal != previous_cal):
            code = code_cal
        code = tracker.scheduled_code(code_cal, level, code)
        previous_cal = code_cal
        assert seen == code, (code_cal, level, seen, code)


@pytest.mark.parametrize("code_cal", [23, 41, 81])
def test_schedule_follows_the_power_law(code_cal):
    code = code_cal
    for level in list(range(93, TOP + 1)) + list(range(TOP, -1, -1)):
        code = tracker.scheduled_code(code_cal, level, code)
        ideal = min(max(tracker.ideal_code(code_cal, level), 1), 127)
        # the hysteresis, the scale's rounding and the pump's range
        assert abs(code - ideal) <= 0.75 + code_cal / 512 + 1e-9 or code in (1, 127)


def test_schedule_known_points():
    # 40% more ib_vco at p = 2.35 is 2.206 times the code, 40% less 0.301 times
    assert tracker.scale(93) == 256
    assert tracker.ideal_code(40, 93 + 0.4 * 232) == pytest.approx(40 * 1.4 ** 2.35)
    assert tracker.scheduled_code(40, TOP, 40) == 127
    assert tracker.scheduled_code(40, 0, 40) == round(40 * 0.6 ** 2.35)
    assert tracker.scheduled_code(20, 0, 20) == round(20 * 0.6 ** 2.35)


def test_schedule_rejects_bad_codes():
    with pytest.raises(ValueError):
        tracker.scale(256)
    with pytest.raises(ValueError):
        tracker.scale(-1)
    with pytest.raises(ValueError):
        tracker.target(128, 93)


@pytest.mark.parametrize("counts_per_step", [5, 6, 8, 12, 17])
@pytest.mark.parametrize("solution", [17.3, 93.6, 180.2])
def test_retrim_converges_within_half_a_step(counts_per_step, solution):
    def count(level):
        return round(tracker.TARGET_COUNT + counts_per_step * (level - solution))

    level, rounds = tracker.retrim(count, 93)
    assert abs(level - solution) <= 0.5 + 1 / counts_per_step
    assert rounds <= tracker.ROUNDS


def test_retrim_beyond_the_range_fails():
    with pytest.raises(tracker.RetrimError):
        tracker.retrim(lambda level: tracker.TARGET_COUNT - 1600 + 3 * level, 93)


def test_retrim_steps_the_right_way():
    # a fast ring (count above the target) lowers trk
    assert tracker.retrim(lambda level: tracker.TARGET_COUNT + 7 * (level - 60), 93)[0] == 60
    assert tracker.retrim(lambda level: tracker.TARGET_COUNT + 7 * (level - 130), 93)[0] == 130


RETRIM_BENCH = """
`timescale 1ns / 1ps
module retrim_test;
    logic clk = 1'b0, reset_n = 1'b0, start = 1'b0, measured = 1'b0, preset = 1'b0;
    logic [7:0] preset_code = 8'd93;
    logic [15:0] count;
    logic converged, exhausted, moved, limit;
    logic [7:0] level, trk;
    int rings[6][2] = '{'{6, 173}, '{6, 936}, '{17, 1802}, '{12, 2100}, '{5, 2555}, '{3, -900}};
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
                count = 16'(4096 + (rings[i][0] * (10 * int'(level) - rings[i][1])) / 10);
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
                    @(negedge clk);
                end
            end
        end
        $finish;
    end
endmodule
"""
RINGS = [(6, 173), (6, 936), (17, 1802), (12, 2100), (5, 2555), (3, -900)]


def test_retrim_matches_the_model(tmp_path):
    rows = simulate(tmp_path, RETRIM_BENCH, "retrim_test")
    assert len(rows) == len(RINGS)
    for (index, level, rounds, exhausted), (counts_per_step, solution) in zip(rows, RINGS):
        def count(code):
            return 4096 + int(counts_per_step * (10 * code - solution) / 10)
        try:
            expected = tracker.retrim(count, plant.TRK_NOMINAL)
            assert (level, rounds, exhausted) == (*expected, 0), (index, level, rounds)
        except tracker.RetrimError:
            assert exhausted == 1 and rounds == tracker.ROUNDS, (index, level, rounds)


INTEGRATOR_BENCH = """
`timescale 1ns / 1ps
module integrator_test;
    logic clk = 1'b0, reset_n = 1'b0, track = 1'b0, above = 1'b0, preset = 1'b0, dither = 1'b0;
    logic [7:0] preset_code = 8'd200;
    logic converged, exhausted, moved, limit;
    logic [7:0] level, trk;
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
        repeat (10 * 2048) @(negedge clk);
        $display("2 %0d %0d %0d", level, trk, limit);
        repeat (160 * 2048) @(negedge clk);
        $display("3 %0d %0d %0d", level, trk, limit);
        above = 1'b0;
        repeat (300 * 2048) @(negedge clk);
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
    # above the tap raises trk, one step in 2048 cycles
    assert rows[2][0] == nominal + 10
    assert rows[3] == (top, top, 1)
    assert rows[4] == (0, 0, 1)
    # a preset of TRACK, held while tracking is off
    assert rows[5] == (200, 200, 0)
