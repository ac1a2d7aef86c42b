# ============================================================================
# test_replica.py    Replica offset, prescaler count and replica decks
# ============================================================================

import re

import numpy as np
import pytest

from benches import blocks, loop, measure, ngspice, osc
from benches.osc import BandError

CORNER = ngspice.Corner("tt_0p70V_25C", "tt", 0.70, 25.0)
TAPS = np.array([0.0, 10.0, 21.0, 31.0])


def band(low, high):
    return TAPS, low + (high - low) * TAPS / 31


def divided(frequency, ratio, cycles, start=0.0):
    """Rising edges of an input at frequency and of an output that rises on every ratio-th of them."""
    inputs = start + np.arange(cycles) / frequency
    return inputs, inputs[ratio - 1::ratio] + 10e-12


# ----------------------------------------------------------------------------
# Replica offset
# ----------------------------------------------------------------------------

def test_offset_is_the_largest_either_way():
    ring = [7.0e9, 8.0e9]
    assert osc.replica_offset_pct(ring, [7.07e9, 7.84e9]) == pytest.approx(2.0)
    assert osc.replica_offset_pct(ring[::-1], [7.84e9, 7.07e9]) == pytest.approx(2.0)
    assert osc.replica_offset_pct(ring, [6.86e9, 8.08e9]) == pytest.approx(2.0)


def test_offset_of_wrong_input_fails():
    with pytest.raises(BandError):
        osc.replica_offset_pct([7e9, 8e9], [7e9])
    with pytest.raises(BandError):
        osc.replica_offset_pct([], [])
    with pytest.raises(BandError):
        osc.replica_offset_pct([7e9, np.nan], [7e9, 8e9])
    with pytest.raises(BandError):
        osc.replica_offset_pct([7e9, 8e9], [7e9, -8e9])


# ----------------------------------------------------------------------------
# Prescaler count
# ----------------------------------------------------------------------------

def test_division_by_eight_is_clean():
    inputs, outputs = divided(8e9, 8, 200)
    windows = [(0.0, 10e-9), (10e-9, 24e-9)]
    assert osc.prescale_errors(inputs, outputs, windows) == 0


def test_division_by_seven_or_four_is_caught():
    for ratio in (7, 9, 4, 16):
        inputs, outputs = divided(8e9, ratio, 200)
        assert osc.prescale_errors(inputs, outputs, [(0.0, 10e-9), (10e-9, 24e-9)]) == 2


def test_one_swallowed_edge_fails_its_window_only():
    inputs, outputs = divided(8e9, 8, 200)
    outputs = np.delete(outputs, 15)
    assert osc.prescale_errors(inputs, outputs, [(0.0, 10e-9), (10e-9, 24e-9)]) == 1
    assert osc.prescale_errors(inputs, np.delete(divided(8e9, 8, 200)[1], 3), [(0.0, 10e-9), (10e-9, 24e-9)]) == 1


def test_a_stopped_prescaler_fails():
    inputs, outputs = divided(8e9, 8, 200)
    assert osc.prescale_errors(inputs, outputs[:2], [(0.0, 10e-9), (10e-9, 24e-9)]) == 2
    assert osc.prescale_errors(inputs, np.array([]), [(0.0, 10e-9)]) == 1


def test_a_short_or_garbled_window_cannot_be_judged():
    inputs, outputs = divided(8e9, 8, 200)
    with pytest.raises(BandError):
        osc.prescale_errors(inputs, outputs, [(0.0, 8e-9)])
    with pytest.raises(BandError):
        osc.prescale_errors(inputs, outputs, [])
    with pytest.raises(BandError):
        osc.prescale_errors(inputs[::-1], outputs, [(0.0, 10e-9)])
    with pytest.raises(BandError):
        osc.prescale_errors(inputs, np.append(outputs, np.nan), [(0.0, 10e-9)])


def test_windows_hold_nine_output_periods():
    windows = osc.prescale_windows([8e9, 10e9], [0.0, 3.5])
    assert windows[0] == pytest.approx((1.0, 1.0 + 1.05 * 72 / 8))
    assert windows[1][0] == pytest.approx(windows[0][1] + 3.5)
    assert windows[1][1] - windows[1][0] == pytest.approx(1.05 * 72 / 10)
    inputs, outputs = divided(8e9, 8, 200, start=1.0e-9)
    assert osc.prescale_errors(inputs, outputs, [(start * 1e-9, stop * 1e-9) for start, stop in windows[:1]]) == 0
    with pytest.raises(BandError):
        osc.prescale_windows([8e9], [0.0, 1.0])
    with pytest.raises(BandError):
        osc.prescale_windows([-8e9], [0.0])


# ----------------------------------------------------------------------------
# Test frequency
# ----------------------------------------------------------------------------

def test_fastest_stored_band_and_its_top_tap():
    curves = [band(9.0, 11.0), band(7.0, 9.0), band(6.4, 8.0), band(5.0, 7.0)]
    chosen, frequency = osc.fastest_stored(curves)
    # 7.75 GHz lies at tap 11.6 of band 1 and tap 26.2 of band 2, so band 1 holds it inside taps 8 to 24
    assert chosen == 1
    assert frequency == pytest.approx(7.0 + 2.0 * 24 / 31)
    reordered = [band(9.0, 11.0), band(7.2, 8.2), band(7.0, 9.0), band(5.0, 7.0)]
    assert osc.fastest_stored(reordered) == (2, pytest.approx(7.0 + 2.0 * 24 / 31))
    with pytest.raises(BandError):
        osc.fastest_stored([band(9.0, 11.0), band(4.0, 6.0)])


def test_test_point_reaches_past_the_top_tap_up_to_the_headroom():
    curves = [band(9.0, 11.0), band(7.0, 9.0)]
    chosen, voltage = osc.prescale_point(curves, 10.0, 0.70)
    assert chosen == 0 and voltage == pytest.approx(osc.tap_voltage(15.5, 0.70))
    chosen, voltage = osc.prescale_point(curves, 11.2, 0.70)
    assert chosen == 0 and voltage == pytest.approx(osc.tap_voltage(34.1, 0.70))
    with pytest.raises(BandError):
        osc.prescale_point(curves, 12.0, 0.70)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_staircase_without_the_replica_is_unchanged():
    steps = [(4, 0.30), (4, 0.35)]
    text = blocks.staircase_deck(CORNER, steps, "x", blocks.step_ends(steps, 0.70))
    assert "pll_vco_rep" not in text and "pll_prescale" not in text
    assert re.search(r"^wrdata x\.dat v\(out\)$", text, re.M)


def test_staircase_with_the_replica_shares_vbn_vctrl_and_bands():
    steps = [(4, 0.30), (5, 0.35)]
    text = blocks.staircase_deck(CORNER, steps, "x", blocks.step_ends(steps, 0.70), replica=True)
    ring = next(line for line in text.splitlines() if line.startswith("Xvco "))
    replica = next(line for line in text.splitlines() if line.startswith("Xrep "))
    prescaler = next(line for line in text.splitlines() if line.startswith("Xpre "))
    assert ring.split()[4:12] == ["vctrl", "en", "band3", "band2", "band1", "band0", "out", "vbn"]
    assert replica.split()[3:10] == ["vbn", "vctrl", "en", "band3", "band2", "band1", "band0"]
    assert prescaler.split()[3:6] == [replica.split()[10], "en", "pre_out"]
    assert re.search(r"^wrdata x\.dat v\(out\) v\(rep_out\) v\(pre_out\)$", text, re.M)
    assert f".include {ngspice.ROOT}/spice/pll_vco_rep.sp" in text
    assert f".include {ngspice.ROOT}/spice/pll_prescale.sp" in text


def test_replica_needs_a_steady_supply():
    with pytest.raises(BandError):
        osc.band_deck(CORNER, 4, [0.3], "x", supply_step=0.01, replica=True)


def test_staircase_returns_ring_and_replica_from_the_same_windows(monkeypatch, tmp_path):
    steps = [(4, 0.30), (4, 0.35)]
    ends = blocks.step_ends(steps, 0.70)
    ring_edges = np.arange(0, ends[-1] * 1e-9, 1 / 8e9)
    replica_edges = np.arange(0, ends[-1] * 1e-9, 1 / 8.08e9)

    def fake(corner, folder, steps_, stem, window_ns, step_ps, code, replica):
        assert replica
        return {"out": ring_edges, "rep_out": replica_edges, "pre_out": replica_edges[7::8]}, ends

    monkeypatch.setattr(blocks, "staircase_waveforms", fake)
    ring, replica = blocks.staircase_frequencies(CORNER, tmp_path, steps, "x", replica=True)
    assert ring == pytest.approx([8e9, 8e9]) and replica == pytest.approx([8.08e9, 8.08e9])


def test_loop_deck_ties_tap_r_four_below_the_stored_tap():
    def levels(text):
        return [next(line.split()[3] for line in text.splitlines() if line.startswith(f"Vrep_sel{bit} "))
                for bit in (4, 3, 2, 1, 0)]

    # tap 10 = 01010, most significant bit first
    assert levels(loop.transistor_deck(CORNER, 4, 60, 14, 0.36, 1e-9)) == [
        "{0*vdd}", "{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}"]
    with pytest.raises(measure.MeasurementError):
        loop.transistor_deck(CORNER, 4, 60, 2, 0.36, 1e-9)


def test_every_deck_with_the_replica_lists_its_cells():
    import tomllib
    table = tomllib.loads((ngspice.ROOT / "signoff" / "moiety_clock.toml").read_text())
    assert {"pll_vco_rep", "pll_prescale"} <= set(table["library"]["cells"])
    for name in ("osc", "model", "loop"):
        cells = next(bench for bench in table["bench"] if bench["name"] == name)["cell"]
        assert {"pll_vco_rep", "pll_prescale"} <= set(cells), name
    assert {"pll_vco_rep", "pll_prescale"} <= set(ngspice.CELLS)


def test_ports_of_the_new_cells():
    def ports(cell):
        text = (ngspice.ROOT / "spice" / f"{cell}.sp").read_text()
        head = re.search(rf"^\.subckt {cell} (.*(?:\n\+.*)*)", text, re.M).group(1)
        return head.replace("\n+", " ").split()
    assert ports("pll_vco")[-2:] == ["out", "vbn"]
    assert ports("pll_vco_rep") == "vdd vss vbn vrep en band3 band2 band1 band0 out".split()
    assert ports("pll_prescale") == "vdd vss in en out".split()
    assert ports("pll_taps")[-6:] == "rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r".split()
    assert ports("pll_core")[-6:] == "rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r".split()
    assert ports("pll_top")[-6:] == "rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 rep_out".split()
