# ============================================================================
# test_logic_bench.py    Checking arithmetic of the logic bench
# ============================================================================

import json
import math
import sys
import time

import pytest

from benches import logic
from model import calibration
from model.plant import TuningTable, tap_voltage

TAPS = [0, 4, 8, 12, 16, 20, 24, 28, 31]
KVCO = 4.4e9


def linear_table(step=1.07, kvco=KVCO):
    """Band 4 runs at 7.75 GHz at tap 16; every band is a straight line of slope kvco."""
    middle = tap_voltage(16, 0.70)
    rows = {str(band): [7.75e9 * step ** (4 - band) + kvco * (tap_voltage(tap, 0.70) - middle) for tap in TAPS]
            for band in range(16)}
    return TuningTable("tt_0p70V_25C", 0.70, TAPS, rows, 2.5e-6, "test")


# ----------------------------------------------------------------------------
# Window and lock records
# ----------------------------------------------------------------------------

def test_window_of_each_corner():
    assert logic.in_window("tt_0p70V_25C", 47e-12) and logic.in_window("tt_0p70V_25C", -47e-12)
    assert not logic.in_window("tt_0p70V_25C", 48e-12) and not logic.in_window("tt_0p70V_25C", -48e-12)
    # the slow corner's window is wider on the late side
    assert logic.in_window("ss_0p665V_125C", 70e-12) and not logic.in_window("ss_0p665V_125C", -70e-12)
    assert not logic.in_window("ff_0p735V_m40C", 33e-12) and not logic.in_window("ff_0p735V_m40C", -33e-12)
    assert logic.in_window("ff_0p735V_m40C", 32e-12)


def test_lock_run_counts_the_window_cycles_before_lock():
    windows = [False] * 5 + [True] * 70 + [True] * 5
    locks = [0] * 75 + [1] * 5
    assert logic.lock_run(windows, locks) == 70
    windows[30] = False
    assert logic.lock_run(windows, locks) == 44
    assert logic.lock_run(windows, [0] * 80) is None
    with pytest.raises(ValueError):
        logic.lock_run(windows, locks[:-1])


def test_unlock_run_needs_lock_high_first():
    windows = [True] * 10 + [False] * 6 + [True] * 4
    locks = [0] * 3 + [1] * 12 + [0] * 5
    assert logic.unlock_run(windows, locks) == 5
    assert logic.unlock_run(windows, [0] * 20) is None
    assert logic.unlock_run([False] * 4, [0, 1, 1, 1]) is None


# ----------------------------------------------------------------------------
# Targets, bands and the sweep
# ----------------------------------------------------------------------------

def test_tap_position_and_reach():
    table = linear_table()
    assert logic.tap_position(table, 4, 7.75e9) == pytest.approx(16, abs=1e-6)
    assert logic.tap_position(table, 4, 7.75e9 + KVCO * 0.4 / 31 * 5) == pytest.approx(21, abs=1e-6)
    assert logic.tap_position(table, 4, 20e9) is None
    assert logic.reachable(table, 31)
    assert not logic.reachable(table.scaled(0.5), 31)
    assert not logic.reachable(table.scaled(3.0), 31)


def test_nearest_band_and_band_step():
    table = linear_table()
    assert logic.nearest_band(table, 31) == 4
    assert logic.nearest_band(table, 24) == 4 + round(math.log(31 / 24) / math.log(1.07))
    assert logic.band_step(table, 4) == pytest.approx(1.07, rel=1e-6)
    assert logic.band_step(table, 0) == pytest.approx(1.07, rel=1e-6)
    with pytest.raises(ValueError):
        logic.band_step(table, 16)
    reversed_rows = {str(band): table.frequency_hz[15 - band] for band in range(16)}
    with pytest.raises(ValueError):
        logic.band_step(TuningTable("tt_0p70V_25C", 0.70, TAPS, reversed_rows, 2.5e-6), 4)


def test_sweep_moves_the_band_one_step_each_way():
    table = linear_table()
    factors = logic.sweep_factors(table, 31, 4)
    assert len(factors) == 2 * logic.SWEEP_STEPS + 1
    assert factors[logic.SWEEP_STEPS] == pytest.approx(1.0)
    assert factors[0] == pytest.approx(1 / 1.07) and factors[-1] == pytest.approx(1.07)
    assert factors[1] / factors[0] == pytest.approx(1.07 ** (1 / logic.SWEEP_STEPS))
    # scaled by the last factor, band 5 sits where band 4 sat
    assert logic.middle_hz(table.scaled(factors[-1]), 5) == pytest.approx(7.75e9)


def test_ratios_of_one_band_share_its_sweep_points():
    table = linear_table()
    points = logic.sweep_plans(table)
    bands = {}
    for ratio, band, index in points:
        bands.setdefault(band, []).append((index, ratio))
    # every band is swept once over its whole range, whatever the number of its ratios
    for band, found in bands.items():
        assert sorted(index for index, _ in found) == list(range(-logic.SWEEP_STEPS, logic.SWEEP_STEPS + 1))
    assert {ratio for ratio, _, _ in points} == set(logic.RATIOS)
    shared = [band for band, found in bands.items() if len({ratio for _, ratio in found}) > 1]
    assert shared
    # two ratios of a band take the points in turn, so each gets about half
    for band in shared:
        ratios = [ratio for _, ratio in sorted(bands[band])]
        assert all(first != second for first, second in zip(ratios, ratios[1:]))
    # the counts of a point depend on the ratio only through the scaled table
    ratio, band, index = next((r, b, i) for r, b, i in points if b == shared[0])
    other = next(r for r, b, _ in points if b == band and r != ratio)
    scaled = [logic.sweep_factors(table, item, band)[index + logic.SWEEP_STEPS] for item in (ratio, other)]
    counts = [logic.exact_count(table.scaled(factor), band, 16, 512, item) for factor, item in zip(scaled, (ratio, other))]
    assert counts[0] == pytest.approx(counts[1], rel=1e-12)


# ----------------------------------------------------------------------------
# Agreement with the rule
# ----------------------------------------------------------------------------

def test_golden_result_and_error():
    table = linear_table()
    result = logic.golden(table, 31, k=5600)
    assert (result["band"], result["tap"]) == (4, 16)
    # s +- 4 and s +- 8 in 16384 cycles, four times the 4096 that K refers to
    dn8 = result["count_b"] - result["count_a"]
    assert dn8 == pytest.approx(16384 * KVCO * 0.4 / 31 * 16 / 7.75e9, abs=1)
    assert result["count_d"] - result["count_c"] == pytest.approx(dn8 / 2, abs=1)
    assert result["code"] == round(4 * 5600 / dn8)
    error = logic.golden(table.scaled(0.5), 31)
    assert isinstance(error, calibration.CalibrationError) and error.cause == "tap range"


def test_bands_agree_only_near_a_tie():
    table = linear_table()
    assert logic.bands_agree(table, 31, 4, 4)
    assert not logic.bands_agree(table, 31, 4, 5)
    assert not logic.bands_agree(table, 31, 4, 6)
    # bands 4 and 5 equally far from the target, and then band 4 nearer by 8 counts
    tie = table.scaled(2 * 1.07 / 2.07)
    assert logic.bands_agree(tie, 31, 4, 5) and logic.bands_agree(tie, 31, 5, 4)
    apart = table.scaled(2 * 1.07 / 2.07 - 8 / 512 / 2)
    assert not logic.bands_agree(apart, 31, 4, 5)


def test_bands_agree_where_a_tap_sits_at_the_stored_range_end():
    # a shallow band 4 whose tap lies at 24.5, where the tolerance sends the chord to band 3 or not
    table = linear_table(kvco=1.2e9)
    edge = table.scaled(7.75e9 / table.frequency(4, (tap_voltage(24, 0.70) + tap_voltage(25, 0.70)) / 2))
    assert logic.tap_window(edge, 4, 31) >= {24, 25}
    assert logic.bands_agree(edge, 31, 4, 3) and logic.bands_agree(edge, 31, 3, 4)
    assert not logic.bands_agree(edge, 31, 4, 2)
    inside = table.scaled(7.75e9 / table.frequency(4, tap_voltage(20, 0.70)))
    assert not logic.bands_agree(inside, 31, 4, 3)


def test_tap_and_code_windows():
    table = linear_table()
    taps = logic.tap_window(table, 4, 31)
    assert 16 in taps and taps <= {15, 16, 17}
    # target at tap 12, whose mirror in the chord is tap 20
    early = logic.tap_window(table.scaled(7.75e9 / (7.75e9 - KVCO * 0.4 / 31 * 4)), 4, 31)
    assert 12 in early and 20 not in early and early <= {11, 12, 13}
    codes = logic.code_window(table, 4, 16, 31, k=5600)
    expected = 5600 / (4096 * KVCO * 0.4 / 31 * 16 / 7.75e9)
    assert min(codes) <= round(expected) <= max(codes)
    assert max(codes) - min(codes) <= 2
    assert round(2 * expected) not in codes and round(expected / 2) not in codes


def test_calibration_bounds_follow_the_pair():
    # the wide pair at tap 16: 6 to 9 search and chord counts of 512, 4 slope counts of 16384
    low, high = logic.calibration_bounds(16)
    assert low == 6 * 662 + 4 * 16534 + 150
    assert low < 9 * 662 + 4 * 16534 + 150 + 60 < high < low + 2500
    # the middle pair at taps 4 and 27, the narrow one at taps 2 and 29
    assert logic.calibration_bounds(4) == logic.calibration_bounds(27)
    assert logic.calibration_bounds(4)[0] - low == 4 * 16384
    assert logic.calibration_bounds(29)[0] - low == 4 * (114688 - 16384)
    with pytest.raises(ValueError):
        logic.calibration_bounds(1)


def test_calibration_bounds_with_a_longer_count():
    low, high = logic.calibration_bounds(16)
    # one pass at twice the length at the least, and every length up to it at the most
    assert logic.calibration_bounds(16, 1)[0] - low == 4 * (32768 + 150)
    assert logic.calibration_bounds(16, 2)[0] - low == 4 * (65536 + 150)
    assert logic.calibration_bounds(16, 2)[1] - high == 4 * (32768 + 65536 + 2 * (150 + logic.COUNT_SLACK)) \
        + 2 * logic.RULE_SLACK


def test_slope_window_follows_a_lengthened_count():
    # a slope five times flatter than the table's around every tap: D of about 700 at the first count
    table = linear_table()
    flat = linear_table(kvco=KVCO / 5)
    codes, doublings = logic.slope_window(table, 4, 16, 31, k=5600)
    assert doublings == {0}
    flat_codes, flat_doublings = logic.slope_window(flat, 4, 16, 31, k=5600)
    assert flat_doublings == {1}
    assert min(flat_codes) >= 4 * min(codes) and max(flat_codes) <= 6 * max(codes)


def test_calibration_times_by_tap():
    def record(check, seen):
        return {"case": "tt:sweep N=31", "check": check, "expected": "", "seen": seen, "passed": True}
    records = [record("calibration time at stored tap 16", "71000"), record("calibration time at stored tap 4", "137000"),
               record("calibration time at stored tap 16", "70900"), record("calibration time at stored tap 16", "None"),
               record("locks", "212")]
    assert logic.calibration_times(records) == {4: (137000, 137000), 16: (70900, 71000)}
    assert list(logic.calibration_times(records)) == [4, 16]


# ----------------------------------------------------------------------------
# Files and figures
# ----------------------------------------------------------------------------

def test_checks_round_trip(tmp_path):
    checks = logic.Checks()
    checks.add("tt:sweep N=31", "locks", "within 1000 cycles", 212, True)
    checks.add("tt:sweep N=31", "band as the rule", 4, 5, False)
    checks.groups = ["tt:sweep"]
    checks.write(tmp_path / "checks.json")
    records = logic.read_checks(tmp_path / "checks.json", ["tt:sweep"])
    assert [record["passed"] for record in records] == [True, False]
    assert records[1]["expected"] == "4" and records[1]["seen"] == "5"


def test_unfinished_or_garbled_checks_fail(tmp_path):
    path = tmp_path / "checks.json"
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, [])
    checks = logic.Checks()
    checks.add("tt:reset", "lock asserts", 1, 1, True)
    checks.groups = ["tt:reset"]
    checks.write(path, complete=False)
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, ["tt:reset"])
    checks.write(path)
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, ["tt:reset", "tt:sweep"])
    data = json.loads(path.read_text())
    data["checks"][0]["passed"] = "yes"
    path.write_text(json.dumps(data))
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, ["tt:reset"])
    data["checks"] = []
    path.write_text(json.dumps(data))
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, ["tt:reset"])
    path.write_text("{\"complete\": tr")
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, [])


# Stand-in corner runs: each writes the check file its behaviour names, then exits
CORNER_RUN = """
import json, sys, time
corner, place, behaviour, every = sys.argv[1:]
groups = [f"{corner}:{name}" for name in ("reset", "standby", "lost", "errors", "sweep", "drift", "replica")]
record = {"case": f"{corner}:reset N=31", "check": "lock asserts", "expected": "1", "seen": "1", "passed": True}
failed = dict(record, check="STATUS.locked", seen="0", passed=False)
data = {"complete": behaviour != "incomplete", "stopped": False, "groups": groups, "checks": [record]}
if behaviour == "fails":
    data["checks"].append(failed)
if behaviour == "stops" and every == "0":
    data.update(complete=False, stopped=True, groups=groups[:1], checks=[record, failed])
if behaviour == "slow":
    with open(f"{place}/checks.json", "w") as file:
        file.write(json.dumps(dict(data, complete=False, groups=groups[:1])))
    time.sleep(60)
text = json.dumps(data)
if behaviour == "hang":
    time.sleep(60)
with open(f"{place}/checks.json", "w") as file:
    file.write(text[:-20] if behaviour == "garbled" else text)
sys.exit(3 if behaviour == "crash" else 0)
"""


def stand_in(monkeypatch, behaviours):
    def command(corner, tables, place, built, every=False):
        return [sys.executable, "-c", CORNER_RUN, corner, str(place), behaviours.get(corner, "good"), str(int(every))]
    monkeypatch.setattr(logic, "corner_command", command)


def test_corner_files_merge_in_corner_order(tmp_path, monkeypatch):
    stand_in(monkeypatch, {})
    records, stopped = logic.simulate_corners(tmp_path, logic.CORNERS, tmp_path / "build")
    assert [record["case"].split(":")[0] for record in records] == list(logic.CORNERS)
    assert all(record["passed"] for record in records) and stopped == []


@pytest.mark.parametrize("behaviour", ["garbled", "incomplete", "crash"])
def test_a_failed_corner_fails_the_bench(tmp_path, monkeypatch, behaviour):
    stand_in(monkeypatch, {"ss_0p665V_125C": behaviour})
    with pytest.raises(logic.BenchError, match="ss_0p665V_125C"):
        logic.simulate_corners(tmp_path, logic.CORNERS, tmp_path / "build")


def test_a_hung_corner_is_stopped_and_fails(tmp_path, monkeypatch):
    stand_in(monkeypatch, {"tt_0p70V_25C": "hang"})
    started = time.monotonic()
    with pytest.raises(logic.BenchError, match="tt_0p70V_25C: no result within 2 s"):
        logic.simulate_corners(tmp_path, logic.CORNERS, tmp_path / "build", timeout=2)
    assert time.monotonic() - started < 30
    assert not (tmp_path / "tt_0p70V_25C" / "checks.json").exists()


@pytest.mark.parametrize("order", [("tt_0p70V_25C", "ff_0p735V_m40C"), ("ff_0p735V_m40C", "tt_0p70V_25C")])
def test_a_first_failure_stops_every_corner(tmp_path, monkeypatch, order):
    stopping, slow = order
    stand_in(monkeypatch, {stopping: "stops", slow: "slow", "ss_0p665V_125C": "hang"})
    started = time.monotonic()
    records, stopped = logic.simulate_corners(tmp_path, logic.CORNERS, tmp_path / "build", timeout=50)
    assert time.monotonic() - started < 20
    assert stopped == [stopping]
    # the stopped corner's records end on its failure, the slow one's last whole group is kept
    assert [record["case"].split(":")[0] for record in records] == sorted([stopping, stopping, slow],
                                                                           key=logic.CORNERS.index)
    assert [record["passed"] for record in records if record["case"].startswith(stopping)] == [True, False]


def test_every_check_runs_past_a_failure(tmp_path, monkeypatch):
    stand_in(monkeypatch, {"tt_0p70V_25C": "stops", "ss_0p665V_125C": "fails"})
    records, stopped = logic.simulate_corners(tmp_path, logic.CORNERS, tmp_path / "build", every=True)
    assert stopped == [] and len(records) == 4
    assert [record["passed"] for record in records] == [True, True, False, True]


def test_a_stopped_run_must_end_on_its_failure(tmp_path):
    checks = logic.Checks(stop_at_failure=True)
    checks.add("tt:reset N=31", "lock asserts", 1, 1, True)
    with pytest.raises(logic.FirstFailure, match="STATUS.locked"):
        checks.add("tt:reset N=31", "STATUS.locked", 1, 0, False)
    assert checks.stopped and len(checks.records) == 2
    path = tmp_path / "checks.json"
    checks.write(path, complete=False)
    assert [record["passed"] for record in logic.read_stopped(path)] == [True, False]
    with pytest.raises(logic.BenchError):
        logic.read_checks(path, ["tt:reset"])
    data = json.loads(path.read_text())
    data["checks"] = data["checks"][:1]
    path.write_text(json.dumps(data))
    with pytest.raises(logic.BenchError, match="failed check"):
        logic.read_stopped(path)
    # without the stop, a failure is only recorded
    every = logic.Checks()
    assert every.add("tt:reset N=31", "STATUS.locked", 1, 0, False) is False and not every.stopped


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="verilator is not installed"):
        logic.build(tmp_path)


def test_checks_of_another_corner_fail(tmp_path):
    checks = logic.Checks()
    checks.add("ss_0p665V_125C:reset N=31", "lock asserts", 1, 1, True)
    checks.groups = logic.groups_of(["tt_0p70V_25C"])
    checks.write(tmp_path / "checks.json")
    with pytest.raises(logic.BenchError, match="another corner"):
        logic.corner_checks(tmp_path / "checks.json", "tt_0p70V_25C")


def test_reset_figure():
    assert logic.parse_reset_unknowns("# reset test\nreset_unknowns = 0\n") == 0
    assert logic.parse_reset_unknowns("reset_unknowns = 12\n") == 12
    for log in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_reset_unknowns(log)


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.reset_test()


def test_pump_current_follows_supply_and_resistor():
    from benches.ngspice import locked_corners
    corners = locked_corners()
    assert logic.pump_current(64, corners["tt_0p70V_25C"]) == pytest.approx(100e-6)
    slow = logic.pump_current(64, corners["ss_0p665V_125C"])
    assert slow == pytest.approx(100e-6 * 0.665 / 0.70 / 1.15)


def test_replica_chord_of_a_straight_band():
    # 4.4 GHz/V over 8 taps of 0.4/31 V a tap, 0.97 of it through the prescaler of 8, for 8192 cycles
    table = linear_table()
    chord = logic.replica_chord(lambda tap: table.frequency(4, tap_voltage(tap, 0.70)), 16)
    expected = KVCO * 8 * 0.4 / 31 * 0.97 / 8 * 8192 / 250e6
    assert chord == pytest.approx(expected, rel=1e-9)
    assert 1800 < chord < 1810
    # taps beyond the string are held at its ends, so the chord of tap 2 spans taps 0 to 6
    assert logic.replica_taps(2) == (0, 6) and logic.replica_taps(29) == (25, 31)
    # a falling band gives a negative chord
    assert logic.replica_chord(lambda tap: 8e9 - 1e7 * tap, 16) < 0


def test_least_replica_chord_over_bands_and_taps():
    # a band twice as steep as the rest cannot be the least, and the shallow one is
    table = linear_table()
    rows = {str(band): list(table.frequency_hz[band]) for band in range(16)}
    middle = tap_voltage(16, 0.70)
    rows["9"] = [7.75e9 + 0.5 * KVCO * (tap_voltage(tap, 0.70) - middle) for tap in TAPS]
    rows["3"] = [7.75e9 + 2.0 * KVCO * (tap_voltage(tap, 0.70) - middle) for tap in TAPS]
    shallow = TuningTable("tt_0p70V_25C", 0.70, TAPS, rows, 2.5e-6, "test")
    chord, band, tap, where = logic.least_replica_chord(shallow)
    assert band == 9 and where == "own" and calibration.STORE_LOW <= tap <= calibration.STORE_HIGH
    assert chord == pytest.approx(0.5 * KVCO * 8 * 0.4 / 31 * 0.97 / 8 * 8192 / 250e6, rel=1e-6)


def test_replica_code_range_takes_the_tolerance_both_ways():
    codes, flags = logic.replica_code_range(40, 1000, 1000, 4)
    assert codes == {40} and flags == {False}
    codes, flags = logic.replica_code_range(40, 1000, 500, 4)
    assert codes == {79, 80, 81} and flags == {False}
    codes, flags = logic.replica_code_range(181, 1000, 710, 4)
    assert 255 in codes and flags == {False, True}


def test_rule_outcomes_near_the_chord_floor():
    assert logic.rule_outcomes(linear_table(), 31, k=5600) == {"done"}
    # a KVCO whose chord reads the floor of 16 counts exactly
    marginal = linear_table(kvco=16 * 7.75e9 / (512 * 16 * 0.4 / 31))
    assert logic.rule_outcomes(marginal, 31, k=5600) >= {"done", "count floor"}


# ----------------------------------------------------------------------------
# Wrapper in Icarus
# ----------------------------------------------------------------------------

def test_wrapper_places_the_divider_edges(tmp_path, monkeypatch):
    from cocotb_tools.runner import get_runner

    root = logic.ROOT
    monkeypatch.syspath_prepend(str(root / "tb"))
    runner = get_runner("icarus")
    sources = sorted((root / "rtl").glob("*.sv")) + [root / "tb" / "pll_logic_tb.sv"]
    runner.build(sources=sources, hdl_toplevel="pll_logic_tb", build_dir=tmp_path, build_args=["-g2012"],
                 always=True, log_file=tmp_path / "build.log")
    results = tmp_path / "wrapper.json"
    runner.test(test_module="test_wrapper", hdl_toplevel="pll_logic_tb", build_dir=tmp_path, test_dir=tmp_path,
                extra_env={"WRAPPER_RESULTS": str(results)}, log_file=tmp_path / "sim.log")
    found = json.loads(results.read_text())

    # 1000 ns at a 2.5 ns period
    assert found["open_edges"] in (399, 400, 401)
    assert found["late"] and all(edge == pytest.approx(0.3, abs=1e-6) for edge in found["late"])
    assert found["early"] and all(edge == pytest.approx(-0.3, abs=1e-6) for edge in found["early"])
    assert (found["win_before_fall"], found["win_after_fall"]) == (0, 1)
    # rep_clk at a 1 ns period while the replica's counter runs, held while it idles or at a half period of zero
    assert found["replica_idle"] == 0
    assert found["replica_edges"] in (999, 1000, 1001)
    assert found["replica_held"] == 0
