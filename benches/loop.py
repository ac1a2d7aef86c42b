# ============================================================================
# loop.py    Closed loop on transistors at N = 31
# ============================================================================

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, comp, flow, measure, ngspice, osc, pfd, pump
from benches.sequence import junctions
from model import filter_sizing
from model.filter_values import filter_values
from model.loop import LoopParameters, crossover_and_margin, phase_step_response

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 31
F_TARGET = RATIO * F_REF
WINDOW = 50e-12           # widest lock window the bench accepts
LOCK_CYCLES = 64          # cycles inside the window that make a lock
# Against a hold of 16 cycles the static error moved from 1.567 to 1.503 ps, lock still high at the
# end (loop bench at tt, schematic, the same run read both ways).
HOLD_CYCLES = 8           # cycles run on after the logic's lock output rises, twice the four that make lost
CAP_CYCLES = 160          # longest settling run
START_OFFSET = 0.020      # vctrl above its lock value at the start
START_ERROR = 200e-12     # reference ahead of the feedback at the start
CROSSOVER = 9.5e6         # design crossover
TIME_CONSTANTS = 3        # model compared over this many loop time constants
TAPS = 32
STEP = "2.5p"             # at most, 50 steps a cycle at 7.75 GHz
CHECK_CYCLES = 10         # reference cycles of the run on transistors
SPUR_CYCLES = 8           # cycles of that run held at the lock phase, for the spur
CHECK_ERROR = 60e-12      # reference moved ahead of the feedback after them
REPLICA_BELOW = 4         # tap r this far below the stored tap in the check run, the chord's lower end
REPLICA_EDGES = 16        # rep_out periods the check run must hold
STEP_AFTER = 0.3e-9       # vctrl read this long after an edge, once the pump pulses end
COMPARATOR_READ = 0.5e-9  # vctrl against the tap this long after a reference edge, as the comparator samples it
COMPARATOR_LEAST = 1e-3   # cycles nearer the tap than this are not judged, the comparator's offset limit
# The open-loop runs need one divider edge after 5 ns, so they run for more than a divider
# period beyond it. At tt the ring's frequency over 3 to 8 ns matched that over 3 to 12 ns
# within 2 ppm (schematic).
OPEN_STOP = 9.5e-9
# Frequency error of the corrected open-loop run beyond which vcheck is corrected again. At 0.2% the
# check run's phase drifted 35 ps in eight cycles, out of the lock window at ff (tree 2a867fe).
PULL_TOLERANCE = 2e-4
SETTLING_STEP = "7p"      # 10 ps stops with a time step too small at ff, 20 ps at tt
EDGE = 20e-12             # reference source edges
# Pump transfer at the trimmed code, in trains of six cycles at five offsets. Against eight cycles at
# seven offsets (with +-10 ps) the gain fell 0.3% and model_error_pct from 4.42 to 4.29% (loop bench
# at tt, schematic, the same runs read both ways).
TRANSFER_OFFSETS_PS = (-200, -20, 0, 20, 200)
TRANSFER_CYCLES = 6
LOGIC = ngspice.ROOT / "rtl"
WRAPPER = ngspice.ROOT / "tb" / "pll_logic_cosim.sv"
BRIDGE_DELAY = 1e-12      # XSPICE bridges, against their 1 ns default
LOGIC_DELAY = 10e-12      # logic clock to output in the co-simulation
WORKERS = 3               # side jobs at once
SIDE_RUNS = 2             # their ngspice runs at once, besides the chain's

CORE_CELLS = ["pll_bias", "pll_trkdac", "pll_taps", "pll_pfd", "pll_pump", "pll_filter", "pll_comp"]
TOP_CELLS = [*ngspice.CELLS, "pll_comp"]

# A 1 Gohm shunt on every node lets the operating point converge at -40 C, where
# the divider's dynamic nodes float. It draws under 1 nA a node.
OPTIONS = "method=trap rshunt=1e9"


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def lock_window(early, late, limit=WINDOW):
    """The tighter of +-limit and the sampler's window, as the least and greatest phase error in lock.

    early and late are the sampler's edges in the PFD bench's terms: early below zero (feedback
    early), late above it.
    """
    values = np.array([early, late, limit], dtype=float)
    if not np.all(np.isfinite(values)) or not early < 0 < late or limit <= 0:
        raise measure.MeasurementError(f"no usable window from {early!r}, {late!r} and {limit!r}")
    return max(float(early), -float(limit)), min(float(late), float(limit))


def reaches_limit(offsets, flags, side, limit=WINDOW):
    """True when win holds on one side (-1 early, +1 late) at every offset out to the limit.

    offsets are fb against ref at the PFD's pins, flags win at each. The pins trail the sources by
    under 0.1 ps at tt (schematic), so an offset within half a fine step of the limit counts as
    reaching it, inside the fine scan's own resolution.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if side not in (-1, 1) or limit <= 0:
        raise ValueError("side is -1 (early) or +1 (late), and the limit is positive")
    if offsets.ndim != 1 or offsets.shape != flags.shape or not np.all(np.isfinite(offsets)) \
            or not np.isin(flags, (0, 1)).all():
        raise measure.MeasurementError("one win flag of 0 or 1 for each finite offset")
    picked = side * offsets > 0
    if not picked.any():
        raise measure.MeasurementError(f"no offset on the {'early' if side < 0 else 'late'} side")
    reach = side * offsets[picked]
    return bool(flags[picked].all() and reach.max() >= limit - pfd.FINE / 2)


def _bounds(window):
    low, high = (-window, window) if np.ndim(window) == 0 else window
    if not low < 0 < high:
        raise measure.MeasurementError(f"window {window!r} must hold zero")
    return low, high


def inside(errors, window=WINDOW):
    """True for each phase error inside the window, a half-width or a (low, high) pair."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no usable phase errors")
    low, high = _bounds(window)
    return (errors >= low) & (errors <= high)


def window_entry(errors, window=WINDOW):
    """Index of the first cycle after which every phase error stays inside the window, or None."""
    outside = np.nonzero(~inside(errors, window))[0]
    if outside.size == 0:
        return 0
    entry = outside[-1] + 1
    return None if entry >= len(errors) else int(entry)


def is_locked(errors, window=WINDOW, cycles=LOCK_CYCLES):
    """True when the last cycles' phase errors all lie inside the window."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise measure.MeasurementError(f"only {errors.size} cycles, {cycles} needed to judge lock")
    return bool(np.all(inside(errors[-cycles:], window)))


def static_error(errors, cycles=32):
    """Mean phase error of the last cycles (positive: feedback late)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise measure.MeasurementError(f"only {errors.size} cycles, {cycles} needed for the static error")
    return float(np.mean(errors[-cycles:]))


def tap_voltage(tap, vdd):
    """Voltage of a tap of the supply-fraction string across the control window."""
    low, high = 0.15 / 0.70, 0.55 / 0.70
    return vdd * (low + (high - low) * tap / (TAPS - 1))


def lock_point(frequencies, voltages, target):
    """vctrl that gives the target frequency, by linear interpolation of a rising tuning curve."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or np.any(np.diff(frequencies) <= 0) or np.any(np.diff(voltages) <= 0):
        raise measure.MeasurementError("tuning points must rise in both voltage and frequency")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasurementError(f"{target / 1e9:.3f} GHz lies outside {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, frequencies, voltages))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def reference_source(rises):
    """Reference pulses of half a period, rising at the given times, as a PWL source."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or rises[0] <= EDGE or np.any(np.diff(rises) < T_REF / 2 + 2 * EDGE):
        raise measure.MeasurementError("reference rises must start after one edge and leave whole pulses")
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "Vref ref_src 0 pwl(" + "\n+ ".join(" ".join(points[index:index + 6])
                                               for index in range(0, len(points), 6)) + ")"


def stimulus(corner, band, code, tap, ref_delay, pfd_rise, pump_on, ref_rises=None, rep_tap=None):
    """Preset codes as levels of 0 or vdd, the reference through a pad-like impedance, and the PFD enable."""
    levels = {**bits(band, 4, "band"), **bits(code, pump.CODE_BITS, "code"), **bits(tap, 5, "tap_sel"),
              **bits(RATIO - 16, 4, "p"), "div_en": 1, "pump_en": int(pump_on), "force": 0}
    if rep_tap is not None:
        levels.update(bits(rep_tap, 5, "rep_sel"))
    lines = ["Vdd vdd 0 {vdd}", *(f"V{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items())]
    if ref_rises is not None:
        lines.append(reference_source(ref_rises))
    elif ref_delay is None:
        lines.append("Vref ref_src 0 0")
    else:
        lines.append(f"Vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})")
    lines += ["Rref ref_src ref_in 200", "Cref ref_in 0 2f", ngspice.tracking_ties(low="0")]
    if pfd_rise is None:
        lines.append("Vpfd_en pfd_en 0 0")
    else:
        lines.append(f"Vpfd_en pfd_en 0 pwl(0 0 {pfd_rise:.6e} 0 {pfd_rise + 20e-12:.6e} {{vdd}})")
    return "\n".join(lines)


def comparator_load():
    """The logic's flip-flop input on the comparator's decision, and its route, as on the comparator bench."""
    fins = comp.LOAD_FINS
    return "\n".join([
        f"Nabove_load_p above_load above vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}",
        f"Nabove_load_n above_load above 0 0 nmos_lvt l=20n nfin={fins} {junctions(fins)}",
        f"Cw_above above 0 {{{comp.LOAD_WIRE:g}*wire_scale}}",
        "Cw_above_load above_load 0 {0.15f*wire_scale}"])


def counter_load():
    """The logic's counter clock pin on rep_out; the route to it is in the prescaler cell."""
    fins = comp.LOAD_FINS
    return "\n".join([
        f"Nrep_load_p rep_load rep_out vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}",
        f"Nrep_load_n rep_load rep_out 0 0 nmos_lvt l=20n nfin={fins} {junctions(fins)}",
        "Cw_rep_load rep_load 0 {0.15f*wire_scale}"])


def replica_tap(tap):
    """Tap r of the check run, REPLICA_BELOW under the stored tap."""
    rep_tap = tap - REPLICA_BELOW
    if not 0 <= rep_tap < TAPS:
        raise measure.MeasurementError(f"tap r at {rep_tap}, {REPLICA_BELOW} under tap {tap}, lies off the string")
    return rep_tap


def transistor_deck(corner, band, code, tap, vctrl_start, stop, ref_delay=None, pfd_rise=None, ref_rises=None,
                    replica=False):
    """The whole PLL on transistors, ring started after the operating point.

    With replica the deck is pll_top, the replica and its prescaler running with tap r under the
    stored tap. Without it the deck holds pll_top's other blocks and their wires, which keeps the
    replica out of every run but the open-loop runs and the check run.
    """
    rep_tap = replica_tap(tap)
    if replica:
        prefix = "xpll."
        blocks_lines = f"""Xpll vdd 0 ref_in clk_out band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ {ngspice.tracking_pins()}
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 p3 p2 p1 p0 vco_en div_en pfd_en pump_en force win fb above
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 rep_out pll_top
{counter_load()}"""
    else:
        prefix = ""
        blocks_lines = f"""Xcore vdd 0 ref_in fb vctrl ib_vco code7 code6 code5 code4 code3 code2 code1 code0
+ {ngspice.tracking_pins()}
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 pfd_en pump_en force win above
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r pll_core
Xvco vdd 0 ib_vco vctrl vco_en band3 band2 band1 band0 vco_out vbn pll_vco
Xdivider vdd 0 vco_out div_en p3 p2 p1 p0 fb pll_divider
Xbuffer vdd 0 vco_out clk_out pll_buffer
Cw_vco_out vco_out 0 {{0.5f*wire_scale}}
Cw_vbn vbn 0 {{1f*wire_scale}}
Cw_tap_r tap_r 0 {{0.5f*wire_scale}}"""
    body = f"""
{stimulus(corner, band, code, tap, ref_delay, pfd_rise, True, ref_rises, rep_tap)}
Vvco_en vco_en 0 pwl(0 0 20p 0 40p {{vdd}})
{blocks_lines}
Cload clk_out 0 20f
{comparator_load()}
.ic v({prefix}vctrl)={vctrl_start:.6f} v({prefix}xcore.xfilter.zmid)={vctrl_start:.6f}
"""
    vectors = f"v({prefix}xcore.ref) v(fb) v({prefix}vctrl) v(clk_out) i(vdd) v({prefix}vco_out)"
    if replica:
        vectors += " v(rep_out)"
    control = f"tran 1p {stop:.6e} 0 {STEP}\nwrdata loop.txt {vectors}\n"
    return ngspice.deck("moiety-clock closed loop on transistors", corner, body, cells=TOP_CELLS,
                        extra=["pll_divider", "pll_core", *(["pll_top"] if replica else [])], control=control,
                        options=OPTIONS)


def settling_deck(corner, code, tap, vctrl_start, stop, voltages, frequencies, divider_delay,
                  ref_delay=None, pfd_rise=None, logic=None):
    """Reference path, bias, detector, pump and filter on transistors; ring and divider fitted to their benches.

    With logic (the compiled wrapper's file name) the logic runs in co-simulation on the reference,
    the divider output and win, and the run stops HOLD_CYCLES after its lock output rises.
    """
    slope = (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])
    control_points = [0.0, *voltages, corner.vdd]
    frequency_points = [frequencies[0] - slope * voltages[0], *frequencies,
                        frequencies[-1] + slope * (corner.vdd - voltages[-1])]
    half = corner.vdd / 2
    body = f"""
{stimulus(corner, 0, code, tap, ref_delay, pfd_rise, True)}
Xcore vdd 0 ref_in fb vctrl ib_vco code7 code6 code5 code4 code3 code2 code1 code0
+ {ngspice.tracking_pins()}
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 pfd_en pump_en force win above
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 tap_r pll_core
{comparator_load()}
Nring_bias ib_vco ib_vco 0 0 nmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Aring vctrl ring ring_model
.model ring_model d_osc(cntl_array=[{' '.join(f'{value:.6g}' for value in control_points)}]
+ freq_array=[{' '.join(f'{value:.6g}' for value in frequency_points)}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
Adivider ring fb_digital divider_model
.model divider_model d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0
+ rise_delay={divider_delay:.6e} fall_delay={divider_delay:.6e})
Afb [fb_digital] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={corner.vdd:g} t_rise=15p t_fall=15p)
.ic v(vctrl)={vctrl_start:.6f} v(xcore.xfilter.zmid)={vctrl_start:.6f}
"""
    vectors = "v(xcore.ref) v(fb) v(vctrl) i(vdd) v(xcore.up) v(above) v(xcore.tap)"
    control = f"tran 1p {stop:.6e} 0 {SETTLING_STEP}\nwrdata loop.txt {vectors}\n"
    if logic is not None:
        body += f"""
* logic in co-simulation, an inverter standing for its input on win
Nwin_load_p win_load win vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nwin_load_n win_load win 0 0 nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Cw_win win 0 {{0.5f*wire_scale}}
Cw_win_load win_load 0 {{0.15f*wire_scale}}
Alogic_in [ref_in fb win above rep_out] [logic_ref logic_fb logic_win logic_above logic_rep] logic_in_bridge
.model logic_in_bridge adc_bridge(in_low={half:g} in_high={half:g}
+ rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
Alogic [logic_ref logic_fb logic_win logic_above logic_rep]
+ [logic_lock logic_rep_sel4 logic_rep_sel3 logic_rep_sel2 logic_rep_sel1 logic_rep_sel0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["{logic}"] delay={LOGIC_DELAY:g}
Alogic_out [logic_lock logic_rep_sel4 logic_rep_sel3 logic_rep_sel2 logic_rep_sel1 logic_rep_sel0]
+ [lock rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0] logic_out_bridge
.model logic_out_bridge dac_bridge(out_low=0 out_high={corner.vdd:g} t_rise=20p t_fall=20p)
Rlock lock 0 1meg
"""
        vectors += " v(lock)"
        # The run pauses when lock rises, then goes on for HOLD_CYCLES more.
        control = "\n".join([
            f"stop when v(lock) > {half:g}",
            f"tran 1p {stop:.6e} 0 {SETTLING_STEP}",
            "let last = length(time) - 1",
            f"if v(lock)[last] > {half:g}",
            f"let hold_end = time[last] + {HOLD_CYCLES * T_REF:.6e}",
            "delete all",
            "stop when time > $&hold_end",
            "resume",
            "end",
            f"wrdata loop.txt {vectors}", ""])
    return ngspice.deck("moiety-clock settling with fitted ring and divider", corner, body,
                        cells=CORE_CELLS, extra=["pll_core"], control=control, options=OPTIONS)


def build_logic(folder, band, code, tap, release):
    """Compiles the logic and its wrapper, with the preset codes, into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(LOGIC.glob("*.sv"))
    if not sources or not WRAPPER.exists():
        raise ngspice.SimulationError(f"the logic sources ({LOGIC}) or the wrapper ({WRAPPER}) are missing")
    top = "pll_logic_cosim"
    settings = {"BAND": band, "CODE": code, "TAP": tap, "RATIO": RATIO - 16, "RELEASE_NS": f"{release * 1e9:.4f}"}
    command = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", top,
               *(f"-P{top}.{name}={value}" for name, value in settings.items()), str(WRAPPER), *map(str, sources)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ngspice.SimulationError(f"iverilog did not run: {error}") from error
    if done.returncode != 0 or not (folder / "logic.vvp").exists():
        raise ngspice.SimulationError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return "logic.vvp"


def closed_codes(log):
    """Band, code, tap and ratio code that the logic drove when it closed the loop, from the wrapper's line."""
    found = re.findall(r"^pll_logic_cosim: closed band=(\d+) code=(\d+) tap=(\d+) ratio=(\d+) at", log, re.M)
    if len(found) != 1:
        raise ngspice.SimulationError("the logic did not report closing the loop exactly once")
    return tuple(int(value) for value in found[0])


def run_deck(text, folder, name, columns):
    ngspice.run(text, folder, name)
    time_axis, signals = ngspice.table(Path(folder) / "loop.txt", columns)
    keep = np.concatenate(([True], np.diff(time_axis) > 0))
    return time_axis[keep], {key: value[keep] for key, value in signals.items()}


def tuning(corner, folder, band, voltages):
    """Ring frequencies at the given control voltages of one band, from the oscillator bench's deck."""
    return blocks.ring_frequencies(corner, folder, band, voltages, stem=f"tune{band:02d}")


def find_band(corner, folder):
    """The band whose tuning curve puts the target nearest its middle tap, and three points around the lock."""
    middle = tap_voltage(16, corner.vdd)
    curves = {}
    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        curves[band] = tuning(corner, folder, band, [middle])[0]
        if curves[band] > F_TARGET:
            low = band + 1
        else:
            high = band
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in curves:
            curves[band] = tuning(corner, folder, band, [middle])[0]
    band = min((key for key in (low - 1, low) if key in curves), key=lambda key: abs(math.log(curves[key] / F_TARGET)))
    guess = middle
    for _ in range(2):
        voltages = [guess - 0.03, guess, guess + 0.03]
        frequencies = tuning(corner, folder, band, voltages)
        slope = (frequencies[2] - frequencies[0]) / 0.06
        guess = guess + (F_TARGET - frequencies[1]) / slope
    return band, voltages, frequencies


def sampler_window(corner, folder, limit=WINDOW):
    """Early (negative) and late edges of the sampler's window at the PFD's pins, or -limit and limit.

    Both sides share one coarse run that stops at the limit. A side where win falls sooner is
    refined in FINE steps as on the PFD bench, both such sides in one more run.
    """
    coarse = np.arange(pfd.COARSE, limit + pfd.COARSE / 2, pfd.COARSE)
    offsets, flags = pfd.window_run(corner, folder, "window", np.concatenate((-coarse, coarse)))
    found, fine = {}, {}
    for side in (-1, 1):
        if reaches_limit(offsets, flags, side, limit):
            found[side] = side * limit
        else:
            edge = pfd.window_edge([0.0] + offsets, [1] + flags, side)
            fine[side] = side * (abs(edge) - pfd.COARSE / 2 + pfd.FINE * np.arange(1, round(pfd.COARSE / pfd.FINE)))
    if fine:
        more, more_flags = pfd.window_run(corner, folder, "window_fine", np.concatenate(list(fine.values())))
        for side in fine:
            found[side] = pfd.window_edge([0.0] + offsets + more, [1] + flags + more_flags, side)
    return found[-1], found[1]


def trim_code(kvco, i0_unit, corner):
    """Lowest pump code that puts the crossover at or above the design value with the corner's filter."""
    values = filter_values(corner.r_scale, corner.c_scale)
    for code in range(1, pump.CODE_TOP + 1):
        crossover, _ = filter_sizing.crossover_and_margin(values["rz"], values["cz"], values["cp"],
                                                          code * i0_unit, kvco, RATIO)
        if crossover >= CROSSOVER:
            return code
    raise measure.MeasurementError("no pump code reaches the design crossover")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cycle_counts(ring_edges, feedback_edges):
    """Ring rising edges in each feedback period."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise measure.MeasurementError("fewer than two feedback edges")
    return np.diff(np.searchsorted(ring_edges, feedback_edges))


def corrects(errors, steps, least=10e-12):
    """True when, in every cycle whose phase error is at least least, vctrl stepped against the error.

    A late feedback edge (positive error) must give a net UP charge, so vctrl rises across that edge.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size == 0 or errors.shape != steps.shape or not np.all(np.isfinite(errors) & np.isfinite(steps)):
        raise measure.MeasurementError("needs one finite vctrl step for every phase error")
    judged = np.abs(errors) >= least
    if not judged.any():
        raise measure.MeasurementError(f"no cycle has a phase error of {least * 1e12:g} ps or more")
    return bool(np.all(np.sign(steps[judged]) == np.sign(errors[judged])))


def steps_across(time_axis, vctrl, reference, before=0.2e-9, after=STEP_AFTER):
    """Change of vctrl across each reference edge, from just before it to after the pump pulses."""
    reference = np.asarray(reference, dtype=float)
    if reference.size == 0 or reference[0] - before < time_axis[0] or reference[-1] + after > time_axis[-1]:
        raise measure.MeasurementError("an edge lies too near either end of the record to read its step")
    return np.interp(reference + after, time_axis, vctrl) - np.interp(reference - before, time_axis, vctrl)


def ripple_spur_dbc(time_axis, vctrl, kvco, begin, end, points=1 << 14):
    """Reference sideband of narrow-band FM from the ripple of vctrl at the reference frequency."""
    if not end - begin >= 4 * T_REF:
        raise measure.MeasurementError("the ripple needs four or more reference cycles")
    cycles = math.floor((end - begin) / T_REF)
    grid = np.linspace(end - cycles * T_REF, end, points, endpoint=False)
    samples = np.interp(grid, time_axis, vctrl)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * F_REF * grid)))
    return 20 * math.log10(max(abs(kvco) * amplitude / (2 * F_REF), 1e-30))


def edges(time_axis, signal, vdd):
    return measure.crossings(time_axis, signal, vdd / 2)


def spur_cycles(errors, first, count=SPUR_CYCLES, window=WINDOW):
    """Edge indices that bound count whole cycles from first, every one of them in lock."""
    errors = np.asarray(errors, dtype=float)
    if first < 0 or first + count >= errors.size:
        raise measure.MeasurementError(f"cycles {first} to {first + count} lie outside the {errors.size} compared")
    if not np.all(inside(errors[first:first + count + 1], window)):
        raise measure.MeasurementError(f"a cycle from {first} to {first + count} lies outside the lock window")
    return first, first + count


def comparison_cycles(crossover_hz, constants=TIME_CONSTANTS):
    """Reference cycles that cover the given number of loop time constants, 1 / (2 pi crossover) each."""
    if not np.isfinite(crossover_hz) or crossover_hz <= 0:
        raise measure.MeasurementError(f"no usable crossover {crossover_hz!r}")
    return int(math.ceil(constants / (2 * math.pi * crossover_hz) / T_REF)) + 1


def model_error_pct(measured, modelled, cycles):
    """Largest difference of modelled from measured phase error over the first cycles, as a share of the first."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if min(measured.size, modelled.size) < cycles or cycles < 2:
        raise measure.MeasurementError(f"{cycles} cycles are compared, {measured.size} and {modelled.size} given")
    measured, modelled = measured[:cycles], modelled[:cycles]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))) or measured[0] == 0:
        raise measure.MeasurementError("phase errors must be finite and the first must not be zero")
    return float(np.max(np.abs(modelled - measured)) / abs(measured[0]) * 100)


def comparator_errors(time_axis, above, difference, reference, vdd, least=COMPARATOR_LEAST,
                      read=COMPARATOR_READ):
    """Cycles judged, decisions against the sign of vctrl - tap among them, and decisions high.

    Each reference edge but the last starts a cycle. The decision is read just before the next
    edge, and vctrl - tap read after the edge; a cycle nearer the tap than least is not judged.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    above = np.asarray(above, dtype=float)
    difference = np.asarray(difference, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time_axis.size < 2 or above.shape != time_axis.shape or difference.shape != time_axis.shape:
        raise measure.MeasurementError("the decision and vctrl - tap need one value a time point")
    if not (np.all(np.isfinite(above)) and np.all(np.isfinite(difference))):
        raise measure.MeasurementError("a decision or a vctrl - tap value is not finite")
    if reference.size < 2 or np.any(np.diff(reference) <= 0) or reference[0] < time_axis[0] \
            or reference[-1] > time_axis[-1]:
        raise measure.MeasurementError("two or more rising reference edges inside the record are needed")
    decided = np.interp(reference[1:] - 0.1 * T_REF, time_axis, above) > vdd / 2
    sampled = np.interp(reference[:-1] + read, time_axis, difference)
    judged = np.abs(sampled) >= least
    wrong = judged & (decided != (sampled > 0))
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong)), int(np.count_nonzero(decided))


def detector_delay(reference, up_rises):
    """Median delay from each reference edge to the next rise of UP, which is one PFD delay."""
    reference = np.asarray(reference, dtype=float)
    up_rises = np.asarray(up_rises, dtype=float)
    if reference.size == 0 or up_rises.size == 0:
        raise measure.MeasurementError("no reference or UP edges")
    index = np.searchsorted(up_rises, reference)
    found = index < up_rises.size
    delays = up_rises[index[found]] - reference[found]
    delays = delays[delays < T_REF / 4]
    if delays.size < 3:
        raise measure.MeasurementError("fewer than three UP rises follow a reference edge within a quarter period")
    return float(np.median(delays))


def source_delay(edges, first_rise):
    """Median delay from the reference source's rises, first_rise plus whole periods, to the measured edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or not np.isfinite(first_rise):
        raise measure.MeasurementError("no usable reference edges")
    offsets = edges - first_rise
    delays = offsets - T_REF * np.round(offsets / T_REF)
    if np.any(offsets < -T_REF / 4) or np.ptp(delays) > T_REF / 4:
        raise measure.MeasurementError("reference edges do not follow the source")
    return float(np.median(delays))


def rise_after(time_axis, signal, level, start):
    """Time of the first rise through level after start, or None when the signal never rises there."""
    rises = measure.crossings(time_axis, signal, level)
    rises = rises[rises > start]
    return float(rises[0]) if rises.size else None


def settled_frequency(ring):
    """Mean frequency of the ring's rising edges after 3 ns."""
    settled = np.asarray(ring, dtype=float)
    settled = settled[settled > 3e-9]
    if settled.size < 20:
        raise measure.MeasurementError("the ring gave too few edges after 3 ns")
    return float((settled.size - 1) / (settled[-1] - settled[0]))


def open_loop(corner, folder, band, code, tap, vctrl, columns, stop=OPEN_STOP, replica=False):
    """First feedback edge after 5 ns, ring frequency and divider delay, with the PFD held off."""
    columns = [*columns, "rep_out"] if replica else columns
    time_axis, signals = run_deck(transistor_deck(corner, band, code, tap, vctrl, stop, replica=replica), folder,
                                  "open", columns)
    ring = edges(time_axis, signals["ring"], corner.vdd)
    feedback = edges(time_axis, signals["fb"], corner.vdd)
    feedback = feedback[feedback > 5e-9]
    if feedback.size == 0:
        raise measure.MeasurementError(f"the divider gave no edge between 5 and {stop * 1e9:g} ns")
    frequency = settled_frequency(ring)
    delay = float(feedback[0] - ring[np.searchsorted(ring, feedback[0]) - 1])
    return float(feedback[0]), frequency, delay


def corrected_point(corner, folder, band, code, tap, vcheck, kvco, columns):
    """First feedback edge, ring frequency and vcheck of the open-loop run at vcheck, with vcheck corrected
    once more if the ring is still off. Its runs are the chain's, beside the settling runs."""
    with ngspice.chain():
        first, frequency, _ = open_loop(corner, folder / "open_corrected", band, code, tap, vcheck, columns,
                                        replica=True)
        if abs(frequency / F_TARGET - 1) > PULL_TOLERANCE:
            vcheck += (F_TARGET - frequency) / kvco
            first, frequency, _ = open_loop(corner, folder / "open_pulled", band, code, tap, vcheck, columns,
                                            replica=True)
    return first, frequency, vcheck


def replica_frequency(time_axis, rep_out, vdd, least=REPLICA_EDGES):
    """Mean frequency of the prescaled replica over the run; a replica or prescaler that stops raises."""
    try:
        return measure.frequency(time_axis, rep_out, vdd / 2, skip=1, least=least)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"rep_out does not toggle through the check run, so the replica or its "
                                       f"prescaler is stopped ({error})") from error


def replica_power(corner, folder, band, vctrl, rep_tap):
    """Power of the replica and its prescaler (W), the ring at vctrl and tap r's level on the replica.

    The replica sits in pll_top on the one supply, so it is read from the oscillator bench's deck,
    which gives the replica and the prescaler supplies of their own. The average runs over whole
    prescaler periods (eight replica periods each).
    """
    stem = "replica"
    level = tap_voltage(rep_tap, corner.vdd)
    text = osc.band_deck(corner, band, [vctrl], stem, replica=True, replica_control="tap_r",
                         extra=f"Vtap_r tap_src 0 {level:.6f}\nRtap_r tap_src tap_r 1k")
    written = f"wrdata {stem}_0.dat v(out) i(Vring)"
    if text.count(written) != 1:
        raise ngspice.SimulationError("the oscillator deck's output line was not found")
    text = text.replace(written, f"wrdata {stem}_0.dat v(rep_out) i(Vrep) i(Vpre)")
    folder = Path(folder)
    pfd.run_shunted(text, folder, stem)
    time_axis, signals = ngspice.table(folder / f"{stem}_0.dat", ["rep_out", "replica", "prescaler"])
    keep = np.concatenate(([True], np.diff(time_axis) > 0))
    time_axis = time_axis[keep]
    rises = measure.crossings(time_axis, signals["rep_out"][keep], corner.vdd / 2)
    rises = rises[rises > osc.SETTLE_NS * 1e-9]
    if rises.size < 9:
        raise measure.MeasurementError(f"the replica gave {rises.size} edges after settling, nine needed")
    begin, end = rises[0], rises[8 * ((rises.size - 1) // 8)]
    current = sum(measure.average(time_axis, signals[name][keep], begin, end) for name in ("replica", "prescaler"))
    return -corner.vdd * current


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--cycles", type=int, default=CAP_CYCLES)
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)
    changes = {"wire_scale": arguments.wire_scale} if arguments.wire_scale else {}
    corner = ngspice.current_corner(arguments.corner, **changes)
    folder = Path(arguments.folder or ngspice.run_folder(f"loop_{corner.name}"))
    cpu_start = cpu_seconds()
    vdd = corner.vdd

    # The logic is outside the transistor deck, so its routed power at the
    # typical corner is added from the flow bench's stored figure.
    logic_power = flow.stored_power_mw() * 1e-3

    # Side runs go beside the chain of transistor runs, which sets the bench's length, so the chain
    # runs at full priority and outside the side runs' bound.
    ngspice.limit_runs(SIDE_RUNS, lower_side_runs=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    correction_pool = ThreadPoolExecutor(max_workers=1)
    try:
        with ngspice.chain():
            # lock window, unit current and band
            ngspice.announce("lock window, pump unit current and band search", 55)
            window_job = pool.submit(sampler_window, corner, folder / "window")
            unit_job = pool.submit(pump.operating_points, corner, folder / "pump", "i0", [{}], [64],
                                   [tap_voltage(16, vdd)], 1e-10)
            band, voltages, curve = find_band(corner, folder)

            # trim as the calibration would
            i0_unit = float(unit_job.result()[1][0, 0, 0]) / 64
            kvco = (curve[-1] - curve[0]) / (voltages[-1] - voltages[0])
            code = trim_code(kvco, i0_unit, corner)
            vlock = lock_point(curve, voltages, F_TARGET)
            tap = int(round((vlock / vdd - tap_voltage(0, 1.0)) / (tap_voltage(1, 1.0) - tap_voltage(0, 1.0))))
            rep_tap = replica_tap(tap)

            # at the code: DC current, charge a cycle against the offset at the PFD's pins, and pump mismatch
            ngspice.announce(f"pump runs at code {code} beside the transistor runs", 90)
            current_job = pool.submit(pump.operating_points, corner, folder / "pump_code", "i0", [{}], [code], [vlock],
                                      1e-10)
            transfer_job = pool.submit(blocks.pump_transfer, corner, folder / "transfer", code, vctrl=vlock,
                                       offsets_ps=TRANSFER_OFFSETS_PS, cycles=TRANSFER_CYCLES)
            sigma_job = pool.submit(pump.sigma_ps, corner, code, folder / "sigma", vlock)

            # transistors, open loop, then again at the vctrl that corrects the ring's own load
            ngspice.announce("open loop on transistors, then again beside the settling run", 70)
            columns = ["ref", "fb", "vctrl", "out", "supply", "ring"]
            # The check run holds the replica, which pulls the ring (+1927 ppm at ff on tree 2a867fe,
            # schematic), so every open-loop run holds it too, and vcheck is corrected once more if the
            # second is still off. The settling decks need only the divider's delay, which the run at
            # vlock gives, so the corrected runs go beside them and only the check run waits for them.
            _, ring_frequency, divider_delay = open_loop(corner, folder / "open", band, code, tap, vlock, columns,
                                                         replica=True)
            vcheck = vlock + (F_TARGET - ring_frequency) / kvco
            correction_job = correction_pool.submit(corrected_point, corner, folder, band, code, tap, vcheck, kvco,
                                                    columns)

            # settling run, ring and divider fitted, logic in co-simulation
            ngspice.announce("settling run, logic in co-simulation", 565)
            start = vlock + START_OFFSET
            open_deck = settling_deck(corner, code, tap, start, 12e-9, voltages, curve, divider_delay)
            time_axis, signals = run_deck(open_deck, folder / "settling_open", "settling_open",
                                          ["ref", "fb", "vctrl", "supply", "up", "above", "tap"])
            fitted = edges(time_axis, signals["fb"], vdd)
            fitted_first = fitted[fitted > 5e-9][0]
            ref_delay = fitted_first - START_ERROR
            pfd_rise = fitted_first - 1e-9
            logic = build_logic(folder / "settling", band, code, tap, release=pfd_rise - 0.3e-9)
            stop = fitted_first + arguments.cycles * T_REF
            closed_deck = settling_deck(corner, code, tap, start, stop, voltages, curve, divider_delay,
                                        ref_delay=ref_delay, pfd_rise=pfd_rise, logic=logic)
            time_axis, signals = run_deck(closed_deck, folder / "settling", "settling",
                                          ["ref", "fb", "vctrl", "supply", "up", "above", "tap", "lock"])
            if closed_codes((folder / "settling" / "settling.log").read_text()) != (band, code, tap, RATIO - 16):
                raise ngspice.SimulationError("the logic closed the loop with other codes than the preset ones")
            window = lock_window(*window_job.result())
            reference = edges(time_axis, signals["ref"], vdd)
            feedback = edges(time_axis, signals["fb"], vdd)
            reference = reference[(reference > fitted_first - T_REF / 2) & (reference < feedback[-1] + T_REF / 2)]
            settling_errors = measure.phase_errors(reference, feedback)
            path_delay = source_delay(reference, ref_delay)
            settling_reference, settling_vctrl, settling_time = reference, signals["vctrl"], time_axis
            ripple_spur = ripple_spur_dbc(time_axis, signals["vctrl"], kvco, reference[-LOCK_CYCLES], reference[-1])
            entry = window_entry(settling_errors, window)
            settled = is_locked(settling_errors, window)
            static = static_error(settling_errors)
            lock_rise = rise_after(time_axis, signals["lock"], vdd / 2, 0.0)
            lock_detect = lock_rise is not None and signals["lock"][-1] > vdd / 2
            lock_cycle = int(np.argmin(np.abs(reference - lock_rise))) if lock_rise is not None else None
            in_lock = reference[-LOCK_CYCLES:]
            judged, wrong, high = comparator_errors(time_axis, signals["above"], signals["vctrl"] - signals["tap"],
                                                    in_lock, vdd)
            offset_from_tap = measure.average(time_axis, signals["vctrl"] - signals["tap"], in_lock[0], in_lock[-1])

            # model from the start of the settling run
            transfer = transfer_job.result()
            pump_gain, width_curve = transfer["gain"], transfer["curve"]
            values = filter_values(corner.r_scale, corner.c_scale)
            pfd_delay = detector_delay(reference, edges(time_axis, signals["up"], vdd))
            # The divider's delay sits in the loop beside the detector's, so the model takes their sum. The
            # pump gain and width curve are the measured transfer, not the DC current.
            parameters = LoopParameters(i0=pump_gain, kvco=kvco, rz=values["rz"], cz=values["cz"],
                                        cp=values["cp"], ratio=RATIO, f_ref=F_REF, delay_s=pfd_delay + divider_delay,
                                        width_curve=width_curve)
            crossover, margin = crossover_and_margin(parameters)
            compared = comparison_cycles(crossover)
            modelled = phase_step_response(parameters, float(settling_errors[0]), compared, START_OFFSET)
            model_error = model_error_pct(settling_errors, modelled, compared)

            # transistors, eight cycles at the lock phase for the spur, then the reference moved ahead
            # The source leads the first feedback edge by the settled error and the reference path's delay,
            # so the run starts where the settling run ended. It holds the replica, as the open-loop runs do.
            first, ring_frequency, vcheck = correction_job.result()
            replica_job = pool.submit(replica_power, corner, folder / "replica", band, vcheck, rep_tap)
            ngspice.announce("check run on transistors", 420)
            lead = first - static - path_delay
            lock_rises = lead + np.arange(SPUR_CYCLES + 1) * T_REF
            step_rises = lead - CHECK_ERROR + np.arange(SPUR_CYCLES + 1, CHECK_CYCLES + 1) * T_REF
            check_stop = first + CHECK_CYCLES * T_REF + STEP_AFTER
            time_axis, signals = run_deck(transistor_deck(corner, band, code, tap, vcheck, check_stop,
                                                          pfd_rise=first - 1e-9,
                                                          ref_rises=np.concatenate((lock_rises, step_rises)),
                                                          replica=True),
                                          folder / "check", "check", [*columns, "rep_out"])
            rep_frequency = replica_frequency(time_axis, signals["rep_out"], vdd)
            reference = edges(time_axis, signals["ref"], vdd)
            feedback = edges(time_axis, signals["fb"], vdd)
            ring = edges(time_axis, signals["ring"], vdd)
            reference = reference[reference > first - T_REF / 2]
            if reference.size != CHECK_CYCLES + 1:
                raise measure.MeasurementError(f"the check run gave {reference.size} reference edges, "
                                               f"not {CHECK_CYCLES + 1}")
            check_errors = measure.phase_errors(reference, feedback)
            counts = cycle_counts(ring, feedback[feedback > first - T_REF / 2])
            right_count = bool(np.all(counts == RATIO))
            moved = np.arange(reference.size) > SPUR_CYCLES
            steps = steps_across(time_axis, signals["vctrl"], reference[moved])
            right_sign = corrects(check_errors[moved], steps)
            spur_first, spur_last = spur_cycles(check_errors, 0, SPUR_CYCLES, window)
            begin, end = reference[spur_first], reference[spur_last]
            power = -vdd * measure.average(time_axis, signals["supply"], begin, end)
            spur = measure.tone_dbc(time_axis, signals["out"], F_REF, ring_frequency, begin, end)
            spur_other = measure.spur_other_dbc(time_axis, signals["out"], F_REF, ring_frequency, begin, end)
            replica_share = replica_job.result()
            i0 = float(current_job.result()[1][0, 0, 0])
            sigma = sigma_job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        correction_pool.shutdown(wait=True, cancel_futures=True)
    cpu = cpu_seconds() - cpu_start

    origin = settling_reference[0]
    figures = {
        "band": band,
        "code": code,
        "tap": tap,
        "kvco_ghz_per_v": kvco / 1e9,
        "i0_ua": i0 * 1e6,
        "pump_gain_ua": pump_gain * 1e6,
        "pump_gain_share_pct": 100 * pump_gain / i0,
        "vctrl_lock_v": vlock,
        "vctrl_check_v": vcheck,
        "ring_open_loop_ghz": ring_frequency / 1e9,
        "divider_delay_ps": divider_delay * 1e12,
        "pfd_delay_ps": pfd_delay * 1e12,
        "reference_delay_ps": path_delay * 1e12,
        "window_early_ps": window[0] * 1e12,
        "window_late_ps": window[1] * 1e12,
        "settling_cycles": settling_errors.size,
        "settling_locked": int(settled),
        "window_entry_ns": (settling_reference[entry] - origin) * 1e9 if entry is not None else -1,
        "lock_detect": int(lock_detect),
        "lock_rise_ns": (lock_rise - origin) * 1e9 if lock_rise is not None else -1,
        "settling_initial_error_ps": settling_errors[0] * 1e12,
        "static_error_run_ps": static * 1e12,
        "model_crossover_mhz": crossover / 1e6,
        "model_margin_deg": margin,
        "model_cycles": compared,
        "model_error_pct": model_error,
        "check_count_right": int(right_count),
        "check_sign_right": int(right_sign),
        "check_lock_error_ps": float(np.mean(check_errors[spur_first:spur_last + 1])) * 1e12,
        "check_step_error_ps": check_errors[SPUR_CYCLES + 1] * 1e12,
        "check_final_error_ps": check_errors[-1] * 1e12,
        "locked": int(settled and right_count and right_sign),
        "sigma_pump_ps": sigma,
        "static_phase_error_ps": abs(static) * 1e12 + 3 * sigma,
        "spur_first_cycle": spur_first,
        "spur_last_cycle": spur_last,
        "spur_dbc": spur,
        "spur_other_dbc": spur_other,
        "spur_ripple_dbc": ripple_spur,
        "rep_tap": rep_tap,
        "rep_out_mhz": rep_frequency / 1e6,
        "replica_power_mw": replica_share * 1e3,
        "comparator_judged_cycles": judged,
        "comparator_wrong_cycles": wrong,
        "power_mw": (power + logic_power) * 1e3,
        "cpu_s": cpu,
    }
    if entry is not None and lock_cycle is not None:
        figures["lock_latency_cycles"] = lock_cycle - entry - LOCK_CYCLES
    print(f"# comparator over the last {LOCK_CYCLES} cycles: vctrl {offset_from_tap * 1e3:+.2f} mV from the tap on "
          f"average, decision high in {high} of {LOCK_CYCLES - 1} cycles")
    print(f"# power: analog {power * 1e3:.4g} mW (schematic, this corner), logic {logic_power * 1e3:.4g} mW "
          f"(layout, typical corner, {flow.POWER_FILE.relative_to(flow.ROOT)})")
    print(f"# replica and prescaler at tap {rep_tap}: {replica_share * 1e3:.4g} mW of the analog power, from a run "
          f"of the oscillator bench's deck at the check run's vctrl (schematic, this corner)")
    ngspice.print_figures(figures)
    if arguments.plot:
        plot(arguments.plot, settling_reference - origin, settling_errors, settling_time - origin, settling_vctrl,
             corner, window, lock_rise - origin if lock_rise is not None else None)
    return 0


def plot(path, reference, errors, time_axis, vctrl, corner, window, lock_rise=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=90)
    upper.plot(reference * 1e9, errors * 1e12, ".", markersize=3)
    upper.axhspan(window[0] * 1e12, window[1] * 1e12, color="0.9")
    upper.set_ylabel("phase error (ps)")
    if lock_rise is not None:
        for axis in (upper, lower):
            axis.axvline(lock_rise * 1e9, color="0.5", linestyle="--", linewidth=0.8)
        upper.annotate("lock", (lock_rise * 1e9, 0.9), xycoords=("data", "axes fraction"), fontsize=8,
                       xytext=(3, 0), textcoords="offset points")
    lower.plot(time_axis * 1e9, vctrl * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"Settling at N = {RATIO}, {corner.name}\n(schematic, ring and divider fitted, logic in "
                    f"co-simulation)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
