# ============================================================================
# model.py    Model bench: block runs, calibration and loop figures
# ============================================================================

import argparse
import functools
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from benches import blocks, measure, ngspice, noise, pump
from model import calibration, drift as tracked_drift, jitter, loop, plant, tracker

RATIOS           = tuple(range(24, 32))
CORNERS          = ("tt_0p70V_25C", "ss_0p665V_125C", "ff_0p735V_m40C")
DESIGN_CROSSOVER = 9.5e6
SIGMAS           = 3
WORKERS          = 3    # staircase decks a ring pass, which sets how its steps are grouped
RUNS             = 4    # side runs at once, besides the chain of ring passes, lock points and noise runs
TRIM_CODES       = ngspice.ROOT / "benches" / "trim_codes.json"
TRIM_COMMAND     = "python3 -m benches.model --write-trim-codes"

# Wake: the standby pin crosses two flops, and the sequencer gives the ring 8 cycles
# before it releases the divider and enables the PFD and pump.
WAKE_CYCLES      = 2 + 8
RELOCK_TOLERANCE = 10e-12
RELOCK_CYCLES    = 500

# Trains of 6 cycles in place of the PFD bench's 8 move the pump gain by +0.9% and the width curve
# by under 0.6% at +-200 ps (model bench at tt, schematic, the same runs cut short), for a fifth
# less of the trains' CPU.
TRANSFER_CYCLES  = 6

# Every ring staircase of this bench, calibration and drift alike, takes a 3 ps maximum step against
# the oscillator bench's 1.5 ps and the former 2 ps, for 30 to 40% less CPU a deck. The frequencies
# then read 0.10 to 0.14% slower than at 2 ps, nearly alike at every tap, so slopes and chords move
# far less, and the pushing and the DAC's answer, ratios of runs with equal steps, moved by under
# 0.03% and 0.08% of f at 125 C and 0.665 V (model bench at tt, schematic, 3 ps against 2 ps). One
# step for all the runs keeps a false slope out of the curves that join calibration and drift runs.
RING_STEP_PS     = 3.0

# Supply noise per unit, scaled by the oscillator bench's sensitivity in the datasheet
SUPPLY_DENSITY     = 1e-6   # V/sqrt(Hz)
SUPPLY_SENSITIVITY = 1e9    # Hz/V


class BenchError(RuntimeError):
    pass


class Missing(Exception):
    def __init__(self, band, tap, ladder=None):
        super().__init__(f"band {band} tap {tap} not measured")
        self.pair = (band, tap)
        self.ladder = ladder


# ----------------------------------------------------------------------------
# Counts and slopes
# ----------------------------------------------------------------------------

def count(frequency_hz, cycles, ratio, reference_hz=plant.REFERENCE_HZ):
    """Divider edges in a window of reference cycles, rounded to the nearest count."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise BenchError(f"ring frequency {frequency_hz!r} is not a positive number")
    return math.floor(cycles * frequency_hz / (ratio * reference_hz) + 0.5)


def counted_slope(result):
    """Count difference per tap in RULE_CYCLES that the code rule takes from the slope counts.

    It is (8 dn_h - dn_2h) / 3 over 4h taps on the pair of the stored tap, scaled from the count
    length used, the pair's own or a lengthened one.
    """
    half, cycles = calibration.slope_pair(result["tap"])
    cycles <<= result.get("doublings", 0)
    combined = 8 * (result["count_d"] - result["count_c"]) - (result["count_b"] - result["count_a"])
    return combined / 3 / (4 * half) * calibration.RULE_CYCLES / cycles


def local_slope(frequencies, tap_step_v):
    """Slope (Hz/V) at the middle of three frequencies one tap apart, by central difference."""
    below, _, above = frequencies
    return (above - below) / (2 * tap_step_v)


def slope_error_pct(counted_per_tap, local_hz_per_v, tap_step_v, ratio, cycles=calibration.RULE_CYCLES,
                    reference_hz=plant.REFERENCE_HZ):
    """Counted slope against the local slope, both in counts per tap, in %."""
    local = cycles * local_hz_per_v * tap_step_v / (ratio * reference_hz)
    if not local > 0:
        raise BenchError("the local slope is not positive")
    return 100 * (counted_per_tap / local - 1)


def lock_point(voltages, frequencies, target_hz):
    """vctrl at the target and the slope there, from a parabola through three points."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size != 3 or np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("three rising points are needed around the lock point")
    curve = np.polynomial.Polynomial.fit(voltages, frequencies, 2)
    roots = [root.real for root in (curve - target_hz).roots()
             if abs(root.imag) < 1e-12 and voltages[0] - 0.02 <= root.real <= voltages[-1] + 0.02]
    if len(roots) != 1:
        raise BenchError(f"{target_hz / 1e9:.4f} GHz does not lie near the three points")
    return roots[0], float(curve.deriv()(roots[0]))


# ----------------------------------------------------------------------------
# Ring measured on demand
# ----------------------------------------------------------------------------

def _measure_steps(corner, folder, steps, stem):
    settings = [(band, plant.tap_voltage(tap, corner.vdd)) for band, tap in steps]
    with ngspice.chain():
        return blocks.staircase_frequencies(corner, folder, settings, stem, step_ps=RING_STEP_PS)


def chunks(items, count):
    """items split into count runs of nearly equal length, in order."""
    size = math.ceil(len(items) / count)
    return [items[start:start + size] for start in range(0, len(items), size)]


def ladder_taps(tap):
    """Taps of the slope ladder of a stored tap, in the order run: a step in, then s - 2h to s + 2h.

    Every step moves h taps, the inner half span of the tap's pair, so that each counted tap follows
    the same step and what is left of its settling cancels in the chords. The ladder climbs where
    s - 3h lies on the string and comes down from s + 3h where it does not.
    """
    half, _ = calibration.slope_pair(tap)
    rungs = [tap + offset * half for offset in (-3, -2, -1, 0, 1, 2)]
    if rungs[0] >= 0:
        return rungs
    rungs = [tap - offset * half for offset in (-3, -2, -1, 0, 1, 2)]
    if rungs[0] > calibration.LAST_TAP:
        raise BenchError(f"no slope ladder fits around tap {tap}")
    return rungs


class Ring:
    """Settled ring frequencies at the taps that calibration asks for, a few staircase decks a pass."""

    def __init__(self, corner, folder, workers=WORKERS):
        self.corner = corner
        self.folder = Path(folder)
        self.workers = workers
        self.frequencies = {}
        self.ladders = {}
        self.passes = 0

    def _run(self, groups, name):
        """The groups' steps over at most workers decks side by side, and each group's frequencies."""
        parts = chunks(groups, min(self.workers, len(groups)))
        self.passes += 1
        steps = [[step for group in part for step in group] for part in parts]
        stems = [f"{name}{self.passes:02d}_{index}" for index in range(len(parts))]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            rows = list(pool.map(_measure_steps, [self.corner] * len(parts), [self.folder] * len(parts), steps,
                                 stems))
        found = []
        for part, row in zip(parts, rows):
            start = 0
            for group in part:
                found.append(row[start:start + len(group)])
                start += len(group)
        return found

    def measure(self, pairs):
        wanted = sorted(set(pairs) - set(self.frequencies))
        if not wanted:
            return
        parts = chunks(wanted, min(self.workers, len(wanted)))
        for part, row in zip(parts, self._run(parts, "ring")):
            self.frequencies.update(zip(part, row))

    def measure_ladders(self, centres):
        """The slope ladder of each (band, stored tap), kept apart from the other runs' frequencies."""
        wanted = sorted(set(centres) - set(self.ladders))
        if not wanted:
            return
        groups = [[(band, item) for item in ladder_taps(tap)] for band, tap in wanted]
        for (band, tap), group, row in zip(wanted, groups, self._run(groups, "slope")):
            self.ladders[(band, tap)] = {item: value for (_, item), value in zip(group[1:], row[1:])}
            for (_, item), value in zip(group[1:], row[1:]):
                self.frequencies.setdefault((band, item), value)

    def local(self, centres):
        """Frequencies one tap either side of each (band, tap) centre and at it, in runs of their own.

        Each centre is run up from two taps below and down from two taps above, in one-tap steps,
        and the two readings of each point are averaged. What is left of a step's settling, and the
        ring's slow drift after its start, then cancel between the two directions.
        """
        centres = sorted(set(centres))
        groups = []
        for band, tap in centres:
            groups += [[(band, tap + offset) for offset in (-2, -1, 0, 1)],
                       [(band, tap - offset) for offset in (-2, -1, 0, 1)]]
        rows = self._run(groups, "local")
        return {centre: list((np.array(rows[2 * index][1:]) + np.array(rows[2 * index + 1][1:][::-1])) / 2)
                for index, centre in enumerate(centres)}

    def windows(self, band, windows):
        """Frequencies at every tap of each window, {tap: Hz}, from one deck of one-tap steps upwards.

        Each window is entered from the tap below it, and that step's reading is dropped, so that
        every kept tap follows the same one-tap step.
        """
        steps, kept = [], []
        for window in windows:
            taps = list(window)
            if not taps or taps != list(range(taps[0], taps[-1] + 1)) or taps[0] < 1 or taps[-1] > calibration.LAST_TAP:
                raise BenchError(f"tap window {taps} is not a run of taps above tap 0")
            steps.append((band, taps[0] - 1))
            for tap in taps:
                kept.append(len(steps))
                steps.append((band, tap))
        row = self._run([steps], "ends")[0]
        return {steps[index][1]: row[index] for index in kept}

    def counter(self, ratio):
        def counted(band, tap, cycles):
            if cycles != calibration.SEARCH_CYCLES:
                # slope counts come from the stored tap's ladder
                point = stored_point(self, ratio)
                rungs = self.ladders.get(point) if point and point[0] == band else None
                if rungs is None or tap not in rungs:
                    raise Missing(band, tap, ladder=point)
                return count(rungs[tap], cycles, ratio)
            if (band, tap) not in self.frequencies:
                raise Missing(band, tap)
            return count(self.frequencies[(band, tap)], cycles, ratio)
        return counted


def companions(ring, ratio, band, tap):
    """The missing tap with the other taps of its group, so that one pass measures them all."""
    chord = calibration.CHORD_TAPS
    if tap in chord:
        return {(band, item) for item in chord}
    return {(band, tap)}


def stored_point(ring, ratio):
    """Band and stored tap of a ratio once its search and chord taps are measured, else None."""
    counted = ring.counter(ratio)
    try:
        band = calibration.search_band(counted)
        chords = [counted(band, tap, calibration.SEARCH_CYCLES) for tap in calibration.CHORD_TAPS]
        return band, calibration.stored_tap(*chords)
    except (Missing, calibration.CalibrationError):
        return None


def calibrate_all(ring, ratios=RATIOS, k=calibration.K, on_stored=None):
    """Calibration at every ratio on counts of the measured ring. A failure is kept as its error.

    on_stored, when given, is called once with the (band, stored tap) of every ratio as soon as they
    are all known, so that runs at the stored taps can go beside the slope taps' pass.
    """
    ring.measure([(band, calibration.MIDDLE_TAP) for band in range(calibration.BANDS)])
    results, pending = {}, list(ratios)
    while pending:
        if on_stored is not None:
            points = {ratio: stored_point(ring, ratio) for ratio in ratios}
            if all(points.values()):
                on_stored(points)
                on_stored = None
        wanted, ladders = set(), set()
        for ratio in list(pending):
            try:
                results[ratio] = calibration.calibrate(ring.counter(ratio), k=k)
            except Missing as missing:
                if missing.ladder:
                    ladders.add(missing.ladder)
                else:
                    wanted |= companions(ring, ratio, *missing.pair)
                continue
            except calibration.CalibrationError as error:
                results[ratio] = error
            pending.remove(ratio)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(ring.measure, wanted), pool.submit(ring.measure_ladders, ladders)]
            for job in jobs:
                job.result()
    return results


# ----------------------------------------------------------------------------
# Pump current
# ----------------------------------------------------------------------------

def pump_currents(corner, folder, codes, levels, on_time_s, extra_levels=()):
    """Nominal I0 (A) at each code over the lock levels, and its perturbation sigma (%) at each code.

    The perturbation runs at the lowest and highest code, at the middle level, and is interpolated
    between them by code. extra_levels only widen the grid of the nominal currents.
    """
    codes = sorted(set(codes))
    # a grid of whole 20 mV steps, which the sweep reaches exactly
    reach = list(levels) + list(extra_levels)
    low, high = math.floor(min(reach) / 0.02), math.ceil(max(reach) / 0.02)
    nominal = [0.02 * index for index in range(low, max(high, low + 1) + 1)]
    _, currents = pump.operating_points(corner, Path(folder) / "i0", "i0", [{}], codes, nominal, on_time_s)
    found = pump.cell_devices(pump.netlist_text())
    ends = sorted({codes[0], codes[-1]})
    _, perturbed = pump.batched(corner, Path(folder) / "i0_sigma", "i0_sigma", pump.perturbation_offsets(found),
                                ends, [float(np.median(levels))], on_time_s)
    sigma = pump.current_sigma_pct(perturbed)[:, 0]
    table = {code: (np.asarray(nominal), np.abs(currents[0, index])) for index, code in enumerate(codes)}
    return table, {code: float(np.interp(code, ends, sigma)) for code in codes}


def current_at(table, code, vctrl):
    levels, currents = table[code]
    return float(np.interp(vctrl, levels, currents)) if levels.size > 1 else float(currents[0])


def pump_gain(transfer, table, code, vctrl):
    """Pump gain (A) and width curve at a code and vctrl, from a transfer measured at one code.

    The measured gain is taken as a share of the DC current at its code and run's vctrl, and the
    same share of the DC current at the code and vctrl asked for is the gain there. The width
    curve is the measured one.
    """
    for wanted in (transfer["code"], code):
        if wanted not in table:
            raise BenchError(f"no DC pump current at code {wanted}")
    share = transfer["gain"] / current_at(table, transfer["code"], transfer["vctrl"])
    if not 0 < share <= 1.5:
        raise BenchError(f"the pump transfer carries {100 * share:.1f}% of the DC current")
    return share * current_at(table, code, vctrl), transfer["curve"]


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def loop_figures(cases, sigmas=SIGMAS):
    """Least and greatest crossover and least phase margin over the cases, each at I0 and +-sigmas."""
    if not cases:
        raise BenchError("no calibrated case to judge")
    crossovers, margins = [], []
    for parameters, sigma_pct in cases:
        for factor in (1 - sigmas * sigma_pct / 100, 1.0, 1 + sigmas * sigma_pct / 100):
            crossover, margin = loop.crossover_and_margin(parameters.replace(i0=parameters.i0 * factor))
            crossovers.append(crossover)
            margins.append(margin)
    return min(crossovers), max(crossovers), min(margins)


def design_k(cases, target_hz=DESIGN_CROSSOVER):
    """K that puts the geometric centre of the crossovers at the target, codes unrounded.

    Each case is (parameters at its code, code, counted difference over the full slope span); the pump
    gain is taken proportional to the code around the code measured.
    """
    def centre(k):
        found = []
        for parameters, code, difference in cases:
            scale = (k / difference) / code
            found.append(loop.crossover_and_margin(parameters.replace(i0=parameters.i0 * scale))[0])
        return math.sqrt(min(found) * max(found))

    low, high = 100.0, 1e6
    return brentq(lambda k: math.log(centre(k) / target_hz), low, high, xtol=1e-3)


# ----------------------------------------------------------------------------
# Wake from standby
# ----------------------------------------------------------------------------

def detector_pairs(feedback_s, period, regular_s):
    """Pulses of a three-state PFD enabled at a reference edge (time 0) that it does not see.

    Returned as (closing reference cycle, signed width) pairs, positive for UP, up to the first pair
    whose feedback edge is regular_s or later.
    """
    events = sorted([(edge, 1) for edge in feedback_s] +
                    [(index * period, 0) for index in range(1, math.ceil(feedback_s[-1] / period) + 2)])
    pairs, state, start = [], None, 0.0
    for time, is_feedback in events:
        if not is_feedback:
            if state == "dn":
                pairs.append((round(time / period), start - time))
                state = None
                if start >= regular_s:
                    return pairs
            elif state is None:
                state, start = "up", time
        elif state == "up":
            pairs.append((round(start / period), time - start))
            state = None
            if time >= regular_s:
                return pairs
        elif state is None:
            state, start = "dn", time
    raise BenchError("the detector never pairs a regular edge of the divider")


def wake_errors(parameters, feedback_s, vctrl_offset_v, cycles=RELOCK_CYCLES):
    """Phase errors from the divider's first regular edge on, and the reference cycle of that edge.

    The divider is released, and the PFD and pump enabled, on a reference edge at time 0. feedback_s
    holds the divider's first rising edges after release with the ring at the target. The first edge
    that a whole divider period follows is the regular one. Edges before it, the divider's start-up
    pulses, reach the PFD too and dump their charge.
    """
    period = parameters.period
    feedback_s = np.asarray(feedback_s, dtype=float)
    if feedback_s.size < 2 or np.any(np.diff(feedback_s) <= 0) or feedback_s[0] <= 0:
        raise BenchError("the divider's first edges after release must be positive and rising")
    regular = [index for index in range(feedback_s.size - 1)
               if abs(feedback_s[index + 1] - feedback_s[index] - period) < 0.1 * period]
    if not regular:
        raise BenchError("the divider gives no whole period after release")
    pairs = detector_pairs(feedback_s, period, feedback_s[regular[0]])
    reach = period - parameters.delay_s - parameters.on_time_s
    if any(abs(width) >= reach for _, width in pairs):
        raise BenchError("a detector pulse after release fills the reference cycle, so the detector slips")

    # Each reference cycle from the release moves the feedback edges by the ring's offset. A start-up
    # pulse is applied in the cycle that its reference edge closes.
    offsets, advance, cycle = (vctrl_offset_v, vctrl_offset_v), 0.0, 0
    for index, (closing, width) in enumerate(pairs):
        last = index == len(pairs) - 1
        while cycle < (closing if last else closing - 1):
            idle = loop.PhaseLoop(parameters, 0.0, *offsets)
            advance -= idle.step()
            offsets, cycle = (idle.vctrl_offset_v, idle.cz_offset_v), cycle + 1
        if last:
            return loop.PhaseLoop(parameters, width - advance, *offsets).run(cycles), closing
        pulse = loop.PhaseLoop(parameters, width, *offsets)
        advance += width - pulse.step()
        offsets, cycle = (pulse.vctrl_offset_v, pulse.cz_offset_v), closing


# ----------------------------------------------------------------------------
# Drift after calibration
# ----------------------------------------------------------------------------

DRIFT_TEMPERATURES = (-40.0, 125.0)
DRIFT_SUPPLIES     = (0.665, 0.735)
LOCK_TAPS          = (calibration.STORE_LOW, calibration.STORE_HIGH)
TRACKING_TAPS      = (calibration.STORE_LOW, calibration.MIDDLE_TAP, calibration.STORE_HIGH)

# The drift runs reach every voltage that the model reads over the square: the replica's chords of
# stored taps 8 to 24 at s - 4 and s + 4, from tap 4 at 0.665 V to tap 28 at 0.735 V, with one tap
# more at each end for the slope there and for the replica's offset. Runs at the corner's own taps
# 4 to 28 left tap 4 at 0.665 V below the first and tap 28 at 0.735 V above the last, and the
# extrapolated tables put the replica's chord off by up to 4.3% at tap 8 and 7.7% at tap 24 (tt,
# against schematic staircases one tap apart). The pushing and the DAC's answer bend with vctrl, so
# the runs over the span widened by the offset keep about the former 4-tap spacing (53 mV). On this
# bench's earlier runs at tt (schematic, taps 0, 4, 8, 16, 24, 28 and 31, codes 64 and 511 at the four corners of
# the square) a PCHIP with tap 4 left out read the answer up to 0.12% of f off there, 3% of the
# chord of taps 4 to 12, and moved the answer's part of KVCO by up to 31% of KVCO.
# Three sigma of the replica's control offset against the ring's, the worst of stored taps 8, 16
# and 24 by perturbation in `make replica-mismatch` at tt (29.1 mV at tap 24, schematic, 26.1 to
# 28.9 mV by a 16-seed Monte Carlo, run on tree 8fde92a). The single-fin control device of the
# replica's pmos gate replica gives most of it. The runs reach that far beyond the replica's chord
# at each end.
REPLICA_OFFSET_V   = 29.1e-3
DRIFT_REACH        = (calibration.STORE_LOW - tracker.REPLICA_HALF - 1,
                      calibration.STORE_HIGH + tracker.REPLICA_HALF + 1)
DRIFT_SPAN_V       = (plant.tap_voltage(DRIFT_REACH[0], DRIFT_SUPPLIES[0]) - REPLICA_OFFSET_V,
                      plant.tap_voltage(DRIFT_REACH[1], DRIFT_SUPPLIES[1]) + REPLICA_OFFSET_V)
# The run count follows the span at the spacing of about 53 mV, so that a smaller replica offset
# drops a run and keeps the spacing.
DRIFT_SPACING_V    = 53e-3
DRIFT_RUNS         = round((DRIFT_SPAN_V[1] - DRIFT_SPAN_V[0]) / DRIFT_SPACING_V) + 1
DRIFT_VOLTAGES     = tuple(float(value) for value in np.linspace(*DRIFT_SPAN_V, DRIFT_RUNS))

# Pushing is a ratio of runs with equal steps, so most of a step's settling cancels in it. In this
# bench at tt (schematic), a 1 ns window in place of 2 ns moved the supply pushing by -0.03% and
# the temperature pushing by -0.5%.
PUSH_WINDOW_NS     = 1.0

# The DAC's answer is run at code 64 (ib_vco x 2/3), just beyond what the ramps into the fast end
# need, and at code 768 (x 2.5), and the model takes it as a parabola in log ib_vco through the
# nominal code. Against the stored tracking table (tap 16, schematic) the parabola stays within
# 0.95% of f from code 64 to 768 and 1.6% up to the top at every locked corner. Through the top
# code it was 0.95 to 1.43% off over the whole range. The square's slow end held tap 16 at code
# 467 (oscillator bench at ss). Below the nominal code the ring slows to 5.2 GHz at
# tap 4 (code 64 at 0.665 V and -40 C, tt), where 1 ns holds five edges at most, so those runs
# take a 1.5 ns window.
DRIFT_CODES        = (64, 768)
SLOW_WINDOW_NS     = 1.5



def drift_conditions(corner):
    """The corner's process at every pairing of the temperature and supply extremes."""
    return [ngspice.Corner(f"{corner.name}_drift_{temp:g}C_{vdd:g}V", corner.process, vdd, temp, corner.r_scale,
                           corner.c_scale, corner.wire_scale) for temp in DRIFT_TEMPERATURES for vdd in DRIFT_SUPPLIES]


def pushing(corner, folder, band, workers=WORKERS, window_ns=PUSH_WINDOW_NS, step_ps=RING_STEP_PS, replica=False):
    """Frequency ratio of each drift condition to the corner at DRIFT_VOLTAGES.

    Also returns the corner's own frequencies at those taps. With replica the decks at the drift
    conditions carry the replica, and its ratios to their geometric mean and that mean follow.
    """
    voltages = list(DRIFT_VOLTAGES)
    conditions = [corner] + drift_conditions(corner)
    steps = [(band, voltage) for voltage in voltages]

    # The replica is counted only at the square's corners, where its model gives its runs back
    # whatever curve it is referred to, so the corner's own deck runs without it (20 s of CPU
    # against 41 s with it for one deck at tt, schematic, 3 ps step).
    def run(condition, stem):
        carried = replica and condition is not corner
        found = blocks.staircase_frequencies(condition, Path(folder) / "drift", steps, stem, window_ns=window_ns,
                                             step_ps=step_ps, **({"replica": True} if carried else {}))
        return found if carried else (found, None)

    stems = [f"drift{index}" for index in range(len(conditions))]
    if workers == 1:
        rows = list(map(run, conditions, stems))
    else:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(run, conditions, stems))
    nominal = np.array(rows[0][0])
    pushes = {condition: np.array(ring) / nominal for condition, (ring, _) in zip(conditions[1:], rows[1:])}
    if not replica:
        return np.array(voltages), pushes, nominal
    copies = np.array([copy for _, copy in rows[1:]], dtype=float)
    mean = np.exp(np.mean(np.log(copies), axis=0))
    replica_pushes = {condition: copy / mean for condition, copy in zip(conditions[1:], copies)}
    return np.array(voltages), pushes, nominal, replica_pushes, mean


def pushing_at(voltages, pushes, voltage):
    """Each condition's pushing ratio at voltage, from a PCHIP of its log through the runs."""
    voltages = np.asarray(voltages, dtype=float)
    if not voltages[0] <= voltage <= voltages[-1]:
        raise BenchError(f"{voltage:.4f} V lies outside the pushing runs, {voltages[0]:.4f} to {voltages[-1]:.4f} V")
    return {condition: float(np.exp(PchipInterpolator(voltages, np.log(ratio))(voltage)))
            for condition, ratio in pushes.items()}


def response_runs(corner, codes=DRIFT_CODES):
    """(condition, code) of every staircase with the tracking DAC off its nominal code."""
    return [(condition, code) for condition in drift_conditions(corner) for code in codes]


def tracking_response(corner, folder, band, condition, code, step_ps=RING_STEP_PS, replica=False):
    """The ring's frequencies at DRIFT_VOLTAGES at a drift condition with the tracking DAC at code, and
    with replica the replica's beside them.

    The staircase runs on the pushing runs' voltages, so that its ratio to the pushing run of the
    same condition is the ring's answer to the code alone.
    """
    steps = [(band, voltage) for voltage in DRIFT_VOLTAGES]
    window_ns = PUSH_WINDOW_NS if code > ngspice.TRACK_NOMINAL else SLOW_WINDOW_NS
    stem = f"trk_{condition.temp:g}C_{condition.vdd:g}V_{code}".replace(".", "p").replace("-", "m")
    folder = Path(folder) / "drift"
    if not replica:
        return np.array(blocks.staircase_frequencies(condition, folder, steps, stem, window_ns, step_ps, code))
    ring, copy = blocks.staircase_frequencies(condition, folder, steps, stem, window_ns, step_ps, code, replica=True)
    return np.array(ring), np.array(copy)


def tracking_responses(corner, folder, band, workers=WORKERS, replica=False):
    """tracking_response at every run of response_runs, workers at a time."""
    runs = response_runs(corner)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda run: tracking_response(corner, folder, band, *run, replica=replica), runs))
    return dict(zip(runs, rows))


def replica_responses(responses, pushes, nominal, replica_pushes, replica_nominal):
    """The replica's runs at the DAC's codes, each the ring's answer to the code on the replica's pushing run.

    The replica shares the ring's bias and the DAC's current, and its answer to the codes followed
    the ring's to within 0.12% of f (0.5% of the answer) at both codes, every condition and every
    drift voltage (model bench at tt, schematic, both carried in the same decks), so the code runs
    go without the replica.
    """
    found = {}
    for (condition, code), row in responses.items():
        if condition not in pushes or condition not in replica_pushes:
            raise BenchError(f"no pushing run at {condition.name} for the run at code {code}")
        ring = np.asarray(pushes[condition], dtype=float) * np.asarray(nominal, dtype=float)
        copy = np.asarray(replica_pushes[condition], dtype=float) * np.asarray(replica_nominal, dtype=float)
        row = np.asarray(row, dtype=float)
        if not row.shape == ring.shape == copy.shape:
            raise BenchError(f"the run at code {code} at {condition.name} needs one frequency at each pushing voltage")
        found[(condition, code)] = row / ring * copy
    return found


def end_windows(corner, taps=LOCK_TAPS, supplies=DRIFT_SUPPLIES):
    """Runs of the corner's taps that hold each of taps at every supply of the square, with one tap
    more on either side, since a PCHIP's slope between two points also rests on their neighbours."""
    step = plant.tap_voltage(1, corner.vdd) - plant.tap_voltage(0, corner.vdd)
    found = []
    for tap in taps:
        positions = [round((plant.tap_voltage(tap, vdd) - plant.tap_voltage(0, corner.vdd)) / step, 6)
                     for vdd in supplies]
        found.append(range(max(1, math.floor(min(positions)) - 1),
                           min(calibration.LAST_TAP, math.ceil(max(positions)) + 1) + 1))
    return found


def band_curve(corner, ring, band, push_voltages, nominal, windows=None):
    """Voltages and frequencies of the band's curve at the corner, from every run of it there.

    The windows' one-tap runs replace the others at their taps, because the calibration's readings
    follow steps of 4 to 16 taps and settle differently. A pushing run at the corner joins only at
    least one tap from every ring run, because two decks' readings a fraction of a tap apart would
    put a false slope between them.
    """
    found = {tap: value for (item, tap), value in ring.frequencies.items() if item == band}
    found.update(windows or {})
    points = {plant.tap_voltage(tap, corner.vdd): float(value) for tap, value in found.items()}
    step = plant.tap_voltage(1, corner.vdd) - plant.tap_voltage(0, corner.vdd)
    taken = list(points)
    for voltage, value in zip(push_voltages, nominal):
        if all(abs(voltage - item) > step * (1 - 1e-6) for item in taken):
            points[float(voltage)] = float(value)
    voltages = sorted(points)
    return voltages, [points[voltage] for voltage in voltages]


def square_ring(corner, ring, band, push_voltages, pushes, nominal, responses, windows=None):
    """The model's ring over the drift square from the measured runs.

    The band's curve is band_curve's, and each condition's answer to the DAC comes from its runs at
    the codes over its pushing run.
    """
    voltages, frequencies = band_curve(corner, ring, band, push_voltages, nominal, windows)
    return _square(middle_frequencies(ring), band, voltages, frequencies, push_voltages, pushes, nominal, responses)


def replica_ring(ring, band, push_voltages, pushes, nominal, responses):
    """The replica over the drift square from its runs beside the ring's, on the curve that its
    pushing refers to. Other bands are the replica's shifted as the ring's bands are."""
    return _square(middle_frequencies(ring), band, push_voltages, nominal, push_voltages, pushes, nominal, responses)


def middle_frequencies(ring):
    return {item: value for (item, tap), value in ring.frequencies.items() if tap == calibration.MIDDLE_TAP}


def _square(middles, band, voltages, frequencies, push_voltages, pushes, nominal, responses):
    square = {}
    for condition, push in pushes.items():
        row = np.asarray(push) * np.asarray(nominal)
        codes = {}
        for (item, code), found in responses.items():
            if item == condition:
                found = np.asarray(found, dtype=float)
                if found.shape != row.shape:
                    raise BenchError(f"the run at code {code} at {condition.name} needs one frequency at each "
                                     "pushing voltage")
                codes[code] = found / row
        square[(condition.vdd, condition.temp)] = {"push": push, "codes": codes}
    try:
        return tracked_drift.SquareRing(voltages, frequencies, middles, band, push_voltages, square)
    except tracked_drift.DriftError as error:
        raise BenchError(f"drift tables: {error}") from error


def tracked_cases(model_ring, corner, ratios=RATIOS, lock_taps=LOCK_TAPS, k=calibration.K):
    """Cases of drift_hold at every corner of the square, and those whose calibration fails there."""
    conditions = [(item.vdd, item.temp) for item in drift_conditions(corner)]
    cases, failed = [], []
    for start in conditions:
        end = next(item for item in conditions if item[0] != start[0] and item[1] != start[1])
        for ratio in ratios:
            try:
                cases.append(tracked_drift.ratio_case(model_ring, start, end, ratio, k))
            except calibration.CalibrationError as error:
                failed.append((f"N = {ratio}", start, end, f"calibration failed, {error}"))
        for tap in lock_taps:
            try:
                cases.append(tracked_drift.tap_case(model_ring, start, end, tap, max(ratios), k))
            except calibration.CalibrationError as error:
                failed.append((f"tap {tap}", start, end, f"the code rule fails at the tap, {error}"))
    return cases, failed


def _where(point):
    return f"{point[0]:g} V {point[1]:g} C"


def loop_text(case):
    """Code, crossover and margin of a case's end-point loops, one a replica offset."""
    parts = []
    for item in case.figures.get("loops", []):
        clamped = " clamped" if item["clamped"] else ""
        found = f"{item['offset_mv']:+.1f} mV: code {case.code} -> {item['code']}{clamped}"
        if item["crossover_mhz"] is not None:
            found += f", crossover {item['crossover_mhz']:.2f} MHz, margin {item['margin_deg']:.1f} deg"
        parts.append(found)
    return "; ".join(parts)


def print_tracked(cases, failed):
    """A line for every failing case of drift_hold, and for every passing one with a clamped code,
    and one for the range of the passing end points."""
    for name, start, end, reason in failed:
        print(f"# drift tracked: {name} calibrated at {_where(start)}, ramp to {_where(end)}: {reason}")
    for case in cases:
        figures = case.figures
        clamped = any(item["clamped"] for item in figures.get("loops", []))
        if not (case.reasons or clamped):
            continue
        outcome = "; ".join(case.reasons) if case.reasons else "passes with a clamped code"
        kvco = f", KVCO x{figures['kvco_ratio']:.2f}" if "kvco_ratio" in figures else ""
        loops = f" ({loop_text(case)})" if figures.get("loops") else ""
        rounds = f", re-trim rounds {figures.get('rounds_end', '-')}/{figures.get('rounds_back', '-')}"
        print(f"# drift tracked: {case.name} band {case.band} tap {case.tap} calibrated at {_where(case.start)}, "
              f"ramp to {_where(case.end)}: {outcome}; worst vctrl {figures['worst_mv']:+.1f} mV from tap s, "
              f"trk {figures['trk_end']:.1f} at the end{kvco}{loops}{rounds}")
    found = tracked_drift.passing_range(cases)
    if found is None:
        print("# drift tracked: no case passes")
    else:
        offsets = [case.figures["worst_mv"] for case in cases if not case.reasons]
        print(f"# drift tracked: {len(cases) - tracked_drift.failures(cases)} of {len(cases) + len(failed)} cases pass, "
              f"end-point crossover {found[0]:.2f} to {found[1]:.2f} MHz, margin {found[2]:.1f} to {found[3]:.1f} deg "
              f"at both replica offsets, worst vctrl {min(offsets):+.1f} to {max(offsets):+.1f} mV from tap s")


def print_tracking(rows):
    """The replica's tracking error at each stored tap, its worst case, and the largest |error| (%)."""
    if not rows:
        raise BenchError("no replica tracking case was run")
    for tap in sorted({row["tap"] for row in rows}):
        errors = [row["error_pct"] for row in rows if row["tap"] == tap]
        print(f"# replica tracking at tap {tap}: {min(errors):+.2f} to {max(errors):+.2f}%")
    for row in rows:
        if not row["reached"]:
            print(f"# replica tracking: trk cannot restore tap {row['tap']} from {_where(row['start'])} to "
                  f"{_where(row['end'])}, taken at code {row['trk']:.0f}")
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    print(f"# replica tracking worst at tap {worst['tap']}, {_where(worst['start'])} to {_where(worst['end'])}, "
          f"{worst['offset_mv']:+.1f} mV on tap r: chords {worst['chord_cal']} and {worst['chord_end']}, "
          f"KVCO x{worst['kvco_ratio']:.3f}, trk {worst['trk']:.1f}, {worst['error_pct']:+.2f}%")
    return abs(worst["error_pct"])


def pushing_per_step(pushes, supplies=DRIFT_SUPPLIES, temperatures=DRIFT_TEMPERATURES):
    """Supply pushing in % for a 5% step at each drift voltage, as a geometric share of the whole
    supply move and the mean over both temperatures."""
    by_condition = {(item.temp, item.vdd): np.asarray(ratio, dtype=float) for item, ratio in pushes.items()}
    steps = math.log(supplies[1] / supplies[0]) / math.log(1.05)
    found = []
    for temp in temperatures:
        try:
            high, low = by_condition[(temp, supplies[1])], by_condition[(temp, supplies[0])]
        except KeyError as error:
            raise BenchError(f"no pushing measured at {error.args[0]}") from error
        if high.shape != low.shape or not (np.all(high > 0) and np.all(low > 0)):
            raise BenchError("pushing ratios must be positive, one at each voltage")
        found.append(100 * ((high / low) ** (1 / steps) - 1))
    return np.mean(found, axis=0)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime


def calibrated(results):
    good = {ratio: result for ratio, result in results.items() if not isinstance(result, Exception)}
    for ratio, result in sorted(results.items()):
        if isinstance(result, Exception):
            print(f"# N = {ratio}: calibration failed, {result}")
    return good


def chord_forms(ring, result, ratio, cycles=calibration.RULE_CYCLES):
    """Counted slope per tap of the inner and the outer chord of the stored tap's pair alone."""
    band, tap = result["band"], result["tap"]
    half, _ = calibration.slope_pair(tap)
    rungs = ring.ladders[(band, tap)]
    found = {}
    for name, span in (("inner", half), ("outer", 2 * half)):
        counts = [count(rungs[item], cycles, ratio) for item in (tap - span, tap + span)]
        found[name] = (counts[1] - counts[0]) / (2 * span)
    return found


def lock_cases(corner, ring, good, around=None):
    """Lock vctrl, KVCO there and the slope error of the counted chord, for every calibrated ratio.

    around holds runs one tap either side of stored taps made ahead of time; centres it lacks are run here.
    """
    step_v = plant.tap_voltage(1, corner.vdd) - plant.tap_voltage(0, corner.vdd)
    around = dict(around or {})
    lacking = [(result["band"], result["tap"]) for result in good.values()
               if (result["band"], result["tap"]) not in around]
    if lacking:
        around.update(ring.local(lacking))
    found = {}
    for ratio, result in sorted(good.items()):
        band, tap = result["band"], result["tap"]
        taps = (tap - 1, tap, tap + 1)
        frequencies = around[(band, tap)]
        voltages = [plant.tap_voltage(item, corner.vdd) for item in taps]
        vlock, kvco = lock_point(voltages, frequencies, ratio * plant.REFERENCE_HZ)
        local = local_slope(frequencies, step_v)
        error = slope_error_pct(counted_slope(result), local, step_v, ratio)
        forms = {name: slope_error_pct(value, local, step_v, ratio)
                 for name, value in chord_forms(ring, result, ratio).items()}
        found[ratio] = {"vlock": vlock, "kvco": kvco, "local": local, "slope_error_pct": error, "forms": forms}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of moiety-clock")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--design-k", action="store_true", help="also print the K that centres the crossovers")
    parser.add_argument("--k", type=int, default=calibration.K, help="K of the code rule (default: the RTL's)")
    parser.add_argument("--write-trim-codes", action="store_true",
                        help=f"calibrate at {', '.join(CORNERS)} and write {TRIM_CODES.name}")
    arguments = parser.parse_args(argv)
    workers = max(1, min(arguments.jobs, WORKERS))
    if arguments.write_trim_codes:
        return write_trim_codes(arguments.folder, workers, arguments.k)

    corner = ngspice.current_corner(arguments.corner)
    folder = Path(arguments.folder or ngspice.run_folder(f"model_{corner.name}"))
    start = cpu_seconds()
    ngspice.limit_runs(RUNS, lower_side_runs=True)
    pool = ThreadPoolExecutor(max_workers=8)
    try:
        return measure_and_judge(arguments, corner, folder, workers, pool, start)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def measure_and_judge(arguments, corner, folder, workers, pool, start):
    """Block runs at the corner, each started as soon as what it needs is known, then the loop figures."""
    ngspice.announce("PFD timing", 15)
    timing_job = pool.submit(blocks.pfd_timing, corner, folder)

    # ring, calibration and lock points
    # The runs one tap either side of the stored taps start as soon as every stored tap is known,
    # beside the slope taps' pass.
    ngspice.announce("ring calibration and the runs around the stored taps", 450)
    ring = Ring(corner, folder / "ring", workers)
    early = []

    def around_stored(points):
        early.append(pool.submit(ring.local, list(points.values())))

    good = calibrated(calibrate_all(ring, k=arguments.k, on_stored=around_stored))
    if not good:
        raise BenchError("calibration failed at every ratio")
    print(f"# cpu after calibration: {cpu_seconds() - start:.1f} s")

    # runs at the calibrated codes and the top ratio's band, beside the lock points
    top = max(good)
    band = good[top]["band"]
    codes = sorted({result["code"] for result in good.values()})
    # The share of the DC current that a train of pulses carries moves little with the code (95.0% at
    # code 23 and 95.5% at code 28 at tt, schematic), so the transfer is run at the middle code alone.
    ngspice.announce("restart, pump transfer at the middle code and ring pushing", 395)
    restart_job = pool.submit(blocks.restart, corner, folder, band, plant.tap_voltage(good[top]["tap"], corner.vdd),
                              top)
    middle_code = codes[len(codes) // 2]
    transfer_job = pool.submit(blocks.pump_transfer, corner, folder / f"code{middle_code}", middle_code, 7,
                               cycles=TRANSFER_CYCLES)
    pushing_job = pool.submit(pushing, corner, folder, band, workers, replica=True)
    windows_job = pool.submit(ring.windows, band, end_windows(corner))
    ngspice.announce("tracking DAC codes over the drift square", 190)
    responses_job = pool.submit(tracking_responses, corner, folder, band, workers)
    points = lock_cases(corner, ring, good, early[0].result() if early else None)
    ngspice.announce("jitter sources", 120)
    sources_job = pool.submit(jitter_sources, corner, folder, good[top], points[top])

    # other blocks
    values = blocks.loop_filter(corner, folder)
    timing = timing_job.result()
    transfer = transfer_job.result()
    ngspice.announce("pump currents", 10)
    currents, sigmas = pump_currents(corner, folder, codes, [point["vlock"] for point in points.values()],
                                     timing["on_time_s"], [transfer["vctrl"]])
    woken = restart_job.result()
    direct = current_at(currents, transfer["code"], transfer["vctrl"])
    print(f"# pump transfer at code {transfer['code']}: {transfer['gain'] * 1e6:.2f} uA a second of error within "
          f"+-{loop.SMALL_SIGNAL_S * 1e12:g} ps, {100 * transfer['gain'] / direct:.1f}% of DC I0 "
          f"{direct * 1e6:.2f} uA at vctrl {transfer['vctrl']:.4f} V")

    # loop at every ratio, the pump gain as measured on the PFD and pump
    delay = timing["delay_s"] + woken["divider_delay_s"]
    parameters = {}
    for ratio, result in sorted(good.items()):
        point = points[ratio]
        gain, curve = pump_gain(transfer, currents, result["code"], point["vlock"])
        parameters[ratio] = loop.LoopParameters(
            i0=gain, kvco=point["kvco"], rz=values["rz"], cz=values["cz"], cp=values["cp"], ratio=ratio,
            delay_s=delay, on_time_s=timing["on_time_s"], width_curve=curve)
    low, high, margin = loop_figures([(parameters[ratio], sigmas[good[ratio]["code"]]) for ratio in parameters])
    for ratio, result in sorted(good.items()):
        crossover, phase = loop.crossover_and_margin(parameters[ratio])
        print(f"# N = {ratio}  band {result['band']:2d}  tap {result['tap']:2d}  code {result['code']:3d}  "
              f"vlock {points[ratio]['vlock']:.4f} V  kvco {points[ratio]['kvco'] / 1e9:.3f} GHz/V  "
              f"gain {parameters[ratio].i0 * 1e6:.2f} uA of DC I0 "
              f"{current_at(currents, result['code'], points[ratio]['vlock']) * 1e6:.2f} uA "
              f"({sigmas[result['code']]:.2f}% sigma)  "
              f"slope error {points[ratio]['slope_error_pct']:+.2f}%  crossover {crossover / 1e6:.2f} MHz  "
              f"margin {phase:.1f} deg")

    # relock from standby
    offsets = wake_offsets(corner, good, points)
    print(f"# wake offsets from the stored tap, one count either way: "
          + ", ".join(f"N = {ratio} {low * 1e3:+.1f}/{high * 1e3:+.1f} mV" for ratio, (low, high) in
                      sorted(offsets.items())))
    relock = relock_ns(corner, parameters, woken, offsets)

    # pushing of the ring on transistors
    push_voltages, pushes, nominal, replica_pushes, replica_nominal = pushing_job.result()
    per_step = pushing_per_step(pushes)
    print(f"# drift pushing for 5% of supply at {', '.join(f'{1e3 * value:.0f}' for value in push_voltages)} mV: "
          f"{', '.join(f'{value:+.2f}' for value in per_step)}%")
    middle = pushing_at(push_voltages, pushes, plant.tap_voltage(calibration.MIDDLE_TAP, corner.vdd))
    by_condition = {(item.temp, item.vdd): factor for item, factor in middle.items()}
    supply_push = np.mean([by_condition[(temp, DRIFT_SUPPLIES[1])] - by_condition[(temp, DRIFT_SUPPLIES[0])]
                           for temp in DRIFT_TEMPERATURES]) * 100 / 2
    temperature_push = np.mean([by_condition[(DRIFT_TEMPERATURES[1], vdd)] - by_condition[(DRIFT_TEMPERATURES[0], vdd)]
                                for vdd in DRIFT_SUPPLIES]) * 100

    # drift with the tracker and the replica, on the runs at the DAC's codes
    responses = responses_job.result()
    windows = windows_job.result()
    print(f"# drift band {band} at the corner: one-tap runs at taps "
          f"{', '.join(f'{min(window)} to {max(window)}' for window in end_windows(corner))}, "
          f"{len(band_curve(corner, ring, band, push_voltages, nominal, windows)[0])} points in all")
    model_ring = square_ring(corner, ring, band, push_voltages, pushes, nominal, responses, windows)
    model_replica = replica_ring(ring, band, push_voltages, replica_pushes, replica_nominal,
                                 replica_responses(responses, pushes, nominal, replica_pushes, replica_nominal))
    cases, failed = tracked_cases(model_ring, corner, k=arguments.k)
    unit_gain = pump_gain(transfer, currents, transfer["code"], transfer["vctrl"])[0] / transfer["code"]
    template = parameters[top].replace(i0=unit_gain * transfer["code"])
    try:
        tracked_drift.run_cases(model_ring, model_replica, cases, blocks.bias_tau_s(corner), template, unit_gain,
                                corner.vdd, REPLICA_OFFSET_V)
        tracking = tracked_drift.replica_tracking(model_ring, model_replica, band, TRACKING_TAPS, REPLICA_OFFSET_V)
    except (tracked_drift.DriftError, tracker.ReplicaError) as error:
        raise BenchError(f"drift with the tracker: {error}") from error
    print_tracked(cases, failed)
    tracking_pct = print_tracking(tracking)

    figures = {
        "bandwidth_min_mhz":    low / 1e6,
        "bandwidth_max_mhz":    high / 1e6,
        "phase_margin_min_deg": margin,
        "slope_error_pct":      max(abs(point["slope_error_pct"]) for point in points.values()),
        "trim_code_low":        min(codes),
        "trim_code_high":       max(codes),
        "trim_codes_outside":   codes_outside_stored(corner.name, codes),
        "calibration_failures": len(RATIOS) - len(good),
        "i0_sigma_max_pct":     max(sigmas.values()),
        "pump_gain_share_pct":  100 * transfer["gain"] / direct,
        "pfd_delay_ps":         timing["delay_s"] * 1e12,
        "on_time_ps":           timing["on_time_s"] * 1e12,
        "divider_delay_ps":     woken["divider_delay_s"] * 1e12,
        "ring_restart_ns":      woken["restart_s"] * 1e9,
        "drift_failures":       tracked_drift.failures(cases) + len(failed),
        "replica_tracking_pct": tracking_pct,
        "pushing_supply_pct":   supply_push,
        "pushing_temp_pct":     temperature_push,
    }
    # the chords alone, for comparison with the rule's combination
    for name in ("inner", "outer"):
        errors = [point["forms"][name] for point in points.values()]
        print(f"# slope error of the {name} chord alone: {min(errors):+.2f} to {max(errors):+.2f}%")
    if arguments.design_k:
        cases = [(parameters[ratio], good[ratio]["code"],
                  counted_slope(good[ratio]) * calibration.FULL_SPAN) for ratio in parameters]
        figures["k_design"] = design_k(cases)
    if relock is not None:
        figures["relock_ns"] = relock
    ngspice.print_figures(figures)

    # jitter last, so that the figures above stand when the noise model fails
    estimate = jitter_ps(sources_job.result(), parameters[top])
    per_unit, doubling = supply_noise(parameters[top], estimate)
    ngspice.print_figures({"jitter_ps": estimate, "supply_jitter_ps_per_uv": per_unit, "supply_doubling_uv": doubling,
                           "cpu_s": cpu_seconds() - start})
    return 0 if len(good) == len(RATIOS) else 1


def wake_offsets(corner, good, points, cycles=calibration.SEARCH_CYCLES):
    """vctrl at wake less the lock point for every ratio, with one count of the chord either way.

    Standby holds vctrl at the stored tap, and the chord's count resolves the ring's frequency to one
    count in cycles, so the wake starts from the stored tap's actual offset plus or minus that count.
    """
    found = {}
    for ratio, result in good.items():
        point = points[ratio]
        if not point["kvco"] > 0:
            raise BenchError(f"N = {ratio}: KVCO {point['kvco']!r} at the lock point is not positive")
        actual = plant.tap_voltage(result["tap"], corner.vdd) - point["vlock"]
        count_v = ratio * plant.REFERENCE_HZ / cycles / point["kvco"]
        found[ratio] = (actual - count_v, actual + count_v)
    return found


def relock_ns(corner, parameters, woken, offsets):
    """Worst wake over the ratios, from each ratio's wake offsets.

    The divider's edges after release are those of the top ratio on transistors, scaled to the
    target. Returns None when a case falls outside what the loop model can follow.
    """
    worst, detail = 0.0, None
    for ratio, p in sorted(parameters.items()):
        edges = woken["feedback_s"] * woken["ring_hz"] / (max(parameters) * p.f_ref)
        settled = loop.static_phase_error_s(p)
        for offset in offsets[ratio]:
            try:
                errors, cycle = wake_errors(p, edges, offset)
            except (BenchError, loop.LoopError) as error:
                print(f"# N = {ratio}: wake from {offset * 1e3:+.1f} mV not modelled, {error}")
                return None
            index = loop.settling_cycles(errors, settled, RELOCK_TOLERANCE)
            if index is None:
                print(f"# N = {ratio}: no relock within {RELOCK_CYCLES} cycles from {offset * 1e3:+.1f} mV")
                index = len(errors)
            time = (WAKE_CYCLES + cycle + index) * p.period
            if time > worst:
                worst, detail = time, (ratio, offset, cycle, errors[0], np.max(np.abs(errors)), index)
    ratio, offset, cycle, first, largest, index = detail
    print(f"# relock worst at N = {ratio}, vctrl {offset * 1e3:+.1f} mV off: divider edges after release at "
          f"{', '.join(f'{edge * 1e9:.2f}' for edge in woken['feedback_s'][:4])} ns, first regular pair in "
          f"cycle {cycle} at {first * 1e12:.0f} ps, largest error {largest * 1e12:.0f} ps, within "
          f"{RELOCK_TOLERANCE * 1e12:.0f} ps after {index} more cycles")
    return worst * 1e9


def jitter_sources(corner, folder, result, point):
    """Noise sources of the blocks at the top ratio's band, lock point and code."""
    with ngspice.chain():
        return noise.measure_sources(corner, Path(folder) / "jitter", result["band"], point["vlock"],
                                     code=result["code"])


def jitter_ps(sources, parameters):
    """Integrated jitter from the noise model at the top ratio."""
    found = jitter.integrate(sources, parameters)
    for name, value in found["by_source_ps"].items():
        print(f"# jitter from {name}: {value:.3f} ps")
    return float(found["jitter_ps"])


def supply_noise(parameters, estimate):
    """Jitter from a flat supply density of 1 uV/sqrt(Hz), and the density that doubles the estimate,
    both for a ring that moves 1 GHz/V with its bias held.

    The ring's sensitivity comes from the oscillator bench, so the datasheet divides the density by
    it. The bias follows the supply only below 64 kHz, where the loop passes little of the ring's
    phase, so the oscillator bench's larger sensitivity there moves the density by under 0.1%
    (model, the design loop at each corner).
    """
    per_unit = jitter.supply_jitter_ps(parameters, SUPPLY_DENSITY, SUPPLY_SENSITIVITY)
    doubling = jitter.doubling_density(parameters, estimate, SUPPLY_SENSITIVITY) / SUPPLY_DENSITY
    low, high = jitter.SUPPLY_BAND_HZ
    print(f"# supply noise at N = {parameters.ratio}: {per_unit:.3f} ps rms over {jitter.BAND_HZ[0] / 1e3:g} kHz to "
          f"{jitter.BAND_HZ[1] / 1e6:g} MHz from 1 uV/sqrt(Hz), flat from {low / 1e3:g} kHz to {high / 1e9:g} GHz, "
          f"through 1 GHz/V; {doubling:.4f} uV/sqrt(Hz) over the held sensitivity in GHz/V doubles the jitter")
    return per_unit, doubling


def codes_outside_stored(corner_name, codes, path=TRIM_CODES):
    """Codes of this calibration that lie outside the range stored for the pump bench at the corner."""
    try:
        stored = json.loads(Path(path).read_text())[corner_name]
        low, high = (int(value) for value in stored)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{Path(path).name} gives no code range for {corner_name} ({error})") from error
    return sum(1 for code in codes if not low <= code <= high)


def write_trim_codes(folder, workers, k=calibration.K):
    """Lowest and highest code that calibration sets at each locked corner and at the crossings moved
    from it, over every ratio, so that the pump bench runs them there too."""
    found = {"generated_by": f"generated by `{TRIM_COMMAND}` from the oscillator bench's deck, the ring held "
                             "running across taps, at each corner and its crossings; do not edit"}
    for name in CORNERS:
        codes = []
        for corner in [ngspice.current_corner(name)] + ngspice.crossing_corners(name):
            place = Path(folder or f"/tmp/model/trim_codes") / corner.name
            good = calibrated(calibrate_all(Ring(corner, place / "ring", workers), k=k))
            if len(good) != len(RATIOS):
                raise BenchError(f"calibration failed at {corner.name}, so its trim codes are unknown")
            here = [result["code"] for result in good.values()]
            print(f"# {corner.name}: codes {min(here)} to {max(here)}")
            codes += here
        found[name] = [min(codes), max(codes)]
    lines = [f'  "{key}": {json.dumps(value)}' for key, value in found.items()]
    TRIM_CODES.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, measure.MeasurementError, loop.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
