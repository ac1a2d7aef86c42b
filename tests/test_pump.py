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


# ----------------------------------------------------------------------------
# Unit-current mismatch
# ----------------------------------------------------------------------------

def test_current_sigma_known_answer():
    # 100 uA nominal, one device +3 uA, another -4 uA: 5 uA root-sum-square, 5%
    currents = np.array([[[100e-6]], [[103e-6]], [[96e-6]]])
    assert pump.current_sigma_pct(currents)[0, 0] == pytest.approx(5.0)
    assert pump.current_sigma_pct(-currents)[0, 0] == pytest.approx(5.0)


def test_current_sigma_keeps_codes_apart_in_both_orders():
    low, high = [50e-6, 51e-6, 50e-6], [100e-6, 100e-6, 104e-6]
    forward = pump.current_sigma_pct(np.array([low, high]).T[:, :, None])
    backward = pump.current_sigma_pct(np.array([high, low]).T[:, :, None])
    assert forward[:, 0] == pytest.approx([2.0, 4.0])
    assert backward[:, 0] == pytest.approx([4.0, 2.0])
    assert forward.max() == backward.max() == pytest.approx(4.0)


def test_current_sigma_rejects_garbled_input():
    with pytest.raises(measure.MeasurementError):
        pump.current_sigma_pct(np.array([[[100e-6]]]))
    with pytest.raises(measure.MeasurementError):
        pump.current_sigma_pct(np.array([[[0.0]], [[1e-6]]]))
    with pytest.raises(measure.MeasurementError):
        pump.current_sigma_pct(np.array([[[100e-6]], [[np.nan]]]))


def test_leading_devices_in_order():
    found = [(("pll_bias", "nv"), 960e-9, 48), (("pll_pump", "niu"), 1280e-9, 60)]
    currents = np.array([[[100e-6]], [[100.5e-6]], [[99e-6]]])
    assert pump.leading(currents, found) == [("pll_pump.niu", pytest.approx(1.0)),
                                             ("pll_bias.nv", pytest.approx(0.5))]
    with pytest.raises(measure.MeasurementError):
        pump.leading(currents[:2], found)


def test_offsets_split_by_cell():
    offsets = {("pll_pump", "npup"): 1e-3, ("pll_bias", "nv"): -2e-3}
    assert pump.split_offsets(offsets, "pll_pump") == {"npup": 1e-3}
    assert pump.split_offsets(offsets, "pll_bias") == {"nv": -2e-3}


def test_cell_devices_cover_both_cells():
    text = "\n".join(BLOCK + [".subckt pll_bias vdd vss", "Nv a b vdd vdd pmos_lvt l=960n nfin=48", ".ends"])
    found = pump.cell_devices(text)
    assert [key for key, _, _ in found] == [("pll_pump", "nbig"), ("pll_pump", "nsmall"), ("pll_bias", "nv")]
    with pytest.raises(ValueError):
        pump.cell_devices("\n".join(BLOCK))


def test_offsets_without_a_cell_raise():
    corner = pump.ngspice.current_corner("tt_0p70V_25C")
    with pytest.raises(ValueError):
        pump.operating_points(corner, "/tmp/pump/unused", "stray", [{"npup": 1e-3}], [18], [0.35], 1e-10)


# ----------------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------------

CORNER = pump.ngspice.Corner("tt_0p70V_25C", "tt", 0.7, 25)


def test_trim_codes_read_for_the_corner(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"generated_by": "test", "tt_0p70V_25C": [18, 41], "ss_0p665V_125C": [20, 30]}')
    assert pump.trim_codes(CORNER, path) == (18, 41)


@pytest.mark.parametrize("text", ['{"ss_0p665V_125C": [18, 41]}', '{"tt_0p70V_25C": [41, 18]}',
                                  '{"tt_0p70V_25C": [0, 41]}', '{"tt_0p70V_25C": [18]}',
                                  '{"tt_0p70V_25C": [18, 41.5]}', '{"tt_0p70V_25C": "18, 41"}',
                                  '{"tt_0p70V_25C": [18, 256]}',
                                  '{"tt_0p70V_25C": [18, 41'])
def test_trim_codes_missing_or_garbled_raise(tmp_path, text):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(pump.ngspice.SimulationError):
        pump.trim_codes(CORNER, path)


def test_trim_codes_file_missing_raises(tmp_path):
    with pytest.raises(pump.ngspice.SimulationError):
        pump.trim_codes(CORNER, tmp_path / "absent.json")


def test_bench_codes_add_the_top_code_once(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"tt_0p70V_25C": [18, 41]}')
    assert pump.bench_codes(CORNER, path) == (18, 41, 255)
    path.write_text('{"tt_0p70V_25C": [18, 255]}')
    assert pump.bench_codes(CORNER, path) == (18, 255)


class Deck(Exception):
    pass


def test_deck_ties_eight_code_pins_top_bit_first(monkeypatch):
    def capture(text, folder, name):
        raise Deck(text)

    monkeypatch.setattr(pump.ngspice, "run", capture)
    with pytest.raises(Deck) as deck:
        pump.operating_points(CORNER, "folder", "codes", [{}], [200, 1], [0.35], 1e-10, guesses=False)
    lines = str(deck.value).splitlines()
    ties = {line.split()[1]: line.split()[2] for line in lines if line.startswith("Rc")}
    assert ties == {f"c{index}_{bit}": "high" if code >> bit & 1 else "low"
                    for index, code in enumerate((200, 1)) for bit in range(8)}
    pump_line = next(line for line in lines if line.startswith("Xp0_0 "))
    assert " tap c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vctrl " in pump_line


@pytest.mark.parametrize("code", [0, 256])
def test_deck_refuses_a_code_off_the_pump(code):
    with pytest.raises(ValueError):
        pump.operating_points(CORNER, "folder", "codes", [{}], [code], [0.35], 1e-10, guesses=False)


def test_a_missed_operating_point_is_run_once_more(monkeypatch):
    calls = []

    def fake(corner, folder, name, offsets_list, codes, levels, on_time, guesses=None, fine=False):
        calls.append((name, guesses, fine))
        if len(calls) == 1 or fail_again:
            raise pump.ngspice.SimulationError(f"{name}: ngspice failed")
        return "result"

    monkeypatch.setattr(pump, "operating_points", fake)
    fail_again = False
    assert pump.started(None, "folder", "seeds7", [{}], [18], [0.35], 1e-10, {"x": 1}) == "result"
    assert calls == [("seeds7", {"x": 1}, True), ("seeds7_plain", None, True)]
    fail_again = True
    with pytest.raises(pump.ngspice.SimulationError):
        pump.started(None, "folder", "seeds8", [{}], [18], [0.35], 1e-10, {"x": 1})


def test_a_cut_off_pump_is_caught():
    nominal = np.array([[30e-6, 28e-6], [70e-6, 66e-6]])
    good = np.stack([nominal, nominal * 1.02, nominal * 0.97])
    assert pump.wrong_points(good, nominal) == []
    bad = good.copy()
    bad[2, 1, 1] = 1e-10
    assert pump.wrong_points(bad, nominal) == [2]
    bad[0, 0, 0] = np.nan
    assert pump.wrong_points(bad, nominal) == [0, 2]
    with pytest.raises(measure.MeasurementError):
        pump.wrong_points(good[:, 0], nominal)


@pytest.mark.parametrize("fine, guesses, tight", [(True, None, True), (False, None, False), (True, False, False)])
def test_only_the_mismatch_sweeps_run_at_tight_tolerances(monkeypatch, tmp_path, fine, guesses, tight):
    decks = []

    def capture(text, folder, name):
        decks.append(text)
        raise pump.ngspice.SimulationError("stopped after the deck was written")

    monkeypatch.setattr(pump.ngspice, "run", capture)
    corner = pump.ngspice.current_corner("tt_0p70V_25C")
    with pytest.raises(pump.ngspice.SimulationError):
        pump.operating_points(corner, tmp_path, "deck", [{}], [18], [0.30, 0.32], 1e-10, guesses=guesses, fine=fine)
    assert ("reltol=1e-4" in decks[0]) == tight
    assert "rshunt=1e12" in decks[0]
