# ============================================================================
# test_osc.py    Band overlap, tap placement and slope arithmetic
# ============================================================================

import numpy as np
import pytest

from benches import osc
from benches.osc import BandError

TAPS = np.array([0.0, 8.0, 16.0, 24.0, 31.0])


def linear(low, high):
    """A band rising linearly from low at tap 0 to high at tap 31."""
    return TAPS, low + (high - low) * TAPS / 31


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def test_tap_voltage_spans_the_window():
    assert osc.tap_voltage(0, 0.7) == pytest.approx(0.15)
    assert osc.tap_voltage(31, 0.7) == pytest.approx(0.55)
    assert osc.tap_voltage(31, 0.665) == pytest.approx(0.515)


# ----------------------------------------------------------------------------
# Overlap
# ----------------------------------------------------------------------------

def test_overlap_known_answer():
    # 10.0..11.0 and 9.5..10.3: overlap 0.3 over the narrower span 0.8
    assert osc.overlaps_pct([linear(10.0, 11.0), linear(9.5, 10.3)]) == pytest.approx([37.5])


def test_overlap_of_a_gap_is_negative():
    assert osc.overlaps_pct([linear(10.0, 11.0), linear(9.0, 9.8)]) == pytest.approx([-25.0])


def test_overlap_worst_in_either_order():
    worst_last = [linear(10.0, 11.0), linear(9.5, 10.3), linear(9.2, 9.6)]
    assert osc.overlaps_pct(worst_last) == pytest.approx([37.5, 25.0])
    worst_first = [linear(10.0, 11.0), linear(9.9, 10.1), linear(9.5, 10.05)]
    assert osc.overlaps_pct(worst_first) == pytest.approx([50.0, 75.0])


def test_overlap_needs_two_bands_and_sane_curves():
    with pytest.raises(BandError):
        osc.overlaps_pct([linear(10.0, 11.0)])
    with pytest.raises(BandError):
        osc.overlaps_pct([linear(10.0, 11.0), (TAPS, np.array([9.0, 9.2, np.nan, 9.6, 9.8]))])
    with pytest.raises(BandError):
        osc.overlaps_pct([linear(10.0, 11.0), linear(9.8, 9.0)])
    with pytest.raises(BandError):
        osc.overlaps_pct([linear(10.0, 11.0), (TAPS[:3], np.array([9.0, 9.2, 9.4, 9.6]))])


# ----------------------------------------------------------------------------
# Tap of a target and the nearest band
# ----------------------------------------------------------------------------

def test_tap_of_inside_and_beyond():
    band = linear(7.0, 8.55)
    assert osc.tap_of(band, 7.775) == pytest.approx(15.5)
    assert osc.tap_of(band, 7.0) == pytest.approx(0.0)
    assert osc.tap_of(band, 6.9) == pytest.approx(-2.0)
    assert osc.tap_of(band, 8.65) == pytest.approx(33.0)


def test_nearest_band_picks_the_middle_in_either_order():
    fast, slow = linear(7.5, 8.5), linear(7.0, 8.0)
    # 7.8 GHz: tap 9.3 in the fast band, tap 24.8 in the slow one
    assert osc.nearest_band([fast, slow], 7.8) == (0, pytest.approx(9.3))
    assert osc.nearest_band([slow, fast], 7.8) == (1, pytest.approx(9.3))
    # 7.6 GHz: tap 3.1 in the fast band, tap 18.6 in the slow one
    assert osc.nearest_band([fast, slow], 7.6)[0] == 1


def test_target_taps_least_and_greatest():
    bands = [linear(7.5, 8.5), linear(7.0, 8.0)]
    placed, least, greatest = osc.target_taps(bands, targets=(7.25, 8.25))
    assert placed == [(1, pytest.approx(7.75)), (0, pytest.approx(23.25))]
    assert (least, greatest) == (pytest.approx(7.75), pytest.approx(23.25))
    with pytest.raises(BandError):
        osc.target_taps(bands, targets=())


# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------

def test_local_slope_known_answer():
    # 0.4 V window, 1 GHz span, so 2.5 GHz/V; a factor of 2 or a sign error fails
    assert osc.local_slope(linear(7.0, 8.0), 7.5, 0.7) == pytest.approx(2.5)
    curved = (TAPS, np.array([7.0, 7.1, 7.3, 7.6, 8.0]))
    step = osc.tap_voltage(31, 0.7) - osc.tap_voltage(24, 0.7)
    assert osc.local_slope(curved, 7.8, 0.7) == pytest.approx(0.4 / step)
    assert osc.local_slope(curved, 7.05, 0.7) < osc.local_slope(curved, 7.8, 0.7)


# ----------------------------------------------------------------------------
# Band steps
# ----------------------------------------------------------------------------

def test_steps_known_answer_and_larger_end():
    # 10/9.5 = 5.26% at tap 0, 11/10.5 = 4.76% at tap 31
    assert osc.steps_pct([linear(10.0, 11.0), linear(9.5, 10.5)]) == pytest.approx([100 / 19])
    # the other way round the top end is the larger
    assert osc.steps_pct([linear(10.0, 11.2), linear(9.6, 10.5)]) == pytest.approx([100 * (11.2 / 10.5 - 1)])


def test_steps_in_either_order_of_size():
    assert osc.steps_pct([linear(10, 11), linear(9.5, 10.5), linear(8.5, 9.5)]) == pytest.approx(
        [100 / 19, 100 * (9.5 / 8.5 - 1)])
    assert osc.steps_pct([linear(10, 11), linear(9.0, 10.0), linear(8.7, 9.7)]) == pytest.approx(
        [100 / 9, 100 * (9.0 / 8.7 - 1)])


def test_steps_refuse_bad_input():
    with pytest.raises(BandError):
        osc.steps_pct([linear(10, 11)])
    with pytest.raises(BandError):
        osc.steps_pct([linear(10, 11), (TAPS[:4], np.array([9.0, 9.3, 9.6, 9.9]))])


# ----------------------------------------------------------------------------
# Ring bias settling
# ----------------------------------------------------------------------------

def test_bias_band_known_answer():
    # 1% lower vbn slows the ring by 2%, so 0.25% of frequency is 0.125% of vbn
    assert osc.bias_band(0.3, 7.0e9, 7.0e9 * 0.98) == pytest.approx(0.3 * 0.00125)


def test_bias_band_narrows_with_a_stronger_bias_gain():
    weak = osc.bias_band(0.3, 7.0e9, 7.0e9 * 0.99)
    strong = osc.bias_band(0.3, 7.0e9, 7.0e9 * 0.96)
    assert weak == pytest.approx(4 * strong)


@pytest.mark.parametrize("frequency, frequency_low", [(7.0e9, 7.0e9), (7.0e9, 7.1e9), (7.0e9, np.nan), (0, -1)])
def test_bias_band_refuses_a_ring_that_does_not_slow(frequency, frequency_low):
    with pytest.raises(BandError):
        osc.bias_band(0.3, frequency, frequency_low)


def test_bias_band_refuses_a_bad_bias():
    with pytest.raises(BandError):
        osc.bias_band(0.0, 7.0e9, 6.9e9)


def rising(tau=3.3e-6, stop=80e-6, final=0.3):
    time = np.linspace(0, stop, 8001)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time_of_an_exponential():
    time, vbn = rising()
    band = 0.3 * 1e-3
    # |v - final| = final exp(-t/tau) falls to the band at tau ln(1000)
    assert osc.settle_time(time, vbn, band)[0] == pytest.approx(3.3e-6 * np.log(1000), abs=2e-8)
    assert osc.settle_time(time, vbn, band)[1] == pytest.approx(0.3, rel=1e-6)


def test_settle_time_sees_a_late_excursion_on_either_side():
    time, vbn = rising()
    for sign in (1, -1):
        bumped = vbn + sign * np.where((time > 40e-6) & (time < 41e-6), 1e-3, 0.0)
        assert osc.settle_time(time, bumped, 0.3e-3)[0] == pytest.approx(41e-6, abs=2e-8)


def test_settle_time_refuses_a_run_still_moving_or_garbled():
    time, vbn = rising(tau=30e-6)
    with pytest.raises(BandError):
        osc.settle_time(time, vbn, 0.3e-3)
    time, vbn = rising()
    garbled = vbn.copy()
    garbled[100] = np.nan
    with pytest.raises(BandError):
        osc.settle_time(time, garbled, 0.3e-3)
    with pytest.raises(BandError):
        osc.settle_time(time[::-1], vbn, 0.3e-3)
    with pytest.raises(BandError):
        osc.settle_time(time, vbn, 0.0)


def test_pushing_is_the_change_from_the_low_to_the_high_supply():
    assert osc.pushing_pct([7.0e9, 6.0e9], [7.35e9, 5.7e9]) == pytest.approx([5.0, -5.0])
    assert osc.pushing_pct([7.35e9], [7.0e9]) == pytest.approx([-100 * 0.35 / 7.35])
    with pytest.raises(osc.BandError):
        osc.pushing_pct([7.0e9, 6.0e9], [7.1e9])
    with pytest.raises(osc.BandError):
        osc.pushing_pct([7.0e9], [0.0])


# ----------------------------------------------------------------------------
# Tracking DAC and drift
# ----------------------------------------------------------------------------

def test_tracking_current_follows_the_drawn_fins():
    assert osc.tracking_current(192) == pytest.approx(1.0)
    assert osc.tracking_current(0) == pytest.approx(0.5)
    assert osc.tracking_current(1023) == pytest.approx(1215 / 384)
    for wrong in (-1, 1024, 3.0, True, None):
        with pytest.raises(BandError):
            osc.tracking_current(wrong)


def test_tracking_range_up_and_down_from_nominal():
    up, down = osc.tracking_range_pct(8.0e9, 10.0e9, 6.0e9)
    assert up == pytest.approx(25.0) and down == pytest.approx(25.0)
    up, down = osc.tracking_range_pct(8.0e9, 8.8e9, 7.6e9)
    assert up == pytest.approx(10.0) and down == pytest.approx(5.0)
    with pytest.raises(BandError):
        osc.tracking_range_pct(8.0e9, 7.6e9, 8.8e9)
    with pytest.raises(BandError):
        osc.tracking_range_pct(8.0e9, float("nan"), 7.0e9)


def test_drift_takes_the_extremes_in_any_order():
    for square in ([8.0e9, 10.0e9, 9.0e9, 8.5e9], [10.0e9, 9.0e9, 8.5e9, 8.0e9]):
        up, down = osc.drift_pct(square)
        assert up == pytest.approx(25.0) and down == pytest.approx(20.0)
    with pytest.raises(BandError):
        osc.drift_pct([8.0e9])
    with pytest.raises(BandError):
        osc.drift_pct([8.0e9, 0.0])


def test_spare_is_range_over_need():
    assert osc.spare(24.0, 20.0) == pytest.approx(0.2)
    assert osc.spare(10.0, 20.0) == pytest.approx(-0.5)
    with pytest.raises(BandError):
        osc.spare(10.0, 0.0)


def test_largest_step_in_either_order_and_a_falling_step_fails():
    small, large = (8.0e9, 8.02e9), (6.0e9, 6.03e9)
    assert osc.largest_step_pct([small, large]) == pytest.approx(0.5)
    assert osc.largest_step_pct([large, small]) == pytest.approx(0.5)
    with pytest.raises(BandError):
        osc.largest_step_pct([small, (6.03e9, 6.0e9)])
    with pytest.raises(BandError):
        osc.largest_step_pct([])


def test_held_code_interpolates_and_extrapolates_within_the_codes():
    assert osc.held_code([64, 255], [8.0e9, 10.0e9], 9.0e9) == 160
    assert osc.held_code([255, 64], [10.0e9, 8.0e9], 9.0e9) == 160
    assert osc.held_code([64, 100], [8.0e9, 8.5e9], 9.0e9) == 136
    assert osc.held_code([0, 64], [6.0e9, 8.0e9], 7.0e9) == 32
    assert osc.held_code([0, 64], [6.0e9, 8.0e9], 1.0e9) == 0
    assert osc.held_code([64, 511], [8.0e9, 10.0e9], 20.0e9) == 1023
    with pytest.raises(BandError):
        osc.held_code([64, 255], [10.0e9, 8.0e9], 9.0e9)
    with pytest.raises(BandError):
        osc.held_code([64], [8.0e9], 9.0e9)


def test_tap_sensitivity_per_tap():
    assert osc.tap_sensitivity(7.9e9, 8.1e9) == pytest.approx(100e6)
    with pytest.raises(BandError):
        osc.tap_sensitivity(8.1e9, 7.9e9)


def test_exponent_known_answer_and_sign():
    # sensitivity falls to a quarter while the current doubles: p = 2
    assert osc.exponent(100e6, 25e6, 10e-6, 20e-6) == pytest.approx(2.0)
    # and rises fourfold when the current halves: p = 2 the other way as well
    assert osc.exponent(25e6, 100e6, 20e-6, 10e-6) == pytest.approx(2.0)
    # sensitivity that rises with current gives a negative exponent
    assert osc.exponent(25e6, 100e6, 10e-6, 20e-6) == pytest.approx(-2.0)
    with pytest.raises(BandError):
        osc.exponent(100e6, 25e6, 10e-6, 10.1e-6)
    with pytest.raises(BandError):
        osc.exponent(100e6, 0.0, 10e-6, 20e-6)


def square_wave(segments, step=0.5e-12):
    """A 0 to 0.7 V square wave through (frequency, length) segments, phase continuous."""
    time = np.arange(0, sum(length for _, length in segments), step)
    phase, start, rate = np.zeros_like(time), 0.0, np.zeros_like(time)
    for frequency, length in segments:
        rate[(time >= start) & (time < start + length)] = frequency
        start += length
    phase = np.cumsum(rate) * step
    return time, np.where(np.sin(2 * np.pi * phase) > 0, 0.7, 0.0)


def test_supply_sensitivity_from_a_step():
    time, wave = square_wave([(7.0e9, 1.5e-9), (7.14e9, 2.0e-9)])
    found = osc.supply_sensitivity(time, wave, 0.35, 1.5e-9, 0.01, settle=0.05e-9)
    assert found == pytest.approx(14e9, rel=0.03)
    assert osc.supply_sensitivity(time, wave, 0.35, 1.5e-9, -0.01, settle=0.05e-9) == pytest.approx(-found)
    with pytest.raises(BandError):
        osc.supply_sensitivity(time, wave, 0.35, 1.5e-9, 0.0)
    with pytest.raises(BandError):
        osc.supply_sensitivity(time, wave, 0.35, 0.3e-9, 0.01)
    with pytest.raises(BandError):
        osc.supply_sensitivity(time[:10], wave[:10], 0.35, 1.5e-9, 0.01)


def test_paired_frequency_cancels_alternating_periods():
    # periods of 120 and 130 ps in turn: 8 GHz over any even number of them
    edges = np.cumsum([0.0] + [120e-12, 130e-12] * 6)
    assert osc.paired_frequency(edges) == pytest.approx(8e9)
    assert osc.paired_frequency(edges[:-1]) == pytest.approx(8e9)
    assert osc.paired_frequency(edges[1:]) == pytest.approx(8e9)
    with pytest.raises(BandError):
        osc.paired_frequency(edges[:5])
