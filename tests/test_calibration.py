# ============================================================================
# test_calibration.py    Known answers of the calibration rule
# ============================================================================

import pytest

from model.calibration import (CAUSES, CHORD_FLOOR, CalibrationError, calibrate, code_rule, search_band,
                               slope_taps, stored_tap)


def linear_plant(centre_band=5, step=1.07, gain=0.004, lock_tap=16, calls=None):
    """Counts of a ring whose centre band runs exactly on target at lock_tap."""
    def count(band, tap, cycles):
        if calls is not None:
            calls.append((band, tap, cycles))
        relative = step ** (centre_band - band) * (1 + gain * (tap - lock_tap))
        return int(cycles * relative + 0.5)
    return count


def table_plant(middle_counts, calls=None):
    """Counts at the middle tap from a list, one a band."""
    def count(band, tap, cycles):
        if calls is not None:
            calls.append((band, tap, cycles))
        return middle_counts[band]
    return count


# ----------------------------------------------------------------------------
# Code rule
# ----------------------------------------------------------------------------

def test_code_rule_known_answers():
    # a straight curve: dn8 twice dn4, so D = 6 dn4
    assert code_rule(240, 480, 8, 16, 5600) == 12
    assert code_rule(120, 240, 8, 16, 5600) == 23
    assert code_rule(240, 480, 8, 16, 11200) == 23


def test_code_rule_takes_the_curvature_out():
    # an outer chord that bends away reads a lower slope than the inner one
    assert code_rule(240, 400, 8, 16, 5600) == 11
    # the chords swapped give another code
    assert code_rule(480, 240, 8, 16, 5600) == 5


def test_code_rule_with_a_clamped_outer_chord():
    # stored tap 2 counts taps 0, 0, 6 and 10; tap 6 counts 0, 2, 10 and 14
    assert code_rule(180, 0, 6, 10, 5600) == code_rule(240, 480, 8, 16, 5600) == 12
    assert code_rule(240, 0, 8, 14, 5600) == 12
    assert code_rule(180, 0, 8, 14, 5600) == 16


def test_code_rule_rounds_halves_up():
    # D = 192 at both floors gives 87.5
    assert code_rule(32, 64, 8, 16, 5600) == 88


@pytest.mark.parametrize("dn4, dn8, span4, span8", [(31, 64, 8, 16), (200, 63, 8, 16), (32, 65, 8, 16),
                                                    (-240, -480, 8, 16), (0, 0, 8, 16), (31, 0, 6, 10)])
def test_code_rule_floors(dn4, dn8, span4, span8):
    with pytest.raises(CalibrationError) as error:
        code_rule(dn4, dn8, span4, span8, 5600)
    assert error.value.cause == "count floor"


@pytest.mark.parametrize("dn4, dn8, k", [(32, 64, 20000), (20000, 100, 5600)])
def test_code_rule_range(dn4, dn8, k):
    with pytest.raises(CalibrationError) as error:
        code_rule(dn4, dn8, 8, 16, k)
    assert error.value.cause == "code range"


@pytest.mark.parametrize("arguments", [(240.0, 480, 8, 16, 5600), (240, 480, 0, 16, 5600), (240, 480, 9, 16, 5600),
                                       (240, 480, 6, 16, 5600), (240, 480, 8, 6, 5600), (240, 480, 8, 16, 0),
                                       (True, 480, 8, 16, 5600)])
def test_code_rule_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        code_rule(*arguments)


# ----------------------------------------------------------------------------
# Stored tap and slope taps
# ----------------------------------------------------------------------------

def test_stored_tap_known_answers():
    assert stored_tap(480, 544) == 16
    assert stored_tap(512, 544) == 8
    assert stored_tap(500, 540) == 13
    assert stored_tap(513, 545) == 8
    assert stored_tap(511, 543) == 9


def test_stored_tap_range_ends():
    assert stored_tap(524, 556) == 2
    assert stored_tap(470, 502) == 29
    for c8 in (526, 468):
        with pytest.raises(CalibrationError) as error:
            stored_tap(c8, c8 + 32)
        assert error.value.cause == "tap range"


def test_stored_tap_floor_and_reversed_chord():
    assert CHORD_FLOOR == 16
    assert stored_tap(504, 504 + CHORD_FLOOR) == 16
    for c8, c24 in ((504, 504 + CHORD_FLOOR - 1), (544, 480)):
        with pytest.raises(CalibrationError) as error:
            stored_tap(c8, c24)
        assert error.value.cause == "count floor"


def test_stored_tap_rejects_a_float():
    with pytest.raises(ValueError):
        stored_tap(480.0, 544)


def test_slope_taps_clamp_at_the_string_ends():
    assert slope_taps(16) == (8, 12, 20, 24)
    assert slope_taps(2) == (0, 0, 6, 10)
    assert slope_taps(6) == (0, 2, 10, 14)
    assert slope_taps(29) == (21, 25, 31, 31)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def test_search_tries_from_the_msb_and_goes_up_when_fast():
    calls = []
    assert search_band(linear_plant(centre_band=5, calls=calls)) == 5
    assert [band for band, _, _ in calls] == [8, 4, 6, 5, 4]
    assert all(tap == 16 and cycles == 512 for _, tap, cycles in calls)


def test_search_keeps_the_nearer_bracketing_band():
    # Band 6 reads 520 (8 fast) and band 7 reads 510 (2 slow): band 7 is nearer
    counts = [900 - 55 * band for band in range(16)]
    counts[6], counts[7] = 520, 510
    assert search_band(table_plant(counts)) == 7
    counts[6], counts[7] = 514, 490
    assert search_band(table_plant(counts)) == 6


def test_search_tie_keeps_the_lower_code():
    counts = [900 - 55 * band for band in range(16)]
    counts[6], counts[7] = 517, 507
    assert search_band(table_plant(counts)) == 6


def test_search_at_the_end_bands():
    assert search_band(table_plant([600] * 16)) == 15
    calls = []
    assert search_band(table_plant([400] * 16, calls)) == 0
    assert [band for band, _, _ in calls] == [8, 4, 2, 1, 0]


# ----------------------------------------------------------------------------
# Whole calibration
# ----------------------------------------------------------------------------

def test_calibrate_known_answer():
    calls = []
    result = calibrate(linear_plant(calls=calls), k=5600)
    assert result == {"band": 5, "tap": 16, "code": 21,
                      "count_a": 3965, "count_b": 4227, "count_c": 4030, "count_d": 4162}
    assert calls[-6:] == [(5, 8, 512), (5, 24, 512), (5, 8, 4096), (5, 12, 4096), (5, 20, 4096), (5, 24, 4096)]


def test_calibrate_with_a_clamped_span():
    # The target sits at tap 2 of band 5, so both lower slope taps are clamped to 0
    calls = []
    result = calibrate(linear_plant(step=1.12, gain=0.0035, lock_tap=2, calls=calls), k=5600)
    assert (result["band"], result["tap"]) == (5, 2)
    assert calls[-4:] == [(5, 0, 4096), (5, 0, 4096), (5, 6, 4096), (5, 10, 4096)]
    assert result["count_d"] - result["count_c"] == 86
    assert result["code"] == code_rule(86, 144, 6, 10, 5600) == 24


@pytest.mark.parametrize("plant, cause", [
    (lambda band, tap, cycles: cycles, "count floor"),                        # flat curve
    (lambda band, tap, cycles: 0, "count floor"),                             # frozen ring
    (lambda band, tap, cycles: int(cycles * (1.2 - 0.004 * tap)), "count floor"),  # reversed
    (lambda band, tap, cycles: int(cycles * (1.5 + 0.004 * tap)), "tap range"),    # beyond the string
])
def test_calibrate_errors(plant, cause):
    with pytest.raises(CalibrationError) as error:
        calibrate(plant)
    assert error.value.cause == cause


def test_calibrate_high_kvco_leaves_the_code_range():
    # Steep only between the slope taps, so that the chord still places tap 16
    relative = {8: 0.9, 12: 0.1, 16: 1.0, 20: 3.0, 24: 1.1}
    steep = lambda band, tap, cycles: int(cycles * relative[tap] + 0.5) if band == 0 else 0
    with pytest.raises(CalibrationError) as error:
        calibrate(steep, k=5600)
    assert error.value.cause == "code range"


def test_calibrate_takes_k_by_name_only():
    with pytest.raises(TypeError):
        calibrate(linear_plant(), 4, 5600)


def test_calibrate_passes_a_time_out_on():
    def frozen(band, tap, cycles):
        raise CalibrationError("time-out", "no handshake")
    with pytest.raises(CalibrationError) as error:
        calibrate(frozen)
    assert error.value.cause == "time-out"


@pytest.mark.parametrize("value", [512.0, -1, None, "512"])
def test_calibrate_rejects_a_garbled_count(value):
    with pytest.raises(ValueError):
        calibrate(lambda band, tap, cycles: value)


def test_error_causes_match_the_status_field():
    assert CAUSES == {"count floor": 1, "code range": 2, "tap range": 3, "time-out": 4, "aborted": 5}
    with pytest.raises(ValueError):
        CalibrationError("overflow")
