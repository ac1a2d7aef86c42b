# ============================================================================
# datasheet.py    Sign-off figures into the datasheet's tables
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from benches import margins
from benches.margins import CORNERS, NO_CORNER_BENCHES, MarginError

ROOT = margins.ROOT
DOC = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"

SOURCE = re.compile(r"\(([^()]*)\)\s*$")
JITTER_LINE = re.compile(r"^# jitter from (\w+): ([0-9.eE+-]+) ps$", re.M)

# What a row's figure is taken over, where its name and limit leave it open; printed under the row table.
ROW_WORDS = {
    "band_overlap": "the least overlap of adjacent bands over the whole control window (taps 0 to 31)",
}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def sources(table_rows=None):
    """Where each row's figure comes from, the last bracket of its about text."""
    found = {}
    for row in table_rows or margins.rows():
        match = SOURCE.search(row.about)
        if not match:
            raise MarginError(f"row {row.name} does not say where its figure comes from")
        found[row.name] = match[1]
    return found


def judged_corners(table_rows=None):
    """The corners each row is judged at, where its entry narrows them."""
    return {row.name: list(row.corners) for row in table_rows or margins.rows() if row.corners}


def open_rows(path=PENDING):
    """Rows of the pending list by name, each with its reason."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        found[key.split(":")[-1]] = reason.strip()
    return found


def block_text(text, key):
    begin, end = f"<!-- {key}: begin -->", f"<!-- {key}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MarginError(f"the margins document has no single {key} block")
    return text.split(begin)[1].split(end)[0]


def margin_value(text):
    """A margin as a number, minus infinity for a failed or missing run."""
    number = re.match(r"[+-][0-9.eE+-]+", text)
    return float(number[0]) if number else float("-inf")


def table_margins(block, wires):
    """Margins of the row table in a block, by (row, corner) for wire loads or (row, crossing)."""
    found, columns = {}, None
    for line in block.splitlines():
        if not line.startswith("|"):
            columns = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Row":
            columns = cells
            continue
        if columns is None or line.startswith("|---"):
            continue
        if len(cells) != len(columns):
            raise MarginError(f"unparsed line of the margins document: {line!r}")
        if wires:
            if cells[5].startswith("no wire"):
                continue
            failed = cells[5].startswith("failed") or cells[5] == "not run"
            found[(cells[0], cells[1])] = float("-inf") if failed else margin_value(cells[6])
        else:
            for name, cell in zip(columns[2:], cells[2:]):
                match = re.search(r"\(([+-][^)]*)\)$", cell)
                found[(cells[0], name)] = margin_value(match[1]) if match else float("-inf")
    return found


def least_margins(text):
    """Least margin of each row with doubled wires, and at the crossings with reruns in place."""
    wires = table_margins(block_text(text, "wire loads"), True)
    crossings = table_margins(block_text(text, "crossings"), False)
    for key in re.findall(r"<!-- (rerun [^:]+): begin -->", text):
        crossings.update(table_margins(block_text(text, key), False))
    least = []
    for found in (wires, crossings):
        by_row = {}
        for (row, _), value in found.items():
            by_row[row] = min(by_row.get(row, float("inf")), value)
        least.append(by_row)
    return least


def jitter_sources(run):
    """Jitter of each noise source at each corner, from the model bench's printout."""
    found = {}
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MarginError(f"no model bench log at {corner} ({error})") from error
        lines = JITTER_LINE.findall(text)
        if not lines:
            raise MarginError(f"{log} gives no jitter by source")
        for name, value in lines:
            found.setdefault(name, {})[corner] = float(value)
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def figure_cell(row, values, corner):
    value = values.get((row.name, corner))
    if value is None:
        return "no figure"
    margin = row.margin(value)
    return f"{value:.4g} ({margin:+.3g})" + (" missed" if margin < 0 else "")


def least_cell(least, name):
    if name not in least:
        return "not run"
    value = least[name]
    return "failed" if value == float("-inf") else f"{value:+.3g}" + (" missed" if value < 0 else "")


def rows_table(table_rows, values, wires, crossings, where, pending, judged=None):
    lines = ["| Row | Limit | tt | ss | ff | Doubled wires | Crossings | From | Open |",
             "|---|---|---|---|---|---|---|---|---|"]
    judged = judged or {}
    for row in table_rows:
        if row.bench in NO_CORNER_BENCHES:
            cells = [figure_cell(row, values, CORNERS[0]), "one run", "one run", "no wire loads", "no corners"]
        else:
            cells = [figure_cell(row, values, corner) if corner in judged.get(row.name, CORNERS) else "not judged"
                     for corner in CORNERS]
            cells += [least_cell(wires, row.name), least_cell(crossings, row.name)]
        lines.append(f"| {row.name} | {row.limit()} | " + " | ".join(cells) + f" | {where[row.name]} | "
                     f"{'yes' if row.name in pending else ''} |")
    return lines


def words_lines(table_rows):
    """One sentence for each row of the table that ROW_WORDS describes."""
    return [f"The {row.name} row is {ROW_WORDS[row.name]}." for row in table_rows if row.name in ROW_WORDS]


def jitter_table(by_source):
    lines = ["| Source | tt | ss | ff |", "|---|---|---|---|"]
    for name, corners in by_source.items():
        lines.append(f"| {name} | " + " | ".join(f"{corners[corner]:.3f}" if corner in corners else "no figure"
                                                  for corner in CORNERS) + " |")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's generated tables from a sign-off run")
    parser.add_argument("run", help="the output folder of a whole `signoff run` (build/signoff/moiety_clock)")
    parser.add_argument("--tree", required=True, help="the commit the run was made on")
    parser.add_argument("--name", required=True, help="how the run is named in the text, e.g. 'the CI run'")
    arguments = parser.parse_args(argv)
    try:
        table_rows = margins.rows()
        values = margins.read_values(arguments.run)
        text = margins.DOC.read_text()
        wires, crossings = least_margins(text)
        by_source = jitter_sources(arguments.run)
        source = f"Generated by `python3 -m benches.datasheet` from {arguments.name} on tree {arguments.tree}"
        note = f"{source}, and from the doubled-wire and crossing blocks of the margins document."
        rows = [note, "", "The following table gives every row of the specification and every own row, with the "
                "figure and its margin in brackets at each corner, the least margin with doubled wire loads and "
                "at the crossings, where the figure comes from, and whether the row stands on the pending "
                "list. A negative margin is a miss.", ""]
        rows += rows_table(table_rows, values, wires, crossings, sources(table_rows), open_rows(),
                           judged_corners(table_rows))
        words = words_lines(table_rows)
        rows += [""] + words if words else []
        jitter = [f"{source}.", "", "The following table gives the integrated jitter of each noise source in picoseconds "
                  "at N = 31, from the model on the blocks' .noise runs and the ring's impulse sensitivity.", ""]
        jitter += jitter_table(by_source)
        document = DOC.read_text()
        document = margins.replace_section(document, "rows", "\n".join(rows))
        document = margins.replace_section(document, "jitter", "\n".join(jitter))
        DOC.write_text(document)
    except (MarginError, OSError, KeyError) as error:
        print(f"# datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"# wrote the rows and jitter blocks of {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
