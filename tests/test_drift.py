# ============================================================================
# test_drift.py    Known answers of the drift tracker model
# ============================================================================

import math

import numpy as np
import pytest

from model import drift, loop, plant, tracker

VDD         = 0.70
SLOPE       = 3e9
CENTRE_HZ   = 7.75e9
EXPONENT    = 0.5
PUSH_TAPS   = (0, 4, 8, 16, 24, 28, 31)
CODES       = (64, 352, 511)
FAST, SLOW  = (0.735, -40.0), (0.665, 125.0)
PUSHES      = {FAST: 1.0, SLOW: 0.90, (0.665, -40.0): 0.96, (0.735, 125.0): 0.94}
TAU_S       = 2.5e-6


def band_frequency(vctrl):
    return CENTRE_HZ + SLOPE * (vctrl - 0.35)


def square(pushes=None, codes=CODES, exponent=EXPONENT, size=len(PUSH_TAPS)):
    pushes = pushes or PUSHES
    return {key: {"push": [value] * size,
                  "codes": {code: [float(drift.current_ratio(code)) ** exponent] * size for code in codes}}
            for key, value in pushes.items()}


def ring(**options):
    """Band 4 a straight line of SLOPE, pushed evenly at each corner, and f going as ib_vco^EXPONENT."""
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    middles = {band: band_frequency(plant.tap_voltage(16, VDD)) * 1.07 ** (4 - band) for band in range(16)}
    push_voltages = [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS]
    return drift.SquareRing(voltages, [band_frequency(v) for v in voltages], middles, 4, push_voltages,
                            square(**options))


def case(start=FAST, end=SLOW, tap=16, code=32, ratio=31):
    model = ring()
    target = model.frequency(4, plant.tap_voltage(tap, start[0]), *start, plant.TRK_NOMINAL)
    return drift.Case(f"tap {tap}", 4, tap, code, ratio, target, start, end)


def held_code(model, item, condition):
    """The fractional DAC code that holds the target at tap s, from the known law of the test ring."""
    vdd, temp = condition
    base = model.frequency(item.band, plant.tap_voltage(item.tap, vdd), vdd, temp, plant.TRK_NOMINAL)
    current = (item.target_hz / base) ** (1 / EXPONENT)
    return current * (plant.TRK_NOMINAL + plant.TRK_BASE) - plant.TRK_BASE


TEMPLATE = loop.LoopParameters(i0=50e-6, kvco=3e9, rz=9900, cz=6.8e-12, cp=0.45e-12, ratio=31, delay_s=110e-12,
                               on_time_s=75e-12)


# ----------------------------------------------------------------------------
# Ring over the square
# ----------------------------------------------------------------------------

def test_ring_at_the_corners_follows_the_pushing_and_the_dac():
    model = ring()
    v = plant.tap_voltage(16, VDD)
    for key, push in PUSHES.items():
        assert model.frequency(4, v, *key, plant.TRK_NOMINAL) == pytest.approx(band_frequency(v) * push, rel=1e-9)
        for code in (0, 64, 128, 352, 420, 511):
            expected = band_frequency(v) * push * float(drift.current_ratio(code)) ** EXPONENT
            assert model.frequency(4, v, *key, code) == pytest.approx(expected, rel=1e-9)
    assert model.frequency(3, v, *FAST, plant.TRK_NOMINAL) == pytest.approx(1.07 * band_frequency(v), rel=1e-9)


def test_ring_inside_the_square_is_bilinear_in_logs():
    model = ring()
    v = plant.tap_voltage(16, VDD)
    centre = math.exp(np.mean(np.log(list(PUSHES.values()))))
    assert model.frequency(4, v, 0.70, 42.5, plant.TRK_NOMINAL) == pytest.approx(band_frequency(v) * centre, rel=1e-9)
    along = math.sqrt(PUSHES[(0.665, -40.0)] * PUSHES[FAST])
    assert model.frequency(4, v, 0.70, -40.0, plant.TRK_NOMINAL) == pytest.approx(band_frequency(v) * along, rel=1e-9)


def test_ring_answer_is_a_parabola_in_log_current():
    # a ring answering 0.5 x + 0.3 x^2 to x = log(ib_vco / ib_vco,cal), run at codes 64 and 511 only
    data = square(codes=(64, 511))
    for key in data:
        for code in (64, 511):
            x = math.log(float(drift.current_ratio(code)))
            data[key]["codes"][code] = [math.exp(0.5 * x + 0.3 * x * x)] * len(PUSH_TAPS)
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    model = drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                             [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], data)
    v = plant.tap_voltage(16, VDD)
    for code in (0, 100, 192, 300, 511):
        x = math.log(float(drift.current_ratio(code)))
        expected = band_frequency(v) * math.exp(0.5 * x + 0.3 * x * x)
        assert model.frequency(4, v, *FAST, code) == pytest.approx(expected, rel=1e-9)
    # three codes take a cubic through them
    data[FAST]["codes"][352] = [1.10] * len(PUSH_TAPS)
    model = drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                             [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], data)
    assert model.frequency(4, v, *FAST, 352) == pytest.approx(1.10 * band_frequency(v), rel=1e-9)


def test_kvco_and_lock_voltage():
    model = ring()
    v = plant.tap_voltage(16, 0.665)
    factor = PUSHES[SLOW] * float(drift.current_ratio(400)) ** EXPONENT
    assert model.kvco(4, v, *SLOW, 400) == pytest.approx(SLOPE * factor, rel=1e-6)
    target = band_frequency(0.30) * factor
    assert model.lock_voltage(4, target, *SLOW, 400) == pytest.approx(0.30, abs=1e-6)
    assert model.lock_voltage(4, 20e9, *SLOW, 400) is None
    assert model.lock_voltage(4, 1e9, *SLOW, 400) is None


@pytest.mark.parametrize("change", [
    lambda data: data.pop(SLOW),
    lambda data: data.update({(0.70, 25.0): data.pop(SLOW)}),
    lambda data: data[SLOW].update(push=[1.0, -1.0] + [1.0] * 5),
    lambda data: data[SLOW].update(push=[1.0] * 3),
    lambda data: data[SLOW].update(push=[float("nan")] * 7),
    lambda data: data[SLOW]["codes"].pop(64),
    lambda data: [data[SLOW]["codes"].pop(code) for code in (352, 511)],
    lambda data: data[SLOW]["codes"].update({1100: [1.2] * 7}),
    lambda data: data[SLOW]["codes"].update({511: [1.2] * 6}),
    lambda data: data[SLOW].pop("codes"),
    lambda data: data[SLOW]["codes"].update({plant.TRK_NOMINAL: [1.0] * 7}),
])
def test_ring_refuses_garbled_tables(change):
    data = square()
    change(data)
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    with pytest.raises(drift.DriftError):
        drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                         [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], data)


def test_ring_takes_the_code_runs_on_their_own_taps():
    taps = (4, 16, 28)
    data = square(size=len(taps))
    for key in data:
        data[key]["push"] = [PUSHES[key]] * len(PUSH_TAPS)
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    model = drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                             [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], data,
                             [plant.tap_voltage(tap, VDD) for tap in taps])
    v = plant.tap_voltage(20, VDD)
    expected = band_frequency(v) * PUSHES[SLOW] * float(drift.current_ratio(400)) ** EXPONENT
    assert model.frequency(4, v, *SLOW, 400) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(drift.DriftError):
        drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                         [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], square(),
                         [plant.tap_voltage(tap, VDD) for tap in taps])


def test_ring_refuses_a_garbled_curve():
    push_voltages = [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS]
    with pytest.raises(drift.DriftError):
        drift.SquareRing([0.3, 0.2, 0.4], [7e9, 7.1e9, 7.2e9], {4: 7e9}, 4, push_voltages, square())
    with pytest.raises(drift.DriftError):
        drift.SquareRing([0.2, 0.3, 0.4], [7e9, 7.1e9], {4: 7e9}, 4, push_voltages, square())
    with pytest.raises(drift.DriftError):
        drift.SquareRing([0.2, 0.3, 0.4], [7e9, 7.1e9, 7.2e9], {3: 7e9}, 4, push_voltages, square())


# ----------------------------------------------------------------------------
# Tracker on a ramp
# ----------------------------------------------------------------------------

def test_tracker_follows_a_one_millisecond_ramp():
    model = ring()
    item = case()
    track = drift.ramp(model, [item], TAU_S)
    assert track.lost == [None]
    # 10% of drift needs 1.23 times the current, about 90 codes up
    assert track.filtered[0] == pytest.approx(held_code(model, item, SLOW), abs=1.5)
    assert abs(track.vctrl[0] - plant.tap_voltage(16, 0.665)) < 2e-3
    assert 0 < track.worst_v[0] < 10e-3

    # end point: KVCO at the tap, the replica's code and I0 at the end's supply
    found = drift.end_loop(model, model, item, track.filtered[0], 0.0, TEMPLATE, 1.5e-6, VDD)
    factor = PUSHES[SLOW] * float(drift.current_ratio(track.filtered[0])) ** EXPONENT
    kvco = SLOPE * factor
    expected = TEMPLATE.replace(i0=1.5e-6 * found["code"] * 0.665 / VDD, kvco=kvco, ratio=31,
                                f_ref=item.target_hz / 31)
    assert (found["crossover_mhz"] * 1e6, found["margin_deg"]) == pytest.approx(loop.crossover_and_margin(expected))
    assert 1 < found["crossover_mhz"] < 50 and 0 < found["margin_deg"] < 90


def test_tracker_worst_offset_keeps_its_sign_both_ways():
    model = ring()
    down, up = case(start=FAST, end=SLOW), case(start=SLOW, end=FAST)
    for cases in ([down, up], [up, down]):
        track = drift.ramp(model, cases, TAU_S, ramp_s=0.5e-3, step_cycles=64)
        worst = dict(zip([item.start for item in cases], track.worst_v))
        # a slowing ring pushes vctrl above the tap, a faster one below it
        assert worst[FAST] > 0 and worst[SLOW] < 0


def test_a_ramp_too_fast_loses_lock():
    track = drift.ramp(ring(), [case()], TAU_S, ramp_s=20e-6)
    assert "outside the window" in track.lost[0]


def test_a_drift_beyond_the_dac_stops_at_its_end():
    pushes = dict(PUSHES)
    pushes[SLOW] = 0.50
    model = ring(pushes=pushes)
    start = model.frequency(4, plant.tap_voltage(16, FAST[0]), *FAST, plant.TRK_NOMINAL)
    item = drift.Case("tap 16", 4, 16, 32, 31, start, FAST, SLOW)
    # slow enough that the integrator keeps up until the DAC runs out, in steps of four modulator periods
    track = drift.ramp(model, [item], TAU_S, ramp_s=2e-3, step_cycles=64)
    assert "top end" in track.lost[0]
    assert track.level[0] == drift.TOP


def test_the_modulator_averages_to_the_integrator():
    # at rest on the nominal code plus half a step, the dither averages to half a step
    model = ring()
    item = case(start=FAST, end=FAST)
    track = drift.ramp(model, [item], TAU_S, ramp_s=0.2e-3)
    assert track.lost == [None]
    assert abs(track.filtered[0] - plant.TRK_NOMINAL) < 1.0


def test_ramp_refuses_bad_input():
    with pytest.raises(drift.DriftError):
        drift.ramp(ring(), [], TAU_S)
    with pytest.raises(drift.DriftError):
        drift.ramp(ring(), [case()], 0.0)
    far = drift.Case("far", 4, 16, 32, 31, 20e9, FAST, SLOW)
    with pytest.raises(drift.DriftError):
        drift.ramp(ring(), [far], TAU_S)


# ----------------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------------

CURVATURE = 4e9    # Hz/V^2 of the bent replica


def bent_replica(curvature=CURVATURE, slope=SLOPE, pushes=None):
    """The test ring's pushing and answer to the DAC on a band bent by curvature (f'' / 2)."""
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    middles = {band: band_frequency(plant.tap_voltage(16, VDD)) * 1.07 ** (4 - band) for band in range(16)}
    frequencies = [CENTRE_HZ + slope * (v - 0.35) + curvature * (v - 0.35) ** 2 for v in voltages]
    return drift.SquareRing(voltages, frequencies, middles, 4, [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS],
                            square(pushes=pushes))


def slope_per_tap(model, item, condition, trk):
    vdd = condition[0]
    step = plant.tap_voltage(1, vdd) - plant.tap_voltage(0, vdd)
    return model.kvco(item.band, plant.tap_voltage(item.tap, vdd), *condition, trk) * step


def test_replica_equal_to_the_ring_restores_the_loop_gain():
    model = ring()
    for start, end in ((FAST, SLOW), (SLOW, FAST), ((0.665, -40.0), (0.735, 125.0))):
        item = case(start=start, end=end, code=40)
        trk = held_code(model, item, end)
        found = drift.end_loop(model, model, item, trk, 0.0, TEMPLATE, 1.5e-6, VDD)
        # KVCO x I0 with I0 following the supply: the code follows the slope a tap
        wanted = 40 * slope_per_tap(model, item, start, plant.TRK_NOMINAL) / slope_per_tap(model, item, end, trk)
        assert abs(found["code"] - wanted) <= 0.5 + 40 * 2e-3
        kvco = model.kvco(4, plant.tap_voltage(16, end[0]), *end, trk)
        gain = found["code"] * end[0] * kvco / (40 * start[0] * model.kvco(4, plant.tap_voltage(16, start[0]), *start,
                                                                            plant.TRK_NOMINAL))
        assert gain == pytest.approx(1.0, abs=0.6 / 40)
        assert not found["clamped"] and found["chord_cal"] > tracker.REPLICA_FLOOR


def test_replica_chord_counts_the_prescaled_replica():
    model = ring()
    found = drift.replica_chord(model, 4, 16, FAST, plant.TRK_NOMINAL, 0.0)
    counts = [math.floor(model.frequency(4, plant.tap_voltage(tap, FAST[0]), *FAST, plant.TRK_NOMINAL)
                         / tracker.PRESCALE * tracker.REPLICA_CYCLES / plant.REFERENCE_HZ) for tap in (12, 20)]
    assert found == counts[1] - counts[0]
    # 8 taps of SLOPE at 0.735 V, about 1330 counts
    step = plant.tap_voltage(1, FAST[0]) - plant.tap_voltage(0, FAST[0])
    assert found == pytest.approx(8 * step * SLOPE / 8 * 8192 / 250e6, abs=1.5)
    with pytest.raises(drift.DriftError):
        drift.replica_chord(model, 4, 3, FAST, plant.TRK_NOMINAL, 0.0)
    with pytest.raises(drift.DriftError):
        drift.replica_chord(model, 4, 28, FAST, plant.TRK_NOMINAL, 0.0)


def bent_error_pct(start, end, tap, offset_v):
    """(chord_cal / chord_end) / (slope_cal / slope_end) - 1 of the bent replica against the straight ring.

    The chord of f = a + S (v - 0.35) + C (v - 0.35)^2 over v_s +- 4 taps is 8 step (S + 2 C (v_s + offset - 0.35)),
    the pushing and the DAC's answer are even in v, and the tap step and v_s follow the supply.
    """
    def shape(vdd):
        return SLOPE + 2 * CURVATURE * (plant.tap_voltage(tap, vdd) + offset_v - 0.35)
    return 100 * (shape(start[0]) / shape(end[0]) - 1)


def test_replica_tracking_of_a_bent_replica_in_both_offsets():
    model, replica = ring(), bent_replica()
    rows = drift.replica_tracking(model, replica, 4, (8, 16, 24), 5.3e-3)
    assert len(rows) == 4 * 3 * 2
    assert {(row["start"], row["end"]) for row in rows} == {(FAST, SLOW), (SLOW, FAST), ((0.665, -40.0), (0.735, 125.0)),
                                                            ((0.735, 125.0), (0.665, -40.0))}
    for row in rows:
        assert row["reached"]
        expected = bent_error_pct(row["start"], row["end"], row["tap"], row["offset_mv"] / 1e3)
        # one count of about 1300 in either chord
        assert row["error_pct"] == pytest.approx(expected, abs=0.2)
    # the offset moves the error, so the two signs differ
    first = {(row["start"], row["tap"], row["offset_mv"]): row["error_pct"] for row in rows}
    assert first[(FAST, 8, 5.3)] != pytest.approx(first[(FAST, 8, -5.3)], abs=0.05)
    # a replica equal to the ring tracks within a count
    assert max(abs(row["error_pct"]) for row in drift.replica_tracking(model, model, 4, (8, 16, 24), 5.3e-3)) < 0.2


def test_replica_tracking_fails_on_a_flat_replica():
    flat = bent_replica(curvature=0.0, slope=1e6)
    with pytest.raises(tracker.ReplicaError):
        drift.replica_tracking(ring(), flat, 4, (16,), 5.3e-3)


def short_runs(taps):
    """The test ring with its pushing and code runs at the given taps of VDD alone."""
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    middles = {band: band_frequency(plant.tap_voltage(16, VDD)) * 1.07 ** (4 - band) for band in range(16)}
    return drift.SquareRing(voltages, [band_frequency(v) for v in voltages], middles, 4,
                            [plant.tap_voltage(tap, VDD) for tap in taps], square(size=len(taps)))


def test_replica_tracking_refuses_chords_beyond_the_runs():
    assert ring().reach == pytest.approx((plant.tap_voltage(0, VDD), plant.tap_voltage(31, VDD)))
    # runs at the corner's taps 4 to 28 miss tap 4 at 0.665 V and tap 28 at 0.735 V
    short = short_runs((4, 8, 12, 16, 20, 24, 28))
    for model, replica in ((short, ring()), (ring(), short)):
        with pytest.raises(drift.DriftError, match="beyond the drift runs"):
            drift.replica_tracking(model, replica, 4, (16, 8), 5.3e-3)
        with pytest.raises(drift.DriftError, match="beyond the drift runs"):
            drift.replica_tracking(model, replica, 4, (24,), 0.0)
        assert drift.replica_tracking(model, replica, 4, (16,), 5.3e-3)
    # the offset of tap r counts against the reach: tap 2 at 0.70 V lies 15.7 mV below tap 4 at 0.665 V
    reach = short_runs((2, 8, 16, 24, 28))
    assert drift.replica_tracking(reach, reach, 4, (8,), 15e-3)
    with pytest.raises(drift.DriftError, match="beyond the drift runs"):
        drift.replica_tracking(reach, reach, 4, (8,), 16.5e-3)
    with pytest.raises(drift.DriftError, match="leave the string"):
        drift.replica_tracking(ring(), ring(), 4, (2,), 0.0)


def test_restoring_trk_holds_the_tap_or_stops_at_the_end():
    model = ring()
    item = case()
    trk, reached = drift.restoring_trk(model, 4, 16, FAST, SLOW)
    assert reached and trk == pytest.approx(held_code(model, item, SLOW), abs=1e-3)
    far = ring(pushes={**PUSHES, SLOW: 0.5})
    assert drift.restoring_trk(far, 4, 16, FAST, SLOW) == (float(drift.TOP), False)


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

def test_wake_on_the_held_code_locks_at_once():
    model = ring()
    item = case()
    level = round(held_code(model, item, SLOW))
    assert drift.wake(model, item, SLOW, level) == (True, "", 0, level)


def test_wake_after_drift_back_retrims():
    model = ring()
    item = case()
    held = round(held_code(model, item, SLOW))
    locked, reason, rounds, level = drift.wake(model, item, FAST, held)
    assert locked and reason == ""
    assert rounds >= 2
    assert abs(level - held_code(model, item, FAST)) <= 1.0


def test_wake_beyond_the_dac_fails_its_retrim():
    pushes = dict(PUSHES)
    pushes[FAST] = 1.60
    model = ring(pushes=pushes)
    start = model.frequency(4, plant.tap_voltage(16, SLOW[0]), *SLOW, plant.TRK_NOMINAL)
    item = drift.Case("tap 16", 4, 16, 32, 31, start, SLOW, FAST)
    locked, reason, rounds, _ = drift.wake(model, item, FAST, plant.TRK_NOMINAL)
    assert not locked and "re-trim error" in reason and rounds == tracker.ROUNDS


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_run_cases_passes_a_slow_ramp_and_fails_a_fast_one():
    model = ring()
    slow, fast = case(), case()
    drift.run_cases(model, model, [slow], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3)
    drift.run_cases(model, model, [fast], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3, ramp_s=20e-6)
    assert fast.reasons and fast.reasons[0].startswith("lock lost on the ramp")
    assert {"worst_mv", "trk_end", "kvco_ratio", "loops", "rounds_end", "rounds_back"} <= set(slow.figures)
    assert [item["offset_mv"] for item in slow.figures["loops"]] == [5.3, -5.3]
    assert slow.figures["rounds_back"] >= 2
    assert drift.failures([slow, fast]) == 1 + (1 if slow.reasons else 0)


def test_run_cases_judge_each_replica_offset():
    # the bent replica reads a code at each offset; a gain that needs the code beyond 255 clamps
    model, replica = ring(), bent_replica(curvature=40e9)
    item = case(code=32)
    drift.run_cases(model, replica, [item], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3)
    codes = [loop_item["code"] for loop_item in item.figures["loops"]]
    assert len(codes) == 2 and codes[0] != codes[1]
    high = case(code=255)
    drift.run_cases(model, model, [high], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3)
    assert all(loop_item["clamped"] and loop_item["code"] == 255 for loop_item in high.figures["loops"])
    assert any("clamped" in reason for reason in high.reasons)


def test_run_cases_fail_on_a_replica_below_its_floor_or_off_the_string():
    model = ring()
    flat = bent_replica(curvature=0.0, slope=1e6)
    item = case()
    drift.run_cases(model, flat, [item], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3)
    assert len([reason for reason in item.reasons if "below" in reason]) == 2
    low = case(tap=2)
    drift.run_cases(model, model, [low], TAU_S, TEMPLATE, 1.5e-6, VDD, 5.3e-3)
    assert any("leave the string" in reason for reason in low.reasons)


def test_passing_range_takes_both_ends_in_either_order():
    first, second = case(), case()
    first.figures["loops"] = [{"crossover_mhz": 9.0, "margin_deg": 55.0}, {"crossover_mhz": 9.4, "margin_deg": 54.0}]
    second.figures["loops"] = [{"crossover_mhz": 11.0, "margin_deg": 52.0}, {"crossover_mhz": 10.0, "margin_deg": 53.0}]
    for cases in ([first, second], [second, first]):
        assert drift.passing_range(cases) == (9.0, 11.0, 52.0, 55.0)
    second.reasons.append("failed")
    assert drift.passing_range([first, second]) == (9.0, 9.4, 54.0, 55.0)
    first.reasons.append("failed")
    assert drift.passing_range([first, second]) is None


def test_ratio_and_tap_cases_calibrate_on_the_ring():
    model = ring()
    item = drift.ratio_case(model, FAST, SLOW, 31)
    assert item.target_hz == 31 * plant.REFERENCE_HZ and 2 <= item.tap <= 29 and 1 <= item.code <= 255
    tapped = drift.tap_case(model, FAST, SLOW, 28, 31)
    assert tapped.tap == 28 and tapped.band == 4
    assert model.lock_voltage(4, tapped.target_hz, *FAST, plant.TRK_NOMINAL) == pytest.approx(
        plant.tap_voltage(28, FAST[0]), abs=1e-5)
