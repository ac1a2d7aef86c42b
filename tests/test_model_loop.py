# ============================================================================
# test_model_loop.py    Phase-domain loop against known answers
# ============================================================================

import math

import numpy as np
import pytest

from model import filter_sizing, loop
from model.loop import LoopError, LoopParameters, PhaseLoop

KVCO  = 4.4e9
RATIO = 31
DESIGN = filter_sizing.size_filter(9.5e6, 16, 100e-6, KVCO, RATIO)


def design(**changes):
    values = dict(i0=100e-6, kvco=KVCO, rz=DESIGN["rz"], cz=DESIGN["cz"], cp=DESIGN["cp"], ratio=RATIO)
    values.update(changes)
    return LoopParameters(**values)


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def test_crossover_sits_on_the_filter_peak():
    crossover, margin = loop.crossover_and_margin(design())
    assert crossover == pytest.approx(9.5e6, rel=1e-6)
    # 61.93 deg at the peak, less half a reference period of sampling delay
    assert margin == pytest.approx(61.9275 - 360 * 9.5e6 * 2e-9, abs=1e-3)


def test_pump_delay_adds_to_the_sampling_delay():
    _, margin = loop.crossover_and_margin(design(delay_s=100e-12))
    assert margin == pytest.approx(61.9275 - 360 * 9.5e6 * 2.1e-9, abs=1e-3)


def test_gain_is_one_at_the_crossover_and_scales_with_the_current():
    crossover, _ = loop.crossover_and_margin(design())
    assert abs(loop.open_loop_gain(design(), crossover)) == pytest.approx(1.0, rel=1e-6)
    doubled, _ = loop.crossover_and_margin(design(i0=200e-6))
    assert 1.5 * crossover < doubled < 2.5 * crossover


# ----------------------------------------------------------------------------
# Cycle-by-cycle loop
# ----------------------------------------------------------------------------

def test_first_cycle_moves_the_edge_by_the_hand_result():
    p = design()
    error = 20e-12
    phase = PhaseLoop(p, error, 0.0)
    phase.step()

    # charge dumped on CP, shared with CZ through RZ, integrated by the ring; the
    # impulse form ignores the 20 ps pulse width, about 0.25% here
    charge = p.i0 * error
    total = p.cp + p.cz
    tau = p.rz * p.cp * p.cz / total
    rest = p.period - error
    area = charge / total * rest + (charge / p.cp - charge / total) * tau * (1 - math.exp(-rest / tau))
    advance = p.kvco / (p.ratio * p.f_ref) * area
    assert phase.phase_error_s == pytest.approx(error - advance, rel=5e-3)
    assert phase.vctrl_offset_v == pytest.approx(charge / total + (charge / p.cp - charge / total)
                                                 * math.exp(-rest / tau), rel=5e-3)


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_correction_has_the_right_sign(error):
    phase = PhaseLoop(design(), error, 0.0)
    following = phase.step()
    # late feedback pumps up, so the ring speeds up and the next edge comes earlier
    assert np.sign(phase.vctrl_offset_v) == np.sign(error)
    assert abs(following) < abs(error)


def test_phase_step_settles():
    errors = loop.phase_step_response(design(delay_s=100e-12), 200e-12, 400)
    assert abs(errors[-1]) < 0.1e-12
    assert np.max(np.abs(errors[150:])) < 2e-12
    assert loop.settling_cycles(errors, 0.0, 10e-12) is not None


def test_frequency_offset_settles_back_to_lock():
    phase = PhaseLoop(design(), 0.0, 0.010)
    errors = phase.run(600)
    assert abs(phase.vctrl_offset_v) < 1e-5
    assert abs(errors[-1]) < 0.1e-12
    # a fast ring makes the feedback early first
    assert errors[1] < 0


def test_mismatch_settles_at_the_static_error():
    p = design(on_time_s=50e-12, mismatch=0.10)
    expected = loop.static_phase_error_s(p)
    assert expected == pytest.approx(-0.10 * 50e-12 / 0.95)
    errors = loop.phase_step_response(p, 100e-12, 800)
    assert errors[-1] == pytest.approx(expected, abs=0.05e-12)
    flipped = loop.static_phase_error_s(p.replace(mismatch=-0.10))
    assert flipped == pytest.approx(0.10 * 50e-12 / 1.05)


def test_settling_cycle_of_a_known_record():
    errors = np.array([50, 20, -12, 8, 3, -2, 1, 0.5]) * 1e-12
    assert loop.settling_cycles(errors, 0.0, 10e-12) == 3
    assert loop.settling_cycles(errors[::-1], 0.0, 10e-12) is None
    assert loop.settling_cycles(errors, 1e-12, 2.5e-12) == 6


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [dict(i0=0.0), dict(kvco=-1e9), dict(cz=float("nan")), dict(ratio=0),
                                     dict(ratio=31.5), dict(delay_s=-1e-12), dict(mismatch=1.5),
                                     dict(delay_s=2.5e-9), dict(rz="9.9k")])
def test_bad_parameters_raise(changes):
    with pytest.raises(LoopError):
        design(**changes)


def test_bad_loop_inputs_raise():
    with pytest.raises(LoopError):
        PhaseLoop(design(), float("nan"), 0.0)
    with pytest.raises(LoopError):
        PhaseLoop(design(), 0.0, None)
    with pytest.raises(LoopError):
        PhaseLoop(design(), 4.0e-9, 0.0).step()
    with pytest.raises(LoopError):
        PhaseLoop(design(), 0.0, 0.0).run(0)
    with pytest.raises(LoopError):
        loop.settling_cycles([], 0.0, 1e-12)


def fine_step_errors(p, error, cycles, step=2e-12):
    """The same loop integrated in small time steps with a three-state PFD, as an independent check."""
    period, ratio = p.period, p.ratio
    nominal = ratio * p.f_ref
    system = np.array([[-1 / (p.rz * p.cp), 1 / (p.rz * p.cp), 1 / p.cp],
                       [1 / (p.rz * p.cz), -1 / (p.rz * p.cz), 0.0],
                       [0.0, 0.0, 0.0]])
    from scipy.linalg import expm
    advance = expm(system * step)
    volts = np.zeros(2)
    phase = (-(period + error) * nominal) % ratio - ratio
    state, pulses, feedback, time = None, [], [], 0.0
    references = [index * period for index in range(1, cycles + 2)]
    while len(feedback) < cycles:
        frequency = nominal + p.kvco * volts[0]
        after = phase + frequency * step
        edge = None
        if math.floor(after / ratio) > math.floor(phase / ratio):
            edge = time + (math.floor(after / ratio) * ratio - phase) / frequency
        current = sum(sign * p.i0 for start, stop, sign in pulses if start <= time < stop)
        volts = (advance @ np.array([*volts, current]))[:2]
        phase, time = after, time + step
        for reference in references:
            if time - step < reference <= time:
                if state == "dn":
                    pulses[-1][1], state = reference + p.delay_s, None
                elif state is None:
                    state = "up"
                    pulses.append([reference + p.delay_s, np.inf, 1])
        if edge is not None and edge > period / 2:
            feedback.append(edge)
            if state == "up":
                pulses[-1][1], state = edge + p.delay_s, None
            elif state is None:
                state = "dn"
                pulses.append([edge + p.delay_s, np.inf, -1])
    return np.array(feedback) - np.array(references[:cycles])


def test_cycle_model_agrees_with_fine_time_steps():
    p = design(i0=45e-6, rz=9.9e3, cz=6.8e-12, cp=0.45e-12, delay_s=80e-12)
    fine = fine_step_errors(p, 200e-12, 16)
    cycle = loop.phase_step_response(p, 200e-12, 16)
    assert np.max(np.abs(fine - cycle)) < 2e-12
    # the first correction alone is about 30 ps, so a factor of two would show
    assert 20e-12 < fine[0] - fine[1] < 40e-12


# ----------------------------------------------------------------------------
# Measured pump transfer
# ----------------------------------------------------------------------------

OFFSETS = np.array([-200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200]) * 1e-12


def test_transfer_of_a_linear_pump_is_its_current():
    charges = -0.05e-15 + 40e-6 * OFFSETS
    gain, curve = loop.pump_transfer(OFFSETS, charges)
    assert gain == pytest.approx(40e-6, rel=1e-9)
    assert [width for _, width in curve] == pytest.approx(list(OFFSETS), abs=1e-18)
    doubled, _ = loop.pump_transfer(OFFSETS, 2 * charges)
    assert doubled == pytest.approx(80e-6, rel=1e-9)


def test_transfer_gain_is_the_small_signal_slope_in_either_order():
    # 40 uA within 20 ps, then the full 60 uA beyond it
    charges = np.where(np.abs(OFFSETS) <= 20e-12, 40e-6 * OFFSETS,
                       np.sign(OFFSETS) * (0.8e-15 + 60e-6 * (np.abs(OFFSETS) - 20e-12)))
    gain, curve = loop.pump_transfer(OFFSETS, charges)
    reverse_gain, reverse_curve = loop.pump_transfer(OFFSETS[::-1], charges[::-1])
    assert gain == pytest.approx(40e-6, rel=1e-9) and reverse_gain == pytest.approx(gain)
    assert reverse_curve == curve
    p = design(i0=gain, width_curve=curve)
    assert p.width(200e-12) == pytest.approx((0.8e-15 + 60e-6 * 180e-12) / 40e-6)
    assert p.width(-100e-12) == pytest.approx(-(0.8e-15 + 60e-6 * 80e-12) / 40e-6)
    # straight on beyond the table along the last segment, at 60 uA
    assert p.width(300e-12) == pytest.approx(p.width(200e-12) + 100e-12 * 60 / 40)


def test_measured_widths_set_the_first_correction():
    ideal = design(i0=45e-6)
    curve = tuple((error, 0.8 * error) for error in OFFSETS)
    weak = design(i0=45e-6, width_curve=curve)
    same = design(i0=45e-6, width_curve=tuple((error, error) for error in OFFSETS))
    first = 200e-12 - PhaseLoop(ideal, 200e-12, 0.0).step()
    assert 200e-12 - PhaseLoop(same, 200e-12, 0.0).step() == pytest.approx(first, rel=1e-9)
    assert 200e-12 - PhaseLoop(weak, 200e-12, 0.0).step() == pytest.approx(0.8 * first, rel=2e-3)
    assert PhaseLoop(weak, -200e-12, 0.0).step() > -200e-12


def test_static_error_follows_the_measured_widths():
    curve = tuple((error, 0.5 * error) for error in OFFSETS)
    p = design(on_time_s=50e-12, mismatch=0.10, width_curve=curve)
    assert loop.static_phase_error_s(p) == pytest.approx(2 * -0.10 * 50e-12 / 0.95)


@pytest.mark.parametrize("charges", [
    -40e-6 * OFFSETS,
    np.where(OFFSETS == 0, np.nan, 40e-6 * OFFSETS),
    40e-6 * OFFSETS * np.where(OFFSETS == 100e-12, 3.0, 1.0),
    40e-6 * OFFSETS[:-1]])
def test_garbled_transfer_raises(charges):
    with pytest.raises(LoopError):
        loop.pump_transfer(OFFSETS, charges)


def test_transfer_without_zero_or_small_offsets_raises():
    far = np.array([-200, -100, 100, 200]) * 1e-12
    with pytest.raises(LoopError):
        loop.pump_transfer(far, 40e-6 * far)
    wide = np.array([-200, -100, 0, 100, 200]) * 1e-12
    with pytest.raises(LoopError):
        loop.pump_transfer(wide, 40e-6 * wide)


@pytest.mark.parametrize("curve", [((0.0, 0.0), (1e-12, 1e-12)), ((-1e-12, -1e-12), (0.0, 0.1e-12), (1e-12, 1e-12)),
                                   ((-1e-12, 1e-12), (0.0, 0.0), (1e-12, 2e-12)), "curve"])
def test_bad_width_curve_raises(curve):
    with pytest.raises(LoopError):
        design(width_curve=curve)


def test_the_model_imports_nothing_from_the_benches():
    import ast
    from pathlib import Path

    folder = Path(__file__).resolve().parent.parent / "model"
    sources = sorted(folder.glob("*.py"))
    assert len(sources) >= 5
    for path in sources:
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                assert (node.module or "").split(".")[0] != "benches", f"{path.name} imports from {node.module}"
            elif isinstance(node, ast.Import):
                assert all(alias.name.split(".")[0] != "benches" for alias in node.names), path.name
