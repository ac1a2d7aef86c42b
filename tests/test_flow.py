# ============================================================================
# test_flow.py    Report parsing of the flow bench
# ============================================================================

import json
import os
import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_folder(tmp_path, report="6_report.json", route="5_2_route.json", power="6_typical_power.rpt"):
    """An ORFS work folder holding the named cases, each left out when None."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, folder, name in ((report, logs, "6_report.json"), (route, logs, "5_2_route.json"),
                               (power, reports, "6_typical_power.rpt")):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return tmp_path


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_figures_of_a_complete_run(tmp_path):
    values = flow.figures(run_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.39849)
    assert values["hold_slack_ns"] == pytest.approx(0.0200025)
    assert values["route_violations"] == 0
    assert values["antenna_nets"] == 0
    assert values["cells"] == 4387
    assert values["die_area_um2"] == pytest.approx(1424.31)
    assert values["logic_power_mw"] == pytest.approx(0.231545)


@pytest.mark.parametrize("missing", ["report", "route", "power"])
def test_a_missing_report_raises(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures(run_folder(tmp_path, **{missing: None}))


def test_a_missing_setup_slack_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="finish__timing__setup__ws"):
        flow.figures(run_folder(tmp_path, report="6_report_no_setup.json"))


def test_a_cut_power_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="Total"):
        flow.figures(run_folder(tmp_path, power="6_typical_power_cut.rpt"))


def test_bench_fails_on_a_missing_section(tmp_path, capsys):
    folder = run_folder(tmp_path, report="6_report_no_setup.json")
    assert flow.main(["--reports", str(folder)]) != 0
    assert "setup_slack_ns" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Single values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [None, "398.49", float("nan"), True])
def test_a_metric_that_is_no_number_raises(value):
    with pytest.raises(flow.FlowError):
        flow.metric({"finish__timing__setup__ws": value}, "finish__timing__setup__ws")


def test_power_total_must_match_its_parts():
    text = (CASES / "6_typical_power.rpt").read_text().replace("2.31545e-04", "4.63090e-04")
    with pytest.raises(flow.FlowError, match="against its parts"):
        flow.typical_power_w(text)


def test_power_report_needs_its_unit():
    text = (CASES / "6_typical_power.rpt").read_text().replace("(Watts)", "")
    with pytest.raises(flow.FlowError, match="in W"):
        flow.typical_power_w(text)


def test_metrics_file_that_is_not_json_raises(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("finish__timing__setup__ws 398.49\n")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(path)


# ----------------------------------------------------------------------------
# Stored power
# ----------------------------------------------------------------------------

def test_stored_power_round_trip(tmp_path):
    path = tmp_path / "logic_power.json"
    flow.write_power(path, 0.231545)
    record = json.loads(path.read_text())
    assert "benches.flow --write-power" in record["generated_by"]
    assert record["corner"] == "tt_0p70V_25C"
    assert flow.stored_power_mw(path) == pytest.approx(0.231545)


def test_missing_stored_power_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="--write-power"):
        flow.stored_power_mw(tmp_path / "logic_power.json")


def test_committed_power_file_reads():
    assert flow.stored_power_mw() > 0


def test_error_pct():
    assert flow.error_pct(0.22, 0.20) == pytest.approx(10)
    assert flow.error_pct(0.18, 0.20) == pytest.approx(10)


# ----------------------------------------------------------------------------
# Cores
# ----------------------------------------------------------------------------

def test_cores_default_and_cap():
    available = len(os.sched_getaffinity(0))
    assert flow.core_count({}) == min(flow.DEFAULT_CORES, available)
    assert flow.core_count({"NUM_CORES": "100000"}) == available
