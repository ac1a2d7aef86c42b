# ============================================================================
# test_datasheet.py    Known answers for the datasheet's tables
# ============================================================================

import math
import shutil

import pytest

from benches import datasheet, margins

CASE = margins.ROOT / "tests" / "cases" / "datasheet"
PHASE = margins.Row("phase_margin", "model.phase_margin_min_deg", "deg", 50.0, None, False)
LOGIC = margins.Row("logic_bench", "logic.failures", "", None, 0.0, False)


def test_least_margins_take_the_worst_corner_and_the_reruns():
    wires, crossings = datasheet.least_margins((CASE / "margins.md").read_text())
    assert wires == {"phase_margin": pytest.approx(2.57), "relock": -math.inf}
    assert crossings["phase_margin"] == pytest.approx(-1.0)
    assert crossings["relock"] == pytest.approx(690.0)


def test_a_broken_margins_document_fails():
    text = (CASE / "margins.md").read_text()
    with pytest.raises(margins.MarginError):
        datasheet.least_margins(text.replace("<!-- crossings: end -->", ""))
    with pytest.raises(margins.MarginError):
        datasheet.least_margins(text.replace("| +2.57 |", "|"))


def test_jitter_by_source_at_each_corner(tmp_path):
    found = datasheet.jitter_sources(CASE)
    assert found["ring"] == {"tt_0p70V_25C": 0.81, "ss_0p665V_125C": 0.81, "ff_0p735V_m40C": 0.90}
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "model" / "ss_0p665V_125C" / "command.log").write_text("jitter_ps = 1.2\n")
    with pytest.raises(margins.MarginError):
        datasheet.jitter_sources(tmp_path / "run")


def test_rows_table_marks_a_miss_and_a_single_run():
    values = margins.read_values(CASE)
    wires, crossings = datasheet.least_margins((CASE / "margins.md").read_text())
    lines = datasheet.rows_table([PHASE, LOGIC], values, wires, crossings,
                                 {"phase_margin": "model", "logic_bench": "RTL"}, {"logic_bench": "reason"})
    assert lines[2] == ("| phase_margin | ≥ 50 deg | 54.49 (+4.49) | 53.02 (+3.02) | 49.5 (-0.5) missed | "
                        "+2.57 | -1 missed | model |  |")
    assert lines[3] == "| logic_bench | ≤ 0 | 0 (+0) | one run | one run | no wire loads | no corners | RTL | yes |"


def test_every_row_says_where_its_figure_comes_from():
    where = datasheet.sources()
    assert where["phase_margin"] == "model"
    assert {row.name for row in margins.rows()} <= set(where)


def test_rows_judged_at_one_corner_say_so():
    values = {("phase_margin", "tt_0p70V_25C"): 54.49}
    lines = datasheet.rows_table([PHASE], values, {}, {}, {"phase_margin": "model"}, {},
                                 {"phase_margin": ["tt_0p70V_25C"]})
    assert lines[2].startswith("| phase_margin | ≥ 50 deg | 54.49 (+4.49) | not judged | not judged | not run |")
    assert datasheet.judged_corners()["power"] == ["tt_0p70V_25C"]


def test_described_rows_exist_and_their_words_stand_in_the_datasheet():
    table_rows = margins.rows()
    assert set(datasheet.ROW_WORDS) <= {row.name for row in table_rows}
    words = datasheet.words_lines(table_rows)
    assert "The band_overlap row is the least overlap of adjacent bands over the whole control window " \
           "(taps 0 to 31)." in words
    block = datasheet.block_text(datasheet.DOC.read_text(), "rows")
    assert all(line in block.splitlines() for line in words)
