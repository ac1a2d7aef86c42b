# ============================================================================
# test_jitter.py    ISF, loop shaping and integral of the jitter estimate
# ============================================================================

import math

import numpy as np
import pytest

from benches import isf, ngspice, noise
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


# ----------------------------------------------------------------------------
# Supply noise
# ----------------------------------------------------------------------------

def test_flat_supply_noise_through_a_first_order_high_pass():
    # K^2 e^2 / f^2 times f^2 / (f^2 + fc^2) integrates to K^2 e^2 (atan(f2/fc) - atan(f1/fc)) / fc
    corner, sensitivity, density, carrier = 10e6, 7.2e9, 1e-7, 7.75e9
    frequencies = jitter.grid((1e5, 1e8), points=4000)
    high_pass = frequencies ** 2 / (frequencies ** 2 + corner ** 2)
    noise_density = jitter.supply_phase_noise(frequencies, density, sensitivity, high_pass)
    power = (sensitivity * density) ** 2 * (math.atan(1e8 / corner) - math.atan(1e5 / corner)) / corner
    expected = 1e12 * math.sqrt(power) / (2 * math.pi * carrier)
    assert jitter.integrated_ps(frequencies, noise_density, carrier) == pytest.approx(expected, rel=1e-4)
    doubled = jitter.supply_phase_noise(frequencies, 2 * density, sensitivity, high_pass)
    assert jitter.integrated_ps(frequencies, doubled, carrier) == pytest.approx(2 * expected, rel=1e-4)


def test_supply_noise_far_above_the_loop_passes_unfiltered():
    # 1 - H is 1 far above the crossover, so the jitter is K e sqrt(1/f1 - 1/f2) / (2 pi f0)
    loop = nominal_loop()
    low, high = 3e8, 1e9
    found = jitter.supply_jitter_ps(loop, 1e-6, 7.2e9, noise_band=(low, high), band=(low, high))
    expected = 1e12 * 7.2e9 * 1e-6 * math.sqrt(1 / low - 1 / high) / (2 * math.pi * 31 * 250e6)
    assert found == pytest.approx(expected, rel=0.01)
    assert jitter.supply_jitter_ps(loop, 2e-6, 7.2e9, noise_band=(low, high), band=(low, high)) == \
        pytest.approx(2 * expected, rel=0.01)


def test_supply_noise_counts_only_the_overlap_of_the_bands():
    loop = nominal_loop()
    inside = jitter.supply_jitter_ps(loop, 1e-6, 7.2e9, band=(1e5, 1e8))
    assert jitter.supply_jitter_ps(loop, 1e-6, 7.2e9) == pytest.approx(inside, rel=1e-3)
    assert jitter.supply_jitter_ps(loop, 1e-6, 7.2e9, band=(1e5, 1e9)) > inside
    with pytest.raises(jitter.JitterError):
        jitter.supply_jitter_ps(loop, 1e-6, 7.2e9, noise_band=(2e8, 1e9))


def test_supply_sensitivity_follows_the_bias_below_its_corner():
    found = jitter.supply_sensitivity(np.array([1.0, 64e3, 1e9]), 7.2e9, 14.3e9)
    # at the corner 7.2 + 7.1 / (1 + j) GHz/V
    assert found == pytest.approx([14.3e9, math.hypot(10.75e9, 3.55e9), 7.2e9], rel=1e-4)
    swapped = jitter.supply_sensitivity(np.array([1.0, 1e9]), 14.3e9, 7.2e9)
    assert swapped == pytest.approx([7.2e9, 14.3e9], rel=1e-4)
    assert jitter.supply_sensitivity(np.array([1.0, 1e9]), 7.2e9) == pytest.approx([7.2e9, 7.2e9])


def test_doubling_density_doubles_the_other_sources():
    loop = nominal_loop()
    density = jitter.doubling_density(loop, 1.2, 7.2e9)
    supply = jitter.supply_jitter_ps(loop, density, 7.2e9)
    assert math.hypot(1.2, supply) == pytest.approx(2 * 1.2, rel=1e-6)
    assert jitter.doubling_density(loop, 1.2, 14.4e9) == pytest.approx(density / 2, rel=1e-6)
    assert jitter.doubling_density(loop, 2.4, 7.2e9) == pytest.approx(2 * density, rel=1e-6)


def test_bias_following_below_64_khz_leaves_the_density_within_a_tenth_of_a_percent():
    # design loops at N = 31 with KVCO, held and following sensitivities of the architecture and the
    # oscillator bench (GHz/V), each corner
    for name, kvco, held, following in (("tt_0p70V_25C", 4.4, 7.2, 14.3), ("ss_0p665V_125C", 2.8, 6.1, 14.3),
                                        ("ff_0p735V_m40C", 5.8, 3.6, 10.6)):
        loop = jitter.design_parameters(ngspice.current_corner(name), kvco * 1e9, 77e-12, 113e-12)
        held_only = jitter.doubling_density(loop, 1.2, held * 1e9)
        both = jitter.doubling_density(loop, 1.2, held * 1e9, following * 1e9)
        assert both == pytest.approx(held_only, rel=1e-3)


def test_garbled_supply_noise_inputs_raise():
    loop = nominal_loop()
    frequencies = np.array([1e5, 1e6, 1e7])
    with pytest.raises(jitter.JitterError):
        jitter.supply_jitter_ps(loop, -1e-6, 7.2e9)
    with pytest.raises(jitter.JitterError):
        jitter.supply_jitter_ps(loop, 1e-6, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.supply_jitter_ps(None, 1e-6, 7.2e9)
    with pytest.raises(jitter.JitterError):
        jitter.doubling_density(loop, 0.0, 7.2e9)
    with pytest.raises(jitter.JitterError):
        jitter.supply_sensitivity(frequencies, 7.2e9, math.nan)
    with pytest.raises(jitter.JitterError):
        jitter.supply_phase_noise(frequencies, 1e-6, 7.2e9, np.ones(2))
    with pytest.raises(jitter.JitterError):
        jitter.supply_phase_noise(np.array([0.0, 1e6]), 1e-6, 7.2e9, 1.0)
