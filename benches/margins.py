# ============================================================================
# margins.py    Doubled-wire and crossing runs into doc/margins.md
# ============================================================================

import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.ngspice import CROSSINGS

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/moiety_clock.toml")
DOC = ROOT / "doc" / "margins.md"
OUT = ROOT / "build" / "margins"

CORNERS = ("tt_0p70V_25C", "ss_0p665V_125C", "ff_0p735V_m40C")
BENCHES = ("osc", "ringstart", "taps", "bias", "pump", "pfd", "precharge", "sequence", "divider", "model", "loop")

# the logic and flow benches have no corner and no wire load, so they run once with the normal wires only
NO_CORNER_BENCHES = ("logic", "flow")

# CPU seconds of each bench at tt, alone, for the start lines of the runs
BENCH_CPU_S = {"osc": 280, "ringstart": 15, "taps": 2, "bias": 3, "pump": 40, "pfd": 120, "precharge": 20,
               "sequence": 80, "divider": 315, "model": 870, "loop": 880, "logic": 400, "flow": 640}
ROW_LINE = re.compile(r"^row (\w+), ([^:]+):\s*(.*)$")
BENCH_LINE = re.compile(r"^(\w+) (\w+(?: \w+=\S+)*): (.*)$")
FIGURES = re.compile(r"^\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?$")


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    values: dict
    failures: dict
    folder: Path

    @classmethod
    def read(cls, folder):
        return cls(read_values(folder), read_failures(folder), Path(folder))

    def bench_ran(self, bench):
        return any((self.folder / "spec" / bench).glob("*/command.log"))


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    about: str = ""
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"≥ {self.low:g}")
        if self.high is not None:
            parts.append(f"≤ {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        """Distance of value inside the nearer limit, negative when outside."""
        distances = []
        if self.low is not None:
            distances.append(value - self.low)
        if self.high is not None:
            distances.append(self.high - value)
        if not distances:
            raise MarginError(f"row {self.name} has no limit")
        return min(distances)


def rows(config=ROOT / CONFIG):
    """Every row of the configuration and of the files it includes, in their order."""
    found, seen = [], set()

    def read(path):
        if path in seen:
            raise MarginError(f"{path} is included twice")
        seen.add(path)
        table = tomllib.loads(path.read_text())
        includes = table.get("include", [])
        for item in [includes] if isinstance(includes, str) else includes:
            read(ROOT / item)
        for entry in table.get("spec", []):
            found.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"),
                             entry.get("max"), bool(entry.get("stretch", False)), entry.get("about", ""),
                             tuple(entry.get("corners", ()))))

    read(Path(config))
    if not found:
        raise MarginError(f"{config} has no rows")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def at_arguments(changes):
    arguments = []
    for key, value in sorted(changes.items()):
        arguments += ["--at", f"{key}={value:g}"]
    return arguments


def simulate(benches, corners, changes, folder, jobs):
    """One signoff sim call; its printout is kept beside its values."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    command = (["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(corners), "-j", str(jobs),
                "--out", str(folder)] + at_arguments(changes))
    expected = sum(BENCH_CPU_S.get(bench, 0) for bench in benches) * len(corners)
    print(f"# {' '.join(command)}: starting, about {expected / 60:.0f} CPU-minutes at tt's rate", flush=True)
    tree = revision()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(done.stdout + done.stderr)
    (folder / "tree").write_text(tree + "\n")
    if not (folder / "spec" / "values.csv").is_file():
        raise MarginError(f"signoff sim left no values in {folder} (exit {done.returncode}); see {folder}/sim.out")
    return folder


def where_corner(where):
    """The corner's name at the head of a signoff 'where' text."""
    corner = where.split(" ")[0]
    if not corner:
        raise MarginError(f"no corner in {where!r}")
    return corner


def read_values(folder):
    """Row values of a signoff output folder, by (row, corner)."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MarginError(f"{path}: no row, where and value columns")
            values = {}
            for line in reader:
                try:
                    values[(line["row"], where_corner(line["where"]))] = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise MarginError(f"{path}: unreadable line {line}") from error
    except OSError as error:
        raise MarginError(str(error)) from error
    return values


def read_failures(folder):
    """Bench runs that gave no figures, by (bench, corner), with signoff's reason."""
    path = Path(folder) / "sim.out"
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(str(error)) from error
    failures = {}
    for line in text.splitlines():
        if line.startswith("row "):
            if not ROW_LINE.match(line):
                raise MarginError(f"{path}: unparsed row line {line!r}")
            continue
        found = BENCH_LINE.match(line)
        if found and found[1] in BENCHES + NO_CORNER_BENCHES and not FIGURES.match(found[3]):
            failures[(found[1], where_corner(found[2]))] = found[3].split("; see ")[0]
    return failures


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def cell(row, run, corner):
    """Figure and margin of one row at one corner of one run, or why there is none."""
    if row.bench not in BENCHES + NO_CORNER_BENCHES:
        return "no bench yet", ""
    value = run.values.get((row.name, corner))
    if value is None:
        reason = run.failures.get((row.bench, corner))
        return (f"failed ({reason})" if reason else "not run"), ""
    margin = row.margin(value)
    return f"{value:.4g}", f"{margin:+.3g}" + (" missed" if margin < 0 else "")


def wire_table(table_rows, normal, doubled):
    lines = ["| Row | Corner | Limit | Normal wires | Margin | Doubled wires | Margin |",
             "|---|---|---|---|---|---|---|"]
    for row in table_rows:
        corners = CORNERS if row.bench not in NO_CORNER_BENCHES else ("tt_0p70V_25C",)
        for corner in corners:
            figure, margin = cell(row, normal, corner)
            if row.bench in NO_CORNER_BENCHES:
                twice, twice_margin = "no wire loads (RTL)", ""
            else:
                twice, twice_margin = cell(row, doubled, corner)
            lines.append(f"| {row.name} | {corner} | {row.limit()} | {figure} | {margin} | {twice} | {twice_margin} |")
    return lines


def crossing_table(table_rows, runs):
    names = list(runs)
    lines = ["| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in table_rows:
        if row.bench in NO_CORNER_BENCHES:
            continue
        cells = []
        for name in names:
            corner = CROSSINGS[name][0]
            figure, margin = cell(row, runs[name], corner)
            cells.append(f"{figure} ({margin})" if margin else figure)
        lines.append(f"| {row.name} | {row.limit()} | " + " | ".join(cells) + " |")
    return lines


def bench_table(runs):
    names = list(runs)
    lines = ["| Bench | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench in BENCHES:
        cells = []
        for name in names:
            reason = runs[name].failures.get((bench, CROSSINGS[name][0]))
            cells.append(f"failed ({reason})" if reason else "ran" if runs[name].bench_ran(bench) else "not run")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def replace_section(text, key, body):
    """Text with the generated block named key put in place, or added at the end."""
    begin, end = f"<!-- {key}: begin -->", f"<!-- {key}: end -->"
    block = f"{begin}\n{body.rstrip()}\n{end}"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if text.count(begin) > 1 or text.count(begin) != text.count(end):
        raise MarginError(f"the {key} block of the document is broken")
    if pattern.search(text):
        return pattern.sub(lambda _: block, text)
    return text.rstrip() + "\n\n" + block + "\n"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MarginError("git describe failed")
    return done.stdout.strip()


def run_tree(folder):
    try:
        return (Path(folder) / "tree").read_text().strip()
    except OSError as error:
        raise MarginError(f"{folder} does not name its tree ({error})") from error


def run_note(target, folders):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    places = ", ".join(f"`{Path(folder).relative_to(ROOT) if Path(folder).is_relative_to(ROOT) else folder}` "
                       f"(tree {run_tree(folder)})" for folder in folders)
    return (f"Generated by `{target}` (benches/margins.py) at {stamp}, from the runs in {places}. Every "
            f"figure comes from the schematic, or from the model where its row says so.")


def simulate_all(calls, jobs):
    """Several signoff sim calls side by side, sharing the cores."""
    share = max(1, jobs // len(calls))
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        folders = list(pool.map(lambda call: simulate(*call, share), calls))
    return [Run.read(folder) for folder in folders]


def wires(arguments):
    table_rows = rows()
    normal, doubled = simulate_all([(BENCHES + NO_CORNER_BENCHES, CORNERS, {}, OUT / "wires1"),
                                    (BENCHES, CORNERS, {"wire_scale": 2}, OUT / "wires2")], arguments.jobs)
    body = [run_note("make margins", [normal.folder, doubled.folder]), "",
            "The following table gives every row at the three corners with the stated wire loads and with "
            "every wire load doubled (wire_scale = 2). A negative margin is a miss.", ""]
    body += wire_table(table_rows, normal, doubled)
    write("wire loads", "\n".join(body))


def crossings(arguments):
    table_rows = rows()
    folders = {name: OUT / ("crossing_" + re.sub(r"\W+", "_", name).strip("_")) for name in CROSSINGS}
    again = arguments.only.split(",") if arguments.only else list(CROSSINGS)
    if set(again) - set(CROSSINGS):
        raise MarginError(f"no crossing named {sorted(set(again) - set(CROSSINGS))}")
    calls = [(BENCHES, [CROSSINGS[name][0]], CROSSINGS[name][1], folders[name]) for name in again]
    simulate_all(calls, arguments.jobs)
    runs = {name: Run.read(folders[name]) for name in CROSSINGS}
    body = [run_note("make crossings", [run.folder for run in runs.values()]), "",
            "The following table gives the crossings, each moved from a locked corner.", "",
            "| Crossing | From | Moved |", "|---|---|---|"]
    body += [f"| {name} | {corner} | " + ", ".join(f"{key} = {value:g}" for key, value in changes.items()) + " |"
             for name, (corner, changes) in CROSSINGS.items()]
    body += ["", "The following table gives whether each bench ran at each crossing.", ""]
    body += bench_table(runs)
    body += ["", "The following table gives every row at the crossings, with its margin in brackets. A negative "
                 "margin is a miss.", ""]
    body += crossing_table(table_rows, runs)
    write("crossings", "\n".join(body))


def rerun(arguments):
    """Benches run again at one crossing after a mend, into a block of their own."""
    if arguments.crossing not in CROSSINGS:
        raise MarginError(f"no crossing named {arguments.crossing!r}")
    benches = arguments.bench.split(",")
    if set(benches) - set(BENCHES):
        raise MarginError(f"no bench named {sorted(set(benches) - set(BENCHES))}")
    corner, changes = CROSSINGS[arguments.crossing]
    slug = re.sub(r"\W+", "_", arguments.crossing).strip("_")
    folder = simulate(benches, [corner], changes, OUT / f"crossing_{slug}_{'_'.join(benches)}", arguments.jobs)
    run = Run.read(folder)
    body = [run_note(f"python3 -m benches.margins rerun --crossing {arguments.crossing} --bench {arguments.bench}",
                     [folder]), "",
            f"The following table gives the rows of {', '.join(benches)} at {arguments.crossing}, run again after "
            f"a mend, with the margin in brackets. These figures stand in place of the block above for those "
            f"benches at that crossing.", "",
            f"| Row | Limit | {arguments.crossing} |", "|---|---|---|"]
    for row in rows():
        if row.bench in benches:
            figure, margin = cell(row, run, corner)
            body.append(f"| {row.name} | {row.limit()} | " + (f"{figure} ({margin})" if margin else figure) + " |")
    write(f"rerun {arguments.crossing} {arguments.bench}", "\n".join(body))


def write(key, body):
    text = DOC.read_text() if DOC.is_file() else "# Margins at the crossings and with doubled wire loads\n"
    DOC.write_text(replace_section(text, key, body))
    print(f"# wrote the {key} block of {DOC.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("wires", "crossings", "rerun"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--only", help="crossings to run again, with commas between them; the others are read "
                                       "from their last runs")
    parser.add_argument("--crossing", help="the crossing of a rerun")
    parser.add_argument("--bench", help="the benches of a rerun, with commas between them")
    arguments = parser.parse_args()
    try:
        {"wires": wires, "crossings": crossings, "rerun": rerun}[arguments.what](arguments)
    except MarginError as error:
        print(f"# margins failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
