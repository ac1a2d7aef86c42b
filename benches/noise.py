# ============================================================================
# noise.py    Noise sources of the blocks from the ISF and .noise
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
from pathlib import Path

import numpy as np

from benches import divider, isf, measure, ngspice, pump
from benches.blocks import cell_text, ring_frequencies
from model.filter_values import filter_values
from model.jitter import (BOLTZMANN, BUDGET_PS, F_REF, RATIO, UNIT_CURRENT, JitterError, Measurement, Source,
                          budget_rows, design_parameters, duty_cycled, edge_timing_noise, integrate)
from model.plant import tap_voltage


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
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Xbias vdd 0 amp ib_vco pump vbp pll_bias",
             ngspice.tracking_dac("Xtrack", "vdd", "0", "vbp", "ib_vco"), ngspice.tracking_ties(low="0"),
             "Namp amp amp 0 0 nmos_lvt l=80n nfin=2 " + FIN.format(2.38e-15, 0.284),
             "Npump pump pump 0 0 nmos_lvt l=80n nfin=2 " + FIN.format(2.38e-15, 0.284),
             f"Vct vctrl 0 {vctrl:.6g}", "Ven en 0 0", *band_sources(corner, band),
             "Xvco vdd 0 ib_vco vctrl en band3 band2 band1 band0 out vbn pll_vco",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    replica = [f"onoise_n.xvco.{name}" for name in isf.BIAS_DEVICES if name != "ndio"]
    sweep = f"dec {isf.NOISE_POINTS} {isf.NOISE_START:g} {isf.NOISE_STOP:g} 1"
    control = ["set sqrnoise",
               f"noise v(vbn) Vnin {sweep}", "setplot previous", "wrdata vbn.txt onoise_spectrum", "destroy all",
               f"noise v(xvco.vbp) Vnin {sweep}", "setplot previous", f"wrdata vbp.txt {' '.join(replica)}",
               "destroy all"]
    text = ngspice.deck("ring bias noise", corner, "\n".join(lines), cells=["pll_bias", "pll_trkdac", "pll_vco"],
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
    if not 1 <= code <= pump.CODE_TOP:
        raise JitterError(f"code {code} lies outside 1 to {pump.CODE_TOP}")
    vdd = corner.vdd
    bits = " ".join(f"code{bit}" for bit in range(pump.CODE_BITS - 1, -1, -1))
    # no tracking DAC, since iv drives only its load
    lines = [f"Vdd vdd 0 {vdd:g}", "Xbias vdd 0 ib iv iu vbp pll_bias",
             "Nload iv iv 0 0 nmos_lvt l=80n nfin=4 " + FIN.format(4.76e-15, 0.568),
             f"Vup up 0 {vdd:g}", "Vupb up_b 0 0", f"Vdn dn 0 {vdd:g}", "Vdnb dn_b 0 0", f"Ven en 0 {vdd:g}",
             "Vforce force 0 0", f"Vtap tap 0 {vctrl:.6g}",
             *(f"Vc{bit} code{bit} 0 {((code >> bit) & 1) * vdd:g}" for bit in range(pump.CODE_BITS)),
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
