# ============================================================================
# osc.py    Ring oscillator band and tuning-range bench
# ============================================================================

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ngspice, pfd

BANDS = range(16)
TAPS = 32
TAP_POINTS = (0, 10, 21, 31)
TARGETS_GHZ = tuple(0.25 * ratio for ratio in range(24, 32))
TAP_LEAST, TAP_GREATEST = 4, 28
PUSH_TAPS = (TAP_LEAST, 16, TAP_GREATEST)
PUSH_STEP = 0.05
STOP_NS = 2.5
SETTLE_NS = 0.4
STEP_PS = 1.5
# Band decks at once. Sign-off starts its benches in the order of the
# specification's rows, so the loop bench of the third corner starts when the
# first oscillator bench ends, and the bands run four at a time.
JOBS = 4

# ring bias settling from bias-up
START_BAND = 8
START_TAP = 16
RAMP_US = 1.0
START_STOP_US = 80.0
BIAS_SHARE = 0.01
FREQUENCY_BAND = 0.0025

# tracking DAC and drift square
TRACK_TAP = 16
TRACK_TOP = 2 ** ngspice.TRACK_BITS - 1
TRACK_FIXED = 192             # Nvco's 24 fins in the DAC's eighth-fin steps
# Adjacent codes at both ends and at the major carry. The stacks of the three lowest bits carry into the
# first whole fin between codes 7 and 8, at the end where a step moves the ring most.
STEP_PAIRS = ((0, 1), (7, 8), (511, 512), (1022, 1023))
SQUARE = ((0.735, -40.0), (0.665, 125.0), (0.665, -40.0), (0.735, 125.0))
HOLD_TOLERANCE = 0.25         # % of frequency, half the largest step allowed
SUPPLY_STEP = 0.01
TRACK_CPU_S = 100
# The ring settles over about 1.2 ns from its enable, so the step comes after that.
STEP_SETTLED_NS = 1.2
STEP_AT_NS = 2.4
STEP_EDGE_NS = 0.02
STEP_STOP_NS = 3.8
STEP_SETTLE_NS = 0.2


class BandError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tuning-curve arithmetic
# ----------------------------------------------------------------------------

def tap_voltage(tap, vdd):
    """Control voltage of a tap: 32 even steps over 0.15 V .. vdd - 0.15 V."""
    return 0.15 + tap * (vdd - 0.3) / (TAPS - 1)


def _checked_curve(curve):
    taps, frequencies = (np.asarray(part, dtype=float) for part in curve)
    if taps.ndim != 1 or taps.shape != frequencies.shape or taps.size < 2:
        raise BandError("a curve needs two or more taps with one frequency each")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise BandError("a curve holds a frequency that is missing or not positive")
    if np.any(np.diff(taps) <= 0):
        raise BandError("taps of a curve do not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise BandError("frequency does not rise with the control voltage")
    return taps, frequencies


def overlaps_pct(curves):
    """Overlap of each band with the next slower one, in percent of the narrower span."""
    if len(curves) < 2:
        raise BandError("overlap needs two or more bands")
    ends = []
    for curve in curves:
        _, frequencies = _checked_curve(curve)
        ends.append((frequencies[0], frequencies[-1]))
    result = []
    for (low, high), (next_low, next_high) in zip(ends, ends[1:]):
        narrower = min(high - low, next_high - next_low)
        result.append(100.0 * (next_high - low) / narrower)
    return result


def tap_of(curve, frequency):
    """Tap at which a band reaches a frequency, by monotone interpolation (may lie outside 0..31)."""
    taps, frequencies = _checked_curve(curve)
    if frequency < frequencies[0]:
        slope = (taps[1] - taps[0]) / (frequencies[1] - frequencies[0])
        return taps[0] - (frequencies[0] - frequency) * slope
    if frequency > frequencies[-1]:
        slope = (taps[-1] - taps[-2]) / (frequencies[-1] - frequencies[-2])
        return taps[-1] + (frequency - frequencies[-1]) * slope
    return float(np.interp(frequency, frequencies, taps))


def nearest_band(curves, frequency):
    """The band whose middle-tap frequency lies nearest the target, and the target's tap in it."""
    middle = (TAPS - 1) / 2
    taps = [tap_of(curve, frequency) for curve in curves]
    band = int(np.argmin([abs(tap - middle) for tap in taps]))
    return band, taps[band]


def target_taps(curves, targets=TARGETS_GHZ):
    """For every target, its nearest band and tap; the least and greatest tap over all targets."""
    if not targets:
        raise BandError("no targets")
    placed = [nearest_band(curves, target) for target in targets]
    taps = [tap for _, tap in placed]
    return placed, min(taps), max(taps)


def steps_pct(curves):
    """Step from each band to the next slower one at equal taps, in percent, the larger of the two ends."""
    if len(curves) < 2:
        raise BandError("steps need two or more bands")
    checked = [_checked_curve(curve) for curve in curves]
    result = []
    for (taps, fast), (next_taps, slow) in zip(checked, checked[1:]):
        if not np.array_equal(taps, next_taps):
            raise BandError("bands were measured at different taps")
        result.append(100.0 * float(np.max(fast / slow - 1.0)))
    return result


def local_slope(curve, frequency, vdd):
    """Slope df/dv at a frequency, from the two measured taps around it, in frequency per volt."""
    taps, frequencies = _checked_curve(curve)
    index = int(np.clip(np.searchsorted(frequencies, frequency), 1, taps.size - 1))
    step = tap_voltage(taps[index], vdd) - tap_voltage(taps[index - 1], vdd)
    return (frequencies[index] - frequencies[index - 1]) / step


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def replica_lines(control="vctrl"):
    """The replica on the ring's vbn and band code with its prescaler and the logic's input pin, on
    supplies of their own (Vrep, Vpre) so that their currents read apart from the ring's."""
    return f"""
* replica, prescaler and the counter's clock pin
Vrep vdd_rep 0 {{vdd}}
Vpre vdd_pre 0 {{vdd}}
Xrep vdd_rep 0 vbn {control} en band3 band2 band1 band0 rep_out pll_vco_rep
Xpre vdd_pre 0 rep_out en pre_out pll_prescale
Npre_load_p pre_load pre_out vdd_load vdd_load pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Npre_load_n pre_load pre_out 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Cw_vbn_rep vbn 0 {{1f*wire_scale}}
Cw_pre_load pre_load 0 {{0.15f*wire_scale}}
"""


def band_deck(corner, band, voltages, stem, extra="", codes=None, supply_step=None, code=ngspice.TRACK_NOMINAL,
              replica=False, replica_control="vctrl"):
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    vdd = corner.vdd
    cells = ["pll_bias", "pll_trkdac", "pll_vco", "pll_buffer", "pll_div23_tspc"]
    if replica:
        if supply_step is not None:
            raise BandError("the replica runs on a steady supply")
        cells += ["pll_vco_rep", "pll_prescale"]
        extra = replica_lines(replica_control) + extra
    supply, stop = f"{vdd:g}", STOP_NS + 0.12 * band
    if supply_step is not None:
        supply = f"pwl(0 {vdd:g} {STEP_AT_NS:g}n {vdd:g} {STEP_AT_NS + STEP_EDGE_NS:g}n {vdd + supply_step:g})"
        stop = STEP_STOP_NS
    body = f"""
* supplies
Vring vdd_ring 0 {supply}
Vload vdd_load 0 {supply}

* bias and control
Xbias vdd_load 0 amp_load ib_vco pump_load vbp pll_bias
{ngspice.tracking_dac("Xtrack", "vdd_load", "0", "vbp", "ib_vco")}
{ngspice.tracking_ties(code, level=vdd)}
Namp amp_load amp_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Npump pump_load pump_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Vctrl_src ctrl_src 0 {voltages[0]:g}
Rctrl ctrl_src vctrl 1k
Cctrl vctrl 0 0.45p

* band code and enable
Vb3 b3_src 0 {bits[0] * vdd:g}
Vb2 b2_src 0 {bits[1] * vdd:g}
Vb1 b1_src 0 {bits[2] * vdd:g}
Vb0 b0_src 0 {bits[3] * vdd:g}
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k
Ven en_src 0 pwl(0 0 20p 0 40p {vdd:g})
Ren en_src en_in 1k
Nen1n en_b en_in 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nen1p en_b en_in vdd_load vdd_load pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nen2n en en_b 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nen2p en en_b vdd_load vdd_load pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u

* ring and loads
Xvco vdd_ring 0 ib_vco vctrl en band3 band2 band1 band0 out vbn pll_vco
Xbuf vdd_load 0 out clk_out pll_buffer
Cload clk_out 0 20f
Xdiv vdd_load 0 out 0 vdd_load div_out div_mod pll_div23_tspc
{extra}
"""
    runs = []
    for index, voltage in enumerate(voltages):
        if codes is not None:
            runs.append(ngspice.tracking_alters(codes[index], vdd))
        runs.append(f"alter Vctrl_src dc = {voltage:.6g}\n"
                    f"tran {STEP_PS}p {stop:.3g}n 0 {STEP_PS}p\n"
                    f"wrdata {stem}_{index}.dat v(out) i(Vring)\n")
    control = "\n".join(runs)
    # The dynamic nodes of the TSPC divider cell float at DC, and at -40 C the operating point then
    # fails for some control voltages; 1 Tohm from every node to ground settles it.
    return ngspice.deck(f"osc band {band}", corner, body, cells=cells, control=control,
                        options="method=trap rshunt=1e12")


def run_band(corner, band, folder, voltages=None, stem=None, codes=None):
    """Frequency (Hz) and ring power (W) at the tap points of one band, or at the given vctrl (and
    tracking codes)."""
    voltages = voltages or [tap_voltage(tap, corner.vdd) for tap in TAP_POINTS]
    if codes is not None and len(codes) != len(voltages):
        raise BandError("one tracking code is needed for each vctrl")
    stem = stem or f"band{band:02d}"
    path = Path(folder) / stem
    pfd.run_shunted(band_deck(corner, band, voltages, stem, codes=codes), path, stem)
    frequencies, powers = [], []
    for index in range(len(voltages)):
        time, columns = ngspice.table(path / f"{stem}_{index}.dat", ["out", "current"])
        settled = time >= SETTLE_NS * 1e-9
        frequency = measure.frequency(time[settled], columns["out"][settled], corner.vdd / 2, skip=1, least=8)
        current = measure.average(time, -columns["current"], time[settled][0], time[-1])
        frequencies.append(frequency)
        powers.append(current * corner.vdd)
    return band, frequencies, powers


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------

def pushing_pct(low, high):
    """Frequency change in % from the low-supply run to the high-supply run, at each vctrl."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0 or not (np.all(low > 0) and np.all(high > 0)):
        raise BandError("pushing needs positive frequencies, one pair at each vctrl")
    return 100 * (high / low - 1)


def supply_pushing(corner, band, folder):
    """Pushing in % for a 5% supply step (2.5% either side of the corner), ring and bias together, with
    vctrl held at the corner's voltages of PUSH_TAPS."""
    voltages = [tap_voltage(tap, corner.vdd) for tap in PUSH_TAPS]

    def side(name, factor):
        moved = ngspice.Corner(**{**corner.__dict__, "vdd": corner.vdd * factor})
        return run_band(moved, band, folder, voltages, f"push_{name}")[1]

    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(side, ("low", "high"), (1 - PUSH_STEP / 2, 1 + PUSH_STEP / 2))
    return pushing_pct(low, high)


# ----------------------------------------------------------------------------
# Tracking DAC and drift
# ----------------------------------------------------------------------------

def _positive(*values):
    values = np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise BandError("a frequency, sensitivity or current is missing or not positive")
    return values


def tracking_current(code):
    """ib_vco at a tracking code over ib_vco at the nominal code, as the DAC is drawn."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TRACK_TOP:
        raise BandError(f"a tracking code is a whole number from 0 to {TRACK_TOP}, not {code!r}")
    return (TRACK_FIXED + code) / (TRACK_FIXED + ngspice.TRACK_NOMINAL)


def tracking_range_pct(nominal, top, bottom):
    """How far the DAC's top and bottom codes move the ring from the nominal code, in %."""
    nominal, top, bottom = _positive(nominal, top, bottom)
    if not bottom < nominal < top:
        raise BandError("the DAC's ends do not bracket its nominal code")
    return 100 * (top / nominal - 1), 100 * (1 - bottom / nominal)


def drift_pct(frequencies):
    """Pull needed over the drift square, up from its slowest point to its fastest and down the other way, in %."""
    frequencies = _positive(*frequencies)
    if frequencies.size < 2:
        raise BandError("drift needs two or more points")
    fastest, slowest = frequencies.max(), frequencies.min()
    return 100 * (fastest / slowest - 1), 100 * (1 - slowest / fastest)


def spare(range_pct, need_pct):
    """Range over need, less one (0.2 is a fifth to spare)."""
    if not (np.isfinite(range_pct) and np.isfinite(need_pct) and need_pct > 0):
        raise BandError("the drift to cover must be a positive number")
    return range_pct / need_pct - 1


def largest_step_pct(pairs):
    """Largest step over pairs of (frequency at a code, at the next code), in % of the lower."""
    if not pairs:
        raise BandError("no code steps")
    steps = []
    for low, high in pairs:
        low, high = _positive(low, high)
        if high <= low:
            raise BandError("the ring does not speed up by one code, so the DAC is not monotone there")
        steps.append(100 * (high / low - 1))
    return max(steps)


def held_code(codes, frequencies, target):
    """The code nearest the one that holds target, by linear interpolation between the measured codes
    around it, or from the nearest two where target lies beyond them, within the DAC's codes."""
    codes = np.asarray(codes, dtype=float)
    frequencies = _positive(*frequencies)
    if codes.size < 2 or codes.shape != frequencies.shape:
        raise BandError("holding needs two or more codes with one frequency each")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BandError("frequency does not rise with the tracking code")
    _positive(target)
    index = int(np.clip(np.searchsorted(frequencies, target), 1, codes.size - 1))
    slope = (codes[index] - codes[index - 1]) / (frequencies[index] - frequencies[index - 1])
    code = codes[index - 1] + (target - frequencies[index - 1]) * slope
    return int(np.clip(round(code), 0, TRACK_TOP))


def tap_sensitivity(below, above, span=2):
    """Frequency per tap from runs span taps apart."""
    below, above = _positive(below, above)
    if above <= below:
        raise BandError("frequency does not rise with the tap")
    return (above - below) / span


def exponent(sensitivity_calibrated, sensitivity_held, current_calibrated, current_held):
    """p in code = code_cal (I/I_cal)^p that holds code x sensitivity, the loop gain, as the tracker moves."""
    sensitivity_calibrated, sensitivity_held, current_calibrated, current_held = _positive(
        sensitivity_calibrated, sensitivity_held, current_calibrated, current_held)
    ratio = current_held / current_calibrated
    if abs(np.log(ratio)) < 0.02:
        raise BandError("the two currents lie too close to give an exponent")
    return float(-np.log(sensitivity_held / sensitivity_calibrated) / np.log(ratio))


def paired_frequency(edges):
    """Mean frequency over an even number of whole periods, since the divider's load makes every other period
    of the ring longer."""
    edges = np.asarray(edges, dtype=float)
    if edges.size % 2 == 0:
        edges = edges[1:]
    if edges.size < 7:
        raise BandError(f"only {edges.size} usable rising edges, 7 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def supply_sensitivity(time, signal, level, step_time, step, settle=STEP_SETTLE_NS * 1e-9):
    """Frequency change per volt across a supply step, from the whole periods before it and after it has
    settled."""
    if not (np.isfinite(step) and step != 0):
        raise BandError("the supply step must be a number other than zero")
    try:
        edges = measure.crossings(time, signal, level)
    except measure.MeasurementError as error:
        raise BandError(f"supply step: {error}") from error
    before = paired_frequency(edges[edges < step_time])
    after = paired_frequency(edges[edges > step_time + settle])
    return (after - before) / step


def square_corner(corner, vdd, temp):
    """The corner's process and passives at one end of the supply and temperature ranges, with a name of its
    own, so that the deck states its own temperature."""
    name = f"{corner.name}_{vdd:g}V_{temp:g}C".replace(".", "p").replace("-", "m")
    return ngspice.Corner(**{**corner.__dict__, "vdd": vdd, "temp": temp, "name": name})


def ring_runs(corner, band, folder, stem, taps, codes):
    """Frequencies at the taps and tracking codes given, one run each, in one deck."""
    voltages = [tap_voltage(tap, corner.vdd) for tap in taps]
    return run_band(corner, band, folder, voltages, stem, list(codes))[1]


def supply_step_run(corner, band, folder):
    stem = "supply_step"
    path = Path(folder) / stem
    text = band_deck(corner, band, [tap_voltage(TRACK_TAP, corner.vdd)], stem, supply_step=SUPPLY_STEP)
    pfd.run_shunted(text, path, stem)
    time, columns = ngspice.table(path / f"{stem}_0.dat", ["out", "current"])
    settled = time >= STEP_SETTLED_NS * 1e-9
    return supply_sensitivity(time[settled], columns["out"][settled], corner.vdd / 2 + SUPPLY_STEP / 2,
                              (STEP_AT_NS + STEP_EDGE_NS) * 1e-9, SUPPLY_STEP)


def tracking(corner, band, folder):
    """DAC range and steps, drift over the square, supply sensitivity and the sensitivity per tap with the
    frequency held by trk at both ends of the square."""
    nominal, taps = ngspice.TRACK_NOMINAL, (TRACK_TAP - 1, TRACK_TAP, TRACK_TAP + 1)
    codes = sorted({code for pair in STEP_PAIRS for code in pair} | {nominal})
    cold, hot = (square_corner(corner, *point) for point in SQUARE[:2])
    others = [square_corner(corner, *point) for point in SQUARE[2:]]

    with ThreadPoolExecutor(max_workers=2) as pool:
        at_codes = pool.submit(ring_runs, corner, band, folder, "track_codes", [TRACK_TAP] * len(codes), codes)
        step = pool.submit(supply_step_run, corner, band, folder)
        ends = [pool.submit(ring_runs, end, band, folder, f"square_{index}", taps + (STORED_GREATEST,), [nominal] * 4)
                for index, end in enumerate((cold, hot))]
        rest = [pool.submit(ring_runs, point, band, folder, f"square_{index + 2}", [TRACK_TAP, STORED_GREATEST],
                            [nominal] * 2)
                for index, point in enumerate(others)]
        frequency = dict(zip(codes, at_codes.result()))
        sensitivity_hz_per_v = step.result()
        cold_taps, hot_taps = (end.result() for end in ends)
        rest_taps = [point.result() for point in rest]
        square = [cold_taps[1], hot_taps[1]] + [point[0] for point in rest_taps]
        square_high = [cold_taps[3], hot_taps[3]] + [point[1] for point in rest_taps]

    found = {}
    up, down = tracking_range_pct(frequency[nominal], frequency[TRACK_TOP], frequency[0])
    need_up, need_down = drift_pct(square)
    found.update({"trk_range_up_pct": up, "trk_range_down_pct": down,
                  "trk_need_up_pct": need_up, "trk_need_down_pct": need_down,
                  "trk_spare_up": spare(up, need_up), "trk_spare_down": spare(down, need_down),
                  "trk_step_max_pct": largest_step_pct([(frequency[low], frequency[high]) for low, high in STEP_PAIRS])})

    # range at the square's own slowest and fastest ends
    points = [cold, hot] + others
    slowest, fastest = points[int(np.argmin(square))], points[int(np.argmax(square))]
    slowest_high = points[int(np.argmin(square_high))]
    need_up_high, _ = drift_pct(square_high)
    # first guesses from the power law of the ring's current at the corner, upward and downward
    rising = np.log(frequency[TRACK_TOP] / frequency[nominal]) / np.log(tracking_current(TRACK_TOP))
    falling = np.log(frequency[0] / frequency[nominal]) / np.log(tracking_current(0))

    def guess(target, start):
        power = rising if target > start else falling
        code = (TRACK_FIXED + nominal) * (target / start) ** (1 / power) - TRACK_FIXED
        return int(np.clip(round(code), 0, TRACK_TOP))

    def hold(end, index, start, target):
        """The code that holds target at tap TRACK_TAP, by up to two secant steps, and the frequencies of the
        taps around it there."""
        known, code = [(nominal, start)], guess(target, start)
        for attempt in range(2):
            if code in dict(known):
                break
            frequency_held = ring_runs(end, band, folder, f"hold_{index}_{attempt}", [TRACK_TAP], [code])[0]
            known.append((code, frequency_held))
            if abs(100 * (frequency_held / target - 1)) <= HOLD_TOLERANCE:
                break
            latest = sorted(known[-2:])
            code = held_code([k for k, _ in latest], [f for _, f in latest], target)
        code, frequency_held = min(known, key=lambda pair: abs(pair[1] / target - 1))
        below, above = ring_runs(end, band, folder, f"hold_{index}_taps", taps[::2], [code] * 2)
        return code, [below, frequency_held, above]

    with ThreadPoolExecutor(max_workers=2) as pool:
        top = pool.submit(ring_runs, slowest, band, folder, "square_top", [TRACK_TAP], [TRACK_TOP])
        top_high = pool.submit(ring_runs, slowest_high, band, folder, "square_top_high", [STORED_GREATEST], [TRACK_TOP])
        bottom = pool.submit(ring_runs, fastest, band, folder, "square_bottom", [TRACK_TAP], [0])
        holds = [pool.submit(hold, hot, 0, hot_taps[1], cold_taps[1]), pool.submit(hold, cold, 1, cold_taps[1], hot_taps[1])]
        top_up = 100 * (top.result()[0] / min(square) - 1)
        top_up_high = 100 * (top_high.result()[0] / min(square_high) - 1)
        bottom_down = 100 * (1 - bottom.result()[0] / max(square))
        (code_hot, held_hot), (code_cold, held_cold) = (run.result() for run in holds)

    cold_slope, hot_slope = tap_sensitivity(cold_taps[0], cold_taps[2]), tap_sensitivity(hot_taps[0], hot_taps[2])
    held_hot_slope, held_cold_slope = tap_sensitivity(held_hot[0], held_hot[2]), tap_sensitivity(held_cold[0], held_cold[2])
    exponent_up = exponent(cold_slope, held_hot_slope, 1.0, tracking_current(code_hot))
    exponent_down = exponent(hot_slope, held_cold_slope, 1.0, tracking_current(code_cold))
    found.update({
        "trk_range_up_at_slowest_pct": top_up, "trk_range_down_at_fastest_pct": bottom_down,
        "trk_spare_up_at_slowest": spare(top_up, need_up), "trk_spare_down_at_fastest": spare(bottom_down, need_down),
        "trk_need_up_high_tap_pct": need_up_high, "trk_range_up_at_slowest_high_tap_pct": top_up_high,
        "trk_spare_up_at_slowest_high_tap": spare(top_up_high, need_up_high),
        "trk_nominal_ghz": frequency[nominal] / 1e9,
        "supply_sensitivity_hz_per_v": sensitivity_hz_per_v,
        "trk_code_hot": code_hot, "trk_code_cold": code_cold,
        "trk_hold_error_pct": max(abs(100 * (held_hot[1] / cold_taps[1] - 1)),
                                  abs(100 * (held_cold[1] / hot_taps[1] - 1))),
        "trk_sensitivity_ratio_hot": held_hot_slope / cold_slope,
        "trk_sensitivity_ratio_cold": held_cold_slope / hot_slope,
        "trk_exponent_up": exponent_up, "trk_exponent_down": exponent_down,
        "trk_exponent_p": 0.5 * (exponent_up + exponent_down),
    })
    notes = [f"# drift square at tap {TRACK_TAP} of band {band}, vctrl on the tap (schematic): "
             + ", ".join(f"{point.vdd:g} V {point.temp:g} C {value / 1e9:.4f} GHz" for point, value in zip(points, square)),
             f"# drift square at tap {STORED_GREATEST}: "
             + ", ".join(f"{point.vdd:g} V {point.temp:g} C {value / 1e9:.4f} GHz" for point, value in zip(points, square_high))
             + f"; code {TRACK_TOP} at {slowest_high.vdd:g} V {slowest_high.temp:g} C {top_high.result()[0] / 1e9:.4f} GHz",
             f"# trk codes {', '.join(map(str, codes))}: "
             + ", ".join(f"{frequency[code] / 1e9:.4f}" for code in codes) + " GHz",
             f"# held at {hot.vdd:g} V {hot.temp:g} C by code {code_hot}, at {cold.vdd:g} V {cold.temp:g} C by code "
             f"{code_cold}; per tap {cold_slope / 1e6:.1f} -> {held_hot_slope / 1e6:.1f} MHz and "
             f"{hot_slope / 1e6:.1f} -> {held_cold_slope / 1e6:.1f} MHz"]
    return found, notes


# ----------------------------------------------------------------------------
# Ring bias settling
# ----------------------------------------------------------------------------

def bias_band(vbn, frequency, frequency_low, share=BIAS_SHARE, tolerance=FREQUENCY_BAND):
    """Half-width in volts of the vbn band that moves the ring by at most tolerance.

    frequency_low is the ring's frequency with vbn lower by share, so the ring is taken as linear in
    vbn over that step.
    """
    if not (np.isfinite(vbn) and vbn > 0):
        raise BandError(f"vbn must be positive ({vbn:g} V)")
    if not (np.isfinite(frequency) and np.isfinite(frequency_low) and frequency > frequency_low > 0):
        raise BandError("the ring must slow down with a lower bias")
    return tolerance * share * vbn / ((frequency - frequency_low) / frequency)


def settle_time(time, signal, band, tail=0.05):
    """Time after which the signal stays within band of its final value (mean of the last tail of the run)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 10 or np.any(np.diff(time) <= 0):
        raise BandError("time must rise over ten or more points, one value each")
    if not np.all(np.isfinite(signal)) or not (np.isfinite(band) and band > 0):
        raise BandError("the waveform and the band must be finite, the band positive")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = signal[last].mean()
    if np.ptp(signal[last]) > band / 4:
        raise BandError("the signal is still moving at the end of the run")
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if outside.size == 0:
        return float(time[0]), final
    if outside[-1] + 1 >= time.size:
        raise BandError("the signal is outside its band at the end of the run")
    return float(time[outside[-1] + 1]), final


def start_deck(corner, stem):
    """Bias and stopped ring from a ramped supply with every node at 0 V, as during the sequencer's wait."""
    bands = "\n".join(f"Rb{bit} {'vdd' if START_BAND >> bit & 1 else '0'} band{bit} 1k" for bit in (3, 2, 1, 0))
    body = f"""
Vsupply vdd 0 pwl(0 0 {RAMP_US:g}u {corner.vdd:g})
Xbias vdd 0 amp_load ib_vco pump_load vbp pll_bias
{ngspice.tracking_dac("Xtrack", "vdd", "0", "vbp", "ib_vco")}
{ngspice.tracking_ties(low='0')}
Namp amp_load amp_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Npump pump_load pump_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Vctrl_src ctrl_src 0 pwl(0 0 {RAMP_US:g}u {tap_voltage(START_TAP, corner.vdd):g})
Rctrl ctrl_src vctrl 1k
Cctrl vctrl 0 0.45p
{bands}
Ren 0 en 1k
Xvco vdd 0 ib_vco vctrl en band3 band2 band1 band0 out vbn pll_vco
"""
    control = (f"tran 1n {START_STOP_US:g}u 0 5n uic\n"
               f"wrdata {stem}.dat v(vbn)\n")
    return ngspice.deck("ring bias settling from bias-up", corner, body, cells=["pll_bias", "pll_trkdac", "pll_vco"],
                        control=control, options="method=trap")


def ring_at_bias(corner, vbn, folder, stem):
    """Frequency of the start band at the start tap with vbn set to a value at the start of the run.

    The ring's low-pass holds vbn for microseconds, so it stays where it was set for the few
    nanoseconds of the run.
    """
    path = Path(folder) / stem
    text = band_deck(corner, START_BAND, [tap_voltage(START_TAP, corner.vdd)], stem,
                     extra=f".ic v(vbn)={vbn:.9g}")
    ngspice.run(text, path, stem)
    time, columns = ngspice.table(path / f"{stem}_0.dat", ["out", "current"])
    settled = time >= SETTLE_NS * 1e-9
    return measure.frequency(time[settled], columns["out"][settled], corner.vdd / 2, skip=1, least=8)


def ring_start(corner, folder):
    """Settling time of vbn from bias-up into the band that moves the ring by FREQUENCY_BAND."""
    path = Path(folder) / "start"
    ngspice.run(start_deck(corner, "start"), path, "start")
    time, columns = ngspice.table(path / "start.dat", ["vbn"])
    vbn = columns["vbn"]
    final = vbn[time >= time[-1] - 0.05 * (time[-1] - time[0])].mean()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(ring_at_bias, corner, level, folder, stem)
                for level, stem in ((final, "ring_final"), ((1 - BIAS_SHARE) * final, "ring_low"))]
        frequency, frequency_low = (run.result() for run in runs)
    band = bias_band(final, frequency, frequency_low)
    settle, _ = settle_time(time, vbn, band)
    return {"ring_settle_us": settle * 1e6, "vbn_final_mv": final * 1e3, "vbn_band_mv": band * 1e3,
            "ring_start_ghz": frequency / 1e9,
            "ring_bias_gain": (frequency - frequency_low) / frequency / BIAS_SHARE}


# ----------------------------------------------------------------------------
# Replica and prescaler
# ----------------------------------------------------------------------------

REPLICA_TAPS = (8, 16, 24)
STORED_LEAST, STORED_GREATEST = 8, 24
PRESCALE_RATIO = 8
PRESCALE_PERIODS = 8
PRESCALE_MARGIN = 0.10
# The replica reads 0.8% below the ring's curves at the test point with the ring stopped (tt, schematic)
PRESCALE_AIM = 1.03
PRESCALE_START_NS = 1.0
PRESCALE_STEP_PS = 4.0
REPLICA_CPU_S = 75


def replica_offset_pct(ring, replica):
    """Largest |f_rep / f_ring - 1| over pairs measured in the same windows, in %."""
    ring, replica = np.asarray(ring, dtype=float), np.asarray(replica, dtype=float)
    if ring.ndim != 1 or ring.shape != replica.shape or ring.size == 0:
        raise BandError("the offset needs one replica frequency for each ring frequency")
    _positive(*ring, *replica)
    return float(np.max(np.abs(100 * (replica / ring - 1))))


def prescale_errors(inputs, outputs, windows, ratio=PRESCALE_RATIO, periods=PRESCALE_PERIODS):
    """Windows (start, stop in s) in which the prescaler's rising edges are not every ratio-th input edge.

    A window must hold the input edges of periods output periods and one more, so that at least periods
    whole output periods fall inside it, or the check cannot judge it and raises.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    for edges in (inputs, outputs):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BandError("edge times must be finite and rising")
    if not windows:
        raise BandError("no windows to judge")
    wrong = 0
    for start, stop in windows:
        held = inputs[(inputs > start) & (inputs <= stop)]
        if held.size < (periods + 1) * ratio:
            raise BandError(f"a window holds {held.size} input edges, {(periods + 1) * ratio} needed")
        out = outputs[(outputs > start) & (outputs <= stop)]
        counts = [int(np.sum((held > first) & (held <= second))) for first, second in zip(out[:-1], out[1:])]
        if len(counts) < periods or any(count != ratio for count in counts):
            wrong += 1
    return wrong


def fastest_stored(curves, target=7.75, least=STORED_LEAST, greatest=STORED_GREATEST):
    """The fastest band that places target between the stored taps, and its frequency at the top one."""
    held = [band for band, curve in enumerate(curves) if least <= tap_of(curve, target) <= greatest]
    if not held:
        raise BandError(f"no band places {target:g} between taps {least} and {greatest}")
    band = min(held, key=lambda index: -float(np.interp(greatest, *curves[index])))
    return band, float(np.interp(greatest, *curves[band]))


def prescale_point(curves, frequency, vdd, headroom=0.02):
    """Band and control voltage at which the ring's curves reach a frequency, at the tap nearest the
    string's middle. Beyond the fastest band's tap 31 the voltage may go on up to vdd less headroom,
    since this is a test input and not a stored setting."""
    band, tap = nearest_band(curves, frequency)
    voltage = tap_voltage(tap, vdd)
    top = vdd - headroom
    if voltage > top:
        raise BandError(f"the ring's curves reach {frequency:.3f} GHz only above {top:.3f} V")
    return band, voltage


def prescale_windows(frequencies_hz, settles_ns, start_ns=PRESCALE_START_NS, ratio=PRESCALE_RATIO,
                     periods=PRESCALE_PERIODS, spare=0.05):
    """Windows (ns) long enough for periods + 1 output periods at each expected input frequency, each
    after the settling before it; returned as (start, end) pairs."""
    if len(frequencies_hz) != len(settles_ns) or not frequencies_hz:
        raise BandError("one settling time is needed for each window")
    windows, time = [], start_ns
    for frequency, settle in zip(frequencies_hz, settles_ns):
        _positive(frequency)
        time += settle
        length = (1 + spare) * (periods + 1) * ratio / frequency * 1e9
        windows.append((time, time + length))
        time += length
    return windows


def replica_run(corner, curves, band, folder):
    """Ring, replica and prescaler at the stored taps of a band, then the prescaler at the fastest stored
    replica frequency plus PRESCALE_MARGIN.

    The fastest stored frequency is the ring's at the top stored tap, interpolated between the bench's
    taps 21 and 31, times the replica's largest ratio to the ring.
    """
    from benches import blocks  # blocks imports this module

    steps = [(band, tap_voltage(tap, corner.vdd)) for tap in REPLICA_TAPS]
    with ngspice.chain():
        ring, replica = blocks.staircase_frequencies(corner, folder, steps, "replica", replica=True)
    ratio = max(1.0, max(rep / rin for rin, rep in zip(ring, replica)))
    fast_band, fastest_ghz = fastest_stored(curves)
    need_ghz = (1 + PRESCALE_MARGIN) * fastest_ghz * ratio
    steps.append(prescale_point(curves, PRESCALE_AIM * need_ghz / ratio, corner.vdd))

    # The prescaler's windows are long, so they run with the ring stopped to save CPU. The ring's bias
    # and low-pass still hold vbn, and the test frequency is read from the replica in the same run.
    expected = list(replica) + [need_ghz * 1e9]
    # Windows on one band follow each other without a gap, since the count must hold while vctrl moves
    # too. The band change waits as the staircase does, so that the last window runs at the test frequency.
    settles = [0.0] + [3.5 if new[0] != old[0] else 0.0 for old, new in zip(steps[:-1], steps[1:])]
    windows = prescale_windows(expected, settles)
    ends = [stop for _, stop in windows]
    stem = "prescale"
    text = blocks.staircase_deck(corner, steps, stem, ends, PRESCALE_STEP_PS, replica=True)
    text, stopped = re.subn(r"^(Xvco vdd_ring 0 ib_vco vctrl) en ", r"\1 0 ", text, flags=re.M)
    if stopped != 1:
        raise ngspice.SimulationError("the oscillator deck has no ring to stop")
    path = Path(folder) / stem
    with ngspice.chain():
        pfd.run_shunted(text, path, stem)
    time, columns = ngspice.table(path / f"{stem}.dat", blocks.staircase_columns(True))
    keep = np.concatenate(([True], np.diff(time) > 0))
    inputs, outputs = (measure.crossings(time[keep], columns[name][keep], corner.vdd / 2) for name in ("rep_out", "pre_out"))
    seconds = [(start * 1e-9, stop * 1e-9) for start, stop in windows]
    reached = blocks.pair_fit_frequency(inputs[(inputs > seconds[-1][0]) & (inputs <= seconds[-1][1])])
    if reached < need_ghz * 1e9:
        raise BandError(f"the replica reaches {reached / 1e9:.3f} GHz, short of the {need_ghz:.3f} GHz to test")
    found = {"replica_offset_pct": replica_offset_pct(ring, replica),
             "prescale_errors": prescale_errors(inputs, outputs, seconds),
             "prescale_test_ghz": reached / 1e9, "prescale_need_ghz": need_ghz}
    notes = [f"# replica at taps {', '.join(map(str, REPLICA_TAPS))} of band {band} (schematic): "
             + ", ".join(f"{rin / 1e9:.4f}/{rep / 1e9:.4f}" for rin, rep in zip(ring, replica)) + " GHz ring/replica",
             f"# prescaler at {', '.join(f'{value / 1e9:.3f}' for value in expected[:-1])} and {reached / 1e9:.3f} GHz, "
             f"the last for band {fast_band} at tap {STORED_GREATEST} ({fastest_ghz:.3f} GHz) plus "
             f"{100 * PRESCALE_MARGIN:.0f}%, ring stopped"]
    return found, notes


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(corner, results):
    curves = [(np.array(TAP_POINTS, dtype=float), np.array(results[band][0]) / 1e9) for band in BANDS]
    overlap = overlaps_pct(curves)
    placed, least, greatest = target_taps(curves)
    band_top, tap_top = nearest_band(curves, 7.75)
    slope = local_slope(curves[band_top], 7.75, corner.vdd)
    taps, power = np.array(TAP_POINTS, dtype=float), np.array(results[band_top][1])
    found = {
        "fmin_ghz": curves[-1][1][0],
        "fmax_ghz": curves[0][1][-1],
        "overlap_min_pct": min(overlap),
        "step_max_pct": max(steps_pct(curves)),
        "band_for_7p75": band_top,
        "vctrl_for_7p75": tap_voltage(tap_top, corner.vdd),
        "kvco_ghz_per_v": slope,
        "vco_power_mw": 1e3 * float(np.interp(tap_top, taps, power)),
        "target_tap_least": least,
        "target_tap_greatest": greatest,
    }
    for band, (taps_, frequencies) in enumerate(curves):
        found[f"band{band:02d}_low_ghz"] = frequencies[0]
        found[f"band{band:02d}_high_ghz"] = frequencies[-1]
    return found, curves, placed


def plot(curves, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for band, (taps, frequencies) in enumerate(curves):
        axes.plot([tap_voltage(tap, corner.vdd) for tap in taps], frequencies, marker=".", linewidth=1,
                  label=f"{band}" if band % 3 == 0 or band == 15 else None)
    for target in TARGETS_GHZ:
        axes.axhline(target, color="0.8", linewidth=0.5, zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, {corner.name}, wire scale {corner.wire_scale:g}")
    axes.legend(title="band", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def run_stage(stage, cpu_s, failure, label, function, *arguments):
    """Figures of one stage that returns (figures, notes), with its notes and CPU printed, or None on failure."""
    ngspice.announce(stage, cpu_s)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, notes = function(*arguments)
    except (ngspice.SimulationError, measure.MeasurementError, BandError) as error:
        print(f"oscillator bench failed: {failure}, {error}", file=sys.stderr)
        return None
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("\n".join(notes))
    print(f"# {label} stage: {used.ru_utime + used.ru_stime - spent.ru_utime - spent.ru_stime:.0f} s of CPU")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE",
                        help="move one value of the corner (vdd, temp, r_scale, c_scale, wire_scale)")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--ring-start", action="store_true", help="only the ring's bias settling from bias-up")
    arguments = parser.parse_args(argv)

    changes = {"wire_scale": arguments.wire_scale} if arguments.wire_scale else {}
    changes.update(ngspice.corner_changes(arguments.at))
    corner = ngspice.current_corner(arguments.corner, **changes)
    tag = "_".join(f"{key}{value:g}" for key, value in sorted(changes.items())) or "locked"
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/osc/{corner.name}_{tag}"))

    if arguments.ring_start:
        try:
            found = ring_start(corner, folder)
        except (ngspice.SimulationError, measure.MeasurementError, BandError) as error:
            print(f"ring start failed: {error}", file=sys.stderr)
            return 1
        print(f"# band {START_BAND} at tap {START_TAP}, supply ramped over {RAMP_US:g} us from 0 V, ring stopped "
              f"(schematic)")
        ngspice.print_figures(found)
        return 0

    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        done = list(pool.map(run_band, [corner] * len(BANDS), BANDS, [folder] * len(BANDS)))
    results = {band: (frequencies, powers) for band, frequencies, powers in done}

    found, curves, placed = figures(corner, results)
    for target, (band, tap) in zip(TARGETS_GHZ, placed):
        print(f"# target {target:.2f} GHz  band {band:2d}  tap {tap:5.1f}")
    try:
        pushed = supply_pushing(corner, int(found["band_for_7p75"]), folder)
    except (ngspice.SimulationError, measure.MeasurementError, BandError) as error:
        print(f"oscillator bench failed: supply pushing, {error}", file=sys.stderr)
        return 1
    print(f"# pushing for 5% of supply at taps {', '.join(map(str, PUSH_TAPS))} of band "
          f"{int(found['band_for_7p75'])}: {', '.join(f'{value:+.2f}' for value in pushed)}%")
    found["pushing_pct_per_5pct"] = float(np.max(np.abs(pushed)))

    tracked = run_stage("tracking DAC, drift square and supply step", TRACK_CPU_S, "tracking DAC", "tracking",
                        tracking, corner, int(found["band_for_7p75"]), folder)
    if tracked is None:
        return 1
    found.update(tracked)
    # The step run holds vbn on the ring's low-pass, so it gives the transfer above 64 kHz; the pushing
    # runs let the bias follow, as a slow supply does.
    found["supply_sensitivity_dc_hz_per_v"] = pushed[PUSH_TAPS.index(TRACK_TAP)] / 100 * tracked["trk_nominal_ghz"] * 1e9 / (PUSH_STEP * corner.vdd)

    replicated = run_stage("replica and prescaler", REPLICA_CPU_S, "replica and prescaler", "replica",
                           replica_run, corner, curves, int(found["band_for_7p75"]), folder)
    if replicated is None:
        return 1
    found.update(replicated)
    ngspice.print_figures(found)
    if arguments.plot:
        plot(curves, corner, ngspice.ROOT / "doc" / "tuning_curves.png")

    return 0


if __name__ == "__main__":
    sys.exit(main())
