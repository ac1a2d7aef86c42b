# ============================================================================
# test_bias.py    Start-up time arithmetic of the bias bench
# ============================================================================

import re

import numpy as np
import pytest

from benches import pump
from benches.bias import StartError, settle_time
from benches.ngspice import ROOT

TIME = np.linspace(0, 4e-6, 4001)


def ramp(start, rise, final):
    """Zero until start, then a linear rise over rise seconds to final."""
    return final * np.clip((TIME - start) / rise, 0, 1)


def test_known_answer():
    # 10 uA reached at 1.5 us after a 1 us rise: within 10% from 1.4 us
    latest, finals = settle_time(TIME, {"a": ramp(0.5e-6, 1e-6, 10e-6)})
    assert latest == pytest.approx(1.4e-6, abs=2e-9)
    assert finals["a"] == pytest.approx(10e-6)


def test_latest_current_wins_in_either_order():
    early, late = ramp(0.2e-6, 0.5e-6, 8e-6), ramp(1.0e-6, 1e-6, 12e-6)
    assert settle_time(TIME, {"a": early, "b": late})[0] == pytest.approx(1.9e-6, abs=2e-9)
    assert settle_time(TIME, {"a": late, "b": early})[0] == pytest.approx(1.9e-6, abs=2e-9)


def test_overshoot_counts_until_it_returns():
    current = ramp(0.2e-6, 0.2e-6, 10e-6)
    current[(TIME > 1.0e-6) & (TIME < 2.0e-6)] = 12e-6
    assert settle_time(TIME, {"a": current})[0] == pytest.approx(2.0e-6, abs=2e-9)


def test_never_started_or_bad_input_raises():
    with pytest.raises(StartError):
        settle_time(TIME, {"a": np.full_like(TIME, 1e-9)})
    with pytest.raises(StartError):
        settle_time(TIME, {"a": ramp(0, 8e-6, 10e-6)})
    with pytest.raises(StartError):
        settle_time(TIME, {"a": ramp(0.5e-6, 1e-6, 10e-6)[:-5]})
    with pytest.raises(StartError):
        settle_time(TIME, {})
    bad = ramp(0.5e-6, 1e-6, 10e-6)
    bad[100] = np.nan
    with pytest.raises(StartError):
        settle_time(TIME, {"a": bad})


# ----------------------------------------------------------------------------
# Bias devices in the pump's mismatch runs
# ----------------------------------------------------------------------------

def test_every_bias_transistor_is_perturbed():
    text = (ROOT / "spice" / "pll_bias.sp").read_text()
    lines = [line.split()[0].lower() for line in text.splitlines() if re.match(r"^N\w+\s", line)]
    found = {key: (length, fins) for key, length, fins in pump.cell_devices(pump.netlist_text())}
    assert "nvco" in lines and len(lines) > 10
    assert {("pll_bias", name) for name in lines if name != "nvco"} <= set(found)
    assert ("pll_bias", "nvco") not in found
    assert found[("pll_bias", "nv")] == found[("pll_bias", "npump")]


def test_tracking_dac_is_a_cell_of_its_own():
    # The DAC sits on the mirror gate that pll_bias brings out, and the pump's copies leave it out.
    bias = pump.subcircuit((ROOT / "spice" / "pll_bias.sp").read_text(), "pll_bias")
    dac = pump.subcircuit((ROOT / "spice" / "pll_trkdac.sp").read_text(), "pll_trkdac")
    assert bias[0].split()[2:] == ["vdd", "vss", "ib_amp", "ib_vco", "iu_pump", "vbp"]
    assert not any(line.lower().startswith("ntrk") for line in bias)
    assert dac[0].split()[2:4] == ["vdd", "vss"] and dac[0].split()[4:6] == ["vbp", "ib_vco"]
    assert not any(key[1].startswith("ntrk") for key, _, _ in pump.cell_devices(pump.netlist_text()))


def test_bias_offset_moves_its_own_copy_only():
    block = pump.subcircuit((ROOT / "spice" / "pll_bias.sp").read_text(), "pll_bias")
    text = pump.with_offsets(block, "bias_m1", {"npump": 1e-3})
    assert text.splitlines()[0].startswith(".subckt bias_m1 ")
    marked = [line for line in text.splitlines() if "delvtrand" in line]
    assert len(marked) == 1 and marked[0].startswith("Npump ")


def test_garbled_bias_netlist_raises():
    with pytest.raises(ValueError):
        pump.cell_devices(".subckt pll_pump a\nNa a a 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
                          ".subckt pll_bias a\nNv a a 0 0 pmos_lvt l=960n\n.ends")
