# ============================================================================
# test_plant.py    Known answers of the ring and divider plant
# ============================================================================

import json
import math

import numpy as np
import pytest

from model.plant import (BUFFER_SETTLE_S, REFERENCE_HZ, TableError, TuningTable, bias_fraction, buffer_voltage,
                         expected_count, tap_voltage)

TAPS = [0, 4, 8, 12, 16, 20, 24, 28, 31]
KVCO = 4.4e9


def linear_rows(vdd=0.70, centre_hz=7.75e9, step=1.07, kvco=KVCO):
    """Band 4 runs at centre_hz at tap 16; every band is a straight line of slope kvco."""
    middle = tap_voltage(16, vdd)
    return {str(band): [centre_hz * step ** (4 - band) + kvco * (tap_voltage(tap, vdd) - middle) for tap in TAPS]
            for band in range(16)}


def linear_table(vdd=0.70, **options):
    return TuningTable("tt_0p70V_25C", vdd, TAPS, linear_rows(vdd, **options), 2.5e-6, "test")


def table_file(tmp_path, **changes):
    data = {"generated_by": "test", "corner": "tt_0p70V_25C", "vdd": 0.70, "taps": TAPS,
            "frequency_hz": linear_rows(), "bias_tau_s": 2.5e-6}
    data.update(changes)
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(data))
    return path


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def test_tap_voltage_spans_the_window():
    assert tap_voltage(0, 0.70) == pytest.approx(0.15)
    assert tap_voltage(31, 0.70) == pytest.approx(0.55)
    assert tap_voltage(16, 0.665) == pytest.approx(0.665 * (0.15 / 0.70 + 0.40 / 0.70 * 16 / 31))
    assert tap_voltage(8, 0.735) < tap_voltage(24, 0.735)


@pytest.mark.parametrize("tap", [-1, 32, 2.5, True])
def test_tap_voltage_rejects_a_tap_off_the_string(tap):
    with pytest.raises(ValueError):
        tap_voltage(tap, 0.70)


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

def test_interpolation_of_a_straight_line_is_exact():
    table = linear_table()
    for vctrl in (0.16, 0.31, 0.4444, 0.54):
        expected = 7.75e9 + KVCO * (vctrl - tap_voltage(16, 0.70))
        assert table.frequency(4, vctrl) == pytest.approx(expected, rel=1e-9)
        assert table.slope(4, vctrl) == pytest.approx(KVCO, rel=1e-6)
    assert table.frequency(3, 0.35) / table.frequency(4, 0.35) == pytest.approx(1.07, rel=0.01)


def test_interpolation_is_monotone_between_measured_taps():
    rows = linear_rows()
    rows["7"] = [5.0e9, 5.0e9, 5.0e9, 5.0e9, 6.0e9, 6.0e9, 6.0e9, 6.0e9, 6.0e9]
    table = TuningTable("tt_0p70V_25C", 0.70, TAPS, rows, 2.5e-6)
    grid = np.linspace(0.15, 0.55, 401)
    values = np.array([table.frequency(7, v) for v in grid])
    assert np.all(np.diff(values) >= -1e-3)
    assert values.min() >= 5.0e9 - 1e-3 and values.max() <= 6.0e9 + 1e-3


def test_end_slope_is_continued_beyond_the_measured_taps():
    table = linear_table()
    edge = tap_voltage(31, 0.70)
    assert table.frequency(4, edge + 0.05) == pytest.approx(table.frequency(4, edge) + 0.05 * KVCO, rel=1e-6)
    assert table.slope(4, 0.10) == pytest.approx(KVCO, rel=1e-6)
    assert table.frequency(15, -5.0) == 0.0


def test_lock_voltage_and_scaling():
    table = linear_table()
    assert table.lock_voltage(4, 7.75e9) == pytest.approx(tap_voltage(16, 0.70), abs=1e-9)
    assert table.lock_voltage(4, 7.75e9 + KVCO * 0.1) == pytest.approx(tap_voltage(16, 0.70) + 0.1, abs=1e-9)
    assert table.lock_voltage(4, 20e9) is None
    faster = table.scaled(1.25)
    assert faster.frequency(9, 0.3) == pytest.approx(1.25 * table.frequency(9, 0.3))


def test_json_round_trip(tmp_path):
    table = TuningTable.from_json(table_file(tmp_path))
    path = tmp_path / "copy.json"
    table.to_json(path)
    again = TuningTable.from_json(path)
    assert again.taps == table.taps and again.vdd == table.vdd and again.bias_tau_s == table.bias_tau_s
    assert json.loads(path.read_text())["generated_by"] == "test"
    for band in range(16):
        assert np.array_equal(again.frequency_hz[band], table.frequency_hz[band])


def garbled_rows():
    short = linear_rows()
    short["3"] = short["3"][:-1]
    bad_value = linear_rows()
    bad_value["9"][2] = "fast"
    negative = linear_rows()
    negative["0"][0] = -1.0
    missing_band = linear_rows()
    del missing_band["15"]
    return [short, bad_value, negative, missing_band]


@pytest.mark.parametrize("changes", [{"frequency_hz": rows} for rows in garbled_rows()] + [
    {"taps": [0, 8, 8, 12, 16, 20, 24, 28, 31]},
    {"taps": [0, 4, 8, 12, 16, 20, 24, 28, 32]},
    {"taps": "0 4 8"},
    {"vdd": float("nan")},
    {"bias_tau_s": 0},
    {"corner": ""},
])
def test_garbled_table_raises(tmp_path, changes):
    with pytest.raises(TableError):
        TuningTable.from_json(table_file(tmp_path, **changes))


def test_table_without_a_key_or_file_raises(tmp_path):
    path = table_file(tmp_path)
    data = json.loads(path.read_text())
    del data["bias_tau_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(TableError):
        TuningTable.from_json(path)
    path.write_text("{\"corner\": ")
    with pytest.raises(TableError):
        TuningTable.from_json(path)
    with pytest.raises(TableError):
        TuningTable.from_json(tmp_path / "none.json")


def test_a_band_off_the_table_raises():
    with pytest.raises(ValueError):
        linear_table().frequency(16, 0.3)


# ----------------------------------------------------------------------------
# Counts and settling
# ----------------------------------------------------------------------------

def test_expected_count_known_answers():
    table = linear_table()
    assert expected_count(table, 4, 16, 512, 31) == 512
    assert expected_count(table, 4, 16, 4096, 31) == 4096
    assert expected_count(table, 4, 16, 512, 24) == round(512 * 31 / 24)
    slower = expected_count(table, 5, 16, 512, 31)
    assert slower == math.floor(512 / 1.07 + 0.5) == 479
    assert expected_count(table, 4, 24, 512, 31) > 512 > expected_count(table, 4, 8, 512, 31)
    assert REFERENCE_HZ == 250e6


@pytest.mark.parametrize("arguments", [(4, 16, 0, 31), (4, 16, 512, 0), (4, 16, 512.0, 31), (4, 40, 512, 31)])
def test_expected_count_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        expected_count(linear_table(), *arguments)


def test_bias_settles_with_its_time_constant():
    table = linear_table()
    assert bias_fraction(table, 0) == 0.0
    assert bias_fraction(table, 2.5e-6) == pytest.approx(1 - math.exp(-1))
    assert bias_fraction(table, 8192 / REFERENCE_HZ) > 1 - 1e-5
    slow = TuningTable("ss_0p665V_125C", 0.665, TAPS, linear_rows(0.665), 3.3e-6)
    assert bias_fraction(slow, 2.5e-6) < bias_fraction(table, 2.5e-6)


def test_tap_buffer_settles_to_ten_millivolts_in_its_time():
    assert buffer_voltage(0.55, 0.15, 0) == 0.55
    assert buffer_voltage(0.55, 0.15, BUFFER_SETTLE_S) == pytest.approx(0.16, abs=1e-9)
    assert buffer_voltage(0.15, 0.55, BUFFER_SETTLE_S) == pytest.approx(0.54, abs=1e-9)
    assert buffer_voltage(0.15, 0.55, 1e-6) == pytest.approx(0.55, abs=1e-4)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

from model.plant import (DriftTable, DriftedRing, TRK_NOMINAL, bias_ratio, bias_share,  # noqa: E402
                         comparator_threshold)

DRIFT_VOLTAGES = [0.15, 0.35, 0.55]
SQUARE = {(0.665, -40.0): 0.95, (0.735, -40.0): 1.08, (0.665, 125.0): 0.93, (0.735, 125.0): 1.04}


def drift_table(bias_points=(0.6, 1.0, 1.4), frequency_points=(0.765, 1.0, 1.15), vdd=0.70, temp=25.0):
    conditions = [{"vdd": vdd_, "temp": temp_, "ratio": [ratio] * 3} for (vdd_, temp_), ratio in SQUARE.items()]
    return DriftTable("tt_0p70V_25C", vdd, temp, DRIFT_VOLTAGES, conditions, bias_points, frequency_points)


def test_pushing_is_one_at_the_corner_and_the_stored_ratio_at_a_square_corner():
    drift = drift_table()
    centre = drift_table(vdd=0.735, temp=-40.0)
    assert centre.pushing(0.35, 0.735, -40.0) == pytest.approx(1.0)
    assert centre.pushing(0.35, 0.665, 125.0) == pytest.approx(0.93 / 1.08)
    # from the middle of the square, a corner is its ratio over the geometric mean of all four
    middle = drift_table(temp=42.5)
    mean = math.exp(sum(map(math.log, SQUARE.values())) / 4)
    assert middle.pushing(0.35, 0.665, -40.0) == pytest.approx(0.95 / mean)
    assert drift.pushing(0.35, 0.70, 25.0) == pytest.approx(1.0)
    # a faster ring at the higher supply, in both orders
    assert drift.pushing(0.35, 0.735, 25.0) > 1 > drift.pushing(0.35, 0.665, 25.0)


def test_bias_response_through_the_stored_points():
    drift = drift_table()
    assert drift.bias_response(1.4) == pytest.approx(1.15)
    assert drift.bias_response(0.6) == pytest.approx(0.765)
    assert drift.bias_response(1.0) == pytest.approx(1.0)
    # straight on log scales beyond the last point
    slope = math.log(1.15) / math.log(1.4)
    assert drift.bias_response(1.7) == pytest.approx(1.15 * (1.7 / 1.4) ** slope)


def test_dac_law():
    assert bias_ratio(TRK_NOMINAL) == pytest.approx(1.0)
    assert bias_ratio(0) == pytest.approx(0.5)
    assert bias_ratio(1023) == pytest.approx(1215 / 384)
    with pytest.raises(ValueError):
        bias_ratio(1024)


def test_drifted_ring_locks_lower_on_a_faster_ring():
    table = linear_table()
    ring = DriftedRing(table, drift_table())
    target = table.frequency(4, tap_voltage(16, 0.70))
    home = ring.lock_voltage(4, target, 0.70, 25.0, TRK_NOMINAL)
    assert home == pytest.approx(tap_voltage(16, 0.70), abs=1e-5)
    faster = ring.lock_voltage(4, target, 0.70, 25.0, 220)
    slower = ring.lock_voltage(4, target, 0.70, 25.0, 170)
    assert faster < home < slower
    assert ring.frequency(4, faster, 0.70, 25.0, 220) == pytest.approx(target, rel=1e-6)
    # from the last lock voltage, as the bench's plant asks, the same answer
    assert ring.lock_voltage(4, target, 0.70, 25.0, 220, start=home) == pytest.approx(faster, abs=1e-6)
    assert ring.lock_voltage(4, 1.5 * target, 0.70, 25.0, TRK_NOMINAL, start=home) is None
    # beyond the window's reach
    assert ring.lock_voltage(4, 1.5 * target, 0.70, 25.0, TRK_NOMINAL) is None


def test_comparator_and_lowpass():
    assert comparator_threshold(16, 0.70) == pytest.approx(tap_voltage(16, 0.70))
    assert comparator_threshold(16, 0.70, offset_v=1e-3) == pytest.approx(tap_voltage(16, 0.70) + 1e-3)
    assert comparator_threshold(16, 0.735) > comparator_threshold(16, 0.665)
    table = linear_table()
    assert bias_share(table, 2.5e-6) == pytest.approx(1 - math.exp(-1))
    # 625 steps of 4 ns make one time constant
    remaining = (1 - bias_share(table, 4e-9)) ** 625
    assert remaining == pytest.approx(math.exp(-1))
    with pytest.raises(ValueError):
        bias_share(table, -1e-9)


@pytest.mark.parametrize("change", [
    {"bias_points": (1.0, 0.6, 1.4)},
    {"frequency_points": (0.765, 1.0)},
    {"frequency_points": (0.765, 1.0, float("nan"))},
])
def test_garbled_drift_tables_fail(change):
    with pytest.raises(TableError):
        drift_table(**change)


def test_missing_square_corner_fails():
    conditions = [{"vdd": vdd, "temp": temp, "ratio": [ratio] * 3} for (vdd, temp), ratio in SQUARE.items()][:3]
    with pytest.raises(TableError):
        DriftTable("tt_0p70V_25C", 0.70, 25.0, DRIFT_VOLTAGES, conditions, (0.6, 1.0, 1.4), (0.765, 1.0, 1.15))


def test_stored_drift_tables_load(tmp_path):
    from benches.logic import CASES, CORNERS
    for corner in CORNERS:
        drift = DriftTable.from_json(CASES / f"pushing_{corner}.json", CASES / "tracking_dac.json")
        assert drift.corner == corner
    (tmp_path / "pushing.json").write_text("{}")
    with pytest.raises(TableError):
        DriftTable.from_json(tmp_path / "pushing.json", CASES / "tracking_dac.json")
