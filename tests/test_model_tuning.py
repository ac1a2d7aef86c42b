# ============================================================================
# test_model_tuning.py    Tuning tables and their generator
# ============================================================================

import numpy as np
import pytest

from benches import blocks, ngspice, osc, tuning
from model import plant

CORNERS = ("tt_0p70V_25C", "ss_0p665V_125C", "ff_0p735V_m40C")
CASES = ngspice.ROOT / "tests" / "cases"


def test_generator_assembles_a_table(monkeypatch, tmp_path):
    corner = ngspice.current_corner("ss_0p665V_125C")
    asked = []

    def fake(corner_, folder, band, voltages, stem=None):
        asked.append((band, tuple(voltages)))
        return [8e9 * 1.07 ** -band + 3e9 * voltage for voltage in voltages]

    monkeypatch.setattr(blocks, "ring_frequencies", fake)
    table = tuning.measure_table(corner, tmp_path, jobs=1)
    assert sorted(band for band, _ in asked) == list(range(16))
    assert asked[0][1] == pytest.approx([plant.tap_voltage(tap, 0.665) for tap in range(32)])
    assert table.frequency(3, plant.tap_voltage(16, 0.665)) == pytest.approx(
        8e9 * 1.07 ** -3 + 3e9 * plant.tap_voltage(16, 0.665))
    assert table.bias_tau_s == pytest.approx(2.5e-6 * 1.15 ** 2)
    assert "python3 -m benches.tuning --corner ss_0p665V_125C" in table.generated_by
    assert "generated" in table.generated_by


def test_settled_generator_steps_every_tap(monkeypatch, tmp_path):
    corner = ngspice.current_corner("tt_0p70V_25C")
    asked = []

    def fake(corner_, folder, steps, stem, step_ps):
        asked.append(steps)
        assert step_ps == osc.STEP_PS
        return [7e9 + 4e9 * voltage for _, voltage in steps]

    monkeypatch.setattr(blocks, "staircase_frequencies", fake)
    table = tuning.measure_table(corner, tmp_path, jobs=1, settled=True)
    assert len(asked) == 16 and all(len(steps) == 32 for steps in asked)
    assert {band for band, _ in asked[5]} == {5}
    assert "--settled" in table.generated_by


@pytest.mark.parametrize("name", CORNERS)
def test_stored_table_is_whole_and_ordered(name):
    table = plant.TuningTable.from_json(CASES / f"tuning_{name}.json")
    corner = ngspice.current_corner(name)
    assert table.corner == name and table.vdd == pytest.approx(corner.vdd)
    assert list(table.taps) == list(range(32))
    assert f"--corner {name} --write tests/cases/tuning_{name}.json" in table.generated_by
    assert "--settled" in table.generated_by
    for band in range(16):
        assert np.all(np.diff(table.frequency_hz[band]) > 0)
    for band in range(15):
        assert np.all(table.frequency_hz[band] > table.frequency_hz[band + 1])
    assert table.bias_tau_s == pytest.approx(2.5e-6 * corner.r_scale * corner.c_scale)
