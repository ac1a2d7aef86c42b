# ============================================================================
# test_replica_mismatch.py    Known answers for the replica mismatch bench
# ============================================================================

import json

import numpy as np
import pytest

from benches import measure, ngspice, pump
from benches import model as bench
from benches import replica_mismatch as mismatch
from model import plant

CORNER     = ngspice.current_corner("tt_0p70V_25C")
CONDITIONS = bench.drift_conditions(CORNER)
STEPS      = mismatch.run_steps()
VDDS       = [item.vdd for item in CONDITIONS]


def linear(copies, slope=30e6):
    """Ring and replica rising by slope a tap from 7 GHz on their own taps, alike at every condition and copy."""
    ring = 7e9 + slope * (np.array([tap for tap, _ in STEPS]) - 16)
    replica = 7e9 + slope * (np.array([tap for _, tap in STEPS]) - 16)
    return np.tile(np.array([ring, replica]), (copies, len(CONDITIONS), 1, 1))


def curved(copies, shifts_v, column=1):
    """ln f quadratic in vctrl, each copy's chosen column moved along it by its shift (V)."""
    frequencies = np.empty((copies, len(CONDITIONS), 2, len(STEPS)))
    for index, vdd in enumerate(VDDS):
        for side in (0, 1):
            voltages = np.array([plant.tap_voltage(step[side], vdd) for step in STEPS])
            for copy in range(copies):
                v = voltages + (shifts_v[copy] if side == column else 0.0)
                frequencies[copy, index, side] = 7e9 * np.exp(1.5 * v - 0.8 * (1 + index / 4) * v ** 2)
    return frequencies


# ----------------------------------------------------------------------------
# Taps and pairs
# ----------------------------------------------------------------------------

def test_steps_hold_the_ring_on_each_stored_tap():
    assert STEPS == [(8, 4), (8, 12), (16, 12), (16, 20), (24, 20), (24, 28)]
    assert mismatch.indices(STEPS, 16) == (2, 3)
    with pytest.raises(measure.MeasurementError):
        mismatch.indices(STEPS, 12)


def test_pairs_are_both_diagonals_both_ways():
    pairs = mismatch.opposite_pairs(CONDITIONS)
    assert len(pairs) == 4
    for start, end in pairs:
        assert CONDITIONS[start].vdd != CONDITIONS[end].vdd and CONDITIONS[start].temp != CONDITIONS[end].temp
        assert (end, start) in pairs
    with pytest.raises(measure.MeasurementError):
        mismatch.opposite_pairs(CONDITIONS[:2])


# ----------------------------------------------------------------------------
# Tracking move
# ----------------------------------------------------------------------------

def test_replica_chord_moves_the_ratio_by_its_own_share():
    frequencies = linear(2)
    low, high = mismatch.indices(STEPS, 16)
    start, end = 0, 3
    frequencies[1, start, 1, high] += 0.03 * (frequencies[1, start, 1, high] - frequencies[1, start, 1, low])
    moved = mismatch.tracking_pct(frequencies, STEPS, [(start, end), (end, start)])
    assert np.all(moved[0] == 0)
    assert moved[1, 0, 1] == pytest.approx(3.0)
    assert moved[1, 1, 1] == pytest.approx(100 * (1 / 1.03 - 1))
    assert moved[1, 0, 0] == pytest.approx(0.0) and moved[1, 0, 2] == pytest.approx(0.0)


def test_end_chord_moves_the_ratio_the_other_way():
    frequencies = linear(2)
    low, high = mismatch.indices(STEPS, 24)
    frequencies[1, 3, 1, high] += 0.03 * (frequencies[1, 3, 1, high] - frequencies[1, 3, 1, low])
    moved = mismatch.tracking_pct(frequencies, STEPS, [(0, 3)])
    assert moved[1, 0, 2] == pytest.approx(100 * (1 / 1.03 - 1))


def test_ring_alone_leaves_the_chord_ratio():
    frequencies = linear(2)
    frequencies[1, :, 0] *= 1.01
    assert mismatch.tracking_pct(frequencies, STEPS, [(0, 3)]) == pytest.approx(np.zeros((2, 1, 3)))


# ----------------------------------------------------------------------------
# Equivalent offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift_v", [2e-3, -1e-3])
def test_replica_shift_reads_as_its_offset(shift_v):
    found = mismatch.offset_mv(curved(2, [0.0, shift_v]), STEPS, VDDS)
    assert np.all(found[0] == 0)
    assert found[1] == pytest.approx(np.full((4, 3), 1e3 * shift_v), rel=2e-2)


def test_ring_shift_reads_as_the_opposite_offset():
    found = mismatch.offset_mv(curved(2, [0.0, 2e-3], column=0), STEPS, VDDS)
    assert found[1] == pytest.approx(np.full((4, 3), -2.0), rel=0.1)


# ----------------------------------------------------------------------------
# Sigmas and agreement
# ----------------------------------------------------------------------------

def test_sample_sigma_is_the_seeds_spread():
    values = np.array([[1.0, 10.0], [-1.0, 14.0], [3.0, 12.0]])
    assert mismatch.sample_sigma(values) == pytest.approx([2.0, 2.0])
    with pytest.raises(measure.MeasurementError):
        mismatch.sample_sigma(values[:2])
    with pytest.raises(measure.MeasurementError):
        mismatch.sample_sigma(np.array([1.0, np.nan, 2.0]))


def test_step_source_holds_each_level_to_its_end():
    assert mismatch.step_source([0.2, 0.3], [5.0, 9.0]) == "pwl(0.0000n 0.2 5.0000n 0.2 5.0200n 0.3)"


def test_agreement_in_both_orders():
    assert mismatch.agree(1.2, 1.0) == (pytest.approx(20.0), True)
    assert mismatch.agree(1.0, 1.5)[1] is False
    assert mismatch.agree(2.0, 1.0)[1] is False
    with pytest.raises(measure.MeasurementError):
        mismatch.agree(1.0, 0.0)


def test_figures_give_the_stated_offsets():
    found = [(("pll_vco_rep", "nctrl1"), 40e-9, 14), (("pll_vco", "nctrl1"), 40e-9, 35)]
    seeds = [1e-3, -1e-3, 1e-3, -1e-3, 1e-3, -1e-3]
    frequencies = curved(1 + len(found) + len(seeds), [0.0, 1e-3, 0.0] + seeds)
    results, leading = mismatch.figures(found, CONDITIONS, STEPS, frequencies, len(seeds))
    for row in results.values():
        assert row["offset_perturbation_mv"] == pytest.approx(1.0, rel=2e-2)
        assert row["offset_monte_carlo_mv"] == pytest.approx(np.std(seeds, ddof=1) * 1e3, rel=2e-2)
        assert row["tracking_perturbation_pct"] > 0
    assert leading[0][0] == "pll_vco_rep.nctrl1" and leading[1][1] == pytest.approx(0.0)


def test_figures_refuse_a_wrong_copy_count():
    with pytest.raises(measure.MeasurementError):
        mismatch.figures([(("pll_vco", "nrc"), 40e-9, 1)], CONDITIONS, STEPS, linear(4), 3)


@pytest.mark.parametrize("garble", ["nan", "zero", "flat", "shape"])
def test_garbled_frequencies_raise(garble):
    frequencies = linear(3)
    mismatch.checked(frequencies, STEPS, len(CONDITIONS))
    if garble == "nan":
        frequencies[1, 2, 1, 3] = np.nan
    elif garble == "zero":
        frequencies[2, 0, 0, 0] = 0.0
    elif garble == "flat":
        frequencies[1, 1, 1, 3] = frequencies[1, 1, 1, 2]
    else:
        frequencies = frequencies[:, :3]
    with pytest.raises(measure.MeasurementError):
        mismatch.checked(frequencies, STEPS, len(CONDITIONS))


# ----------------------------------------------------------------------------
# Devices, decks and saved runs
# ----------------------------------------------------------------------------

def test_control_devices_of_ring_and_replica():
    found = mismatch.control_devices(pump.netlist_text(mismatch.CELLS))
    names = sorted(".".join(key) for key, *_ in found)
    assert names == sorted(f"{cell}.{name}" for cell in mismatch.CELLS
                           for name in ("nrc", "nctrl1", "nctrl2", "nctrl3"))
    sigma = {".".join(key): pump.sigma_vt(length, fins) for key, length, fins in found}
    assert sigma["pll_vco.nctrl1"] == pytest.approx(15e-3 / np.sqrt(90))
    assert sigma["pll_vco_rep.nrc"] == pytest.approx(15e-3 / np.sqrt(2))


def test_control_devices_missing_raise():
    text = pump.netlist_text(mismatch.CELLS).replace("Nctrl", "Nstage").replace("Nrc ", "Nrx ")
    with pytest.raises(ngspice.SimulationError):
        mismatch.control_devices(text)


def test_deck_edit_swaps_both_cells_for_their_copies():
    text = pump.netlist_text(mismatch.CELLS)
    edit = mismatch.perturbed(text, {("pll_vco_rep", "nctrl2"): 3e-3}, "s7", "pwl(0 0.2 1n 0.3)", 5, 0.7)
    deck = ("* deck\nXvco vdd 0 ib vctrl en band3 band2 band1 band0 out vbn pll_vco\n"
            "Xrep vdd_rep 0 vbn vctrl en band3 band2 band1 band0 rep_out pll_vco_rep\n"
            "Xpre vdd_pre 0 rep_out en pre_out pll_prescale\n.control\nrun\n.endc\n.end\n")
    edited = edit(deck)
    assert "ib vctrl en band3 band2 band1 band0 out vbn pll_vco_s7\n" in edited
    assert ("Xrep vdd_rep 0 vbn vrep en_rep rep_band3 rep_band2 rep_band1 rep_band0 rep_out pll_vco_rep_s7\n"
            in edited)
    assert "Xpre vdd_pre 0 rep_out en_rep pre_out pll_prescale\n" in edited
    assert "Vr2 r2_src 0 0.7\n" in edited and "Vr1 r1_src 0 0\n" in edited and "Vr0 r0_src 0 0.7\n" in edited
    head, _, tail = edited.partition("\n.control\n")
    assert ".subckt pll_vco_s7 " in head and ".subckt pll_vco_rep_s7 " in head and ".subckt" not in tail
    assert "Vrep_src rep_src 0 pwl(0 0.2 1n 0.3)" in head and "Rrep rep_src vrep 1k" in head
    assert head.count("delvtrand=") == 1
    with pytest.raises(ngspice.SimulationError):
        edit(deck.replace("Xrep", "Xother"))
    with pytest.raises(ngspice.SimulationError):
        edit(deck.replace(".control\n", ""))


def test_saved_run_reads_back_and_garbled_fails(tmp_path):
    found = [(("pll_vco", "nrc"), 40e-9, 1)]
    frequencies = linear(5)
    path = tmp_path / "frequencies.json"
    mismatch.save(path, CORNER, found, 4, STEPS, frequencies, 20)
    read = mismatch.load(path, CORNER)
    assert read[0] == found and read[2] == 4 and read[3] == STEPS and read[5] == 20
    assert np.array_equal(read[4], frequencies)
    with pytest.raises(measure.MeasurementError):
        mismatch.load(path, ngspice.current_corner("ss_0p665V_125C"))
    data = json.loads(path.read_text())
    del data["steps"]
    path.write_text(json.dumps(data))
    with pytest.raises(measure.MeasurementError):
        mismatch.load(path, CORNER)
    path.write_text("{not json")
    with pytest.raises(measure.MeasurementError):
        mismatch.load(path, CORNER)
