# ============================================================================
# taps.py    Tap voltages through the mux against the window
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from benches import ngspice

TAPS = (2, 8, 16, 24, 29)
EDGE = 0.15
RUN_FOLDER = Path("/tmp/pump")


def window_margin_mv(low_tap, high_tap, vdd, edge=EDGE):
    """Least distance in mV of the lowest and highest used taps inside edge .. vdd - edge."""
    if not 0 < vdd or not low_tap < high_tap:
        raise ValueError("taps must rise and vdd must be positive")
    return 1000 * min(low_tap - edge, (vdd - edge) - high_tap)


def select_lines(tap, name):
    if not 0 <= tap <= 31:
        raise ValueError(f"tap {tap} is outside the string")
    lines = [f"R{name}_{bit} {name}_{bit} {'high' if tap >> bit & 1 else 'low'} 1k" for bit in range(5)]
    return lines, " ".join(f"{name}_{bit}" for bit in range(4, -1, -1))


def buffer_load(net, name):
    """The tap buffer's input gates: two 8-fin slvt pairs, one of each type."""
    device = "asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u"
    return [f"N{name}n1 mid {net} tail{name}n vss nmos_slvt l=20n nfin=8 {device}",
            f"N{name}n2 mid {net} tail{name}n vss nmos_slvt l=20n nfin=8 {device}",
            f"N{name}p1 mid {net} tail{name}p vdd pmos_slvt l=20n nfin=8 {device}",
            f"N{name}p2 mid {net} tail{name}p vdd pmos_slvt l=20n nfin=8 {device}",
            f"Rtail{name}n tail{name}n vss 200k", f"Rtail{name}p vdd tail{name}p 200k"]


def run_name(corner, changes, bench=""):
    """A run folder name that tells moved corner values apart."""
    parts = [corner.name] + [f"{key}{value:g}" for key, value in sorted(changes.items())] + ([bench] if bench else [])
    return "_".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tap voltages against the control window")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--at", action="append", help="move one corner value, e.g. vdd=0.665")
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    folder = Path(os.environ.get("SIGNOFF_DIR") or RUN_FOLDER / run_name(corner, changes, "taps"))

    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}", "Vmid mid 0 {vdd/2}"]
    for tap in TAPS:
        selects, ports = select_lines(tap, f"s{tap}")
        lines += selects + [f"Xtaps{tap} vdd vss {ports} tap{tap} {ports} tap_r{tap} pll_taps"] + buffer_load(f"tap{tap}", f"l{tap}")
    control = "op\n" + "\n".join(f"let level{tap} = v(tap{tap})\nprint level{tap}" for tap in TAPS)
    text = ngspice.deck("tap string and mux", corner, "\n".join(lines), cells=["pll_taps"], control=control)
    log = ngspice.run(text, folder, "taps")
    found = ngspice.values(log, *[f"level{tap}" for tap in TAPS])

    figures = {f"tap{tap}_v": value for tap, value in zip(TAPS, found)}
    figures["window_low_v"] = EDGE
    figures["window_high_v"] = corner.vdd - EDGE
    figures["window_margin_mv"] = window_margin_mv(figures["tap2_v"], figures["tap29_v"], corner.vdd)
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
