# ============================================================================
# jitter.py    Random jitter sums of the loop's noise sources
# ============================================================================

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every figure here is an estimate from the ring's impulse
# sensitivity and from .noise. The kit's model cards set no noise parameters,
# so BSIM-CMG's default thermal and flicker noise apply.

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model import filter_sizing
from model.filter_values import filter_values
from model.loop import LoopParameters, crossover_and_margin, open_loop_gain

BAND_HZ = (1e4, 1e8)
GRID_POINTS = 400            # a decade, for the integral
BOLTZMANN = 1.380649e-23
KINDS = ("vco", "reference", "pump", "filter")
F_REF = 250e6
RATIO = 31
UNIT_CURRENT = 100e-6 / 64   # one pump code step
DESIGN_CROSSOVER = 9.5e6

# Architecture section 5, ps rms at the design crossover
BUDGET_PS = {"ring": 1.0, "bias": 0.8, "pump": 0.8, "rz": 0.5, "pfd_divider": 0.5}
BUDGET_GROUPS = {"ring": ("ring_thermal", "ring_flicker"), "bias": ("bias_vbn", "bias_vbp"), "pump": ("pump",),
                 "rz": ("rz",), "pfd_divider": ("pfd", "divider")}


class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    """One noise source and where it enters the loop.

    kind vco: open-loop phase noise of the ring (rad^2/Hz); reference: timing noise of the PFD's
    edges (s^2/Hz); pump: current noise into the filter node (A^2/Hz); filter: voltage noise in
    series with RZ (V^2/Hz). Densities are one-sided.
    """
    name: str
    kind: str
    frequency_hz: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise JitterError(f"source kind is one of {', '.join(KINDS)}, not {self.kind!r}")
        frequencies = np.asarray(self.frequency_hz, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
            raise JitterError(f"{self.name}: needs two or more frequencies, each with one density")
        if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
            raise JitterError(f"{self.name}: holds a value that is not finite")
        if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
            raise JitterError(f"{self.name}: frequencies must be positive and rising")
        if np.any(density < 0):
            raise JitterError(f"{self.name}: a noise density is negative")
        object.__setattr__(self, "frequency_hz", frequencies)
        object.__setattr__(self, "density", density)

    def at(self, frequencies):
        """Density at other frequencies inside the measured span, interpolated on log scales."""
        frequencies = np.asarray(frequencies, dtype=float)
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        if frequencies.min() < low * (1 - 1e-9) or frequencies.max() > high * (1 + 1e-9):
            raise JitterError(f"{self.name}: measured from {low:g} to {high:g} Hz only")
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequency_hz), np.log(floor)))


@dataclass
class Measurement:
    sources: list
    figures: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Loop shaping and the integral
# ----------------------------------------------------------------------------

def output_factor(kind, parameters, frequencies):
    """|H|^2 from a source of the given kind to the output phase (rad^2 per density unit)."""
    if kind not in KINDS:
        raise JitterError(f"source kind is one of {', '.join(KINDS)}, not {kind!r}")
    p = parameters
    gain = open_loop_gain(p, frequencies)
    if kind == "vco":
        return np.abs(1 / (1 + gain)) ** 2
    if kind == "reference":
        output = 2 * np.pi * p.ratio * p.f_ref
        return output ** 2 * np.abs(gain / (1 + gain)) ** 2
    s = 2j * np.pi * frequencies
    forward = filter_sizing.impedance(frequencies, p.rz, p.cz, p.cp) * 2 * np.pi * p.kvco / s
    factor = np.abs(forward / (1 + gain)) ** 2
    if kind == "filter":
        factor = factor / np.abs(p.rz + 1 / (s * p.cz)) ** 2
    return factor


def grid(band=BAND_HZ, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high or not math.isfinite(high):
        raise JitterError(f"band {band!r} must rise from above zero")
    count = max(2, int(math.ceil(math.log10(high / low) * points)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated_ps(frequencies, phase_noise, carrier):
    """rms jitter (ps) of a one-sided phase noise density (rad^2/Hz) over the given frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != phase_noise.shape or frequencies.size < 2:
        raise JitterError("the integral needs two or more frequencies, each with one density")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("the integral needs rising frequencies and finite densities that are not negative")
    if not carrier > 0:
        raise JitterError("the carrier frequency must be positive")
    return 1e12 * math.sqrt(np.trapezoid(phase_noise, frequencies)) / (2 * np.pi * carrier)


def integrate(sources, parameters, band=BAND_HZ):
    """Output phase noise of each source through the loop, and the rms jitter over the band."""
    if isinstance(sources, Measurement):
        sources = sources.sources
    sources = list(sources)
    if not sources or not all(isinstance(source, Source) for source in sources):
        raise JitterError("integrate needs one or more Source")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise JitterError("two sources carry the same name")
    if not isinstance(parameters, LoopParameters):
        raise JitterError("parameters must be LoopParameters")
    frequencies = grid(band)
    carrier = parameters.ratio * parameters.f_ref
    spectra, by_source = {}, {}
    for source in sources:
        spectra[source.name] = source.at(frequencies) * output_factor(source.kind, parameters, frequencies)
        by_source[source.name] = integrated_ps(frequencies, spectra[source.name], carrier)
    total = integrated_ps(frequencies, sum(spectra.values()), carrier)
    return {"jitter_ps": total, "by_source_ps": by_source, "frequency_hz": frequencies, "phase_noise": spectra}


# ----------------------------------------------------------------------------
# Supply noise
# ----------------------------------------------------------------------------

SUPPLY_BAND_HZ = (1e5, 1e9)  # flat supply noise of the datasheet's statement
BIAS_CORNER_HZ = 64e3        # ring's bias low-pass


def supply_sensitivity(frequencies, held, following=None, corner_hz=BIAS_CORNER_HZ):
    """Magnitude of the ring's supply sensitivity (Hz/V) at each frequency.

    Below the bias low-pass the bias follows the supply and the ring moves by following; above it
    the bias is held and the ring moves by held. Without following the bias is held at every
    frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    following = held if following is None else following
    values = (held, following, corner_hz)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise JitterError("supply sensitivities and the bias corner must be finite numbers")
    if held <= 0 or following <= 0 or corner_hz <= 0:
        raise JitterError("supply sensitivities and the bias corner must be above zero")
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise JitterError("the sensitivity needs frequencies above zero")
    return np.abs(held + (following - held) / (1 + 1j * frequencies / corner_hz))


def supply_phase_noise(frequencies, density, sensitivity, high_pass):
    """Output phase noise (rad^2/Hz) of a supply noise density (V/sqrt(Hz)) through the ring's
    sensitivity (Hz/V) and the loop's |1 - H|^2, all given at each frequency."""
    arrays = [np.asarray(value, dtype=float) for value in (frequencies, density, sensitivity, high_pass)]
    frequencies = arrays[0]
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise JitterError("supply noise needs two or more frequencies")
    try:
        frequencies, density, sensitivity, high_pass = np.broadcast_arrays(*arrays)
    except ValueError as error:
        raise JitterError(f"supply noise inputs do not match the frequencies: {error}") from error
    if not all(np.all(np.isfinite(value)) for value in (frequencies, density, sensitivity, high_pass)):
        raise JitterError("a supply noise input is not finite")
    if np.any(frequencies <= 0) or np.any(density < 0) or np.any(sensitivity < 0) or np.any(high_pass < 0):
        raise JitterError("supply noise needs frequencies above zero and values that are not negative")
    return (sensitivity * density / frequencies) ** 2 * high_pass


def supply_jitter_ps(parameters, density, held, following=None, corner_hz=BIAS_CORNER_HZ,
                     noise_band=SUPPLY_BAND_HZ, band=BAND_HZ):
    """rms jitter (ps) over band from a flat supply density (V/sqrt(Hz)) that spans noise_band.

    The ring integrates its frequency noise into phase, and the loop passes the ring's phase to the
    output through 1 - H, so only the overlap of the two bands counts.
    """
    if not isinstance(parameters, LoopParameters):
        raise JitterError("parameters must be LoopParameters")
    if not (isinstance(density, (int, float)) and math.isfinite(density) and density >= 0):
        raise JitterError(f"the supply density {density!r} must be finite and not negative")
    low, high = max(noise_band[0], band[0]), min(noise_band[1], band[1])
    if not low < high:
        raise JitterError(f"the supply noise {noise_band!r} lies outside the jitter's band {band!r}")
    frequencies = grid((low, high))
    sensitivity = supply_sensitivity(frequencies, held, following, corner_hz)
    high_pass = output_factor("vco", parameters, frequencies)
    phase_noise = supply_phase_noise(frequencies, density, sensitivity, high_pass)
    return integrated_ps(frequencies, phase_noise, parameters.ratio * parameters.f_ref)


def doubling_density(parameters, other_ps, held, following=None, corner_hz=BIAS_CORNER_HZ,
                     noise_band=SUPPLY_BAND_HZ, band=BAND_HZ):
    """Flat supply density (V/sqrt(Hz)) that doubles the jitter of every other source.

    The sources add in power, so the supply alone must give sqrt(3) times other_ps. The supply's
    jitter grows in proportion to its density.
    """
    if not (isinstance(other_ps, (int, float)) and math.isfinite(other_ps) and other_ps > 0):
        raise JitterError(f"the jitter of the other sources {other_ps!r} must be above zero")
    unit = supply_jitter_ps(parameters, 1.0, held, following, corner_hz, noise_band, band)
    if not unit > 0:
        raise JitterError("the supply gives no jitter in the band")
    return math.sqrt(3) * other_ps / unit


# ----------------------------------------------------------------------------
# Edge noise arithmetic
# ----------------------------------------------------------------------------

def edge_timing_noise(thermal, flicker, slope, current, vdd, rate):
    """Timing noise density (s^2/Hz, one-sided) of an edge that repeats at rate.

    The node's short-circuit noise current is integrated onto it while it slews half the supply,
    so an edge's white variance is (S/2) t_w / I^2, with t_w = (vdd/2)/slope and I the current that
    slews it. Slow (flicker) noise moves every edge alike, by t_w/I per ampere.
    """
    thermal = float(thermal)
    flicker = np.asarray(flicker, dtype=float)
    values = (thermal, slope, current, vdd, rate)
    if not all(math.isfinite(value) for value in values) or not np.all(np.isfinite(flicker)):
        raise JitterError("edge noise input holds a value that is not finite")
    if thermal < 0 or np.any(flicker < 0) or slope == 0 or current == 0 or vdd <= 0 or rate <= 0:
        raise JitterError("edge noise needs densities that are not negative and a slope, current, "
                          "supply and rate that are not zero")
    window = 0.5 * vdd / abs(slope)
    return thermal * window / (current ** 2 * rate) + flicker * window ** 2 / current ** 2


def duty_cycled(thermal, flicker, duty):
    """Density of a noise current switched on for a fraction duty of every cycle, at low frequency."""
    if not 0 < duty < 1:
        raise JitterError(f"duty must lie between 0 and 1, not {duty!r}")
    return duty * np.asarray(thermal, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


# ----------------------------------------------------------------------------
# Design loop and budget
# ----------------------------------------------------------------------------

def design_parameters(corner, kvco, on_time_s=0.0, delay_s=100e-12):
    """The loop as calibration aims to set it at this corner: pump current at the design crossover,
    and the largest delay from reference to pump that the loop design allows."""
    values = filter_values(corner.r_scale, corner.c_scale)

    def crossover(i0):
        trial = LoopParameters(i0=i0, kvco=kvco, rz=values["rz"], cz=values["cz"], cp=values["cp"], ratio=RATIO,
                               f_ref=F_REF, delay_s=delay_s, on_time_s=on_time_s)
        return crossover_and_margin(trial)[0] - DESIGN_CROSSOVER

    i0 = brentq(crossover, 1e-6, 1e-3, xtol=1e-9)
    return LoopParameters(i0=i0, kvco=kvco, rz=values["rz"], cz=values["cz"], cp=values["cp"], ratio=RATIO,
                          f_ref=F_REF, delay_s=delay_s, on_time_s=on_time_s)


def budget_rows(by_source):
    """Jitter of each group of the architecture's budget, root sum of squares of its sources."""
    return {group: math.sqrt(sum(by_source[name] ** 2 for name in names if name in by_source))
            for group, names in BUDGET_GROUPS.items()}
