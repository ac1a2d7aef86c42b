# ============================================================================
# precharge.py    Tap buffer settling of vctrl from either rail
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import comp, measure, ngspice, taps
from benches.sequence import inverter, junctions

TAPS = (2, 29)
TOLERANCE = 10e-3
RUN = 1000e-9
STEP = "0.5n"
# The clocked comparator stops ngspice with a time step too small within a few cycles at 20 ps
# and above (comparator alone, tt, schematic), so decks that carry it run at 10 ps, about
# sixty times the CPU, and stay outside CI.
COMPARATOR_STEP = "10p"
RUN_FOLDER = Path("/tmp/pump")
CELLS = ["pll_bias", "pll_taps", "pll_pump", "pll_filter"]
FILTER_NODE = "zmid"


def settle_time(time, signal, target, tolerance=TOLERANCE):
    """Time after which the signal stays within tolerance of target; raises if it ends outside."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - np.asarray(target, dtype=float))
    if time.size < 2 or error.shape != time.shape or not np.all(np.isfinite(error)):
        raise measure.MeasurementError("no usable waveform")
    if tolerance <= 0:
        raise measure.MeasurementError("tolerance must be positive")
    if error[-1] > tolerance:
        raise measure.MeasurementError(f"still {error[-1] * 1e3:.1f} mV off at {time[-1] * 1e9:.0f} ns")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def select_bits(tap):
    if not 0 <= tap <= 31:
        raise ValueError(f"tap {tap} is outside the string")
    return [tap >> bit & 1 for bit in range(4, -1, -1)]


def cases(chosen=()):
    """Every tap from either rail, or those chosen as TAP:START."""
    every = [(tap, start) for tap in TAPS for start in ("0", "vdd")]
    if not chosen:
        return every
    picked = []
    for item in chosen:
        tap, _, start = item.partition(":")
        if not tap.isdigit() or (int(tap), start) not in every:
            raise ValueError(f"case {item!r} is not one of {', '.join(f'{tap}:{start}' for tap, start in every)}")
        picked.append((int(tap), start))
    return picked


def comparator_lines(name):
    """The tracking comparator on one case's vctrl and tap, with its clock inverter and the logic's input."""
    fins = comp.LOAD_FINS
    return [inverter(f"ck{name}", "cks", f"clk{name}", 4),
            f"Xcomp{name} vdd vss clk{name} vctrl{name} tap{name} above{name} pll_comp",
            f"Nffp{name} ff{name} above{name} vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}  ; flip-flop input",
            f"Nffn{name} ff{name} above{name} vss vss nmos_lvt l=20n nfin={fins} {junctions(fins)}",
            f"Cw_above{name} above{name} vss {{{comp.LOAD_WIRE:g}*wire_scale}}",
            f"Cw_ff{name} ff{name} vss {{0.15f*wire_scale}}"]


def deck_body(code=64, chosen=(), comparator=False):
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}",
             "Rup up low 1k", "Rupb up_b high 1k", "Rdn dn low 1k", "Rdnb dn_b high 1k",
             "Ren en low 1k", "Rforce force high 1k"]
    for bit in range(8):
        lines.append(f"Rc{bit} c{bit} {'high' if code >> bit & 1 else 'low'} 1k")
    codes = " ".join(f"c{bit}" for bit in range(7, -1, -1))
    initial = []
    for tap in TAPS:
        bits = select_bits(tap)
        for position, bit in zip(range(4, -1, -1), bits):
            lines.append(f"Rs{tap}_{position} s{tap}_{position} {'high' if bit else 'low'} 1k")

    # The reference keeps running through standby, so every comparator is clocked as in the loop.
    if comparator:
        lines.append(comp.clock_source())
    # no tracking DAC, since iv drives only its load
    for tap, start in cases(chosen):
        name = f"{tap}_{start}"
        selects = " ".join(f"s{tap}_{position}" for position in range(4, -1, -1))
        lines += [f"Xtaps{name} vdd vss {selects} tap{name} {selects} tap_r{name} pll_taps",
                  f"Xbias{name} vdd vss ib{name} iv{name} iu{name} vb{name} pll_bias",
                  f"Nload{name} iv{name} iv{name} vss vss nmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 "
                  f"psej=0.568u pdej=0.568u",
                  f"Xpump{name} vdd vss iu{name} ib{name} up up_b dn dn_b en force tap{name} {codes} vctrl{name} "
                  f"pll_pump",
                  f"Xfilter{name} vdd vss vctrl{name} pll_filter",
                  *(comparator_lines(name) if comparator else [])]
        level = "0" if start == "0" else "{vdd}"
        initial += [f"v(vctrl{name})={level}", f"v(xfilter{name}.{FILTER_NODE})={level}"]
    lines.append(".ic " + " ".join(initial))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tap buffer settling from either rail")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--at", action="append", help="move one corner value, e.g. temp=-40")
    parser.add_argument("--comparator", action="store_true", help="with the clocked comparator on every case")
    parser.add_argument("--case", action="append", default=[], metavar="TAP:START", help="one case, e.g. 29:0")
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    folder = Path(os.environ.get("SIGNOFF_DIR") or RUN_FOLDER / taps.run_name(corner, changes))

    chosen = cases(arguments.case)
    step = COMPARATOR_STEP if arguments.comparator else STEP
    print(f"# {'with' if arguments.comparator else 'without'} the comparator, steps of at most {step}")
    vectors = []
    for tap, start in chosen:
        vectors += [f"v(tap{tap}_{start})", f"v(vctrl{tap}_{start})", f"v(xfilter{tap}_{start}.{FILTER_NODE})"]
    control = f"tran 0.1n {RUN * 1e9:g}n 0 {step}\nwrdata precharge.txt {' '.join(vectors)}"
    text = ngspice.deck("tap buffer precharge", corner, deck_body(chosen=arguments.case,
                                                                 comparator=arguments.comparator),
                        cells=CELLS + ["pll_comp"] if arguments.comparator else CELLS, control=control,
                        options="method=trap")
    ngspice.run(text, folder, "precharge")
    time, data = ngspice.table(folder / "precharge.txt", vectors)

    figures = {}
    for tap, start in chosen:
        figures.setdefault(f"tap{tap}_v", data[f"v(tap{tap}_{start})"][-1])
    for tap, start in chosen:
        node = f"{tap}_{start}"
        target = data[f"v(tap{node})"]
        settle = max(settle_time(time, data[f"v(vctrl{node})"], target),
                     settle_time(time, data[f"v(xfilter{node}.{FILTER_NODE})"], target))
        figures[f"settle_ns_tap{tap}_from_{start}"] = settle * 1e9
        figures[f"offset_mv_tap{tap}_from_{start}"] = (data[f"v(vctrl{node})"][-1] - target[-1]) * 1e3
    figures["settle_ns"] = max(value for name, value in figures.items() if name.startswith("settle_ns_"))
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
