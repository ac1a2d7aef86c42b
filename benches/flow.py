# ============================================================================
# flow.py    Stock OpenROAD flow of the logic and its figures
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches import ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
POWER_FILE = ROOT / "flow" / "logic_power.json"
PLATFORM = "asap7"
DESIGN = "pll_logic"
VARIANT = "base"
OUTPUTS = ("logs", "objects", "reports", "results")
TYPICAL_CORNER = "tt_0p70V_25C"
# Four threads cut the detailed router's wall time, which under the planted
# layout fault sits on the sign-off's longest path.
DEFAULT_CORES = 4

# ASAP7's Liberty gives times in ps, and the flow's metrics keep that unit
NS_PER_UNIT = 1e-3

WRITE_COMMAND = "python3 -m benches.flow --write-power"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Running the flow
# ----------------------------------------------------------------------------

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def core_count(environment=os.environ):
    available = len(os.sched_getaffinity(0))
    asked = int(environment.get("NUM_CORES") or DEFAULT_CORES)
    return max(1, min(asked, available))


def make(folder, cores, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}", *arguments]
    with open(folder / "make.log", "a") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(arguments) or 'the flow'} stopped with code {done.returncode}; "
                        f"see {folder / 'make.log'}")


def run_flow(folder, cores):
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)
    (folder / "make.log").unlink(missing_ok=True)
    make(folder, cores)
    make(folder, cores, "run", f"RUN_SCRIPT={POWER_SCRIPT}", "RUN_LOG_NAME_STEM=6_typical_power")


def child_cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, source="metrics"):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {source} is {value!r}, not a number")
    return float(value)


def typical_power_w(text, source="power report"):
    """Total power in W from the last row of OpenSTA's report_power."""
    if "(Watts)" not in text:
        raise FlowError(f"{source} gives no power table in W")
    rows = re.findall(r"^Total((?:\s+\S+){4})", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"{source} has {len(rows)} Total rows, not 1")
    try:
        internal, switching, leakage, total = map(float, rows[0].split())
    except ValueError:
        raise FlowError(f"{source} has an unreadable Total row: {rows[0].strip()}") from None
    if not total > 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"{source} gives a total of {total} W against its parts")
    return total


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    power_report = reports / "6_typical_power.rpt"
    if not power_report.is_file():
        raise FlowError(f"no power report {power_report}")
    final_name, route_name = "6_report.json", "5_2_route.json"
    return {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_name) * NS_PER_UNIT,
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_name) * NS_PER_UNIT,
        "route_violations": metric(route, "detailedroute__route__drc_errors", route_name),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets", route_name),
        "cells": metric(final, "finish__design__instance__count__stdcell", final_name),
        "die_area_um2": metric(final, "finish__design__die__area", final_name),
        "logic_power_mw": typical_power_w(power_report.read_text(), power_report.name) * 1e3,
    }


# ----------------------------------------------------------------------------
# Stored power for the loop bench
# ----------------------------------------------------------------------------

def write_power(path, power_mw):
    record = {
        "generated_by": f"generated by `{WRITE_COMMAND}` from OpenSTA's report_power on the routed logic "
                        f"(layout, ORFS 6_final.odb and its SPEF) with the typical Liberty; do not edit",
        "corner": TYPICAL_CORNER,
        "reference_mhz": 250,
        "activity": "vectorless, 0.1 transitions a cycle on each data input, fb at 250 MHz, rep_clk at 1 GHz",
        "logic_power_mw": round(power_mw, 6),
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def stored_power_mw(path=POWER_FILE):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no stored logic power {path}; write it with `{WRITE_COMMAND}`")
    return metric(read_metrics(path), "logic_power_mw", path.name)


def error_pct(stored, measured):
    return 100 * abs(stored - measured) / measured


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the stock ORFS flow on the logic and prints its figures.")
    parser.add_argument("--write-power", action="store_true")
    parser.add_argument("--reports", help="read the reports of an earlier run in this folder, without running")
    arguments = parser.parse_args(argv)

    start, cpu_start = time.monotonic(), child_cpu_seconds()
    try:
        if arguments.reports:
            work = Path(arguments.reports)
        else:
            work = work_folder()
            ngspice.announce("stock ORFS flow of the logic, detailed route the longest step", 1140)
            run_flow(work, core_count())
        values = figures(work)
        if arguments.write_power:
            write_power(POWER_FILE, values["logic_power_mw"])
        values["power_file_error_pct"] = error_pct(stored_power_mw(), values["logic_power_mw"])
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    values["wall_s"] = time.monotonic() - start
    values["cpu_s"] = child_cpu_seconds() - cpu_start
    print(f"# {work}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
