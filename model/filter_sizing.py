# ============================================================================
# filter_sizing.py    Closed-form sizing of the second-order loop filter
# ============================================================================

# The equations follow A. A. Zaytsev, "Study of the impact of process
# variations of an integrated loop filter on a PLL frequency synthesizer's
# performance" (in Russian), MIET, Tables 1 to 5, parallel form of its Fig. 2b.
# That paper writes the loop gain with the product I0*K_VCO. Here the PFD gain
# is I0/2pi and the VCO gain 2pi*KVCO, so the product is i0 * kvco_hz_per_v.

import math
import numbers

import numpy as np
from scipy.optimize import brentq

# Crossover search range, ten points a decade
SEARCH_LOW_HZ  = 1e-3
SEARCH_HIGH_HZ = 1e15
SEARCH_POINTS  = 181


class SizingError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be finite and above zero, not {value!r}")
    return value


def _delay(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"delay_s must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise SizingError(f"delay_s must be finite and not negative, not {value!r}")
    return value


def _wlf(value):
    value = _positive("wlf", value)
    if value <= 1:
        raise SizingError(f"wlf is pole over zero and must exceed 1, not {value!r}")
    return value


def _frequencies(f_hz):
    raw = np.asarray(f_hz)
    if raw.dtype.kind not in "iuf":
        raise SizingError(f"f_hz must be real numbers, not {f_hz!r}")
    f_hz = raw.astype(float)
    if f_hz.size == 0 or not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise SizingError("f_hz must be finite and above zero")
    return f_hz


# ----------------------------------------------------------------------------
# Filter at its phase peak
# ----------------------------------------------------------------------------

def peak_phase_deg(wlf):
    """Largest phase lead of the filter, phi_0LF = arcsin((W - 1) / (W + 1))."""
    wlf = _wlf(wlf)
    return math.degrees(math.asin((wlf - 1) / (wlf + 1)))


def wlf_for_phase(phase_deg):
    """Pole-to-zero ratio that gives a peak lead, W = (1 + sin phi) / (1 - sin phi)."""
    phase_deg = _positive("phase_deg", phase_deg)
    if phase_deg >= 90:
        raise SizingError(f"phase_deg must lie below 90, not {phase_deg!r}")
    sine = math.sin(math.radians(phase_deg))
    return (1 + sine) / (1 - sine)


def filter_phase_deg(f_hz, zero_hz, pole_hz):
    """Lead of the filter over its integrator, arctan(f / f_Z) - arctan(f / f_P)."""
    f_hz = _frequencies(f_hz)
    zero_hz = _positive("zero_hz", zero_hz)
    pole_hz = _positive("pole_hz", pole_hz)
    return np.degrees(np.arctan(f_hz / zero_hz) - np.arctan(f_hz / pole_hz))


def phase_loss_deg(wlf, factor):
    """Lead lost when the crossover sits at factor times the peak frequency."""
    wlf = _wlf(wlf)
    factor = _positive("factor", factor)

    # Peak normalised to 1, zero at 1/sqrt(W), pole at sqrt(W)
    zero = 1 / math.sqrt(wlf)
    pole = math.sqrt(wlf)
    return peak_phase_deg(wlf) - float(filter_phase_deg(factor, zero, pole))


def peak_frequency_hz(rz, cz, cp):
    """omega_0LF = sqrt((CP + CZ) / CP) / (RZ * CZ), the geometric mean of zero and pole."""
    rz = _positive("rz", rz)
    cz = _positive("cz", cz)
    cp = _positive("cp", cp)
    return math.sqrt((cp + cz) / cp) / (rz * cz) / (2 * math.pi)


def impedance(f_hz, rz, cz, cp):
    """Z(s) = (s + omega_Z) / (s * CP * (s + omega_P)) of CP parallel to RZ plus CZ."""
    f_hz = _frequencies(f_hz)
    rz = _positive("rz", rz)
    cz = _positive("cz", cz)
    cp = _positive("cp", cp)

    omega_zero = 1 / (rz * cz)
    omega_pole = omega_zero * (1 + cz / cp)
    s = 2j * math.pi * f_hz
    return (s + omega_zero) / (s * cp * (s + omega_pole))


# ----------------------------------------------------------------------------
# Sizing with the crossover at the peak
# ----------------------------------------------------------------------------

def size_filter(crossover_hz, wlf, i0, kvco_hz_per_v, n):
    """RZ, CZ and CP that put the unity-gain crossover on the filter's phase peak."""
    crossover_hz = _positive("crossover_hz", crossover_hz)
    wlf = _wlf(wlf)
    i0 = _positive("i0", i0)
    kvco_hz_per_v = _positive("kvco_hz_per_v", kvco_hz_per_v)
    n = _positive("n", n)

    omega_0lf = 2 * math.pi * crossover_hz
    pfd_gain = i0 / (2 * math.pi)
    kv = 2 * math.pi * kvco_hz_per_v

    # A_0LF * K_VCO / N = omega_0LF, with A_0LF = I0 * RZ * (W - 1) / W
    rz = omega_0lf * n / (pfd_gain * kv) * wlf / (wlf - 1)
    cz = math.sqrt(wlf) / (omega_0lf * rz)
    cp = cz / (wlf - 1)

    return {
        "rz":             rz,
        "cz":             cz,
        "cp":             cp,
        "zero_hz":        crossover_hz / math.sqrt(wlf),
        "pole_hz":        crossover_hz * math.sqrt(wlf),
        "peak_phase_deg": peak_phase_deg(wlf),
    }


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop(f_hz, rz, cz, cp, i0, kvco_hz_per_v, n, delay_s=0.0):
    """Loop gain (I0 / 2pi) * Z(s) * (2pi * KVCO) / (N * s) * exp(-s * T)."""
    scalar = np.ndim(f_hz) == 0
    f_hz = _frequencies(f_hz)
    i0 = _positive("i0", i0)
    kvco_hz_per_v = _positive("kvco_hz_per_v", kvco_hz_per_v)
    n = _positive("n", n)
    delay_s = _delay(delay_s)

    s = 2j * math.pi * f_hz
    pfd_gain = i0 / (2 * math.pi)
    kv = 2 * math.pi * kvco_hz_per_v
    gain = pfd_gain * impedance(f_hz, rz, cz, cp) * kv / (n * s) * np.exp(-s * delay_s)
    return complex(gain) if scalar else gain


def crossover_and_margin(rz, cz, cp, i0, kvco_hz_per_v, n, delay_s=0.0):
    """Unity-gain frequency in Hz and the phase margin there in degrees."""
    delay_s = _delay(delay_s)

    def log_gain(log_f):
        return math.log(abs(open_loop(10.0 ** log_f, rz, cz, cp, i0, kvco_hz_per_v, n)))

    # |L| falls monotonically, so the first sign change brackets the one root
    grid = np.linspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), SEARCH_POINTS)
    levels = np.array([log_gain(point) for point in grid])
    change = np.nonzero((levels[:-1] > 0) & (levels[1:] <= 0))[0]
    if change.size == 0:
        raise SizingError(f"no unity-gain crossing between {SEARCH_LOW_HZ:g} and {SEARCH_HIGH_HZ:g} Hz")
    start = change[0]
    crossover_hz = 10.0 ** brentq(log_gain, grid[start], grid[start + 1], xtol=1e-12, rtol=1e-14)

    # Delay phase added apart, to keep it unwrapped
    undelayed = open_loop(crossover_hz, rz, cz, cp, i0, kvco_hz_per_v, n)
    margin_deg = 180 + math.degrees(np.angle(undelayed)) - 360 * crossover_hz * delay_s
    return crossover_hz, margin_deg
