# ============================================================================
# replica_mismatch.py    Replica tracking error from control-device mismatch
# ============================================================================

import argparse
import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, logic, measure, ngspice, pfd, pump
from benches import model as bench
from model import plant, tracker

CELLS          = ("pll_vco", "pll_vco_rep")
CONTROL_DEVICE = re.compile(r"^(nctrl\d+|nrc)$")
INSTANCES      = {"pll_vco": "Xvco", "pll_vco_rep": "Xrep"}
STORED_TAPS    = (8, 16, 24)
HALF           = tracker.REPLICA_HALF
SEEDS          = 24
TOLERANCE_PCT  = 25.0
WORKERS        = 2


# ----------------------------------------------------------------------------
# Devices and decks
# ----------------------------------------------------------------------------

def run_steps(stored=STORED_TAPS, half=HALF):
    """(ring tap, replica tap) of each step: the ring on tap s while the replica counts s - half and s + half."""
    return [(tap, tap + offset) for tap in stored for offset in (-half, half)]


def control_devices(text):
    """The control devices of ring and replica, the pmos gate replicas' included, keyed (cell, device)."""
    found = [item for item in pump.cell_devices(text, CELLS) if CONTROL_DEVICE.match(item[0][1])]
    for cell in CELLS:
        if not any(key[0] == cell for key, *_ in found):
            raise ngspice.SimulationError(f"{cell} has no control devices")
    return found


def own_drivers(band, vdd):
    """Enable and band code of the replica and prescaler, driven apart from the ring's as the deck drives those."""
    device = "l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u"
    lines = [f"Vr{bit} r{bit}_src 0 {((band >> bit) & 1) * vdd:g}\nRr{bit} r{bit}_src rep_band{bit} 1k"
             for bit in (3, 2, 1, 0)]
    lines += [f"Ven_rep en_rep_src 0 pwl(0 0 20p 0 40p {vdd:g})", "Ren_rep en_rep_src en_rep_in 1k",
              f"Nen_rep1n en_rep_b en_rep_in 0 0 nmos_lvt {device}",
              f"Nen_rep1p en_rep_b en_rep_in vdd_load vdd_load pmos_lvt {device}",
              f"Nen_rep2n en_rep en_rep_b 0 0 nmos_lvt {device}",
              f"Nen_rep2p en_rep en_rep_b vdd_load vdd_load pmos_lvt {device}"]
    return lines


def perturbed(text, offsets, label, replica_source, band, vdd):
    """A deck edit that swaps ring and replica for copies carrying the offsets, puts the replica's control on
    a tap of its own, driven by replica_source, and gives the replica its own enable and band code.

    With the replica's control on vctrl the two run at one frequency and lock. With the ring's enable and
    band drivers shared (a 2-fin inverter and 1 kohm) they pull each other through those nets, so that
    2 ns windows swing by 0.7% (ring) and 1.7% (replica) at a 4 ns beat, against 0.06% with drivers of
    their own (tt at 125 C and 0.665 V, ring on tap 16, replica on tap 20, schematic).
    """
    copies = {cell: pump.with_offsets(pump.subcircuit(text, cell), f"{cell}_{label}", pump.split_offsets(offsets, cell))
              for cell in CELLS}
    patterns = [(r"^(Xvco\s.*\s)pll_vco\s*$", r"\g<1>pll_vco_" + label),
                (r"^(Xrep\s+\S+\s+\S+\s+vbn\s+)vctrl\s+en\s+band3\s+band2\s+band1\s+band0(\s+\S+\s+)pll_vco_rep\s*$",
                 r"\g<1>vrep en_rep rep_band3 rep_band2 rep_band1 rep_band0\g<2>pll_vco_rep_" + label),
                (r"^(Xpre\s+\S+\s+\S+\s+rep_out\s+)en(\s.*\s)pll_prescale\s*$", r"\g<1>en_rep\g<2>pll_prescale")]

    def edit(deck):
        for pattern, replacement in patterns:
            deck, found = re.subn(pattern, replacement, deck, flags=re.M)
            if found != 1:
                raise ngspice.SimulationError(f"the staircase deck has {found} lines for {pattern}")
        head, marker, tail = deck.partition("\n.control\n")
        if not marker:
            raise ngspice.SimulationError("the staircase deck has no control block")
        tap_r = [f"Vrep_src rep_src 0 {replica_source}", "Rrep rep_src vrep 1k", "Crep vrep 0 0.45p"]
        return "\n".join([head, *tap_r, *own_drivers(band, vdd), *copies.values()]) + marker + tail

    return edit


def step_source(levels, ends):
    """A pwl source that holds each level until its step's end, as the staircase deck's own sources do."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + 0.02, levels[index])]
    return "pwl(" + " ".join(f"{time:.4f}n {level:.6g}" for time, level in points) + ")"


def measure_copy(condition, folder, band, text, offsets, label, steps=None):
    """Ring and replica frequencies (Hz) of each step at one condition, as a [2, step] array."""
    steps = steps or run_steps()
    ring = [(band, plant.tap_voltage(tap, condition.vdd)) for tap, _ in steps]
    replica = [plant.tap_voltage(tap, condition.vdd) for _, tap in steps]
    # a step waits for the larger control jump of the two
    ends = np.maximum(blocks.step_ends(ring, condition.vdd),
                      blocks.step_ends([(band, voltage) for voltage in replica], condition.vdd)).tolist()
    stem = f"{label}_{condition.name}"
    path = Path(folder) / stem
    deck = blocks.staircase_deck(condition, ring, stem, ends, replica=True)
    edit = perturbed(text, offsets, label, step_source(replica, ends), band, condition.vdd)
    pfd.run_shunted(edit(deck), path, stem)
    columns = blocks.staircase_columns(True)
    time, data = ngspice.table(path / f"{stem}.dat", columns)
    if time[-1] < ends[-1] * 1e-9 * 0.999:
        raise ngspice.SimulationError(f"{stem} stopped at {time[-1] * 1e9:.2f} ns, before {ends[-1]:.2f} ns")
    keep = np.concatenate(([True], np.diff(time) > 0))
    found = []
    for name in ("out", "rep_out"):
        edges = measure.crossings(time[keep], data[name][keep], condition.vdd / 2)
        found.append(blocks.window_frequencies(edges, ends))
    return np.array(found)


# ----------------------------------------------------------------------------
# Chord ratios and offsets
# ----------------------------------------------------------------------------

def checked(frequencies, steps, conditions):
    """frequencies as [copy, condition, (ring, replica), step], finite, positive, each replica chord rising."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 4 or frequencies.shape[1:] != (conditions, 2, len(steps)) or frequencies.shape[0] < 2:
        raise measure.MeasurementError(f"frequencies of shape {frequencies.shape} are not "
                                       f"[copy, {conditions} conditions, ring and replica, {len(steps)} steps]")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasurementError("a frequency is missing or not positive")
    for tap in STORED_TAPS:
        low, high = indices(steps, tap)
        if np.any(frequencies[..., 1, high] <= frequencies[..., 1, low]):
            raise measure.MeasurementError(f"the replica's chord at tap {tap} does not rise")
    return frequencies


def indices(steps, tap, half=HALF):
    """Steps of the replica at tap - half and tap + half with the ring on tap."""
    steps = list(steps)
    missing = [item for item in ((tap, tap - half), (tap, tap + half)) if item not in steps]
    if missing:
        raise measure.MeasurementError(f"steps {missing} were not run")
    return steps.index((tap, tap - half)), steps.index((tap, tap + half))


def opposite_pairs(conditions):
    """(start, end) indices of the square's corners that differ in both supply and temperature, both ways."""
    pairs = [(start, end) for start, a in enumerate(conditions) for end, b in enumerate(conditions)
             if a.vdd != b.vdd and a.temp != b.temp]
    if len(pairs) != 4:
        raise measure.MeasurementError(f"the square gives {len(pairs)} opposite pairs, not 4")
    return pairs


def tracking_pct(frequencies, steps, pairs, stored=STORED_TAPS, half=HALF):
    """Move of the replica's chord ratio chord(start) / chord(end) from copy 0, in %, as [copy, pair, stored tap]."""
    frequencies = np.asarray(frequencies, dtype=float)
    found = np.empty((frequencies.shape[0], len(pairs), len(stored)))
    for index_tap, tap in enumerate(stored):
        low, high = indices(steps, tap, half)
        chords = frequencies[:, :, 1, high] - frequencies[:, :, 1, low]
        for index_pair, (start, end) in enumerate(pairs):
            found[:, index_pair, index_tap] = chords[:, start] / chords[:, end]
    return 100 * (found / found[:1] - 1)


def offset_mv(frequencies, steps, vdds, stored=STORED_TAPS, half=HALF):
    """Equivalent offset on tap r in mV, as [copy, condition, stored tap].

    The replica's log frequency at tap s is the mean of its logs at s - half and s + half, which is exact
    for a log curve that is quadratic in vctrl, and the ring's is the mean of its two windows on tap s.
    Their difference's move from copy 0, over copy 0's slope of the replica's log across the chord, is
    the offset. A positive value reads as a higher replica control.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    found = np.empty((frequencies.shape[0], len(vdds), len(stored)))
    logs = np.log(frequencies)
    for index_tap, tap in enumerate(stored):
        low, high = indices(steps, tap, half)
        ratio = 0.5 * (logs[:, :, 1, low] + logs[:, :, 1, high]) - 0.5 * (logs[:, :, 0, low] + logs[:, :, 0, high])
        step = np.array([plant.tap_voltage(tap + half, vdd) - plant.tap_voltage(tap - half, vdd) for vdd in vdds])
        slope = (logs[0, :, 1, high] - logs[0, :, 1, low]) / step
        found[:, :, index_tap] = 1e3 * (ratio - ratio[:1]) / slope
    return found


def sample_sigma(values):
    """Sample sigma over the first axis, the seeds."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] < 3 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("the Monte Carlo sigma needs three or more finite seeds")
    return np.std(values, axis=0, ddof=1)


def agree(perturbation, monte_carlo, tolerance_pct=TOLERANCE_PCT):
    """Difference of the two sigmas in % of the Monte Carlo one, and whether it is within the tolerance."""
    error = float(np.max(pump.sigma_error_pct(perturbation, monte_carlo)))
    return error, error <= tolerance_pct


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def stored_band(corner):
    """The band that calibration on the corner's stored tuning table gives the top ratio."""
    result = logic.golden(logic.load_table(corner.name), max(logic.RATIOS))
    if not isinstance(result, dict):
        raise ngspice.SimulationError(f"calibration of the stored table fails at {corner.name}: {result}")
    return result["band"]


def run_all(corner, folder, seeds, workers=WORKERS):
    text = pump.netlist_text(CELLS)
    found = control_devices(text)
    cases = [("nominal", {})]
    cases += [(f"p{index}", offsets) for index, offsets in enumerate(pump.perturbation_offsets(found)[1:])]
    cases += [(f"s{seed}", pump.monte_carlo_offsets(found, seed)) for seed in range(1, seeds + 1)]
    conditions = bench.drift_conditions(corner)
    band = stored_band(corner)
    steps = run_steps()
    jobs = [(condition, offsets, label) for label, offsets in cases for condition in conditions]
    print(f"# band {band}, ring and replica taps {', '.join(f'{ring}/{replica}' for ring, replica in steps)}, "
          f"{len(found)} devices, {seeds} seeds, "
          f"{len(jobs)} runs", flush=True)

    def one(job):
        condition, offsets, label = job
        return measure_copy(condition, folder, band, text, offsets, label, steps)

    ngspice.limit_runs(workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, jobs))
    frequencies = np.array(rows).reshape(len(cases), len(conditions), 2, len(steps))
    return found, conditions, band, steps, frequencies, len(jobs)


def save(path, corner, found, band, steps, frequencies, runs):
    data = {"corner": corner.name, "band": band, "steps": [list(step) for step in steps], "runs": runs,
            "devices": [[*key, length, fins] for key, length, fins in found],
            "frequencies_hz": np.asarray(frequencies).tolist()}
    Path(path).write_text(json.dumps(data) + "\n")


def load(path, corner):
    """A saved run's devices, conditions, band, steps, frequencies and run count; a garbled file raises."""
    try:
        data = json.loads(Path(path).read_text())
        if data["corner"] != corner.name:
            raise measure.MeasurementError(f"{path} holds {data['corner']}, not {corner.name}")
        found = [((cell, name), float(length), int(fins)) for cell, name, length, fins in data["devices"]]
        return (found, bench.drift_conditions(corner), int(data["band"]),
                [(int(ring), int(replica)) for ring, replica in data["steps"]],
                np.array(data["frequencies_hz"], dtype=float), int(data["runs"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error


def figures(found, conditions, steps, frequencies, seeds, tolerance_pct=TOLERANCE_PCT):
    """The printed figures by stored tap: sigmas of both methods, worst over the square, and agreement."""
    frequencies = checked(frequencies, steps, len(conditions))
    pairs = opposite_pairs(conditions)
    if frequencies.shape[0] != 1 + len(found) + seeds:
        raise measure.MeasurementError(f"{frequencies.shape[0]} copies, not the nominal, {len(found)} devices "
                                       f"and {seeds} seeds")
    devices = slice(0, 1 + len(found))
    spread = slice(1 + len(found), None)
    tracking = tracking_pct(frequencies, steps, pairs)
    offsets = offset_mv(frequencies, steps, [item.vdd for item in conditions])
    results = {}
    for index, tap in enumerate(STORED_TAPS):
        row = {
            "offset_perturbation_mv": float(np.max(pump.perturbation_sigma(offsets[devices, :, index]))),
            "offset_monte_carlo_mv":  float(np.max(sample_sigma(offsets[spread, :, index]))),
            "tracking_perturbation_pct": float(np.max(pump.perturbation_sigma(tracking[devices, :, index]))),
            "tracking_monte_carlo_pct":  float(np.max(sample_sigma(tracking[spread, :, index]))),
        }
        row["offset_error_pct"], offset_ok = agree(row["offset_perturbation_mv"], row["offset_monte_carlo_mv"],
                                                   tolerance_pct)
        row["tracking_error_pct"], tracking_ok = agree(row["tracking_perturbation_pct"],
                                                       row["tracking_monte_carlo_pct"], tolerance_pct)
        row["agree"] = offset_ok and tracking_ok
        results[tap] = row
    share = np.sqrt(np.mean(tracking[1:1 + len(found)] ** 2, axis=(1, 2)))
    leading = sorted(zip((".".join(key) for key, *_ in found), share), key=lambda item: -item[1])
    return results, leading


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica tracking error from control-device mismatch")
    parser.add_argument("--corner", default="tt_0p70V_25C")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--folder")
    parser.add_argument("--stored", metavar="PATH", help="print the figures of a run's frequencies.json again")
    arguments = parser.parse_args(argv)
    if arguments.seeds < 3:
        parser.error("three or more seeds are needed")

    corner = ngspice.current_corner(arguments.corner)
    if arguments.stored:
        found, conditions, band, steps, frequencies, runs = load(arguments.stored, corner)
    else:
        folder = Path(arguments.folder or ngspice.run_folder(f"replica_mismatch_{corner.name}"))
        found, conditions, band, steps, frequencies, runs = run_all(corner, folder, arguments.seeds, arguments.jobs)
        save(folder / "frequencies.json", corner, found, band, steps, frequencies, runs)
    results, leading = figures(found, conditions, steps, frequencies, arguments.seeds)

    print("# device rms tracking move at +1 sigma, worst first: "
          + ", ".join(f"{name} {share:.3f}%" for name, share in leading))
    print(f"# {'tap s':>5}  {'offset sigma mV':>20}  {'tracking sigma %':>20}  {'tracking 3 sigma %':>20}  agree")
    print(f"# {'':>5}  {'pert':>9}  {'MC':>9}  {'pert':>9}  {'MC':>9}  {'pert':>9}  {'MC':>9}")
    for tap, row in results.items():
        print(f"# {tap:5d}  {row['offset_perturbation_mv']:9.3f}  {row['offset_monte_carlo_mv']:9.3f}  "
              f"{row['tracking_perturbation_pct']:9.3f}  {row['tracking_monte_carlo_pct']:9.3f}  "
              f"{3 * row['tracking_perturbation_pct']:9.3f}  {3 * row['tracking_monte_carlo_pct']:9.3f}  "
              f"{'yes' if row['agree'] else 'no'}")
    values = {}
    for tap, row in results.items():
        values[f"offset_3sigma_perturbation_mv_tap{tap}"] = 3 * row["offset_perturbation_mv"]
        values[f"offset_3sigma_monte_carlo_mv_tap{tap}"] = 3 * row["offset_monte_carlo_mv"]
        values[f"tracking_3sigma_perturbation_pct_tap{tap}"] = 3 * row["tracking_perturbation_pct"]
        values[f"tracking_3sigma_monte_carlo_pct_tap{tap}"] = 3 * row["tracking_monte_carlo_pct"]
        values[f"offset_sigma_difference_pct_tap{tap}"] = row["offset_error_pct"]
        values[f"tracking_sigma_difference_pct_tap{tap}"] = row["tracking_error_pct"]
    values["tolerance_pct"] = TOLERANCE_PCT
    values["agree"] = float(all(row["agree"] for row in results.values()))
    values["band"] = band
    values["runs"] = runs
    values["cpu_s"] = cpu_seconds()
    ngspice.print_figures(values)
    return 0 if values["agree"] else 1


if __name__ == "__main__":
    sys.exit(main())
