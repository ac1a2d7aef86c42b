# ============================================================================
# measure.py    Edge, frequency and phase measurements on waveforms
# ============================================================================

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses level, interpolated, on rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    time, signal = _checked(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, skip=2, least=4):
    """Mean frequency over whole rising-edge periods, after skipping the first edges."""
    edges = crossings(time, signal, level)[skip:]
    if edges.size < least + 1:
        raise MeasurementError(f"only {edges.size} usable rising edges, {least + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """For every reference edge, the nearest feedback edge minus it (positive: feedback late)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to compare")
    for edges in (reference_edges, feedback_edges):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edge times must be finite and rising")
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, feedback_edges.size - 1)
    if feedback_edges.size == 1:
        index = np.zeros_like(index)
        nearest = feedback_edges[index]
    else:
        before, after = feedback_edges[index - 1], feedback_edges[index]
        nearest = np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before)
    return nearest - reference_edges


def average(time, signal, start, stop):
    """Time average of a sampled signal between start and stop, by the trapezoid rule."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def _windowed_spectrum(time, signal, offset, start, stop, points):
    """Blackman-windowed magnitude spectrum over whole offset periods ending at stop, and its bins."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    periods = math.floor((stop - start) * offset + 0.01)
    if periods < 8:
        raise MeasurementError("the window holds fewer than eight offset periods")
    start = stop - periods / offset
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.blackman(points)))
    return spectrum, np.fft.rfftfreq(points, grid[1] - grid[0]), periods


def tone_dbc(time, signal, offset, carrier, start, stop, points=1 << 16):
    """Level of the sidebands at carrier ± offset against the carrier, in dBc, from a windowed FFT.

    The window is cut to a whole number of offset periods, ending at stop, so the sidebands fall on bins.
    """
    spectrum, bins, _ = _windowed_spectrum(time, signal, offset, start, stop, points)

    def peak(frequency):
        # one bin either side, so the carrier's main lobe (three bins) stays out of the sideband
        near = np.abs(bins - frequency) <= 1.01 * (bins[1] - bins[0])
        if not near.any():
            raise MeasurementError(f"{frequency:g} Hz lies outside the spectrum")
        return spectrum[near].max()

    main = peak(carrier)
    if main <= 0:
        raise MeasurementError("no carrier in the spectrum")
    side = max(peak(carrier - offset), peak(carrier + offset))
    return 20 * np.log10(max(side, 1e-30) / main)


def spur_other_dbc(time, signal, offset, carrier, start, stop, points=1 << 16, lobe=3):
    """Largest spur between carrier - offset and carrier + offset that is neither the carrier nor a sideband, in dBc.

    The window is the one of tone_dbc. Bins closer than lobe (the Blackman main lobe's half-width) to
    the carrier's peak bin or to either sideband are left out, so what remains is spurs at other offsets.
    """
    spectrum, bins, periods = _windowed_spectrum(time, signal, offset, start, stop, points)
    step = bins[1] - bins[0]
    guess = int(round(carrier / step))
    if not (lobe <= guess - periods and guess + periods + lobe < bins.size):
        raise MeasurementError(f"{carrier:g} Hz and its sidebands lie outside the spectrum")
    center = guess - 1 + int(np.argmax(spectrum[guess - 1:guess + 2]))
    main = spectrum[center]
    if main <= 0:
        raise MeasurementError("no carrier in the spectrum")
    away = np.arange(lobe, periods - lobe + 1)
    if away.size == 0:
        raise MeasurementError(f"{periods} offset periods leave no bin between the carrier and its sidebands")
    other = max(spectrum[center - away].max(), spectrum[center + away].max())
    return 20 * np.log10(max(other, 1e-30) / main)
