# ============================================================================
# test_loop.py    Figures of the closed-loop bench
# ============================================================================

import numpy as np
import pytest

from benches import loop
from benches.measure import MeasurementError


# ----------------------------------------------------------------------------
# Lock judgement
# ----------------------------------------------------------------------------

def settling(count=150, entry=40):
    errors = np.full(count, 5e-12)
    errors[:entry] = np.linspace(200e-12, 60e-12, entry)
    return errors


def test_window_entry_is_first_cycle_after_last_excursion():
    assert loop.window_entry(settling(entry=40)) == 40


def test_window_entry_sees_a_late_excursion_of_either_sign():
    errors = settling()
    errors[100] = -51e-12
    assert loop.window_entry(errors) == 101
    errors[100] = 51e-12
    assert loop.window_entry(errors) == 101


def test_window_entry_none_when_last_cycle_is_outside():
    errors = settling()
    errors[-1] = 80e-12
    assert loop.window_entry(errors) is None


def test_locked_needs_the_last_64_cycles_inside():
    errors = settling(count=150, entry=80)
    assert loop.is_locked(errors)
    errors = settling(count=150, entry=90)
    assert not loop.is_locked(errors)


def test_lock_of_a_run_too_short_raises():
    with pytest.raises(MeasurementError):
        loop.is_locked(np.zeros(10))


def test_garbled_errors_raise():
    with pytest.raises(MeasurementError):
        loop.window_entry([1e-12, np.nan])
    with pytest.raises(MeasurementError):
        loop.window_entry([])


# ----------------------------------------------------------------------------
# Static error and lock point
# ----------------------------------------------------------------------------

def test_static_error_keeps_its_sign_and_uses_the_last_cycles():
    errors = np.concatenate((np.full(50, 100e-12), np.full(32, -7e-12)))
    assert loop.static_error(errors) == pytest.approx(-7e-12)
    assert loop.static_error(-errors) == pytest.approx(7e-12)


def test_tap_voltages_span_the_window_as_supply_fractions():
    assert loop.tap_voltage(0, 0.70) == pytest.approx(0.15)
    assert loop.tap_voltage(31, 0.70) == pytest.approx(0.55)
    assert loop.tap_voltage(16, 0.665) / 0.665 == pytest.approx(loop.tap_voltage(16, 0.735) / 0.735)


def test_lock_point_interpolates_a_rising_curve():
    voltages = [0.25, 0.35, 0.45]
    frequencies = [7.55e9, 7.75e9, 7.95e9]
    assert loop.lock_point(frequencies, voltages, 7.65e9) == pytest.approx(0.30)
    assert loop.lock_point(frequencies, voltages, 7.90e9) == pytest.approx(0.425)


def test_lock_point_outside_the_curve_or_falling_raises():
    with pytest.raises(MeasurementError):
        loop.lock_point([7.55e9, 7.75e9], [0.25, 0.35], 8.0e9)
    with pytest.raises(MeasurementError):
        loop.lock_point([7.75e9, 7.55e9], [0.25, 0.35], 7.6e9)


# ----------------------------------------------------------------------------
# Counts, correction and ripple
# ----------------------------------------------------------------------------

def test_cycle_counts_find_the_ratio():
    ring = np.arange(200) * 129e-12
    feedback = ring[[10, 41, 72, 103]] + 30e-12
    assert list(loop.cycle_counts(ring, feedback)) == [31, 31, 31]
    assert list(loop.cycle_counts(ring, ring[[10, 40, 72]] + 30e-12)) == [30, 32]


def test_correction_needs_a_step_against_every_large_error():
    errors = np.array([40e-12, 22e-12, 8e-12, -3e-12])
    assert loop.corrects(errors, np.array([2e-3, 1e-3, -1e-4, 1e-4]))
    assert not loop.corrects(errors, np.array([2e-3, -1e-3, 1e-4, 1e-4]))
    assert loop.corrects(-errors, np.array([-2e-3, -1e-3, 1e-4, 1e-4]))
    assert not loop.corrects(-errors, np.array([2e-3, 1e-3, 1e-4, 1e-4]))


def test_correction_without_a_large_error_or_with_garbled_steps_raises():
    with pytest.raises(MeasurementError):
        loop.corrects(np.array([5e-12, -3e-12]), np.array([1e-3, 1e-3]))
    with pytest.raises(MeasurementError):
        loop.corrects(np.array([40e-12, 20e-12]), np.array([1e-3]))
    with pytest.raises(MeasurementError):
        loop.corrects(np.array([40e-12, 20e-12]), np.array([1e-3, np.nan]))


def test_steps_across_an_edge():
    time_axis = np.linspace(0, 10e-9, 10001)
    vctrl = 0.35 + 2e-3 * (time_axis > 4.05e-9)
    steps = loop.steps_across(time_axis, vctrl, np.array([4e-9, 8e-9]))
    assert steps == pytest.approx([2e-3, 0.0], abs=1e-6)


def test_ripple_spur_of_a_known_tone():
    time_axis = np.linspace(0, 64 * loop.T_REF, 200001)
    amplitude = 1e-3
    vctrl = 0.35 + amplitude * np.sin(2 * np.pi * loop.F_REF * time_axis)
    kvco = 2e9
    expected = 20 * np.log10(kvco * amplitude / (2 * loop.F_REF))
    found = loop.ripple_spur_dbc(time_axis, vctrl, kvco, 0.0, 64 * loop.T_REF)
    assert found == pytest.approx(expected, abs=0.05)
    assert loop.ripple_spur_dbc(time_axis, vctrl, 2 * kvco, 0.0, 64 * loop.T_REF) == pytest.approx(expected + 6.02, abs=0.05)
    with pytest.raises(MeasurementError):
        loop.ripple_spur_dbc(time_axis, vctrl, kvco, 0.0, 2 * loop.T_REF)
