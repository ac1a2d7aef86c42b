# ============================================================================
# test_pump.py    Known answers for the pump mismatch bench
# ============================================================================

import numpy as np
import pytest

from benches import measure, pump

BLOCK = """.subckt pll_pump vdd vss a b
Nbig a b vss vss nmos_lvt l=80n nfin=72 asej=1e-15 adej=1e-15 psej=1u pdej=1u  ; matched
Nsmall b b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1u pdej=1u
Cw_a a vss {0.15f*wire_scale}
.ends pll_pump""".splitlines()


# ----------------------------------------------------------------------------
# Netlist handling
# ----------------------------------------------------------------------------

def test_sigma_follows_area():
    assert pump.sigma_vt(20e-9, 1) == pytest.approx(15e-3)
    assert pump.sigma_vt(80e-9, 72) == pytest.approx(15e-3 / np.sqrt(288))
    with pytest.raises(ValueError):
        pump.sigma_vt(0, 4)


def test_devices_read_length_and_fins():
    assert pump.devices(BLOCK) == [("nbig", pytest.approx(80e-9), 72), ("nsmall", pytest.approx(20e-9), 1)]


def test_device_without_fins_raises():
    with pytest.raises(ValueError):
        pump.devices([".subckt pll_pump a", "Nbad a a 0 0 nmos_lvt l=20n", ".ends"])


def test_offsets_land_on_their_device_only():
    text = pump.with_offsets(BLOCK, "pump_m3", {"nsmall": -2e-3})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt pump_m3 ")
    assert lines[-1] == ".ends pump_m3"
    assert "delvtrand=-2.000000e-03" in lines[2] and "delvtrand" not in lines[1]
    assert lines[2].index("delvtrand") < lines[2].index(";") if ";" in lines[2] else True


def test_unknown_device_raises():
    with pytest.raises(ValueError):
        pump.with_offsets(BLOCK, "copy", {"nmissing": 1e-3})


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError):
        pump.subcircuit("\n".join(BLOCK), "pll_taps")


def test_seeds_are_fixed_and_scaled():
    found = pump.devices(BLOCK)
    first = pump.monte_carlo_offsets(found, 7)
    assert first == pump.monte_carlo_offsets(found, 7)
    assert first != pump.monte_carlo_offsets(found, 8)
    draws = np.array([pump.monte_carlo_offsets(found, seed)["nsmall"] for seed in range(1, 2001)])
    assert draws.std() == pytest.approx(15e-3, rel=0.08)


def test_perturbation_moves_one_device_by_its_sigma():
    cases = pump.perturbation_offsets(pump.devices(BLOCK))
    assert cases[0] == {}
    assert cases[1] == {"nbig": pytest.approx(15e-3 / np.sqrt(288))}
    assert len(cases) == 3


# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

def test_phase_error_sign_and_scale():
    error, current = pump.phase_error(100e-12, -102e-6, 98e-6, 0, 0, 0.35, 0.35)
    assert error == pytest.approx(4e-12)
    assert current == pytest.approx(100e-6)
    error, _ = pump.phase_error(100e-12, -98e-6, 102e-6, 0, 0, 0.35, 0.35)
    assert error == pytest.approx(-4e-12)


def test_phase_error_moves_drains_to_vctrl():
    # dummy 10 mV above vctrl: at vctrl UP gains 1 uA and DN loses 1 uA
    error, _ = pump.phase_error(100e-12, -100e-6, 100e-6, -100e-6, 100e-6, 0.36, 0.35)
    assert error == pytest.approx(2e-12)


def test_phase_error_rejects_a_dead_pump():
    with pytest.raises(measure.MeasurementError):
        pump.phase_error(100e-12, 0.0, 100e-6, 0, 0, 0.35, 0.35)


def test_perturbation_sigma_is_root_sum_square():
    errors = np.array([[1.0], [4.0], [-3.0]])
    assert pump.perturbation_sigma(errors)[0] == pytest.approx(5.0)
    with pytest.raises(measure.MeasurementError):
        pump.perturbation_sigma(errors[:1])


def test_sigma_error_in_both_orders():
    assert pump.sigma_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert pump.sigma_error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)
    with pytest.raises(measure.MeasurementError):
        pump.sigma_error_pct(1.0, 0.0)


def test_pulse_widths_of_a_known_train():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.where((time % 2e-9 > 0.5e-9) & (time % 2e-9 < 0.6e-9), 0.7, 0.0)
    widths = pump.pulse_widths(time, signal, 0.35)
    assert widths == pytest.approx(np.full(5, 100e-12), abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        pump.pulse_widths(time, np.zeros_like(time), 0.35)


def test_window_levels_follow_vdd():
    assert pump.window_levels(0.665) == pytest.approx((0.15, 0.3325, 0.515))


def test_node_voltages_by_code_and_missing():
    log = "xp0_0.ng = 2.5e-01\nxbias0_0.bn = 3.0e-01\niu0_0 = 2.2e-01\nib0_0 = 2.9e-01\niv0_0 = 3.1e-01\n"
    found = pump.node_voltages(log, 1)
    assert found[0]["xp"] == {"ng": 0.25}
    assert found[0][""] == {"iu": 0.22, "ib": 0.29, "iv": 0.31}
    with pytest.raises(Exception):
        pump.node_voltages(log, 2)
    with pytest.raises(Exception):
        pump.node_voltages("garbled", 1)
