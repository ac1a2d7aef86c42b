# ============================================================================
# plant.py    Ring, taps and divider as the calibration sees them
# ============================================================================

import json
import math
import numbers
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 250e6
BANDS        = 16
TAPS         = 32

# Tap buffer: a step across the whole window settles to 10 mV in about 0.4 us
BUFFER_SETTLE_S = 0.4e-6
BUFFER_TAU_S    = BUFFER_SETTLE_S / math.log(0.40 / 0.010)


class TableError(ValueError):
    pass


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must lie in {low} to {high}, not {value}")
    return int(value)


def _real(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be above zero, not {value!r}")
    return float(value)


def tap_voltage(tap, vdd):
    """Voltage of a tap of the string, a fixed fraction of the supply."""
    tap = _integer("tap", tap, 0, TAPS - 1)
    vdd = _real("vdd", vdd)
    return vdd * (0.15 / 0.70 + (0.40 / 0.70) * tap / (TAPS - 1))


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

class TuningTable:
    """Frequency of every band at the measured taps of one corner."""

    def __init__(self, corner, vdd, taps, frequency_hz, bias_tau_s, generated_by=""):
        if not isinstance(corner, str) or not corner:
            raise TableError(f"corner must be a name, not {corner!r}")
        try:
            self.vdd = _real("vdd", vdd)
            self.bias_tau_s = _real("bias_tau_s", bias_tau_s)
            self.taps = tuple(_integer("tap", tap, 0, TAPS - 1) for tap in taps)
        except (TypeError, ValueError) as error:
            raise TableError(str(error)) from error
        if len(self.taps) < 2 or any(b <= a for a, b in zip(self.taps, self.taps[1:])):
            raise TableError(f"taps must be two or more rising taps, not {list(self.taps)}")
        if not isinstance(frequency_hz, dict) or sorted(map(str, frequency_hz)) != sorted(map(str, range(BANDS))):
            raise TableError(f"frequency_hz must hold bands 0 to {BANDS - 1}")

        self.corner = corner
        self.generated_by = generated_by
        self.frequency_hz = {}
        for key, row in frequency_hz.items():
            band = int(key)
            try:
                values = np.array([_real(f"band {band} frequency", value) for value in row])
            except (TypeError, ValueError) as error:
                raise TableError(str(error)) from error
            if values.size != len(self.taps):
                raise TableError(f"band {band} has {values.size} frequencies for {len(self.taps)} taps")
            self.frequency_hz[band] = values
        self.voltages = np.array([tap_voltage(tap, self.vdd) for tap in self.taps])
        self._interpolators = {}
        self._derivatives = {}

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise TableError(f"{path}: not a table")
        missing = {"generated_by", "corner", "vdd", "taps", "frequency_hz", "bias_tau_s"} - set(data)
        if missing:
            raise TableError(f"{path}: no {', '.join(sorted(missing))}")
        if not isinstance(data["taps"], list):
            raise TableError(f"{path}: taps must be a list")
        return cls(data["corner"], data["vdd"], data["taps"], data["frequency_hz"],
                   data["bias_tau_s"], data["generated_by"])

    def to_json(self, path):
        data = {"generated_by": self.generated_by,
                "corner":       self.corner,
                "vdd":          self.vdd,
                "taps":         list(self.taps),
                "frequency_hz": {str(band): [float(value) for value in self.frequency_hz[band]]
                                 for band in range(BANDS)},
                "bias_tau_s":   self.bias_tau_s}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor."""
        factor = _real("factor", factor)
        rows = {band: row * factor for band, row in self.frequency_hz.items()}
        return TuningTable(self.corner, self.vdd, self.taps, rows, self.bias_tau_s, self.generated_by)

    def _curve(self, band):
        if band not in self._interpolators:
            self._interpolators[band] = PchipInterpolator(self.voltages, self.frequency_hz[band], extrapolate=False)
        return self._interpolators[band]

    def _slope_curve(self, band):
        if band not in self._derivatives:
            self._derivatives[band] = self._curve(band).derivative()
        return self._derivatives[band]

    def _edge(self, band, vctrl):
        """Beyond the measured taps the end slope is continued, because a closed loop can drive vctrl there."""
        ends = (self.voltages[0], self.voltages[-1])
        end = ends[0] if vctrl < ends[0] else ends[1]
        curve = self._curve(band)
        return float(curve(end)), float(self._slope_curve(band)(end)), end

    def frequency(self, band, vctrl):
        band = _integer("band", band, 0, BANDS - 1)
        vctrl = _real("vctrl", vctrl, positive=False)
        if self.voltages[0] <= vctrl <= self.voltages[-1]:
            return float(self._curve(band)(vctrl))
        value, slope, end = self._edge(band, vctrl)
        return max(0.0, value + slope * (vctrl - end))

    def slope(self, band, vctrl):
        band = _integer("band", band, 0, BANDS - 1)
        vctrl = _real("vctrl", vctrl, positive=False)
        if self.voltages[0] <= vctrl <= self.voltages[-1]:
            return float(self._slope_curve(band)(vctrl))
        return self._edge(band, vctrl)[1] if self.frequency(band, vctrl) > 0 else 0.0

    def lock_voltage(self, band, target_hz):
        """vctrl at which the band runs at target_hz, or None where the measured span never reaches it."""
        band = _integer("band", band, 0, BANDS - 1)
        target_hz = _real("target_hz", target_hz)
        curve = self._curve(band)
        grid = np.linspace(self.voltages[0], self.voltages[-1], 512)
        error = curve(grid) - target_hz
        crossing = np.nonzero(np.sign(error[:-1]) * np.sign(error[1:]) <= 0)[0]
        if crossing.size == 0:
            return None
        low, high = grid[crossing[0]], grid[crossing[0] + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (curve(middle) - target_hz) * (curve(low) - target_hz) <= 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Counts and settling
# ----------------------------------------------------------------------------

def expected_count(table, band, tap, cycles, ratio):
    """Divider edges in a window of reference cycles, rounded to the nearest count."""
    cycles = _integer("cycles", cycles, 1, 1 << 20)
    ratio = _integer("ratio", ratio, 1, 1 << 10)
    ring_hz = table.frequency(band, tap_voltage(tap, table.vdd))
    return math.floor(cycles * ring_hz / (ratio * REFERENCE_HZ) + 0.5)


def bias_fraction(table, seconds):
    """Share of its final current that the ring's bias has reached, seconds after bias-up."""
    seconds = _real("seconds", seconds, positive=False)
    return 0.0 if seconds <= 0 else 1.0 - math.exp(-seconds / table.bias_tau_s)


def buffer_voltage(start_v, final_v, seconds):
    """vctrl held by the tap buffer, seconds after the tap moved from start_v to final_v."""
    seconds = _real("seconds", seconds, positive=False)
    if seconds <= 0:
        return start_v
    return final_v + (start_v - final_v) * math.exp(-seconds / BUFFER_TAU_S)


# ----------------------------------------------------------------------------
# Drift of the ring
# ----------------------------------------------------------------------------

# Tracking DAC: ib_vco is TRK_BASE + trk units, so that the nominal code
# gives the calibrated current, code 0 gives 50% of it and the top code 316%
TRK_BITS    = 10
TRK_NOMINAL = 192
TRK_BASE    = 192


def bias_ratio(trk):
    """ib_vco against its calibrated value at a (possibly fractional) DAC code."""
    trk = _real("trk", trk, positive=False)
    if not -TRK_BASE < trk <= (1 << TRK_BITS) - 1:
        raise ValueError(f"trk {trk} lies outside the DAC's range")
    return (trk + TRK_BASE) / (TRK_NOMINAL + TRK_BASE)


def _log_curve(xs, ys, x):
    """Piecewise straight on logarithmic scales through (xs, ys), continued beyond the ends."""
    lx, ly = np.log(xs), np.log(ys)
    value = math.log(x)
    index = int(np.clip(np.searchsorted(lx, value) - 1, 0, len(lx) - 2))
    slope = (ly[index + 1] - ly[index]) / (lx[index + 1] - lx[index])
    return math.exp(ly[index] + slope * (value - lx[index]))


class DriftTable:
    """The ring's pushing over the supply and temperature square, and its response to ib_vco, at one corner."""

    def __init__(self, corner, vdd, temp, voltages, conditions, bias_points, frequency_points):
        self.corner = corner
        try:
            self.vdd = _real("vdd", vdd)
            self.temp = _real("temp", temp, positive=False)
            self.voltages = np.array([_real("voltage", value) for value in voltages])
            self.bias_points = np.array([_real("bias ratio", value) for value in bias_points])
            self.frequency_points = np.array([_real("frequency ratio", value) for value in frequency_points])
        except (TypeError, ValueError) as error:
            raise TableError(str(error)) from error
        if len(self.voltages) < 2 or np.any(np.diff(self.voltages) <= 0):
            raise TableError("pushing voltages must rise")
        if len(self.bias_points) < 2 or len(self.bias_points) != len(self.frequency_points) \
                or np.any(np.diff(self.bias_points) <= 0) or np.any(np.diff(self.frequency_points) <= 0):
            raise TableError("the ring's response to ib_vco needs two or more rising points")

        self.supplies = sorted({float(item["vdd"]) for item in conditions})
        self.temperatures = sorted({float(item["temp"]) for item in conditions})
        if len(self.supplies) != 2 or len(self.temperatures) != 2 or len(conditions) != 4:
            raise TableError("pushing needs the four corners of the supply and temperature square")
        self.logs = {}
        for item in conditions:
            ratio = np.array([_real("pushing ratio", value) for value in item["ratio"]])
            if ratio.size != self.voltages.size:
                raise TableError("pushing needs one ratio at each voltage")
            self.logs[(float(item["vdd"]), float(item["temp"]))] = np.log(ratio)
        self.origin = self._bilinear(self.vdd, self.temp)

    @classmethod
    def from_json(cls, pushing_path, tracking_path):
        try:
            pushing = json.loads(Path(pushing_path).read_text())
            tracking = json.loads(Path(tracking_path).read_text())
            corner = pushing["corner"]
            return cls(corner, pushing["vdd"], pushing["temp"], pushing["voltages"], pushing["conditions"],
                       tracking["bias_ratio"], tracking["frequency_ratio"][corner])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TableError(f"drift tables {pushing_path}, {tracking_path}: {error!r}") from error

    def _bilinear(self, vdd, temp):
        (v0, v1), (t0, t1) = self.supplies, self.temperatures
        a, b = (vdd - v0) / (v1 - v0), (temp - t0) / (t1 - t0)
        return ((1 - a) * (1 - b) * self.logs[(v0, t0)] + a * (1 - b) * self.logs[(v1, t0)]
                + (1 - a) * b * self.logs[(v0, t1)] + a * b * self.logs[(v1, t1)])

    def pushing(self, vctrl, vdd, temp):
        """Frequency ratio at fixed vctrl from the corner's own supply and temperature to (vdd, temp)."""
        logs = self._bilinear(_real("vdd", vdd), _real("temp", temp, positive=False)) - self.origin
        return math.exp(float(np.interp(_real("vctrl", vctrl, positive=False), self.voltages, logs)))

    def bias_response(self, ratio):
        """Frequency ratio for ib_vco at ratio times its calibrated value."""
        return _log_curve(self.bias_points, self.frequency_points, _real("bias ratio", ratio))


# Frequency error at which a lock voltage counts as found (0.0005 of a count in 4096 cycles)
LOCK_TOLERANCE_HZ = 1e3
NEWTON_DONE_V     = 1e-5


class DriftedRing:
    """A corner's tuning table moved by supply, temperature and the tracking DAC's filtered code."""

    def __init__(self, table, drift):
        self.table = table
        self.drift = drift

    def factor(self, vctrl, vdd, temp, trk):
        return self.drift.pushing(vctrl, vdd, temp) * self.drift.bias_response(bias_ratio(trk))

    def frequency(self, band, vctrl, vdd, temp, trk):
        return self.table.frequency(band, vctrl) * self.factor(vctrl, vdd, temp, trk)

    def window(self, vdd):
        """Span of vctrl over which the loop keeps control, the tap string's ends at the supply."""
        return tap_voltage(0, vdd), tap_voltage(TAPS - 1, vdd)

    def lock_voltage(self, band, target_hz, vdd, temp, trk, start=None):
        """vctrl at which the drifted band runs at target_hz, or None outside the window."""
        low, high = self.window(vdd)

        def error(vctrl):
            return self.frequency(band, vctrl, vdd, temp, trk) - target_hz

        def newton(vctrl, steps):
            for _ in range(steps):
                value = error(vctrl)
                if abs(value) < LOCK_TOLERANCE_HZ:
                    return vctrl
                slope = self.table.slope(band, vctrl) * self.factor(vctrl, vdd, temp, trk)
                if slope <= 0:
                    return None
                step = min(max(vctrl - value / slope, low), high)
                # the error left after a step this small is a few hertz, since it goes as the step squared
                if abs(step - vctrl) < NEWTON_DONE_V:
                    return step
                vctrl = step
            return None

        # A lock voltage near the last one, as in a slowly drifting loop, needs no search of the window
        if start is not None and low < start < high:
            found = newton(start, 3)
            if found is not None and low < found < high:
                return found
        if error(low) > 0 or error(high) < 0:
            return None
        found = newton(0.5 * (low + high) if start is None else min(max(start, low), high), 40)
        if found is not None:
            return found
        # bisection where Newton's steps stall on a flat end
        for _ in range(60):
            middle = 0.5 * (low + high)
            if error(middle) > 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


def comparator_threshold(tap, vdd, offset_v=0.0):
    """vctrl above which the clocked comparator decides that the ring is slow: tap s plus its offset."""
    return tap_voltage(tap, vdd) + _real("offset", offset_v, positive=False)


def bias_share(table, seconds):
    """Share of the gap to the DAC's code that the ring's first-order bias low-pass closes in seconds."""
    return 1.0 - math.exp(-_real("seconds", seconds) / table.bias_tau_s)
