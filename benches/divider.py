# ============================================================================
# divider.py    Ratio, delay and power bench of the divider
# ============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ngspice

CELLS = ["pll_div23_tspc", "pll_div23"]
RATIOS = tuple(range(24, 32))
FAST_HZ = 9.3e9
SLOW_HZ = 6.0e9
POWER_HZ = 7.75e9
POWER_RATIO = 31
PERIODS = 7
TAIL = 16
LEAST = 6
START_PERIODS = 2
ENABLE_S = 0.3e-9
RAMP_S = 0.1e-9

# The counting decks resolve edges, not frequency, so they run at 20 points a cycle to stay
# near 5 minutes a corner. The delay figure comes from the 50-point power deck.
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


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def schedule(ratios, period, periods=PERIODS, settle=START_PERIODS):
    """For each ratio its change time and the span in which its counted periods begin.

    A period's length is decided by swallows from one input cycle before its first edge
    to the end of the slowest cell's modulus window after it, within TAIL input cycles,
    so a counted period begins two cycles after the change and TAIL cycles before the next.
    """
    change = ENABLE_S + settle * ratios[0] * period
    cases = []
    for ratio in ratios:
        end = change + periods * ratio * period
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

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            fast = pool.submit(count_cases, corner, folder, "fast", FAST_HZ)
            slow = pool.submit(count_cases, corner, folder, "slow", SLOW_HZ)
            fast_results, fast_delays = fast.result()
            power = pool.submit(power_case, corner, folder)
            slow_results, slow_delays = slow.result()
            power_uw, standby_uw, power_delays = power.result()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    errors = 0
    for frequency, results in ((FAST_HZ, fast_results), (SLOW_HZ, slow_results)):
        for ratio, counts, wrong in results:
            errors += wrong
            print(f"ratio {ratio} at {frequency / 1e9:.2f} GHz: {'WRONG' if wrong else 'ok'}, "
                  f"periods counted {' '.join(str(count) for count in counts)}")
    print(f"clk to out, longest: {power_delays.max() * 1e12:.1f} ps at 7.75 GHz ({POWER_POINTS} points a cycle), "
          f"{fast_delays.max() * 1e12:.1f} ps at 9.3 GHz and {slow_delays.max() * 1e12:.1f} ps at 6.0 GHz "
          f"({COUNT_POINTS} points a cycle)")
    ngspice.print_figures({"ratio_errors": errors, "delay_ps": power_delays.max() * 1e12,
                           "power_uw": power_uw * 1e6, "standby_uw": standby_uw * 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
