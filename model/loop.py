# ============================================================================
# loop.py    Phase-domain loop stepped once a reference cycle
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model import filter_sizing


SMALL_SIGNAL_S = 20e-12


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParameters:
    """Loop values in SI units. mismatch is (I_up - I_dn) / I0, on_time_s the time both currents run.

    i0 is the pump gain, the charge per second of phase error at the PFD's pins. The benches pass
    the slope measured on transistors, which lies below the pump's DC current. width_curve holds
    (phase error, effective width) pairs in seconds, the measured charge of a cycle over i0, and
    gives the pump charge of large errors; empty means width = error.
    """
    i0:          float
    kvco:        float
    rz:          float
    cz:          float
    cp:          float
    ratio:       int
    f_ref:       float = 250e6
    delay_s:     float = 0.0
    on_time_s:   float = 0.0
    mismatch:    float = 0.0
    width_curve: tuple = ()

    def __post_init__(self):
        for name in ("i0", "kvco", "rz", "cz", "cp", "f_ref"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise LoopError(f"{name} must be a finite number above zero, not {value!r}")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio < 1:
            raise LoopError(f"ratio must be a whole number above zero, not {self.ratio!r}")
        for name in ("delay_s", "on_time_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LoopError(f"{name} must be finite and not negative, not {value!r}")
        if not isinstance(self.mismatch, (int, float)) or not abs(self.mismatch) < 1:
            raise LoopError(f"mismatch must lie between -1 and 1, not {self.mismatch!r}")
        if self.delay_s + self.on_time_s >= 0.5 / self.f_ref:
            raise LoopError("delay and on-time fill half the reference period")
        if self.width_curve:
            checked_curve(self.width_curve)

    @property
    def period(self):
        return 1.0 / self.f_ref

    def replace(self, **changes):
        return LoopParameters(**{**self.__dict__, **changes})

    def width(self, error_s):
        """Effective width (s) of the pump pulse for a phase error, the measured charge over i0."""
        return curve_width(self.width_curve, error_s) if self.width_curve else error_s


# ----------------------------------------------------------------------------
# Measured pump transfer
# ----------------------------------------------------------------------------

def checked_curve(curve):
    """The (error, width) pairs as two arrays, raising unless errors and widths rise through (0, 0)."""
    try:
        errors, widths = (np.array(part, dtype=float) for part in zip(*curve))
    except (TypeError, ValueError) as error:
        raise LoopError(f"width_curve must hold (error, width) pairs: {error}") from error
    if errors.size < 3 or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(widths))):
        raise LoopError("width_curve needs three or more finite pairs")
    if np.any(np.diff(errors) <= 0) or np.any(np.diff(widths) <= 0):
        raise LoopError("width_curve must rise in error and in width")
    if 0.0 not in errors or widths[list(errors).index(0.0)] != 0.0:
        raise LoopError("width_curve must pass through (0, 0)")
    return errors, widths


def curve_width(curve, error_s):
    """Width of a width curve at an error, straight on along the end segments beyond the measured errors."""
    errors, widths = (np.array(part) for part in zip(*curve))
    if error_s < errors[0]:
        return float(widths[0] + (error_s - errors[0]) * (widths[1] - widths[0]) / (errors[1] - errors[0]))
    if error_s > errors[-1]:
        return float(widths[-1] + (error_s - errors[-1]) * (widths[-1] - widths[-2]) / (errors[-1] - errors[-2]))
    return float(np.interp(error_s, errors, widths))


def pump_transfer(offsets_s, charges_c, small_signal_s=SMALL_SIGNAL_S):
    """Pump gain (A) and width curve from the charge of one cycle against the offset at the PFD's pins.

    The gain is the least-squares slope over offsets within small_signal_s; the curve is the charge
    less that of the in-phase cycle, over the gain, at every offset.
    """
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
        raise LoopError("one charge for each offset, three or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise LoopError("an offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    zero = int(np.argmin(np.abs(offsets)))
    if abs(offsets[zero]) > 0.25 * small_signal_s:
        raise LoopError("no charge measured with the edges in phase")
    near = np.abs(offsets) <= small_signal_s * 1.25
    if np.count_nonzero(near & (offsets < offsets[zero])) < 1 or np.count_nonzero(near & (offsets > offsets[zero])) < 1:
        raise LoopError(f"no charge measured within {small_signal_s * 1e12:g} ps on each side of zero")
    gain = float(np.polyfit(offsets[near], charges[near], 1)[0])
    if not gain > 0:
        raise LoopError(f"charge falls with a later feedback edge ({gain:g} C/s)")
    errors = offsets - offsets[zero]
    widths = (charges - charges[zero]) / gain
    curve = tuple((float(error), float(width)) for error, width in zip(errors, widths))
    checked_curve(curve)
    return gain, curve


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def loop_delay_s(parameters):
    """Reference sampling (half a period) plus the delay from reference to pump."""
    return 0.5 * parameters.period + parameters.delay_s


def open_loop_gain(parameters, f_hz):
    """(I0 / 2pi) Z(s) (2pi KVCO) / (N s) exp(-s T), T the sampling and pump delay."""
    p = parameters
    return filter_sizing.open_loop(f_hz, p.rz, p.cz, p.cp, p.i0, p.kvco, p.ratio, loop_delay_s(p))


def crossover_and_margin(parameters):
    """Unity-gain frequency (Hz) and phase margin (degrees) with the sampling and pump delay."""
    p = parameters
    return filter_sizing.crossover_and_margin(p.rz, p.cz, p.cp, p.i0, p.kvco, p.ratio, loop_delay_s(p))


# ----------------------------------------------------------------------------
# Cycle-by-cycle loop
# ----------------------------------------------------------------------------

class PhaseLoop:
    """Charge-pump loop stepped once a reference cycle, exact between pump events.

    The state is the offset of vctrl and of the CZ node from their lock values, and
    the phase error (positive: feedback late). Each cycle starts at the earlier of
    the reference and feedback edges. The pump drives i0 times width(error) / error
    for the phase error, then the mismatch current for the on-time, delay_s after
    that edge. The ring turns
    the vctrl offset into a frequency offset, and the divider edge moves by the
    ring's excess phase over the cycle divided by the ring frequency.
    """

    def __init__(self, parameters, phase_error_s, vctrl_offset_v, cz_offset_v=None):
        if not isinstance(parameters, LoopParameters):
            raise LoopError("parameters must be LoopParameters")
        self.parameters = parameters
        self.phase_error_s = self._finite("phase_error_s", phase_error_s)
        self.vctrl_offset_v = self._finite("vctrl_offset_v", vctrl_offset_v)
        self.cz_offset_v = self.vctrl_offset_v if cz_offset_v is None else self._finite("cz_offset_v", cz_offset_v)
        self.cycles = 0

        p = parameters
        gain = p.kvco / (p.ratio * p.f_ref)
        # state (vctrl, vcz, advance of the feedback edge in s), input current
        self._system = np.array([[-1 / (p.rz * p.cp), 1 / (p.rz * p.cp), 0.0, 1 / p.cp],
                                 [1 / (p.rz * p.cz), -1 / (p.rz * p.cz), 0.0, 0.0],
                                 [gain, 0.0, 0.0, 0.0],
                                 [0.0, 0.0, 0.0, 0.0]])
        self._cache = {}

    @staticmethod
    def _finite(name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise LoopError(f"{name} must be a finite number, not {value!r}")
        return float(value)

    def _advance(self, state, current, seconds):
        if seconds <= 0:
            return state
        key = round(seconds * 1e18)
        if key not in self._cache:
            self._cache[key] = expm(self._system * seconds)
        return (self._cache[key] @ np.array([*state, current]))[:3]

    def pump_charge(self, phase_error_s):
        """Net charge of one cycle (C), the error term and the on-time term."""
        p = self.parameters
        up, down = p.i0 * (1 + p.mismatch / 2), p.i0 * (1 - p.mismatch / 2)
        width = p.width(phase_error_s)
        alone = up * width if phase_error_s >= 0 else down * width
        return alone + p.mismatch * p.i0 * p.on_time_s

    def step(self):
        """Runs one reference cycle and returns the phase error of the next one."""
        p = self.parameters
        error = self.phase_error_s
        width = abs(error)
        if p.delay_s + width + p.on_time_s >= p.period:
            raise LoopError(f"phase error {error * 1e12:.1f} ps lies outside the detector's range")
        up, down = p.i0 * (1 + p.mismatch / 2), p.i0 * (1 - p.mismatch / 2)
        alone = up if error >= 0 else -down
        # measured charge of the cycle, spread over the error's own width
        if width > 0:
            alone *= p.width(error) / error

        state = np.array([self.vctrl_offset_v, self.cz_offset_v, 0.0])
        state = self._advance(state, 0.0, p.delay_s)
        state = self._advance(state, alone, width)
        state = self._advance(state, p.mismatch * p.i0, p.on_time_s)
        state = self._advance(state, 0.0, p.period - p.delay_s - width - p.on_time_s)

        self.vctrl_offset_v, self.cz_offset_v = float(state[0]), float(state[1])
        self.phase_error_s = error - float(state[2])
        self.cycles += 1
        return self.phase_error_s

    def run(self, cycles):
        """Phase errors of the next cycles, the present one first."""
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
            raise LoopError(f"cycles must be a whole number above zero, not {cycles!r}")
        errors = [self.phase_error_s]
        for _ in range(cycles - 1):
            errors.append(self.step())
        return np.array(errors)


def static_phase_error_s(parameters):
    """Settled phase error, where the error term cancels the mismatch charge of the on-time."""
    p = parameters
    if p.mismatch == 0:
        return 0.0
    up, down = p.i0 * (1 + p.mismatch / 2), p.i0 * (1 - p.mismatch / 2)
    charge = p.mismatch * p.i0 * p.on_time_s
    width = -charge / up if charge < 0 else -charge / down
    if not p.width_curve:
        return width
    errors, widths = checked_curve(p.width_curve)
    return float(np.interp(width, widths, errors))


def phase_step_response(parameters, phase_error_s, cycles, vctrl_offset_v=0.0):
    """Phase error at each reference edge after a step of phase, from a loop at rest."""
    return PhaseLoop(parameters, phase_error_s, vctrl_offset_v).run(cycles)


def settling_cycles(errors, settled_s, tolerance_s):
    """First cycle from which every error stays within tolerance of the settled error, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise LoopError("no usable phase errors")
    outside = np.nonzero(np.abs(errors - settled_s) > tolerance_s)[0]
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return None if first >= errors.size else first
