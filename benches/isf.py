# ============================================================================
# isf.py    Ring impulse sensitivity and cyclostationary device noise
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

from benches import measure, ngspice
from benches.blocks import cell_text

NODES = ("ring1", "ring2", "ring3")
KICKS = 24
KICK_CHARGE = 2e-15        # 1 fC gives the same ISF rms within 0.5% at tt
KICK_WIDTH = 2e-12
KICK_SPACING = 2.618       # periods; the golden fraction spreads the kick phases
FIRST_KICK = 1.2e-9
STEP = 1.5e-12
BIAS_POINTS = 24
BAND_LOAD_CELLS = ["pll_bias", "pll_trkdac", "pll_vco", "pll_buffer", "pll_div23_tspc"]

# Frequency pushing by the two bias nodes, read against the unkicked copy
PUSH_VBN = 10e-9           # A into vbn, about 5 mV through the 500 kohm low-pass
PUSH_VBP = 2e-6            # A into vbp, a few mV across the replica diode
PUSH_START = 2e-9          # the ring settles from its start within about 1.5 ns

# Devices on the bias nodes; their noise is the bias paths' own source
BIAS_DEVICES = ("ndio", "nrb", "nrc", "nrp")

# Noise frequencies, 8 points a decade over the integration band
NOISE_START = 1e4
NOISE_STOP = 1e8
NOISE_POINTS = 8


class IsfError(ValueError):
    pass


def noise_frequencies(start=NOISE_START, stop=NOISE_STOP, points=NOISE_POINTS):
    """The frequencies of ngspice's 'dec' sweep."""
    count = int(round(math.log10(stop / start) * points))
    return start * 10 ** (np.arange(count + 1) / points)


# ----------------------------------------------------------------------------
# ISF arithmetic
# ----------------------------------------------------------------------------

def _cycle(phases, values):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 4:
        raise IsfError("the ISF needs four or more phases, each with one value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise IsfError("the ISF holds a value that is not finite")
    phases = np.mod(phases, 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise IsfError("two kicks fall on the same phase")
    if np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) > 0.25:
        raise IsfError("the kicks leave a quarter of the cycle unsampled")
    return phases, values


def periodic_interpolation(phases, values, grid):
    """Values at grid phases (cycles), by linear interpolation around the cycle."""
    phases, values = _cycle(phases, values)
    extended = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(np.mod(np.asarray(grid, dtype=float), 1.0), extended, np.tile(values, 3))


def rms(phases, values, points=4096):
    """Root mean square over the cycle of an ISF sampled at scattered phases."""
    grid = np.arange(points) / points
    return float(np.sqrt(np.mean(periodic_interpolation(phases, values, grid) ** 2)))


def kick_response(reference_edges, kicked_edges, kick_times, settle=1.5):
    """Phase of each kick (cycles after the kicked copy's last rising edge) and its phase shift (rad).

    The shift is read from the settled offset of the kicked copy's edges against the reference copy's,
    between one kick and the next; an earlier edge is a positive shift.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise IsfError("kick times must be two or more and rising")
    count = min(reference_edges.size, kicked_edges.size)
    if count < 8:
        raise IsfError("too few edges to read the kicks")
    reference_edges, kicked_edges = reference_edges[:count], kicked_edges[:count]
    period = float(np.median(np.diff(reference_edges)))
    offsets = kicked_edges - reference_edges
    if np.any(np.abs(offsets) > period / 4):
        raise IsfError("the kicked copy drifted by more than a quarter period")

    bounds = np.concatenate((kick_times, [np.inf]))
    settled = [0.0]
    for index, kick in enumerate(kick_times):
        window = (reference_edges > kick + settle * period) & (reference_edges < bounds[index + 1])
        if not window.any():
            raise IsfError(f"no settled edge after kick {index}")
        settled.append(float(np.mean(offsets[window])))
    before = (reference_edges < kick_times[0]) & (reference_edges > reference_edges[0])
    if before.any() and np.max(np.abs(offsets[before])) > 1e-15:
        raise IsfError("the copies differ before the first kick")

    phases = []
    for kick in kick_times:
        earlier = kicked_edges[kicked_edges <= kick]
        if earlier.size == 0:
            raise IsfError("a kick comes before the first edge")
        phases.append((kick - earlier[-1]) / period)
    shifts = -2 * np.pi * np.diff(settled) / period
    return np.array(phases), shifts, period


def frequency_shift(reference_edges, moved_edges, start):
    """Frequency of the moved copy less that of the reference, from the drift of its edges."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    moved_edges = np.asarray(moved_edges, dtype=float)
    count = min(reference_edges.size, moved_edges.size)
    keep = reference_edges[:count] > start
    if keep.sum() < 8:
        raise IsfError("too few edges to read a frequency shift")
    reference, moved = reference_edges[:count][keep], moved_edges[:count][keep]
    index = np.arange(reference.size)
    period = np.polyfit(index, reference, 1)[0]
    moved_period = np.polyfit(index, moved, 1)[0]
    return 1 / moved_period - 1 / period


def cyclostationary(sensitivity, thermal, flicker, frequencies):
    """Open-loop phase noise (rad^2/Hz, one-sided) of one device over the bias points of a cycle.

    sensitivity is the ISF in rad/C at each bias point, thermal the device's white current noise
    (A^2/Hz) there and flicker its 1/f part (A^2/Hz, bias points by frequencies). White noise folds in
    through the mean square of ISF times modulation, flicker through the square of its mean.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if sensitivity.ndim != 1 or thermal.shape != sensitivity.shape:
        raise IsfError("one thermal level is needed at each bias point")
    if flicker.shape != (sensitivity.size, frequencies.size):
        raise IsfError("flicker needs one value at each bias point and frequency")
    for array in (sensitivity, thermal, flicker, frequencies):
        if not np.all(np.isfinite(array)):
            raise IsfError("noise input holds a value that is not finite")
    if np.any(thermal < 0) or np.any(flicker < 0) or np.any(frequencies <= 0):
        raise IsfError("noise densities must not be negative and frequencies must be positive")
    white = np.mean(sensitivity ** 2 * thermal)
    upconverted = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white + upconverted) / (2 * np.pi * frequencies) ** 2


# ----------------------------------------------------------------------------
# Kicked ring copies in one transient
# ----------------------------------------------------------------------------

def band_bits(band):
    if not 0 <= band <= 15:
        raise IsfError(f"band {band} lies outside 0 to 15")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def kick_times(period):
    return FIRST_KICK + KICK_SPACING * period * np.arange(KICKS)


def triangles(times, charge, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return " ".join(points)


def copy_lines(index):
    """One ring loaded as on the oscillator bench, with its own bias and control node."""
    return f"""
Xbias{index} vdd 0 amp{index} ib{index} pump{index} vbp{index} pll_bias
{ngspice.tracking_dac(f"Xtrack{index}", "vdd", "0", f"vbp{index}", f"ib{index}")}
Namp{index} amp{index} amp{index} 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Npump{index} pump{index} pump{index} 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Rctrl{index} ctrl_src vctrl{index} 1k
Cctrl{index} vctrl{index} 0 0.45p
Xvco{index} vdd 0 ib{index} vctrl{index} en band3 band2 band1 band0 out{index} vbn{index} pll_vco
Xbuf{index} vdd 0 out{index} clk{index} pll_buffer
Cload{index} clk{index} 0 20f
Xdiv{index} vdd 0 out{index} 0 vdd div{index} mod{index} pll_div23_tspc"""


def ring_deck(corner, title, band, vctrl, copies, extra, stop, vectors):
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vctrl_src ctrl_src 0 {vctrl:.6g}"]
    for bit, level in zip((3, 2, 1, 0), band_bits(band)):
        lines += [f"Vb{bit} b{bit}_src 0 {level * vdd:g}", f"Rb{bit} b{bit}_src band{bit} 1k"]

    # enable driver, sized for several rings
    lines += [
        f"Ven en_src 0 pwl(0 0 20p 0 40p {vdd:g})",
        "Ren en_src en_in 1k",
        "Nen1n en_b en_in 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u",
        "Nen1p en_b en_in vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u",
        "Nen2n en en_b 0 0 nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=1.704u pdej=1.704u",
        "Nen2p en en_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=1.704u pdej=1.704u",
    ]
    lines += [copy_lines(index) for index in range(copies)] + [ngspice.tracking_ties(low="0")] + list(extra)
    control = f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}\nwrdata {title}.txt {' '.join(vectors)}"
    return ngspice.deck(f"ring {title}", corner, "\n".join(lines), cells=BAND_LOAD_CELLS, control=control,
                        options="method=trap rshunt=1e12")


def kick_deck(corner, band, vctrl, period):
    """Copy 0 runs free, copies 1 to 3 take kicks on ring1 to ring3, and copies 4 and 5 carry a small
    current into vbn and into vbp. The copies share one time grid, so the numerical error of their
    edges cancels between them."""
    times = kick_times(period)
    extra = [f"Ikick{index} 0 xvco{index}.{node} pwl({triangles(times, KICK_CHARGE)})"
             for index, node in enumerate(NODES, start=1)]
    extra += [f"Ipush_vbn 0 vbn4 dc {PUSH_VBN:g}", f"Ipush_vbp 0 xvco5.vbp dc {PUSH_VBP:g}"]
    vectors = ([f"v(xvco{index}.ring1)" for index in range(6)] + ["v(xvco0.ring2)", "v(xvco0.ring3)", "v(vctrl0)"]
               + [f"v(vbn{index})" if node == "vbn" else f"v(xvco{index}.vbp)" for index in (0, 4, 5) for node in ("vbn", "vbp")])
    columns = ([f"ring1_{index}" for index in range(6)] + ["ring2_0", "ring3_0", "vctrl_0"]
               + [f"{node}_{index}" for index in (0, 4, 5) for node in ("vbn", "vbp")])
    text = ring_deck(corner, "kicks", band, vctrl, 6, extra, times[-1] + 4 * period, vectors)
    return text, columns, times


def run_table(text, folder, name, columns):
    ngspice.run(text, folder, name)
    time, signals = ngspice.table(Path(folder) / f"{name}.txt", columns)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {key: value[keep] for key, value in signals.items()}


def measure_kicks(corner, folder, band, vctrl, frequency=7.75e9):
    """ISF of each ring node, the ring's pushing by vbn and vbp, and the cycle's bias points."""
    folder = Path(folder)
    level = corner.vdd / 2
    text, columns, times = kick_deck(corner, band, vctrl, 1 / frequency)
    time, signals = run_table(text, folder, "kicks", columns)
    edges = [measure.crossings(time, signals[f"ring1_{index}"], level) for index in range(6)]
    found = {"isf": {}}
    for index, node in enumerate(NODES, start=1):
        phases, shifts, period = kick_response(edges[0], edges[index], times)
        found["isf"][node] = (phases, shifts / KICK_CHARGE)
    found["period"] = period
    found["frequency"] = 1 / period

    # bias points across one late cycle of the free copy
    last = edges[0][edges[0] < time[-1] - 1.2 * period][-1]
    instants = last + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    found["bias_phases"] = (instants - last) / period
    found["bias_points"] = {node: np.interp(instants, time, signals[f"{node}_0"]) for node in NODES}
    found["dc"] = {name: measure.average(time, signals[f"{name}_0"], last - period, last + period)
                   for name in ("vbn", "vbp", "vctrl")}

    # pushing by each bias node, once the ring's start has settled
    def moved(name, index):
        return (measure.average(time, signals[f"{name}_{index}"], PUSH_START, time[-1])
                - measure.average(time, signals[f"{name}_0"], PUSH_START, time[-1]))

    if abs(moved("vbn", 4)) < 1e-3 or abs(moved("vbp", 5)) < 5e-4 or abs(moved("vbn", 5)) > 0.1 * abs(moved("vbp", 5)):
        raise IsfError("the pushes did not move vbn and vbp apart as intended")
    found["push_vbn"] = frequency_shift(edges[0], edges[4], PUSH_START) / moved("vbn", 4)
    found["push_vbp"] = frequency_shift(edges[0], edges[5], PUSH_START) / moved("vbp", 5)
    found["replica_gain"] = moved("vbp", 4) / moved("vbn", 4)
    return found


# ----------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ----------------------------------------------------------------------------

DEVICE = re.compile(r"^\s*(N\w+)\s", re.I | re.M)


def ring_devices(text):
    """Transistors of pll_vco that carry a stage's current, bias devices left out."""
    names = [name.lower() for name in DEVICE.findall(text)]
    if not names:
        raise IsfError("pll_vco holds no transistor")
    return [name for name in names if name not in BIAS_DEVICES and not name.startswith("nout")]


def noise_deck(corner, band, dc, bias_points, devices):
    """The ring with vbn, vbp and vctrl held noiseless and its three nodes clamped at each bias point.
    The clamps' currents, read through noiseless transresistances, are the short-circuit noise
    currents that the ISF weighs."""
    vdd = corner.vdd
    bits = band_bits(band)
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vct vctrl 0 {dc['vctrl']:.6g}", f"Ven en 0 {vdd:g}"]
    lines += [f"Vb{bit} band{bit} 0 {level * vdd:g}" for bit, level in zip((3, 2, 1, 0), bits)]
    lines += ["Xvco vdd 0 ib vctrl en band3 band2 band1 band0 out vbn pll_vco",
              f"Vbn vbn 0 {dc['vbn']:.6g}", f"Vbp xvco.vbp 0 {dc['vbp']:.6g}",
              "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    for index, node in enumerate(NODES):
        lines += [f"Vclamp{index} xvco.{node} 0 {bias_points[node][0]:.6g}",
                  f"Hsense{index} sense{index} 0 Vclamp{index} 1"]
    vectors = " ".join(f"onoise_n.xvco.{name} onoise_n.xvco.{name}_1overf" for name in devices)
    control = ["set sqrnoise"]
    for point in range(len(bias_points[NODES[0]])):
        control += [f"alter Vclamp{index} dc={bias_points[node][point]:.6g}" for index, node in enumerate(NODES)]
        for index in range(len(NODES)):
            control += [f"noise v(sense{index}) Vnin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                        "setplot previous", f"wrdata noise_{point}_{index}.txt {vectors}", "destroy all"]
    return ngspice.deck("ring device noise at the cycle's bias points", corner, "\n".join(lines),
                        cells=["pll_vco"], control="\n".join(control), options="sparse")


def ring_noise(corner, folder, band, kicks):
    """Open-loop phase noise of the ring (rad^2/Hz) from each device's thermal and flicker noise."""
    folder = Path(folder)
    devices = ring_devices(cell_text("pll_vco"))
    points = kicks["bias_points"]
    text = noise_deck(corner, band, kicks["dc"], points, devices)
    ngspice.run(text, folder, "ring_noise")
    frequencies = noise_frequencies()
    count = len(points[NODES[0]])
    columns = [f"{name}{part}" for name in devices for part in ("", "_1overf")]
    total = np.zeros((len(devices), len(NODES), count, frequencies.size))
    flicker = np.zeros_like(total)
    for point in range(count):
        for index in range(len(NODES)):
            axis, data = ngspice.table(folder / f"noise_{point}_{index}.txt", columns)
            if axis.size != frequencies.size or not np.allclose(axis, frequencies, rtol=1e-6):
                raise ngspice.SimulationError("a noise run did not cover the frequencies asked for")
            for number, name in enumerate(devices):
                total[number, index, point] = data[name]
                flicker[number, index, point] = data[f"{name}_1overf"]
    thermal = np.median(np.clip(total - flicker, 0, None), axis=3)

    white = np.zeros(frequencies.size)
    upconverted = np.zeros(frequencies.size)
    by_device = {}
    for index, node in enumerate(NODES):
        phases, values = kicks["isf"][node]
        sensitivity = periodic_interpolation(phases, values, kicks["bias_phases"])
        for number, name in enumerate(devices):
            part_white = cyclostationary(sensitivity, thermal[number, index], np.zeros((count, frequencies.size)),
                                         frequencies)
            part_flicker = cyclostationary(sensitivity, np.zeros(count), flicker[number, index], frequencies)
            white += part_white
            upconverted += part_flicker
            by_device[name] = by_device.get(name, 0) + part_white + part_flicker
    return frequencies, white, upconverted, by_device
