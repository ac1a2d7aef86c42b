# ============================================================================
# blocks.py    Block measurements that feed the phase-domain model
# ============================================================================

import os
import re
from pathlib import Path

import numpy as np

from benches import measure, ngspice, osc, pfd, pump
from model import loop
from model.filter_values import filter_values

SUFFIX      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
LOW_PASS    = re.compile(r"^(Rf|Cf)\s+\S+\s+\S+\s+\{([0-9.]+)(meg|[fpnumk]?)\*(r_scale|c_scale)\}", re.M | re.I)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def cell_text(name):
    """One subcircuit from the netlist that signoff wrote for this run, else from the project's file."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ngspice.ROOT / "spice" / f"{name}.sp"
    if not path.exists():
        raise ngspice.SimulationError(f"{path} is missing")
    try:
        return "\n".join(pump.subcircuit(path.read_text(), name)) + "\n"
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error


def bias_tau_s(corner):
    """Time constant of the ring's bias low-pass, Rf times Cf of the netlist with the corner's spread."""
    found = {}
    for name, number, suffix, scale in LOW_PASS.findall(cell_text("pll_vco")):
        value = float(number) * SUFFIX[suffix.lower()]
        found[name.lower()] = value * (corner.r_scale if scale == "r_scale" else corner.c_scale)
    if set(found) != {"rf", "cf"}:
        raise ngspice.SimulationError("pll_vco gives no bias low-pass (Rf and Cf)")
    return found["rf"] * found["cf"]


def ring_frequencies(corner, folder, band, voltages, stem=None):
    """Ring frequency (Hz) of one band at each control voltage, on the oscillator bench's deck."""
    if not voltages:
        raise ValueError("no control voltages")
    stem = stem or f"band{band:02d}"
    path = Path(folder) / stem
    ngspice.run(osc.band_deck(corner, band, list(voltages), stem), path, stem)
    found = []
    for index in range(len(voltages)):
        time, columns = ngspice.table(path / f"{stem}_{index}.dat", ["out", "current"])
        settled = time >= osc.SETTLE_NS * 1e-9
        found.append(measure.frequency(time[settled], columns["out"][settled], corner.vdd / 2, skip=1, least=8))
    return found


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def loop_filter(corner, folder):
    """RZ, CZ and CP of the filter cell that this run netlisted, with the corner's spread."""
    path = Path(folder) / "pll_filter.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text("pll_filter"))
    try:
        return filter_values(corner.r_scale, corner.c_scale, path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from error


# ----------------------------------------------------------------------------
# Pump transfer
# ----------------------------------------------------------------------------

def pump_transfer(corner, folder, code, jobs=2, vctrl=None, offsets_ps=pfd.STEP_OFFSETS_PS, cycles=pfd.TRAIN_CYCLES):
    """Gain (A) and width curve of the PFD and pump at a code, from the PFD bench's charge runs.

    The filter starts at vctrl, or at the mid tap when None. The returned vctrl is where the
    in-phase cycles left it.
    """
    offsets, charges, vctrl = pfd.coded_transfer(corner, Path(folder) / "transfer", code, offsets_ps, jobs=jobs,
                                                 vctrl=vctrl, cycles=cycles)
    gain, curve = loop.pump_transfer(offsets, charges)
    return {"code": code, "gain": gain, "curve": curve, "vctrl": vctrl}


# ----------------------------------------------------------------------------
# Detector timing
# ----------------------------------------------------------------------------

def pfd_timing(corner, folder, period=1e-9, cycles=5):
    """Delay from the reference edge to UP, and the on-time of UP and DN, with ref and fb in phase.

    Every cycle from the second on repeats the one before it to 0.1 fs (tt, schematic), so five
    cycles are run and the last three are measured.
    """
    body = pump.pfd_in_phase_body(period, ["Cw_ref ref 0 {0.5f*wire_scale}", "Cw_fb fb 0 {0.5f*wire_scale}"])
    control = f"tran 1p {cycles * period + 1e-9:.4g}\nwrdata pfd.txt v(ref) v(up) v(dn)"
    text = ngspice.deck("PFD delay and on-time", corner, body, cells=["pll_pfd"], control=control,
                        options="method=trap")
    path = Path(folder) / "pfd"
    ngspice.run(text, path, "pfd")
    time, data = ngspice.table(path / "pfd.txt", ["ref", "up", "dn"])
    keep = time > 2.5 * period
    level = corner.vdd / 2
    reference = measure.crossings(time[keep], data["ref"][keep], level)
    rises = measure.crossings(time[keep], data["up"][keep], level)
    widths = np.concatenate([pump.pulse_widths(time[keep], data[name][keep], level) for name in ("up", "dn")])
    return {"delay_s": edge_delay(reference, rises, period), "on_time_s": float(widths.mean())}


def edge_delay(first, second, period, least=3):
    """Mean time from each edge of first to the next edge of second within half a period."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    delays = []
    for edge in first:
        later = second[(second >= edge) & (second < edge + period / 2)]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < least:
        raise measure.MeasurementError(f"only {len(delays)} edge pairs, {least} needed")
    return float(np.mean(delays))


# ----------------------------------------------------------------------------
# Ring and divider restart
# ----------------------------------------------------------------------------

DEVICE_2FIN = "l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u"


def restart_deck(corner, band, vctrl, ratio, enable_s, release_s, stop_s, stem):
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    bits.update({f"p{bit}": ((ratio - 16) >> bit) & 1 for bit in range(4)})
    body = [
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 amp_load ib_vco pump_load vbp pll_bias",
        ngspice.tracking_dac("Xtrack", "vdd", "0", "vbp", "ib_vco"),
        ngspice.tracking_ties(low="0"),
        "Namp amp_load amp_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        "Npump pump_load pump_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        f"Vctrl_src ctrl_src 0 {vctrl:.6g}",
        "Rctrl ctrl_src vctrl 1k",
        "Cctrl vctrl 0 0.45p",
        *(f"V{name} {name}_src 0 {{{level}*vdd}}\nR{name} {name}_src {name} 1k" for name, level in bits.items()),

        # enables as the logic drives them, through an inverter pair
        f"Ven en_src 0 pwl(0 0 {enable_s:.6e} 0 {enable_s + 20e-12:.6e} {{vdd}})",
        "Ren en_src en_in 1k",
        f"Nen1n en_b en_in 0 0 nmos_lvt {DEVICE_2FIN}",
        f"Nen1p en_b en_in vdd vdd pmos_lvt {DEVICE_2FIN}",
        f"Nen2n vco_en en_b 0 0 nmos_lvt {DEVICE_2FIN}",
        f"Nen2p vco_en en_b vdd vdd pmos_lvt {DEVICE_2FIN}",
        f"Vdiv_en div_src 0 pwl(0 0 {release_s:.6e} 0 {release_s + 20e-12:.6e} {{vdd}})",
        "Rdiv_en div_src div_en 1k",

        # ring, divider, buffer and the detector's input as load
        "Xvco vdd 0 ib_vco vctrl vco_en band3 band2 band1 band0 vco_out vbn pll_vco",
        "Xdivider vdd 0 vco_out div_en p3 p2 p1 p0 fb pll_divider",
        "Xbuffer vdd 0 vco_out clk_out pll_buffer",
        "Cload clk_out 0 20f",
        "Cw_vco_out vco_out 0 {0.5f*wire_scale}",
        f"Nfbn fb_b fb 0 0 nmos_slvt {DEVICE_2FIN}",
        f"Nfbp fb_b fb vdd vdd pmos_slvt {DEVICE_2FIN}",
        "Cw_fb fb 0 {0.5f*wire_scale}",
    ]
    control = f"tran 1p {stop_s:.6e} 0 {osc.STEP_PS}p\nwrdata {stem}.txt v(vco_out) v(fb)"
    # The divider's dynamic nodes float at DC, and at -40 C the operating point fails unless every
    # node has 1 Gohm to ground, as in the loop bench. It draws under 1 nA a node.
    return ngspice.deck(f"ring and divider restart, band {band}", corner, "\n".join(body),
                        cells=["pll_bias", "pll_trkdac", "pll_vco", "pll_buffer", "pll_div23_tspc", "pll_div23"],
                        extra=["pll_divider"], control=control, options="method=trap rshunt=1e9")


def restart(corner, folder, band, vctrl, ratio, reference_hz=250e6, enable_s=0.2e-9, release_s=4e-9):
    """Ring and divider started from standby: the ring's settling and the first feedback edge.

    The divider is released on a reference edge at release_s. Returned: restart_s, from the enable to
    a ring period within 0.2% of its final value; divider_delay_s, from a ring edge to the feedback
    edge it makes; feedback_s, the feedback edges after the release; and the ring's frequency.
    """
    period = 1 / reference_hz
    stop_s = release_s + 3 * period + 0.2e-9
    stem = f"restart{band:02d}"
    path = Path(folder) / stem
    ngspice.run(restart_deck(corner, band, vctrl, ratio, enable_s, release_s, stop_s, stem), path, stem)
    time, data = ngspice.table(path / f"{stem}.txt", ["ring", "fb"])
    level = corner.vdd / 2
    ring = measure.crossings(time, data["ring"], level)
    feedback = measure.crossings(time, data["fb"], level)
    feedback = feedback[feedback > release_s]
    if ring.size < 40 or feedback.size < 2:
        raise measure.MeasurementError(f"the ring gave {ring.size} edges and the divider {feedback.size}")

    periods = np.diff(ring)
    final = float(np.mean(periods[-20:]))
    outside = np.nonzero(np.abs(periods / final - 1) > 2e-3)[0]
    restart_s = float(ring[outside[-1] + 1] - enable_s) if outside.size else float(ring[1] - enable_s)
    if restart_s > release_s - enable_s:
        raise measure.MeasurementError(f"the ring settles {restart_s * 1e9:.1f} ns after enable, after the release")
    divider_delay = float(np.mean([edge - ring[np.searchsorted(ring, edge) - 1] for edge in feedback[-2:]]))
    return {"restart_s": restart_s, "divider_delay_s": divider_delay, "feedback_s": feedback - release_s,
            "ring_hz": 1 / final}


# ----------------------------------------------------------------------------
# Ring held running across taps and bands
# ----------------------------------------------------------------------------

# On transistors the ring's period settles about 3 ns after its enable, and the oscillator
# bench's first nanoseconds read 0.4% (tt) to 1.2% (ss) fast. vctrl follows a step through the
# deck's 1 kohm with 0.45 ns, so a step waits 1.5 ns plus 0.1 ns a tap of change.
WARM_NS   = 5.0
WINDOW_NS = 2.0

# The staircases run at a 2 ps maximum step against the oscillator bench's 1.5 ps, which cuts their
# CPU by a quarter. It reads the ring 0.03% slower, smoothly with frequency (band 2 at ss, schematic,
# at 7.41 and 7.94 GHz), so a one-tap difference moves by under 0.2% and the counts by one at most.
STAIRCASE_STEP_PS = 2.0
CONTROL   = re.compile(r"^\.control\n.*?^\.endc$", re.M | re.S)


def step_ends(steps, vdd, warm_ns=WARM_NS, window_ns=WINDOW_NS):
    """End of each step's window (ns): the first after warm_ns, the others after their settling."""
    tap_v = (0.40 / 0.70) * vdd / 31
    ends = [warm_ns]
    for (band, voltage), (last_band, last_voltage) in zip(steps[1:], steps[:-1]):
        jump = abs(voltage - last_voltage) / tap_v
        settle = 3.5 if band != last_band else min(3.5, 1.5 + 0.1 * jump)
        ends.append(ends[-1] + settle + window_ns)
    return ends


def staircase_deck(corner, steps, stem, ends, step_ps=STAIRCASE_STEP_PS, code=ngspice.TRACK_NOMINAL,
                   replica=False):
    """The oscillator bench's deck with the band code and vctrl stepped through (band, vctrl) pairs.

    The ring starts at the first pair and keeps running, so that its bias nodes leave the start-up
    transient once and not at every point. The tracking DAC is held at code from the operating
    point on, so the ring's bias low-pass starts settled there. With replica the deck also holds the
    replica on the ring's vbn and vctrl, loaded by its prescaler.
    """
    bands = [band for band, _ in steps]
    text = osc.band_deck(corner, bands[0], [steps[0][1]], stem, code=code, replica=replica)
    sources = {"Vctrl_src": ("ctrl_src", [voltage for _, voltage in steps])}
    for bit in range(4):
        sources[f"Vb{bit}"] = (f"b{bit}_src", [((band >> bit) & 1) * corner.vdd for band in bands])
    for name, (node, levels) in sources.items():
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            points += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + 0.02, levels[index])]
        line = re.compile(rf"^{name} {node} 0 \S+$", re.M)
        source = " ".join(f"{time:.4f}n {level:.6g}" for time, level in points)
        text, found = line.subn(f"{name} {node} 0 pwl({source})", text)
        if found != 1:
            raise ngspice.SimulationError(f"the oscillator deck has no source {name}")
    vectors = " ".join(f"v({name})" for name in staircase_columns(replica))
    control = (f".control\nset num_threads=1\ntran {step_ps:g}p {ends[-1]:.4f}n 0 {step_ps:g}p\n"
               f"wrdata {stem}.dat {vectors}\n.endc")
    text, replaced = CONTROL.subn(lambda _: control, text)
    if replaced != 1:
        raise ngspice.SimulationError("the oscillator deck's control block was not found")
    return text


def staircase_columns(replica=False):
    return ["out", "rep_out", "pre_out"] if replica else ["out"]


def staircase_waveforms(corner, folder, steps, stem, window_ns=WINDOW_NS, step_ps=STAIRCASE_STEP_PS,
                        code=ngspice.TRACK_NOMINAL, replica=False):
    """Rising edges (s) of the staircase deck's outputs by column name, and the end of each step (ns)."""
    steps = list(steps)
    if not steps:
        raise ValueError("no ring settings")
    ends = step_ends(steps, corner.vdd, window_ns=window_ns)
    path = Path(folder) / stem
    # Some decks miss the operating point at -40 C (code 352 from tap 4 at 0.665 V, tt), which the next shunt finds
    pfd.run_shunted(staircase_deck(corner, steps, stem, ends, step_ps, code, replica), path, stem)
    columns = staircase_columns(replica)
    time, data = ngspice.table(path / f"{stem}.dat", columns)
    # ngspice can write a time point twice at a source's breakpoint
    keep = np.concatenate(([True], np.diff(time) > 0))
    edges = {name: measure.crossings(time[keep], data[name][keep], corner.vdd / 2) for name in columns}
    return edges, ends


def window_frequencies(edges, ends, window_ns=WINDOW_NS):
    """Pair-fit frequency (Hz) over the last window_ns before each step's end."""
    return [pair_fit_frequency(edges[(edges > (end - window_ns) * 1e-9) & (edges <= end * 1e-9)]) for end in ends]


def staircase_frequencies(corner, folder, steps, stem, window_ns=WINDOW_NS, step_ps=STAIRCASE_STEP_PS,
                          code=ngspice.TRACK_NOMINAL, replica=False):
    """Settled ring frequency (Hz) at each (band, vctrl) pair, from the last window_ns of its step.

    With replica, the replica's frequencies in the same windows follow as a second list.
    """
    edges, ends = staircase_waveforms(corner, folder, steps, stem, window_ns, step_ps, code, replica)
    ring = window_frequencies(edges["out"], ends, window_ns)
    if not replica:
        return ring
    return ring, window_frequencies(edges["rep_out"], ends, window_ns)


def pair_fit_frequency(edges, least=5):
    """Frequency from a line through the edge times with an alternating term.

    The divider cell on the ring's output loads alternate cycles differently, so the periods
    alternate by about 0.5%; the term keeps an odd edge count from biasing the slope.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < least:
        raise measure.MeasurementError(f"only {edges.size} usable edges, {least} needed")
    index = np.arange(edges.size, dtype=float)
    design = np.column_stack([np.ones_like(index), index, (-1.0) ** index])
    period = np.linalg.lstsq(design, edges, rcond=None)[0][1]
    if not period > 0:
        raise measure.MeasurementError("edge times do not rise")
    return 1.0 / period
