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

from benches import blocks, logic, measure, ngspice, pump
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

def run_taps(stored=STORED_TAPS, half=HALF):
    """Every tap the chords and their centres need, rising."""
    return tuple(sorted({tap + offset for tap in stored for offset in (-half, 0, half)}))


def control_devices(text):
    """The control devices of ring and replica, the pmos gate replicas' included, keyed (cell, device)."""
    found = [item for item in pump.cell_devices(text, CELLS) if CONTROL_DEVICE.match(item[0][1])]
    for cell in CELLS:
        if not any(key[0] == cell for key, *_ in found):
            raise ngspice.SimulationError(f"{cell} has no control devices")
    return found


def perturbed(text, offsets, label):
    """A deck edit that swaps ring and replica for copies carrying the offsets."""
    copies = {cell: pump.with_offsets(pump.subcircuit(text, cell), f"{cell}_{label}", pump.split_offsets(offsets, cell))
              for cell in CELLS}

    def edit(deck):
        for cell, instance in INSTANCES.items():
            deck, found = re.subn(rf"^({instance}\s.*\s){cell}\s*$", rf"\g<1>{cell}_{label}", deck, flags=re.M)
            if found != 1:
                raise ngspice.SimulationError(f"the staircase deck has {found} instances {instance} of {cell}")
        head, marker, tail = deck.partition("\n.control\n")
        if not marker:
            raise ngspice.SimulationError("the staircase deck has no control block")
        return "\n".join([head, *copies.values()]) + marker + tail

    return edit


def measure_copy(condition, folder, band, taps, text, offsets, label):
    """Ring and replica frequencies (Hz) at the taps, at one condition, as a [2, tap] array."""
    steps = [(band, plant.tap_voltage(tap, condition.vdd)) for tap in taps]
    ring, replica = blocks.staircase_frequencies(condition, folder, steps, f"{label}_{condition.name}", replica=True,
                                                 edit=perturbed(text, offsets, label))
    return np.array([ring, replica])


# ----------------------------------------------------------------------------
# Chord ratios and offsets
# ----------------------------------------------------------------------------

def checked(frequencies, taps, conditions):
    """frequencies as [copy, condition, (ring, replica), tap], finite, positive and rising in tap."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 4 or frequencies.shape[1:] != (conditions, 2, len(taps)) or frequencies.shape[0] < 2:
        raise measure.MeasurementError(f"frequencies of shape {frequencies.shape} are not "
                                       f"[copy, {conditions} conditions, ring and replica, {len(taps)} taps]")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasurementError("a frequency is missing or not positive")
    if np.any(np.diff(frequencies, axis=-1) <= 0):
        raise measure.MeasurementError("a frequency does not rise with the tap")
    return frequencies


def indices(taps, tap, half=HALF):
    taps = list(taps)
    missing = [item for item in (tap - half, tap, tap + half) if item not in taps]
    if missing:
        raise measure.MeasurementError(f"taps {missing} were not run")
    return taps.index(tap - half), taps.index(tap), taps.index(tap + half)


def opposite_pairs(conditions):
    """(start, end) indices of the square's corners that differ in both supply and temperature, both ways."""
    pairs = [(start, end) for start, a in enumerate(conditions) for end, b in enumerate(conditions)
             if a.vdd != b.vdd and a.temp != b.temp]
    if len(pairs) != 4:
        raise measure.MeasurementError(f"the square gives {len(pairs)} opposite pairs, not 4")
    return pairs


def tracking_pct(frequencies, taps, pairs, stored=STORED_TAPS, half=HALF):
    """Move of the replica's chord ratio against the ring's, in %, as [copy, pair, stored tap].

    The ratio is chord(start) / chord(end) of the replica over the same of the ring on the same taps, and
    copy 0 is the reference, so its row is zero.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    found = np.empty((frequencies.shape[0], len(pairs), len(stored)))
    for index_tap, tap in enumerate(stored):
        low, _, high = indices(taps, tap, half)
        chords = frequencies[..., high] - frequencies[..., low]
        for index_pair, (start, end) in enumerate(pairs):
            ratio = chords[:, start] / chords[:, end]
            found[:, index_pair, index_tap] = ratio[:, 1] / ratio[:, 0]
    return 100 * (found / found[:1] - 1)


def offset_mv(frequencies, taps, vdds, stored=STORED_TAPS, half=HALF):
    """Equivalent offset on tap r in mV, as [copy, condition, stored tap].

    It is the move of ln(f_rep / f_ring) at tap s from copy 0 over the slope of ln f_rep in vctrl across
    taps s - half and s + half of copy 0, so that a positive value reads as a higher replica control.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    found = np.empty((frequencies.shape[0], len(vdds), len(stored)))
    for index_tap, tap in enumerate(stored):
        low, centre, high = indices(taps, tap, half)
        logs = np.log(frequencies)
        ratio = logs[:, :, 1, centre] - logs[:, :, 0, centre]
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
    taps = run_taps()
    jobs = [(condition, offsets, label) for label, offsets in cases for condition in conditions]
    print(f"# band {band}, taps {', '.join(map(str, taps))}, {len(found)} devices, {seeds} seeds, "
          f"{len(jobs)} runs", flush=True)

    def one(job):
        condition, offsets, label = job
        return measure_copy(condition, folder, band, taps, text, offsets, label)

    ngspice.limit_runs(workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, jobs))
    frequencies = np.array(rows).reshape(len(cases), len(conditions), 2, len(taps))
    return found, conditions, band, taps, frequencies, len(jobs)


def save(path, corner, found, band, taps, frequencies, runs):
    data = {"corner": corner.name, "band": band, "taps": list(taps), "runs": runs,
            "devices": [[*key, length, fins] for key, length, fins in found],
            "frequencies_hz": np.asarray(frequencies).tolist()}
    Path(path).write_text(json.dumps(data) + "\n")


def load(path, corner):
    """A saved run's devices, conditions, band, taps, frequencies and run count; a garbled file raises."""
    try:
        data = json.loads(Path(path).read_text())
        if data["corner"] != corner.name:
            raise measure.MeasurementError(f"{path} holds {data['corner']}, not {corner.name}")
        found = [((cell, name), float(length), int(fins)) for cell, name, length, fins in data["devices"]]
        return (found, bench.drift_conditions(corner), int(data["band"]), tuple(data["taps"]),
                np.array(data["frequencies_hz"], dtype=float), int(data["runs"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error


def figures(found, conditions, taps, frequencies, seeds, tolerance_pct=TOLERANCE_PCT):
    """The printed figures by stored tap: sigmas of both methods, worst over the square, and agreement."""
    frequencies = checked(frequencies, taps, len(conditions))
    pairs = opposite_pairs(conditions)
    if frequencies.shape[0] != 1 + len(found) + seeds:
        raise measure.MeasurementError(f"{frequencies.shape[0]} copies, not the nominal, {len(found)} devices "
                                       f"and {seeds} seeds")
    devices = slice(0, 1 + len(found))
    spread = slice(1 + len(found), None)
    tracking = tracking_pct(frequencies, taps, pairs)
    offsets = offset_mv(frequencies, taps, [item.vdd for item in conditions])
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
        found, conditions, band, taps, frequencies, runs = load(arguments.stored, corner)
    else:
        folder = Path(arguments.folder or ngspice.run_folder(f"replica_mismatch_{corner.name}"))
        found, conditions, band, taps, frequencies, runs = run_all(corner, folder, arguments.seeds, arguments.jobs)
        save(folder / "frequencies.json", corner, found, band, taps, frequencies, runs)
    results, leading = figures(found, conditions, taps, frequencies, arguments.seeds)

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
