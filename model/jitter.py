# ============================================================================
# jitter.py    Random jitter estimate from the ISF and .noise
# ============================================================================

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every figure here is an estimate from the ring's impulse
# sensitivity and from .noise. The kit's model cards set no noise parameters,
# so BSIM-CMG's default thermal and flicker noise apply.

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from benches import divider, measure, ngspice, pump
from model import filter_sizing, isf
from model.blocks import cell_text, ring_frequencies
from model.filter_values import filter_values
from model.loop import LoopParameters, crossover_and_margin, open_loop_gain
from model.plant import tap_voltage

BAND_HZ = (1e4, 1e8)
GRID_POINTS = 400            # a decade, for the integral
BOLTZMANN = 1.380649e-23
KINDS = ("vco", "reference", "pump", "filter")
F_REF = 250e6
RATIO = 31
UNIT_CURRENT = 100e-6 / 64   # one pump code step
DESIGN_CROSSOVER = 9.5e6

# Architecture section 5, ps rms at the design crossover
BUDGET_PS = {"ring": 1.0, "bias": 0.8, "pump": 0.8, "rz": 0.5, "pfd_divider": 0.5}
BUDGET_GROUPS = {"ring": ("ring_thermal", "ring_flicker"), "bias": ("bias_vbn", "bias_vbp"), "pump": ("pump",),
                 "rz": ("rz",), "pfd_divider": ("pfd", "divider")}


class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    """One noise source and where it enters the loop.

    kind vco: open-loop phase noise of the ring (rad^2/Hz); reference: timing noise of the PFD's
    edges (s^2/Hz); pump: current noise into the filter node (A^2/Hz); filter: voltage noise in
    series with RZ (V^2/Hz). Densities are one-sided.
    """
    name: str
    kind: str
    frequency_hz: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise JitterError(f"source kind is one of {', '.join(KINDS)}, not {self.kind!r}")
        frequencies = np.asarray(self.frequency_hz, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
            raise JitterError(f"{self.name}: needs two or more frequencies, each with one density")
        if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
            raise JitterError(f"{self.name}: holds a value that is not finite")
        if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
            raise JitterError(f"{self.name}: frequencies must be positive and rising")
        if np.any(density < 0):
            raise JitterError(f"{self.name}: a noise density is negative")
        object.__setattr__(self, "frequency_hz", frequencies)
        object.__setattr__(self, "density", density)

    def at(self, frequencies):
        """Density at other frequencies inside the measured span, interpolated on log scales."""
        frequencies = np.asarray(frequencies, dtype=float)
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        if frequencies.min() < low * (1 - 1e-9) or frequencies.max() > high * (1 + 1e-9):
            raise JitterError(f"{self.name}: measured from {low:g} to {high:g} Hz only")
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequency_hz), np.log(floor)))


@dataclass
class Measurement:
    sources: list
    figures: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Loop shaping and the integral
# ----------------------------------------------------------------------------

def output_factor(kind, parameters, frequencies):
    """|H|^2 from a source of the given kind to the output phase (rad^2 per density unit)."""
    if kind not in KINDS:
        raise JitterError(f"source kind is one of {', '.join(KINDS)}, not {kind!r}")
    p = parameters
    gain = open_loop_gain(p, frequencies)
    if kind == "vco":
        return np.abs(1 / (1 + gain)) ** 2
    if kind == "reference":
        output = 2 * np.pi * p.ratio * p.f_ref
        return output ** 2 * np.abs(gain / (1 + gain)) ** 2
    s = 2j * np.pi * frequencies
    forward = filter_sizing.impedance(frequencies, p.rz, p.cz, p.cp) * 2 * np.pi * p.kvco / s
    factor = np.abs(forward / (1 + gain)) ** 2
    if kind == "filter":
        factor = factor / np.abs(p.rz + 1 / (s * p.cz)) ** 2
    return factor


def grid(band=BAND_HZ, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high or not math.isfinite(high):
        raise JitterError(f"band {band!r} must rise from above zero")
    count = max(2, int(math.ceil(math.log10(high / low) * points)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated_ps(frequencies, phase_noise, carrier):
    """rms jitter (ps) of a one-sided phase noise density (rad^2/Hz) over the given frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != phase_noise.shape or frequencies.size < 2:
        raise JitterError("the integral needs two or more frequencies, each with one density")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("the integral needs rising frequencies and finite densities that are not negative")
    if not carrier > 0:
        raise JitterError("the carrier frequency must be positive")
    return 1e12 * math.sqrt(np.trapezoid(phase_noise, frequencies)) / (2 * np.pi * carrier)


def integrate(sources, parameters, band=BAND_HZ):
    """Output phase noise of each source through the loop, and the rms jitter over the band."""
    if isinstance(sources, Measurement):
        sources = sources.sources
    sources = list(sources)
    if not sources or not all(isinstance(source, Source) for source in sources):
        raise JitterError("integrate needs one or more Source")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise JitterError("two sources carry the same name")
    if not isinstance(parameters, LoopParameters):
        raise JitterError("parameters must be LoopParameters")
    frequencies = grid(band)
    carrier = parameters.ratio * parameters.f_ref
    spectra, by_source = {}, {}
    for source in sources:
        spectra[source.name] = source.at(frequencies) * output_factor(source.kind, parameters, frequencies)
        by_source[source.name] = integrated_ps(frequencies, spectra[source.name], carrier)
    total = integrated_ps(frequencies, sum(spectra.values()), carrier)
    return {"jitter_ps": total, "by_source_ps": by_source, "frequency_hz": frequencies, "phase_noise": spectra}


# ----------------------------------------------------------------------------
# Edge noise arithmetic
# ----------------------------------------------------------------------------

def edge_timing_noise(thermal, flicker, slope, current, vdd, rate):
    """Timing noise density (s^2/Hz, one-sided) of an edge that repeats at rate.

    The node's short-circuit noise current is integrated onto it while it slews half the supply,
    so an edge's white variance is (S/2) t_w / I^2, with t_w = (vdd/2)/slope and I the current that
    slews it. Slow (flicker) noise moves every edge alike, by t_w/I per ampere.
    """
    thermal = float(thermal)
    flicker = np.asarray(flicker, dtype=float)
    values = (thermal, slope, current, vdd, rate)
    if not all(math.isfinite(value) for value in values) or not np.all(np.isfinite(flicker)):
        raise JitterError("edge noise input holds a value that is not finite")
    if thermal < 0 or np.any(flicker < 0) or slope == 0 or current == 0 or vdd <= 0 or rate <= 0:
        raise JitterError("edge noise needs densities that are not negative and a slope, current, "
                          "supply and rate that are not zero")
    window = 0.5 * vdd / abs(slope)
    return thermal * window / (current ** 2 * rate) + flicker * window ** 2 / current ** 2


def duty_cycled(thermal, flicker, duty):
    """Density of a noise current switched on for a fraction duty of every cycle, at low frequency."""
    if not 0 < duty < 1:
        raise JitterError(f"duty must lie between 0 and 1, not {duty!r}")
    return duty * np.asarray(thermal, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


# ----------------------------------------------------------------------------
# Netlist reading for the frozen decks
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Each .subckt of a netlist as (ports, element lines split into words)."""
    text = re.sub(r"\n\s*\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = [[word.lower() for word in words[2:] if "=" not in word], []]
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current[1].append(words)
    return found


def flatten(cells, lines, prefix="", mapping=None):
    """Gate nodes, all nodes and transistor names of a block, named as ngspice names them."""
    mapping = mapping or {}

    def net(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, prefix + node)

    gates, nodes, devices = set(), set(), []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "n":
            drain, gate, source = (net(node) for node in words[1:4])
            gates.add(gate)
            nodes.update((drain, gate, source))
            # ngspice names a device inside a subcircuit by its letter, a dot and its path
            name = words[0].lower()
            devices.append(f"{name[0]}.{prefix}{name}" if prefix else name)
        elif kind in "rc":
            nodes.update(net(node) for node in words[1:3])
        elif kind == "x":
            arguments = [word for word in words[1:] if "=" not in word]
            name = arguments[-1].lower()
            if name not in cells:
                raise JitterError(f"no subcircuit {name}")
            ports, inner = cells[name]
            if len(ports) != len(arguments) - 1:
                raise JitterError(f"{words[0]} connects {len(arguments) - 1} nodes to {len(ports)} ports")
            inner_map = dict(zip(ports, (net(node) for node in arguments[:-1])))
            found = flatten(cells, inner, f"{prefix}{words[0].lower()}.", inner_map)
            gates |= found[0]
            nodes |= found[1]
            devices += found[2]
    return gates, nodes, devices


def bench_lines(body):
    return subcircuits(".subckt bench\n" + body + "\n.ends")["bench"][1]


def driven(body):
    """Nodes that a voltage source of the deck itself sets."""
    return {words[1].lower() for words in bench_lines(body) if words[0][0] in "vV"}


def cells_text(names, extra=()):
    """The listed cells as signoff netlisted them, and the levels above from the project's files."""
    parts = [cell_text(name) for name in names]
    for name in extra:
        path = ngspice.ROOT / "spice" / f"{name}.sp"
        if not path.exists():
            raise ngspice.SimulationError(f"{path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Frozen switching points
# ----------------------------------------------------------------------------

def frozen_noise(corner, folder, name, body, cells, extra, values, tests):
    """Short-circuit noise current and its DC value at test nodes, with every gate node held at the
    voltage that a transient gave at that node's own crossing. Returns, per test node, the clamp
    current (A), the white density and the flicker density at the noise frequencies (A^2/Hz)."""
    library = subcircuits(cells_text(cells, extra))
    gates, _, devices = flatten(library, bench_lines(body))
    held = sorted((gates | set(tests)) - {"0", "vdd"} - driven(body))
    missing = [node for node in held if node not in values[tests[0]]]
    if missing:
        raise JitterError(f"{name}: no transient value for {', '.join(missing[:5])}")
    lines = [f"Vdd vdd 0 {corner.vdd:g}", body, "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    labels = {node: f"h{index}" for index, node in enumerate(held)}
    lines += [f"V{labels[node]} {node} 0 {values[tests[0]][node]:.6g}" for node in held]
    lines += [f"H{labels[node]} s{labels[node]} 0 V{labels[node]} 1" for node in tests]
    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{device}_1overf" for device in devices])
    control = ["set sqrnoise"]
    for node in tests:
        control += [f"alter V{labels[other]} dc={values[node][other]:.6g}" for other in held]
        control += ["op", f"print v(s{labels[node]})", "destroy all",
                    f"noise v(s{labels[node]}) Vnin dec {isf.NOISE_POINTS} {isf.NOISE_START:g} {isf.NOISE_STOP:g} 1",
                    "setplot previous", f"wrdata {name}_{labels[node]}.txt {vectors}", "destroy all"]
    text = ngspice.deck(f"{name} noise at frozen switching points", corner, "\n".join(lines), cells=cells,
                        extra=extra, control="\n".join(control), options="sparse rshunt=1e12")
    log = ngspice.run(text, folder, f"{name}_frozen")
    frequencies = isf.noise_frequencies()
    columns = ["total"] + devices
    found = {}
    for node in tests:
        current = print_value(log, f"s{labels[node]}")
        axis, data = ngspice.table(Path(folder) / f"{name}_{labels[node]}.txt", columns)
        if axis.size != frequencies.size or not np.allclose(axis, frequencies, rtol=1e-6):
            raise ngspice.SimulationError(f"{name}: a noise run did not cover the frequencies asked for")
        flicker = sum(data[device] for device in devices)
        thermal = float(np.median(np.clip(data["total"] - flicker, 0, None)))
        found[node] = (current, thermal, flicker)
    return found


def print_value(log, label):
    match = re.findall(rf"^v\({label}\)\s*=\s*(\S+)", log, re.M | re.I)
    if len(match) != 1:
        raise ngspice.SimulationError(f"no single value printed for {label}")
    return float(match[0])


def crossing_before(time, signal, level, edge, before):
    """Time and slope of the last crossing of level, on the given edge, at or before a time."""
    times = measure.crossings(time, signal, level, edge)
    times = times[times <= before + 1e-15]
    if times.size == 0:
        raise JitterError(f"no {edge} crossing before {before:g} s")
    when = times[-1]
    index = int(np.clip(np.searchsorted(time, when), 1, time.size - 1))
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    return when, slope


def edge_sources(corner, folder, name, transient_body, frozen_body, cells, extra, paths, stop, uic=False):
    """Timing noise of edge paths: a transient finds each node's crossing, a frozen deck its noise.

    paths maps a name to (node, edge) pairs from input to output; each output edge is its last one in
    the record, and every node before it is taken at its last crossing ahead of the next node's."""
    library = subcircuits(cells_text(cells, extra))
    gates, _, _ = flatten(library, bench_lines(frozen_body))
    tests = [node for path in paths.values() for node, _ in path]
    held = sorted((gates | set(tests)) - {"0", "vdd"} - driven(frozen_body))
    start = " uic" if uic else ""
    control = f"tran 1p {stop:.6e} 0 1p{start}\nwrdata {name}.txt {' '.join(f'v({node})' for node in held)}"
    text = ngspice.deck(f"{name} switching", corner, transient_body, cells=cells, extra=extra, control=control,
                        options="method=trap rshunt=1e12")
    ngspice.run(text, folder, name)
    time, signals = ngspice.table(Path(folder) / f"{name}.txt", held)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    signals = {node: value[keep] for node, value in signals.items()}

    level = corner.vdd / 2
    crossings = {}
    for path in paths.values():
        moment = time[-1]
        for node, edge in reversed(path):
            moment, slope = crossing_before(time, signals[node], level, edge, moment)
            crossings[node] = (moment, slope)
    values = {node: {other: float(np.interp(crossings[node][0], time, signals[other])) for other in held}
              for node in tests}
    noise = frozen_noise(corner, folder, f"{name}_points", frozen_body, cells, extra, values, tests)
    found = {}
    for key, path in paths.items():
        found[key] = sum(edge_timing_noise(noise[node][1], noise[node][2], crossings[node][1], noise[node][0],
                                           corner.vdd, F_REF) for node, _ in path)
    return found, time, signals


# ----------------------------------------------------------------------------
# Source decks
# ----------------------------------------------------------------------------

FIN = "asej={0:.4g} adej={0:.4g} psej={1:.4g}u pdej={1:.4g}u"


def transistor(name, drain, gate, source, kind, fins):
    bulk = "vdd" if kind.startswith("p") else "0"
    junctions = FIN.format(fins * 1.19e-15, fins * 0.142)
    return f"N{name} {drain} {gate} {source} {bulk} {kind} l=20n nfin={fins} {junctions}"


def inverter(name, source, out, p_fins, n_fins):
    return "\n".join([transistor(f"{name}p", out, source, "vdd", "pmos_lvt", p_fins),
                      transistor(f"{name}n", out, source, "0", "nmos_lvt", n_fins)])


def band_sources(corner, band):
    return [f"Vb{bit} band{bit} 0 {level * corner.vdd:g}" for bit, level in zip((3, 2, 1, 0), isf.band_bits(band))]


def bias_noise(corner, folder, band, vctrl):
    """Noise of vbn (every device and resistor upstream of it) and vbp's own noise (its replica), V^2/Hz."""
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Xbias vdd 0 amp ib_vco pump " + ngspice.tracking_pins() + " pll_bias",
             ngspice.tracking_ties(low="0"),
             "Namp amp amp 0 0 nmos_lvt l=80n nfin=2 " + FIN.format(2.38e-15, 0.284),
             "Npump pump pump 0 0 nmos_lvt l=80n nfin=2 " + FIN.format(2.38e-15, 0.284),
             f"Vct vctrl 0 {vctrl:.6g}", "Ven en 0 0", *band_sources(corner, band),
             "Xvco vdd 0 ib_vco vctrl en band3 band2 band1 band0 out pll_vco",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    replica = [f"onoise_n.xvco.{name}" for name in isf.BIAS_DEVICES if name != "ndio"]
    sweep = f"dec {isf.NOISE_POINTS} {isf.NOISE_START:g} {isf.NOISE_STOP:g} 1"
    control = ["set sqrnoise",
               f"noise v(xvco.vbn) Vnin {sweep}", "setplot previous", "wrdata vbn.txt onoise_spectrum", "destroy all",
               f"noise v(xvco.vbp) Vnin {sweep}", "setplot previous", f"wrdata vbp.txt {' '.join(replica)}",
               "destroy all"]
    text = ngspice.deck("ring bias noise", corner, "\n".join(lines), cells=["pll_bias", "pll_vco"],
                        control="\n".join(control), options="sparse")
    ngspice.run(text, folder, "bias_noise")
    frequencies, vbn = ngspice.table(Path(folder) / "vbn.txt", ["total"])
    axis, vbp = ngspice.table(Path(folder) / "vbp.txt", replica)
    expected = isf.noise_frequencies()
    for found in (frequencies, axis):
        if found.size != expected.size or not np.allclose(found, expected, rtol=1e-6):
            raise ngspice.SimulationError("a bias noise run did not cover the frequencies asked for")
    return expected, vbn["total"], sum(vbp.values())


def pump_noise(corner, folder, code, vctrl):
    """Output current noise of the pump with UP and DN both steered into vctrl (A^2/Hz), white and flicker."""
    if not 1 <= code <= 127:
        raise JitterError(f"code {code} lies outside 1 to 127")
    vdd = corner.vdd
    bits = " ".join(f"code{bit}" for bit in range(6, -1, -1))
    lines = [f"Vdd vdd 0 {vdd:g}", "Xbias vdd 0 ib iv iu " + ngspice.tracking_pins() + " pll_bias",
             ngspice.tracking_ties(low="0"),
             "Nload iv iv 0 0 nmos_lvt l=80n nfin=4 " + FIN.format(4.76e-15, 0.568),
             f"Vup up 0 {vdd:g}", "Vupb up_b 0 0", f"Vdn dn 0 {vdd:g}", "Vdnb dn_b 0 0", f"Ven en 0 {vdd:g}",
             "Vforce force 0 0", f"Vtap tap 0 {vctrl:.6g}",
             *(f"Vc{bit} code{bit} 0 {((code >> bit) & 1) * vdd:g}" for bit in range(7)),
             f"Xp vdd 0 iu ib up up_b dn dn_b en force tap {bits} vctrl pll_pump",
             f"Vclamp vctrl 0 {vctrl:.6g}", "Hsense sense 0 Vclamp 1", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
             pump.nodeset("xp", vctrl)]
    library = subcircuits(cells_text(["pll_bias", "pll_pump"]))
    _, _, devices = flatten(library, bench_lines("\n".join(lines[:-1])))
    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{device}_1overf" for device in devices])
    control = ["set sqrnoise", "op", "print v(sense)", "destroy all",
               f"noise v(sense) Vnin dec {isf.NOISE_POINTS} {isf.NOISE_START:g} {isf.NOISE_STOP:g} 1",
               "setplot previous", f"wrdata pump.txt {vectors}", "destroy all"]
    text = ngspice.deck("pump output noise, both currents on", corner, "\n".join(lines),
                        cells=["pll_bias", "pll_pump"], control="\n".join(control), options="sparse rshunt=1e12")
    log = ngspice.run(text, folder, "pump_noise")
    frequencies, data = ngspice.table(Path(folder) / "pump.txt", ["total"] + devices)
    expected = isf.noise_frequencies()
    if frequencies.size != expected.size or not np.allclose(frequencies, expected, rtol=1e-6):
        raise ngspice.SimulationError("the pump noise run did not cover the frequencies asked for")
    flicker = sum(data[device] for device in devices)
    thermal = float(np.median(np.clip(data["total"] - flicker, 0, None)))
    return expected, thermal, flicker, print_value(log, "sense")


PFD_PERIOD = 2e-9


def pfd_bodies(corner):
    """The PFD between two copies of the core's reference buffer, loaded by the pump's steering gates."""
    vdd = corner.vdd
    period = PFD_PERIOD
    pulse = f"pulse(0 {vdd:g} 1n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})"
    common = [
        inverter("r1", "ref_in", "ref_b", 4, 3), inverter("r2", "ref_b", "ref", 8, 6),
        inverter("f1", "fb_in", "fb_b", 4, 3), inverter("f2", "fb_b", "fb", 8, 6),
        "Cref ref_in 0 2f", "Cfb fb_in 0 2f",
        "Xpfd vdd 0 ref fb en up up_b dn dn_b win pll_pfd",
        "Cw_ref ref 0 {0.5f*wire_scale}", "Cw_fb fb 0 {0.5f*wire_scale}",
        *(f"Cw_{net} {net} 0 {{0.3f*wire_scale}}" for net in ("up", "up_b", "dn", "dn_b")),
    ]
    # pump steering gates: NAND inputs on up and dn, NOR inputs on up_b and dn_b
    for net, (n_fins, p_fins) in (("up", (6, 4)), ("dn", (6, 4)), ("up_b", (4, 8)), ("dn_b", (4, 8))):
        common += [transistor(f"l{net}n", "0", net, "0", "nmos_slvt", n_fins),
                   transistor(f"l{net}p", "vdd", net, "vdd", "pmos_slvt", p_fins)]
    transient = [f"Vdd vdd 0 {vdd:g}", f"Vref ref_src 0 {pulse}", "Rref ref_src ref_in 200",
                 f"Vfb fb_src 0 {pulse}", "Rfb fb_src fb_in 200", f"Ven en 0 pwl(0 0 0.5n 0 0.52n {vdd:g})"]
    return "\n".join(transient + common), "\n".join(common)


def pfd_edges(corner, folder):
    """Timing noise of the UP and DN edges through the reference buffer and PFD, and the on-time."""
    transient, frozen = pfd_bodies(corner)
    paths = {"up": [("ref_b", "fall"), ("ref", "rise"), ("xpfd.u2", "fall"), ("xpfd.qu", "rise"),
                    ("xpfd.ua", "fall"), ("up", "rise")],
             "dn": [("xpfd.d2", "fall"), ("xpfd.qd", "rise"), ("xpfd.da", "fall"), ("dn", "rise")]}
    # The second enabled cycle repeats the first to within 50 uV at every node (tt, schematic), so
    # the run ends after it.
    found, time, signals = edge_sources(corner, folder, "pfd", transient, frozen, ["pll_pfd"], (), paths,
                                        2 * PFD_PERIOD - 1e-9 + 0.3e-9)
    late = time > PFD_PERIOD
    widths = np.concatenate([pump.pulse_widths(time[late], signals[net][late], corner.vdd / 2) for net in ("up", "dn")])
    return found["up"] + found["dn"], float(widths.mean())


def divider_edges(corner, folder):
    """Timing noise of the divider's retimed output edge, from its input clock edge on."""
    frequency = 7.75e9
    cases = [(RATIO, 0.0, 0.0, 0.0)]
    transient = divider.body(frequency, cases)
    loads = [line for line in transient.splitlines() if line.startswith(("Nl", "Cw_load"))]
    frozen = "\n".join([f"Vdiv vdiv 0 {corner.vdd:g}", "Xdiv vdiv 0 clk en p3 p2 p1 p0 out pll_divider", *loads])
    path = {"out": [("xdiv.gclkb", "fall"), ("xdiv.ry", "rise"), ("xdiv.rq", "fall"), ("out", "rise")]}
    # Only the first output edge and the crossings before it are read. It comes about 0.56 of a
    # divider period after the enable, so the run ends 0.8 of a period after the enable.
    stop = divider.ENABLE_S + 0.8 * RATIO / frequency
    found, _, _ = edge_sources(corner, folder, "divider", transient, frozen, divider.CELLS, ["pll_divider"], path,
                               stop, uic=True)
    return found["out"]


# ----------------------------------------------------------------------------
# Sources at a corner
# ----------------------------------------------------------------------------

def measure_sources(corner, folder, band, vctrl, *, code, frequency=7.75e9):
    """Every noise source of the loop at the corner, with the ring at band and vctrl near frequency.

    code is the pump code that calibration sets at this corner; the pump's noise is taken at it.
    """
    folder = Path(folder)
    kicks = isf.measure_kicks(corner, folder / "ring", band, vctrl, frequency)
    frequencies, white, upconverted, _ = isf.ring_noise(corner, folder / "ring", band, kicks)
    sources = [Source("ring_thermal", "vco", frequencies, white),
               Source("ring_flicker", "vco", frequencies, upconverted)]

    # bias paths into the ring, as frequency noise through the measured pushing
    axis, vbn, vbp = bias_noise(corner, folder / "bias", band, kicks["dc"]["vctrl"])
    sources += [Source("bias_vbn", "vco", axis, (kicks["push_vbn"] / axis) ** 2 * vbn),
                Source("bias_vbp", "vco", axis, (kicks["push_vbp"] / axis) ** 2 * vbp)]

    # pump, on for the PFD's on-time in every reference cycle
    pfd_noise, on_time = pfd_edges(corner, folder / "pfd")
    axis, thermal, flicker, _ = pump_noise(corner, folder / "pump", code, vctrl)
    sources.append(Source("pump", "pump", axis, duty_cycled(thermal, flicker, on_time * F_REF)))

    rz = filter_values(corner.r_scale, corner.c_scale)["rz"]
    sources.append(Source("rz", "filter", axis, np.full(axis.size, 4 * BOLTZMANN * (corner.temp + 273.15) * rz)))
    sources.append(Source("pfd", "reference", axis, pfd_noise))
    sources.append(Source("divider", "reference", axis, divider_edges(corner, folder / "divider")))

    figures = {
        "ring_frequency_ghz": kicks["frequency"] / 1e9,
        "isf_rms_ring1_rad_per_fc": isf.rms(*kicks["isf"]["ring1"]) * 1e-15,
        "isf_rms_ring2_rad_per_fc": isf.rms(*kicks["isf"]["ring2"]) * 1e-15,
        "isf_rms_ring3_rad_per_fc": isf.rms(*kicks["isf"]["ring3"]) * 1e-15,
        "push_vbn_ghz_per_v": kicks["push_vbn"] / 1e9,
        "push_vbp_ghz_per_v": kicks["push_vbp"] / 1e9,
        "replica_gain": kicks["replica_gain"],
        "on_time_ps": on_time * 1e12,
        "pump_noise_pa_per_rthz": math.sqrt(thermal) * 1e12,
    }
    return Measurement(sources, figures)


def find_band(corner, folder, target=RATIO * F_REF):
    """Band nearest the target at the middle tap by binary search, then vctrl for the target by two
    secant steps over +-30 mV, all on the oscillator bench's deck."""
    middle = tap_voltage(16, corner.vdd)
    counted = {}

    def at_middle(band):
        if band not in counted:
            counted[band] = ring_frequencies(corner, folder, band, [middle], stem=f"middle{band:02d}")[0]
        return counted[band]

    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        if at_middle(band) > target:
            low = band + 1
        else:
            high = band
    band = min((key for key in (low - 1, low) if 0 <= key <= 15),
               key=lambda key: abs(math.log(at_middle(key) / target)))
    vctrl = middle
    for step in range(2):
        voltages = [vctrl - 0.03, vctrl, vctrl + 0.03]
        frequencies = ring_frequencies(corner, folder, band, voltages, stem=f"slope{band:02d}_{step}")
        slope = (frequencies[2] - frequencies[0]) / 0.06
        if slope <= 0:
            raise JitterError(f"band {band} does not tune upwards near {vctrl:.3f} V")
        vctrl = voltages[1] + (target - frequencies[1]) / slope
    return band, vctrl, slope


def design_parameters(corner, kvco, on_time_s=0.0, delay_s=100e-12):
    """The loop as calibration aims to set it at this corner: pump current at the design crossover,
    and the largest delay from reference to pump that the loop design allows."""
    values = filter_values(corner.r_scale, corner.c_scale)

    def crossover(i0):
        trial = LoopParameters(i0=i0, kvco=kvco, rz=values["rz"], cz=values["cz"], cp=values["cp"], ratio=RATIO,
                               f_ref=F_REF, delay_s=delay_s, on_time_s=on_time_s)
        return crossover_and_margin(trial)[0] - DESIGN_CROSSOVER

    i0 = brentq(crossover, 1e-6, 1e-3, xtol=1e-9)
    return LoopParameters(i0=i0, kvco=kvco, rz=values["rz"], cz=values["cz"], cp=values["cp"], ratio=RATIO,
                          f_ref=F_REF, delay_s=delay_s, on_time_s=on_time_s)


def budget_rows(by_source):
    """Jitter of each group of the architecture's budget, root sum of squares of its sources."""
    return {group: math.sqrt(sum(by_source[name] ** 2 for name in names if name in by_source))
            for group, names in BUDGET_GROUPS.items()}


# ----------------------------------------------------------------------------
# Plot and command line
# ----------------------------------------------------------------------------

def plot(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    frequencies = result["frequency_hz"]
    for name, spectrum in result["phase_noise"].items():
        axes.semilogx(frequencies, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), linewidth=1,
                      label=f"{name} {result['by_source_ps'][name]:.2f} ps")
    total = sum(result["phase_noise"].values())
    axes.semilogx(frequencies, 10 * np.log10(total / 2), color="black", linewidth=1.5,
                  label=f"total {result['jitter_ps']:.2f} ps")
    axes.set_ylim(bottom=max(-190, axes.get_ylim()[0]))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 7.75 GHz by source, {corner.name}\n"
                   "(estimate from the ISF and .noise, schematic)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter estimate at 7.75 GHz from the ISF and .noise")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    arguments = parser.parse_args(argv)
    corner = ngspice.current_corner(arguments.corner)
    folder = Path(arguments.folder or ngspice.run_folder(f"jitter_{corner.name}"))
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    band, vctrl, kvco = find_band(corner, folder / "band")
    search_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    parameters = design_parameters(corner, kvco)
    code = int(round(parameters.i0 / UNIT_CURRENT))
    found = measure_sources(corner, folder, band, vctrl, code=code)
    parameters = parameters.replace(on_time_s=found.figures["on_time_ps"] * 1e-12)
    result = integrate(found, parameters)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start

    figures = {"band": band, "vctrl_v": vctrl, "kvco_ghz_per_v": kvco / 1e9, "code": code, **found.figures,
               "jitter_ps": result["jitter_ps"]}
    figures.update({f"jitter_{name}_ps": value for name, value in result["by_source_ps"].items()})
    for group, value in budget_rows(result["by_source_ps"]).items():
        print(f"# {group:12s} {value:6.2f} ps against a budget of {BUDGET_PS[group]:.1f} ps")
    figures.update({"cpu_band_search_s": search_cpu, "cpu_s": cpu})
    ngspice.print_figures(figures)
    if arguments.plot:
        plot(result, corner, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
