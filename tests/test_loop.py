# ============================================================================
# test_loop.py    Figures of the closed-loop bench
# ============================================================================

import numpy as np
import pytest

from benches import loop
from benches.measure import MeasurementError
from benches.ngspice import SimulationError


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
# Lock window
# ----------------------------------------------------------------------------

def test_lock_window_keeps_the_tighter_edge_on_each_side():
    assert loop.lock_window(-47.5e-12, 47.5e-12) == pytest.approx((-47.5e-12, 47.5e-12))
    assert loop.lock_window(-67.5e-12, 72.5e-12) == pytest.approx((-50e-12, 50e-12))
    assert loop.lock_window(-32.5e-12, 32.5e-12) == pytest.approx((-32.5e-12, 32.5e-12))


def test_lock_window_in_both_orders_of_early_and_late():
    assert loop.lock_window(-30e-12, 60e-12) == pytest.approx((-30e-12, 50e-12))
    assert loop.lock_window(-60e-12, 30e-12) == pytest.approx((-50e-12, 30e-12))


def test_lock_window_from_a_garbled_sampler_raises():
    for early, late in ((np.nan, 40e-12), (-40e-12, np.inf), (10e-12, 40e-12), (-40e-12, -10e-12), (40e-12, -40e-12)):
        with pytest.raises(MeasurementError):
            loop.lock_window(early, late)


def test_an_uneven_window_judges_each_sign_on_its_own_side():
    window = (-30e-12, 50e-12)
    errors = settling(entry=40)
    errors[100] = 45e-12
    assert loop.window_entry(errors, window) == 40
    errors[100] = -45e-12
    assert loop.window_entry(errors, window) == 101
    assert loop.is_locked(settling(entry=60) + 28e-12, (-30e-12, 50e-12))
    assert not loop.is_locked(settling(entry=60) + 28e-12, (-50e-12, 30e-12))
    with pytest.raises(MeasurementError):
        loop.window_entry(errors, (10e-12, 50e-12))


def coarse_scan(early_miss=None, late_miss=None):
    """Pin offsets of the shared coarse run, 0.08 ps short of the sources, and win falling at the misses."""
    sources = np.array([-10, -20, -30, -40, -50, 10, 20, 30, 40, 50]) * 1e-12
    offsets = sources - np.sign(sources) * 0.08e-12
    flags = np.ones(sources.size, dtype=int)
    for miss, sign in ((early_miss, -1), (late_miss, 1)):
        if miss is not None:
            flags[sign * sources >= miss] = 0
    return offsets, flags


def test_a_side_that_holds_win_to_the_limit_reaches_it():
    offsets, flags = coarse_scan()
    assert loop.reaches_limit(offsets, flags, -1)
    assert loop.reaches_limit(offsets, flags, 1)


def test_a_miss_on_one_side_stops_only_that_side_in_either_order():
    offsets, flags = coarse_scan(early_miss=40e-12)
    assert not loop.reaches_limit(offsets, flags, -1)
    assert loop.reaches_limit(offsets, flags, 1)
    offsets, flags = coarse_scan(late_miss=40e-12)
    assert loop.reaches_limit(offsets, flags, -1)
    assert not loop.reaches_limit(offsets, flags, 1)


def test_a_miss_at_the_limit_itself_does_not_reach_it():
    offsets, flags = coarse_scan(late_miss=50e-12)
    assert not loop.reaches_limit(offsets, flags, 1)


def test_a_scan_that_stops_short_of_the_limit_does_not_reach_it():
    offsets, flags = coarse_scan()
    keep = np.abs(offsets) < 45e-12
    assert not loop.reaches_limit(offsets[keep], flags[keep], 1)
    assert loop.reaches_limit(offsets[keep], flags[keep], 1, limit=40e-12)


def test_a_garbled_scan_raises():
    offsets, flags = coarse_scan()
    bad_flags = flags.copy()
    bad_flags[2] = 2
    nan_offsets = offsets.copy()
    nan_offsets[3] = np.nan
    late = offsets > 0
    for given, marks in ((offsets, bad_flags), (nan_offsets, flags), (offsets[:-1], flags), (offsets[late], flags[late])):
        with pytest.raises(MeasurementError):
            loop.reaches_limit(given, marks, -1)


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

def test_settled_frequency_reads_edges_after_three_ns_only():
    ring = np.concatenate((np.arange(0.1e-9, 3e-9, 1 / 5e9), 3.01e-9 + np.arange(40) / 7.75e9))
    assert loop.settled_frequency(ring) == pytest.approx(7.75e9, rel=1e-9)
    assert loop.settled_frequency(3.01e-9 + np.arange(40) / 3.875e9) == pytest.approx(3.875e9, rel=1e-9)


def test_settled_frequency_of_too_few_edges_raises():
    with pytest.raises(MeasurementError):
        loop.settled_frequency(3.01e-9 + np.arange(19) / 7.75e9)
    with pytest.raises(MeasurementError):
        loop.settled_frequency(np.arange(40) / 7.75e9)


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


def test_steps_across_an_edge_too_near_the_end_raises():
    time_axis = np.linspace(0, 10e-9, 10001)
    vctrl = np.full_like(time_axis, 0.35)
    with pytest.raises(MeasurementError):
        loop.steps_across(time_axis, vctrl, np.array([4e-9, 9.8e-9]))
    with pytest.raises(MeasurementError):
        loop.steps_across(time_axis, vctrl, np.array([0.1e-9, 4e-9]))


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


# ----------------------------------------------------------------------------
# Spur cycles and the check run's reference
# ----------------------------------------------------------------------------

def check_run(step_at=9):
    errors = np.full(11, -2e-12)
    errors[step_at:] = 58e-12
    return errors


def test_spur_cycles_are_the_first_eight_at_the_lock_phase():
    assert loop.spur_cycles(check_run(), 0) == (0, 8)
    assert loop.spur_cycles(check_run(), 0, 4) == (0, 4)


def test_spur_cycles_outside_the_window_raise():
    with pytest.raises(MeasurementError):
        loop.spur_cycles(check_run(step_at=8), 0)
    errors = check_run()
    errors[3] = -40e-12
    assert loop.spur_cycles(errors, 0, window=(-50e-12, 30e-12)) == (0, 8)
    with pytest.raises(MeasurementError):
        loop.spur_cycles(errors, 0, window=(-30e-12, 50e-12))


def test_spur_cycles_beyond_the_run_or_garbled_raise():
    with pytest.raises(MeasurementError):
        loop.spur_cycles(check_run(), 3)
    with pytest.raises(MeasurementError):
        loop.spur_cycles(check_run()[:8], 0)
    errors = check_run()
    errors[2] = np.nan
    with pytest.raises(MeasurementError):
        loop.spur_cycles(errors, 0)


def pwl_rises(line):
    numbers = [float(value) for value in line.replace("{vdd}", "1").replace("+", " ").split("pwl(")[1]
               .rstrip(")").split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    return times[1:][(levels[:-1] == 0) & (levels[1:] == 1)] - loop.EDGE


def test_reference_source_rises_where_asked():
    rises = 5e-9 + np.arange(9) * loop.T_REF
    rises = np.concatenate((rises, rises[-1] + loop.T_REF - 60e-12 + np.arange(1, 3) * loop.T_REF))
    line = loop.reference_source(rises)
    assert line.startswith("Vref ref_src 0 pwl(")
    assert pwl_rises(line) == pytest.approx(rises, abs=1e-15)


def test_reference_source_without_whole_pulses_raises():
    with pytest.raises(MeasurementError):
        loop.reference_source([5e-9, 6e-9])
    with pytest.raises(MeasurementError):
        loop.reference_source([])
    with pytest.raises(MeasurementError):
        loop.reference_source([0.0, 4e-9])


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def test_comparison_covers_three_time_constants():
    # 3 / (2 pi 9.5 MHz) is 50.3 ns, 12.6 cycles of 4 ns, so 13 cycles after the first
    assert loop.comparison_cycles(9.5e6) == 14
    assert loop.comparison_cycles(4.75e6) == 27


def test_comparison_without_a_crossover_raises():
    for crossover in (0.0, -9.5e6, np.nan):
        with pytest.raises(MeasurementError):
            loop.comparison_cycles(crossover)


def test_model_error_is_the_largest_difference_over_the_first_error():
    measured = np.array([200e-12, 150e-12, 100e-12, 60e-12, 20e-12])
    modelled = np.array([200e-12, 160e-12, 90e-12, 61e-12, 120e-12])
    assert loop.model_error_pct(measured, modelled, 4) == pytest.approx(5.0)
    assert loop.model_error_pct(measured, modelled, 5) == pytest.approx(50.0)
    assert loop.model_error_pct(-measured, -modelled, 4) == pytest.approx(5.0)


def test_model_error_picks_the_worst_in_both_orders():
    measured = np.array([200e-12, 150e-12, 100e-12, 60e-12])
    early = np.array([200e-12, 174e-12, 100e-12, 62e-12])
    late = np.array([200e-12, 152e-12, 100e-12, 36e-12])
    assert loop.model_error_pct(measured, early, 4) == pytest.approx(12.0)
    assert loop.model_error_pct(measured, late, 4) == pytest.approx(12.0)
    assert loop.model_error_pct(early, measured, 4) == pytest.approx(12.0)


def test_model_error_of_garbled_or_short_runs_raises():
    measured = np.array([200e-12, 150e-12, 100e-12])
    with pytest.raises(MeasurementError):
        loop.model_error_pct(measured, measured[:2], 3)
    with pytest.raises(MeasurementError):
        loop.model_error_pct(measured, np.array([200e-12, np.nan, 100e-12]), 3)
    with pytest.raises(MeasurementError):
        loop.model_error_pct(np.array([0.0, 1e-12, 2e-12]), measured, 3)


def test_model_error_of_the_model_against_itself_is_zero_and_a_slow_loop_is_not():
    from model.loop import LoopParameters, phase_step_response
    parameters = LoopParameters(i0=45e-6, kvco=4.4e9, rz=9.9e3, cz=6.8e-12, cp=0.45e-12, ratio=31, delay_s=80e-12)
    cycles = 14
    reference = phase_step_response(parameters, 200e-12, cycles, 0.020)
    assert loop.model_error_pct(reference, reference, cycles) == 0
    slow = phase_step_response(parameters.replace(i0=22.5e-6), 200e-12, cycles, 0.020)
    assert loop.model_error_pct(reference, slow, cycles) > 20


# ----------------------------------------------------------------------------
# Detector delay, lock output and the logic's report
# ----------------------------------------------------------------------------

def test_detector_delay_is_the_median_reference_to_up():
    reference = 5e-9 + np.arange(10) * loop.T_REF
    up = reference + 32e-12
    up[3] += 15e-12
    assert loop.detector_delay(reference, up) == pytest.approx(32e-12)
    assert loop.detector_delay(reference, np.concatenate((up, reference[:3] + 2e-9))) == pytest.approx(32e-12)


def test_detector_delay_without_up_edges_raises():
    reference = 5e-9 + np.arange(10) * loop.T_REF
    with pytest.raises(MeasurementError):
        loop.detector_delay(reference, [])
    with pytest.raises(MeasurementError):
        loop.detector_delay(reference, reference[:2] + 30e-12)
    with pytest.raises(MeasurementError):
        loop.detector_delay(reference, reference + 1.5e-9)


def test_source_delay_is_the_reference_path_delay():
    rises = 7.8e-9 + np.arange(20) * loop.T_REF
    assert loop.source_delay(rises + 25e-12, 7.8e-9) == pytest.approx(25e-12)
    assert loop.source_delay(rises - 25e-12, 7.8e-9) == pytest.approx(-25e-12)


def test_source_delay_of_edges_off_the_source_raises():
    rises = 7.8e-9 + np.arange(20) * loop.T_REF
    with pytest.raises(MeasurementError):
        loop.source_delay([], 7.8e-9)
    with pytest.raises(MeasurementError):
        loop.source_delay(np.concatenate((rises[:10], rises[10:] + 1.5e-9)), 7.8e-9)
    with pytest.raises(MeasurementError):
        loop.source_delay(rises - 2e-9, 7.8e-9)


def test_rise_after_finds_the_lock_output_rise_or_none():
    time_axis = np.linspace(0, 100e-9, 10001)
    lock = 0.7 * (time_axis > 60.005e-9)
    assert loop.rise_after(time_axis, lock, 0.35, 0.0) == pytest.approx(60.005e-9, abs=1e-11)
    assert loop.rise_after(time_axis, lock, 0.35, 70e-9) is None
    assert loop.rise_after(time_axis, np.zeros_like(time_axis), 0.35, 0.0) is None


def test_closed_codes_read_the_wrapper_line_once():
    line = "pll_logic_cosim: closed band=4 code=28 tap=13 ratio=15 at 3.3394 ns\n"
    assert loop.closed_codes("Reference value : 1e-9\n" + line) == (4, 28, 13, 15)
    with pytest.raises(SimulationError):
        loop.closed_codes("pll_logic_cosim: lock rose at 285.0 ns\n")
    with pytest.raises(SimulationError):
        loop.closed_codes(line + line)
    with pytest.raises(SimulationError):
        loop.closed_codes(line.replace("code=28", "code=x"))


# ----------------------------------------------------------------------------
# Logic in co-simulation
# ----------------------------------------------------------------------------

COSIM_COLUMNS = ["lock", "ref", "sel4", "sel3", "sel2", "sel1", "sel0"]


def cosim_deck(win_rise, win_drop=None):
    win = f"pwl(0 0 {win_rise:.6e} 0 {win_rise + 20e-12:.6e} 0.7"
    if win_drop is not None:
        win += f" {win_drop:.6e} 0.7 {win_drop + 20e-12:.6e} 0 {win_drop + 4e-9:.6e} 0 {win_drop + 4.02e-9:.6e} 0.7"
    return "\n".join([
        "* lock detect in co-simulation",
        "Vref ref 0 pulse(0 0.7 5n 20p 20p 1.98n 4n)",
        "Vfb fb 0 pulse(0 0.7 5.01n 20p 20p 1.98n 4n)",
        f"Vwin win 0 {win})",
        "Vabove above 0 0",
        "Vrep rep 0 pulse(0 0.7 1n 20p 20p 0.48n 1n)",
        "Ain [ref fb win above rep] [dref dfb dwin dabove drep] bridge_in",
        ".model bridge_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)",
        "Alogic [dref dfb dwin dabove drep] [dlock dsel4 dsel3 dsel2 dsel1 dsel0] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p',
        "Aout [dlock dsel4 dsel3 dsel2 dsel1 dsel0] [lock sel4 sel3 sel2 sel1 sel0] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)",
        "Rlock lock 0 1meg",
        ".control", "set num_threads=1", "tran 10p 380n 0 20p",
        "wrdata lock.txt v(lock) v(ref) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)", ".endc", ".end", ""])


def lock_rise(folder, text):
    from benches import ngspice
    ngspice.run(text, folder, "cosim")
    time_axis, columns = ngspice.table(folder / "lock.txt", COSIM_COLUMNS)
    return loop.rise_after(time_axis, columns["lock"], 0.35, 0.0)


def test_lock_rises_on_the_64th_reference_edge_that_samples_win(tmp_path):
    assert loop.build_logic(tmp_path, 4, 29, 12, release=4.5e-9) == "logic.vvp"
    # win rises at 30 ns, so the first edge to sample it is at 33 ns and the 64th at 285 ns
    assert lock_rise(tmp_path, cosim_deck(30e-9)) == pytest.approx(285e-9 + 30e-12, abs=15e-12)
    log = (tmp_path / "cosim.log").read_text()
    assert loop.closed_codes(log) == (4, 29, 12, 15)


def test_tap_r_pins_carry_their_own_bits(tmp_path):
    # With preset codes the replica is idle with tap r at s - 4, 8 for tap 12 (binary 01000)
    from benches import ngspice
    loop.build_logic(tmp_path, 4, 29, 12, release=4.5e-9)
    ngspice.run(cosim_deck(30e-9), tmp_path, "cosim")
    names = COSIM_COLUMNS[2:]
    time_axis, columns = ngspice.table(tmp_path / "lock.txt", COSIM_COLUMNS)
    late = time_axis > 100e-9
    bits = [int(round(float(np.mean(columns[name][late])) / 0.7)) for name in names]
    assert bits == [0, 1, 0, 0, 0]


def test_one_cycle_without_win_restarts_the_lock_count(tmp_path):
    loop.build_logic(tmp_path, 4, 29, 12, release=4.5e-9)
    # the edge at 101 ns samples win low, so the count starts again at 105 ns and ends at 357 ns
    assert lock_rise(tmp_path, cosim_deck(30e-9, win_drop=98e-9)) == pytest.approx(357e-9 + 30e-12, abs=15e-12)


def test_logic_without_its_sources_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "WRAPPER", tmp_path / "missing.sv")
    with pytest.raises(SimulationError):
        loop.build_logic(tmp_path, 4, 29, 12, release=4.5e-9)


# ----------------------------------------------------------------------------
# Comparator in the loop
# ----------------------------------------------------------------------------

def comparator_record(differences, delay=0.8e-9, vdd=0.7):
    """vctrl - tap held for each cycle and a decision that follows its sign delay after each edge."""
    reference = 1e-9 + loop.T_REF * np.arange(len(differences) + 1)
    time_axis = np.linspace(0, reference[-1] + 1e-9, 40001)
    index = np.clip(np.searchsorted(reference, time_axis, side="right") - 1, 0, len(differences) - 1)
    difference = np.asarray(differences)[index]
    decided = np.clip(np.searchsorted(reference + delay, time_axis, side="right") - 1, 0, len(differences) - 1)
    above = np.where(np.asarray(differences)[decided] > 0, vdd, 0.0)
    return time_axis, above, difference, reference


def test_comparator_decisions_that_follow_the_sign_are_right():
    differences = [5e-3, -3e-3, 4e-3, 0.5e-3, -6e-3]
    time_axis, above, difference, reference = comparator_record(differences)
    assert loop.comparator_errors(time_axis, above, difference, reference, 0.7) == (4, 0, 3)


def test_comparator_decisions_of_a_swapped_input_are_all_wrong():
    differences = [5e-3, -3e-3, 4e-3, 0.5e-3, -6e-3]
    time_axis, above, difference, reference = comparator_record(differences)
    assert loop.comparator_errors(time_axis, above, -difference, reference, 0.7) == (4, 4, 3)
    assert loop.comparator_errors(time_axis, 0.7 - above, difference, reference, 0.7) == (4, 4, 2)


def test_comparator_decisions_of_a_garbled_record_raise():
    time_axis, above, difference, reference = comparator_record([5e-3, -3e-3, 4e-3])
    with pytest.raises(MeasurementError):
        loop.comparator_errors(time_axis, above[:-1], difference, reference, 0.7)
    with pytest.raises(MeasurementError):
        loop.comparator_errors(time_axis, above, np.full_like(difference, np.nan), reference, 0.7)
    with pytest.raises(MeasurementError):
        loop.comparator_errors(time_axis, above, difference, reference[::-1], 0.7)
    with pytest.raises(MeasurementError):
        loop.comparator_errors(time_axis, above, difference, reference[:1], 0.7)


# ----------------------------------------------------------------------------
# Replica in the check run
# ----------------------------------------------------------------------------

def corner():
    from benches import ngspice
    return ngspice.current_corner("tt_0p70V_25C")


def test_tap_r_sits_four_under_the_stored_tap_and_on_the_string():
    assert loop.replica_tap(16) == 12
    assert loop.replica_tap(4) == 0
    with pytest.raises(MeasurementError):
        loop.replica_tap(3)


def test_only_the_check_deck_runs_the_replica():
    check = loop.transistor_deck(corner(), 5, 29, 17, 0.35, 1e-9, replica=True)
    open_loop = loop.transistor_deck(corner(), 5, 29, 17, 0.35, 1e-9)
    assert "pll_top" in check and "v(rep_out)" in check and "Nrep_load_p rep_load rep_out" in check
    assert "pll_top" not in open_loop
    assert "Xrep" not in open_loop and "rep_out" not in open_loop
    # tap r at 13, binary 01101, in both decks
    for deck in (check, open_loop):
        assert [f"Vrep_sel{bit} rep_sel{bit} 0 {{{level}*vdd}}" in deck
                for bit, level in enumerate([1, 0, 1, 1, 0])] == [True] * 5


def prescaled(frequency_hz, span=40e-9, vdd=0.7, step=2.5e-12):
    time_axis = np.arange(0, span, step)
    return time_axis, np.where((time_axis * frequency_hz) % 1 < 0.5, vdd, 0.0)


def test_replica_frequency_known_answer():
    time_axis, signal = prescaled(925e6)
    assert loop.replica_frequency(time_axis, signal, 0.7) == pytest.approx(925e6, rel=2e-3)
    time_axis, signal = prescaled(462.5e6)
    assert loop.replica_frequency(time_axis, signal, 0.7) == pytest.approx(462.5e6, rel=2e-3)


def test_a_stopped_replica_fails_the_bench():
    time_axis, _ = prescaled(925e6)
    with pytest.raises(MeasurementError, match="rep_out does not toggle"):
        loop.replica_frequency(time_axis, np.full_like(time_axis, 0.7), 0.7)
    time_axis, signal = prescaled(925e6, span=8e-9)
    with pytest.raises(MeasurementError, match="rep_out does not toggle"):
        loop.replica_frequency(time_axis, signal, 0.7)


def test_replica_frequency_of_a_garbled_record_raises():
    time_axis, signal = prescaled(925e6)
    signal[500] = np.nan
    with pytest.raises(MeasurementError):
        loop.replica_frequency(time_axis, signal, 0.7)
    with pytest.raises(MeasurementError):
        loop.replica_frequency(time_axis[:-1], signal[1:] * 0, 0.7)
