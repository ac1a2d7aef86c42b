# ============================================================================
# bias.py    Bias start-up bench from a ramped supply
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import ngspice

RAMP_NS = 1000
STOP_NS = 4000
TOLERANCE = 0.1
OUTPUTS = ("ib_amp", "ib_vco", "iu_pump")
LEAST_UA = 1.0


class StartError(ValueError):
    pass


def settle_time(time, currents, tolerance=TOLERANCE, tail=0.05):
    """Time after which every current stays within tolerance of its final value (mean of the last tail of the run)."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise StartError("time must rise over ten or more points")
    if not currents:
        raise StartError("no currents")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    latest = time[0]
    finals = {}
    for name, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise StartError(f"{name} is not a finite waveform of the run's length")
        final = current[last].mean()
        if abs(final) * 1e6 < LEAST_UA:
            raise StartError(f"{name} never started ({final * 1e6:.3g} uA at the end)")
        if np.ptp(current[last]) > 0.02 * abs(final):
            raise StartError(f"{name} is still moving at the end of the run")
        outside = np.nonzero(np.abs(current - final) > tolerance * abs(final))[0]
        if outside.size:
            latest = max(latest, time[min(outside[-1] + 1, time.size - 1)])
        finals[name] = final
    return latest, finals


def start_deck(corner, stem):
    loads = "\n".join(
        f"V{name} {name} {name}_load 0\n"
        f"N{name} {name}_load {name}_load 0 0 nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u"
        for name in OUTPUTS)
    body = f"""
Vsupply vdd 0 pwl(0 0 {RAMP_NS}n {corner.vdd:g})
Xbias vdd 0 {' '.join(OUTPUTS)} vbp pll_bias
{ngspice.tracking_dac("Xtrack", "vdd", "0", "vbp", "ib_vco")}
{ngspice.tracking_ties(low='0')}
{loads}
"""
    control = (f"tran 1n {STOP_NS}n 0 1n uic\n"
               f"wrdata {stem}.dat {' '.join(f'i(V{name})' for name in OUTPUTS)}\n")
    return ngspice.deck("bias start-up", corner, body, cells=["pll_bias", "pll_trkdac"], control=control,
                        options="method=trap")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias start-up")
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE",
                        help="move one value of the corner (vdd, temp, r_scale, c_scale, wire_scale)")
    arguments = parser.parse_args(argv)
    changes = ngspice.corner_changes(arguments.at)
    corner = ngspice.current_corner(arguments.corner, **changes)
    tag = "_".join(f"{key}{value:g}" for key, value in sorted(changes.items())) or "locked"
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/bias/{corner.name}_{tag}"))

    ngspice.run(start_deck(corner, "start"), folder, "start")
    time, currents = ngspice.table(folder / "start.dat", list(OUTPUTS))
    try:
        start, finals = settle_time(time, currents)
    except StartError as error:
        print(f"# bias failed: {error}", file=sys.stderr)
        return 1
    ngspice.print_figures({"start_ns": start * 1e9,
                           **{f"{name}_ua": finals[name] * 1e6 for name in OUTPUTS}})
    return 0


if __name__ == "__main__":
    sys.exit(main())
