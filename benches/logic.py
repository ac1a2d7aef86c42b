# ============================================================================
# logic.py    Self-checking bench of the logic around the model
# ============================================================================

import argparse
import itertools
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from benches import ngspice
from model import calibration, plant, tracker

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_0p70V_25C", "ss_0p665V_125C", "ff_0p735V_m40C")
RATIOS = tuple(range(24, 32))

# Sweep of the target over two band steps, 1/8 of a step apart, which moves the stored tap by
# about 1.4 taps a point. Each point is a whole calibration of about 71,000 cycles since the slope
# counts were lengthened, so 1/16 of a step cost twice the CPU. The code-rule pytest runs every
# slope pair from tap 2 to 29 on the RTL, and the straight-curve cases reach the ends of the string
# and of the stored range.
SWEEP_STEPS = 8

# Supply and temperature square of the drift cases
DRIFT_SUPPLIES     = (0.665, 0.735)
DRIFT_TEMPERATURES = (-40.0, 125.0)

# Cause of a re-trim that does not converge
RETRIM_CAUSE = 8

# The plant's replica runs this much slower than the ring at the same control,
# so that a count of the ring's frequency in its place would show.
REPLICA_OFFSET = 0.97

# Least chord of the replica for 0.7% at +-2 counts (design review, R45)
REPLICA_LEAST = 290

# Lock detect
LOCK_CYCLES   = 64
LOCK_LATENCY  = 3
LOST_CYCLES   = 4

# Sampler window of the PFD (early, late), ps
WINDOW_PS = {"tt_0p70V_25C":   (-47.5, 47.5),
             "ss_0p665V_125C": (-67.5, 72.5),
             "ff_0p735V_m40C": (-32.5, 32.5)}

# Tolerances against the rule on expected counts: the counter's synchronisers
# can gain or lose one edge at each end of a window.
COUNT_TOLERANCE = 2

# Calibration time allowances, in reference cycles, for the handshake that ends
# each count and for the two rules
COUNT_SLACK        = 16
RULE_SLACK         = 80
CALIBRATION_TIME   = "calibration time at stored tap"
CALIBRATION_RECORD = re.compile(rf"^{CALIBRATION_TIME} (\d+)$")

# Pump unit current at the typical corner; it is a supply fraction across an
# RZ-type resistor, so it follows vdd / r_scale
PUMP_STEP_A = 1.5625e-6

# Verilator options of the wrapper. Its delays are reals that never reach zero, which
# Verilator cannot prove, so it keeps the scheduling of zero delays and its warning is off.
VERILATOR_FLAGS = ["--timing", "-Wno-ZERODLY"]

# Limit of the corners' simulations, which run at once, s
CORNER_TIMEOUT_S = 600

CHECK_KEYS = {"case", "check", "expected", "seen", "passed"}
REPLICA_CHECK = "least replica chord over every band and stored tap, at the corner and across the square"

FIGURE = re.compile(r"^reset_unknowns\s*=\s*(\d+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


class FirstFailure(Exception):
    """Raised by a check that fails while the bench stops at its first failure."""


# ----------------------------------------------------------------------------
# Plant arithmetic
# ----------------------------------------------------------------------------

def in_window(corner, error_s):
    early, late = WINDOW_PS[corner]
    return early * 1e-12 < error_s < late * 1e-12


def target_hz(ratio):
    return ratio * plant.REFERENCE_HZ


def load_table(corner, folder=CASES):
    return plant.TuningTable.from_json(Path(folder) / f"tuning_{corner}.json")


def tap_position(table, band, frequency_hz):
    """Fractional tap at which a band runs at frequency_hz, or None where its measured span misses it."""
    vctrl = table.lock_voltage(band, frequency_hz)
    if vctrl is None:
        return None
    low, high = plant.tap_voltage(0, table.vdd), plant.tap_voltage(plant.TAPS - 1, table.vdd)
    return (vctrl - low) / (high - low) * (plant.TAPS - 1)


def reachable(table, ratio):
    """True when some band reaches the target at a tap that rounds into the stored-tap range."""
    for band in range(plant.BANDS):
        position = tap_position(table, band, target_hz(ratio))
        if position is not None and calibration.STORE_LOW - 0.5 <= position < calibration.STORE_HIGH + 0.5:
            return True
    return False


def middle_hz(table, band):
    return table.frequency(band, plant.tap_voltage(calibration.MIDDLE_TAP, table.vdd))


def nearest_band(table, ratio):
    """Band whose middle-tap frequency lies nearest the target on a log scale."""
    target = target_hz(ratio)
    return min(range(plant.BANDS), key=lambda band: abs(math.log(middle_hz(table, band) / target)))


def band_step(table, band):
    """Frequency ratio of one band step around a band, at the middle tap."""
    if not 0 <= band < plant.BANDS:
        raise ValueError(f"no band {band}")
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < plant.BANDS]
    ratios = [middle_hz(table, min(band, b)) / middle_hz(table, max(band, b)) for b in neighbours]
    step = math.prod(ratios) ** (1 / len(ratios))
    if not step > 1:
        raise ValueError(f"bands around {band} do not get slower with the band code")
    return step


def sweep_plans(table, steps=SWEEP_STEPS):
    """Sweep points (ratio, band, index from -steps to steps) of the ratios and the two end bands.

    The counts of a calibration depend on the target only through its ratio
    to the scaled table, so two ratios with the same nearest band would
    calibrate on the same counts at every point. Their points are dealt out
    in turn instead, and every point of the band is still calibrated once.
    """
    plans = [(ratio, nearest_band(table, ratio)) for ratio in RATIOS]
    plans += [plan for plan in ((31, 0), (24, plant.BANDS - 1)) if plan not in plans]
    points = []
    for band in dict.fromkeys(band for _, band in plans):
        ratios = [ratio for ratio, other in plans if other == band]
        points += [(ratios[(index + steps) % len(ratios)], band, index) for index in range(-steps, steps + 1)]
    return points


def sweep_factors(table, ratio, band, steps=SWEEP_STEPS):
    """Scale factors of the table that move band's middle tap from one step slow to one step fast of the target."""
    base = target_hz(ratio) / middle_hz(table, band)
    step = band_step(table, band)
    return [base * step ** (index / steps) for index in range(-steps, steps + 1)]


def golden(table, ratio, k=calibration.K):
    """The calibration rule on the plant's expected counts: its result, or the CalibrationError raised."""
    def count(band, tap, cycles):
        return plant.expected_count(table, band, tap, cycles, ratio)
    try:
        return calibration.calibrate(count, k=k)
    except calibration.CalibrationError as error:
        return error


def exact_count(table, band, tap, cycles, ratio):
    ring_hz = table.frequency(band, plant.tap_voltage(tap, table.vdd))
    return cycles * ring_hz / (ratio * plant.REFERENCE_HZ)


# Signs of the count errors at the four slope taps (s - 2h, s - h, s + h, s + 2h)
SLOPE_ERRORS = ((-1, -1, 1, 1), (1, 1, -1, -1), (-1, 1, -1, 1), (1, -1, 1, -1))


def rule_outcomes(table, ratio, k=calibration.K, tolerance=COUNT_TOLERANCE):
    """Outcomes of the rule ("done" or an error cause) when every count may be off by the tolerance.

    The variants move the chord counts and each pair of slope counts apart
    and together, and the search counts up and down, since the floors and
    the rounding depend on those differences. A slope counted again, longer,
    takes the same pattern.
    """
    found = set()
    for chord, slope, search in itertools.product((-1, 1), SLOPE_ERRORS, (-tolerance, 0, tolerance)):
        slope_calls = []

        def count(band, tap, cycles):
            exact = exact_count(table, band, tap, cycles, ratio)
            if cycles != calibration.SEARCH_CYCLES:
                offset = slope[len(slope_calls) % len(slope)] * tolerance
                slope_calls.append(tap)
            elif tap == calibration.CHORD_TAPS[0]:
                offset = -chord * tolerance
            elif tap == calibration.CHORD_TAPS[1]:
                offset = chord * tolerance
            else:
                offset = search
            return max(0, math.floor(exact + offset + 0.5))

        try:
            calibration.calibrate(count, k=k)
            found.add("done")
        except calibration.CalibrationError as error:
            found.add(error.cause)
    return found


def bands_agree(table, ratio, expected, seen):
    """Same band, or the other bracketing band where the count tolerance can move the choice.

    The choice moves where the two bands lie within the tolerance of a tie,
    or where the tolerance can place the nearer band's tap on either side of
    an end of the stored range, which sends the chord to the other band.
    """
    if expected == seen:
        return True
    if abs(expected - seen) != 1:
        return False
    distances = [abs(exact_count(table, band, calibration.MIDDLE_TAP, calibration.SEARCH_CYCLES, ratio)
                     - calibration.SEARCH_CYCLES) for band in (expected, seen)]
    if abs(distances[0] - distances[1]) <= COUNT_TOLERANCE:
        return True
    stored = set(range(calibration.STORE_LOW, calibration.STORE_HIGH + 1))
    nearer = tap_window(table, expected if distances[0] < distances[1] else seen, ratio)
    return bool(nearer & stored and nearer - stored)


def tap_window(table, band, ratio):
    """Stored taps that the chord of a band allows within the count tolerance."""
    c8 = exact_count(table, band, calibration.CHORD_TAPS[0], calibration.SEARCH_CYCLES, ratio)
    c24 = exact_count(table, band, calibration.CHORD_TAPS[1], calibration.SEARCH_CYCLES, ratio)
    taps = set()
    for low in (c8 - COUNT_TOLERANCE, c8 + COUNT_TOLERANCE):
        for high in (c24 - COUNT_TOLERANCE, c24 + COUNT_TOLERANCE):
            if high - low > 0:
                position = calibration.CHORD_TAPS[0] + 16 * (calibration.SEARCH_CYCLES - low) / (high - low)
                taps.add(math.floor(position + 0.5))
    return set(range(min(taps), max(taps) + 1)) if taps else set()


def slope_window(table, band, tap, ratio, k=calibration.K, tolerance=COUNT_TOLERANCE):
    """Codes, and doublings of the last slope count, that a band and stored tap allow within the count tolerance."""
    codes, doublings = set(), set()
    for signs in SLOPE_ERRORS:
        calls = []

        def count(band, item, cycles):
            calls.append(item)
            exact = exact_count(table, band, item, cycles, ratio)
            return min(calibration.COUNT_MAX, max(0, math.floor(exact + signs[(len(calls) - 1) % 4] * tolerance + 0.5)))

        try:
            found = calibration.slope_code(count, band, tap, k)
        except calibration.CalibrationError:
            continue
        codes.add(found["code"])
        doublings.add(found["doublings"])
    return (set(range(min(codes), max(codes) + 1)) if codes else set()), doublings


def code_window(table, band, tap, ratio, k=calibration.K, tolerance=COUNT_TOLERANCE):
    """Codes that the slope counts at a band and stored tap allow within the count tolerance."""
    return slope_window(table, band, tap, ratio, k, tolerance)[0]


def calibration_bounds(tap, doublings=0):
    """Fewest and most reference cycles from start_cal to the pump's enable for a stored tap.

    The search takes four or five counts and the chord two, or four where
    the other band's chord is counted, and the slope four counts of the
    tap's pair. A slope counted again at 2^doublings times the length takes
    four more counts of that length, and up to four of every length between.
    Every count waits SETTLE_CYCLES first, and the closing waits as long
    again. The replica's chord runs beside the slope counts.
    """
    _, cycles = calibration.slope_pair(tap)
    settle, search = calibration.SETTLE_CYCLES, calibration.SEARCH_CYCLES
    fewest = {0, doublings}
    most = range(doublings + 1)
    low = 6 * (search + settle) + sum(4 * ((cycles << item) + settle) for item in fewest) + settle
    high = (9 * (search + settle + COUNT_SLACK) + sum(4 * ((cycles << item) + settle + COUNT_SLACK) for item in most)
            + settle + (len(most) + 1) * RULE_SLACK)
    return low, high


def calibration_times(records):
    """Shortest and longest calibration, in reference cycles, at each stored tap that the records hold."""
    times = {}
    for record in records:
        found = CALIBRATION_RECORD.match(record["check"])
        if found and record["seen"].isdigit():
            tap, seen = int(found.group(1)), int(record["seen"])
            low, high = times.get(tap, (seen, seen))
            times[tap] = (min(low, seen), max(high, seen))
    return dict(sorted(times.items()))


def lock_run(windows, locks):
    """In-window cycles in a row before lock first rose, or None if it never rose.

    windows[i] is the window flag of cycle i and locks[i] the lock output
    seen at the rising edge that ends cycle i.
    """
    if len(windows) != len(locks):
        raise ValueError("window and lock records differ in length")
    run = 0
    for window, lock in zip(windows, locks):
        if lock:
            return run
        run = run + 1 if window else 0
    return None


def unlock_run(windows, locks):
    """Out-of-window cycles in a row before lock fell after being high, or None if it never fell."""
    if len(windows) != len(locks):
        raise ValueError("window and lock records differ in length")
    run, held = 0, False
    for window, lock in zip(windows, locks):
        if held and not lock:
            return run
        held = held or bool(lock)
        run = 0 if window else run + 1
    return None


def replica_hz(ring_hz):
    """rep_clk for a ring frequency at tap r: the replica's offset and the prescaler."""
    return ring_hz * REPLICA_OFFSET / tracker.PRESCALE


def replica_taps(tap):
    """Taps r of the replica's chord around a stored tap, held on the string as the logic holds them."""
    return max(tap - tracker.REPLICA_HALF, 0), min(tap + tracker.REPLICA_HALF, plant.TAPS - 1)


def replica_chord(frequency, tap):
    """Expected chord n(s + h) - n(s - h) of REPLICA_CYCLES each, for frequency(tap r) the ring's in Hz."""
    low, high = replica_taps(tap)
    window_s = tracker.REPLICA_CYCLES / plant.REFERENCE_HZ
    return (replica_hz(frequency(high)) - replica_hz(frequency(low))) * window_s


def replica_code_range(code_cal, chord_cal, chord_now, tolerance):
    """(codes, clamped flags) that the replica rule gives with each chord off by up to the tolerance."""
    codes, flags = set(), set()
    for cal in (chord_cal - tolerance, chord_cal + tolerance):
        for now in (chord_now - tolerance, chord_now + tolerance):
            code, clamped = tracker.replica_code(code_cal, math.floor(cal + 0.5), math.floor(now + 0.5))
            codes.add(code)
            flags.add(clamped)
    return set(range(min(codes), max(codes) + 1)), flags


def least_replica_chord(table, ring=None, conditions=()):
    """Least expected replica chord over every band and stored tap: (chord, band, tap, condition).

    At the table's own supply and temperature the DAC sits at its nominal
    code. At each further (vdd, temp) the DAC takes the code that keeps the
    band at its calibrated frequency at the tap, as the tracker does, and a
    point beyond the DAC's range is left out.
    """
    least = None
    for band in range(plant.BANDS):
        for tap in range(calibration.STORE_LOW, calibration.STORE_HIGH + 1):
            home = replica_chord(lambda r: table.frequency(band, plant.tap_voltage(r, table.vdd)), tap)
            found = [(home, band, tap, "own")]
            target = table.frequency(band, plant.tap_voltage(tap, table.vdd))
            for vdd, temp in conditions:
                trk = holding_trk(ring, band, tap, vdd, temp, target)
                if trk is not None:
                    chord = replica_chord(lambda r: ring.frequency(band, plant.tap_voltage(r, vdd), vdd, temp, trk),
                                          tap)
                    found.append((chord, band, tap, (vdd, temp)))
            for item in found:
                if least is None or item[0] < least[0]:
                    least = item
    return least


def holding_trk(ring, band, tap, vdd, temp, target):
    """Fractional DAC code that runs a band at target at tap s, or None beyond the DAC's range."""
    vctrl = plant.tap_voltage(tap, vdd)
    low, high = 0.0, float((1 << plant.TRK_BITS) - 1)
    if ring.frequency(band, vctrl, vdd, temp, low) > target or ring.frequency(band, vctrl, vdd, temp, high) < target:
        return None
    for _ in range(40):
        middle = 0.5 * (low + high)
        if ring.frequency(band, vctrl, vdd, temp, middle) > target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def pump_current(code, corner):
    return code * PUMP_STEP_A * (corner.vdd / 0.70) / corner.r_scale


# ----------------------------------------------------------------------------
# Check records
# ----------------------------------------------------------------------------

class Checks:
    def __init__(self, stop_at_failure=False):
        self.records = []
        self.groups = []
        self.stop_at_failure = stop_at_failure
        self.stopped = False

    def add(self, case, check, expected, seen, passed):
        self.records.append({"case": case, "check": check, "expected": str(expected), "seen": str(seen),
                             "passed": bool(passed)})
        if not passed and self.stop_at_failure:
            self.stopped = True
            raise FirstFailure(f"{case}: {check}")
        return bool(passed)

    @classmethod
    def from_records(cls, records, groups):
        checks = cls()
        checks.records, checks.groups = list(records), list(groups)
        return checks

    def write(self, path, complete=True):
        # Written aside and renamed, so that a corner stopped from outside leaves a whole file
        path = Path(path)
        aside = path.with_name(path.name + ".part")
        aside.write_text(json.dumps({"complete": complete, "stopped": self.stopped, "groups": self.groups,
                                     "checks": self.records}, indent=0) + "\n")
        aside.replace(path)


def load_checks(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no readable check file: {error}") from error
    if not isinstance(data, dict):
        raise BenchError(f"{path.name}: no table of checks")
    records = data.get("checks")
    if not isinstance(records, list):
        raise BenchError(f"{path.name}: no checks")
    for record in records:
        if not isinstance(record, dict) or set(record) != CHECK_KEYS or not isinstance(record["passed"], bool):
            raise BenchError(f"{path.name}: garbled check {record!r}")
    return data, records


def read_checks(path, groups):
    """Check records of a finished run; a missing, garbled or unfinished file raises."""
    data, records = load_checks(path)
    if data.get("complete") is not True:
        raise BenchError(f"{Path(path).name}: the run did not finish")
    missing = set(groups) - set(data.get("groups", []))
    if missing:
        raise BenchError(f"{Path(path).name}: no checks of {', '.join(sorted(missing))}")
    if not records:
        raise BenchError(f"{Path(path).name}: no checks")
    return records


def read_stopped(path):
    """Check records of a run that stopped at a failed check, or None for a run that did not stop there."""
    data, records = load_checks(path)
    if data.get("stopped") is not True:
        return None
    if data.get("complete") is not False or not records or records[-1]["passed"]:
        raise BenchError(f"{Path(path).name}: a stopped run must end on its failed check")
    return records


def parse_reset_unknowns(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns figure")
    return int(found[0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def build(folder):
    """Verilates the logic with the wrapper once for every corner; returns the build folder."""
    from cocotb_tools.runner import get_runner

    if shutil.which("verilator") is None:
        raise BenchError("verilator is not installed, and the logic bench runs on it")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "pll_logic_tb.sv"]
    if len(sources) < 2 or not (ROOT / "rtl" / "pll_logic.sv").exists():
        raise BenchError("rtl/pll_logic.sv is missing")
    try:
        get_runner("verilator").build(sources=sources, hdl_toplevel="pll_logic_tb", build_dir=folder / "build",
                                      build_args=VERILATOR_FLAGS, always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the Verilator build failed ({error}), see {folder / 'build.log'}") from error
    return folder / "build"


def simulate(folder, corners, built, tables=CASES, every=False):
    """Runs the cocotb cases on the Verilator build in built; returns the check file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("verilator")
    checks = folder / "checks.json"
    checks.unlink(missing_ok=True)
    # The runner hands this process's sys.path to the simulator's Python
    for entry in (str(ROOT / "tb"), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    # One thread for NumPy inside the simulator, whose loop model works on 4 x 4 matrices
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    environment = {"LOGIC_CHECKS": str(checks), "LOGIC_CORNERS": ",".join(corners),
                   "LOGIC_TABLES": str(tables), "LOGIC_EVERY_CHECK": "1" if every else "0"}
    runner.test(test_module="test_pll_logic", hdl_toplevel="pll_logic_tb", hdl_toplevel_lang="verilog",
                build_dir=built, test_dir=folder, results_xml=str(folder / "results.xml"),
                extra_env=environment, log_file=folder / "sim.log", seed=1)
    return checks


def stop(process):
    """Kills a corner's process with the simulator and every other process under it."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parents[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                continue
    family = [process.pid]
    for pid in family:
        family += [child for child, parent in parents.items() if parent == pid]
    for pid in family:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    process.wait()


def corner_checks(path, corner, stopped=False):
    """Check records of one corner's finished run, each of that corner.

    Once another corner has stopped at a failure, a corner stopped from
    outside gives the records of its last whole group, or none.
    """
    if stopped:
        try:
            records = read_stopped(path)
            if records is None:
                records = load_checks(path)[1]
        except BenchError:
            if Path(path).exists():
                raise
            records = []
    else:
        records = read_checks(path, groups_of([corner]))
    strays = [record["case"] for record in records if not record["case"].startswith(f"{corner}:")]
    if strays:
        raise BenchError(f"checks of another corner in {Path(path).name}, first {strays[0]!r}")
    return records


def corner_command(corner, tables, place, built, every=False):
    return [sys.executable, "-m", "benches.logic", "--corners", corner, "--tables", str(tables),
            "--simulate", str(place), "--built", str(built)] + (["--all"] if every else [])


def stopped_at_failure(path):
    try:
        return read_stopped(path) is not None
    except BenchError:
        return False


def simulate_corners(folder, corners, built, tables=CASES, timeout=CORNER_TIMEOUT_S, every=False):
    """Runs every corner at once on one build, each in its own folder.

    Returns their records in corner order and the corners that stopped at a
    failed check. Unless every check is asked for, the first corner to stop
    at a failure stops the others.
    """
    # The corners stay in this process group, so that a kill of the bench's group also stops them
    processes, problems, stopped = {}, [], []
    try:
        for corner in corners:
            place = folder / corner
            place.mkdir(parents=True, exist_ok=True)
            (place / "checks.json").unlink(missing_ok=True)
            with open(place / "corner.log", "w") as log:
                processes[corner] = subprocess.Popen(corner_command(corner, tables, place, built, every), cwd=ROOT,
                                                     stdout=log, stderr=subprocess.STDOUT)

        deadline = time.monotonic() + timeout
        running = dict(processes)
        while running and not stopped:
            for corner, process in list(running.items()):
                if process.poll() is None:
                    continue
                del running[corner]
                if process.returncode != 0:
                    problems.append(f"{corner}: the simulation exited with {process.returncode}, "
                                    f"see {folder / corner / 'corner.log'}")
                elif not every and stopped_at_failure(folder / corner / "checks.json"):
                    stopped.append(corner)
            if running and not stopped:
                if time.monotonic() > deadline:
                    for corner, process in running.items():
                        stop(process)
                        problems.append(f"{corner}: no result within {timeout:.0f} s")
                    running = {}
                else:
                    time.sleep(0.2)
    finally:
        for process in processes.values():
            if process.poll() is None:
                stop(process)

    records = []
    for corner in corners:
        try:
            records += corner_checks(folder / corner / "checks.json", corner, bool(stopped))
        except BenchError as error:
            problems.append(f"{corner}: {error}")
    if problems:
        raise BenchError("; ".join(problems))
    return records, stopped


def reset_test():
    """The reset test's own figure; a missing test or figure raises."""
    if not (ROOT / "benches" / "logic_reset.py").exists():
        raise BenchError("benches/logic_reset.py is missing, so the reset test cannot run")
    done = subprocess.run([sys.executable, "-m", "benches.logic_reset"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"the reset test failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return parse_reset_unknowns(done.stdout)


def groups_of(corners):
    return [f"{corner}:{name}" for corner in corners
            for name in ("reset", "standby", "lost", "errors", "sweep", "drift", "replica")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the model")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--tables", default=str(CASES), help="folder of the tuning tables")
    parser.add_argument("--simulate", metavar="FOLDER",
                        help="only simulate the corners in FOLDER and write their check file")
    parser.add_argument("--built", metavar="FOLDER", help="Verilator build for --simulate")
    parser.add_argument("--all", action="store_true",
                        help="run every check, where the bench otherwise stops at its first failure")
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]
    unknown = set(corners) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corners {', '.join(sorted(unknown))}")
    if arguments.simulate:
        if not arguments.built:
            parser.error("--simulate needs --built")
        simulate(Path(arguments.simulate), corners, arguments.built, arguments.tables, arguments.all)
        return 0

    folder = ngspice.run_folder("logic")
    started = time.process_time()
    ngspice.announce("Verilator build, then the corners side by side", 530)
    records, stopped = simulate_corners(folder, corners, build(folder), arguments.tables, every=arguments.all)
    Checks.from_records(records, groups_of(corners)).write(folder / "checks.json", complete=not stopped)
    failed = [record for record in records if not record["passed"]]

    summary = {}
    for record in records:
        key = re.sub(r" [+-]\d+/\d+$", "", record["case"])
        passed, total = summary.get(key, (0, 0))
        summary[key] = (passed + record["passed"], total + 1)
    for key, (passed, total) in summary.items():
        print(f"# {key:52s} {passed:5d} of {total:5d} checks passed")
    for record in records:
        if record["case"].endswith(":replica chord counts"):
            print(f"# {record['case'].split(':')[0]} {record['check']}: {record['seen']}")
    for tap, (shortest, longest) in calibration_times(records).items():
        print(f"# {CALIBRATION_TIME} {tap:2d}: {shortest / plant.REFERENCE_HZ * 1e6:7.1f} to "
              f"{longest / plant.REFERENCE_HZ * 1e6:7.1f} us")
    for record in failed:
        print(f"# FAILED {record['case']}: {record['check']}, expected {record['expected']}, seen {record['seen']}")
    if stopped:
        print(f"# stopped at the first failed check in {', '.join(stopped)}, every corner with it, "
              f"so the failures count only what was found (--all runs every check)")
    (folder / "checks.txt").write_text("".join(
        f"{'pass' if r['passed'] else 'FAIL'}  {r['case']}: {r['check']}, expected {r['expected']}, seen {r['seen']}\n"
        for r in records))
    children = os.times()
    print(f"# CPU {time.process_time() - started + children.children_user + children.children_system:.0f} s, "
          f"checks in {folder / 'checks.txt'}")

    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {reset_test()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
