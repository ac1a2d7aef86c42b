# ============================================================================
# test_pfd.py    Known answers for the PFD transfer and window figures
# ============================================================================

import math

import numpy as np
import pytest

from benches import pfd
from benches.measure import MeasurementError

CP, CZ = 0.45e-12, 6.8e-12
OFFSETS = np.array([-40, -20, -10, -5, -2, 0, 2, 5, 10, 20, 40]) * 1e-12


def linear(offsets, gain=50e-6, static=-0.05e-15):
    return static + gain * np.asarray(offsets)


# ----------------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------------

def test_charge_known_answer():
    time = np.linspace(0, 12e-9, 1201)
    vctrl = 0.35 + 1e-4 * np.floor(time / 4e-9)         # 0.1 mV a cycle on vctrl
    zmid = 0.35 + 2e-4 * np.floor(time / 4e-9)          # 0.2 mV a cycle on zmid
    charges = pfd.cycle_charges(time, vctrl, zmid, [2e-9, 6e-9, 10e-9], CP, CZ)
    assert charges == pytest.approx([CP * 1e-4 + CZ * 2e-4] * 2, rel=1e-9)


def test_charge_sign_follows_the_filter():
    time = np.linspace(0, 8e-9, 801)
    falling = 0.35 - 1e-4 * time / 8e-9
    assert pfd.cycle_charges(time, falling, falling, [1e-9, 7e-9], CP, CZ)[0] < 0


@pytest.mark.parametrize("marks", [[1e-9], [5e-9, 2e-9], [-1e-9, 2e-9], [2e-9, 9e-9]])
def test_charge_refuses_bad_marks(marks):
    time = np.linspace(0, 8e-9, 81)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, np.full_like(time, 0.35), np.full_like(time, 0.35), marks, CP, CZ)


def test_charge_refuses_garbled_input():
    time = np.linspace(0, 8e-9, 81)
    wave = np.full_like(time, 0.35)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, np.where(time > 4e-9, math.nan, wave), wave, [1e-9, 7e-9], CP, CZ)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, wave, wave, [1e-9, 7e-9], 0.0, CZ)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, wave[:-1], wave, [1e-9, 7e-9], CP, CZ)


# ----------------------------------------------------------------------------
# Gain near zero
# ----------------------------------------------------------------------------

def test_gain_of_a_linear_transfer_is_whole():
    ratio, gain = pfd.gain_near_zero_pct(OFFSETS, linear(OFFSETS))
    assert ratio == pytest.approx(100.0)
    assert gain == pytest.approx(50e-6)


def test_gain_of_a_dead_zone_is_caught():
    charges = np.where(np.abs(OFFSETS) < 3e-12, 0.0, 50e-6 * (OFFSETS - np.sign(OFFSETS) * 3e-12))
    ratio, gain = pfd.gain_near_zero_pct(OFFSETS, charges)
    assert ratio == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(50e-6 * 17 / 20)


def test_gain_near_zero_twice_the_far_gain():
    charges = np.where(np.abs(OFFSETS) <= 2e-12, 100e-6 * OFFSETS, 50e-6 * OFFSETS + np.sign(OFFSETS) * 0.1e-15)
    assert pfd.gain_near_zero_pct(OFFSETS, charges)[0] == pytest.approx(200.0 * 20 / 22, rel=1e-6)


def test_gain_takes_the_measured_offsets_in_either_order():
    measured = OFFSETS + np.where(OFFSETS > 0, -0.4e-12, 0.3e-12)
    charges = linear(measured)
    forward = pfd.gain_near_zero_pct(measured, charges)
    backward = pfd.gain_near_zero_pct(measured[::-1], charges[::-1])
    assert forward[0] == pytest.approx(100.0) and backward[0] == pytest.approx(100.0)


def test_gain_refuses_a_missing_or_far_offset():
    keep = np.abs(OFFSETS) != 2e-12
    with pytest.raises(MeasurementError):
        pfd.gain_near_zero_pct(OFFSETS[keep], linear(OFFSETS[keep]))
    moved = np.where(OFFSETS == 20e-12, 26e-12, OFFSETS)
    with pytest.raises(MeasurementError):
        pfd.gain_near_zero_pct(moved, linear(moved))


def test_gain_refuses_a_reversed_pump_or_garbled_charge():
    with pytest.raises(MeasurementError):
        pfd.gain_near_zero_pct(OFFSETS, -linear(OFFSETS))
    garbled = linear(OFFSETS)
    garbled[3] = math.nan
    with pytest.raises(MeasurementError):
        pfd.gain_near_zero_pct(OFFSETS, garbled)
    with pytest.raises(MeasurementError):
        pfd.gain_near_zero_pct(OFFSETS, linear(OFFSETS)[:-1])


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

def flags_for(offsets, early, late):
    return [int(early < offset < late) for offset in offsets]


SCAN = np.arange(-80, 81, 1.25) * 1e-12


@pytest.mark.parametrize("early, late", [(-50e-12, 35e-12), (-35e-12, 50e-12)])
def test_window_edges_unequal_in_either_order(early, late):
    found = pfd.window_edges(SCAN, flags_for(SCAN, early, late))
    assert found[0] == pytest.approx(early, abs=0.7e-12)
    assert found[1] == pytest.approx(late, abs=0.7e-12)
    shuffled = np.random.default_rng(3).permutation(SCAN.size)
    assert pfd.window_edges(SCAN[shuffled], np.array(flags_for(SCAN, early, late))[shuffled]) == found


def test_window_edge_is_the_midpoint_of_pass_and_miss():
    offsets = [0.0, 10e-12, 20e-12, 30e-12, 40e-12]
    assert pfd.window_edge(offsets, [1, 1, 1, 0, 0], 1) == pytest.approx(25e-12)
    assert pfd.window_edge([-value for value in offsets], [1, 1, 0, 0, 0], -1) == pytest.approx(-15e-12)


def test_window_refuses_bad_flags():
    offsets = [0.0, 10e-12, 20e-12, 30e-12]
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets, [1, 1, 1, 1], 1)           # never falls
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets, [1, 0, 1, 0], 1)           # rises again
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets, [0, 0, 0, 0], 1)           # low in phase
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets[1:], [1, 1, 0], 1)          # in phase untested
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets, [1, 1, 2, 0], 1)
    with pytest.raises(MeasurementError):
        pfd.window_edge(offsets, [1, 1, 0], 1)
    with pytest.raises(ValueError):
        pfd.window_edge(offsets, [1, 1, 0, 0], 0)


def test_levels_read_and_refuse_a_middle_level():
    time = np.linspace(0, 4e-9, 401)
    win = np.where(time < 2e-9, 0.0, 0.7)
    assert pfd.levels(time, win, [1e-9, 3e-9], 0.7).tolist() == [0, 1]
    with pytest.raises(MeasurementError):
        pfd.levels(time, np.full_like(time, 0.35), [1e-9], 0.7)
    with pytest.raises(MeasurementError):
        pfd.levels(time, win, [5e-9], 0.7)


# ----------------------------------------------------------------------------
# Pin offsets
# ----------------------------------------------------------------------------

def pulses(rises, stop=12e-9, step=0.5e-12, width=1e-9, vdd=0.7):
    time = np.arange(0, stop, step)
    signal = np.zeros_like(time)
    for rise in rises:
        signal[(time >= rise) & (time < rise + width)] = vdd
    return time, signal


def test_pin_offsets_known_answer_and_sign():
    time, ref = pulses([1e-9, 5e-9])
    _, fb = pulses([1e-9 + 20e-12, 5e-9 - 10e-12])
    measured = pfd.pin_offsets(time, {"ref": ref, "fb": fb}, 0.7, [20e-12, -10e-12])
    assert measured == pytest.approx([20e-12, -10e-12], abs=0.6e-12)


def test_pin_offsets_refuse_a_missing_edge_or_a_drift():
    time, ref = pulses([1e-9, 5e-9])
    _, fb = pulses([1e-9])
    with pytest.raises(MeasurementError):
        pfd.pin_offsets(time, {"ref": ref, "fb": fb}, 0.7, [0.0, 0.0])
    _, fb = pulses([1e-9, 5e-9 + 6e-12])
    with pytest.raises(MeasurementError):
        pfd.pin_offsets(time, {"ref": ref, "fb": fb}, 0.7, [0.0, 0.0])


# ----------------------------------------------------------------------------
# Decks at another code and tap
# ----------------------------------------------------------------------------

CODE_LINES = "\n".join(f"Rcode{bit} code{bit} {'vdd' if pfd.CODE >> bit & 1 else 'vss'} 1k" for bit in range(7, -1, -1))
TAP_LINES = "Rtap_high vdd tap {20k*r_scale}\nRtap_low tap vss {20k*r_scale}"


def tied(text):
    return {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("Rcode")}


@pytest.mark.parametrize("code", [18, 97, 200])
def test_with_code_ties_every_bit(code):
    found = tied(pfd.with_code(f"* deck\n{CODE_LINES}\n.end\n", code))
    assert found == {f"Rcode{bit}": "vdd" if code >> bit & 1 else "vss" for bit in range(8)}
    assert found != tied(CODE_LINES)


@pytest.mark.parametrize("code", [0, 256, 3.0, True])
def test_with_code_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        pfd.with_code(CODE_LINES, code)


def test_with_code_refuses_a_deck_without_the_code_pins():
    with pytest.raises(ValueError):
        pfd.with_code("\n".join(CODE_LINES.splitlines()[:-1]), 18)


def test_with_tap_divides_for_the_voltage_in_either_direction():
    for vctrl, high, low in ((0.42, "{16k*r_scale}", "{24k*r_scale}"), (0.28, "{24k*r_scale}", "{16k*r_scale}")):
        lines = pfd.with_tap(TAP_LINES, vctrl, 0.70).splitlines()
        assert lines == [f"Rtap_high vdd tap {high}", f"Rtap_low tap vss {low}"]


def test_with_tap_refuses_a_rail_or_a_missing_string():
    with pytest.raises(ValueError):
        pfd.with_tap(TAP_LINES, 0.69, 0.70)
    with pytest.raises(ValueError):
        pfd.with_tap(TAP_LINES.splitlines()[0], 0.35, 0.70)


def test_train_charge_leaves_out_the_first_pulse():
    assert pfd.train_charge([-5.1e-15, -6.3e-15, -6.5e-15, -6.7e-15]) == pytest.approx(-6.5e-15)
    assert pfd.train_charge([1e-15, 3e-15]) == pytest.approx(3e-15)


@pytest.mark.parametrize("charges", [[1e-15], [], [1e-15, float("nan")], [[1e-15, 2e-15]]])
def test_train_charge_refuses_a_short_or_garbled_train(charges):
    with pytest.raises(MeasurementError):
        pfd.train_charge(charges)


# ----------------------------------------------------------------------------
# Shunt retry
# ----------------------------------------------------------------------------

def fake_ngspice(monkeypatch, tmp_path, passes_with, message=pfd.NO_OPERATING_POINT):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if f"rshunt={passes_with}" in text:
            return "done"
        (tmp_path / f"{name}.log").write_text(f"Error: The {message} successfully.\n")
        raise pfd.ngspice.SimulationError(f"{name}: ngspice failed")

    monkeypatch.setattr(pfd.ngspice, "run", run)
    return decks


def test_shunt_retry_takes_the_next_shunt(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, tmp_path, pfd.SHUNTS[1])
    assert pfd.run_shunted(f".options {pfd.ACCURATE}\n", tmp_path, "deck") == "done"
    assert len(decks) == 2 and f"rshunt={pfd.SHUNTS[1]}" in decks[1]
    assert (tmp_path / f"deck.rshunt{pfd.SHUNTS[0]}.log").exists()


def test_shunt_retry_raises_after_the_last_shunt(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, tmp_path, "none")
    with pytest.raises(pfd.ngspice.SimulationError):
        pfd.run_shunted(f".options {pfd.ACCURATE}\n", tmp_path, "deck")
    assert len(decks) == len(pfd.SHUNTS)


def test_shunt_retry_leaves_other_errors_alone(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, tmp_path, pfd.SHUNTS[1], message="timestep too small")
    with pytest.raises(pfd.ngspice.SimulationError):
        pfd.run_shunted(f".options {pfd.ACCURATE}\n", tmp_path, "deck")
    assert len(decks) == 1
