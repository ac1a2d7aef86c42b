# ============================================================================
# divider.py    Ratio, delay and power bench of the divider
# ============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ngspice, osc, pump

CELLS = ["pll_div23_tspc", "pll_div23"]
RATIOS = tuple(range(24, 32))
SLOW_HZ = 6.0e9
TOP_TARGET_GHZ = 7.75
FAST_MARGIN = 1.10
UP_FALL = 0.10
LIMIT_STEP = 0.005
TRIM_CODES = pump.TRIM_CODES
POWER_HZ = 7.75e9
POWER_RATIO = 31
TAIL = 16
SLACK = 1
START_PERIODS = 1
ENABLE_S = 0.3e-9
RAMP_S = 0.1e-9

# Three periods a ratio catch a miscount. In schematic runs of this bench at the three corners with
# six periods a ratio, every counted period repeated the first to within 0.2 fs of delay. In schematic
# trials of the counting deck above 15.4, 12.25 and 17.5 GHz at tt, ss and ff, the divider gave no
# output edge at all rather than miscounting some periods.
LEAST = 3

# The counting decks resolve edges, not frequency, so they run at 20 points a cycle. At 10 points,
# in a schematic trial at tt, the slow deck stopped on its time step and the fast deck's delay moved
# by 2 ps. The delay figure comes from the 50-point power deck.
COUNT_POINTS = 20
POWER_POINTS = 50


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def rising_edges(time, signal, vdd):
    """Rising crossings of half the supply."""
    return measure.crossings(time, signal, vdd / 2, "rise")


def ratio_counts(clock_edges, output_edges, start, stop):
    """Input edges in each output period that begins after start and no later than stop."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if not stop > start:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} is empty")
    if clock_edges.ndim != 1 or clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise measure.MeasurementError("the input clock has no rising sequence of edges")
    if output_edges.ndim != 1 or np.any(np.diff(output_edges) <= 0):
        raise measure.MeasurementError("output edges do not rise in time")
    first = np.searchsorted(output_edges, start, "right")
    last = np.searchsorted(output_edges, stop, "right")
    periods = output_edges[first:min(last + 1, output_edges.size)]
    if not (clock_edges[0] <= start and max(stop, periods[-1] if periods.size else stop) <= clock_edges[-1]):
        raise measure.MeasurementError("the input clock does not span the window")
    counts = np.searchsorted(clock_edges, periods[1:], "right") - np.searchsorted(clock_edges, periods[:-1], "right")
    return counts.astype(int)


def ratio_wrong(counts, ratio, least=LEAST):
    """A case is wrong when it gave fewer than least periods or any period that is not the ratio."""
    counts = np.asarray(counts)
    return bool(counts.size < least or np.any(counts != ratio))


def clock_to_output(clock_edges, output_edges):
    """For every output edge, its delay from the last input edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size == 0:
        raise measure.MeasurementError("no output edge to time")
    index = np.searchsorted(clock_edges, output_edges, "right") - 1
    if np.any(index < 0):
        raise measure.MeasurementError("an output edge comes before the first input edge")
    return output_edges - clock_edges[index]


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is negative when it delivers."""
    power = -measure.average(time, current, start, stop) * vdd
    if not power > 0:
        raise measure.MeasurementError(f"supply delivers no power ({power:g} W)")
    return power


def upper_limit(levels, currents, fall=UP_FALL):
    """First vctrl above the middle level at which the UP current has fallen by fall from its value there.

    levels rise from the middle of the window; the crossing is interpolated between sweep points.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape or levels.size < 3:
        raise measure.MeasurementError("one current for each of three or more levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise measure.MeasurementError("a level or current is not finite")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("levels do not rise")
    if not currents[0] > 0:
        raise measure.MeasurementError(f"UP current at the middle level is not positive ({currents[0]:g} A)")
    floor = (1 - fall) * currents[0]
    below = np.nonzero(currents < floor)[0]
    if below.size == 0:
        raise measure.MeasurementError(f"UP current never fell by {100 * fall:g}% up to {levels[-1]:g} V")
    index = below[0]
    v0, v1, i0, i1 = levels[index - 1], levels[index], currents[index - 1], currents[index]
    return float(v0 + (floor - i0) * (v1 - v0) / (i1 - i0))


def nearest_by_search(curve_of, target, bands=len(osc.BANDS)):
    """The band nearest a target by the oscillator bench's rule, from the fewest bands measured.

    curve_of(band) gives (taps, GHz). The target's tap falls as the band code falls (band 0 fastest), so a
    binary search finds the first band whose tap reaches the middle, and the nearer of it and the band
    before is kept. The end bands are measured only when the search reaches them.
    Returns the band and the curves measured.
    """
    middle = (osc.TAPS - 1) / 2
    curves = {}

    def tap(band):
        if band not in curves:
            curves[band] = curve_of(band)
        return osc.tap_of(curves[band], target)

    below, above = -1, bands
    while above - below > 1:
        mid = (below + above) // 2
        if tap(mid) < middle:
            below = mid
        else:
            above = mid
    ordered = sorted(curves)
    taps = [tap(band) for band in ordered]
    if np.any(np.diff(taps) <= 0):
        raise osc.BandError("the target's tap does not rise with the band code")
    if above == 0:
        return 0, curves
    if above == bands:
        return bands - 1, curves
    pair = [below, above]
    band, _ = osc.nearest_band([curves[band] for band in pair], target)
    return pair[band], curves


# ----------------------------------------------------------------------------
# Fast case
# ----------------------------------------------------------------------------

def stored_codes(corner, path=None):
    """Every code from the lowest to the highest that calibration sets at the corner or its crossings."""
    path = path or TRIM_CODES
    try:
        codes = pump.trim_codes(corner, path)
    except (OSError, ValueError, AttributeError) as error:
        raise ngspice.SimulationError(f"{path} can't be read for the trim codes: {error}") from error
    return list(range(codes[0], codes[-1] + 1))


def pump_limit_deck(corner, levels, code, name):
    """UP current of the pump into a swept vctrl, UP steered to the output and DN to the dummy."""
    if not 1 <= code <= pump.CODE_TOP:
        raise ValueError(f"code {code} is outside 1 to {pump.CODE_TOP}")
    bits = " ".join(f"c{bit}" for bit in range(pump.CODE_BITS - 1, -1, -1))
    code_lines = "\n".join(f"Rc{bit} c{bit} {'high' if code >> bit & 1 else 'low'} 1k" for bit in range(pump.CODE_BITS))
    guesses = {"ng": "0.25", "dummy": f"{levels[0]:.4g}", "pg": "{vdd-0.3}", "bo": "{vdd/2}", "bs": "{vdd/2}",
               "bgp": "{vdd-0.27}", "bgn": "0.26"}
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vlow low 0 0
Vhigh high 0 {{vdd}}
Vct vctrl 0 {levels[0]:.4g}
Vsense out vctrl 0
Rup up high 1k
Rupb up_b low 1k
Rdn dn low 1k
Rdnb dn_b high 1k
Ren en high 1k
Rforce force low 1k
Rtap_high vdd tap {{20k*r_scale}}
Rtap_low tap vss {{20k*r_scale}}
{code_lines}
* no tracking DAC, since ib_vco drives only the diode below
Xbias vdd vss ib_amp ib_vco iu_pump vbp pll_bias
Nring ib_vco ib_vco vss vss nmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Xpump vdd vss iu_pump ib_amp up up_b dn dn_b en force tap {bits} out pll_pump
.nodeset {' '.join(f'v(xpump.{node})={value}' for node, value in guesses.items())}
"""
    step = levels[1] - levels[0]
    control = (f"dc Vct {levels[0]:.6g} {levels[-1]:.6g} {step:.6g}\n"
               f"wrdata {name}.txt i(Vsense)\n")
    # A 1 Tohm shunt on every node, as in the pump bench, for the nodes that only leakage defines at -40 C.
    return ngspice.deck(f"divider fast case: pump upper limit at code {code}", corner, body,
                        cells=["pll_bias", "pll_pump"], control=control, options="rshunt=1e12")


def highest_limit(codes, levels, currents):
    """The code whose UP current holds to the highest vctrl, with that limit and every code's limit.

    currents holds one row of UP current a code, over the rising levels.
    """
    limits = [upper_limit(levels, row) for row in currents]
    index = int(np.argmax(limits))
    return codes[index], limits[index], dict(zip(codes, limits))


def pump_limit(corner, folder, codes):
    """The highest vctrl over the codes at which the UP current has fallen by UP_FALL, with its code and
    the currents at the middle and there.

    The limit need not be highest at the lowest code, so every stored code is swept. One code a deck
    is the cheapest, because a deck of many pumps costs more than the sum of their own decks.
    """
    levels = np.arange(corner.vdd / 2, corner.vdd - 0.02 + 1e-9, LIMIT_STEP)
    path = Path(folder) / "limit"
    currents = []
    for code in codes:
        stem = f"limit{code:03d}"
        ngspice.run(pump_limit_deck(corner, levels, code, stem), path, stem)
        swept, data = ngspice.table(path / f"{stem}.txt", ["up"])
        if swept.size != levels.size or not np.allclose(swept, levels, atol=1e-6):
            raise ngspice.SimulationError(f"the pump sweep at code {code} did not reach every vctrl level")
        currents.append(data["up"])
    code, limit, limits = highest_limit(codes, levels, currents)
    row = currents[codes.index(code)]
    return {"code": code, "vctrl": limit, "limits": limits, "current_middle": float(row[0]),
            "current_limit": float(np.interp(limit, levels, row))}


def ring_frequency(corner, band, voltage, folder):
    """Frequency of one band at one control voltage, from the oscillator bench's deck."""
    stem = f"fast_band{band:02d}"
    path = Path(folder) / stem
    ngspice.run(osc.band_deck(corner, band, [voltage], stem), path, stem)
    time, columns = ngspice.table(path / f"{stem}_0.dat", ["out", "current"])
    settled = time >= osc.SETTLE_NS * 1e-9
    return measure.frequency(time[settled], columns["out"][settled], corner.vdd / 2, skip=1, least=8)


def fast_case(corner, folder, codes):
    """Highest frequency that a band the calibration can choose reaches at the pump's upper limit.

    The nearest band of the highest target is the fastest nearest band, and the bracketing step can keep
    the next faster one.
    """
    def curve(band):
        _, frequencies, _ = osc.run_band(corner, band, Path(folder) / "bands")
        return np.array(osc.TAP_POINTS, dtype=float), np.array(frequencies) / 1e9

    limit = pump_limit(corner, folder, codes)
    nearest, _ = nearest_by_search(curve, TOP_TARGET_GHZ)
    band = max(nearest - 1, 0)
    frequency = ring_frequency(corner, band, limit["vctrl"], folder)
    return {**limit, "band": band, "nearest": nearest, "frequency": frequency}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def schedule(ratios, period, least=LEAST, settle=START_PERIODS):
    """For each ratio its change time and the span in which its counted periods begin.

    A period's length is decided by swallows from one input cycle before its first edge
    to the end of the slowest cell's modulus window after it, within TAIL input cycles,
    so a counted period begins two cycles after the change and TAIL cycles before the next.
    The span is least periods and SLACK cycles long, so that least periods begin in it at
    any phase.
    """
    change = ENABLE_S + settle * ratios[0] * period
    cases = []
    for ratio in ratios:
        end = change + (2 + least * ratio + SLACK + TAIL) * period
        cases.append((ratio, change, change + 2 * period, end - TAIL * period))
        change = end
    return cases


def code_bits(ratio):
    code = ratio - 16
    if not 0 <= code <= 15:
        raise ValueError(f"ratio {ratio} lies outside 16 to 31")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def level_source(name, cases):
    """Program bit that follows the supply ramp, then steps in 10 ps at each change of ratio."""
    index = 3 - int(name[1])
    points = [(0.0, 0), (RAMP_S, code_bits(cases[0][0])[index])]
    for ratio, change, _, _ in cases[1:]:
        level = code_bits(ratio)[index]
        if level != points[-1][1]:
            points += [(change, points[-1][1]), (change + 10e-12, level)]
    text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return f"V{name} {name}_src 0 pwl({text})\nR{name} {name}_src {name} 1k"


def body(frequency, cases, enable=None):
    period = 1 / frequency
    lines = [
        f"Vbench vdd 0 pwl(0 0 {RAMP_S:.3e} {{vdd}})",
        f"Vdiv vdiv 0 pwl(0 0 {RAMP_S:.3e} {{vdd}})",

        # input clock through two inverters of the kit
        f"Vclk clk_src 0 pulse(0 {{vdd}} 0.15n 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "Nd1n clk_mid clk_src 0 0 nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u",
        "Nd1p clk_mid clk_src vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u",
        "Nd2n clk clk_mid 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u",
        "Nd2p clk clk_mid vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u",
        "Cw_clk clk 0 {0.5f*wire_scale}",
    ]
    if enable is None:
        lines.append(f"Ven en_src 0 pwl(0 0 {ENABLE_S:.3e} 0 {ENABLE_S + 20e-12:.3e} {{vdd}})")
    else:
        rise, fall = enable
        lines.append(f"Ven en_src 0 pwl(0 0 {rise:.6e} 0 {rise + 20e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} "
                     f"{fall + 20e-12:.6e} 0)")
    lines.append("Ren en_src en 1k")
    lines += [level_source(name, cases) for name in ("p3", "p2", "p1", "p0")]
    lines += [
        "Xdiv vdiv 0 clk en p3 p2 p1 p0 out pll_divider",

        # detector and counter inputs
        "Nl1n load1 out 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        "Nl1p load1 out vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        "Nl2n load2 out 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        "Nl2p load2 out vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u",
        "Cw_load1 load1 0 {0.15f*wire_scale}",
        "Cw_load2 load2 0 {0.15f*wire_scale}",
    ]
    return "\n".join(lines)


def deck(corner, name, frequency, cases, stop, points, enable=None):
    # The supply ramps from 0 V with every node at 0 V (uic): an operating point of the
    # chain's latches fails to converge at -40 C, and the ramp is the part's own power-up.
    step = 1 / frequency / points
    control = f"tran {step:.6e} {stop:.6e} uic\nwrdata {name}.txt v(clk) v(out) i(vdiv)"
    return ngspice.deck(f"moiety-clock divider, {name}", corner, body(frequency, cases, enable), cells=CELLS,
                        extra=["pll_divider"], control=control, options="method=trap")


def count_cases(corner, folder, name, frequency):
    cases = schedule(RATIOS, 1 / frequency)
    text = deck(corner, name, frequency, cases, cases[-1][3] + (RATIOS[-1] + 2) / frequency, COUNT_POINTS)
    ngspice.run(text, folder, name)
    time, signals = ngspice.table(Path(folder) / f"{name}.txt", ["clk", "out", "supply"])
    clock = rising_edges(time, signals["clk"], corner.vdd)
    output = rising_edges(time, signals["out"], corner.vdd)
    results = []
    for ratio, _, start, stop in cases:
        counts = ratio_counts(clock, output, start, stop)
        results.append((ratio, counts, ratio_wrong(counts, ratio)))
    delays = clock_to_output(clock, output[output > cases[0][2]])
    return results, delays


def power_case(corner, folder):
    """N = 31 at 7.75 GHz: power over two output periods, then en low and the stopped divider."""
    period = 1 / POWER_HZ
    frame = POWER_RATIO * period
    cases = [(POWER_RATIO, 0.0, 0.0, 0.0)]
    fall = ENABLE_S + 5 * frame
    stop = fall + frame + 1.5e-9
    text = deck(corner, "power", POWER_HZ, cases, stop, POWER_POINTS, enable=(ENABLE_S, fall))
    ngspice.run(text, folder, "power")
    time, signals = ngspice.table(Path(folder) / "power.txt", ["clk", "out", "supply"])
    clock = rising_edges(time, signals["clk"], corner.vdd)
    output = rising_edges(time, signals["out"], corner.vdd)

    running = output[(output > ENABLE_S + 2 * frame) & (output <= fall)]
    if running.size < 3:
        raise measure.MeasurementError(f"only {running.size} output edges before en fell")
    counts = np.diff(np.searchsorted(clock, running[-3:], "right"))
    if np.any(counts != POWER_RATIO):
        raise measure.MeasurementError(f"power window counted {counts.tolist()}, not {POWER_RATIO}")
    power = supply_power(time, signals["supply"], corner.vdd, running[-3], running[-1])

    # after en falls the divider finishes its cycle and stops
    quiet_from = fall + frame + 0.3e-9
    if np.any(output > quiet_from):
        raise measure.MeasurementError("output edges after en fell and the cycle ended")
    standby = supply_power(time, signals["supply"], corner.vdd, quiet_from, stop - 0.1e-9)
    return power, standby, clock_to_output(clock, running)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Ratios, delay and power of the divider")
    parser.add_argument("corner", nargs="?", help="locked corner (default: signoff's, else typical)")
    parser.add_argument("--temp", type=float, help="temperature override, for the crossing runs")
    parser.add_argument("--vdd", type=float, help="supply override, for the crossing runs")
    parser.add_argument("--wire-scale", type=float, help="wire load factor")
    args = parser.parse_args(argv)
    changes = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd),
                                              ("wire_scale", args.wire_scale)) if value is not None}
    corner = ngspice.current_corner(args.corner, **changes)
    label = corner.name + "".join(f"_{key}{value:g}" for key, value in changes.items())
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/divider/{label}")
    print(f"corner {corner.name}: {corner.process} {corner.vdd:g} V {corner.temp:g} C, "
          f"r {corner.r_scale:g} c {corner.c_scale:g} wire {corner.wire_scale:g} (schematic)")

    # The slow case runs beside the fast case's ring and pump runs, two ngspice runs at a time.
    try:
        codes = stored_codes(corner)
        print(f"# trim codes {codes[0]} to {codes[-1]} stored for {corner.name}")
        with ThreadPoolExecutor(max_workers=2) as pool:
            ngspice.announce("count at 6.0 GHz, beside the fast case's band runs", 165)
            slow = pool.submit(count_cases, corner, folder, "slow", SLOW_HZ)
            found = fast_case(corner, folder, codes)
            fast_hz = FAST_MARGIN * found["frequency"]
            ngspice.announce(f"count at {fast_hz / 1e9:.2f} GHz", 105)
            fast = pool.submit(count_cases, corner, folder, "fast", fast_hz)
            slow_results, slow_delays = slow.result()
            ngspice.announce("power and delay at 7.75 GHz", 45)
            power = pool.submit(power_case, corner, folder)
            fast_results, fast_delays = fast.result()
            power_uw, standby_uw, power_delays = power.result()
    except (ngspice.SimulationError, measure.MeasurementError, osc.BandError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# pump upper limit: {found['vctrl']:.4f} V at code {found['code']}, the highest over codes {codes[0]} to "
          f"{codes[-1]} ({found['limits'][codes[0]]:.4f} V at code {codes[0]}, {found['limits'][codes[-1]]:.4f} V at "
          f"code {codes[-1]}), where UP is {found['current_limit'] * 1e6:.2f} uA against "
          f"{found['current_middle'] * 1e6:.2f} uA at vdd/2")
    print(f"# fast case: band {found['band']} (nearest band of {TOP_TARGET_GHZ:g} GHz is {found['nearest']}) at "
          f"{found['vctrl']:.4f} V: {found['frequency'] / 1e9:.3f} GHz, plus {100 * (FAST_MARGIN - 1):.0f}%")
    errors = 0
    for frequency, results in ((fast_hz, fast_results), (SLOW_HZ, slow_results)):
        for ratio, counts, wrong in results:
            errors += wrong
            print(f"ratio {ratio} at {frequency / 1e9:.2f} GHz: {'WRONG' if wrong else 'ok'}, "
                  f"periods counted {' '.join(str(count) for count in counts)}")
    print(f"clk to out, longest: {power_delays.max() * 1e12:.1f} ps at 7.75 GHz ({POWER_POINTS} points a cycle), "
          f"{fast_delays.max() * 1e12:.1f} ps at {fast_hz / 1e9:.2f} GHz and {slow_delays.max() * 1e12:.1f} ps at "
          f"6.0 GHz ({COUNT_POINTS} points a cycle)")
    ngspice.print_figures({"ratio_errors": errors, "fast_case_ghz": fast_hz / 1e9, "fast_case_code": found["code"],
                           "delay_ps": power_delays.max() * 1e12,
                           "power_uw": power_uw * 1e6, "standby_uw": standby_uw * 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
