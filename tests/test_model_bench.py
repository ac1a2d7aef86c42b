# ============================================================================
# test_model_bench.py    Counts, slopes, loop figures and wake of the model bench
# ============================================================================

import math

import numpy as np
import pytest

from benches import measure, ngspice
from benches import blocks
from benches import model as bench
from benches.model import BenchError
from model import calibration, loop, plant, tracker
from model import drift as tracked_drift

CORNER = ngspice.Corner("tt_0p70V_25C", "tt", 0.70, 25.0)
STEP_V = plant.tap_voltage(1, 0.70) - plant.tap_voltage(0, 0.70)


def parameters(**changes):
    values = dict(i0=45e-6, kvco=4.4e9, rz=9.9e3, cz=6.8e-12, cp=0.45e-12, ratio=31, delay_s=80e-12)
    values.update(changes)
    return loop.LoopParameters(**values)


# ----------------------------------------------------------------------------
# Counts and slopes
# ----------------------------------------------------------------------------

def test_count_of_the_target_is_the_window():
    assert bench.count(7.75e9, 512, 31) == 512
    assert bench.count(7.75e9 * 1.01, 4096, 31) == round(4096 * 1.01)
    assert bench.count(6.0e9, 512, 24) == 512
    with pytest.raises(BenchError):
        bench.count(float("nan"), 512, 31)
    with pytest.raises(BenchError):
        bench.count(-1.0, 512, 31)


def test_counted_slope_follows_the_rule():
    # s +- 4 and s +- 8 in 16384 cycles: (8 dn4 - dn8) / 3 over 16 taps, a quarter of it in 4096 cycles
    result = {"tap": 16, "count_a": 15040, "count_c": 15520, "count_d": 16480, "count_b": 16960}
    assert bench.counted_slope(result) == pytest.approx((8 * 960 - 1920) / 3 / 16 / 4)
    assert bench.counted_slope(result) == pytest.approx(30.0)
    # a bend: the outer chord reads low, and the combination takes it out
    result.update(count_a=15120, count_b=16880)
    assert bench.counted_slope(result) == pytest.approx((8 * 960 - 1760) / 3 / 16 / 4)
    assert bench.counted_slope(result) > 960 / 8 / 4
    # tap 6 takes s +- 2 and s +- 4 in 32768 cycles, tap 2 s +- 1 and s +- 2 in 114688
    assert bench.counted_slope({"tap": 6, "count_a": 32000, "count_c": 32480, "count_d": 33440,
                                "count_b": 33920}) == pytest.approx(30.0)
    assert bench.counted_slope({"tap": 2, "count_a": 100000, "count_c": 100840, "count_d": 102520,
                                "count_b": 103360}) == pytest.approx(30.0)


def test_slope_error_against_a_straight_line():
    # 4.4 GHz/V at N = 31: counts per tap over 4096 cycles
    per_tap = 4096 * 4.4e9 * STEP_V / (31 * 250e6)
    assert bench.slope_error_pct(per_tap, 4.4e9, STEP_V, 31) == pytest.approx(0.0, abs=1e-9)
    assert bench.slope_error_pct(1.02 * per_tap, 4.4e9, STEP_V, 31) == pytest.approx(2.0)
    assert bench.slope_error_pct(0.5 * per_tap, 4.4e9, STEP_V, 31) == pytest.approx(-50.0)
    with pytest.raises(BenchError):
        bench.slope_error_pct(per_tap, 0.0, STEP_V, 31)


def test_local_slope_of_three_points():
    assert bench.local_slope([7.0e9, 7.05e9, 7.1e9], 0.0125) == pytest.approx(4.0e9)


def test_lock_point_on_a_parabola():
    voltages = [0.30, 0.3129, 0.3258]

    def curve(v):
        return 7.0e9 + 4.0e9 * (v - 0.3) + 20e9 * (v - 0.3) ** 2

    vlock, slope = bench.lock_point(voltages, [curve(v) for v in voltages], curve(0.31))
    assert vlock == pytest.approx(0.31, abs=1e-9)
    assert slope == pytest.approx(4.0e9 + 40e9 * 0.01, rel=1e-6)
    with pytest.raises(BenchError):
        bench.lock_point(voltages, [curve(v) for v in voltages], 9.0e9)
    with pytest.raises(BenchError):
        bench.lock_point(voltages[::-1], [curve(v) for v in voltages], curve(0.31))


# ----------------------------------------------------------------------------
# Calibration on the measured ring
# ----------------------------------------------------------------------------

def linear_hz(band, tap):
    return 7.75e9 * 1.07 ** (4 - band) + 4.4e9 * (plant.tap_voltage(tap, 0.70) - plant.tap_voltage(16, 0.70))


class LinearRing(bench.Ring):
    """Bands 7% apart, each a straight line of 4.4 GHz/V; band 4 at 7.75 GHz at tap 16."""

    def __init__(self):
        super().__init__(CORNER, "/nonexistent")
        self.asked = []

    def _run(self, groups, name):
        self.asked.append([step for group in groups for step in group])
        return [[linear_hz(band, tap) for band, tap in group] for group in groups]


def fill_ladder(ring, band, tap, frequency):
    ring.ladders[(band, tap)] = {item: frequency(item) for item in bench.ladder_taps(tap)[1:]}


def test_calibration_on_the_ring_matches_the_rule():
    ring = LinearRing()
    results = bench.calibrate_all(ring, ratios=(31, 24))
    assert results[31]["band"] == 4 and results[31]["tap"] == 16
    exact = calibration.calibrate(ring.counter(24))
    assert results[24] == exact
    # tap 16 of every band first, then the chords, then each stored tap's ladder of equal steps
    assert len(ring.asked) == 3
    assert len(ring.asked[0]) == calibration.BANDS
    assert ring.asked[2][:6] == [(4, tap) for tap in (4, 8, 12, 16, 20, 24)]
    assert set(ring.ladders[(4, 16)]) == {8, 12, 16, 20, 24}


def test_ladders_climb_or_come_down_in_steps_of_the_pair():
    assert bench.ladder_taps(16) == [4, 8, 12, 16, 20, 24]
    assert bench.ladder_taps(9) == [21, 17, 13, 9, 5, 1]
    assert bench.ladder_taps(5) == [11, 9, 7, 5, 3, 1]
    assert bench.ladder_taps(26) == [20, 22, 24, 26, 28, 30]
    assert bench.ladder_taps(2) == [5, 4, 3, 2, 1, 0]
    assert bench.ladder_taps(29) == [26, 27, 28, 29, 30, 31]
    with pytest.raises(ValueError):
        bench.ladder_taps(1)


def test_slope_counts_come_from_the_ladder_and_not_from_other_runs():
    ring = LinearRing()
    bench.calibrate_all(ring, ratios=(31,))
    # a different reading of tap 24 in the chords' pass leaves the slope count alone
    before = ring.counter(31)(4, 24, 16384)
    ring.ladders[(4, 16)][24] *= 1.001
    assert ring.counter(31)(4, 24, 16384) > before
    assert ring.counter(31)(4, 24, calibration.SEARCH_CYCLES) == bench.count(linear_hz(4, 24), 512, 31)


def test_stored_taps_are_given_once_before_the_slope_pass():
    ring = LinearRing()
    given = []

    def stored(points):
        given.append((len(ring.asked), dict(points)))

    results = bench.calibrate_all(ring, ratios=(31, 24), on_stored=stored)
    # once, after the chords' pass and ahead of the slope taps' pass, with each ratio's result
    assert [count for count, _ in given] == [2]
    assert given[0][1] == {ratio: (results[ratio]["band"], results[ratio]["tap"]) for ratio in (31, 24)}
    assert len(ring.asked) == 3


def test_no_stored_point_before_the_chords_are_measured():
    ring = LinearRing()
    ring.measure([(band, calibration.MIDDLE_TAP) for band in range(calibration.BANDS)])
    assert bench.stored_point(ring, 31) is None
    ring.measure([(4, tap) for tap in calibration.CHORD_TAPS])
    assert bench.stored_point(ring, 31) == (4, 16)


def test_local_runs_step_into_each_centre(monkeypatch):
    seen = []

    def fake(corner, folder, steps, stem):
        seen.append(list(steps))
        # a ring that reads 10 kHz slower at every later step, and 50 kHz high after a step up
        found, last = [], None
        for index, (band, tap) in enumerate(steps):
            overshoot = 50e3 if last is not None and tap > last else -50e3 if last is not None else 0.0
            found.append(1e9 * band + 1e6 * tap - 10e3 * index + overshoot)
            last = tap
        return found

    monkeypatch.setattr(bench, "_measure_steps", fake)
    ring = bench.Ring(CORNER, "/nonexistent", workers=1)
    found = ring.local([(4, 12), (6, 20), (4, 12)])
    assert seen == [[(4, 10), (4, 11), (4, 12), (4, 13), (4, 14), (4, 13), (4, 12), (4, 11),
                     (6, 18), (6, 19), (6, 20), (6, 21), (6, 22), (6, 21), (6, 20), (6, 19)]]
    # the drift and the overshoot leave the slope between the two outer points untouched
    low, middle, high = found[(4, 12)]
    assert high - low == pytest.approx(2e6, abs=1e-3)
    assert abs(middle - 4.012e9) < 100e3
    outer = found[(6, 20)]
    assert outer[2] - outer[0] == pytest.approx(2e6, abs=1e-3)


def test_calibration_error_is_kept_per_ratio():
    ring = LinearRing()
    results = bench.calibrate_all(ring, ratios=(31,), k=20)
    assert isinstance(results[31], calibration.CalibrationError)
    assert results[31].cause == "code range"


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def test_loop_figures_pick_the_extremes_in_either_order():
    slow, fast = parameters(i0=30e-6), parameters(i0=60e-6)
    low_slow, _ = loop.crossover_and_margin(slow)
    high_fast, _ = loop.crossover_and_margin(fast)
    for cases in ([(slow, 0.0), (fast, 0.0)], [(fast, 0.0), (slow, 0.0)]):
        low, high, margin = bench.loop_figures(cases)
        assert low == pytest.approx(low_slow) and high == pytest.approx(high_fast)
        assert margin == pytest.approx(min(loop.crossover_and_margin(p)[1] for p, _ in cases))


def test_three_sigma_of_the_current_widens_the_bandwidth():
    nominal = bench.loop_figures([(parameters(), 0.0)])
    spread = bench.loop_figures([(parameters(), 5.0)])
    assert spread[0] < nominal[0] == nominal[1] < spread[1]
    low, _ = loop.crossover_and_margin(parameters(i0=45e-6 * 0.85))
    assert spread[0] == pytest.approx(low)
    with pytest.raises(BenchError):
        bench.loop_figures([])


ERRORS = np.array([-200, -20, 0, 20, 200]) * 1e-12


def transfer(code, share, scale=1.0):
    """A transfer measured at vctrl 0.35 V whose gain is share of a DC current of 2 uA a code."""
    return {"code": code, "gain": share * 2e-6 * code, "vctrl": 0.35,
            "curve": tuple((float(error), float(scale * error)) for error in ERRORS)}


def test_pump_gain_is_the_measured_share_of_the_current_at_any_code():
    levels = np.array([0.30, 0.35, 0.40])
    # DC current of 2 uA a code at 0.35 V, 10% more at 0.40 V
    table = {code: (levels, 2e-6 * code * np.array([0.9, 1.0, 1.1])) for code in (20, 25, 30)}
    measured = transfer(25, 0.75, 1.2)
    gain, curve = bench.pump_gain(measured, table, 30, 0.40)
    assert gain == pytest.approx(0.75 * 2e-6 * 30 * 1.1)
    assert dict(curve)[-200e-12] == pytest.approx(-1.2 * 200e-12)
    low, _ = bench.pump_gain(measured, table, 20, 0.30)
    assert low == pytest.approx(0.75 * 2e-6 * 20 * 0.9)


def test_pump_gain_without_a_current_or_with_an_unlikely_share_raises():
    table = {code: (np.array([0.35]), np.array([2e-6 * code])) for code in (20, 30)}
    with pytest.raises(BenchError):
        bench.pump_gain(transfer(20, 0.7), table, 31, 0.35)
    with pytest.raises(BenchError):
        bench.pump_gain(transfer(25, 0.7), table, 20, 0.35)
    with pytest.raises(BenchError):
        bench.pump_gain(transfer(20, 2.0), table, 20, 0.35)
    with pytest.raises(BenchError):
        bench.pump_gain(transfer(20, -0.5), table, 20, 0.35)


def test_design_k_centres_the_crossovers():
    cases = [(parameters(ratio=31), 30, 200.0), (parameters(ratio=24, kvco=3.0e9), 30, 180.0)]
    k = bench.design_k(cases)
    found = [loop.crossover_and_margin(p.replace(i0=p.i0 * (k / difference) / code))[0]
             for p, code, difference in cases]
    assert math.sqrt(min(found) * max(found)) == pytest.approx(9.5e6, rel=1e-4)


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

def test_wake_without_start_up_pulses_settles():
    p = parameters()
    edges = [4e-9 + 30e-12 + index * 4e-9 for index in range(3)]
    errors, cycle = bench.wake_errors(p, edges, 0.0, cycles=300)
    assert cycle == 1
    assert errors[0] == pytest.approx(30e-12)
    assert abs(errors[-1]) < 1e-12


def test_a_start_up_pulse_dumps_charge_and_moves_the_pairing():
    p = parameters()
    clean, cycle = bench.wake_errors(p, [5.5e-9, 9.5e-9], 0.0, cycles=2)
    assert cycle == 1 and clean[0] == pytest.approx(1.5e-9)
    # DN from 0.2 ns to the edge at 4 ns, then the regular edge pairs with the edge at 8 ns
    dumped, cycle = bench.wake_errors(p, [0.2e-9, 1.6e-9, 5.5e-9, 9.5e-9], 0.0, cycles=2)
    # the edge at 1.6 ns starts the divider's whole periods but finds DN already set
    assert cycle == 2
    assert dumped[0] > -2.5e-9
    pairs = bench.detector_pairs([0.2e-9, 1.6e-9, 5.5e-9, 9.5e-9], 4e-9, 1.6e-9)
    assert pairs == [(1, pytest.approx(-3.8e-9)), (2, pytest.approx(-2.5e-9))]


def test_a_fast_ring_makes_the_first_edge_early():
    p = parameters()
    slow, _ = bench.wake_errors(p, [4.1e-9, 8.1e-9, 12.1e-9], -0.006, cycles=2)
    fast, _ = bench.wake_errors(p, [4.1e-9, 8.1e-9, 12.1e-9], 0.006, cycles=2)
    assert fast[0] < slow[0]


def test_wake_offsets_are_the_stored_taps_offset_and_one_count_either_way():
    good = {31: {"tap": 16}, 24: {"tap": 4}}
    points = {31: {"vlock": plant.tap_voltage(16, 0.70) - 0.004, "kvco": 4e9},
              24: {"vlock": plant.tap_voltage(4, 0.70) + 0.010, "kvco": 2e9}}
    found = bench.wake_offsets(CORNER, good, points)
    # one count of 512 cycles is N x 250 MHz / 512 of frequency
    count_31 = 31 * 250e6 / 512 / 4e9
    assert found[31] == (pytest.approx(0.004 - count_31), pytest.approx(0.004 + count_31))
    count_24 = 24 * 250e6 / 512 / 2e9
    assert found[24] == (pytest.approx(-0.010 - count_24), pytest.approx(-0.010 + count_24))
    with pytest.raises(BenchError):
        bench.wake_offsets(CORNER, good, {**points, 24: {"vlock": 0.3, "kvco": 0.0}})


def test_relock_is_the_worst_wake_of_every_ratio_and_offset():
    woken = {"feedback_s": np.array([4e-9 + 30e-12 + index * 4e-9 for index in range(3)]), "ring_hz": 7.75e9}
    p = parameters()
    near = bench.relock_ns(CORNER, {31: p}, woken, {31: (-0.001, 0.001)})
    far = bench.relock_ns(CORNER, {31: p}, woken, {31: (-0.001, 0.020)})
    assert far > near
    # the order of the offsets does not change the worst
    assert bench.relock_ns(CORNER, {31: p}, woken, {31: (0.020, -0.001)}) == far


@pytest.mark.parametrize("edges", [[], [4e-9], [4e-9, 3e-9], [-1e-9, 3e-9], [1e-9, 2e-9, 3e-9]])
def test_garbled_wake_edges_raise(edges):
    with pytest.raises(BenchError):
        bench.wake_errors(parameters(), edges, 0.0)


# ----------------------------------------------------------------------------
# Block helpers
# ----------------------------------------------------------------------------

def test_edge_delay_pairs_each_edge_with_the_next():
    first = np.arange(5) * 1e-9
    assert blocks.edge_delay(first, first + 40e-12, 1e-9) == pytest.approx(40e-12)
    # an edge before the reference, or more than half a period after it, makes no pair
    with pytest.raises(measure.MeasurementError):
        blocks.edge_delay(first, first - 40e-12, 1e-9, least=1)
    with pytest.raises(measure.MeasurementError):
        blocks.edge_delay(first, first + 0.7e-9, 1e-9)


def test_bias_time_constant_from_the_netlist():
    assert blocks.bias_tau_s(CORNER) == pytest.approx(500e3 * 5e-12)
    slow = ngspice.Corner("ss_0p665V_125C", "ss", 0.665, 125.0, 1.15, 1.15)
    assert blocks.bias_tau_s(slow) == pytest.approx(500e3 * 5e-12 * 1.15 ** 2)


def test_filter_from_the_netlist(tmp_path):
    values = blocks.loop_filter(CORNER, tmp_path)
    assert values["rz"] == pytest.approx(9.9e3)
    assert values["cz"] / values["cp"] == pytest.approx(15.0, rel=0.02)


def test_missing_cell_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.sp"))
    with pytest.raises(ngspice.SimulationError):
        blocks.loop_filter(CORNER, tmp_path)
    (tmp_path / "none.sp").write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.bias_tau_s(CORNER)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def band_line(v):
    return 7.75e9 + 4.4e9 * (np.asarray(v) - plant.tap_voltage(16, 0.70))


def ratiometric(ring):
    """Pushing of a ring whose frequency follows vctrl / vdd, on band 4 of the linear ring."""
    voltages = np.array(bench.DRIFT_VOLTAGES)
    return voltages, {condition: band_line(voltages * 0.70 / condition.vdd) / band_line(voltages)
                      for condition in bench.drift_conditions(CORNER)}


def calibrated_ring():
    ring = LinearRing()
    bench.calibrate_all(ring, ratios=bench.RATIOS)
    return ring


CASES = 4 * (len(bench.RATIOS) + len(bench.LOCK_TAPS))


def test_drift_runs_cover_every_tap_read_at_every_supply():
    assert bench.LOCK_TAPS == (calibration.STORE_LOW, calibration.STORE_HIGH)
    assert bench.TRACKING_TAPS == (calibration.STORE_LOW, 16, calibration.STORE_HIGH)
    voltages = np.array(bench.DRIFT_VOLTAGES)
    # tap 3 at 0.665 V to tap 29 at 0.735 V, widened by the offset, evenly
    assert voltages[0] == pytest.approx(plant.tap_voltage(3, 0.665) - bench.REPLICA_OFFSET_V)
    assert voltages[-1] == pytest.approx(plant.tap_voltage(29, 0.735) + bench.REPLICA_OFFSET_V)
    assert np.diff(voltages) == pytest.approx(np.full(8, 0.05367), abs=1e-5)
    for vdd in bench.DRIFT_SUPPLIES:
        low = plant.tap_voltage(calibration.STORE_LOW - tracker.REPLICA_HALF, vdd) - bench.REPLICA_OFFSET_V
        high = plant.tap_voltage(calibration.STORE_HIGH + tracker.REPLICA_HALF, vdd) + bench.REPLICA_OFFSET_V
        assert voltages[0] < low and high < voltages[-1]


def test_end_windows_hold_the_stored_range_ends_at_every_supply():
    windows = [list(window) for window in bench.end_windows(CORNER)]
    # tap 8 reads at tt's taps 7.02 to 8.98 and tap 24 at 22.22 to 25.78
    assert windows == [list(range(6, 11)), list(range(21, 28))]
    slow = ngspice.Corner("ss_0p665V_125C", "ss", 0.665, 125.0)
    assert [list(window) for window in bench.end_windows(slow)] == [list(range(7, 13)), list(range(23, 30))]
    fast = ngspice.Corner("ff_0p735V_m40C", "ff", 0.735, -40.0)
    assert [list(window) for window in bench.end_windows(fast)] == [list(range(5, 10)), list(range(19, 26))]


def test_windows_run_in_one_deck_from_a_tap_below(monkeypatch):
    seen = []

    def fake(corner, folder, steps, stem):
        seen.append((list(steps), stem))
        return [1e9 * band + 1e6 * tap + 1e3 * index for index, (band, tap) in enumerate(steps)]

    monkeypatch.setattr(bench, "_measure_steps", fake)
    ring = bench.Ring(CORNER, "/nonexistent")
    found = ring.windows(4, [range(6, 9), range(22, 24)])
    assert len(seen) == 1 and seen[0][1].startswith("ends")
    assert seen[0][0] == [(4, tap) for tap in (5, 6, 7, 8, 21, 22, 23)]
    assert found == {6: 4.006001e9, 7: 4.007002e9, 8: 4.008003e9, 22: 4.022005e9, 23: 4.023006e9}
    assert ring.frequencies == {}
    for garbled in ([range(0, 3)], [[6, 8]], [[]], [range(30, 33)]):
        with pytest.raises(BenchError):
            ring.windows(4, garbled)


def test_band_curve_takes_the_windows_and_pushing_runs_clear_of_the_ring():
    ring = LinearRing()
    ring.frequencies = {(4, 8): 7.0e9, (4, 16): 7.4e9, (4, 20): 7.6e9, (3, 12): 9e9}
    tap = lambda item: plant.tap_voltage(item, 0.70)
    # pushing runs 0.9 tap from tap 16, exactly a tap below tap 20, and 2.5 taps above it
    push = [tap(16) + 0.9 * STEP_V, tap(19), tap(20) + 2.5 * STEP_V]
    voltages, frequencies = bench.band_curve(CORNER, ring, 4, push, [1.0e9, 2.0e9, 3.0e9],
                                             {7: 6.95e9, 8: 7.01e9, 9: 7.05e9})
    assert voltages == pytest.approx([tap(7), tap(8), tap(9), tap(16), tap(19), tap(20), tap(20) + 2.5 * STEP_V])
    assert frequencies == pytest.approx([6.95e9, 7.01e9, 7.05e9, 7.4e9, 2.0e9, 7.6e9, 3.0e9])
    # without windows the ring's own runs stand
    voltages, frequencies = bench.band_curve(CORNER, ring, 4, push, [1.0e9, 2.0e9, 3.0e9])
    assert frequencies[0] == 7.0e9 and len(voltages) == 5


def test_drift_runs_follow_the_span_at_their_spacing():
    voltages = np.array(bench.DRIFT_VOLTAGES)
    assert voltages[0] == pytest.approx(bench.DRIFT_SPAN_V[0]) and voltages[-1] == pytest.approx(bench.DRIFT_SPAN_V[1])
    assert voltages[0] < plant.tap_voltage(bench.DRIFT_REACH[0], 0.665) - bench.REPLICA_OFFSET_V + 1e-9
    spacing = np.diff(voltages)
    assert spacing == pytest.approx(np.full(spacing.size, spacing[0]))
    # the count is the nearest that keeps the spacing
    assert abs(spacing[0] - bench.DRIFT_SPACING_V) <= bench.DRIFT_SPACING_V / 2 / (len(voltages) - 1) + 1e-12


def test_pushing_at_a_voltage_between_the_runs():
    voltages = np.array(bench.DRIFT_VOLTAGES)
    pushes = {"up": (voltages / 0.35) ** 0.5, "down": (0.35 / voltages) ** 0.25}
    found = bench.pushing_at(voltages, pushes, 0.30)
    assert found["up"] == pytest.approx((0.30 / 0.35) ** 0.5, rel=2e-4)
    assert found["down"] == pytest.approx((0.35 / 0.30) ** 0.25, rel=2e-4)
    assert bench.pushing_at(voltages, pushes, voltages[0])["up"] == pytest.approx(pushes["up"][0])
    for voltage in (voltages[0] - 1e-3, voltages[-1] + 1e-3):
        with pytest.raises(BenchError):
            bench.pushing_at(voltages, pushes, voltage)


def pushing_fake(seen, replica_scale=None):
    def fake(corner, folder, steps, stem, window_ns, step_ps, replica=False):
        seen.append((stem, window_ns, replica))
        row = [corner.vdd / 0.70 * (1 + 0.001 * corner.temp) * 7e9 + 1e6 * index for index in range(len(steps))]
        if not replica:
            return row
        return row, [value * replica_scale * (1 + 0.0005 * corner.temp) for value in row]
    return fake


def test_pushing_is_each_condition_over_the_corner(monkeypatch):
    seen = []
    monkeypatch.setattr(blocks, "staircase_frequencies", pushing_fake(seen))
    voltages, pushes, nominal = bench.pushing(CORNER, "/nonexistent", 4, workers=1)
    assert voltages == pytest.approx(bench.DRIFT_VOLTAGES)
    assert nominal == pytest.approx(1.025 * 7e9 + 1e6 * np.arange(len(bench.DRIFT_VOLTAGES)))
    for condition, ratio in pushes.items():
        row = condition.vdd / 0.70 * (1 + 0.001 * condition.temp) * 7e9 + 1e6 * np.arange(len(bench.DRIFT_VOLTAGES))
        assert ratio == pytest.approx(row / nominal)
    assert seen == [(f"drift{index}", bench.PUSH_WINDOW_NS, False) for index in range(5)]


def test_pushing_carries_the_replica_in_the_same_decks(monkeypatch):
    seen = []
    monkeypatch.setattr(blocks, "staircase_frequencies", pushing_fake(seen, replica_scale=0.97))
    voltages, pushes, nominal, replica_pushes, replica_nominal = bench.pushing(CORNER, "/nonexistent", 4, workers=1,
                                                                               replica=True)
    # the corner's own deck runs without the replica
    assert [item for *_, item in seen] == [False, True, True, True, True]
    copies = {condition: nominal * pushes[condition] * 0.97 * (1 + 0.0005 * condition.temp) for condition in pushes}
    mean = np.exp(np.mean([np.log(copy) for copy in copies.values()], axis=0))
    assert replica_nominal == pytest.approx(mean)
    for condition, ratio in replica_pushes.items():
        assert ratio * replica_nominal == pytest.approx(copies[condition])
        assert not np.allclose(ratio, pushes[condition])


def answer(condition, code, exponent=0.4):
    """A ring that follows ib_vco to a power and the supply in proportion, at every drift tap."""
    ratio = float(tracked_drift.current_ratio(code)) ** exponent
    return condition.vdd / 0.70 * ratio * 7e9 * (1 + 0.01 * np.arange(len(bench.DRIFT_VOLTAGES)))


def test_tracking_responses_run_every_code_at_every_condition(monkeypatch):
    seen = []

    def fake(corner, folder, steps, stem, window_ns, step_ps, code, replica=False):
        seen.append((stem, window_ns, code, replica))
        assert [voltage for _, voltage in steps] == pytest.approx(bench.DRIFT_VOLTAGES)
        if replica:
            return list(answer(corner, code)), list(answer(corner, code, 0.3))
        return list(answer(corner, code))

    monkeypatch.setattr(blocks, "staircase_frequencies", fake)
    found = bench.tracking_responses(CORNER, "/nonexistent", 4, workers=1)
    assert len(found) == 4 * len(bench.DRIFT_CODES) == len({stem for stem, *_ in seen})
    for (condition, code), row in found.items():
        assert row == pytest.approx(answer(condition, code))
    windows = {code: window for _, window, code, _ in seen}
    assert windows == {64: bench.SLOW_WINDOW_NS, 768: bench.PUSH_WINDOW_NS}

    seen.clear()
    found = bench.tracking_responses(CORNER, "/nonexistent", 4, workers=2, replica=True)
    assert all(item for *_, item in seen) and len(seen) == 4 * len(bench.DRIFT_CODES)
    for (condition, code), (row, copy) in found.items():
        assert row == pytest.approx(answer(condition, code))
        assert copy == pytest.approx(answer(condition, code, 0.3))


def test_pump_transfer_runs_trains_of_the_bench_length(monkeypatch):
    from benches import pfd
    seen = []

    def fake(corner, folder, offset, code, vctrl=None, cycles=pfd.TRAIN_CYCLES):
        seen.append(cycles)
        return offset, 44e-6 * offset + 1e-15, 0.35

    monkeypatch.setattr(pfd, "coded_transfer_case", fake)
    found = blocks.pump_transfer(CORNER, "/nonexistent", 26, 1, cycles=bench.TRANSFER_CYCLES)
    assert seen == [bench.TRANSFER_CYCLES] * len(pfd.STEP_OFFSETS_PS) and bench.TRANSFER_CYCLES == 6
    assert found["gain"] == pytest.approx(44e-6)
    # other callers keep the PFD bench's trains
    seen.clear()
    blocks.pump_transfer(CORNER, "/nonexistent", 26, 1)
    assert seen == [pfd.TRAIN_CYCLES] * len(pfd.STEP_OFFSETS_PS)


def test_staircase_deck_sets_the_tracking_code():
    steps = [(4, 0.30), (4, 0.35)]
    ends = blocks.step_ends(steps, 0.70)
    text = blocks.staircase_deck(CORNER, steps, "x", ends, code=64)
    assert "Vtrk6 trk6_level 0 0.7" in text and "Vtrk7 trk7_level 0 0\n" in text
    assert text.count("_level 0 0.7") == 1
    nominal = blocks.staircase_deck(CORNER, steps, "x", ends)
    assert nominal.count("_level 0 0.7") == bin(ngspice.TRACK_NOMINAL).count("1")


def square_runs(ring, exponent=0.4, scale=1.0):
    voltages, pushes = ratiometric(ring)
    nominal = band_line(voltages) * scale
    responses = {(condition, code): pushes[condition] * nominal
                 * float(tracked_drift.current_ratio(code)) ** exponent
                 for condition in pushes for code in bench.DRIFT_CODES}
    return voltages, pushes, nominal, responses


def test_square_ring_reads_the_runs():
    ring = calibrated_ring()
    voltages, pushes, nominal, responses = square_runs(ring)
    model = bench.square_ring(CORNER, ring, 4, voltages, pushes, nominal, responses)
    for condition, push in pushes.items():
        for code in (64, 192, 300, 511):
            expected = nominal[3] * push[3] * float(tracked_drift.current_ratio(code)) ** 0.4
            assert model.frequency(4, voltages[3], condition.vdd, condition.temp, code) == pytest.approx(expected)
    del responses[next(iter(responses))]
    with pytest.raises(BenchError):
        bench.square_ring(CORNER, ring, 4, voltages, pushes, nominal, responses)


def test_replica_ring_reads_its_own_runs():
    ring = calibrated_ring()
    voltages, pushes, nominal, responses = square_runs(ring, exponent=0.3, scale=0.96)
    model = bench.replica_ring(ring, 4, voltages, pushes, nominal, responses)
    for condition, push in pushes.items():
        expected = nominal[2] * push[2] * float(tracked_drift.current_ratio(400)) ** 0.3
        assert model.frequency(4, voltages[2], condition.vdd, condition.temp, 400) == pytest.approx(expected)
    # other bands move as the ring's do
    ratio = ring.frequencies[(3, 16)] / ring.frequencies[(4, 16)]
    assert model.frequency(3, voltages[2], 0.665, 125.0, 192) == pytest.approx(
        ratio * model.frequency(4, voltages[2], 0.665, 125.0, 192))
    responses[next(iter(responses))] = responses[next(iter(responses))][:-1]
    with pytest.raises(BenchError):
        bench.replica_ring(ring, 4, voltages, pushes, nominal, responses)


def test_replica_runs_at_the_codes_take_the_rings_answer():
    ring = calibrated_ring()
    voltages, pushes, nominal, responses = square_runs(ring, exponent=0.4)
    replica_pushes = {condition: push * (1 + 0.02 * np.arange(push.size)) for condition, push in pushes.items()}
    replica_nominal = 0.96 * nominal
    found = bench.replica_responses(responses, pushes, nominal, replica_pushes, replica_nominal)
    assert set(found) == set(responses)
    for (condition, code), row in found.items():
        copy = replica_pushes[condition] * replica_nominal
        assert row == pytest.approx(copy * float(tracked_drift.current_ratio(code)) ** 0.4, rel=1e-9)
        assert row / copy == pytest.approx(responses[(condition, code)] / (pushes[condition] * nominal), rel=1e-9)
    # the replica's table then answers the codes as the ring's does, on its own pushing
    model = bench.replica_ring(ring, 4, voltages, replica_pushes, replica_nominal, found)
    condition = next(iter(pushes))
    expected = replica_nominal[3] * replica_pushes[condition][3] * float(tracked_drift.current_ratio(64)) ** 0.4
    assert model.frequency(4, voltages[3], condition.vdd, condition.temp, 64) == pytest.approx(expected)

    short = dict(responses)
    short[next(iter(short))] = short[next(iter(short))][:-1]
    with pytest.raises(BenchError):
        bench.replica_responses(short, pushes, nominal, replica_pushes, replica_nominal)
    with pytest.raises(BenchError):
        bench.replica_responses(responses, pushes, nominal, {}, replica_nominal)


def test_tracked_cases_of_a_ratiometric_ring(capsys):
    ring = calibrated_ring()
    model = bench.square_ring(CORNER, ring, 4, *square_runs(ring))
    cases, failed = bench.tracked_cases(model, CORNER)
    assert len(cases) + len(failed) == CASES
    starts = {case.start for case in cases}
    assert starts == {(condition.vdd, condition.temp) for condition in bench.drift_conditions(CORNER)}
    for case in cases:
        assert case.end[0] != case.start[0] and case.end[1] != case.start[1]
    assert {case.tap for case in cases if case.name.startswith("tap")} == set(bench.LOCK_TAPS)
    tracked_drift.run_cases(model, model, cases, 2.5e-6, parameters(), 1.4e-6, 0.70, bench.REPLICA_OFFSET_V)
    bench.print_tracked(cases, failed)
    lines = capsys.readouterr().out.splitlines()
    clamped = [case for case in cases if not case.reasons and any(item["clamped"] for item in case.figures["loops"])]
    assert len(lines) == tracked_drift.failures(cases) + len(clamped) + len(failed) + 1
    assert lines[-1].startswith("# drift tracked: ")


def test_failing_cases_print_both_replica_offsets(capsys):
    case = tracked_drift.Case("tap 8", 4, 8, 30, 31, 7e9, (0.735, -40.0), (0.665, 125.0))
    case.reasons.append("crossover 7.50 MHz at the end point at -5.3 mV of replica offset")
    case.figures.update(worst_mv=1.0, trk_end=300.0, kvco_ratio=0.8, rounds_end=0, rounds_back=3, loops=[
        {"offset_mv": 5.3, "code": 41, "clamped": False, "crossover_mhz": 8.4, "margin_deg": 54.0},
        {"offset_mv": -5.3, "code": 37, "clamped": False, "crossover_mhz": 7.5, "margin_deg": 55.0}])
    passing = tracked_drift.Case("tap 24", 4, 24, 100, 31, 7e9, (0.735, -40.0), (0.665, 125.0))
    passing.figures.update(worst_mv=-2.0, trk_end=280.0, kvco_ratio=0.7, loops=[
        {"offset_mv": 5.3, "code": 255, "clamped": True, "crossover_mhz": 9.0, "margin_deg": 53.0},
        {"offset_mv": -5.3, "code": 255, "clamped": True, "crossover_mhz": 9.1, "margin_deg": 53.0}])
    bench.print_tracked([case, passing], [])
    lines = capsys.readouterr().out.splitlines()
    assert "+5.3 mV: code 30 -> 41, crossover 8.40 MHz" in lines[0]
    assert "-5.3 mV: code 30 -> 37, crossover 7.50 MHz" in lines[0]
    assert "passes with a clamped code" in lines[1] and "255 clamped" in lines[1]
    assert "1 of 2 cases pass, end-point crossover 9.00 to 9.10 MHz" in lines[2]


def tracking_row(tap, error, offset=5.3):
    return {"start": (0.735, -40.0), "end": (0.665, 125.0), "tap": tap, "offset_mv": offset, "trk": 300.0,
            "reached": True, "chord_cal": 1000, "chord_end": 900, "kvco_ratio": 0.9, "error_pct": error}


def test_tracking_figure_is_the_largest_error_in_either_order(capsys):
    rows = [tracking_row(8, -3.1), tracking_row(16, 1.2, -5.3), tracking_row(24, 2.4)]
    for order in (rows, rows[::-1]):
        assert bench.print_tracking(order) == pytest.approx(3.1)
    rows[0]["error_pct"] = -1.0
    for order in (rows, rows[::-1]):
        assert bench.print_tracking(order) == pytest.approx(2.4)
    assert "tap 24" in capsys.readouterr().out.splitlines()[-1]
    with pytest.raises(BenchError):
        bench.print_tracking([])


def test_pushing_per_step_of_a_power_law():
    conditions = bench.drift_conditions(CORNER)
    exponents = np.array([1.0, -0.2])
    pushes = {condition: (condition.vdd / 0.70) ** exponents for condition in conditions}
    assert bench.pushing_per_step(pushes) == pytest.approx(100 * (1.05 ** exponents - 1))
    assert bench.pushing_per_step(pushes)[::-1] == pytest.approx(100 * (1.05 ** exponents[::-1] - 1))
    del pushes[conditions[0]]
    with pytest.raises(BenchError):
        bench.pushing_per_step(pushes)
    with pytest.raises(BenchError):
        bench.pushing_per_step({condition: -np.ones(2) for condition in conditions})


# ----------------------------------------------------------------------------
# Staircase deck
# ----------------------------------------------------------------------------

def test_step_ends_wait_longer_for_larger_steps():
    tap_v = STEP_V
    steps = [(4, 0.30), (4, 0.30 + tap_v), (4, 0.30 + 9 * tap_v), (5, 0.30 + 9 * tap_v)]
    ends = blocks.step_ends(steps, 0.70)
    assert ends[0] == pytest.approx(blocks.WARM_NS)
    gaps = np.diff(ends) - blocks.WINDOW_NS
    assert gaps == pytest.approx([1.6, 2.3, 3.5])


def test_staircase_deck_steps_every_source():
    steps = [(4, 0.30), (5, 0.31), (12, 0.32)]
    text = blocks.staircase_deck(CORNER, steps, "x", blocks.step_ends(steps, 0.70))
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert "0.3 " in lines["Vctrl_src"] and lines["Vctrl_src"].rstrip(")").endswith("0.32")
    # band 4 = 0100, 5 = 0101, 12 = 1100
    assert lines["Vb0"].rstrip(")").split()[-1] == "0" and "0.7" in lines["Vb0"]
    assert lines["Vb3"].rstrip(")").split()[-1] == "0.7"
    assert lines["Vb2"].count("0.7") == 5
    assert "tran 2p " in text and text.count(".control") == 1
    assert "tran 1.5p " in blocks.staircase_deck(CORNER, steps, "x", blocks.step_ends(steps, 0.70), step_ps=1.5)


def test_pair_fit_ignores_alternating_periods():
    periods = np.tile([130e-12, 131e-12], 6)
    edges = np.concatenate(([0.0], np.cumsum(periods)))[:12]
    assert blocks.pair_fit_frequency(edges) == pytest.approx(1 / 130.5e-12, rel=2e-4)
    assert blocks.pair_fit_frequency(edges[:11]) == pytest.approx(1 / 130.5e-12, rel=2e-4)
    with pytest.raises(measure.MeasurementError):
        blocks.pair_fit_frequency(edges[:3])


def test_chord_forms_on_a_straight_and_a_bent_band():
    ring = calibrated_ring()
    result = {"band": 4, "tap": 16}
    fill_ladder(ring, 4, 16, lambda tap: 7.0e9 + 50e6 * tap)
    forms = bench.chord_forms(ring, result, 31)
    per_tap = 4096 * 50e6 / (31 * 250e6)
    assert forms["inner"] == pytest.approx(per_tap, rel=2e-3)
    assert forms["outer"] == pytest.approx(per_tap, rel=2e-3)
    # a cubic bend: the longer chord reads lower
    fill_ladder(ring, 4, 16, lambda tap: 7.0e9 + 50e6 * (tap - 16) - 0.1e6 * (tap - 16) ** 3)
    forms = bench.chord_forms(ring, result, 31)
    assert forms["outer"] < forms["inner"] < per_tap
    # tap 5 takes the chords s +- 2 and s +- 4
    fill_ladder(ring, 4, 5, lambda tap: 7.0e9 + 50e6 * (tap - 5) - 0.1e6 * (tap - 5) ** 3)
    forms = bench.chord_forms(ring, {"band": 4, "tap": 5}, 31)
    assert forms["outer"] < forms["inner"] < per_tap
    assert forms["inner"] == pytest.approx(4096 * (50e6 - 0.1e6 * 4) / (31 * 250e6), rel=2e-3)


def test_lock_cases_for_several_ratios():
    class Straight(bench.Ring):
        def local(self, centres):
            return {(band, tap): [7.75e9 + 50e6 * (item - 16) for item in (tap - 1, tap, tap + 1)]
                    for band, tap in centres}

    ring = Straight(CORNER, "/nonexistent")
    for tap in range(32):
        ring.frequencies[(4, tap)] = 7.75e9 + 50e6 * (tap - 16)
    for tap in (16, 11):
        fill_ladder(ring, 4, tap, lambda item: 7.75e9 + 50e6 * (item - 16))
    counts = {tap: bench.count(ring.frequencies[(4, tap)], 16384, 31) for tap in range(32)}
    good = {31: {"band": 4, "tap": 16, "count_a": counts[8], "count_c": counts[12], "count_d": counts[20],
                 "count_b": counts[24]},
            30: {"band": 4, "tap": 11, "count_a": counts[3], "count_c": counts[7], "count_d": counts[15],
                 "count_b": counts[19]}}
    found = bench.lock_cases(CORNER, ring, good)
    assert found[31]["vlock"] == pytest.approx(plant.tap_voltage(16, 0.70), abs=1e-6)

    # runs made ahead of time stand, and only the centre they lack is run
    asked = []
    ahead = {(4, 16): [7.75e9 + 50e6 * (item - 16) for item in (15, 16, 17)]}
    original = Straight.local
    Straight.local = lambda self, centres: asked.append(sorted(centres)) or original(self, centres)
    try:
        again = bench.lock_cases(CORNER, ring, good, ahead)
    finally:
        Straight.local = original
    assert asked == [[(4, 11)]]
    assert again[31]["vlock"] == found[31]["vlock"] and again[30]["kvco"] == found[30]["kvco"]
    assert found[30]["vlock"] == pytest.approx(plant.tap_voltage(11, 0.70), abs=1e-6)
    assert found[31]["kvco"] == pytest.approx(50e6 / STEP_V, rel=1e-6)
    assert abs(found[31]["slope_error_pct"]) < 0.5


# ----------------------------------------------------------------------------
# Stored trim codes
# ----------------------------------------------------------------------------

def test_codes_outside_the_stored_range_are_counted(tmp_path):
    path = tmp_path / "trim_codes.json"
    path.write_text('{"generated_by": "test", "tt_0p70V_25C": [23, 28]}')
    assert bench.codes_outside_stored("tt_0p70V_25C", [23, 25, 28], path) == 0
    assert bench.codes_outside_stored("tt_0p70V_25C", [22, 25, 29, 30], path) == 3


@pytest.mark.parametrize("text", ['{"generated_by": "test"}', '{"tt_0p70V_25C": [23]}', "not json"])
def test_missing_or_garbled_trim_codes_fail(tmp_path, text):
    path = tmp_path / "trim_codes.json"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.codes_outside_stored("tt_0p70V_25C", [25], path)


def test_stored_trim_codes_cover_every_locked_corner():
    for name in bench.CORNERS:
        assert bench.codes_outside_stored(name, [], bench.TRIM_CODES) == 0


def test_supply_noise_scales_to_the_ring_sensitivity(capsys):
    found = parameters()
    per_unit, doubling = bench.supply_noise(found, 1.2)
    # a uV/sqrt(Hz) through 1 GHz/V gives per_unit, so the doubling density gives sqrt(3) times 1.2 ps
    assert doubling * per_unit == pytest.approx(math.sqrt(3) * 1.2, rel=1e-6)
    assert 1 < per_unit < 100
    assert "doubles the jitter" in capsys.readouterr().out
