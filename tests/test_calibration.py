# ============================================================================
# test_calibration.py    Known answers of the calibration rule
# ============================================================================

import pytest

from model import calibration
from model.calibration import (CAUSES, CHORD_FLOOR, COMBINED_FLOOR, COUNT_MAX, STORE_HIGH, STORE_LOW, CalibrationError,
                               bracket, calibrate, code_rule, search_band, slope_pair, slope_taps, stored_tap)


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
    # a straight curve: the outer chord twice the inner, so D = 6 inner
    assert code_rule(960, 1920, 4, 5600) == 12
    assert code_rule(480, 960, 4, 5600) == 23
    assert code_rule(960, 1920, 4, 11200) == 23


def test_code_rule_takes_the_curvature_out():
    # an outer chord that bends away reads a lower slope than the inner one
    assert code_rule(960, 1600, 4, 5600) == 11
    # the chords swapped give another code
    assert code_rule(1920, 960, 4, 5600) == 5


def test_code_rule_scales_every_pair_alike():
    # 30 counts a tap in 4096 cycles: s +- 4 in 16384 and s +- 2 in 32768 read 960 over the inner chord,
    # s +- 1 in 114688 reads 1680, and all three give the code of the wide pair
    assert code_rule(960, 1920, 2, 5600) == code_rule(1680, 3360, 1, 5600) == code_rule(960, 1920, 4, 5600) == 12
    assert code_rule(960, 1920, 1, 5600) == 20


def test_code_rule_rounds_halves_up():
    # 67200 / 3840 = 17.5 on the wide pair and 117600 / 4800 = 24.5 on the narrow one
    assert code_rule(500, 160, 4, 5600) == 18
    assert code_rule(620, 160, 1, 5600) == 25


def test_code_rule_floor_on_the_combination():
    assert COMBINED_FLOOR == 1300
    assert code_rule(171, 68, 4, 5600) == 52
    with pytest.raises(CalibrationError) as error:
        code_rule(171, 69, 4, 5600)
    assert error.value.cause == "count floor"


@pytest.mark.parametrize("inner, outer, half", [(31, 2000, 4), (2000, 63, 4), (170, 64, 2), (-240, -480, 4),
                                                (0, 0, 4), (31, 0, 1), (250, 800, 1)])
def test_code_rule_floors(inner, outer, half):
    with pytest.raises(CalibrationError) as error:
        code_rule(inner, outer, half, 5600)
    assert error.value.cause == "count floor"


@pytest.mark.parametrize("inner, outer, k", [(171, 68, 28000), (20000, 100, 5600)])
def test_code_rule_range(inner, outer, k):
    with pytest.raises(CalibrationError) as error:
        code_rule(inner, outer, 4, k)
    assert error.value.cause == "code range"


@pytest.mark.parametrize("arguments", [(960.0, 1920, 4, 5600), (960, 1920, 0, 5600), (960, 1920, 3, 5600),
                                       (960, 1920, 8, 5600), (960, 1920, 4, 0), (True, 1920, 4, 5600),
                                       (960, 1920, 4, 5600, 3), (960, 1920, 4, 5600, -1)])
def test_code_rule_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        code_rule(*arguments)


def test_code_rule_scales_with_the_count_length():
    # the same slope counted twice and four times as long gives the same code
    assert code_rule(960, 1920, 4, 5600) == code_rule(1920, 3840, 4, 5600, 1) == code_rule(3840, 7680, 4, 5600, 2) == 12
    # the same counts at a longer length read a slope half as steep
    assert code_rule(960, 1920, 4, 5600, 1) == 23


@pytest.mark.parametrize("inner, outer, doublings, longer", [
    (171, 69, 0, 1),         # D = 1299 clears 1300 at twice the length
    (90, 70, 0, 1),          # D = 650
    (90, 71, 0, 2),          # D = 649 needs four times
    (50, 75, 0, 2),          # D = 325
    (50, 76, 0, None),       # D = 324 misses even at four times
    (171, 32, 0, 1),         # the outer floor of 64 at twice the length
    (171, 31, 0, 2),         # and at four times
    (171, 15, 0, None),      # and not even there
    (90, 70, 1, 2),          # from twice the length, D = 650 clears it at four times
    (90, 71, 1, None),       # and D = 649 does not
    (171, 69, 2, None),      # the longest count has no longer one
    (-40, -80, 0, None),     # negative chords are never lengthened
])
def test_longer_count(inner, outer, doublings, longer):
    assert calibration.longer_count(inner, outer, doublings) == longer


def test_calibrate_counts_a_flat_slope_again_at_the_longer_length():
    # The chord places tap 16, and the slope around it gives D = 48 x 16384 x 0.0009375 = 737 counts,
    # 1474 at twice the length.
    middle = [900 - 55 * band for band in range(16)]
    calls = []

    def count(band, tap, cycles):
        calls.append((band, tap, cycles))
        if cycles == 512:
            return middle[band] if tap == 16 else (480 if tap == 8 else 544)
        return int(cycles * (1 + 0.0009375 * (tap - 16)) + 0.5)

    result = calibrate(count, k=5600)
    slope = [call for call in calls if call[2] != 512]
    band = result["band"]
    assert slope == [(band, tap, 16384) for tap in (8, 12, 20, 24)] + [(band, tap, 32768) for tap in (8, 12, 20, 24)]
    assert (result["tap"], result["doublings"]) == (16, 1)
    assert result["code"] == code_rule(result["count_d"] - result["count_c"], result["count_b"] - result["count_a"],
                                       4, 5600, 1)


def test_ratio_field():
    assert [calibration.divider_ratio(field) for field in (8, 15)] == [24, 31]
    for field in (0, 7):
        with pytest.raises(CalibrationError) as error:
            calibration.divider_ratio(field)
        assert error.value.cause == "ratio"
    for field in (-1, 16, 8.0):
        with pytest.raises(ValueError):
            calibration.divider_ratio(field)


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
    assert (STORE_LOW, STORE_HIGH) == (8, 24)
    # 7.5 rounds up to tap 8, and 24.5 up to 25
    assert stored_tap(513, 545) == 8
    assert stored_tap(480, 512) == 24
    for c8 in (514, 479, 524, 470):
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


def test_slope_pair_is_the_widest_that_fits():
    assert [slope_pair(tap)[0] for tap in range(2, 30)] == [1] * 2 + [2] * 4 + [4] * 16 + [2] * 4 + [1] * 2
    assert slope_pair(8) == (4, 16384) and slope_pair(7) == (2, 32768) and slope_pair(3) == (1, 114688)
    for tap in (0, 1, 30, 31):
        with pytest.raises(ValueError):
            slope_pair(tap)


def test_slope_taps_stay_inside_the_string():
    assert slope_taps(16) == (8, 12, 20, 24)
    assert slope_taps(23) == (15, 19, 27, 31)
    assert slope_taps(6) == (2, 4, 8, 10)
    assert slope_taps(27) == (23, 25, 29, 31)
    assert slope_taps(2) == (0, 1, 3, 4)
    assert slope_taps(29) == (27, 28, 30, 31)


def test_counts_saturate_as_the_counter():
    assert COUNT_MAX == 524287
    assert calibration._count(COUNT_MAX + 5) == COUNT_MAX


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


def test_bracket_gives_the_other_band():
    counts = [900 - 55 * band for band in range(16)]
    counts[6], counts[7] = 520, 510
    assert bracket(table_plant(counts)) == (7, 6)
    counts[6], counts[7] = 514, 490
    assert bracket(table_plant(counts)) == (6, 7)
    counts[6], counts[7] = 517, 507
    assert bracket(table_plant(counts)) == (6, 7)
    # the slowest band still fast has no other band
    assert bracket(table_plant([600] * 16)) == (15, None)
    assert bracket(table_plant([400] * 16)) == (0, 1)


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
                      "count_a": 15860, "count_b": 16908, "count_c": 16122, "count_d": 16646, "doublings": 0}
    assert calls[-6:] == [(5, 8, 512), (5, 24, 512), (5, 8, 16384), (5, 12, 16384), (5, 20, 16384), (5, 24, 16384)]


def test_calibrate_at_the_top_stored_tap():
    # tap 24 has no room for s + 8, so the pair of s +- 2 and s +- 4 is counted
    calls = []
    result = calibrate(linear_plant(step=1.12, gain=0.0035, lock_tap=24, calls=calls), k=5600)
    assert (result["band"], result["tap"]) == (5, 24)
    assert calls[-4:] == [(5, tap, 32768) for tap in (20, 22, 26, 28)]
    assert (result["count_d"] - result["count_c"], result["count_b"] - result["count_a"]) == (458, 918)
    assert result["code"] == code_rule(458, 918, 2, 5600) == 24


def s_curve_plant(middle, chords, calls=None):
    """Counts at the middle tap and the chord taps from tables, and a straight slope around every tap."""
    def count(band, tap, cycles):
        if calls is not None:
            calls.append((band, tap, cycles))
        if cycles == 512 and tap == 16:
            return middle[band]
        if cycles == 512:
            return chords[band][0 if tap == 8 else 1]
        return int(cycles * (1 + 0.004 * (tap - 16)) + 0.5)
    return count


def test_calibrate_takes_the_other_band_where_the_nearer_stores_off_the_range():
    # band 6 is nearer at the middle tap, but its chord places tap 5; band 7 places tap 16
    middle = [900 - 55 * band for band in range(16)]
    middle[6], middle[7] = 520, 500
    chords = {6: (515, 531), 7: (480, 544)}
    calls = []
    result = calibrate(s_curve_plant(middle, chords, calls), k=5600)
    assert (result["band"], result["tap"]) == (7, 16)
    assert [call for call in calls if call[2] == 512 and call[1] != 16] == [(6, 8, 512), (6, 24, 512),
                                                                         (7, 8, 512), (7, 24, 512)]


@pytest.mark.parametrize("chords, cause", [
    ({6: (515, 531), 7: (520, 536)}, "tap range"),     # both bands off the range
    ({6: (515, 525), 7: (480, 544)}, "count floor"),   # the nearer band's chord too flat
    ({6: (515, 531), 7: (530, 540)}, "count floor"),   # the other band's chord too flat
])
def test_calibrate_fails_where_neither_band_stores_a_tap(chords, cause):
    middle = [900 - 55 * band for band in range(16)]
    middle[6], middle[7] = 520, 500
    calls = []
    with pytest.raises(CalibrationError) as error:
        calibrate(s_curve_plant(middle, chords, calls), k=5600)
    assert error.value.cause == cause
    # a flat chord on the nearer band fails without counting the other
    if chords[6] == (515, 525):
        assert (7, 8, 512) not in calls


def test_calibrate_below_the_stored_range_fails():
    # the target at tap 2 of band 5, and band 6 beyond the top of the string
    with pytest.raises(CalibrationError) as error:
        calibrate(linear_plant(step=1.12, gain=0.0035, lock_tap=2), k=5600)
    assert error.value.cause == "tap range"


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
    assert CAUSES == {"count floor": 1, "code range": 2, "tap range": 3, "time-out": 4, "aborted": 5, "replica": 6,
                      "ratio": 7}
    with pytest.raises(ValueError):
        CalibrationError("overflow")
