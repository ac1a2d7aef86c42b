# ============================================================================
# test_margins.py    Known answers for the margin and crossing tables
# ============================================================================

import shutil

import pytest

from benches import margins

CASE = margins.ROOT / "tests" / "cases" / "margins"


def test_margin_is_inside_the_nearer_limit():
    low = margins.Row("a", "taps.x", "mV", 0.0, None, False)
    high = margins.Row("b", "bias.y", "ns", None, 2000.0, False)
    both = margins.Row("c", "osc.z", "%", 10.0, 20.0, False)
    assert low.margin(17.0) == pytest.approx(17.0)
    assert low.margin(-3.0) == pytest.approx(-3.0)
    assert high.margin(1500.0) == pytest.approx(500.0)
    assert high.margin(2100.0) == pytest.approx(-100.0)
    assert both.margin(12.0) == pytest.approx(2.0)
    assert both.margin(19.0) == pytest.approx(1.0)
    with pytest.raises(margins.MarginError):
        margins.Row("d", "osc.w", "", None, None, False).margin(1.0)


def test_run_reads_values_failures_and_benches():
    run = margins.Run.read(CASE)
    assert run.values == {("taps_window", "ss_0p665V_125C"): pytest.approx(17.015)}
    assert set(run.failures) == {("bias", "ss_0p665V_125C")}
    assert "ib_amp never started" in run.failures[("bias", "ss_0p665V_125C")]
    assert run.bench_ran("taps") and run.bench_ran("bias") and not run.bench_ran("loop")


def test_cells_name_a_failure_and_a_miss():
    run = margins.Run.read(CASE)
    taps = margins.Row("taps_window", "taps.window_margin_mv", "mV", 20.0, None, False)
    bias = margins.Row("bias_start", "bias.start_ns", "ns", None, 2000.0, False)
    loop = margins.Row("spur", "loop.spur_dbc", "dBc", None, -32.0, False)
    flow = margins.Row("slack", "flow.setup_slack_ns", "ns", 0.0, None, False)
    later = margins.Row("later", "datasheet.pages", "", 0.0, None, False)
    assert margins.cell(taps, run, "ss_0p665V_125C") == ("17.02", "-2.98 missed")
    assert margins.cell(bias, run, "ss_0p665V_125C")[0].startswith("failed (the command of bench bias")
    assert margins.cell(loop, run, "ss_0p665V_125C") == ("not run", "")
    assert margins.cell(flow, run, "ss_0p665V_125C") == ("not run", "")
    assert margins.cell(later, run, "ss_0p665V_125C") == ("no bench yet", "")


def test_garbled_inputs_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value\ntaps_window,ss_0p665V_125C,abc\n")
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("name;value\n")
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "run")
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "missing")
    (tmp_path / "run" / "sim.out").write_text("row taps_window without its status\n")
    with pytest.raises(margins.MarginError):
        margins.read_failures(tmp_path / "run")


def test_section_is_added_then_replaced():
    text = margins.replace_section("# Margins\n\nAnalysis.\n", "crossings", "first")
    assert text.endswith("<!-- crossings: begin -->\nfirst\n<!-- crossings: end -->\n")
    again = margins.replace_section(text, "crossings", "second")
    assert "first" not in again and "second" in again and again.startswith("# Margins\n\nAnalysis.")
    with pytest.raises(margins.MarginError):
        margins.replace_section(text + "<!-- crossings: begin -->\n", "crossings", "third")


def test_rows_include_the_locked_file():
    found = {row.name: row for row in margins.rows()}
    assert found["range_high"].low == 7.75 and found["range_high"].bench == "osc"
    assert found["taps_window"].bench == "taps"
