# ============================================================================
# pump.py    Pump mismatch: static phase error sigma
# ============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, ngspice, taps

# Seeds 1 to 100 alone leave the sample sigma 7% uncertain; 400 bring that to 3.5%.
SEEDS = range(1, 401)
SIGMA_ONE_FIN = 15e-3
BATCH = 1
UP_DEVICE = "npup"
DN_DEVICE = "nndn"
RUN_FOLDER = Path("/tmp/pump")
TRIM_CODES = ngspice.ROOT / "benches" / "trim_codes.json"
CODE_BITS = 8
CODE_TOP = 2 ** CODE_BITS - 1
# The bias block is perturbed with the pump, since every device from the V-to-I resistor on sets I0.
CELLS = ("pll_pump", "pll_bias")

DEVICE = re.compile(r"^\s*(N\w+)\s", re.I)
# The ring's bias copy sources ib_vco alone, so its runs would leave I0 as it is.
RING_ONLY = re.compile(r"^nvco$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ----------------------------------------------------------------------------
# Netlist copies with threshold offsets
# ----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def subcircuit(text, name):
    """The lines of one .subckt block, from .subckt to .ends; raises when absent."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of {name}")
    for stop in range(start[0] + 1, len(lines)):
        if re.match(r"^\s*\.ends\b", lines[stop], re.I):
            return lines[start[0]:stop + 1]
    raise ValueError(f"{name} has no .ends")


def devices(block):
    """Name, length (m) and fin count of every transistor line of a subcircuit."""
    found = []
    for line in block:
        match = DEVICE.match(line)
        if not match:
            continue
        body = line.split(";")[0]
        length = re.search(r"\bl=(\S+)", body, re.I)
        fins = re.search(r"\bnfin=(\d+)\b", body, re.I)
        if not (length and fins):
            raise ValueError(f"{match[1]} gives no l or nfin")
        found.append((match[1].lower(), spice_number(length[1]), int(fins[1])))
    if not found:
        raise ValueError("no transistors in the subcircuit")
    return found


def sigma_vt(length, fins):
    """Threshold sigma of one device: 15 mV for one fin at 20 nm, over sqrt(area)."""
    if length <= 0 or fins <= 0:
        raise ValueError("length and fins must be positive")
    return SIGMA_ONE_FIN / np.sqrt(fins * length / 20e-9)


def with_offsets(block, name, offsets):
    """A renamed copy of the subcircuit with delvtrand on the named devices."""
    copy = []
    unused = dict(offsets)
    for line in block:
        match = DEVICE.match(line)
        if match and match[1].lower() in unused:
            body, _, note = line.partition(";")
            line = f"{body.rstrip()} delvtrand={unused.pop(match[1].lower()):.6e}" + (f" ;{note}" if note else "")
        copy.append(line)
    if unused:
        raise ValueError(f"no such devices: {', '.join(unused)}")
    copy[0] = re.sub(r"^(\s*\.subckt\s+)\S+", rf"\g<1>{name}", copy[0], flags=re.I)
    copy[-1] = f".ends {name}"
    return "\n".join(copy)


def cell_devices(text, cells=CELLS):
    """Every transistor of the perturbed cells that can move I0, keyed (cell, device)."""
    return [((cell, name), length, fins) for cell in cells for name, length, fins in devices(subcircuit(text, cell))
            if not (cell == "pll_bias" and RING_ONLY.match(name))]


def split_offsets(offsets, cell):
    """The offsets of one cell from a set keyed (cell, device)."""
    return {key[1]: value for key, value in offsets.items() if key[0] == cell}


def monte_carlo_offsets(found, seed):
    generator = np.random.default_rng(seed)
    return {name: generator.normal(0.0, sigma_vt(length, fins)) for name, length, fins in found}


def perturbation_offsets(found):
    """The nominal case, then each device moved by its own sigma."""
    return [{}] + [{name: sigma_vt(length, fins)} for name, length, fins in found]


# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

def phase_error(on_time, up, down, up_conductance, down_conductance, dummy, vctrl):
    """t_err = t_on (I_up - I_dn)/I0 while both steer into vctrl, from the idle operating point.

    Idle, both currents run into the dummy node, which the replica amplifier holds near vctrl. When
    both switch to vctrl the output drains move by (vctrl - dummy), so each current is moved by its gds.
    Positive t_err means UP is the larger.
    """
    up, down = np.abs(up), np.abs(down)
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasurementError("a pump current is not positive")
    shift = np.asarray(dummy) - np.asarray(vctrl)
    up_on = up + np.abs(up_conductance) * shift
    down_on = down - np.abs(down_conductance) * shift
    return on_time * (up_on - down_on) / (0.5 * (up_on + down_on)), 0.5 * (up_on + down_on)


def netlist_text(cells=CELLS):
    """The netlist that signoff wrote for this bench, else the project's own files of the cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(given)] if given else [ngspice.ROOT / "spice" / f"{cell}.sp" for cell in cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise ngspice.SimulationError(f"{', '.join(missing)} is missing")
    return "\n".join(path.read_text() for path in paths)


def bias_lines(index, copy):
    """One bias block a pump copy, with a diode to take its ib_vco and no tracking DAC."""
    return [f"Xbias{index} vdd vss ib{index} iv{index} iu{index} vb{index} bias_m{copy}",
            f"Nload{index} iv{index} iv{index} vss vss nmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 "
            f"psej=0.568u pdej=0.568u"]


def nodeset(instance, vctrl):
    """Starting guesses for the loops of one pump; without them an operating point can fall back to a
    transient search that takes minutes."""
    guesses = {"ng": "0.25", "dummy": f"{vctrl:.4g}", "pg": "{vdd-0.3}", "bo": "{vdd/2}", "bs": "{vdd/2}",
               "bgp": "{vdd-0.27}", "bgn": "0.26"}
    return ".nodeset " + " ".join(f"v({instance}.{node})={value}" for node, value in guesses.items())


def chunks(items, size=16):
    return [items[start:start + size] for start in range(0, len(items), size)]


def node_voltages(log, count):
    """Node voltages of the first copy's instances from 'print all', by code and instance prefix."""
    found = [{"xp": {}, "xbias": {}, "": {}} for _ in range(count)]
    for match in re.finditer(r"^\s*(xp|xbias)0_(\d+)\.(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        found[int(match[2])][match[1]][match[3]] = float(match[4])
    for match in re.finditer(r"^\s*(iu|ib|iv)0_(\d+)\s*=\s*(\S+)\s*$", log, re.M):
        found[int(match[2])][""][match[1]] = float(match[3])
    if any(not group["xp"] or len(group[""]) != 3 for group in found):
        raise ngspice.SimulationError("no node voltages printed for the starting guesses")
    return found


def operating_points(corner, folder, name, offsets_list, codes, levels, on_time, guesses=None, fine=False):
    """t_err (s) and I0 (A) of each copy, code and vctrl level, arrays [copy, code, level].

    Offsets are keyed (cell, device) for pll_pump and pll_bias. fine runs the sweep at the tight
    tolerances that the mismatch figures need.
    """
    text = netlist_text()
    blocks = {cell: subcircuit(text, cell) for cell in CELLS}
    copies, body = [], []
    body += ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vlow low 0 0", "Vhigh high 0 {vdd}", "Vmid mid 0 {vdd/2}", "Vct vctrl 0 0.35",
             "Rup up low 1k", "Rupb up_b high 1k", "Rdn dn low 1k", "Rdnb dn_b high 1k",
             "Ren en high 1k", "Rforce force low 1k", "Rtap tap mid 1k"]
    for index_code, code in enumerate(codes):
        if not 1 <= code <= CODE_TOP:
            raise ValueError(f"code {code} is outside 1 to {CODE_TOP}")
        for bit in range(CODE_BITS):
            body.append(f"Rc{index_code}_{bit} c{index_code}_{bit} {'high' if code >> bit & 1 else 'low'} 1k")
    saves, groups = [], {}
    for index_copy, offsets in enumerate(offsets_list):
        strays = {key for key in offsets if not (isinstance(key, tuple) and key[0] in CELLS)}
        if strays:
            raise ValueError(f"offsets not keyed (cell, device): {', '.join(map(str, strays))}")
        copies.append(with_offsets(blocks["pll_pump"], f"pump_m{index_copy}", split_offsets(offsets, "pll_pump")))
        copies.append(with_offsets(blocks["pll_bias"], f"bias_m{index_copy}", split_offsets(offsets, "pll_bias")))
        for index_code in range(len(codes)):
            index = f"{index_copy}_{index_code}"
            body += bias_lines(index, index_copy)
            bits = " ".join(f"c{index_code}_{bit}" for bit in range(CODE_BITS - 1, -1, -1))
            body.append(f"Xp{index} vdd vss iu{index} ib{index} up up_b dn dn_b en force tap {bits} vctrl "
                        f"pump_m{index_copy}")
            if guesses:
                body += [f".nodeset {' '.join(f'v({prefix}{index}.{node})={value:.9g}' for node, value in group)}"
                         for prefix in ("xp", "xbias")
                         for group in chunks(sorted(guesses[index_code][prefix].items()))]
                body.append(".nodeset " + " ".join(f"v({node}{index})={value:.9g}"
                                                   for node, value in guesses[index_code][""].items()))
            else:
                body.append(nodeset(f"xp{index}", levels[0]))
            groups[index] = [f"@n.xp{index}.{UP_DEVICE}[ids]", f"@n.xp{index}.{DN_DEVICE}[ids]",
                             f"@n.xp{index}.{UP_DEVICE}[gds]", f"@n.xp{index}.{DN_DEVICE}[gds]",
                             f"v(xp{index}.dummy)"]
            saves += groups[index]
    # One sweep over evenly spaced levels: each point starts from the last, three times faster than ops.
    step = levels[1] - levels[0] if len(levels) > 1 else 1.0
    if len(levels) > 1 and not np.allclose(np.diff(levels), step):
        raise ValueError("vctrl levels must be evenly spaced")
    if guesses is False:
        control = [f"alter Vct dc={levels[0]:.6g}", "op", "print all"]
    else:
        control = [f"save {' '.join(saves)}", f"dc Vct {levels[0]:.6g} {levels[-1]:.6g} {step:.6g}",
                   f"wrdata sweep.txt {' '.join(saves)}"]
    # A 1 Tohm shunt on every node gives the nodes that only leakage defines a path at -40 C, where the
    # operating point is otherwise missed; it moves under 1 pA a node. In the sweeps the default reltol
    # of 1e-3 lets I0 settle anywhere within about 0.5 uA at code 255, which moved t_err at mid-window
    # by up to 0.09 ps against a slope of 0.067 ps a sigma of the load diode's offset (ff). At reltol=1e-4
    # t_err at mid-window is a straight line of that offset from -3 to +3 sigma, the same to 0.1 fs as at
    # 1e-5; vntol=1e-5 lets the nodes that only the shunts and gate leakage hold converge, where two of
    # 470 copies at ff found no operating point. Only the mismatch decks (fine) need this: the operating
    # point that gives them their starting guesses and the nominal currents need no such accuracy, and a
    # plain deck of five codes at the tight tolerances went through gmin stepping for 233 s (model bench, tt).
    options = "rshunt=1e12 reltol=1e-4 vntol=1e-5" if fine and guesses is not False else "rshunt=1e12"
    text = ngspice.deck(f"pump mismatch {name}", corner, "\n".join(copies + body),
                        cells=[], control="\n".join(control), options=options)
    log = ngspice.run(text, folder, name)
    if guesses is False:
        return node_voltages(log, len(codes))
    errors = np.zeros((len(offsets_list), len(codes), len(levels)))
    currents = np.zeros_like(errors)
    swept, data = ngspice.table(Path(folder) / "sweep.txt", saves)
    if swept.size != len(levels) or not np.allclose(swept, levels, atol=1e-6):
        raise ngspice.SimulationError(f"{name}: the sweep did not reach every vctrl level")
    for index_level, level in enumerate(levels):
        for index_copy in range(len(offsets_list)):
            for index_code in range(len(codes)):
                point = [float(data[vector][index_level]) for vector in groups[f"{index_copy}_{index_code}"]]
                errors[index_copy, index_code, index_level], currents[index_copy, index_code, index_level] = \
                    phase_error(on_time, *point, level)
    return errors, currents


def started(corner, folder, name, offsets_list, codes, levels, on_time, guesses):
    """One deck from the nominal pump's operating point. A few ff seeds miss their operating point from
    there and find it from the plain starting guesses, so such a deck is run once more from those."""
    try:
        return operating_points(corner, folder, name, offsets_list, codes, levels, on_time, guesses, fine=True)
    except ngspice.SimulationError:
        print(f"# {name} run again from the plain starting guesses", file=sys.stderr)
        return operating_points(corner, folder, f"{name}_plain", offsets_list, codes, levels, on_time, fine=True)


def batched(corner, folder, tag, offsets_list, codes, levels, on_time):
    """Copies in decks of BATCH, each started from the nominal pump's operating point. One copy a deck is
    fastest, because one copy that misses the direct operating point sends its whole deck to gmin stepping."""
    guesses = operating_points(corner, folder, f"{tag}_start", [{}], codes, levels, on_time, guesses=False)
    parts = [started(corner, folder, f"{tag}{start // BATCH}", offsets_list[start:start + BATCH],
                     codes, levels, on_time, guesses)
             for start in range(0, len(offsets_list), BATCH)]
    return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])


def perturbation_sigma(errors):
    """Root-sum-square of each one-sigma run against the nominal (row 0)."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape[0] < 2:
        raise measure.MeasurementError("the perturbation needs the nominal and at least one device")
    return np.sqrt(np.sum((errors[1:] - errors[0]) ** 2, axis=0))


def current_sigma_pct(currents):
    """Perturbation sigma of I0 over the nominal I0 (row 0), in %."""
    currents = np.abs(np.asarray(currents, dtype=float))
    if currents.shape[0] < 2:
        raise measure.MeasurementError("the perturbation needs the nominal and at least one device")
    if not np.all(np.isfinite(currents)) or np.any(currents[0] <= 0):
        raise measure.MeasurementError("the nominal pump current is not a positive number")
    return 100 * perturbation_sigma(currents) / currents[0]


def wrong_points(currents, nominal, limit=0.25):
    """Copies whose I0 lies over 25% from the nominal at any code and level. No threshold offset of a few
    sigma moves I0 that far, but ngspice's last fallback can end on a state with the pump cut off."""
    currents, nominal = np.abs(np.asarray(currents, dtype=float)), np.abs(np.asarray(nominal, dtype=float))
    if currents.ndim != 3 or currents.shape[1:] != nominal.shape or np.any(nominal <= 0):
        raise measure.MeasurementError("currents must be [copy, code, level] against a positive nominal")
    far = ~np.isfinite(currents) | (np.abs(currents / nominal - 1) > limit)
    return [int(index) for index in np.nonzero(far.any(axis=(1, 2)))[0]]


def leading(currents, found, count=6):
    """The devices that move I0 most, worst code and level, as (device, %) pairs."""
    currents = np.abs(np.asarray(currents, dtype=float))
    if currents.shape[0] != len(found) + 1:
        raise measure.MeasurementError("one perturbed run a device is needed")
    share = np.max(np.abs(currents[1:] - currents[0]) / currents[0], axis=(1, 2)) * 100
    order = np.argsort(share)[::-1][:count]
    return [(".".join(found[index][0]), float(share[index])) for index in order]


def trim_codes(corner, path=TRIM_CODES):
    """The lowest and highest code that calibration sets at the corner."""
    path = Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} is missing, so the trim codes are unknown")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ngspice.SimulationError(f"{path.name} is not JSON: {error}") from error
    codes = table.get(corner.name)
    if codes is None:
        raise ngspice.SimulationError(f"{path.name} gives no trim codes for {corner.name}")
    if (not isinstance(codes, list) or len(codes) != 2 or not all(type(code) is int for code in codes)
            or not 1 <= codes[0] <= codes[1] <= CODE_TOP):
        raise ngspice.SimulationError(f"{path.name}: {corner.name} is {codes!r}, not [low, high] within 1 to {CODE_TOP}")
    return tuple(sorted(set(codes)))


def bench_codes(corner, path=TRIM_CODES):
    """The trim codes of the corner and the top code, whose current leaves the pair least headroom."""
    return tuple(sorted({*trim_codes(corner, path), CODE_TOP}))


def sigma_error_pct(perturbation, monte_carlo):
    monte_carlo = np.asarray(monte_carlo, dtype=float)
    if np.any(monte_carlo <= 0):
        raise measure.MeasurementError("Monte Carlo sigma is not positive")
    return 100 * np.abs(np.asarray(perturbation) - monte_carlo) / monte_carlo


def window_levels(vdd):
    return (0.15, vdd / 2, vdd - 0.15)


# ----------------------------------------------------------------------------
# On-time from the PFD
# ----------------------------------------------------------------------------

def pulse_widths(time, signal, level):
    """Widths of the high pulses that start and end inside the record."""
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise measure.MeasurementError("no whole pulse in the record")
    return np.array(widths)


def pfd_in_phase_body(period, wires=()):
    """ref and fb in phase through kit inverters into the PFD, loaded by the pump's steering gates."""
    inverter = ("N{0}p {2} {1} vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u\n"
                "N{0}n {2} {1} 0 0 nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u")
    # The pump's steering gates as load: NAND2 inputs on up and dn, NOR2 inputs on up_b and dn_b.
    gate = "N{0}{1} 0 {1} 0 {3} {2} l=20n nfin={4} asej={5:.4g} adej={5:.4g} psej={6:.4g}u pdej={6:.4g}u"
    pump_load = "\n".join(gate.format(kind, net, model, "0" if model.startswith("n") else "vdd", fins,
                                       fins * 1.19e-15, fins * 0.142)
                           for net, loads in (("up", (("nmos_slvt", 6), ("pmos_slvt", 4))),
                                              ("dn", (("nmos_slvt", 6), ("pmos_slvt", 4))),
                                              ("up_b", (("nmos_slvt", 4), ("pmos_slvt", 8))),
                                              ("dn_b", (("nmos_slvt", 4), ("pmos_slvt", 8))))
                           for kind, (model, fins) in zip(("n", "p"), loads))
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})",
        "Ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)",
        inverter.format("a", "clk", "clkb"), inverter.format("b", "clkb", "ref"),
        inverter.format("c", "clk", "clkc"), inverter.format("d", "clkc", "fb"),
        *wires,
        "Xpfd vdd 0 ref fb en up up_b dn dn_b win pll_pfd",
        pump_load])


def on_time(corner, folder):
    """Mean UP and DN pulse width of the PFD with ref and fb in phase."""
    path = ngspice.ROOT / "spice" / "pll_pfd.sp"
    if not path.exists():
        raise ngspice.SimulationError(f"{path} is missing, so the on-time can't be measured")
    period = 1e-9
    body = pfd_in_phase_body(period)
    control = f"tran 1p {6 * period + 1e-9:.4g}\nwrdata pfd.txt v(up) v(dn)"
    text = ngspice.deck("PFD on-time", corner, body, cells=[], extra=("pll_pfd",), control=control,
                        options="method=trap")
    ngspice.run(text, folder, "pfd")
    time, data = ngspice.table(Path(folder) / "pfd.txt", ["up", "dn"])
    keep = time > 2.5 * period
    widths = np.concatenate([pulse_widths(time[keep], data[name][keep], corner.vdd / 2) for name in ("up", "dn")])
    if widths.size < 6:
        raise measure.MeasurementError("too few PFD pulses")
    return float(widths.mean())


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sigma_ps(corner, code, folder, vctrl, on=None):
    """Perturbation sigma of the static phase error in ps at one code and vctrl."""
    found = cell_devices(netlist_text())
    on = on if on is not None else on_time(corner, folder)
    errors, _ = batched(corner, folder, "sigma", perturbation_offsets(found), [code], [vctrl], on)
    return float(perturbation_sigma(errors)[0, 0] * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--at", action="append", help="move one corner value, e.g. temp=-40")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    folder = Path(os.environ.get("SIGNOFF_DIR") or RUN_FOLDER / taps.run_name(corner, changes))

    codes = bench_codes(corner)
    on = on_time(corner, folder)
    levels = window_levels(corner.vdd)
    found = cell_devices(netlist_text())

    perturbed, currents = batched(corner, folder, "perturb", perturbation_offsets(found), codes, levels, on)
    spread, spread_currents = batched(corner, folder, "seeds",
                                      [monte_carlo_offsets(found, seed) for seed in range(1, arguments.seeds + 1)],
                                      codes, levels, on)
    for tag, table in (("perturbation run", currents), ("seed", spread_currents)):
        wrong = wrong_points(table, currents[0])
        if wrong:
            raise measure.MeasurementError(f"I0 far off the nominal in {tag} {', '.join(map(str, wrong))}")
    perturbation = perturbation_sigma(perturbed)
    monte_carlo = spread.std(axis=0, ddof=1)
    error = sigma_error_pct(perturbation, monte_carlo)
    current_sigma = current_sigma_pct(currents)
    current_spread = 100 * spread_currents.std(axis=0, ddof=1) / currents[0]

    figures = {"t_on_ps": on * 1e12}
    for index_code, code in enumerate(codes):
        for index_level, level in enumerate(levels):
            tag = f"code{code}_v{round(level * 1000):d}"
            figures[f"i0_ua_{tag}"] = currents[0, index_code, index_level] * 1e6
            figures[f"t_err_nominal_ps_{tag}"] = perturbed[0, index_code, index_level] * 1e12
            figures[f"sigma_perturbation_ps_{tag}"] = perturbation[index_code, index_level] * 1e12
            figures[f"sigma_monte_carlo_ps_{tag}"] = monte_carlo[index_code, index_level] * 1e12
            figures[f"sigma_error_pct_{tag}"] = error[index_code, index_level]
    for index_code, code in enumerate(codes):
        figures[f"i0_sigma_pct_code{code}"] = current_sigma[index_code].max()
        figures[f"i0_sigma_monte_carlo_pct_code{code}"] = current_spread[index_code].max()
    # The unit current's row covers the trim codes. The top code is printed on its own above, because
    # only the replica asks for it in lock, with vctrl on a stored tap and not at the window's ends.
    trims = [index_code for index_code, code in enumerate(codes) if code in trim_codes(corner)]
    figures["i0_ua"] = currents[0, :, 1].min() * 1e6
    figures["i0_sigma_pct"] = current_sigma[trims].max()
    figures["i0_sigma_monte_carlo_pct"] = current_spread[trims].max()
    worst = np.unravel_index(np.argmax(perturbation), perturbation.shape)
    figures["sigma_perturbation_ps"] = perturbation[worst] * 1e12
    figures["sigma_monte_carlo_ps"] = monte_carlo.max() * 1e12
    figures["sigma_error_pct"] = error.max()
    first = spread[:100].std(axis=0, ddof=1)
    figures["sigma_monte_carlo_first100_ps"] = first.max() * 1e12
    figures["sigma_error_first100_pct"] = sigma_error_pct(perturbation, first).max()
    figures["seeds"] = spread.shape[0]
    ngspice.print_figures(figures)
    print("# I0 moved most by " + ", ".join(f"{name} {share:.2f}%" for name, share in leading(currents, found)),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
