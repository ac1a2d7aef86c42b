# ============================================================================
# pfd.py    PFD and pump transfer, dead zone and lock window
# ============================================================================

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ngspice
from benches.sequence import inverter, junctions
from model.filter_values import filter_values

CELLS = ["pll_bias", "pll_pfd", "pll_pump", "pll_filter"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

PERIOD        = 4e-9          # reference, 250 MHz
WINDOW_PERIOD = 1e-9          # the sampler keeps no state from one cycle to the next
EDGE          = 20e-12        # source edges ahead of the kit inverters
FIRST_REF     = 1e-9
ENABLE        = 0.3e-9
RELEASE       = 0.5e-9        # force falls here, with vctrl and CZ at the tap
CODE          = 32            # ICP reset value, inside the trim range at every corner
OFFSETS_PS    = (-40, -30, -20, -10, -5, -2, 0, 2, 5, 10, 20, 30, 40)
NEAR          = 2e-12
FAR           = 20e-12
WARM_CYCLES   = 2
STEP          = 10e-12        # 20 ps stops at the first enabled reference edge
WINDOW_STEP   = 5e-12
COARSE        = 10e-12        # window scan, then refined in FINE steps
FINE          = 1.25e-12
REACH         = 120e-12
SKEW          = 4e-12
# A 2 ps offset moves vctrl by about 12 uV, so the charge runs take tighter tolerances.
# The sampler's dynamic nodes float at DC, and at slow-cold whether a deck finds its operating point
# follows the shunt on every node with no order (see the design failure notes). A deck that misses it
# is run again with the next shunt. 100 Gohm leaks under 7 pA, 0.03 fC a cycle, the same at every
# offset, so the gain read from the charges does not move.
SHUNTS        = ("1e12", "1e11", "1e13")
ACCURATE      = f"method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13 trtol=1 rshunt={SHUNTS[0]}"
# trtol = 1 holds the edges inside the PFD to a fraction of a picosecond at the largest steps.
TIMING        = f"method=trap trtol=1 rshunt={SHUNTS[0]}"
NO_OPERATING_POINT = "operating point could not be simulated"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def cycle_charges(time, vctrl, zmid, marks, cp, cz):
    """Charge that reached the filter between consecutive marks, from CP at vctrl and CZ at zmid."""
    if cp <= 0 or cz <= 0:
        raise measure.MeasurementError("filter capacitances must be positive")
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise measure.MeasurementError("marks must rise, two or more")
    time, vctrl = measure._checked(time, vctrl)
    _, zmid = measure._checked(time, zmid)
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise measure.MeasurementError("a mark lies outside the run")
    held = cp * np.interp(marks, time, vctrl) + cz * np.interp(marks, time, zmid)
    return np.diff(held)


def gain_near_zero_pct(offsets, charges, near=NEAR, far=FAR):
    """Transfer gain between -near and +near as a share of the gain between -far and +far, and the latter.

    offsets are those measured at the PFD's pins; each span takes the offsets nearest its two ends, which
    must lie within a quarter of the span of them.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 4:
        raise measure.MeasurementError("one charge for each offset, four or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasurementError("an offset or charge is not finite")

    def gain(span):
        ends = [int(np.argmin(np.abs(offsets - end))) for end in (-span, span)]
        if any(abs(offsets[index] - end) > span / 4 for index, end in zip(ends, (-span, span))):
            raise measure.MeasurementError(f"no charge measured near +-{span * 1e12:g} ps")
        low, high = ends
        return (charges[high] - charges[low]) / (offsets[high] - offsets[low])

    wide = gain(far)
    if not wide > 0:
        raise measure.MeasurementError(f"charge falls with a later feedback edge ({wide:g} C/s at +-{far * 1e12:g} ps)")
    return 100 * gain(near) / wide, wide


def window_edge(offsets, flags, side):
    """Offset where win falls on one side of zero (side -1 early, +1 late), fb against ref (positive: fb late).

    The edge is the midpoint of the last offset with win and the first without, so it comes back
    negative on the early side.
    """
    if side not in (-1, 1):
        raise ValueError("side is -1 (early) or +1 (late)")
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape or not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("one win flag for each finite offset")
    if not np.isin(flags, (0, 1)).all():
        raise measure.MeasurementError("win flags must be 0 or 1")
    name = "early" if side < 0 else "late"
    picked = side * offsets >= -1e-15
    reach, passed = side * offsets[picked], flags[picked].astype(bool)
    order = np.argsort(reach, kind="stable")
    reach, passed = reach[order], passed[order]
    if reach.size == 0 or reach[0] > 1e-15 or not passed[reach <= 1e-15].all():
        raise measure.MeasurementError("win is low, or untested, with the edges in phase")
    missed = np.nonzero(~passed)[0]
    if missed.size == 0:
        raise measure.MeasurementError(f"win never fell on the {name} side")
    first = missed[0]
    if passed[first:].any():
        raise measure.MeasurementError(f"win rose again beyond its {name} edge")
    return side * 0.5 * (reach[first - 1] + reach[first])


def window_edges(offsets, flags):
    """Early (negative) and late edges of the lock window from win flags over offsets on both sides."""
    return window_edge(offsets, flags, -1), window_edge(offsets, flags, 1)


def levels(time, signal, marks, vdd):
    """Logic level of a signal at each mark, raising on a level between a fifth and four fifths of vdd."""
    time, signal = measure._checked(time, signal)
    marks = np.asarray(marks, dtype=float)
    if marks.size == 0 or marks[0] < time[0] or marks[-1] > time[-1]:
        raise measure.MeasurementError("a mark lies outside the run")
    values = np.interp(marks, time, signal)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise measure.MeasurementError("a level lies between the logic levels")
    return (values > vdd / 2).astype(int)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def clock_source(name, rises, period):
    """Inverted source whose pin, past a kit inverter, rises at each given time and falls half a period on."""
    points = [(0.0, "{vdd}")]
    for rise in rises:
        points += [(rise, "{vdd}"), (rise + EDGE, "0"),
                   (rise + period / 2, "0"), (rise + period / 2 + EDGE, "{vdd}")]
    text = " ".join(f"{time:.9e} {level}" for time, level in points)
    return f"V{name} {name}_source 0 pwl({text})"


def build(corner, references, feedbacks, period, stop, step, saves, options="method=trap"):
    code = "\n".join(f"Rcode{bit} code{bit} {'vdd' if CODE >> bit & 1 else 'vss'} 1k" for bit in range(7, -1, -1))
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* reference, divider output, enable and force
{clock_source('ref', references, period)}
{clock_source('fb', feedbacks, period)}
Ven en_source 0 pwl(0 {{vdd}} {ENABLE:.4e} {{vdd}} {ENABLE + EDGE:.4e} 0)
Vforce force_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}})
{inverter('ref', 'ref_source', 'ref')}
{inverter('fb', 'fb_source', 'fb')}
{inverter('en', 'en_source', 'en')}
{inverter('force', 'force_source', 'force')}

* mid tap from a resistor string of the tap type
Rtap_high vdd tap {{20k*r_scale}}
Rtap_low tap vss {{20k*r_scale}}
Cw_tap tap vss {{0.5f*wire_scale}}
{code}

* blocks, with no tracking DAC since ib_vco drives only the diode below
Xbias vdd vss ib_amp ib_vco iu_pump vbp pll_bias
Xpfd vdd vss ref fb en up up_b dn dn_b win pll_pfd
Xpump vdd vss iu_pump ib_amp up up_b dn dn_b en force tap code7 code6 code5 code4 code3 code2 code1 code0 vctrl pll_pump
Xfilter vdd vss vctrl pll_filter

* loads of the blocks left out
Nring ib_vco ib_vco vss vss nmos_lvt l=80n nfin=4 {junctions(4)}
Nwin_n 0 win 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}
Nwin_p 0 win 0 vdd pmos_lvt l=20n nfin=2 {junctions(2)}
Cw_win win vss {{1f*wire_scale}}
"""
    control = (f"save {' '.join(saves)}\n"
               f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
               f"wrdata pfd.dat {' '.join(saves)}\n")
    return ngspice.deck("pfd: charge and lock window", corner, body, cells=CELLS, control=control,
                        options=options)


def run_shunted(text, path, name):
    """ngspice.run, again with the next shunt of SHUNTS while the operating point is missed."""
    for index, shunt in enumerate(SHUNTS):
        try:
            return ngspice.run(text.replace(f"rshunt={SHUNTS[0]}", f"rshunt={shunt}"), path, name)
        except ngspice.SimulationError:
            log = Path(path) / f"{name}.log"
            missed = log.exists() and NO_OPERATING_POINT in log.read_text()
            if not missed or index == len(SHUNTS) - 1 or f"rshunt={SHUNTS[0]}" not in text:
                raise
            log.rename(log.with_suffix(f".rshunt{shunt}.log"))
            print(f"# {name}: no operating point with rshunt={shunt}, run again with rshunt={SHUNTS[index + 1]}")


def run(corner, folder, name, references, feedbacks, period, step, saves, tail, options="method=trap"):
    stop = references[-1] + tail
    text = build(corner, references, feedbacks, period, stop, step, saves, options)
    path = Path(folder) / name
    run_shunted(text, path, name)
    time, wave = ngspice.table(path / "pfd.dat", [save[2:-1].split(".")[-1] for save in saves])
    if time[-1] < stop * 0.999:
        raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s, before {stop:g} s")
    return time, wave


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transfer_case(corner, folder, offset):
    """Pin offset and net charge of one cycle at an offset, after WARM_CYCLES in phase from the precharge.

    Each offset has its own run, because the replica amplifier lets the dummy node trail a ramping vctrl
    for several cycles, and the drains of the output pair share that difference when they switch.
    """
    offsets = [0.0] * WARM_CYCLES + [offset]
    references = [FIRST_REF + index * PERIOD for index in range(len(offsets))]
    feedbacks = [reference + offset for reference, offset in zip(references, offsets)]
    name = f"transfer_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:g}"
    time, wave = run(corner, folder, name, references, feedbacks, PERIOD, STEP,
                     ["v(vctrl)", "v(xfilter.zmid)", "v(ref)", "v(fb)"], PERIOD / 2 + 0.1e-9, ACCURATE)
    measured = pin_offsets(time, wave, corner.vdd, offsets)
    values = filter_values(corner.r_scale, corner.c_scale)
    marks = [references[-1] - PERIOD / 2, references[-1] + PERIOD / 2]
    charge = cycle_charges(time, wave["vctrl"], wave["zmid"], marks, values["cp"], values["cz"])[0]
    return measured[-1], charge, float(np.interp(marks[-1], time, wave["vctrl"]))


def transfer(corner, folder, jobs=2):
    """Pin offsets and net charge per reference cycle (coulombs) over OFFSETS_PS, and the last vctrl."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cases = list(pool.map(lambda offset: transfer_case(corner, folder, offset * 1e-12), OFFSETS_PS))
    return (np.array([case[0] for case in cases]), np.array([case[1] for case in cases]),
            cases[OFFSETS_PS.index(0)][2])


def pin_offsets(time, wave, vdd, offsets):
    """fb against ref at the PFD's pins in each cycle, which must follow the sources within SKEW.

    The two pins carry different loads inside the PFD, so a fixed skew of a picosecond or so is normal.
    """
    ref_edges = measure.crossings(time, wave["ref"], vdd / 2)
    fb_edges = measure.crossings(time, wave["fb"], vdd / 2)
    if ref_edges.size != len(offsets) or fb_edges.size != len(offsets):
        raise measure.MeasurementError(f"{ref_edges.size} ref and {fb_edges.size} fb edges for "
                                       f"{len(offsets)} cycles")
    measured = fb_edges - ref_edges
    error = np.abs(measured - np.asarray(offsets))
    if error.max() > SKEW:
        raise measure.MeasurementError(f"pin offsets differ from the sources by up to {error.max() * 1e12:.2f} ps")
    return measured


def window_run(corner, folder, name, offsets):
    """Pin offsets and win flags of one run, a cycle in phase first."""
    offsets = [0.0] + list(offsets)
    references = [FIRST_REF + index * WINDOW_PERIOD for index in range(len(offsets))]
    feedbacks = [reference + offset for reference, offset in zip(references, offsets)]
    time, wave = run(corner, folder, name, references, feedbacks, WINDOW_PERIOD, WINDOW_STEP,
                     ["v(win)", "v(ref)", "v(fb)"], WINDOW_PERIOD, TIMING)
    measured = pin_offsets(time, wave, corner.vdd, offsets)
    # win is registered on the falling ref edge and read before the next rising edge.
    flags = levels(time, wave["win"], [reference + 0.9 * WINDOW_PERIOD for reference in references], corner.vdd)
    if not flags[0]:
        raise measure.MeasurementError(f"{name}: win low with the edges in phase")
    return measured[1:].tolist(), flags[1:].tolist()


def sampler_window(corner, folder, jobs=2):
    """Early (negative) and late edges of the lock window in seconds, fb against ref at the PFD's pins."""
    coarse = np.arange(COARSE, REACH + COARSE / 2, COARSE)

    def side(sign):
        tag = "early" if sign < 0 else "late"
        offsets, flags = window_run(corner, folder, f"window_{tag}", sign * coarse)
        edge = window_edge([0.0] + offsets, [1] + flags, sign)
        fine = abs(edge) - COARSE / 2 + FINE * np.arange(1, round(COARSE / FINE))
        more, more_flags = window_run(corner, folder, f"window_{tag}_fine", sign * fine)
        return window_edge([0.0] + offsets + more, [1] + flags + more_flags, sign)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        early, late = pool.map(side, (-1, 1))
    return early, late


# ----------------------------------------------------------------------------
# Transfer at a chosen code
# ----------------------------------------------------------------------------

# The width curve is nearly straight from 20 to 200 ps (within 1.5% at 50 and 100 ps at tt
# and ff), so those offsets are left out to save CPU.
STEP_OFFSETS_PS = (-200, -20, -10, 0, 10, 20, 200)

# The first pulse after in-phase cycles carries about a fifth less charge than the
# ones that follow it at the same offset, and the pump's internal nodes ring for a
# few cycles after it. The loop sees trains of nearly equal errors, so the transfer
# is the mean charge of the train's cycles after its first.
TRAIN_CYCLES    = 8


def with_code(text, code):
    """Deck text with the pump's code pins tied for code in place of CODE."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 1 <= code <= 255:
        raise ValueError(f"code must be a whole number from 1 to 255, not {code!r}")
    lines, tied = text.splitlines(), set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0].startswith("Rcode") and words[1] == "code" + words[0][5:] \
                and words[2] in ("vdd", "vss") and words[3] == "1k":
            bit = int(words[0][5:])
            lines[index] = f"Rcode{bit} code{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k"
            tied.add(bit)
    if tied != set(range(8)):
        raise ValueError("the deck does not tie the eight code pins")
    return "\n".join(lines) + "\n"


def with_tap(text, vctrl, vdd):
    """Deck text with the tap string set for vctrl in place of the mid tap, same total resistance."""
    if not 0.1 * vdd <= vctrl <= 0.9 * vdd:
        raise ValueError(f"a tap at {vctrl!r} V lies outside a tenth of the supply from either rail")
    fraction = vctrl / vdd
    lines, set_up = text.splitlines(), set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0] in ("Rtap_high", "Rtap_low") and words[3] == "{20k*r_scale}":
            share = 1 - fraction if words[0] == "Rtap_high" else fraction
            lines[index] = " ".join(words[:3] + [f"{{{40 * share:.6g}k*r_scale}}"])
            set_up.add(words[0])
    if set_up != {"Rtap_high", "Rtap_low"}:
        raise ValueError("the deck does not hold the mid-tap string")
    return "\n".join(lines) + "\n"


def train_charge(charges):
    """Mean charge of a train's cycles after its first."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2 or not np.all(np.isfinite(charges)):
        raise measure.MeasurementError("a train needs two or more finite charges")
    return float(charges[1:].mean())


def coded_transfer_case(corner, folder, offset, code, vctrl=None, cycles=TRAIN_CYCLES):
    """Pin offset and charge a cycle of a train of equal offsets at a pump code and tap, and vctrl before it."""
    offsets = [0.0] * WARM_CYCLES + [offset] * cycles
    references = [FIRST_REF + index * PERIOD for index in range(len(offsets))]
    feedbacks = [reference + offset for reference, offset in zip(references, offsets)]
    saves = ["v(vctrl)", "v(xfilter.zmid)", "v(ref)", "v(fb)"]
    stop = references[-1] + PERIOD / 2 + 0.1e-9
    name = f"train_c{code}_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:g}"
    text = with_code(build(corner, references, feedbacks, PERIOD, stop, STEP, saves, ACCURATE), code)
    if vctrl is not None:
        text = with_tap(text, vctrl, corner.vdd)
        name = f"{name}_v{vctrl * 1e3:.0f}"
    path = Path(folder) / name
    run_shunted(text, path, name)
    time, wave = ngspice.table(path / "pfd.dat", ["vctrl", "zmid", "ref", "fb"])
    if time[-1] < stop * 0.999:
        raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s, before {stop:g} s")
    measured = pin_offsets(time, wave, corner.vdd, offsets)[WARM_CYCLES:]
    values = filter_values(corner.r_scale, corner.c_scale)
    marks = [reference - PERIOD / 2 for reference in references[WARM_CYCLES:]] + [references[-1] + PERIOD / 2]
    charges = cycle_charges(time, wave["vctrl"], wave["zmid"], marks, values["cp"], values["cz"])
    return float(measured[1:].mean()), train_charge(charges), float(np.interp(marks[0], time, wave["vctrl"]))


def coded_transfer(corner, folder, code, offsets_ps=STEP_OFFSETS_PS, jobs=2, vctrl=None, cycles=TRAIN_CYCLES):
    """Pin offsets (s), net charge per reference cycle (C) in trains and vctrl before them, at one code.

    vctrl sets the tap that the filter starts from, the mid tap when None.
    """
    if 0 not in offsets_ps:
        raise ValueError("the offsets must include zero")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cases = list(pool.map(lambda offset: coded_transfer_case(corner, folder, offset * 1e-12, code, vctrl, cycles),
                              offsets_ps))
    return (np.array([case[0] for case in cases]), np.array([case[1] for case in cases]),
            cases[list(offsets_ps).index(0)][2])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD and pump transfer near zero phase, and the lock window")
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE",
                        help="move one value of the corner (vdd, temp, r_scale, c_scale, wire_scale)")
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    tag = "_".join(f"{key}{value:g}" for key, value in sorted(changes.items())) or "locked"
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/pfd/bench/{corner.name}_{tag}"))
    print(f"# corner {corner.name}: {corner.process} {corner.vdd:g} V {corner.temp:g} C, r {corner.r_scale:g} "
          f"c {corner.c_scale:g} wire {corner.wire_scale:g} (schematic), pump code {CODE}")

    try:
        ngspice.announce("transfer near zero phase, then the lock window", 100)
        offsets, charges, vctrl = transfer(corner, folder)
        ratio, gain = gain_near_zero_pct(offsets, charges)
        early, late = sampler_window(corner, folder)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# offset at the pins (ps)   charge a cycle (fC), vctrl {vctrl:.4f} V")
    for offset, charge in zip(offsets, charges):
        print(f"# {offset * 1e12:7.2f}   {charge * 1e15:9.4f}")
    ngspice.print_figures({"gain_near_zero_pct": ratio,
                           "gain_ua": gain * 1e6,
                           "window_early_ps": early * 1e12,
                           "window_late_ps": late * 1e12,
                           "cpu_s": cpu_seconds()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
