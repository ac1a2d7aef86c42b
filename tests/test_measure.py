# ============================================================================
# test_measure.py    Known-answer tests of the waveform measurements
# ============================================================================

import numpy as np
import pytest

from benches.measure import (MeasurementError, average, crossings, frequency, phase_errors, spur_other_dbc,
                             tone_dbc)

F_OUT = 7.75e9


def sine(frequency_hz, cycles, points_per_cycle=50, phase=0.0, offset=0.0):
    time = np.arange(int(cycles * points_per_cycle)) / (frequency_hz * points_per_cycle)
    return time, offset + np.sin(2 * np.pi * frequency_hz * time + phase)


def square(frequency_hz, cycles, points_per_cycle=50, rise=0.1):
    """0 to 1 square wave with linear edges, each a fraction of the period."""
    time = np.arange(int(cycles * points_per_cycle)) / (frequency_hz * points_per_cycle)
    position = (time * frequency_hz) % 1.0
    wave = np.clip(position / rise, 0, 1) - np.clip((position - 0.5) / rise, 0, 1)
    return time, wave


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25) == pytest.approx([1.25])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([3.75])


def test_crossings_rise_and_fall_differ():
    time, signal = sine(1e9, 3)
    rise = crossings(time, signal, 0.5)
    fall = crossings(time, signal, 0.5, "fall")
    period = 1e-9
    assert rise == pytest.approx(np.array([1, 13, 25]) / 12 * period, abs=1e-12)
    assert fall == pytest.approx(np.array([5, 17, 29]) / 12 * period, abs=1e-12)


def test_crossings_of_an_inverted_signal_swap():
    time, signal = sine(1e9, 3)
    assert crossings(time, -signal, -0.5, "fall") == pytest.approx(crossings(time, signal, 0.5))
    assert not np.allclose(crossings(time, -signal, -0.5), crossings(time, signal, 0.5), rtol=0, atol=1e-12)


def test_crossings_reject_an_unknown_edge():
    time, signal = sine(1e9, 2)
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.0, "both")


# ----------------------------------------------------------------------------
# frequency
# ----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    time, signal = sine(F_OUT, 40, phase=0.3)
    assert frequency(time, signal, 0.0) == pytest.approx(F_OUT, rel=1e-4)


def test_frequency_of_a_square_wave():
    time, signal = square(F_OUT, 40)
    assert frequency(time, signal, 0.5) == pytest.approx(F_OUT, rel=1e-4)


def test_frequency_tells_an_octave_apart():
    time, signal = sine(F_OUT / 2, 40)
    assert frequency(time, signal, 0.0) == pytest.approx(F_OUT / 2, rel=1e-4)
    assert frequency(time, signal, 0.0) != pytest.approx(F_OUT, rel=0.1)


def test_frequency_needs_enough_edges():
    time, signal = sine(F_OUT, 6)
    with pytest.raises(MeasurementError):
        frequency(time, signal, 0.0)


def test_frequency_of_a_flat_line_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(time, np.zeros_like(time), 0.5)


# ----------------------------------------------------------------------------
# phase_errors
# ----------------------------------------------------------------------------

REFERENCE = np.arange(6) * 4e-9


def test_late_feedback_is_positive():
    assert phase_errors(REFERENCE, REFERENCE + 30e-12) == pytest.approx(np.full(6, 30e-12))


def test_early_feedback_is_negative():
    assert phase_errors(REFERENCE, REFERENCE - 30e-12) == pytest.approx(np.full(6, -30e-12))


@pytest.mark.parametrize("before, after", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_nearest_feedback_edge_is_taken(before, after):
    reference = np.array([4e-9])
    feedback = np.array([4e-9 - before, 4e-9 + after])
    expected = -before if before < after else after
    assert phase_errors(reference, feedback) == pytest.approx([expected])


def test_single_feedback_edge():
    assert phase_errors(np.array([1e-9, 5e-9]), np.array([1.1e-9])) == pytest.approx([0.1e-9, -3.9e-9])


def test_no_edges_raise():
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, np.array([]))
    with pytest.raises(MeasurementError):
        phase_errors(np.array([]), REFERENCE)


def test_phase_errors_reject_nan():
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, np.array([np.nan, 4e-9, 8e-9]))


def test_phase_errors_reject_unsorted_edges():
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, np.array([8e-9, 4e-9, 0.0]))


# ----------------------------------------------------------------------------
# average
# ----------------------------------------------------------------------------

def test_average_of_a_sine_over_whole_periods():
    time, signal = sine(1e9, 10, offset=0.35)
    assert average(time, signal, 1e-9, 8e-9) == pytest.approx(0.35, abs=1e-4)


def test_average_of_a_ramp_between_samples():
    time = np.linspace(0.0, 10.0, 11)
    assert average(time, 2 * time, 2.5, 6.5) == pytest.approx(9.0)


def test_average_outside_the_run_raises():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 5.0, 11.0)
    with pytest.raises(MeasurementError):
        average(time, time, 6.0, 5.0)


# ----------------------------------------------------------------------------
# tone_dbc
# ----------------------------------------------------------------------------

CARRIER = 2e9
OFFSET = 250e6
SPAN = 200e-9


def sampled(function):
    time = np.arange(int(SPAN * CARRIER * 40) + 1) / (CARRIER * 40)
    return time, function(time)


def test_am_spur_level():
    depth = 2 * 10 ** (-40 / 20)
    time, signal = sampled(lambda t: (1 + depth * np.cos(2 * np.pi * OFFSET * t)) * np.cos(2 * np.pi * CARRIER * t))
    assert tone_dbc(time, signal, OFFSET, CARRIER, 0, SPAN) == pytest.approx(-40, abs=1)


def test_fm_spur_level():
    index = 2 * 10 ** (-30 / 20)
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t + index * np.sin(2 * np.pi * OFFSET * t)))
    assert tone_dbc(time, signal, OFFSET, CARRIER, 0, SPAN) == pytest.approx(-30, abs=1)


@pytest.mark.parametrize("lower, upper", [(-40, -55), (-55, -40)])
def test_larger_sideband_is_taken(lower, upper):
    def signal(t):
        return (np.cos(2 * np.pi * CARRIER * t)
                + 10 ** (lower / 20) * np.cos(2 * np.pi * (CARRIER - OFFSET) * t)
                + 10 ** (upper / 20) * np.cos(2 * np.pi * (CARRIER + OFFSET) * t))
    time, wave = sampled(signal)
    assert tone_dbc(time, wave, OFFSET, CARRIER, 0, SPAN) == pytest.approx(-40, abs=1)


def test_tone_outside_the_spectrum_raises():
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t))
    with pytest.raises(MeasurementError):
        tone_dbc(time, signal, 3 * CARRIER, CARRIER, 0, SPAN, points=1 << 12)


def test_tone_window_outside_the_run_raises():
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t))
    with pytest.raises(MeasurementError):
        tone_dbc(time, signal, OFFSET, CARRIER, SPAN / 2, 2 * SPAN)


# ----------------------------------------------------------------------------
# spur_other_dbc
# ----------------------------------------------------------------------------

HELD = 8 / OFFSET          # the loop bench's window, eight reference cycles


def carrier_with(tones, span=HELD, carrier=F_OUT):
    """A carrier and tones given as (offset, dBc) pairs, sampled 40 times a carrier cycle."""
    time = np.arange(int(span * carrier * 40) + 1) / (carrier * 40)
    signal = np.cos(2 * np.pi * carrier * time)
    for offset, level in tones:
        signal = signal + 10 ** (level / 20) * np.cos(2 * np.pi * (carrier + offset) * time + 0.3)
    return time, signal


def test_other_spur_at_a_non_harmonic_offset():
    time, signal = carrier_with([(150e6, -30)])
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD) == pytest.approx(-30, abs=1)


def test_other_spur_below_the_carrier():
    time, signal = carrier_with([(-150e6, -42)])
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD) == pytest.approx(-42, abs=1)


def test_tone_on_a_reference_sideband_is_not_counted():
    time, signal = carrier_with([(OFFSET, -30)])
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD) < -70
    assert tone_dbc(time, signal, OFFSET, F_OUT, 0, HELD) == pytest.approx(-30, abs=1)


def test_other_spur_beside_a_larger_sideband():
    time, signal = carrier_with([(-OFFSET, -20), (150e6, -40)])
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD) == pytest.approx(-40, abs=1)


@pytest.mark.parametrize("lower, upper", [(-35, -45), (-45, -35)])
def test_larger_other_spur_is_taken_in_both_orders(lower, upper):
    span = 40 / OFFSET
    time, signal = carrier_with([(-150e6, lower), (100e6, upper)], span=span)
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, span) == pytest.approx(-35, abs=1)


def test_other_spur_window_too_short_raises():
    time, signal = carrier_with([(150e6, -30)])
    with pytest.raises(MeasurementError):
        spur_other_dbc(time, signal, OFFSET, F_OUT, HELD - 7 / OFFSET, HELD)


def test_other_spur_without_a_carrier_raises():
    time, _ = carrier_with([])
    with pytest.raises(MeasurementError):
        spur_other_dbc(time, np.zeros_like(time), OFFSET, F_OUT, 0, HELD)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_other_spur_of_a_garbled_signal_raises(garble):
    time, signal = carrier_with([(150e6, -30)])
    assert spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD) == pytest.approx(-30, abs=1)
    if garble == "nan":
        signal[len(signal) // 2] = np.nan
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    else:
        signal = signal[:-1]
    with pytest.raises(MeasurementError):
        spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD)


def test_other_spur_with_the_carrier_off_the_spectrum_raises():
    time, signal = carrier_with([])
    with pytest.raises(MeasurementError):
        spur_other_dbc(time, signal, OFFSET, F_OUT, 0, HELD, points=1 << 8)


# ----------------------------------------------------------------------------
# garbled waveforms
# ----------------------------------------------------------------------------

def garbled():
    time = np.linspace(0.0, 1e-9, 101)
    signal = np.sin(2 * np.pi * 5e9 * time)
    with_nan = signal.copy()
    with_nan[40] = np.nan
    backwards = time.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    return [(time, with_nan), (time, signal[:-1]), (backwards, signal), (time[:1], signal[:1]),
            (np.vstack([time, time]), np.vstack([signal, signal]))]


@pytest.mark.parametrize("case", range(5))
@pytest.mark.parametrize("call", [
    lambda time, signal: crossings(time, signal, 0.0),
    lambda time, signal: frequency(time, signal, 0.0, skip=0, least=1),
    lambda time, signal: average(time, signal, 0.0, 1e-9),
    lambda time, signal: tone_dbc(time, signal, 1e9, 5e9, 0.0, 1e-9, points=256),
])
def test_garbled_waveforms_raise(case, call):
    time, signal = garbled()[case]
    with pytest.raises(MeasurementError):
        call(time, signal)


def test_short_window_keeps_the_carrier_lobe_out_of_the_sideband():
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t))
    assert tone_dbc(time, signal, OFFSET, CARRIER, SPAN - 8 / OFFSET, SPAN) < -50


def test_window_of_too_few_offset_periods_raises():
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t))
    with pytest.raises(MeasurementError):
        tone_dbc(time, signal, OFFSET, CARRIER, SPAN - 5 / OFFSET, SPAN)


def test_window_a_hair_short_of_whole_periods_is_accepted():
    time, signal = sampled(lambda t: np.cos(2 * np.pi * CARRIER * t))
    assert tone_dbc(time, signal, OFFSET, CARRIER, SPAN - 8 / OFFSET + 1e-13, SPAN) < -50
