# ============================================================================
# sequence.py    Control step when PFD and pump are enabled
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from benches import measure, ngspice
from model.filter_values import filter_values

CELLS = ["pll_bias", "pll_pfd", "pll_pump", "pll_filter"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

PERIOD      = 4e-9        # reference, 250 MHz
EDGE        = 20e-12      # source edges ahead of the kit inverters
PHASE_ERROR = 200e-12     # feedback against reference at the first edge
FIRST_REF   = 1e-9
RELEASE     = 3e-9        # force falls here, after the precharge
FIRST_FB    = 3           # reference cycle that the divider's first edge follows
ENABLE_LAG  = 20e-12      # en follows that edge
BEFORE      = 20e-12      # step measured from here before the edge
AFTER       = 1e-9        # to here after it
STEP        = 1e-12
CODE        = 64          # pump code, mid-range
UNIT        = 100e-6      # I0 at code 64, typical


def junctions(fins):
    return (f"asej={fins * 1.19e-15:.4g} adej={fins * 1.19e-15:.4g} "
            f"psej={fins * 0.142:.4g}u pdej={fins * 0.142:.4g}u")


def inverter(name, source, out, fins=4):
    """A kit inverter between an ideal source and a block input."""
    return "\n".join([
        f"N{name}p {out} {source} vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}  ; real edge into the pin",
        f"N{name}n {out} {source} vss vss nmos_lvt l=20n nfin={fins} {junctions(fins)}",
        f"Cw_{out} {out} vss {{0.3f*wire_scale}}"])


def code_lines(code):
    """Code pins tied to the rails, MSB first."""
    return "\n".join(f"Rcode{bit} code{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k" for bit in range(7, -1, -1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def expected_correction(current, error, capacitance):
    """Settled step of vctrl from one pump pulse as long as the phase error (feedback late is up)."""
    if current <= 0 or capacitance <= 0:
        raise measure.MeasurementError("pump current and filter capacitance must be positive")
    return current * error / capacitance


def dump(step, correction):
    """The part of a step that the intended correction cannot explain.

    The correction may have acted in full, in part or not at all within the window, so the
    dump is the distance of the measured step from the span between zero and the whole
    correction. A step of the wrong sign counts in full.
    """
    if not (np.isfinite(step) and np.isfinite(correction)):
        raise measure.MeasurementError("step and correction must be finite")
    low, high = sorted((0.0, correction))
    return max(low - step, step - high, 0.0)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def first_feedback(error):
    return FIRST_REF + FIRST_FB * PERIOD + error


def build(corner, error):
    vdd = corner.vdd
    first = first_feedback(error)
    high = PERIOD / 2 - EDGE
    stop = first + AFTER + 100e-12
    # The sources are inverted, since each reaches its pin through a kit inverter.
    body = f"""
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference, divider output, enable and precharge
Vref ref_source 0 pulse({vdd} 0 {FIRST_REF} {EDGE} {EDGE} {high} {PERIOD})
Vfb fb_source 0 pulse({vdd} 0 {first} {EDGE} {EDGE} {high} {PERIOD})
Ven en_source 0 pwl(0 {vdd} {first + ENABLE_LAG} {vdd} {first + ENABLE_LAG + EDGE} 0)
Vforce force_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})
{inverter('ref', 'ref_source', 'ref')}
{inverter('fb', 'fb_source', 'fb')}
{inverter('en', 'en_source', 'en')}
{inverter('force', 'force_source', 'force')}

* mid tap from a resistor string of the tap type
Rtap_high vdd tap {{20k*r_scale}}
Rtap_low tap vss {{20k*r_scale}}
Cw_tap tap vss {{0.5f*wire_scale}}
{code_lines(CODE)}

* blocks, with no tracking DAC since ib_vco drives only the diode below
Xbias vdd vss ib_amp ib_vco iu_pump vbp pll_bias
Xpfd vdd vss ref fb en up up_b dn dn_b win pll_pfd
Xpump vdd vss iu_pump ib_amp up up_b dn dn_b en force tap code7 code6 code5 code4 code3 code2 code1 code0 vctrl pll_pump
Xfilter vdd vss vctrl pll_filter

* loads of the blocks left out
Nring ib_vco ib_vco vss vss nmos_lvt l=80n nfin=4 {junctions(4)}  ; stands in for the ring's bias diode
Cw_win win vss {{1f*wire_scale}}
"""
    control = f"""save v(vctrl) v(ref) v(fb) v(en) v(up) v(dn)
tran {STEP:g} {stop:g}
wrdata sequence.dat v(vctrl) v(ref) v(fb) v(en) v(up) v(dn)
"""
    return ngspice.deck("sequence: enable of PFD and pump", corner, body, cells=CELLS,
                        control=control, options="method=trap"), stop


def step_at_enable(corner, error, folder):
    """Runs one phase error and returns the vctrl step over the window, in volts."""
    name = f"sequence_{'late' if error > 0 else 'early'}"
    text, stop = build(corner, error)
    ngspice.run(text, folder / name, name)
    time, wave = ngspice.table(folder / name / "sequence.dat", ["vctrl", "ref", "fb", "en", "up", "dn"])
    if time[-1] < stop * 0.999:
        raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s, before {stop:g} s")

    half = corner.vdd / 2
    edges = measure.crossings(time, wave["fb"], half)
    if edges.size == 0:
        raise measure.MeasurementError(f"{name}: no feedback edge")
    edge = edges[0]
    enabled = measure.crossings(time, wave["en"], half)
    if enabled.size == 0 or not 0 < enabled[0] - edge < 100e-12:
        raise measure.MeasurementError(f"{name}: en did not rise just after the first feedback edge")

    before, after = np.interp([edge - BEFORE, edge + AFTER], time, wave["vctrl"])
    return after - before


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = ngspice.current_corner(sys.argv[1] if len(sys.argv) > 1 else None)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/pfd/sequence/{corner.name}")
    current = UNIT * CODE / 64 * (corner.vdd / 0.7) / corner.r_scale
    values = filter_values(corner.r_scale, corner.c_scale)
    capacitance = values["cz"] + values["cp"]

    # Both signs of phase error, since the edge that leads decides what a latched
    # flip-flop would do.
    ngspice.announce("enable runs, feedback late and early", 80)
    figures = {}
    worst = 0.0
    for label, error in (("late", PHASE_ERROR), ("early", -PHASE_ERROR)):
        step = step_at_enable(corner, error, folder)
        correction = expected_correction(current, error, capacitance)
        figures[f"step_{label}_mv"] = step * 1e3
        figures[f"correction_{label}_mv"] = correction * 1e3
        worst = max(worst, dump(step, correction))

    # dump alone, worst of the two signs
    figures["vctrl_step_mv"] = worst * 1e3
    ngspice.print_figures(figures)


if __name__ == "__main__":
    main()
