# ============================================================================
# ngspice.py    Deck assembly and batch runs of ngspice
# ============================================================================

import contextlib
import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "moiety_clock.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
CELLS = ["pll_bias", "pll_trkdac", "pll_taps", "pll_pfd", "pll_pump", "pll_filter",
         "pll_vco", "pll_div23_tspc", "pll_div23", "pll_buffer", "pll_vco_rep", "pll_prescale"]

# Lines of a log that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|^Undefined parameter|is not a valid .* line, ignored|"
                   r"Unable to find definition of model", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    r_scale: float = 1.0
    c_scale: float = 1.0
    wire_scale: float = 1.0
    seed: int = 1


def locked_corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        params = entry.get("params", {})
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      float(params.get("r_scale", 1)), float(params.get("c_scale", 1)),
                                      float(params.get("wire_scale", 1)))
    return found


# Crossings of the specification's ranges that the locked corners leave out, each moved from one
CROSSINGS = {
    "slow-cold":         ("ss_0p665V_125C", {"temp": -40.0}),
    "fast-hot":          ("ff_0p735V_m40C", {"vdd": 0.665, "temp": 125.0}),
    "ss, passives low":  ("ss_0p665V_125C", {"r_scale": 0.85, "c_scale": 0.85}),
    "ff, passives high": ("ff_0p735V_m40C", {"r_scale": 1.15, "c_scale": 1.15}),
}


def crossing_corners(locked_name):
    """The crossings moved from one locked corner, under the crossing's name."""
    corners = locked_corners()
    return [Corner(**{**corners[base].__dict__, **changes, "name": re.sub(r"\W+", "_", name).strip("_")})
            for name, (base, changes) in CROSSINGS.items() if base == locked_name]


def current_corner(name=None, **changes):
    """The corner that signoff set in the environment, else a locked corner by name."""
    environment = os.environ
    if name is None and "SIGNOFF_CORNER" in environment:
        corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                        float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                        float(environment.get("SIGNOFF_R_SCALE", 1)), float(environment.get("SIGNOFF_C_SCALE", 1)),
                        float(environment.get("SIGNOFF_WIRE_SCALE", 1)),
                        int(environment.get("SIGNOFF_SEED") or 1))
    else:
        corners = locked_corners()
        corner = corners[name or "tt_0p70V_25C"]
    return Corner(**{**corner.__dict__, **changes})


def corner_changes(pairs):
    """Corner values moved as KEY=VALUE, for the crossings run outside sign-off."""
    changes = {}
    for pair in pairs or ():
        key, _, value = pair.partition("=")
        if key not in ("vdd", "temp", "r_scale", "c_scale", "wire_scale") or not value:
            raise ValueError(f"cannot move {pair!r}")
        changes[key] = float(value)
    return changes


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def header(corner):
    """Under signoff its own header, with the corner's values; outside it, the same lines written here."""
    lines = []
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner.name:
        lines.append(f".include {given}")
    else:
        lines += [f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[corner.process]}",
                  f".temp {corner.temp:g}"]
    # The corner's values are stated here too so that a bench can move one of them (wire_scale = 2).
    lines += [f".param vdd={corner.vdd:g}", f".param r_scale={corner.r_scale:g}",
              f".param c_scale={corner.c_scale:g}", f".param wire_scale={corner.wire_scale:g}"]
    return "\n".join(lines)


def netlist(cells=CELLS, extra=()):
    """The cells that signoff netlisted for this bench, else the project's own files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    lines = [f".include {given}"] if given else [f".include {ROOT}/spice/{cell}.sp" for cell in cells]
    lines += [f".include {ROOT}/spice/{name}.sp" for name in extra]
    return "\n".join(lines)


# Tracking DAC (pll_trkdac), held at its nominal code outside the tracking runs
TRACK_BITS = 10
TRACK_NOMINAL = 192


def tracking_pins(suffix=""):
    """The code pins of a pll_trkdac instance, MSB first."""
    return " ".join(f"trk{bit}{suffix}" for bit in range(TRACK_BITS - 1, -1, -1))


def tracking_dac(instance, vdd, vss, vbp, ib_vco, suffix=""):
    """A pll_trkdac instance on a bias block's mirror gate and ib_vco, its pins those of tracking_pins."""
    return f"{instance} {vdd} {vss} {vbp} {ib_vco} {tracking_pins(suffix)} pll_trkdac"


def tracking_ties(code=TRACK_NOMINAL, high="vdd", low="vss", suffix="", level=None):
    """The tracking DAC's pins tied to a code through 1 kohm, from the rails or, with level, from one source
    a bit (named Vtrk<bit>) that tracking_alters can move."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** TRACK_BITS:
        raise ValueError(f"a tracking code is a whole number from 0 to {2 ** TRACK_BITS - 1}, not {code!r}")
    lines = []
    for bit in range(TRACK_BITS - 1, -1, -1):
        pin, on = f"trk{bit}{suffix}", code >> bit & 1
        if level is None:
            lines.append(f"Rtrk{bit}{suffix} {pin} {high if on else low} 1k")
        else:
            lines += [f"Vtrk{bit}{suffix} {pin}_level 0 {on * level:g}", f"Rtrk{bit}{suffix} {pin}_level {pin} 1k"]
    return "\n".join(lines)


def tracking_alters(code, level, suffix=""):
    """ngspice alter lines that move the sources of tracking_ties(level=...) to another code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** TRACK_BITS:
        raise ValueError(f"a tracking code is a whole number from 0 to {2 ** TRACK_BITS - 1}, not {code!r}")
    return "\n".join(f"alter Vtrk{bit}{suffix} dc = {(code >> bit & 1) * level:g}"
                     for bit in range(TRACK_BITS - 1, -1, -1))


def deck(title, corner, body, cells=CELLS, extra=(), control="", options=""):
    parts = [f"* {title}", header(corner), netlist(cells, extra),
             f".options {options}" if options else "", body,
             ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(part for part in parts if part)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def spiceinit(folder):
    """ngspice's start-up file with the kit's compact model, for runs outside signoff."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    path = Path(folder) / ".spiceinit"
    path.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


# A bench that runs its stages side by side bounds the ngspice runs of its process here. The
# runs of a thread on the bench's longest chain stay outside the bound and keep full priority,
# while the others start niced, so that under a full machine the chain is not what waits.
_slots = contextlib.nullcontext()
_lowered = 0
_chain = threading.local()
SIDE_NICE = 10


def limit_runs(count, lower_side_runs=False):
    """At most count ngspice runs at once in this process, over all its threads, besides the chain's."""
    global _slots, _lowered
    if count < 1:
        raise ValueError(f"cannot run {count!r} decks at once")
    _slots = threading.BoundedSemaphore(count)
    _lowered = SIDE_NICE if lower_side_runs else 0


@contextlib.contextmanager
def chain():
    """Runs started by this thread inside the block are the chain's."""
    before = getattr(_chain, "on", False)
    _chain.on = True
    try:
        yield
    finally:
        _chain.on = before


def command(path):
    """ngspice's command line for a deck, niced when it is a side run of a bounded bench."""
    base = ["ngspice", "-b", Path(path).name]
    if _lowered and not getattr(_chain, "on", False):
        return ["nice", "-n", str(_lowered)] + base
    return base


def run(text, folder, name="deck", timeout=1800):
    """Runs one deck in batch mode and returns its log; any error in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = {**os.environ, **spiceinit(folder), "OMP_NUM_THREADS": "1"}
    slot = contextlib.nullcontext() if getattr(_chain, "on", False) else _slots
    try:
        with slot:
            done = subprocess.run(command(path), cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad.group(0).strip() if bad else 'exit ' + str(done.returncode)}); see {folder / name}.log")
    return log


def values(log, *names):
    """Figures printed as 'name = number'; a name that is missing raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return [found[name.lower()] for name in names] if names else found


def table(path, columns):
    """Reads a wrdata file: x, y pairs for each vector; returns time and the named columns."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {2 * len(columns)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def run_folder(name):
    """signoff's folder for this run, else one under /tmp for work outside it."""
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else Path("/tmp/moiety_clock") / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def announce(stage, cpu_s):
    """A line as a long stage starts, with the CPU time it took at the typical corner."""
    print(f"# {stage}: starting, about {cpu_s:.0f} s of CPU at tt", flush=True)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
