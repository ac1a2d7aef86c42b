# ============================================================================
# test_jitter.py    ISF, loop shaping and integral of the jitter estimate
# ============================================================================

import math

import numpy as np
import pytest

from benches import isf, noise
from model import jitter
from model.loop import LoopParameters

GOLDEN = (math.sqrt(5) - 1) / 2


def spread_phases(count=24):
    return np.mod(0.13 + GOLDEN * np.arange(count), 1.0)


def nominal_loop():
    return LoopParameters(i0=100e-6, kvco=4e9, rz=9.9e3, cz=6.8e-12, cp=0.45e-12, ratio=31, f_ref=250e6,
                          delay_s=50e-12)


# ----------------------------------------------------------------------------
# ISF arithmetic
# ----------------------------------------------------------------------------

def test_sinusoidal_isf_gives_its_rms():
    phases = spread_phases()
    values = 3.0 * np.sin(2 * np.pi * phases)
    assert isf.rms(phases, values) == pytest.approx(3.0 / math.sqrt(2), rel=0.02)
    assert isf.rms(phases, 2 * values) == pytest.approx(2 * 3.0 / math.sqrt(2), rel=0.02)


def test_interpolation_wraps_around_the_cycle():
    phases = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    values = np.array([1.0, 0.0, 0.0, 0.0, 3.0])
    assert isf.periodic_interpolation(phases, values, [0.0])[0] == pytest.approx(2.0)
    assert isf.periodic_interpolation(phases, values, [1.05])[0] == pytest.approx(1.5)


def test_kick_response_reads_phase_and_signed_shift():
    period = 130e-12
    reference = 1e-10 + period * np.arange(60)
    kicks = np.array([1.05e-9, 2.02e-9, 3.1e-9])
    steps = np.array([-0.3e-12, 0.5e-12, 0.0])
    kicked = reference.copy()
    for kick, step in zip(kicks, steps):
        kicked[reference > kick + period / 2] += step
    phases, shifts, found_period = isf.kick_response(reference, kicked, kicks)
    assert found_period == pytest.approx(period)
    assert shifts == pytest.approx(-2 * np.pi * steps / period)
    assert shifts[0] > 0 and shifts[1] < 0
    expected = [((kick - 1e-10) % period) / period for kick in kicks]
    assert phases == pytest.approx(expected, abs=0.01)


def test_kick_response_of_drifting_or_garbled_copies_raises():
    period = 130e-12
    reference = 1e-10 + period * np.arange(60)
    with pytest.raises(isf.IsfError):
        isf.kick_response(reference, reference + 0.3 * period, [1e-9, 2e-9])
    with pytest.raises(isf.IsfError):
        isf.kick_response(reference, reference, [2e-9, 1e-9])
    with pytest.raises(isf.IsfError):
        isf.kick_response(reference[:5], reference[:5], [1e-9, 2e-9])


def test_isf_with_nan_gap_or_too_few_points_raises():
    phases = spread_phases()
    values = np.sin(2 * np.pi * phases)
    values[3] = np.nan
    with pytest.raises(isf.IsfError):
        isf.rms(phases, values)
    with pytest.raises(isf.IsfError):
        isf.rms([0.1, 0.2, 0.3, 0.4, 0.5], np.ones(5))
    with pytest.raises(isf.IsfError):
        isf.rms([0.1, 0.2], [1.0, 2.0])


def test_cyclostationary_white_and_flicker():
    frequencies = np.array([1e5, 1e6])
    points = 8
    sensitivity = np.full(points, 2e13)
    thermal = np.full(points, 1e-22)
    found = isf.cyclostationary(sensitivity, thermal, np.zeros((points, 2)), frequencies)
    assert found == pytest.approx((2e13) ** 2 * 1e-22 / (2 * np.pi * frequencies) ** 2)

    # a source on for half the cycle, where the ISF is positive, upconverts its flicker by (mean)^2
    sensitivity = np.where(np.arange(points) < points // 2, 1e13, -1e13)
    flicker = np.zeros((points, 2))
    flicker[: points // 2] = 4e-20
    found = isf.cyclostationary(sensitivity, np.zeros(points), flicker, frequencies)
    assert found == pytest.approx((0.5 * 1e13 * 2e-10) ** 2 / (2 * np.pi * frequencies) ** 2)

    # the same flicker on all cycle long meets an ISF of zero mean and vanishes
    found = isf.cyclostationary(sensitivity, np.zeros(points), np.full((points, 2), 4e-20), frequencies)
    assert found == pytest.approx([0.0, 0.0], abs=1e-30)


def test_cyclostationary_garbled_raises():
    with pytest.raises(isf.IsfError):
        isf.cyclostationary(np.ones(4), np.ones(3), np.ones((4, 2)), [1e5, 1e6])
    with pytest.raises(isf.IsfError):
        isf.cyclostationary(np.ones(4), -np.ones(4), np.ones((4, 2)), [1e5, 1e6])


# ----------------------------------------------------------------------------
# Integral
# ----------------------------------------------------------------------------

def test_flat_spectrum_integral():
    frequencies = np.logspace(4, 8, 2001)
    density = np.full(frequencies.size, 1e-12)
    carrier = 7.75e9
    expected = 1e12 * math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * np.pi * carrier)
    assert jitter.integrated_ps(frequencies, density, carrier) == pytest.approx(expected, rel=1e-4)
    assert jitter.integrated_ps(frequencies, 4 * density, carrier) == pytest.approx(2 * expected, rel=1e-4)


def test_integrate_sums_sources_in_power():
    frequencies = np.logspace(3, 9, 61)
    parameters = nominal_loop()
    one = jitter.Source("one", "vco", frequencies, np.full(frequencies.size, 1e-11))
    two = jitter.Source("two", "vco", frequencies, np.full(frequencies.size, 3e-11))
    result = jitter.integrate([one, two], parameters)
    assert result["by_source_ps"]["two"] == pytest.approx(math.sqrt(3) * result["by_source_ps"]["one"], rel=1e-6)
    assert result["jitter_ps"] == pytest.approx(2 * result["by_source_ps"]["one"], rel=1e-6)


def test_garbled_sources_raise():
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(jitter.JitterError):
        jitter.Source("bad", "vco", frequencies, -np.ones(frequencies.size))
    with pytest.raises(jitter.JitterError):
        jitter.Source("bad", "supply", frequencies, np.ones(frequencies.size))
    with pytest.raises(jitter.JitterError):
        jitter.Source("bad", "vco", frequencies[::-1], np.ones(frequencies.size))
    short = jitter.Source("short", "vco", np.logspace(5, 9, 41), np.ones(41))
    with pytest.raises(jitter.JitterError):
        jitter.integrate([short], nominal_loop())
    good = jitter.Source("good", "vco", frequencies, np.ones(frequencies.size))
    with pytest.raises(jitter.JitterError):
        jitter.integrate([good, good], nominal_loop())
    with pytest.raises(jitter.JitterError):
        jitter.integrate([], nominal_loop())
    with pytest.raises(jitter.JitterError):
        jitter.integrate([good], {"i0": 1e-4})
    with pytest.raises(jitter.JitterError):
        jitter.integrated_ps([1e4, 1e5], [1.0, np.nan], 7.75e9)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def test_ring_noise_is_high_passed():
    parameters = nominal_loop()
    factor = jitter.output_factor("vco", parameters, np.array([1e4, 1e5, 1e9]))
    assert factor[0] < 1e-6
    assert factor[0] < factor[1] < 1e-2
    assert factor[2] == pytest.approx(1.0, abs=0.01)


def test_reference_noise_is_low_passed_and_multiplied():
    parameters = nominal_loop()
    carrier = 2 * np.pi * parameters.ratio * parameters.f_ref
    factor = jitter.output_factor("reference", parameters, np.array([1e4, 1e9]))
    assert factor[0] == pytest.approx(carrier ** 2, rel=1e-3)
    assert factor[1] < 1e-3 * carrier ** 2


def test_pump_noise_at_low_offsets_is_referred_by_the_pfd_gain():
    parameters = nominal_loop()
    factor = jitter.output_factor("pump", parameters, np.array([1e3]))
    assert factor[0] == pytest.approx((2 * np.pi * parameters.ratio / parameters.i0) ** 2, rel=1e-3)
    doubled = jitter.output_factor("pump", parameters.replace(i0=2 * parameters.i0), np.array([1e3]))
    assert doubled[0] == pytest.approx(factor[0] / 4, rel=1e-2)


def test_unknown_kind_raises():
    with pytest.raises(jitter.JitterError):
        jitter.output_factor("supply", nominal_loop(), np.array([1e6]))


# ----------------------------------------------------------------------------
# Edges, duty and netlists
# ----------------------------------------------------------------------------

def test_edge_timing_noise():
    thermal, current, slope, vdd, rate = 1e-23, 50e-6, 5e10, 0.7, 250e6
    window = 0.35 / slope
    found = jitter.edge_timing_noise(thermal, np.zeros(3), slope, current, vdd, rate)
    assert found == pytest.approx(np.full(3, thermal * window / (current ** 2 * rate)))
    falling = jitter.edge_timing_noise(thermal, np.zeros(3), -slope, -current, vdd, rate)
    assert falling == pytest.approx(found)
    assert jitter.edge_timing_noise(thermal, np.zeros(3), slope, 2 * current, vdd, rate) == pytest.approx(found / 4)
    flicker = jitter.edge_timing_noise(0.0, np.array([1e-20]), slope, current, vdd, rate)
    assert flicker == pytest.approx([1e-20 * window ** 2 / current ** 2])
    with pytest.raises(jitter.JitterError):
        jitter.edge_timing_noise(thermal, np.zeros(3), 0.0, current, vdd, rate)
    with pytest.raises(jitter.JitterError):
        jitter.edge_timing_noise(float("nan"), np.zeros(3), slope, current, vdd, rate)


def test_duty_cycled_noise():
    assert jitter.duty_cycled(4.0, np.array([8.0]), 0.25) == pytest.approx([1.0 + 0.5])
    with pytest.raises(jitter.JitterError):
        jitter.duty_cycled(4.0, np.array([8.0]), 1.5)


def test_flatten_names_gates_and_devices():
    text = """
.subckt inv a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a s 0 nmos_lvt l=20n nfin=2
Ns s en 0 0 nmos_lvt l=20n nfin=2
.ends
"""
    cells = noise.subcircuits(text)
    body = "Vsup vdd 0 0.7\nX1 in out vdd inv\nNl out2 out 0 0 nmos_lvt l=20n nfin=1"
    gates, nodes, devices = noise.flatten(cells, noise.bench_lines(body))
    assert gates == {"in", "x1.en", "out"}
    assert "x1.s" in nodes and "x1.s" not in gates
    assert devices == ["n.x1.np", "n.x1.nn", "n.x1.ns", "nl"]
    assert noise.driven(body) == {"vdd"}
    with pytest.raises(jitter.JitterError):
        noise.flatten(cells, noise.bench_lines("X1 in out inv"))
    with pytest.raises(jitter.JitterError):
        noise.flatten(cells, noise.bench_lines("X1 in out vdd nosuch"))


def test_budget_rows_add_in_power():
    rows = jitter.budget_rows({"ring_thermal": 3.0, "ring_flicker": 4.0, "pump": 1.0})
    assert rows["ring"] == pytest.approx(5.0)
    assert rows["pump"] == pytest.approx(1.0)
    assert rows["rz"] == 0.0


def test_source_interpolates_power_laws_exactly():
    frequencies = np.array([1e4, 1e6, 1e8])
    source = jitter.Source("ring", "vco", frequencies, 1e-2 / frequencies ** 2)
    assert source.at([1e5, 1e7]) == pytest.approx([1e-12, 1e-16])
    with pytest.raises(jitter.JitterError):
        source.at([1e3])
