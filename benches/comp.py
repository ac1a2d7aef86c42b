# ============================================================================
# comp.py    Comparator offset, decision time, kickback and power
# ============================================================================

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ngspice, pump, taps
from benches.sequence import inverter, junctions

CELLS = ["pll_taps", "pll_filter", "pll_comp", "pll_vco_rep"]
NODE = re.compile(r"^\s*((?:xc0|xf0)\.\w+|[a-z_]+0)\s+=\s+([-+0-9.eE]+)\s*$", re.M)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

PERIOD       = 4e-9          # reference, 250 MHz
EDGE         = 20e-12        # source edges ahead of the kit inverters
FIRST_EDGE   = 0.2e-9        # first rising clk edge, after an operating point in the zeroing phase
SETTLE       = 0.5e-9        # inputs move this long after a falling clk edge
TAP          = 16            # stored tap of the mismatch runs
END_TAPS     = (2, 29)       # ends of the stored taps, systematic offset and decisions
SLOPE_STEP   = 0.25e-3       # input difference of the nominal copies that give the slope
WIDE_STEP    = 1e-3          # the same, for the linearity check
READ_LEVEL   = 0.8           # latch common mode, as a share of vdd, at which its difference is read
READ_MARGIN  = 0.15e-9       # runs of moved copies end this long after the nominal reading
SEEDS        = range(1, 13)
COPIES       = 24            # comparator copies a deck
RUNS         = 2             # ngspice runs at once
SETTING      = 10e3          # sets vctrl's DC level, low enough that leakage moves it a few uV
HOLDING      = 1e6           # the same in the kickback run, where vctrl must hold its own charge
OVERDRIVES   = (1e-3, 0.1e-3)
# Overdrive and sign of each cycle of the decision run; the first sets the output and is not timed. The
# last pair asks for 0.1 mV right after 20 mV of the other sign, more than the distance of a fresh lock
# point from its stored tap (under one tap, 13 mV).
DECISIONS    = ((1e-3, -1), (1e-3, 1), (1e-3, -1), (0.1e-3, 1), (0.1e-3, -1), (20e-3, 1), (0.1e-3, -1))
KICK_CYCLES  = 3
LOAD_FINS    = 2             # flip-flop data input
REPLICA_STEP = 4             # tap r either side of tap s, the replica's chord
# Tap r's select moves once a reference cycle, against once every 8342 in lock, and this long
# ahead of each rising clk edge, so that the string is still settling while the latch decides.
SWITCH_LEAD  = 50e-12
# Tap r's phase against the decisions' signs. On its own string tap r reaches tap s only through vdd
# and vss, and both phases gave the same trip point to 4 nV and no wrong decision (comparator bench,
# tt_0p70V_25C, schematic), so one phase is run, the same as in the kickback run.
PHASE        = 0
LOAD_WIRE    = 2e-15         # route to the logic
OPTIONS      = "method=trap reltol=1e-4"
# When cold, either solver can end an operating point on a NaN from the device model where the other
# converges at once, so a deck that fails is run again with the other.
SOLVERS      = ("sparse", "klu")
STEP         = 5e-12


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def reading(time, common, difference, level, start):
    """A copy's latch difference when its own common mode first falls through level after start.

    Read at the copy's own point of discharge, a copy whose latch fires a little early or late (a
    clock device moved) is read at the same stage of regeneration as the others.
    """
    time, common = measure._checked(time, common)
    _, difference = measure._checked(time, difference)
    keep = time > start
    falls = measure.crossings(time[keep], common[keep], level, "fall")
    if falls.size == 0:
        raise measure.MeasurementError("the latch never discharged")
    return float(np.interp(falls[0], time, difference)), float(falls[0])


def trip_points(differences, inputs, slope):
    """Input difference at which each copy's latch balances, from its difference at its reading."""
    differences = np.asarray(differences, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if differences.shape != inputs.shape or differences.ndim != 1 or differences.size == 0:
        raise measure.MeasurementError("one latch difference and one input a copy")
    if not (np.all(np.isfinite(differences)) and np.all(np.isfinite(inputs))):
        raise measure.MeasurementError("a latch difference or an input is not finite")
    if not np.isfinite(slope) or slope <= 0:
        raise measure.MeasurementError(f"latch slope {slope!r} is not positive: a swapped input or no gain")
    return inputs - differences / slope


def slope_of(difference_up, difference_down, input_up, input_down):
    """Latch difference per volt of input, from the two nominal step copies."""
    if not input_up > input_down:
        raise measure.MeasurementError("the upper step copy must have the larger input")
    return (difference_up - difference_down) / (input_up - input_down)


def offset_sigma(trips):
    """Perturbation sigma: root-sum-square of each one-sigma copy's trip shift from the nominal (first)."""
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 1 or trips.size < 2:
        raise measure.MeasurementError("the perturbation needs the nominal and at least one device")
    if not np.all(np.isfinite(trips)):
        raise measure.MeasurementError("a trip point is not finite")
    return float(np.sqrt(np.sum((trips[1:] - trips[0]) ** 2)))


def decision_times(time, clock, output, level, expected):
    """Clock edge to output at level for each cycle, and the decisions that came out wrong.

    expected holds the sign of each cycle's input from the first rising clock edge on; the first
    cycle sets the output and is not timed.
    """
    expected = np.asarray(expected)
    if expected.ndim != 1 or expected.size < 2 or not np.all(np.isin(expected, (-1, 1))):
        raise measure.MeasurementError("expected signs must be +1 or -1, two or more")
    edges = measure.crossings(time, clock, level, "rise")
    if edges.size < expected.size:
        raise measure.MeasurementError(f"{edges.size} clock edges for {expected.size} decisions")
    edges = edges[:expected.size]
    ends = np.append(edges[1:], time[-1])
    states = np.sign(np.interp(ends - 0.1 * PERIOD, time, output) - level)
    wrong = [index for index in range(expected.size) if states[index] != expected[index]]
    rises = measure.crossings(time, output, level, "rise")
    falls = measure.crossings(time, output, level, "fall")
    delays = []
    for index in range(1, expected.size):
        if expected[index] == expected[index - 1]:
            raise measure.MeasurementError("consecutive decisions must alternate to be timed")
        found = (rises if expected[index] > 0 else falls)
        found = found[(found > edges[index]) & (found < ends[index])]
        delays.append(found[0] - edges[index] if found.size else np.nan)
    return np.array(delays), wrong


def slowest_decision(copies, overdrive, plan=DECISIONS):
    """Longest delay of the right decisions at one overdrive, over copies of (delays, wrong cycles, ...).

    A wrong decision is counted apart and not timed, nor is the one after it, which leaves the
    output where it already is. A right one after a right one without an edge, or an overdrive with
    nothing left to time, raises.
    """
    delays = []
    for delays_of_copy, wrong, *_ in copies:
        if len(delays_of_copy) != len(plan) - 1:
            raise measure.MeasurementError(f"{len(delays_of_copy)} delays for {len(plan) - 1} timed cycles")
        delays += [delays_of_copy[cycle - 1] for cycle in range(1, len(plan))
                   if plan[cycle][0] == overdrive and cycle not in wrong and cycle - 1 not in wrong]
    if not delays:
        raise measure.MeasurementError(f"no right decision at {overdrive * 1e3:g} mV to time")
    if not np.all(np.isfinite(delays)):
        raise measure.MeasurementError(f"a right decision at {overdrive * 1e3:g} mV has no output edge")
    return float(np.max(delays))


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no values, or one that is not finite")
    return float(values[np.argmax(np.abs(values))])


def cycle_charges(time, current, edges):
    """Net charge into a pin over each cycle between edges, and the largest charge moved within one."""
    time, current = measure._checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("cycle edges must rise, two or more")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasurementError("a cycle edge lies outside the run")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    nets, gross = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        held = np.concatenate(([np.interp(start, time, charge)], charge[inside], [np.interp(stop, time, charge)]))
        nets.append(held[-1] - held[0])
        gross.append(held.max() - held.min())
    return np.array(nets), np.array(gross)


def ripple(time, signal, edges):
    """Largest peak-to-peak of a signal within one cycle between edges."""
    time, signal = measure._checked(time, signal)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasurementError("two or more cycle edges inside the run are needed")
    spans = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasurementError("a cycle holds too few points")
        spans.append(np.ptp(signal[inside]))
    return float(max(spans))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source (ngspice's current flows into its + pin)."""
    if vdd <= 0:
        raise measure.MeasurementError("vdd must be positive")
    power = -vdd * measure.average(time, current, start, stop)
    if power <= 0:
        raise measure.MeasurementError(f"the supply delivers {power:g} W, not a positive power")
    return power


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def clock_source():
    """Ideal edges ahead of the kit inverters; the clk pin rises at FIRST_EDGE, one cycle at a time."""
    return (f"Vck cks 0 pulse({{vdd}} 0 {FIRST_EDGE - 10e-12:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")


def steps(inputs):
    """PWL of the input difference, one value a cycle, moved in the zeroing phase before each rising edge."""
    points = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        start = FIRST_EDGE + (index - 1) * PERIOD + PERIOD / 2 + SETTLE
        points += [(start, inputs[index - 1]), (start + 50e-12, inputs[index])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def rep_taps(tap):
    """Tap r's two settings about tap s, kept on the string."""
    return max(tap - REPLICA_STEP, 0), min(tap + REPLICA_STEP, 31)


def tap_r_selects(tap, name, cycles, phase):
    """Tap r's select, moving between s - 4 and s + 4 SWITCH_LEAD before each of cycles rising clk edges.

    phase 0 has tap r at s + 4 in the first cycle, phase 1 at s - 4, and each starts at the other.
    """
    low, high = rep_taps(tap)
    settings = [high if (cycle + phase) % 2 == 0 else low for cycle in range(-1, cycles)]
    lines = []
    for bit in range(5):
        levels = [setting >> bit & 1 for setting in settings]
        node = f"{name}_{bit}"
        if len(set(levels)) == 1:
            lines.append(f"R{node} {node} {'high' if levels[0] else 'low'} 1k")
            continue
        # the source is inverted, so the kit inverter gives the select
        points = [(0.0, 1 - levels[0])]
        for cycle in range(cycles):
            if levels[cycle + 1] != levels[cycle]:
                at = FIRST_EDGE + cycle * PERIOD - SWITCH_LEAD - EDGE
                points += [(at, 1 - levels[cycle]), (at + EDGE, 1 - levels[cycle + 1])]
        source = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points)
        lines += [f"V{node} {node}_src 0 pwl({source})", inverter(f"{node}_drive", f"{node}_src", node, 2)]
    return lines, " ".join(f"{name}_{bit}" for bit in range(4, -1, -1))


def string_lines(name, tap, output, cycles, phase):
    """pll_taps at tap s onto output, tap r switching, and the replica's control gates on tap r.

    The replica is held stopped (en and vbn low), so its control devices sit in triode with their
    whole channel charge on tap r, at least the charge they hold while the replica runs.
    """
    selects, ports = taps.select_lines(tap, f"s{name}")
    rep_selects, rep_ports = tap_r_selects(tap, f"r{name}", cycles, phase)
    return [*selects, *rep_selects,
            f"Xt{name} vdd vss {ports} {output} {rep_ports} tap_r{name} pll_taps",
            f"Xrep{name} vdd vss vss tap_r{name} vss vss vss vss vss rep_out{name} pll_vco_rep",
            f"Cw_tap_r{name} tap_r{name} vss {{1f*wire_scale}}  ; core and top routes to the replica"]


def copy_lines(index, subcircuit, tap_level, tap_resistance, source, supply="vdd", switching=None):
    """One comparator, its clock inverter, filter, tap resistance and flip-flop load.

    With switching (tap, cycles, phase) the tap comes from pll_taps with tap r switching, and
    tap_level only sets vctrl's DC level.
    """
    if switching:
        tap = string_lines(index, switching[0], f"inn{index}", *switching[1:])
    else:
        tap = [f"Rt{index} q{index} inn{index} {tap_resistance:.6g}"]
    return [
        inverter(f"ck{index}", "cks", f"clk{index}", 4),
        f"Vq{index} q{index} 0 {tap_level:.9g}",
        *tap,
        f"Xf{index} vdd 0 vc{index} pll_filter",
        f"Rs{index} q{index} vc{index} {SETTING:g}",
        f"Vd{index} inp{index} vc{index} {source}",
        f"Xc{index} {supply} 0 clk{index} inp{index} inn{index} out{index} {subcircuit}",
        f"Nfp{index} ff{index} out{index} vdd vdd pmos_lvt l=20n nfin={LOAD_FINS} {junctions(LOAD_FINS)}  ; flip-flop input",
        f"Nfn{index} ff{index} out{index} 0 0 nmos_lvt l=20n nfin={LOAD_FINS} {junctions(LOAD_FINS)}",
        f"Cwo{index} out{index} 0 {{{LOAD_WIRE:g}*wire_scale}}",
        f"Cwf{index} ff{index} 0 {{0.15f*wire_scale}}"]


def run_deck(title, corner, body, control, folder, name):
    """One deck, with each solver in turn until one gets through; the last failure raises."""
    for solver in SOLVERS:
        text = ngspice.deck(title, corner, body, cells=CELLS, control=control, options=f"{solver} {OPTIONS}")
        try:
            return ngspice.run(text, folder, name if solver == SOLVERS[0] else f"{name}_{solver}")
        except ngspice.SimulationError as error:
            failure = error
            print(f"# {name} failed with {solver}", file=sys.stderr)
    raise failure


def comparator_block():
    text = pump.netlist_text(CELLS)
    return pump.subcircuit(text, "pll_comp")


# ----------------------------------------------------------------------------
# Tap levels and output resistance
# ----------------------------------------------------------------------------

def tap_points(corner, folder, tap_list):
    """Voltage and output resistance of the tap mux at each tap, from two operating points."""
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}"]
    for tap in tap_list:
        for side, current in (("a", 0.0), ("b", 1e-6)):
            selects, ports = taps.select_lines(tap, f"s{tap}{side}")
            lines += selects + [f"Xt{tap}{side} vdd vss {ports} t{tap}{side} {ports} tr{tap}{side} pll_taps",
                                f"It{tap}{side} 0 t{tap}{side} {current:g}"]
    control = "op\n" + "\n".join(f"let level{tap} = v(t{tap}a)\nlet pushed{tap} = v(t{tap}b)\n"
                                  f"print level{tap} pushed{tap}" for tap in tap_list)
    log = run_deck("comparator tap levels", corner, "\n".join(lines), control, folder, "taps")
    found = {}
    for tap in tap_list:
        level, pushed = ngspice.values(log, f"level{tap}", f"pushed{tap}")
        resistance = (pushed - level) / 1e-6
        if not 0 < level < corner.vdd or resistance <= 0:
            raise ngspice.SimulationError(f"tap {tap}: {level:g} V, {resistance:g} ohm")
        found[tap] = (level, resistance)
    return found


# ----------------------------------------------------------------------------
# Single decisions from the zeroing phase
# ----------------------------------------------------------------------------

def starting_point(corner, folder, level, resistance):
    """Node voltages of one nominal copy in the zeroing phase, with its output latch set low.

    A deck of many copies misses its operating point from ngspice's own start and falls back to gmin
    stepping, which takes most of its CPU; from these guesses it converges at once.
    """
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", clock_source(), *copy_lines(0, "pll_comp", level, resistance, "dc 0")]
    log = run_deck("comparator starting point", corner, "\n".join(lines), "op\nprint all", folder, "start")
    found = {match[1]: float(match[2]) for match in NODE.finditer(log)}
    if "xc0.xa" not in found or "inp0" not in found:
        raise ngspice.SimulationError("the starting point printed no comparator nodes")
    # The op lands on the output latch's balance point; the guesses set it low instead.
    found.update({"xc0.q": 0.0, "xc0.qn": corner.vdd, "xc0.qd": corner.vdd, "xc0.qs": corner.vdd,
                  "xc0.qns": corner.vdd, "out0": 0.0, "ff0": corner.vdd})
    return found


def guess_lines(index, guesses):
    """The starting point moved onto copy index, as .nodeset lines."""
    items = []
    for node, value in guesses.items():
        prefix, dot, rest = node.partition(".")
        name = f"{prefix[:-1]}{index}.{rest}" if dot else f"{node[:-1]}{index}"
        items.append(f"v({name})={value:.6g}")
    return [".nodeset " + " ".join(items[start:start + 10]) for start in range(0, len(items), 10)]


def single_decisions(corner, folder, name, cases, block, stop, guesses):
    """Latch difference, input and reading time of each case (subcircuit, offsets, tap level, resistance, input,
    and optionally tap r's switching)."""
    copies, saves = {}, ["v(clk0)"]
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}", clock_source()]
    for index, (subcircuit, offsets, level, resistance, difference, *switching) in enumerate(cases):
        if offsets and subcircuit not in copies:
            copies[subcircuit] = pump.with_offsets(block, subcircuit, offsets)
        lines += copy_lines(index, subcircuit, level, resistance, f"dc {difference:.9g}",
                            switching=switching[0] if switching else None)
        lines += guess_lines(index, guesses[level])
        saves += [f"v(xc{index}.xa)", f"v(xc{index}.xb)", f"v(inp{index})"]
    control = f"tran {STEP:.3g} {stop:.6g}\nwrdata {name}.txt {' '.join(saves)}"
    # Each deck runs in a folder of its own, since decks run side by side.
    folder = Path(folder) / name
    run_deck(f"comparator decisions {name}", corner, "\n".join(list(copies.values()) + lines), control, folder, name)
    time, data = ngspice.table(folder / f"{name}.txt", saves)
    edge = measure.crossings(time, data["v(clk0)"], corner.vdd / 2, "rise")
    if edge.size == 0:
        raise measure.MeasurementError(f"{name}: the clk pin never rose")
    found = []
    for index, case in enumerate(cases):
        side_a, side_b = data[f"v(xc{index}.xa)"], data[f"v(xc{index}.xb)"]
        difference, when = reading(time, 0.5 * (side_a + side_b), side_b - side_a, READ_LEVEL * corner.vdd, edge[0])
        # The input is taken against the tap level itself, so that leakage through the mux counts as offset.
        applied = np.interp(when, time, data[f"v(inp{index})"]) - case[2]
        found.append((difference, applied, when - edge[0]))
    return found


def deck_or_singles(corner, folder, name, cases, block, stop, guesses):
    """One deck of the cases, or one deck a case where the deck misses its operating point.

    At slow and cold corners a deck of several copies can end its operating point on a NaN from the
    device model, although each copy alone converges at once.
    """
    try:
        return single_decisions(corner, folder, name, cases, block, stop, guesses)
    except ngspice.SimulationError:
        print(f"# {name} run again one copy a deck", file=sys.stderr)
        return [row for index, case in enumerate(cases)
                for row in single_decisions(corner, folder, f"{name}_{index}", [case], block, stop, guesses)]


def read_all(corner, folder, tag, cases, block, stop, guesses):
    """Latch difference, input and reading time after the edge of every case, from decks of COPIES side by side."""
    parts = [cases[start:start + COPIES] for start in range(0, len(cases), COPIES)]
    with ThreadPoolExecutor(RUNS) as pool:
        results = list(pool.map(lambda item: deck_or_singles(corner, folder, f"{tag}{item[0]}", item[1], block, stop,
                                                             guesses), enumerate(parts)))
    return np.array([row for part in results for row in part]).T


# ----------------------------------------------------------------------------
# Repeated decisions, kickback and power
# ----------------------------------------------------------------------------

def decision_run(corner, folder, levels, trips):
    """Alternating decisions at each tap about its own trip point, at both overdrives, tap r switching.

    Returns for each tap the delays of the timed cycles, the wrong decisions, the power and the least
    overdrive actually applied.
    """
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}", clock_source()]
    copies, saves = list(levels), []
    for index, tap in enumerate(copies):
        level, resistance = levels[tap]
        inputs = [trips[tap] + sign * overdrive for overdrive, sign in DECISIONS]
        lines += [f"Vdc{index} vdc{index} 0 {{vdd}}"]
        lines += copy_lines(index, "pll_comp", level, resistance, steps(inputs), supply=f"vdc{index}",
                            switching=(tap, len(DECISIONS), PHASE))
        saves += [f"v(clk{index})", f"v(out{index})", f"i(vdc{index})", f"v(inp{index})"]
    stop = FIRST_EDGE + len(DECISIONS) * PERIOD
    control = f"tran {STEP:.3g} {stop:.6g}\nwrdata decide.txt {' '.join(saves)}"
    run_deck("comparator decisions", corner, "\n".join(lines), control, folder, "decide")
    time, data = ngspice.table(Path(folder) / "decide.txt", saves)
    found = {}
    for index, tap in enumerate(copies):
        clock = data[f"v(clk{index})"]
        edges = measure.crossings(time, clock, corner.vdd / 2, "rise")[:len(DECISIONS)]
        if edges.size < len(DECISIONS):
            raise measure.MeasurementError(f"tap {tap}: {edges.size} clock edges for {len(DECISIONS)} decisions")
        applied = np.interp(edges + 0.2 * PERIOD, time, data[f"v(inp{index})"]) - levels[tap][0] - trips[tap]
        delays, wrong = decision_times(time, clock, data[f"v(out{index})"], corner.vdd / 2, np.sign(applied))
        power = average_power(time, data[f"i(vdc{index})"], corner.vdd, edges[1], edges[-1])
        found[tap] = (delays, wrong, power, float(np.min(np.abs(applied))))
    return found


def kickback_run(corner, folder, trip, switching=True, name="kick"):
    """The middle tap from pll_taps itself and vctrl on pll_filter alone, decisions alternating at 1 mV.

    Returns the time, vctrl and tap s of the run besides its figures, so that a run with tap r held
    can be set against one with tap r switching.
    """
    selects, ports = taps.select_lines(TAP, "s")
    if switching:
        rep_selects, rep_ports = tap_r_selects(TAP, "r", KICK_CYCLES, PHASE)
    else:
        rep_selects, rep_ports = taps.select_lines(rep_taps(TAP)[0], "r")
    inputs = [trip + sign * OVERDRIVES[0] for sign in (1, -1) * KICK_CYCLES][:KICK_CYCLES]
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vlow low 0 0", "Vhigh high 0 {vdd}", clock_source(),
             *selects, *rep_selects, f"Xtaps vdd vss {ports} inn {rep_ports} tap_r pll_taps",
             "Xrep vdd vss vss tap_r vss vss vss vss vss rep_out pll_vco_rep",
             "Cw_tap_r tap_r vss {1f*wire_scale}",
             inverter("ck", "cks", "clk", 4),
             "Xf vdd 0 vctrl pll_filter",
             f"Rs inn vctrl {HOLDING:g}",
             f"Vd inp vctrl {steps(inputs)}",
             "Xc vdd 0 clk inp inn out pll_comp",
             f"Nfp ff out vdd vdd pmos_lvt l=20n nfin={LOAD_FINS} {junctions(LOAD_FINS)}",
             f"Nfn ff out 0 0 nmos_lvt l=20n nfin={LOAD_FINS} {junctions(LOAD_FINS)}",
             f"Cwo out 0 {{{LOAD_WIRE:g}*wire_scale}}",
             "Cwf ff 0 {0.15f*wire_scale}"]
    saves = ["v(clk)", "v(vctrl)", "v(inn)", "i(vd)"]
    stop = FIRST_EDGE + (KICK_CYCLES - 0.4) * PERIOD
    control = f"tran {STEP:.3g} {stop:.6g}\nwrdata {name}.txt {' '.join(saves)}"
    run_deck("comparator kickback", corner, "\n".join(lines), control, folder, name)
    time, data = ngspice.table(Path(folder) / f"{name}.txt", saves)
    # Each cycle runs from just before a falling clk edge, so that it holds one zeroing phase and one decision.
    edges = measure.crossings(time, data["v(clk)"], corner.vdd / 2, "fall") - 0.05 * PERIOD
    if edges.size < 3:
        raise measure.MeasurementError("too few cycles in the kickback run")
    nets, gross = cycle_charges(time, data["i(vd)"], edges)
    figures = (float(np.max(np.abs(nets))), float(np.max(gross)),
               ripple(time, data["v(vctrl)"], edges), ripple(time, data["v(inn)"], edges))
    return figures, (time, data["v(inn)"])


def switching_kick(held, switched, start):
    """Largest difference of tap s with tap r switching from tap s with it held, after start (V)."""
    held_time, held_tap = measure._checked(*held)
    switched_time, switched_tap = measure._checked(*switched)
    keep = switched_time >= start
    if not held_time[0] <= start < held_time[-1] or np.count_nonzero(keep) < 2 \
            or switched_time[-1] > held_time[-1] * (1 + 1e-9):
        raise measure.MeasurementError("the two tap records do not cover the same span after start")
    return float(np.max(np.abs(switched_tap[keep] - np.interp(switched_time[keep], held_time, held_tap))))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def offsets(corner, folder, block, found, levels, seeds):
    """Systematic offset at each tap, perturbation and Monte Carlo trip points at the middle tap."""
    nominal, tags = [], []
    for tap in (TAP, *END_TAPS):
        level, resistance = levels[tap]
        for step in ((-SLOPE_STEP, 0.0, SLOPE_STEP, -WIDE_STEP, WIDE_STEP) if tap == TAP
                     else (-SLOPE_STEP, 0.0, SLOPE_STEP)):
            nominal.append(("pll_comp", {}, level, resistance, step))
            tags.append((tap, step))
    switching = [("pll_comp", {}, *levels[TAP], step, (TAP, 1, PHASE)) for step in (-SLOPE_STEP, 0.0, SLOPE_STEP)]
    tags += [("switching", step) for step in (-SLOPE_STEP, 0.0, SLOPE_STEP)]
    guesses = {levels[tap][0]: starting_point(corner, folder, *levels[tap]) for tap in levels}
    # The switching copies get a deck of their own. The guesses hold no node of pll_taps or the replica,
    # so their deck falls back to gmin stepping, while the plain copies' deck converges at once.
    stop = FIRST_EDGE + 0.45 * PERIOD
    with ThreadPoolExecutor(RUNS) as pool:
        parts = [pool.submit(read_all, corner, folder, tag, cases, block, stop, guesses)
                 for tag, cases in (("nominal", nominal), ("switching", switching))]
        at, applied, after = np.concatenate([part.result() for part in parts], axis=1)
    print(f"# cpu after the nominal copies: {cpu_seconds():.1f} s")
    index = {tag: position for position, tag in enumerate(tags)}

    figures, trips, slopes = {"read_ns": float(np.max(after)) * 1e9}, {}, {}
    for tap in (TAP, *END_TAPS):
        up, middle, down = index[(tap, SLOPE_STEP)], index[(tap, 0.0)], index[(tap, -SLOPE_STEP)]
        slopes[tap] = slope_of(at[up], at[down], applied[up], applied[down])
        trips[tap] = float(trip_points(at[[middle]], applied[[middle]], slopes[tap])[0])
        figures[f"systematic_offset_mv_tap{tap}"] = trips[tap] * 1e3
    up, middle, down = index[("switching", SLOPE_STEP)], index[("switching", 0.0)], index[("switching", -SLOPE_STEP)]
    slope = slope_of(at[up], at[down], applied[up], applied[down])
    trips["switching"] = float(trip_points(at[[middle]], applied[[middle]], slope)[0])
    figures[f"systematic_offset_mv_tap{TAP}_switching"] = trips["switching"] * 1e3
    wide = slope_of(at[index[(TAP, WIDE_STEP)]], at[index[(TAP, -WIDE_STEP)]],
                    applied[index[(TAP, WIDE_STEP)]], applied[index[(TAP, -WIDE_STEP)]])
    figures["latch_mv_per_mv"] = slopes[TAP]
    figures["slope_wide_error_pct"] = 100 * (wide / slopes[TAP] - 1)

    # One-sigma copies and seeds run only a little past the nominal reading.
    level, resistance = levels[TAP]
    cases = [(f"comp_p{number}", {name: pump.sigma_vt(length, fins)}, level, resistance, 0.0)
             for number, (name, length, fins) in enumerate(found)]
    cases += [(f"comp_s{seed}", pump.monte_carlo_offsets(found, seed), level, resistance, 0.0)
              for seed in range(1, seeds + 1)]
    ngspice.announce(f"{len(cases)} single decisions, one-sigma devices and seeds", 25)
    at, applied, _ = read_all(corner, folder, "spread", cases, block, FIRST_EDGE + np.max(after) + READ_MARGIN,
                              guesses)
    perturbed = np.concatenate(([trips[TAP]], trip_points(at[:len(found)], applied[:len(found)], slopes[TAP])))
    spread = trip_points(at[len(found):], applied[len(found):], slopes[TAP])
    return figures, trips, perturbed, spread


def measure_all(corner, folder, seeds):
    block = comparator_block()
    found = pump.devices(block)
    levels = tap_points(corner, folder, (TAP, *END_TAPS))

    figures, trips, perturbed, spread = offsets(corner, folder, block, found, levels, seeds)
    sigma = offset_sigma(perturbed)
    monte_carlo = float(np.std(spread, ddof=1))
    shifts = np.abs(perturbed[1:] - perturbed[0])
    figures["offset_sigma_mv"] = sigma * 1e3
    figures["offset_3sigma_mv"] = 3 * sigma * 1e3
    figures["offset_3sigma_monte_carlo_mv"] = 3 * monte_carlo * 1e3
    figures["offset_sigma_error_pct"] = float(pump.sigma_error_pct(sigma, monte_carlo))
    figures["offset_mean_monte_carlo_mv"] = float(np.mean(spread)) * 1e3
    figures["systematic_offset_mv"] = largest_magnitude(trips.values()) * 1e3
    figures["offset_worst_mv"] = (abs(largest_magnitude(trips.values())) + 3 * sigma) * 1e3
    figures["seeds"] = seeds
    figures["devices"] = len(found)
    print("# trip moved most by " + ", ".join(f"{found[i][0]} {shifts[i] * 1e6:.1f} uV"
                                              for i in np.argsort(shifts)[::-1][:6]))

    print(f"# cpu after the single decisions: {cpu_seconds():.1f} s")
    decided = decision_run(corner, folder, levels, trips)
    print(f"# cpu after the decision run: {cpu_seconds():.1f} s")
    for label, overdrive in (("1mv", OVERDRIVES[0]), ("0p1mv", OVERDRIVES[1])):
        figures[f"decision_ns_{label}"] = slowest_decision(decided.values(), overdrive) * 1e9
    figures["wrong_decisions"] = sum(len(item[1]) for item in decided.values())
    figures["overdrive_least_mv"] = min(item[3] for item in decided.values()) * 1e3
    figures["power_uw"] = decided[TAP][2] * 1e6
    (net, gross, vctrl_ripple, tap_ripple), switched = kickback_run(corner, folder, trips[TAP])
    _, held = kickback_run(corner, folder, trips[TAP], switching=False, name="kick_held")
    # The held run keeps tap r at s - 4, where the switching run starts, so the two part at the first switch.
    figures["tap_r_kick_mv"] = switching_kick(held, switched, FIRST_EDGE - SWITCH_LEAD - 2 * EDGE) * 1e3
    figures["kickback_net_fc"] = net * 1e15
    figures["kickback_fc"] = gross * 1e15
    figures["vctrl_ripple_uv"] = vctrl_ripple * 1e6
    figures["tap_ripple_uv"] = tap_ripple * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset, decision time, kickback and power")
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE",
                        help="move one value of the corner (vdd, temp, r_scale, c_scale, wire_scale)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path("/tmp/comp") / taps.run_name(corner, changes, "comp"))
    ngspice.limit_runs(RUNS)
    print(f"# corner {corner.name}: {corner.process} {corner.vdd:g} V {corner.temp:g} C, r {corner.r_scale:g} "
          f"c {corner.c_scale:g} wire {corner.wire_scale:g} (schematic)")

    try:
        figures = measure_all(corner, folder, arguments.seeds)
    except (ngspice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"comp bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
