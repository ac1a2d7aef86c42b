# ============================================================================
# test_tracker_replica.py    Replica chord and pump code against the model
# ============================================================================

import re
import shutil
import subprocess

import pytest

from benches.logic import ROOT
from model import calibration, tracker

# The replica runs at 1 + slope x (r - 16) GHz at tap r, so one count of
# 8192 reference cycles reads 32768 counts a GHz. The bench runs on 1 fs, since
# half periods rounded to 1 ps would move a count by up to 30. Each case calibrates on one
# slope and tracks on another, or stops the replica at calibration or in lock.
BENCH = """
`timescale 1ns / 1fs
module replica_test;
    logic clk = 1'b0, reset_n = 1'b0, rep_clk = 1'b0, rep_stop = 1'b0;
    logic start = 1'b0, calibrating = 1'b0, track = 1'b0, commit = 1'b0, preset = 1'b0;
    logic [4:0] tap = 5'd16;
    logic [7:0] code_cal = 8'd40;
    logic ready, error, limit;
    logic [4:0] rep_sel;
    logic [7:0] code;
    logic [15:0] chord_last, chord_cal;
    real slope = 0.0;
    int cycle = 0, errors = 0, updates = 0, last_update = 0;
    int cases[CASE_COUNT][5] = '{CASE_TABLE};

    pll_logic logic_top (.clk(1'b0), .rst_n(1'b0), .standby(1'b0), .fb(1'b0), .win(1'b0), .above(1'b0),
                         .rep_clk(1'b0), .addr(4'd0), .wdata(16'd0), .we(1'b0));

    logic        divide_start, divided;
    logic [23:0] numerator, denominator, rounded;

    pll_replica #(.HALF({half}), .CYCLES({cycles}), .SETTLE_CYCLES({settle}), .FLOOR({floor})) dut (
        .clk(clk), .reset_n(reset_n), .rep_clk(rep_clk), .start(start), .calibrating(calibrating),
        .track(track), .commit(commit), .preset(preset), .tap(tap), .code_cal(code_cal), .ready(ready),
        .error(error), .rep_sel(rep_sel), .code(code), .limit(limit), .chord_last(chord_last),
        .chord_cal(chord_cal), .divide_start(divide_start), .divide_numerator(numerator),
        .divide_denominator(denominator), .divide_done(divided), .divide_rounded(rounded));

    // the divider that pll_logic shares between the code rule and the replica
    pll_round_divider #(.WIDTH(24)) divider (
        .clk(clk), .reset_n(reset_n), .start(divide_start), .numerator(numerator), .denominator(denominator),
        .done(divided), .rounded(rounded));

    always #2 clk = ~clk;
    always @(posedge clk) cycle++;
    always @(posedge clk) if (error) errors++;
    always @(posedge clk)
        if (dut.divided && dut.dividing) begin
            $display("update %0d %0d", cycle, cycle - last_update);
            last_update = cycle;
            updates++;
        end

    always begin
        if (rep_stop)
            @(negedge rep_stop);
        #(0.5 / (1.0 + slope * (real'(rep_sel) - 16.0))) rep_clk = ~rep_clk;
    end

    always @(rep_sel) $display("tap %0d %0d", cycle, rep_sel);

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        $display("constants %0d %0d %0d %0d", logic_top.REPLICA_HALF, logic_top.REPLICA_CYCLES,
                 logic_top.REPLICA_SETTLE, logic_top.REPLICA_FLOOR);
        wait_cycles(4);
        reset_n = 1'b1;
        foreach (cases[i]) begin
            int waited;
            // calibration: tap, code_cal, slope at calibration and in lock (1e-6 GHz a tap), stop
            tap = 5'(cases[i][0]);
            code_cal = 8'(cases[i][1]);
            slope = real'(cases[i][2]) * 1e-6;
            rep_stop = cases[i][4] == 1;
            errors = 0;
            wait_cycles(2);
            calibrating = 1'b1;
            start = 1'b1;
            wait_cycles(1);
            start = 1'b0;
            waited = 0;
            while (!ready && errors == 0 && waited < 40000) begin
                wait_cycles(1);
                waited++;
            end
            $display("cal %0d %0d %0d %0d %0d", i, ready, errors, chord_last, waited);
            commit = ready;
            wait_cycles(1);
            commit = 1'b0;
            calibrating = 1'b0;
            if (ready) begin
                // lock: two updates, then a preset
                slope = real'(cases[i][3]) * 1e-6;
                rep_stop = cases[i][4] == 2;
                updates = 0;
                track = 1'b1;
                waited = 0;
                while (updates < 2 && errors == 0 && waited < 60000) begin
                    wait_cycles(1);
                    waited++;
                end
                wait_cycles(2);
                $display("lock %0d %0d %0d %0d %0d %0d %0d", i, errors, code, limit, chord_cal, chord_last,
                         updates);
                track = 1'b0;
                preset = 1'b1;
                wait_cycles(1);
                preset = 1'b0;
                wait_cycles(2);
                $display("preset %0d %0d %0d", i, code, limit);
            end
            rep_stop = 1'b0;
            wait_cycles(300);
        end
        $display("end");
        $finish;
    end
endmodule
"""

# (tap, code_cal, slope at calibration, slope in lock, 1 stops the replica at calibration, 2 in lock).
# 30000e-6 GHz a tap gives a chord of 7864 counts.
CASES = [
    (16, 40, 30000, 30000, 0),    # unchanged
    (16, 40, 30000, 15000, 0),    # slope halved, code doubled
    (12, 40, 30000, 60000, 0),    # slope doubled, code halved
    (24, 23, 20000, 27000, 0),    # an odd ratio
    (16, 200, 30000, 15000, 0),   # clamped at the top code
    (16, 1, 4000, 12000, 0),      # clamped at the bottom code
    (2, 40, 30000, 30000, 0),     # tap r clamped at the string's end
    (16, 40, -30000, 0, 0),       # negative chord
    (16, 40, 200, 0, 0),          # chord below the floor
    (16, 40, 30000, 0, 1),        # replica stopped at calibration
    (16, 40, 30000, 30000, 2),    # replica stopped in lock
    (16, 40, 30000, 200, 0),      # chord below the floor in lock
    (16, 100, 30000, 15000, 0),   # doubled beyond 127
]

CHORD_TOLERANCE = 4


def expected_chord(tap, slope):
    low, high = max(tap - tracker.REPLICA_HALF, 0), min(tap + tracker.REPLICA_HALF, 31)
    return slope * 1e-6 * (high - low) * tracker.REPLICA_CYCLES * 4


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, and the replica bench runs on it")
    folder = tmp_path_factory.mktemp("replica")
    table = ", ".join("'{" + ", ".join(map(str, case)) + "}" for case in CASES)
    values = {"half": tracker.REPLICA_HALF, "cycles": tracker.REPLICA_CYCLES, "settle": tracker.REPLICA_SETTLE,
              "floor": tracker.REPLICA_FLOOR}
    text = BENCH.replace("CASE_COUNT", str(len(CASES))).replace("CASE_TABLE", table)
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    (folder / "replica_test.sv").write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-s", "replica_test", "-o", "replica_test.vvp", "replica_test.sv",
                            *map(str, sorted((ROOT / "rtl").glob("*.sv")))], cwd=folder, capture_output=True,
                           text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "replica_test.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and "\nend\n" in run.stdout, run.stdout[-2000:] + run.stderr
    return run.stdout


def rows(log, kind):
    return {int(fields[0]): tuple(map(int, fields[1:]))
            for fields in (line.split()[1:] for line in log.splitlines() if line.startswith(kind + " "))}


def test_rtl_uses_the_model_constants(log):
    found = re.search(r"^constants (\d+) (\d+) (\d+) (\d+)$", log, re.M)
    assert found, log[-2000:]
    assert tuple(map(int, found.groups())) == (tracker.REPLICA_HALF, tracker.REPLICA_CYCLES, tracker.REPLICA_SETTLE,
                                               tracker.REPLICA_FLOOR)
    assert tracker.UPDATE_CYCLES == 16684


def test_calibration_chord_counts_the_slope(log):
    calibrated = rows(log, "cal")
    for index, (tap, _, slope, _, stop) in enumerate(CASES):
        ready, errors, chord, _ = calibrated[index]
        expected = expected_chord(tap, slope)
        if stop == 1 or expected < tracker.REPLICA_FLOOR:
            assert (ready, errors) == (0, 1), (index, calibrated[index])
        else:
            assert (ready, errors) == (1, 0), (index, calibrated[index])
            assert abs(chord - expected) <= CHORD_TOLERANCE, (index, chord, expected)


def test_code_follows_the_model_rule(log):
    locked = rows(log, "lock")
    checked = 0
    for index, (tap, code_cal, slope, lock_slope, stop) in enumerate(CASES):
        if index not in locked:
            continue
        errors, code, limit, chord_cal, chord_last, updates = locked[index]
        if stop == 2 or expected_chord(tap, lock_slope) < tracker.REPLICA_FLOOR:
            assert errors == 1 and updates == 0, (index, locked[index])
            continue
        assert (errors, updates) == (0, 2), (index, locked[index])
        assert abs(chord_last - expected_chord(tap, lock_slope)) <= CHORD_TOLERANCE, (index, chord_last)
        assert (code, limit) == tuple(map(int, tracker.replica_code(code_cal, chord_cal, chord_last))), index
        checked += 1
    assert checked == 8


def test_code_known_answers(log):
    locked = rows(log, "lock")
    assert locked[0][1:3] == (40, 0)
    assert locked[1][1:3] == (80, 0)
    assert locked[2][1:3] == (20, 0)
    assert locked[4][1:3] == (255, 1)
    assert locked[5][1:3] == (1, 1)
    assert locked[12][1:3] == (200, 0)


def test_preset_returns_the_calibrated_code(log):
    for index, (code, limit) in rows(log, "preset").items():
        assert (code, limit) == (CASES[index][1], 0), index


def test_one_update_every_update_cycles(log):
    intervals = [int(line.split()[2]) for line in log.splitlines() if line.startswith("update ")]
    # the first update of a lock follows one whole measurement after the start
    assert intervals.count(tracker.UPDATE_CYCLES) >= 7
    following = [value for value in intervals if value < 2 * tracker.UPDATE_CYCLES]
    assert following and all(value == tracker.UPDATE_CYCLES for value in following), following


def test_tap_r_steps_from_below_to_above_the_stored_tap(log):
    taps = [tuple(map(int, line.split()[1:])) for line in log.splitlines() if line.startswith("tap ")]
    values = [tap for _, tap in taps]
    first = values.index(20)
    assert values[first - 1:first + 2] == [12, 20, 12]
    # each tap is held for the settling wait and one count
    assert taps[first + 1][0] - taps[first][0] == tracker.REPLICA_SETTLE + tracker.REPLICA_CYCLES
    # tap 2 has no tap two below the string, so the low side clamps at tap 0
    assert (0, 6) in set(zip(values, values[1:]))


# ----------------------------------------------------------------------------
# Model rule
# ----------------------------------------------------------------------------

def test_replica_code_known_answers():
    assert tracker.replica_code(40, 1000, 1000) == (40, False)
    assert tracker.replica_code(40, 1000, 500) == (80, False)
    assert tracker.replica_code(40, 1000, 800) == (50, False)
    assert tracker.replica_code(40, 800, 1000) == (32, False)
    # 7.5 rounds up
    assert tracker.replica_code(3, 500, 200) == (8, False)
    assert tracker.replica_code(100, 1000, 500) == (200, False)
    assert tracker.replica_code(200, 1000, 500) == (255, True)
    assert tracker.replica_code(1, 100, 300) == (1, True)


@pytest.mark.parametrize("chords", [(1000, 63), (63, 1000), (1000, -500), (-500, 1000)])
def test_replica_code_floor(chords):
    with pytest.raises(tracker.ReplicaError):
        tracker.replica_code(40, *chords)


@pytest.mark.parametrize("arguments", [(40.0, 1000, 1000), (40, True, 1000), (0, 1000, 1000), (256, 1000, 1000)])
def test_replica_code_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        tracker.replica_code(*arguments)


def test_replica_cause_is_in_the_status_field():
    assert calibration.CAUSES["replica"] == 6
