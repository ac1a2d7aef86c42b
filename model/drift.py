# ============================================================================
# drift.py    Drift tracker and replica on the ring over the drift square
# ============================================================================

import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import calibration, loop, plant, tracker

CYCLE_S     = 1 / plant.REFERENCE_HZ
RAMP_S      = 1e-3
WINDOW_V    = 0.15
TOP         = (1 << plant.TRK_BITS) - 1
FRACTION    = 1 << tracker.FRACTION_BITS
FULL        = ((TOP + 1) << tracker.FRACTION_BITS) - 1
HALF        = FRACTION // 2
KICK        = FRACTION // 4
COUNT_BITS  = 16

# End-point limits of the loop
BANDWIDTH_HZ = (8e6, 13e6)
MARGIN_DEG   = 50.0

# A wake further than this from the lock point is taken to miss lock within the 256-cycle
# time-out, so the sequencer re-trims. The relock row wakes from up to about 0.9 tap.
WAKE_REACH_TAPS = 1.0

# Voltage grid of the ring's tables
GRID_LOW_V  = 0.05
GRID_HIGH_V = 0.70
GRID_STEP_V = 0.25e-3


class DriftError(ValueError):
    pass


def _positive_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise DriftError(f"{name} must be numbers, not {values!r}") from error
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) or not np.all(array > 0):
        raise DriftError(f"{name} must be two or more positive numbers, not {values!r}")
    return array


def current_ratio(trk):
    """ib_vco over its calibrated value at a (possibly fractional) DAC code, for arrays too."""
    return (np.asarray(trk, dtype=float) + plant.TRK_BASE) / (plant.TRK_NOMINAL + plant.TRK_BASE)


def square_weights(supplies, temperatures, vdd, temp):
    """Bilinear weights of the square's corners (v0 t0, v1 t0, v0 t1, v1 t1) at (vdd, temp)."""
    (v0, v1), (t0, t1) = supplies, temperatures
    a = (np.asarray(vdd, dtype=float) - v0) / (v1 - v0)
    b = (np.asarray(temp, dtype=float) - t0) / (t1 - t0)
    return np.array([(1 - a) * (1 - b), a * (1 - b), (1 - a) * b, a * b])


# ----------------------------------------------------------------------------
# Ring over the square
# ----------------------------------------------------------------------------

def _table(xs, ys, grid, continued):
    """Values and slopes on the grid of a PCHIP through (xs, ys), beyond the ends continued straight
    with the end slope, or held at the end value."""
    curve = PchipInterpolator(xs, ys, extrapolate=False)
    slope = curve.derivative()
    inside = (grid >= xs[0]) & (grid <= xs[-1])
    values, slopes = np.empty_like(grid), np.empty_like(grid)
    values[inside], slopes[inside] = curve(grid[inside]), slope(grid[inside])
    for end, side in ((0, grid < xs[0]), (-1, grid > xs[-1])):
        end_slope = float(slope(xs[end])) if continued else 0.0
        values[side] = ys[end] + end_slope * (grid[side] - xs[end])
        slopes[side] = end_slope
    return values, slopes


class SquareRing:
    """log f(band, vctrl, vdd, temp, trk) of one corner's ring, or of its replica, over the drift square.

    log f = log f_band(v) + P(v, vdd, temp) + R(v, x, vdd, temp), with x = log(ib_vco / ib_vco,cal).
    f_band is the measured band's curve at the corner, scaled to each band's middle-tap frequency.
    P is the measured pushing at each corner of the square, and R the measured answer to the DAC's
    codes there, a polynomial in x through zero and every code run, with no constant term. Both are
    taken bilinearly inside the square.
    """

    def __init__(self, voltages, frequencies, middles, band, push_voltages, square, code_voltages=None):
        voltages = _positive_array("voltages", voltages)
        frequencies = _positive_array("frequencies", frequencies)
        push_voltages = _positive_array("pushing voltages", push_voltages)
        code_voltages = push_voltages if code_voltages is None else _positive_array("code voltages", code_voltages)
        if voltages.size != frequencies.size or np.any(np.diff(voltages) <= 0):
            raise DriftError("the band's curve needs rising voltages with one frequency each")
        if np.any(np.diff(push_voltages) <= 0) or np.any(np.diff(code_voltages) <= 0):
            raise DriftError("the pushing voltages and the code runs' voltages must rise")
        if not isinstance(middles, dict) or band not in middles:
            raise DriftError(f"the middle-tap frequencies must include band {band}")
        for key, value in middles.items():
            if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
                raise DriftError(f"band {key}'s middle-tap frequency {value!r} is not positive")
        self.band = band
        self.offsets = {key: math.log(value / middles[band]) for key, value in middles.items()}
        self.reach = (max(push_voltages[0], code_voltages[0]), min(push_voltages[-1], code_voltages[-1]))

        if not isinstance(square, dict) or len(square) != 4:
            raise DriftError("the square needs its four corners")
        self.supplies = sorted({float(vdd) for vdd, _ in square})
        self.temperatures = sorted({float(temp) for _, temp in square})
        if len(self.supplies) != 2 or len(self.temperatures) != 2:
            raise DriftError("the four conditions do not form a square of supply and temperature")
        self.grid = np.arange(GRID_LOW_V, GRID_HIGH_V + GRID_STEP_V / 2, GRID_STEP_V)

        self.rows = list(_table(voltages, np.log(frequencies), self.grid, continued=True))
        self.pushes, self.terms = [], []
        for temp in self.temperatures:
            for vdd in self.supplies:
                self._corner(square[(vdd, temp)], push_voltages, code_voltages, (vdd, temp))
        self.rows = np.array(self.rows)
        self.push_rows = np.array(self.pushes)
        self.term_corner, self.term_power, self.term_rows = (np.array(column) for column in zip(*self.terms))

    def _add(self, values, slopes):
        self.rows += [values, slopes]
        return len(self.rows) - 2

    def _corner(self, item, push_voltages, code_voltages, where):
        try:
            push = _positive_array(f"pushing at {where}", item["push"])
            codes = dict(item["codes"])
        except (KeyError, TypeError) as error:
            raise DriftError(f"the square's corner {where} needs push and codes") from error
        if push.size != push_voltages.size:
            raise DriftError(f"pushing at {where} needs one ratio at each voltage")
        self.pushes.append(self._add(*_table(push_voltages, np.log(push), self.grid, continued=False)))

        # law in x through zero and every code run
        found = sorted(codes)
        for code in found:
            if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= TOP:
                raise DriftError(f"{code!r} is not a DAC code")
        for side in (1, -1):
            if not any((code - plant.TRK_NOMINAL) * side > 0 for code in found):
                raise DriftError(f"{where} needs a code {'above' if side > 0 else 'below'} the nominal code")
        if plant.TRK_NOMINAL in found:
            raise DriftError(f"{where} runs the nominal code among the DAC's codes")
        answers = []
        for code in found:
            ratio = _positive_array(f"answer to code {code} at {where}", codes[code])
            if ratio.size != code_voltages.size:
                raise DriftError(f"the answer to code {code} at {where} needs one ratio at each voltage")
            answers.append(_table(code_voltages, np.log(ratio), self.grid, continued=False))
        x = np.log(current_ratio(found))
        weights = np.linalg.inv(x[:, None] ** np.arange(1, x.size + 1)[None, :])
        corner = len(self.pushes) - 1
        for power, row in enumerate(weights, start=1):
            values = sum(weight * answer[0] for weight, answer in zip(row, answers))
            slopes = sum(weight * answer[1] for weight, answer in zip(row, answers))
            self.terms.append((corner, power, self._add(values, slopes)))

    def evaluate(self, band_offset, vctrl, vdd, temp, trk):
        """log f and d log f / d vctrl for arrays of cases."""
        vctrl = np.asarray(vctrl, dtype=float)
        position = np.clip((vctrl - self.grid[0]) / GRID_STEP_V, 0, self.grid.size - 1.000001)
        index = position.astype(int)
        share = position - index
        rows = self.rows[:, index] * (1 - share) + self.rows[:, index + 1] * share
        weights = square_weights(self.supplies, self.temperatures, vdd, temp)
        x = np.log(current_ratio(trk))
        shares = weights[self.term_corner] * x[None, :] ** self.term_power[:, None]
        value = (rows[0] + band_offset + np.sum(weights * rows[self.push_rows], axis=0)
                 + np.sum(shares * rows[self.term_rows], axis=0))
        slope = (rows[1] + np.sum(weights * rows[self.push_rows + 1], axis=0)
                 + np.sum(shares * rows[self.term_rows + 1], axis=0))
        return value, slope

    def frequency(self, band, vctrl, vdd, temp, trk):
        value, _ = self.evaluate(self.offsets[band], [vctrl], [vdd], [temp], [trk])
        return float(np.exp(value[0]))

    def kvco(self, band, vctrl, vdd, temp, trk):
        """Hz/V at vctrl, from the slopes of the measured tables."""
        value, slope = self.evaluate(self.offsets[band], [vctrl], [vdd], [temp], [trk])
        return float(np.exp(value[0]) * slope[0])

    def lock_voltage(self, band, target_hz, vdd, temp, trk):
        """vctrl inside the window at which the band runs at target_hz, or None."""
        low, high = window(vdd)
        inside = self.grid[(self.grid >= low) & (self.grid <= high)]
        count = inside.size
        value, _ = self.evaluate(self.offsets[band], inside, np.full(count, vdd), np.full(count, temp),
                                 np.full(count, trk))
        error = value - math.log(target_hz)
        if error[0] > 0 or error[-1] < 0:
            return None
        index = int(np.nonzero(error >= 0)[0][0])
        if index == 0:
            return float(inside[0])
        share = -error[index - 1] / (error[index] - error[index - 1])
        return float(inside[index - 1] + share * (inside[index] - inside[index - 1]))

    def counter(self, vdd, temp, trk, target_hz):
        """count(band, tap, cycles) of the ring against a target, for the calibration's rules."""
        def counted(band, tap, cycles):
            frequency = self.frequency(band, plant.tap_voltage(tap, vdd), vdd, temp, trk)
            return math.floor(cycles * frequency / target_hz + 0.5)
        return counted


def window(vdd):
    return WINDOW_V, vdd - WINDOW_V


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    """One drift case: calibrated at start, ramped to end, slept, drifted back and woken."""
    name:      str
    band:      int
    tap:       int
    code:      int
    ratio:     int
    target_hz: float
    start:     tuple
    end:       tuple
    reasons:   list = field(default_factory=list)
    figures:   dict = field(default_factory=dict)


def ratio_case(ring, start, end, ratio, k=calibration.K):
    """A case calibrated at start for a ratio, or the calibration's error."""
    target = ratio * plant.REFERENCE_HZ
    result = calibration.calibrate(ring.counter(*start, plant.TRK_NOMINAL, target), k=k)
    return Case(f"N = {ratio}", result["band"], result["tap"], result["code"], ratio, target, start, end)


def tap_case(ring, start, end, tap, ratio, k=calibration.K):
    """A case locked on tap of the measured band at start, with the code that the rule counts there."""
    target = ring.frequency(ring.band, plant.tap_voltage(tap, start[0]), *start, plant.TRK_NOMINAL)
    counted = ring.counter(*start, plant.TRK_NOMINAL, target)
    code = calibration.slope_code(counted, ring.band, tap, k)["code"]
    return Case(f"tap {tap}", ring.band, tap, code, ratio, target, start, end)


# ----------------------------------------------------------------------------
# Tracker
# ----------------------------------------------------------------------------

@dataclass
class Track:
    """The tracker's state over the ramp, one entry a case."""
    vctrl:     np.ndarray
    filtered:  np.ndarray
    trk:       np.ndarray
    level:     np.ndarray
    worst_v:   np.ndarray
    lost:      list


def ramp(ring, cases, tau_s, ramp_s=RAMP_S, offset_v=0.0, step_cycles=tracker.DITHER_CYCLES):
    """Every case's tracker over a straight ramp of supply and temperature from its start to its end.

    The loop is far faster than the tracker, so vctrl is the lock voltage at the present condition
    and filtered code, found by a Newton step from the last one. The state moves once a modulator
    period, with the comparator's decision taken at its start: the integrator adds the decisions,
    the modulator adds the quarter-step lead to its fraction, and the bias low-pass follows the code.
    """
    count = len(cases)
    if count == 0:
        raise DriftError("no cases to track")
    if not (math.isfinite(tau_s) and tau_s > 0 and math.isfinite(ramp_s) and ramp_s > 0):
        raise DriftError("the bias time constant and the ramp must be positive")
    offsets = np.array([ring.offsets[case.band] for case in cases])
    targets = np.log([case.target_hz for case in cases])
    start = np.array([case.start for case in cases], dtype=float)
    end = np.array([case.end for case in cases], dtype=float)
    fractions = np.array([plant.tap_voltage(case.tap, 1.0) for case in cases])

    vctrl = np.empty(count)
    for index, case in enumerate(cases):
        found = ring.lock_voltage(case.band, case.target_hz, *case.start, plant.TRK_NOMINAL)
        if found is None:
            raise DriftError(f"{case.name} has no lock point at its calibration")
        vctrl[index] = found
    total = np.full(count, plant.TRK_NOMINAL * FRACTION + HALF, dtype=np.int64)
    sigma = np.zeros(count, dtype=np.int64)
    trk = np.full(count, plant.TRK_NOMINAL, dtype=np.int64)
    filtered = np.full(count, float(plant.TRK_NOMINAL))
    decay = math.exp(-step_cycles * CYCLE_S / tau_s)
    worst = np.zeros(count)
    lost = [None] * count
    active = np.ones(count, dtype=bool)
    steps = math.ceil(ramp_s / (step_cycles * CYCLE_S))

    for step in range(1, steps + 1):
        share = min(1.0, step * step_cycles * CYCLE_S / ramp_s)
        vdd = start[:, 0] + (end[:, 0] - start[:, 0]) * share
        temp = start[:, 1] + (end[:, 1] - start[:, 1]) * share

        # lock voltage
        value, slope = ring.evaluate(offsets, vctrl, vdd, temp, filtered)
        rising = active & (slope > 0)
        vctrl = np.where(rising, vctrl - (value - targets) / np.where(slope > 0, slope, 1.0), vctrl)
        tap_v = vdd * fractions
        worst = np.where(active & (np.abs(vctrl - tap_v) > np.abs(worst)), vctrl - tap_v, worst)
        above = vctrl > tap_v + offset_v

        # lost lock
        outside = active & ((vctrl < WINDOW_V) | (vctrl > vdd - WINDOW_V) | (slope <= 0))
        stopped = active & (((total == FULL) & above) | ((total == 0) & ~above))
        for index in np.nonzero(outside | stopped)[0]:
            time_us = step * step_cycles * CYCLE_S * 1e6
            lost[index] = (f"vctrl {vctrl[index]:.3f} V outside the window" if outside[index] else
                           f"trk at its {'top' if above[index] else 'bottom'} end while the comparator pushes"
                           ) + f" after {time_us:.0f} us"
            active[index] = False

        # modulator, then the integrator over the period
        lead = np.clip(total + np.where(above, KICK, -KICK), 0, FULL)
        summed = sigma + (lead & (FRACTION - 1))
        carry = summed >= FRACTION
        sigma = np.where(active, summed & (FRACTION - 1), sigma)
        base = lead >> tracker.FRACTION_BITS
        trk = np.where(active, np.where(carry & (base != TOP), base + 1, base), trk)
        total = np.where(active, np.clip(total + np.where(above, step_cycles, -step_cycles), 0, FULL), total)
        filtered = np.where(active, trk + (filtered - trk) * decay, filtered)

    return Track(vctrl, filtered, trk, total >> tracker.FRACTION_BITS, worst, lost)


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

def wake(ring, case, condition, level):
    """Wake at condition with trk held at level: lock, or re-trim on the time-out and close.

    Returns (locked, reason, rounds, level after).
    """
    vdd, temp = condition
    tap_v = plant.tap_voltage(case.tap, vdd)
    tap_step = plant.tap_voltage(1, vdd) - plant.tap_voltage(0, vdd)
    found = ring.lock_voltage(case.band, case.target_hz, vdd, temp, level)
    if found is not None and abs(found - tap_v) <= WAKE_REACH_TAPS * tap_step:
        return True, "", 0, level

    # Each round waits four bias time constants at ss, so its count is taken on the settled code.
    def count(code):
        frequency = ring.frequency(case.band, tap_v, vdd, temp, code)
        return min(math.floor(tracker.TARGET_COUNT * frequency / case.target_hz + 0.5), (1 << COUNT_BITS) - 1)

    try:
        level, rounds = tracker.retrim(count, level)
    except tracker.RetrimError as error:
        return False, f"re-trim error ({error})", tracker.ROUNDS, level
    found = ring.lock_voltage(case.band, case.target_hz, vdd, temp, level)
    if found is None:
        return False, f"no lock voltage in the window after {rounds} re-trim rounds, trk {level}", rounds, level
    return True, "", rounds, level


# ----------------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------------

def replica_count(replica, band, tap, condition, trk, offset_v, reference_hz):
    """Prescaled replica edges in REPLICA_CYCLES reference cycles on tap r, offset_v off the tap."""
    vdd, temp = condition
    frequency = replica.frequency(band, plant.tap_voltage(tap, vdd) + offset_v, vdd, temp, trk)
    return math.floor(frequency / tracker.PRESCALE * tracker.REPLICA_CYCLES / reference_hz)


def replica_chord(replica, band, tap, condition, trk, offset_v, reference_hz=plant.REFERENCE_HZ):
    """n(s + h) - n(s - h) of the replica around the stored tap s."""
    low, high = tap - tracker.REPLICA_HALF, tap + tracker.REPLICA_HALF
    if low < 0 or high >= plant.TAPS:
        raise DriftError(f"the replica's taps {low} and {high} around tap {tap} leave the string")
    return (replica_count(replica, band, high, condition, trk, offset_v, reference_hz)
            - replica_count(replica, band, low, condition, trk, offset_v, reference_hz))


def restoring_trk(ring, band, tap, start, end):
    """Fractional DAC code at which tap s runs at end as fast as at start on the nominal code.

    Returns (code, reached); where the DAC's range cannot restore it, the code is the nearer end.
    """
    def error(trk):
        return math.log(ring.frequency(band, plant.tap_voltage(tap, end[0]), *end, trk) / wanted)

    wanted = ring.frequency(band, plant.tap_voltage(tap, start[0]), *start, plant.TRK_NOMINAL)
    if error(0.0) > 0:
        return 0.0, False
    if error(float(TOP)) < 0:
        return float(TOP), False
    return float(brentq(error, 0.0, float(TOP), xtol=1e-6)), True


def opposite(ring, condition):
    return next((vdd, temp) for temp in ring.temperatures for vdd in ring.supplies
                if vdd != condition[0] and temp != condition[1])


def replica_tracking(ring, replica, band, taps, offset_v, reference_hz=plant.REFERENCE_HZ):
    """The replica's chord ratio against the ring's slope ratio over both diagonals of the square.

    Each tap is calibrated at every corner of the square on the nominal code and moved to the
    opposite corner with trk restoring the tap's frequency. The error is
    (chord_cal / chord_end) / (KVCO_start / KVCO_end) - 1 in %, at +offset_v and -offset_v on tap r.
    KVCO is the ring's local slope at tap s times the tap step, because I0 follows the supply as the
    tap step does, so the code that restores KVCO x I0 follows the slope a tap. Returns one dict a
    case; a chord below the replica's count floor raises ReplicaError.
    """
    def slope_per_tap(condition, trk):
        vdd = condition[0]
        step = plant.tap_voltage(1, vdd) - plant.tap_voltage(0, vdd)
        return ring.kvco(band, plant.tap_voltage(tap, vdd), *condition, trk) * step

    # The tables hold their end values beyond the runs, so a chord read there would be no measurement.
    for tap in taps:
        if tap - tracker.REPLICA_HALF < 0 or tap + tracker.REPLICA_HALF >= plant.TAPS:
            raise DriftError(f"the replica's taps around tap {tap} leave the string")
        for vdd in ring.supplies:
            read = (plant.tap_voltage(tap - tracker.REPLICA_HALF, vdd) - abs(offset_v),
                    plant.tap_voltage(tap + tracker.REPLICA_HALF, vdd) + abs(offset_v))
            for model in (ring, replica):
                if read[0] < model.reach[0] or read[1] > model.reach[1]:
                    raise DriftError(f"the replica's chord at tap {tap} reads {read[0]:.4f} to {read[1]:.4f} V at "
                                     f"{vdd:g} V, beyond the drift runs' {model.reach[0]:.4f} to "
                                     f"{model.reach[1]:.4f} V")

    found = []
    for start in [(vdd, temp) for temp in ring.temperatures for vdd in ring.supplies]:
        end = opposite(ring, start)
        for tap in taps:
            trk, reached = restoring_trk(ring, band, tap, start, end)
            start_kvco = slope_per_tap(start, plant.TRK_NOMINAL)
            end_kvco = slope_per_tap(end, trk)
            if not (start_kvco > 0 and end_kvco > 0):
                raise DriftError(f"the ring's slope at tap {tap} is not positive from {start} to {end}")
            for offset in (offset_v, -offset_v):
                chords = [replica_chord(replica, band, tap, condition, code, offset, reference_hz)
                          for condition, code in ((start, plant.TRK_NOMINAL), (end, trk))]
                for chord in chords:
                    if chord < tracker.REPLICA_FLOOR:
                        raise tracker.ReplicaError(f"replica chord of {chord} counts at tap {tap} is below "
                                                   f"{tracker.REPLICA_FLOOR}")
                error = 100 * ((chords[0] / chords[1]) / (start_kvco / end_kvco) - 1)
                found.append({"start": start, "end": end, "tap": tap, "offset_mv": 1e3 * offset, "trk": trk,
                              "reached": reached, "chord_cal": chords[0], "chord_end": chords[1],
                              "kvco_ratio": end_kvco / start_kvco, "error_pct": error})
    return found


# ----------------------------------------------------------------------------
# Cases run
# ----------------------------------------------------------------------------

def end_code(replica, case, trk, offset_v):
    """Pump code from the replica's chords at calibration and at the end point, with its control
    offset_v from the ring's. Returns (code, clamped, chord_cal, chord_end); raises ReplicaError."""
    reference_hz = case.target_hz / case.ratio
    chord_cal = replica_chord(replica, case.band, case.tap, case.start, plant.TRK_NOMINAL, offset_v, reference_hz)
    chord_end = replica_chord(replica, case.band, case.tap, case.end, trk, offset_v, reference_hz)
    code, clamped = tracker.replica_code(case.code, chord_cal, chord_end)
    return code, clamped, chord_cal, chord_end


def end_loop(ring, replica, case, trk, offset_v, template, unit_gain, supply):
    """The loop at the end point once one replica update has passed after the ramp.

    A 1 ms ramp holds about fifteen updates of UPDATE_CYCLES, so the code is the one counted at the
    end condition itself. KVCO is taken at tap s at the end condition and the filtered DAC code, and
    I0 follows the supply from the corner's unit gain (A a code at supply). Returns a dict of the
    code, its chords, crossover (Hz) and margin (deg), the last two None without a positive KVCO.
    """
    vdd, temp = case.end
    code, clamped, chord_cal, chord_end = end_code(replica, case, trk, offset_v)
    found = {"offset_mv": 1e3 * offset_v, "code": code, "clamped": clamped, "chord_cal": chord_cal,
             "chord_end": chord_end, "crossover_mhz": None, "margin_deg": None}
    kvco = ring.kvco(case.band, plant.tap_voltage(case.tap, vdd), vdd, temp, trk)
    if kvco > 0:
        parameters = template.replace(i0=unit_gain * code * vdd / supply, kvco=kvco, ratio=case.ratio,
                                      f_ref=case.target_hz / case.ratio)
        crossover, margin = loop.crossover_and_margin(parameters)
        found.update(crossover_mhz=crossover / 1e6, margin_deg=margin)
    return found


def judge_loop(found):
    """Reasons of failure of one end-point loop of end_loop."""
    where = f"at {found['offset_mv']:+.1f} mV of replica offset"
    if found["crossover_mhz"] is None:
        return [f"no loop at the end point {where}, KVCO not positive"]
    clamped = f", code {found['code']} clamped" if found["clamped"] else ""
    reasons = []
    if not BANDWIDTH_HZ[0] <= 1e6 * found["crossover_mhz"] <= BANDWIDTH_HZ[1]:
        reasons.append(f"crossover {found['crossover_mhz']:.2f} MHz at the end point {where}{clamped}")
    if found["margin_deg"] < MARGIN_DEG:
        reasons.append(f"phase margin {found['margin_deg']:.1f} deg at the end point {where}{clamped}")
    return reasons


def run_cases(ring, replica, cases, tau_s, template, unit_gain, supply, replica_offset_v, ramp_s=RAMP_S,
              offset_v=0.0):
    """Ramp, sleep, drift back and wake for every case; each case gets its reasons and figures.

    The replica's offset is a fixed mismatch, so each case runs with the same offset at calibration
    and at the end point, once at +replica_offset_v and once at -replica_offset_v, and passes only
    where both loops pass.
    """
    track = ramp(ring, cases, tau_s, ramp_s, offset_v)
    for index, case in enumerate(cases):
        vdd, temp = case.start
        start_kvco = ring.kvco(case.band, plant.tap_voltage(case.tap, vdd), vdd, temp, plant.TRK_NOMINAL)
        case.figures.update(worst_mv=1e3 * track.worst_v[index], trk_end=float(track.filtered[index]),
                            level_end=int(track.level[index]), loops=[])
        if track.lost[index]:
            case.reasons.append(f"lock lost on the ramp, {track.lost[index]}")
            continue

        # end point at both signs of the replica's offset
        trk = float(track.filtered[index])
        end_vdd, end_temp = case.end
        kvco = ring.kvco(case.band, plant.tap_voltage(case.tap, end_vdd), end_vdd, end_temp, trk)
        case.figures["kvco_ratio"] = kvco / start_kvco
        for sign in (1, -1):
            try:
                found = end_loop(ring, replica, case, trk, sign * replica_offset_v, template, unit_gain, supply)
            except (tracker.ReplicaError, DriftError) as error:
                case.reasons.append(f"replica at {1e3 * sign * replica_offset_v:+.1f} mV of offset, {error}")
                continue
            case.figures["loops"].append(found)
            case.reasons += judge_loop(found)

        # standby holds the DAC's code
        held = int(track.trk[index])
        locked, reason, rounds, level = wake(ring, case, case.end, held)
        case.figures["rounds_end"] = rounds
        if not locked:
            case.reasons.append(f"wake at the end point, {reason}")
            continue
        locked, reason, rounds, level = wake(ring, case, case.start, level)
        case.figures.update(rounds_back=rounds, trk_back=level)
        if not locked:
            case.reasons.append(f"wake after the drift back, {reason}")
    return cases


def failures(cases):
    return sum(1 for case in cases if case.reasons)


def passing_range(cases):
    """Least and greatest crossover (MHz) and least and greatest margin (deg) over the loops of the
    passing cases, both offsets of the replica, or None."""
    found = [(item["crossover_mhz"], item["margin_deg"]) for case in cases if not case.reasons
             for item in case.figures["loops"]]
    if not found:
        return None
    crossovers, margins = zip(*found)
    return min(crossovers), max(crossovers), min(margins), max(margins)
