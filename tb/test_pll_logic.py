# ============================================================================
# test_pll_logic.py    cocotb cases of the logic around the loop model
# ============================================================================

import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from benches import logic
from benches.ngspice import locked_corners
from model import calibration, plant, tracker
from model.filter_values import filter_values
from model.loop import LoopError, LoopParameters, PhaseLoop

PERIOD_NS    = 4.0
EDGE_ROOM_NS = 0.01

# Plant updates while the tap buffer or the ring bias settles
UPDATE_NS        = 48
BUFFER_SETTLED_V = 1e-3
BIAS_SETTLED     = 1e-6

# Limits of waits, in reference cycles
CALIBRATION_CAP = 500000
RESET_CAP       = calibration.BIAS_WAIT_CYCLES + CALIBRATION_CAP
LOCK_CAP        = 1000
HOLD_CYCLES     = 300
STANDBY_CYCLES  = 500
POLL_CYCLES     = 1024

# Wake: precharge, 1 us to settle, and the lock count
RELOCK_CAP = calibration.SETTLE_CYCLES + 250 + logic.LOCK_CYCLES

# Drift: full supply swing or full temperature span in 1 ms, and the settling of the tracker
SUPPLY_RATE_V_S      = 70.0
TEMPERATURE_RATE_C_S = 165e3
TRACK_SETTLE_CYCLES  = 12000
DEVIATION_V          = 1e-3
TRK_TOLERANCE        = 2

# A ring slowing to half in 3 ms reaches the end of the DAC's range, and one held at half lies beyond
# it, since the top code speeds the ring up 1.35 to 1.69 times (stored tracking table)
LIMIT_RAMP_NS      = 3e6
LIMIT_FACTOR       = 0.5
RETRIM_FAIL_FACTOR = 0.5

# Re-trim: lock time-out, eight rounds of settling and counting, and the lock count
RETRIM_CAP = 256 + 8 * (3300 + 4096 + 200) + LOCK_CAP

# Phase step that throws the loop out of the window
KICK_S = 1.5e-9

# Delay from reference to pump in the loop model (the design's bound)
LOOP_DELAY_S = 100e-12

# Register map
CTRL, RATIO, BAND, ICP, TAP, STATUS, COUNT_A, COUNT_B, COUNT_C, COUNT_D, COUNT_HIGH, TRACK, REPLICA, REPLICA_CAL = range(14)
ENABLE, STANDBY, START_CAL, SKIP_CAL, AUTO_RECAL, TRACK_EN = 1, 2, 4, 8, 16, 32
CAUSE_NAMES = {number: name for name, number in calibration.CAUSES.items()} | {logic.RETRIM_CAUSE: "re-trim"}

# Slow drift: the loop's phase error for a ramp of the ring's frequency is
# (dw/dt) / wn^2, about 0.15 ps for 15% of 7.75 GHz in 1 ms with wn = 2 pi 5 MHz,
# so while lock is held and the loop is quiet the plant is updated every
# QUIET_CYCLES with the window flag held and vctrl at the drifted ring's lock
# voltage, and the phase loop runs cycle by cycle again as soon as the lock
# voltage moves faster than QUIET_V an update.
QUIET_CYCLES = 16
QUIET_S      = 1e-12
QUIET_V      = 1e-4

# Replica: the chord's tolerance against the plant (a count at each end of both
# counts), the code's wait after a ramp (the update in flight and one whole
# update), the longest wait for a stopped replica's cal_error, and the code
# that a flattened ring asks of the replica beyond the pump's top code
CHORD_TOLERANCE = 2 * logic.COUNT_TOLERANCE
REPLICA_WAIT    = 2 * tracker.UPDATE_CYCLES + 200
REPLICA_STOP    = 2 * tracker.UPDATE_CYCLES + 1000
CLAMP_ASK       = 300
RESTORE_STEP    = 2

# Updates of the open-loop ring while its bias low-pass settles after a DAC step
TRK_UPDATE_NS = 64
TRK_SETTLED   = 0.01


def cycles(count):
    return Timer(count * PERIOD_NS, "ns")


async def until_rise(dut, names):
    """From a falling reference edge, waits for the rising one and gives the named signals as they stood before it."""
    # Icarus shows a rising edge's callers the old values and Verilator the new ones, so the values
    # are taken in the read-only phase of the falling edge, where the outputs of the logic are still.
    await ReadOnly()
    values = {name: int(getattr(dut, name).value) for name in names}
    await RisingEdge(dut.clk)
    return values


class Condition:
    """Values held, or ramped in a straight line between two times (ns)."""

    def __init__(self, *values):
        self.start = self.end = tuple(values)
        self.begin_ns = self.finish_ns = 0.0

    def hold(self, *values):
        self.start = self.end = tuple(values)
        self.begin_ns = self.finish_ns = 0.0

    def ramp(self, now, duration_ns, *values):
        self.start, self.end = self.at(now), tuple(values)
        self.begin_ns, self.finish_ns = now, now + duration_ns

    def at(self, now):
        if now >= self.finish_ns:
            return self.end
        if now <= self.begin_ns:
            return self.start
        share = (now - self.begin_ns) / (self.finish_ns - self.begin_ns)
        return tuple(first + (last - first) * share for first, last in zip(self.start, self.end))

    def moving(self, now):
        return self.begin_ns <= now < self.finish_ns


def clamp_phase_ns(error_s):
    limit = PERIOD_NS / 2 - EDGE_ROOM_NS
    return max(-limit, min(limit, error_s * 1e9))


# ----------------------------------------------------------------------------
# Ring, divider and loop
# ----------------------------------------------------------------------------

class Plant:
    def __init__(self, dut, corner, table):
        self.dut = dut
        self.corner = corner
        self.settings = locked_corners()[corner]
        self.filter = filter_values(self.settings.r_scale, self.settings.c_scale)
        self.table = table
        self.drift = plant.DriftTable.from_json(Path(os.environ.get("LOGIC_TABLES", str(logic.CASES)))
                                                / f"pushing_{corner}.json", logic.CASES / "tracking_dac.json")
        self.condition = Condition(self.settings.vdd, self.settings.temp)
        self.slowdown = Condition(1.0)
        self.frozen = False
        self.replica_frozen = False
        self.flatten = None
        self.bias_settled = True
        self.bias_start_ns = 0.0
        middle = plant.tap_voltage(calibration.MIDDLE_TAP, table.vdd)
        dut.bias_share.value = plant.bias_share(table, PERIOD_NS * 1e-9)
        dut.trk_filtered.value = float(plant.TRK_NOMINAL)
        self.buffer = (middle, middle, 0.0)
        self.windows, self.locks = [], []
        self.closings = 0
        self.deviations = None
        self.kick_s = 0.0
        self.changed = Event()

    def change(self, **values):
        for name, value in values.items():
            setattr(self, name, value)
        self.changed.set()

    def vctrl(self, now):
        start, final, since = self.buffer
        return plant.buffer_voltage(start, final, (now - since) * 1e-9)

    def mean_vctrl(self, now, interval_ns):
        """Mean of vctrl over the coming interval, exact for the buffer's exponential."""
        start, final, since = self.buffer
        tau_ns = plant.BUFFER_TAU_S * 1e9
        share = math.exp(-(now - since) / tau_ns) * tau_ns / interval_ns * (1 - math.exp(-interval_ns / tau_ns))
        return final + (start - final) * share

    def bias(self, now):
        if self.bias_settled:
            return 1.0
        return plant.bias_fraction(self.table, (now - self.bias_start_ns) * 1e-9)

    def ratio(self):
        return int(self.dut.ratio.value) + 16

    def ring(self):
        return plant.DriftedRing(self.table, self.drift)

    def state(self, now):
        """Supply, temperature, extra frequency factor and the filtered DAC code at a time."""
        vdd, temp = self.condition.at(now)
        return vdd, temp, self.slowdown.at(now)[0], float(self.dut.trk_filtered.value)

    def pivot_hz(self, band, now):
        """Frequency at the pivot of a flattened curve, and the share of KVCO left, else (None, 1)."""
        if self.flatten is None:
            return None, 1.0
        share, pivot = self.flatten
        vdd, temp, factor, trk = self.state(now)
        return self.ring().frequency(band, pivot, vdd, temp, trk) * factor, share

    def frequency(self, band, vctrl, now):
        vdd, temp, factor, trk = self.state(now)
        found = self.ring().frequency(band, vctrl, vdd, temp, trk) * factor
        centre, share = self.pivot_hz(band, now)
        return found if centre is None else centre + share * (found - centre)

    def lock_voltage(self, band, target, now, start=None):
        vdd, temp, factor, trk = self.state(now)
        centre, share = self.pivot_hz(band, now)
        if centre is not None:
            target = centre + (target - centre) / share
        return self.ring().lock_voltage(band, target / factor, vdd, temp, trk, start)

    def threshold(self, tap, now):
        return plant.comparator_threshold(tap, self.condition.at(now)[0])

    async def run(self):
        dut = self.dut
        while True:
            now = get_sim_time("ns")
            word = int(dut.controls.value)
            band, tap, ratio = word >> 14 & 15, word >> 9 & 31, (word >> 5 & 15) + 16
            if word >> 1 & 3 == 3 and not self.frozen:
                await self.close(now)
                continue

            vctrl = self.vctrl(now)
            dut.threshold_v.value = self.threshold(tap, now)
            dut.vctrl_v.value = vctrl
            if word & 1:
                tap_v = plant.tap_voltage(tap, self.condition.at(now)[0])
                if tap_v != self.buffer[1]:
                    self.buffer = (vctrl, tap_v, now)
                elif abs(vctrl - tap_v) <= BUFFER_SETTLED_V:
                    # Within a millivolt the rest of the settling moves a count by about 0.01
                    vctrl = tap_v
                    self.buffer = (tap_v, tap_v, self.buffer[2])
            else:
                self.buffer = (vctrl, vctrl, now)

            # While the buffer or bias settles, each update holds the mean over its interval,
            # and the intervals grow with the time since the last change
            settling = abs(vctrl - self.buffer[1]) > BUFFER_SETTLED_V or 1 - self.bias(now) > BIAS_SETTLED
            interval = round(max(UPDATE_NS, (now - self.buffer[2]) / 2))
            trimming = abs(float(dut.trk_filtered.value) - int(dut.trk.value)) > TRK_SETTLED
            moving = self.condition.moving(now) or self.slowdown.moving(now)
            ring_hz = 0.0
            if not self.frozen:
                if settling:
                    ring_hz = self.frequency(band, self.mean_vctrl(now, interval), now) * self.bias(now + interval / 2)
                else:
                    ring_hz = self.frequency(band, vctrl, now) * self.bias(now)
            dut.half_period_ns.value = ratio / (2 * ring_hz) * 1e9 if ring_hz > 0 else 0.0
            self.drive_replica(band, word >> 18 & 31, now, word >> 4 & 1)

            self.changed.clear()
            if settling:
                await First(dut.controls.value_change, self.changed.wait(), Timer(interval, "ns"))
            elif (trimming or moving) and word >> 4 & 1:
                await First(dut.controls.value_change, self.changed.wait(), Timer(TRK_UPDATE_NS, "ns"))
            else:
                await First(dut.controls.value_change, dut.trk.value_change, self.changed.wait())

    def replica_frequency(self, band, tap, now):
        """Ring frequency at tap r on the replica's control, the ring's bias and band included."""
        return self.frequency(band, plant.tap_voltage(tap, self.condition.at(now)[0]), now) * self.bias(now)

    def replica_chord(self, band, tap, now):
        return logic.replica_chord(lambda r: self.replica_frequency(band, r, now), tap)

    def drive_replica(self, band, tap, now, running):
        """Half period of rep_clk; the replica stops with the ring and when it is frozen."""
        ring_hz = self.replica_frequency(band, tap, now) if running and not self.replica_frozen else 0.0
        self.dut.rep_half_ns.value = 0.5e9 / logic.replica_hz(ring_hz) if ring_hz > 0 else 0.0

    def parameters(self, code, kvco, ratio):
        share = 1.0 if self.flatten is None else self.flatten[0]
        return LoopParameters(i0=logic.pump_current(code, self.settings), kvco=kvco * share, rz=self.filter["rz"],
                              cz=self.filter["cz"], cp=self.filter["cp"], ratio=ratio, f_ref=plant.REFERENCE_HZ,
                              delay_s=LOOP_DELAY_S)

    async def close(self, now):
        """Runs the phase-domain loop one reference cycle at a time while the PFD and pump are on."""
        dut = self.dut
        band, ratio, code = int(dut.band.value), self.ratio(), int(dut.code.value)
        tap = int(dut.tap_sel.value)
        target = logic.target_hz(ratio)
        vctrl = self.vctrl(now)
        lock_v = self.reached(band, target, now, None)
        low, high = self.ring().window(self.condition.at(now)[0])
        kvco = max(self.table.slope(band, min(max(lock_v, low), high)), 1e6)
        ring_hz = self.frequency(band, vctrl, now) * self.bias(now)
        error = ratio / ring_hz - 1 / plant.REFERENCE_HZ if ring_hz > 0 else PERIOD_NS * 1e-9 / 2
        parameters = self.parameters(code, kvco, ratio)
        loop = PhaseLoop(parameters, error, vctrl - lock_v)
        flatten = self.flatten

        self.closings += 1
        self.windows, self.locks = [], []
        last_drift = self.state(now)
        dut.phase_ns.value = clamp_phase_ns(error)
        dut.closed.value = 1
        while True:
            await FallingEdge(dut.clk)
            seen = await until_rise(dut, ("pfd_en", "pump_en", "lock"))
            if not (seen["pfd_en"] and seen["pump_en"]):
                break

            # the drifted ring's lock voltage, the node voltages kept
            now = get_sim_time("ns")
            drift = self.state(now)
            moved = 0.0
            if drift != last_drift:
                moved = self.reached(band, target, now, lock_v) - lock_v
                lock_v += moved
                low, high = self.ring().window(drift[0])
                last_drift = drift
            quiet = (seen["lock"] and not self.kick_s and abs(error) < QUIET_S and abs(moved) < QUIET_V
                     and abs(loop.vctrl_offset_v) < QUIET_V and abs(loop.cz_offset_v) < QUIET_V)
            if not quiet:
                loop.vctrl_offset_v -= moved
                loop.cz_offset_v -= moved
            dut.vctrl_v.value = lock_v + loop.vctrl_offset_v
            dut.threshold_v.value = self.threshold(tap, now)
            self.drive_replica(band, int(dut.rep_sel.value), now, True)

            # the replica's code reaches the pump at once
            if int(dut.code.value) != code or self.flatten != flatten:
                code, flatten = int(dut.code.value), self.flatten
                parameters = self.parameters(code, kvco, ratio)
                loop = PhaseLoop(parameters, error, loop.vctrl_offset_v, loop.cz_offset_v)
            self.trace(now, lock_v + loop.vctrl_offset_v - self.threshold(tap, now))
            if quiet:
                self.windows += [True] * QUIET_CYCLES
                self.locks += [seen["lock"]] * QUIET_CYCLES
                await Timer((QUIET_CYCLES - 1) * PERIOD_NS, "ns")
                continue

            self.locks.append(seen["lock"])
            if self.kick_s:
                error += self.kick_s
                self.kick_s = 0.0
                loop = PhaseLoop(parameters, error, loop.vctrl_offset_v, loop.cz_offset_v)
            window = logic.in_window(self.corner, error)
            dut.in_window.value = int(window)
            self.windows.append(window)
            try:
                error = loop.step()
            except LoopError:
                # Past the detector's range the PFD slips a cycle and keeps pumping one way,
                # so the error is held at the edge of its range.
                edge = 0.9 * (PERIOD_NS * 1e-9 - LOOP_DELAY_S)
                error = math.copysign(edge, error)
                loop = PhaseLoop(parameters, error, loop.vctrl_offset_v, loop.cz_offset_v)

            # The pump cannot drive the nodes beyond the window, so a lock voltage beyond it is never reached
            for name in ("vctrl_offset_v", "cz_offset_v"):
                setattr(loop, name, min(max(getattr(loop, name), low - lock_v), high - lock_v))
            dut.phase_ns.value = clamp_phase_ns(error)

        dut.closed.value = 0
        dut.in_window.value = 0
        held = lock_v + loop.vctrl_offset_v
        self.buffer = (held, held, get_sim_time("ns"))

    def reached(self, band, target, now, start):
        """Lock voltage of the drifted ring, or beyond a rail where the window misses the target."""
        found = self.lock_voltage(band, target, now, start)
        if found is not None:
            return found
        # The loop runs to a rail, since the band misses the target over the whole window
        low, high = self.ring().window(self.condition.at(now)[0])
        return high + 1.0 if self.frequency(band, high, now) < target else low - 1.0

    def trace(self, now, deviation):
        if self.deviations is not None:
            self.deviations.append((now, deviation))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, checks, corner, table):
        self.dut = dut
        self.checks = checks
        self.corner = corner
        self.table = table
        self.plant = Plant(dut, corner, table)
        self.runner = None
        self.pins = {}
        self.started_ns = None
        self.closed_ns = None
        self.least_chord = None

    def check(self, case, name, expected, seen, passed):
        return self.checks.add(f"{self.corner}:{case}", name, expected, seen, passed)

    def begin(self, case):
        self.dut._log.info(f"{self.corner}: {case}")

    # ------------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.we.value = 0

    async def read(self, address):
        """Register word as it stood at the rising edge, with the pins of that moment kept in self.pins."""
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        seen = await until_rise(self.dut, ("rdata", "force_on", "pump_en"))
        self.pins = seen
        return seen["rdata"]

    async def status(self):
        word = await self.read(STATUS)
        return {"locked": word & 1, "lost": word >> 1 & 1, "cal_done": word >> 2 & 1,
                "cal_error": word >> 3 & 1, "cause": CAUSE_NAMES.get(word >> 4 & 15, str(word >> 4 & 15))}

    async def codes(self):
        return {"band": await self.read(BAND), "code": await self.read(ICP), "tap": await self.read(TAP)}

    def outputs(self):
        dut = self.dut
        return {"band": int(dut.band.value), "code": int(dut.code.value), "tap": int(dut.tap_sel.value)}

    # ------------------------------------------------------------------------
    # Waits
    # ------------------------------------------------------------------------

    async def outcome(self, cap):
        """Waits for cal_done with the loop closed, or cal_error; returns the status and the cycles waited."""
        waited = 0
        while waited < cap:
            await First(RisingEdge(self.dut.pump_en), cycles(POLL_CYCLES))
            if self.closed_ns is None and int(self.dut.pump_en.value):
                self.closed_ns = get_sim_time("ns")
            waited += POLL_CYCLES
            state = await self.status()
            if state["cal_error"] or (state["cal_done"] and self.pins["pump_en"]):
                return state, waited
        return await self.status(), None

    async def lock(self, cap):
        """Cycles from now until lock rises, or None."""
        start = get_sim_time("ns")
        if not int(self.dut.lock.value):
            await First(RisingEdge(self.dut.lock), cycles(cap))
        await cycles(2)
        if not int(self.dut.lock.value):
            return None
        return round((get_sim_time("ns") - start) / PERIOD_NS)

    async def start_calibration(self, case, table, ratio, control=ENABLE):
        self.begin(case)
        self.plant.change(table=table)
        await self.write(RATIO, ratio - 16)
        await self.write(CTRL, control | START_CAL)
        self.started_ns, self.closed_ns = get_sim_time("ns"), None
        await cycles(16)
        state = await self.status()
        self.check(case, "calibration started (cal_done and cal_error cleared)", "0 0",
                   f"{state['cal_done']} {state['cal_error']}", not state["cal_done"] and not state["cal_error"])

    # ------------------------------------------------------------------------
    # Checks of a finished calibration
    # ------------------------------------------------------------------------

    def check_rule(self, case, table, ratio, state, codes):
        """The committed band, tap and code against the rule on the plant's expected counts."""
        expected = logic.golden(table, ratio)
        outcome = state["cause"] if state["cal_error"] else "done"
        allowed = logic.rule_outcomes(table, ratio)
        allowed.add(expected.cause if isinstance(expected, calibration.CalibrationError) else "done")
        good = self.check(case, "outcome as the rule within the count tolerance", sorted(allowed), outcome,
                          outcome in allowed)
        if not good or state["cal_error"]:
            return good

        if isinstance(expected, dict):
            good &= self.check(case, "band as the rule", expected["band"], codes["band"],
                               logic.bands_agree(table, ratio, expected["band"], codes["band"]))
        taps = logic.tap_window(table, codes["band"], ratio)
        good &= self.check(case, "stored tap within the chord's count tolerance", sorted(taps), codes["tap"],
                           codes["tap"] in taps)
        allowed = logic.code_window(table, codes["band"], codes["tap"], ratio)
        good &= self.check(case, "code within the slope's count tolerance", sorted(allowed), codes["code"],
                           codes["code"] in allowed)
        return good

    async def check_counts(self, case, table, ratio, codes):
        """The slope count's length against the rule, and the four counts, with their top bits from COUNT_HIGH, read back."""
        taps = calibration.slope_taps(codes["tap"])
        _, cycles = calibration.slope_pair(codes["tap"])
        high = await self.read(COUNT_HIGH)
        top = calibration.COUNT_BITS - 16
        doublings = high >> 4 * top & 3
        _, allowed = logic.slope_window(table, codes["band"], codes["tap"], ratio)
        self.check(case, "slope counts lengthened as the rule", f"{sorted(allowed)} doublings", doublings,
                   doublings in allowed)
        for address, tap, name in ((COUNT_A, taps[0], "COUNT_A"), (COUNT_C, taps[1], "COUNT_C"),
                                   (COUNT_D, taps[2], "COUNT_D"), (COUNT_B, taps[3], "COUNT_B")):
            expected = logic.exact_count(table, codes["band"], tap, cycles << doublings, ratio)
            place = top * (address - COUNT_A)
            seen = await self.read(address) | (high >> place & (1 << top) - 1) << 16
            self.check(case, f"{name} at tap {tap} read back", f"{expected:.1f}", seen,
                       abs(seen - expected) <= logic.COUNT_TOLERANCE)

    async def check_replica_calibration(self, case, codes):
        """REPLICA_CAL against the plant's replica chord at the stored band and tap."""
        seen = await self.read(REPLICA_CAL)
        expected = self.plant.replica_chord(codes["band"], codes["tap"], get_sim_time("ns"))
        self.check(case, f"replica chord at calibration, tap {codes['tap']}", f"{expected:.1f} within {CHORD_TOLERANCE}",
                   seen, abs(seen - expected) <= CHORD_TOLERANCE)
        if self.least_chord is None or seen < self.least_chord[0]:
            self.least_chord = (seen, case)

    async def check_lock(self, case, cap, latency=True):
        waited = await self.lock(cap)
        self.check(case, "lock asserts", f"within {cap} cycles", waited, waited is not None)
        if waited is not None and latency:
            run = logic.lock_run(self.plant.windows, self.plant.locks)
            self.check(case, "lock after its count of in-window cycles",
                       f"{logic.LOCK_CYCLES} to {logic.LOCK_CYCLES + logic.LOCK_LATENCY}", run,
                       run is not None and logic.LOCK_CYCLES <= run <= logic.LOCK_CYCLES + logic.LOCK_LATENCY)
        return waited

    async def check_no_closing(self, case, cycles_held=HOLD_CYCLES):
        closings = self.plant.closings
        await cycles(cycles_held)
        seen = self.plant.closings - closings + int(self.dut.pump_en.value)
        self.check(case, "loop never closes on the failed calibration", 0, seen, seen == 0)

    # ------------------------------------------------------------------------
    # Cases
    # ------------------------------------------------------------------------

    async def reset_case(self):
        """Lock from reset with calibration, the ring bias settling from reset, and the counts read back."""
        case = "reset N=31"
        self.begin(case)
        dut = self.dut
        self.plant.change(table=self.table, bias_settled=False, frozen=False)
        dut.rst_n.value = 0
        dut.standby.value = 0
        await cycles(20)
        if self.runner is None:
            self.runner = cocotb.start_soon(self.plant.run())
        dut.rst_n.value = 1
        self.plant.change(bias_start_ns=get_sim_time("ns"))

        state, _ = await self.outcome(RESET_CAP)
        self.check(case, "calibration ends in cal_done", "cal_done 1 cal_error 0",
                   f"cal_done {state['cal_done']} cal_error {state['cal_error']} ({state['cause']})",
                   state["cal_done"] and not state["cal_error"])
        codes = await self.codes()
        self.check_rule(case, self.table, 31, state, codes)
        self.check(case, "outputs carry the committed codes", codes, self.outputs(), codes == self.outputs())
        await self.check_counts(case, self.table, 31, codes)
        await self.check_replica_calibration(case, codes)
        await self.check_lock(case, LOCK_CAP)
        state = await self.status()
        self.check(case, "STATUS.locked", 1, state["locked"], state["locked"] == 1)

        # R13: the same band with a ring whose bias had settled long before
        self.plant.change(bias_settled=True)
        await self.start_calibration("bias settled N=31", self.table, 31)
        state, _ = await self.outcome(CALIBRATION_CAP)
        settled = await self.codes()
        self.check("bias settled N=31", "band with the bias settling from reset as with a settled bias",
                   f"band {settled['band']} after cal_done 1", f"band {codes['band']} after cal_done {state['cal_done']}",
                   settled["band"] == codes["band"] and state["cal_done"] == 1)
        await self.check_lock("bias settled N=31", LOCK_CAP, latency=False)

    async def standby_case(self):
        for how in ("pin", "CTRL.standby"):
            case = f"standby by {how}"
            self.begin(case)
            dut = self.dut
            before = await self.codes()
            pins = self.outputs()
            if how == "pin":
                dut.standby.value = 1
            else:
                await self.write(CTRL, ENABLE | STANDBY)
            await cycles(STANDBY_CYCLES)
            stopped = {name: int(getattr(dut, name).value) for name in ("vco_en", "div_en", "pfd_en", "pump_en")}
            self.check(case, "ring, divider, PFD and pump stopped", "all 0", stopped, not any(stopped.values()))
            self.check(case, "force holds vctrl at the stored tap", 1, int(dut.force_on.value),
                       int(dut.force_on.value) == 1)
            self.check(case, "codes held in standby", pins, self.outputs(), self.outputs() == pins)

            changes = []
            watcher = cocotb.start_soon(self.watch_codes(changes))
            closings = self.plant.closings
            if how == "pin":
                dut.standby.value = 0
            else:
                await self.write(CTRL, ENABLE)
            await self.check_lock(case, RELOCK_CAP, latency=False)
            watcher.cancel()
            state = await self.status()
            self.check(case, "wake skips calibration (band and tap never move)", [], changes, not changes)
            self.check(case, "wake closes the loop once", 1, self.plant.closings - closings,
                       self.plant.closings - closings == 1)
            self.check(case, "codes after wake", before, await self.codes(), await self.codes() == before)
            self.check(case, "cal_done kept, no cal_error", "1 0", f"{state['cal_done']} {state['cal_error']}",
                       state["cal_done"] == 1 and state["cal_error"] == 0)

    async def watch_codes(self, changes):
        while True:
            await First(self.dut.band.value_change, self.dut.tap_sel.value_change)
            changes.append(self.outputs())

    async def lost_case(self):
        dut = self.dut
        for auto in (False, True):
            case = "loss of lock, auto-recalibration " + ("on" if auto else "off")
            self.begin(case)
            await self.write(CTRL, ENABLE | (AUTO_RECAL if auto else 0))
            if not int(dut.lock.value):
                await self.check_lock(case + " (before)", LOCK_CAP, latency=False)
            closings = self.plant.closings
            self.plant.kick_s = KICK_S
            await First(FallingEdge(dut.lock), cycles(64))
            await cycles(2)
            self.check(case, "lock falls", 0, int(dut.lock.value), int(dut.lock.value) == 0)
            run = logic.unlock_run(self.plant.windows, self.plant.locks)
            self.check(case, "lock falls after its count of out-of-window cycles",
                       f"{logic.LOST_CYCLES} to {logic.LOST_CYCLES + logic.LOCK_LATENCY}", run,
                       run is not None and logic.LOST_CYCLES <= run <= logic.LOST_CYCLES + logic.LOCK_LATENCY)
            state = await self.status()
            self.check(case, "STATUS.lost", 1, state["lost"], state["lost"] == 1)
            if auto:
                self.check(case, "a new calibration starts (force on, pump off)", "1 0",
                           f"{self.pins['force_on']} {self.pins['pump_en']}",
                           self.pins["force_on"] == 1 and self.pins["pump_en"] == 0)
                state, _ = await self.outcome(CALIBRATION_CAP)
                self.check(case, "recalibration ends in cal_done", "1 0",
                           f"{state['cal_done']} {state['cal_error']}", state["cal_done"] and not state["cal_error"])
                await self.check_lock(case, LOCK_CAP)
            else:
                await self.check_lock(case, LOCK_CAP)
                self.check(case, "no recalibration, the same closing", 0, self.plant.closings - closings,
                           self.plant.closings == closings)
        await self.lost_in_standby_case()
        await self.write(CTRL, ENABLE)

    async def lost_in_standby_case(self):
        """The recalibration that lost starts is aborted by standby, and wake calibrates again."""
        case = "standby in mid-count after lost"
        self.begin(case)
        dut = self.dut
        await self.write(CTRL, ENABLE | AUTO_RECAL)
        if not int(dut.lock.value):
            await self.check_lock(case + " (before)", LOCK_CAP, latency=False)
        before = await self.codes()
        self.plant.kick_s = KICK_S
        await First(FallingEdge(dut.lock), cycles(64))
        await cycles(2)
        self.check(case, "lock falls", 0, int(dut.lock.value), int(dut.lock.value) == 0)
        await self.into_slope_count(case)
        await self.abort_by_standby(case, before)
        await self.wake_into_calibration(case)

    async def into_slope_count(self, case):
        """Waits until the calibration is half-way through its first slope count."""
        dut = self.dut
        taps = []
        for _ in range(8):
            if len(taps) == 4:
                break
            await First(dut.tap_sel.value_change, cycles(CALIBRATION_CAP))
            if not taps or taps[-1] != int(dut.tap_sel.value):
                taps.append(int(dut.tap_sel.value))
        self.check(case, "taps of the search, the chord and a slope count seen", "4 taps", taps, len(taps) == 4)
        shortest = min(cycles for _, cycles in calibration.SLOPE_PAIRS)
        await cycles(calibration.SETTLE_CYCLES + shortest // 2)

    async def abort_by_standby(self, case, before):
        """Standby by the pin aborts the calibration with cal_error, and the codes stay as committed."""
        dut = self.dut
        dut.standby.value = 1
        await cycles(20)
        await self.error_case(case, "aborted", before)
        stopped = {name: int(getattr(dut, name).value) for name in ("vco_en", "div_en", "pfd_en", "pump_en")}
        self.check(case, "ring, divider, PFD and pump stopped", "all 0", stopped, not any(stopped.values()))

    async def wake_into_calibration(self, case):
        """Wake starts the calibration again, which ends in cal_done and lock, and closes the loop once."""
        dut = self.dut
        closings = self.plant.closings
        dut.standby.value = 0
        await cycles(16)
        state = await self.status()
        self.check(case, "wake calibrates again (cal_error cleared, force on, pump off)", "0 0 1 0",
                   f"{state['cal_error']} {state['cal_done']} {self.pins['force_on']} {self.pins['pump_en']}",
                   not state["cal_error"] and not state["cal_done"] and self.pins["force_on"] == 1
                   and self.pins["pump_en"] == 0)
        state, _ = await self.outcome(CALIBRATION_CAP)
        self.check(case, "calibration after wake ends in cal_done", "cal_done 1 cal_error 0",
                   f"cal_done {state['cal_done']} cal_error {state['cal_error']} ({state['cause']})",
                   state["cal_done"] and not state["cal_error"])
        codes = await self.codes()
        self.check_rule(case, self.plant.table, self.plant.ratio(), state, codes)
        await self.check_lock(case, LOCK_CAP)
        self.check(case, "the loop closes once, after the calibration", 1, self.plant.closings - closings,
                   self.plant.closings - closings == 1)

    async def error_case(self, case, cause, before):
        state, _ = await self.outcome(CALIBRATION_CAP)
        self.check(case, "ends in cal_error, never cal_done", f"cal_error 1 cal_done 0 ({cause})",
                   f"cal_error {state['cal_error']} cal_done {state['cal_done']} ({state['cause']})",
                   state["cal_error"] == 1 and state["cal_done"] == 0)
        self.check(case, "error cause", cause, state["cause"], state["cause"] == cause)
        self.check(case, "codes keep their last committed values", before, await self.codes(),
                   await self.codes() == before)
        await self.check_no_closing(case)

    async def error_cases(self):
        ratio = 31
        before = await self.codes()

        # frozen ring
        self.plant.change(frozen=True)
        await self.start_calibration("frozen ring", self.table, ratio)
        await self.error_case("frozen ring", "time-out", before)
        self.plant.change(frozen=False)

        # standby during the first slope count
        case = "standby in mid-count"
        await self.start_calibration(case, self.table, ratio)
        await self.into_slope_count(case)
        await self.abort_by_standby(case, before)
        await self.wake_into_calibration(case + ", after wake")
        before = await self.codes()

        # tables that calibration must refuse
        rows = {band: self.table.frequency_hz[band] for band in range(plant.BANDS)}
        middles = {band: logic.middle_hz(self.table, band) for band in rows}
        flat = {band: [middles[band]] * len(row) for band, row in rows.items()}
        shallow = {band: [middles[band] + 0.1 * (value - middles[band]) for value in row] for band, row in rows.items()}
        refused = [("flat tuning curve", self.rebuilt(flat), ratio),
                   ("KVCO below the trim range", self.rebuilt(shallow), ratio),
                   ("KVCO above the trim range", self.steep(ratio), ratio),
                   ("target beyond the string", self.beyond(ratio), ratio)]
        for case, table, ratio in refused:
            expected = logic.golden(table, ratio)
            cause = expected.cause if isinstance(expected, calibration.CalibrationError) else "none (rule passes)"
            await self.start_calibration(case, table, ratio)
            await self.error_case(case, cause, before)
        self.plant.change(table=self.table)
        await self.lengthened_case(ratio)
        await self.ratio_cases()

    async def lengthened_case(self, ratio):
        """A slope that misses its floor at the first count is counted again, twice as long, and locks."""
        case = "slope counted again, longer"
        table = self.gentle(ratio)
        expected = logic.golden(table, ratio)
        self.check(case, "the rule lengthens the count once", "cal_done after 1 doubling",
                   expected if isinstance(expected, calibration.CalibrationError) else f"{expected['doublings']} doublings",
                   isinstance(expected, dict) and expected["doublings"] == 1)
        await self.start_calibration(case, table, ratio)
        state, _ = await self.outcome(CALIBRATION_CAP)
        self.check(case, "calibration ends in cal_done", "cal_done 1 cal_error 0",
                   f"cal_done {state['cal_done']} cal_error {state['cal_error']} ({state['cause']})",
                   state["cal_done"] and not state["cal_error"])
        codes = await self.codes()
        self.check_rule(case, table, ratio, state, codes)
        await self.check_counts(case, table, ratio, codes)
        low, high = logic.calibration_bounds(codes["tap"], 1)
        seen = None if self.closed_ns is None else round((self.closed_ns - self.started_ns) / PERIOD_NS)
        self.check(case, "calibration time with the longer count", f"{low} to {high} cycles", seen,
                   seen is not None and low <= seen <= high)
        await self.check_lock(case, LOCK_CAP, latency=False)

    async def ratio_cases(self):
        """Starts with RATIO below 8 are refused with the loop and every code left as they were, and 8 calibrates."""
        case = "RATIO below 8"
        self.begin(case)
        dut = self.dut
        before = await self.codes()
        level, _ = await self.tracking()
        divider = int(dut.ratio.value)
        closings = self.plant.closings
        for field in (7, 0):
            await self.write(RATIO, field)
            await self.write(CTRL, ENABLE | START_CAL)
            await cycles(16)
            state = await self.status()
            self.check(case, f"RATIO {field}: start refused with cal_error", "cal_error 1 (ratio), cal_done 1",
                       f"cal_error {state['cal_error']} ({state['cause']}), cal_done {state['cal_done']}",
                       state["cal_error"] == 1 and state["cause"] == "ratio" and state["cal_done"] == 1)
            self.check(case, f"RATIO {field}: codes kept", before, await self.codes(), await self.codes() == before)
            self.check(case, f"RATIO {field}: TRACK kept", level, (await self.tracking())[0],
                       (await self.tracking())[0] == level)
            self.check(case, f"RATIO {field}: loop still closed and locked on the divider's ratio",
                       f"pump_en 1 lock 1 ratio {divider}, no new closing",
                       f"pump_en {int(dut.pump_en.value)} lock {int(dut.lock.value)} ratio {int(dut.ratio.value)}, "
                       f"{self.plant.closings - closings} new closings",
                       int(dut.pump_en.value) == 1 and int(dut.lock.value) == 1 and int(dut.ratio.value) == divider
                       and self.plant.closings == closings)
            self.check(case, f"RATIO {field}: read back as written", field, await self.read(RATIO),
                       await self.read(RATIO) == field)

        case = "RATIO 8 after a refused start"
        await self.start_calibration(case, self.table, 24)
        state, _ = await self.outcome(CALIBRATION_CAP)
        self.check(case, "calibration ends in cal_done", "cal_done 1 cal_error 0",
                   f"cal_done {state['cal_done']} cal_error {state['cal_error']} ({state['cause']})",
                   state["cal_done"] and not state["cal_error"])
        self.check_rule(case, self.table, 24, state, await self.codes())
        await self.check_lock(case, LOCK_CAP, latency=False)
        self.check(case, "the divider runs at N = 24", 8, int(dut.ratio.value), int(dut.ratio.value) == 8)

    def rebuilt(self, rows, taps=None):
        table = self.table
        return plant.TuningTable(table.corner, table.vdd, taps or table.taps, rows, table.bias_tau_s, "logic bench")

    def steep(self, ratio):
        """A band that is steep between the inner slope taps only, so that the chord still places tap 16."""
        return self.shaped(ratio, [(0, 0.85), (8, 0.9), (12, 0.1), (16, 1.0), (20, 5.0), (24, 1.1), (31, 1.15)])

    def shaped(self, ratio, points):
        """The nearest band's curve through (tap, frequency over the target) points, straight between them."""
        target = logic.target_hz(ratio)
        band = logic.nearest_band(self.table, ratio)
        taps = list(range(plant.TAPS))
        rows = {b: [self.table.frequency(b, plant.tap_voltage(tap, self.table.vdd)) for tap in taps]
                for b in range(plant.BANDS)}
        relative = []
        for tap in taps:
            for (left, low), (right, high) in zip(points, points[1:]):
                if left <= tap <= right:
                    relative.append(low + (high - low) * (tap - left) / (right - left))
                    break
        rows[band] = [target * value for value in relative]
        return self.rebuilt(rows, taps)

    def gentle(self, ratio):
        """The nearest band made flat around tap 16 only, so that D of the wide pair reads about 1240 counts.

        The chord of taps 8 and 24 still places tap 16, and the code of
        about 122 stays inside the pump's range.
        """
        return self.shaped(ratio, [(0, 0.85), (8, 0.9), (12, 0.98276), (16, 1.0), (20, 1.01724), (24, 1.1), (31, 1.15)])

    def beyond(self, ratio):
        """Every band scaled so that the fastest reaches only 90% of the target at the top tap."""
        top = self.table.frequency(0, plant.tap_voltage(plant.TAPS - 1, self.table.vdd))
        return self.table.scaled(0.9 * logic.target_hz(ratio) / top)

    async def sweep_case(self, ratio, band, factor, label, base=None):
        case = f"sweep N={ratio} band {band} {label}"
        table = (base or self.table).scaled(factor)
        await self.start_calibration(case, table, ratio)
        state, _ = await self.outcome(CALIBRATION_CAP)
        codes = await self.codes()
        ended = state["cal_done"] != state["cal_error"]
        self.check(case, "ends in cal_done or cal_error", "one of them",
                   f"cal_done {state['cal_done']} cal_error {state['cal_error']}", ended)
        self.check_rule(case, table, ratio, state, codes)
        if state["cal_done"]:
            await self.check_replica_calibration(case, codes)
            low, high = logic.calibration_bounds(codes["tap"])
            seen = None if self.closed_ns is None else round((self.closed_ns - self.started_ns) / PERIOD_NS)
            self.check(case, f"{logic.CALIBRATION_TIME} {codes['tap']}", f"{low} to {high} cycles", seen,
                       seen is not None and low <= seen <= high)
            waited = await self.lock(LOCK_CAP)
            self.check(case, "locks", f"within {LOCK_CAP} cycles", waited, waited is not None)
        else:
            reach = logic.reachable(table, ratio)
            self.check(case, "cal_error only for a target beyond the stored taps", "no band reaches it",
                       f"{state['cause']}, {'a band reaches it' if reach else 'no band reaches it'}", not reach)

    async def sweeps(self):
        for ratio, band, index in logic.sweep_plans(self.table):
            factor = logic.sweep_factors(self.table, ratio, band)[index + logic.SWEEP_STEPS]
            await self.sweep_case(ratio, band, factor, f"{index:+d}/{logic.SWEEP_STEPS}")
        await self.end_tap_cases()

    async def end_tap_cases(self):
        """Targets at both ends of the string and of the stored range, on straight curves through each band's chord.

        The measured curves flatten at the ends, so the chord places tap 5 or
        more for a target at the bottom of the slowest band. Straight curves
        let the chord place taps 2 to 4 exactly, which the calibration must
        refuse, and taps just inside 8 and 24, which it must store.
        """
        low, high = calibration.CHORD_TAPS
        rows = {}
        for band in range(plant.BANDS):
            ends = [self.table.frequency(band, plant.tap_voltage(tap, self.table.vdd)) for tap in (low, high)]
            rows[band] = [ends[0] + (ends[1] - ends[0]) * (tap - low) / (high - low) for tap in self.table.taps]
        straight = self.rebuilt(rows)
        slowest, fastest = plant.BANDS - 1, 0
        for ratio, band, tap in ((24, slowest, 2), (24, slowest, 3), (24, slowest, 4), (24, slowest, 8.3),
                                 (31, fastest, 23.7), (31, fastest, 28), (31, fastest, 29)):
            whole = min(int(tap), plant.TAPS - 2)
            below, above = (straight.frequency(band, plant.tap_voltage(item, straight.vdd)) for item in (whole, whole + 1))
            factor = logic.target_hz(ratio) / (below + (above - below) * (tap - whole))
            await self.sweep_case(ratio, band, factor, f"straight at tap {tap:g}", straight)

    # ------------------------------------------------------------------------
    # Drift after calibration
    # ------------------------------------------------------------------------

    async def tracking(self):
        word = await self.read(TRACK)
        state = await self.read(STATUS)
        return word, state >> 8 & 1

    def home(self):
        return self.plant.settings.vdd, self.plant.settings.temp

    def needed_trk(self, band, tap, vdd, temp):
        """DAC code that puts the target at tap s at a supply and temperature, or None beyond the DAC's range."""
        return logic.holding_trk(self.plant.ring(), band, tap, vdd, temp, logic.target_hz(self.plant.ratio()))

    def square(self):
        return [(vdd, temp) for vdd in logic.DRIFT_SUPPLIES for temp in logic.DRIFT_TEMPERATURES]

    def far_condition(self, tap):
        """Corner of the supply and temperature square that moves the ring most at tap s."""
        vdd0 = self.plant.settings.vdd
        return max(self.square(), key=lambda point: abs(math.log(
            self.plant.drift.pushing(plant.tap_voltage(tap, vdd0), *point))))

    async def locked_at_home(self, case, control=ENABLE | TRACK_EN):
        """Calibration at N = 31 at the corner's own supply and temperature, lock, and the tracker settled."""
        self.plant.condition.hold(*self.home())
        self.plant.slowdown.hold(1.0)
        await self.write(CTRL, control)
        await self.start_calibration(case, self.table, 31, control)
        state, _ = await self.outcome(CALIBRATION_CAP)
        good = self.check(case, "calibration ends in cal_done", "1 0", f"{state['cal_done']} {state['cal_error']}",
                          state["cal_done"] and not state["cal_error"])
        level, _ = await self.tracking()
        self.check(case, "TRACK at the nominal code after calibration", plant.TRK_NOMINAL, level,
                   level == plant.TRK_NOMINAL)
        good &= await self.check_lock(case, LOCK_CAP, latency=False) is not None
        await cycles(TRACK_SETTLE_CYCLES)
        return good

    def ramp_legs(self, index, ends, rate):
        """Legs (duration in ns, value) from the corner's own value to the farther end, the other end and back."""
        start = self.home()[index]
        far = max(ends, key=lambda end: abs(end - start))
        near = min(ends, key=lambda end: abs(end - start))
        legs, value = [], start
        for end in (far, near, start):
            if end != value:
                legs.append((abs(end - value) / rate * 1e9, end))
                value = end
        return legs

    async def watch_falls(self, falls, fell):
        while True:
            await FallingEdge(self.dut.lock)
            falls.append(get_sim_time("ns"))
            fell.set()

    async def ramp_case(self, name, index, ends, rate):
        case = f"drift {name}"
        if not await self.locked_at_home(case):
            return
        falls, fell = [], Event()
        watcher = cocotb.start_soon(self.watch_falls(falls, fell))
        self.plant.deviations = []
        points = []
        for duration, value in self.ramp_legs(index, ends, rate):
            target = list(self.plant.condition.at(get_sim_time("ns")))
            target[index] = value
            self.plant.condition.ramp(get_sim_time("ns"), duration, *target)
            # A lost lock ends the case, because the rest of the ramps would only run the phase loop
            # cycle by cycle to the same verdict.
            await First(Timer(round(duration), "ns"), fell.wait())
            if falls:
                self.plant.condition.hold(*self.plant.condition.at(get_sim_time("ns")))
                break
            points.append((*target, (await self.tracking())[0]))
        await cycles(TRACK_SETTLE_CYCLES if not falls else 8)
        watcher.cancel()
        deviations = [value for _, value in self.plant.deviations]
        self.plant.deviations = None
        state = await self.status()
        level, limit = await self.tracking()

        self.check(case, "lock held through the ramps", "no fall", f"{len(falls)} falls", not falls)
        self.check(case, "STATUS.locked and no lost", "1 0", f"{state['locked']} {state['lost']}",
                   state["locked"] == 1 and state["lost"] == 0)
        largest = max(abs(value) for value in deviations) if deviations else None
        self.check(case, "vctrl on the stored tap through the ramps (largest deviation)",
                   f"within {DEVIATION_V * 1e3:.1f} mV",
                   "no record" if largest is None else f"{largest * 1e3:.3f} mV (mean {1e3 * sum(deviations) / len(deviations):+.3f} mV, "
                   f"TRACK at the legs' ends {points})",
                   largest is not None and largest <= DEVIATION_V)
        self.check(case, "no track_limit", 0, limit, limit == 0)

    async def limit_case(self):
        case = "trk at its end stop"
        if not await self.locked_at_home(case):
            return
        # A ring slowing beyond the DAC's reach, a stimulus and not a drift of the design
        self.plant.slowdown.ramp(get_sim_time("ns"), LIMIT_RAMP_NS, LIMIT_FACTOR)
        seen, waited = None, 0
        while waited < LIMIT_RAMP_NS / PERIOD_NS:
            await cycles(POLL_CYCLES)
            waited += POLL_CYCLES
            word = await self.read(STATUS)
            if word >> 8 & 1 or not word & 1:
                seen = word
                break
        level, _ = await self.tracking()
        self.check(case, "track_limit rises", 1, None if seen is None else seen >> 8 & 1,
                   seen is not None and seen >> 8 & 1 == 1)
        self.check(case, "lock still held as track_limit rises", 1, None if seen is None else seen & 1,
                   seen is not None and seen & 1 == 1)
        self.check(case, "TRACK at the top code", (1 << plant.TRK_BITS) - 1, level, level == (1 << plant.TRK_BITS) - 1)
        self.plant.slowdown.hold(self.plant.slowdown.at(get_sim_time("ns"))[0])

    async def standby_drift_case(self):
        case = "drift in standby, then wake"
        if not await self.locked_at_home(case):
            return
        dut = self.dut
        codes = await self.codes()
        held, _ = await self.tracking()
        dut.standby.value = 1
        await cycles(STANDBY_CYCLES)

        # the square's corner that leaves the held ring furthest beyond the window's reach
        band, tap = codes["band"], codes["tap"]
        target = logic.target_hz(31)
        out = [point for point in self.square()
               if self.plant.ring().lock_voltage(band, target, point[0], point[1], held) is None]
        far = max(out or self.square(), key=lambda point: abs(
            (self.needed_trk(band, tap, *point) or 0.0) - held))
        self.plant.condition.hold(*far)
        expected = self.needed_trk(band, tap, *far)
        await cycles(STANDBY_CYCLES)

        closings = self.plant.closings
        dut.standby.value = 0
        waited = await self.lock(RETRIM_CAP)
        state = await self.status()
        level, _ = await self.tracking()
        self.check(case, "lock beyond the window's reach at wake (the case needs a re-trim)",
                   "no lock voltage in the window", f"{len(out)} of 4 square corners beyond reach, ran at {far}",
                   bool(out))
        self.check(case, "lock after the re-trim", f"within {RETRIM_CAP} cycles", waited, waited is not None)
        self.check(case, "closed, re-trimmed and closed again", 2, self.plant.closings - closings,
                   self.plant.closings - closings == 2)
        self.check(case, "cal_done kept, no cal_error", "1 0",
                   f"{state['cal_done']} {state['cal_error']} ({state['cause']})",
                   state["cal_done"] == 1 and state["cal_error"] == 0)
        self.check(case, "TRACK near the code that puts the target at tap s",
                   f"{'none' if expected is None else f'{expected:.1f}'} within {TRK_TOLERANCE}",
                   level, expected is not None and abs(level - expected) <= TRK_TOLERANCE)
        self.check(case, "band, tap and code kept", codes, await self.codes(), await self.codes() == codes)

    async def retrim_failure_case(self):
        case = "re-trim beyond the DAC's reach"
        if not await self.locked_at_home(case):
            return
        dut = self.dut
        codes = await self.codes()
        dut.standby.value = 1
        await cycles(STANDBY_CYCLES)
        self.plant.slowdown.hold(RETRIM_FAIL_FACTOR)
        await cycles(STANDBY_CYCLES)
        dut.standby.value = 0
        state, waited = None, 0
        while waited < RETRIM_CAP:
            await cycles(POLL_CYCLES)
            waited += POLL_CYCLES
            state = await self.status()
            if state["cal_error"]:
                break
        level, limit = await self.tracking()
        self.check(case, "ends in cal_error", f"cal_error 1 (re-trim) within {RETRIM_CAP} cycles",
                   f"cal_error {state['cal_error']} ({state['cause']}) after {waited}",
                   state["cal_error"] == 1 and state["cause"] == "re-trim")
        self.check(case, "TRACK at the top code with track_limit", f"{(1 << plant.TRK_BITS) - 1} 1",
                   f"{level} {limit}", level == (1 << plant.TRK_BITS) - 1 and limit == 1)
        self.check(case, "codes kept", codes, await self.codes(), await self.codes() == codes)
        await self.check_no_closing(case)
        self.plant.slowdown.hold(1.0)

    async def step_case(self):
        case = "drift step faster than the tracker"
        if not await self.locked_at_home(case, ENABLE | TRACK_EN | AUTO_RECAL):
            return
        codes = await self.codes()
        far = self.far_condition(codes["tap"])
        self.plant.condition.hold(*far)
        await First(FallingEdge(self.dut.lock), cycles(LOCK_CAP))
        await cycles(2)
        self.check(case, f"lock falls after a step to {far}", 0, int(self.dut.lock.value),
                   int(self.dut.lock.value) == 0)
        state, _ = await self.outcome(CALIBRATION_CAP)
        level, _ = await self.tracking()
        self.check(case, "recalibration ends in cal_done", "1 0", f"{state['cal_done']} {state['cal_error']}",
                   state["cal_done"] and not state["cal_error"])
        self.check(case, "TRACK at the nominal code after recalibration", plant.TRK_NOMINAL, level,
                   level == plant.TRK_NOMINAL)
        await self.check_lock(case, LOCK_CAP, latency=False)
        await self.write(CTRL, ENABLE | TRACK_EN)

    async def drift_cases(self):
        await self.ramp_case("supply ramps", 0, logic.DRIFT_SUPPLIES, SUPPLY_RATE_V_S)
        await self.ramp_case("temperature ramps", 1, logic.DRIFT_TEMPERATURES, TEMPERATURE_RATE_C_S)
        await self.limit_case()
        await self.standby_drift_case()
        await self.retrim_failure_case()
        await self.step_case()
        self.plant.condition.hold(*self.home())
        self.plant.slowdown.hold(1.0)


    # ------------------------------------------------------------------------
    # Replica
    # ------------------------------------------------------------------------

    def diagonals(self):
        (low_v, high_v), (cold, hot) = logic.DRIFT_SUPPLIES, logic.DRIFT_TEMPERATURES
        return {"the main diagonal": ((high_v, cold), (low_v, hot)), "the other diagonal": ((low_v, cold), (high_v, hot))}

    async def replica_state(self):
        """REPLICA, REPLICA_CAL, the pump's code and STATUS of one update, read again if an update falls between."""
        for _ in range(4):
            chord = await self.read(REPLICA)
            cal = await self.read(REPLICA_CAL)
            code = int(self.dut.code.value)
            word = await self.read(STATUS)
            level = await self.read(TRACK)
            if await self.read(REPLICA) == chord and int(self.dut.code.value) == code:
                return chord, cal, code, word, level
        return chord, cal, code, word, level

    async def replica_ramp_case(self, name, ends):
        """Supply and temperature ramped together to each end of a diagonal, the code following the replica."""
        case = f"replica along {name}"
        if not await self.locked_at_home(case):
            return
        codes = await self.codes()
        band, tap = codes["band"], codes["tap"]
        falls, fell = [], Event()
        watcher = cocotb.start_soon(self.watch_falls(falls, fell))
        for end in ends:
            start = self.plant.condition.at(get_sim_time("ns"))
            if tuple(start) == tuple(end):
                continue
            duration = 1e9 * max(abs(end[0] - start[0]) / SUPPLY_RATE_V_S, abs(end[1] - start[1]) / TEMPERATURE_RATE_C_S)
            self.plant.condition.ramp(get_sim_time("ns"), duration, *end)
            await First(Timer(round(duration), "ns"), fell.wait())
            if falls:
                self.plant.condition.hold(*self.plant.condition.at(get_sim_time("ns")))
                break

            # the plant's chord over the last whole update after the ramp's end
            expected = [self.plant.replica_chord(band, tap, get_sim_time("ns"))]
            await cycles(tracker.UPDATE_CYCLES)
            expected.append(self.plant.replica_chord(band, tap, get_sim_time("ns")))
            await cycles(REPLICA_WAIT - tracker.UPDATE_CYCLES)
            expected.append(self.plant.replica_chord(band, tap, get_sim_time("ns")))
            chord, cal, code, word, level = await self.replica_state()
            where = f"{end[0]:.3f} V {end[1]:.0f} C"
            self.check(case, f"REPLICA at {where} as the plant's chord",
                       f"{min(expected):.1f} to {max(expected):.1f} within {CHORD_TOLERANCE}", chord,
                       min(expected) - CHORD_TOLERANCE <= chord <= max(expected) + CHORD_TOLERANCE)
            try:
                want, clamped = tracker.replica_code(codes["code"], cal, chord)
            except tracker.ReplicaError as error:
                want, clamped = str(error), None
            self.check(case, f"pump code at {where} as the replica rule on REPLICA_CAL and REPLICA",
                       f"{want} from {codes['code']} x {cal} / {chord}", code, code == want)
            limit = clamped or level in (0, (1 << plant.TRK_BITS) - 1)
            self.check(case, f"track_limit at {where}", int(bool(limit)), word >> 8 & 1, word >> 8 & 1 == int(bool(limit)))
            self.check(case, f"cal_error at {where}", 0, word >> 3 & 1, word >> 3 & 1 == 0)
        watcher.cancel()
        self.check(case, "lock held through the ramps", "no fall", f"{len(falls)} falls", not falls)
        self.plant.condition.hold(*self.home())
        await cycles(TRACK_SETTLE_CYCLES)

    async def replica_clamp_case(self):
        """A ring flattened about its lock voltage, so that the replica asks for more than the top code."""
        case = "replica beyond the top code"
        if not await self.locked_at_home(case):
            return
        codes = await self.codes()
        band = codes["band"]
        top = tracker.CODE_RANGE[1]

        # A stimulus and not a drift of the design: KVCO falls to the share that asks for CLAMP_ASK
        pivot = self.plant.lock_voltage(band, logic.target_hz(self.plant.ratio()), get_sim_time("ns"))
        self.plant.change(flatten=(codes["code"] / CLAMP_ASK, pivot))
        await cycles(REPLICA_WAIT)
        chord, cal, code, word, level = await self.replica_state()
        asked = codes["code"] * cal / chord if chord > 0 else math.inf
        self.check(case, "replica asks beyond the top code", f"above {top}", f"{asked:.1f} from {codes['code']} x "
                   f"{cal} / {chord}", asked > top + 0.5)
        self.check(case, "pump code clamped with track_limit", f"{top} 1", f"{code} {word >> 8 & 1}",
                   code == top and word >> 8 & 1 == 1)
        self.check(case, "lock held at the top code", 1, word & 1, word & 1 == 1)
        self.check(case, "cal_error at the top code", 0, word >> 3 & 1, word >> 3 & 1 == 0)

        # The ring's own curve again, in steps that the replica's updates follow. Restored at once, the
        # clamped code gave up to 17 times the loop gain at ff (code 15) and lock was lost.
        factor = codes["code"] / CLAMP_ASK
        while factor * RESTORE_STEP < 1:
            factor *= RESTORE_STEP
            self.plant.change(flatten=(factor, pivot))
            await cycles(tracker.UPDATE_CYCLES + 200)
        self.plant.change(flatten=None)
        await cycles(REPLICA_WAIT)
        chord, cal, code, word, level = await self.replica_state()
        want, clamped = tracker.replica_code(codes["code"], cal, chord)
        self.check(case, "pump code back within range", f"{want} unclamped", f"{code} {word >> 8 & 1}",
                   code == want and not clamped and word >> 8 & 1 == int(level in (0, (1 << plant.TRK_BITS) - 1)))
        self.plant.condition.hold(*self.home())
        await cycles(TRACK_SETTLE_CYCLES)

    async def replica_stopped_at_calibration(self):
        case = "replica stopped at calibration"
        before = await self.codes()
        self.plant.change(replica_frozen=True)
        await self.start_calibration(case, self.table, 31)
        await self.error_case(case, "replica", before)
        self.plant.change(replica_frozen=False)

    async def replica_stopped_in_lock(self):
        case = "replica stopped in lock"
        if not await self.locked_at_home(case):
            return
        before = await self.codes()
        self.plant.change(replica_frozen=True)
        state, waited = None, 0
        while waited < REPLICA_STOP:
            await cycles(POLL_CYCLES)
            waited += POLL_CYCLES
            state = await self.status()
            if state["cal_error"]:
                break
        self.check(case, "ends in cal_error", f"cal_error 1 (replica) within {REPLICA_STOP} cycles",
                   f"cal_error {state['cal_error']} ({state['cause']}) after {waited}",
                   state["cal_error"] == 1 and state["cause"] == "replica")
        self.check(case, "the loop opens, no code left untracked", "pump_en 0 lock 0",
                   f"pump_en {self.pins['pump_en']} lock {state['locked']}",
                   self.pins["pump_en"] == 0 and state["locked"] == 0)
        self.check(case, "codes kept", before, await self.codes(), await self.codes() == before)
        self.plant.change(replica_frozen=False)

    async def replica_cases(self):
        least = logic.least_replica_chord(self.table, self.plant.ring(), self.square())
        self.check("replica chord counts", logic.REPLICA_CHECK, f"at least {logic.REPLICA_LEAST}",
                   f"{least[0]:.0f} counts (band {least[1]}, tap {least[2]}, {least[3]})",
                   least[0] >= logic.REPLICA_LEAST)
        measured = self.least_chord
        self.check("replica chord counts", "least REPLICA_CAL of the calibrations", f"at least {logic.REPLICA_LEAST}",
                   "none" if measured is None else f"{measured[0]} counts ({measured[1]})",
                   measured is not None and measured[0] >= logic.REPLICA_LEAST)
        for name, ends in self.diagonals().items():
            await self.replica_ramp_case(name, ends)
        await self.replica_clamp_case()
        await self.replica_stopped_at_calibration()
        await self.replica_stopped_in_lock()
        self.plant.condition.hold(*self.home())


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@cocotb.test()
async def logic_bench(dut):
    checks = logic.Checks(stop_at_failure=os.environ.get("LOGIC_EVERY_CHECK") != "1")
    path = os.environ["LOGIC_CHECKS"]
    corners = [name for name in os.environ.get("LOGIC_CORNERS", ",".join(logic.CORNERS)).split(",") if name]
    tables = os.environ.get("LOGIC_TABLES", str(logic.CASES))

    for corner in corners:
        table = logic.load_table(corner, tables)
        bench = Bench(dut, checks, corner, table)
        for name, step in (("reset", bench.reset_case), ("standby", bench.standby_case), ("lost", bench.lost_case),
                           ("errors", bench.error_cases), ("sweep", bench.sweeps), ("drift", bench.drift_cases),
                           ("replica", bench.replica_cases)):
            try:
                await step()
            except logic.FirstFailure:
                pass
            except Exception as error:
                try:
                    bench.check(name, "case runs to its end", "no exception",
                                f"{type(error).__name__}: {error} {traceback.format_exc(limit=3)!r}", False)
                except logic.FirstFailure:
                    pass
            if checks.stopped:
                break
            checks.groups.append(f"{corner}:{name}")
            checks.write(path, complete=False)
        if bench.runner is not None:
            bench.runner.cancel()
        dut.closed.value = 0
        if checks.stopped:
            break
    checks.write(path, complete=not checks.stopped)
