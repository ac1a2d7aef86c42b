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


def test_ring_answer_bends_between_codes():
    # the answer at code 352 is taken as measured, and the line to 511 continues from there
    data = square()
    for key in data:
        data[key]["codes"][352] = [1.10] * len(PUSH_TAPS)
    voltages = [plant.tap_voltage(tap, VDD) for tap in range(plant.TAPS)]
    model = drift.SquareRing(voltages, [band_frequency(v) for v in voltages], {4: 7.75e9}, 4,
                             [plant.tap_voltage(tap, VDD) for tap in PUSH_TAPS], data)
    v = plant.tap_voltage(16, VDD)
    assert model.frequency(4, v, *FAST, 352) == pytest.approx(1.10 * band_frequency(v), rel=1e-9)
    x352, x511 = math.log(float(drift.current_ratio(352))), math.log(float(drift.current_ratio(511)))
    halfway = math.exp(0.5 * (x352 + x511))
    code = halfway * (plant.TRK_NOMINAL + plant.TRK_BASE) - plant.TRK_BASE
    expected = math.exp(0.5 * (math.log(1.10) + EXPONENT * x511))
    assert model.frequency(4, v, *FAST, code) == pytest.approx(expected * band_frequency(v), rel=1e-9)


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
    lambda data: data[SLOW]["codes"].update({600: [1.2] * 7}),
    lambda data: data[SLOW]["codes"].update({511: [1.2] * 6}),
    lambda data: data[SLOW].pop("codes"),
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
    assert track.levels[0][0] == plant.TRK_NOMINAL and track.levels[0][-1] == track.level[0]

    # end point: KVCO at the tap, the walked code and I0 at the end's supply
    code, kvco, crossover, margin = drift.end_loop(model, item, 0, track, TEMPLATE, 1.5e-6, VDD)
    factor = PUSHES[SLOW] * float(drift.current_ratio(track.filtered[0])) ** EXPONENT
    assert kvco == pytest.approx(SLOPE * factor, rel=1e-6)
    assert code == drift.walked_code(32, track.levels[0]) == tracker.scheduled_code(32, int(track.level[0]), 32)
    expected = TEMPLATE.replace(i0=1.5e-6 * code * 0.665 / VDD, kvco=SLOPE * factor, ratio=31,
                                f_ref=item.target_hz / 31)
    assert (crossover, margin) == pytest.approx(loop.crossover_and_margin(expected))
    assert 1e6 < crossover < 50e6 and 0 < margin < 90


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
    pushes[SLOW] = 0.70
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
# Schedule and end point
# ----------------------------------------------------------------------------

def test_walked_code():
    assert drift.walked_code(32, np.full(10, plant.TRK_NOMINAL)) == 32
    levels = np.array([plant.TRK_NOMINAL] * 3 + [384] * 3)
    # ib_vco 1.5 times its value: 32 x 1.5^1.5 = 58.8
    assert drift.walked_code(32, levels) == tracker.scheduled_code(32, 384, 32) == 59
    assert drift.walked_code(32, np.array([plant.TRK_NOMINAL, 0])) == tracker.scheduled_code(32, 0, 32)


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
    drift.run_cases(model, [slow], TAU_S, TEMPLATE, 1.5e-6, VDD)
    drift.run_cases(model, [fast], TAU_S, TEMPLATE, 1.5e-6, VDD, ramp_s=20e-6)
    assert fast.reasons and fast.reasons[0].startswith("lock lost on the ramp")
    assert {"worst_mv", "trk_end", "code_end", "crossover_mhz", "margin_deg", "rounds_end", "rounds_back"} \
        <= set(slow.figures)
    assert slow.figures["rounds_back"] >= 2
    assert drift.failures([slow, fast]) == 1 + (1 if slow.reasons else 0)


def test_passing_range_takes_both_ends_in_either_order():
    first, second = case(), case()
    first.figures.update(crossover_mhz=9.0, margin_deg=55.0)
    second.figures.update(crossover_mhz=11.0, margin_deg=52.0)
    for cases in ([first, second], [second, first]):
        assert drift.passing_range(cases) == (9.0, 11.0, 52.0, 55.0)
    second.reasons.append("failed")
    assert drift.passing_range([first, second]) == (9.0, 9.0, 55.0, 55.0)
    first.reasons.append("failed")
    assert drift.passing_range([first, second]) is None


def test_ratio_and_tap_cases_calibrate_on_the_ring():
    model = ring()
    item = drift.ratio_case(model, FAST, SLOW, 31)
    assert item.target_hz == 31 * plant.REFERENCE_HZ and 2 <= item.tap <= 29 and 1 <= item.code <= 127
    tapped = drift.tap_case(model, FAST, SLOW, 28, 31)
    assert tapped.tap == 28 and tapped.band == 4
    assert model.lock_voltage(4, tapped.target_hz, *FAST, plant.TRK_NOMINAL) == pytest.approx(
        plant.tap_voltage(28, FAST[0]), abs=1e-5)
