# ============================================================================
# test_comp.py    Known answers for the comparator bench's measurements
# ============================================================================

import math

import numpy as np
import pytest

from benches import comp
from benches.measure import MeasurementError

VDD = 0.7


# ----------------------------------------------------------------------------
# Latch reading and trip points
# ----------------------------------------------------------------------------

def latch(offset, gain=100.0, inputs=(0.0,)):
    """Common mode falling from vdd after 1 ns, difference growing with the input past the offset."""
    time = np.linspace(0, 2e-9, 2001)
    common = np.where(time < 1e-9, VDD, VDD - (time - 1e-9) * 0.7e9)
    return time, common, [gain * (value - offset) * np.clip((time - 1e-9) / 1e-9, 0, None) for value in inputs]


def test_reading_known_answer():
    time, common, (difference,) = latch(0.2e-3, inputs=(1e-3,))
    value, when = comp.reading(time, common, difference, 0.8 * VDD, 0.5e-9)
    assert when == pytest.approx(1.2e-9, abs=2e-12)
    assert value == pytest.approx(100 * 0.8e-3 * 0.2, rel=1e-3)


def test_reading_refuses_a_latch_that_never_fires():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasurementError):
        comp.reading(time, np.full_like(time, VDD), np.zeros_like(time), 0.8 * VDD, 0.5e-9)


def test_reading_refuses_garbled_input():
    time, common, (difference,) = latch(0.0, inputs=(1e-3,))
    with pytest.raises(MeasurementError):
        comp.reading(time, np.where(time > 1.5e-9, math.nan, common), difference, 0.8 * VDD, 0.5e-9)
    with pytest.raises(MeasurementError):
        comp.reading(time, common[:-1], difference, 0.8 * VDD, 0.5e-9)


def test_trip_points_known_answer():
    offset, gain = -0.3e-3, 150.0
    inputs = np.array([-0.25e-3, 0.0, 0.25e-3])
    differences = gain * (inputs - offset)
    slope = comp.slope_of(differences[2], differences[0], inputs[2], inputs[0])
    assert slope == pytest.approx(gain)
    assert comp.trip_points(differences, inputs, slope) == pytest.approx([offset] * 3, abs=1e-12)


def test_trip_point_sign():
    slope = 100.0
    assert comp.trip_points([+0.02], [0.0], slope)[0] == pytest.approx(-0.2e-3)
    assert comp.trip_points([-0.02], [0.0], slope)[0] == pytest.approx(+0.2e-3)


def test_swapped_input_is_caught():
    with pytest.raises(MeasurementError):
        comp.trip_points([0.01], [0.0], -100.0)
    with pytest.raises(MeasurementError):
        comp.slope_of(0.02, -0.02, -0.25e-3, 0.25e-3)


def test_trip_points_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        comp.trip_points([0.01, math.nan], [0.0, 0.0], 100.0)
    with pytest.raises(MeasurementError):
        comp.trip_points([0.01, 0.02], [0.0], 100.0)
    with pytest.raises(MeasurementError):
        comp.trip_points([0.01], [0.0], 0.0)


# ----------------------------------------------------------------------------
# Sigma and worst values
# ----------------------------------------------------------------------------

def test_offset_sigma_known_answer():
    assert comp.offset_sigma([1e-5, 1e-5 + 3e-5, 1e-5 - 4e-5]) == pytest.approx(5e-5)


def test_offset_sigma_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        comp.offset_sigma([1e-5])
    with pytest.raises(MeasurementError):
        comp.offset_sigma([1e-5, math.nan])


def test_largest_magnitude_in_both_orders():
    assert comp.largest_magnitude([0.02e-3, -0.07e-3, 0.05e-3]) == pytest.approx(-0.07e-3)
    assert comp.largest_magnitude([0.05e-3, -0.07e-3, 0.02e-3][::-1]) == pytest.approx(-0.07e-3)
    assert comp.largest_magnitude([0.08e-3, -0.07e-3]) == pytest.approx(0.08e-3)
    assert comp.largest_magnitude([-0.07e-3, 0.08e-3]) == pytest.approx(0.08e-3)
    with pytest.raises(MeasurementError):
        comp.largest_magnitude([])


# ----------------------------------------------------------------------------
# Decision times
# ----------------------------------------------------------------------------

def decisions(delays, signs, period=4e-9, first=0.2e-9):
    """A clock rising every period and an output that settles to each sign a given delay after its edge."""
    time = np.linspace(0, first + len(signs) * period, 40001)
    clock = np.where(((time - first) % period < period / 2) & (time >= first), VDD, 0.0)
    output = np.zeros_like(time)
    level = 0.0 if signs[0] < 0 else VDD
    for index, (delay, sign) in enumerate(zip(delays, signs)):
        switch = first + index * period + delay
        target = VDD if sign > 0 else 0.0
        output = np.where(time >= switch, target, output)
        if index == 0:
            output = np.where(time < switch, level, output)
    return time, clock, output


def test_decision_times_known_answer():
    signs = [-1, 1, -1, 1]
    time, clock, output = decisions([0.5e-9, 0.8e-9, 1.2e-9, 0.9e-9], signs)
    delays, wrong = comp.decision_times(time, clock, output, VDD / 2, signs)
    assert delays == pytest.approx([0.8e-9, 1.2e-9, 0.9e-9], abs=5e-12)
    assert wrong == []


def test_decision_times_catch_a_swapped_sign():
    signs = [-1, 1, -1, 1]
    time, clock, output = decisions([0.5e-9] * 4, signs)
    _, wrong = comp.decision_times(time, clock, output, VDD / 2, [1, -1, 1, -1])
    assert wrong == [0, 1, 2, 3]


def test_decision_times_refuse_bad_sequences():
    signs = [-1, 1, -1]
    time, clock, output = decisions([0.5e-9] * 3, signs)
    with pytest.raises(MeasurementError):
        comp.decision_times(time, clock, output, VDD / 2, [-1, 1, 1])
    with pytest.raises(MeasurementError):
        comp.decision_times(time, clock, output, VDD / 2, [-1, 1, -1, 1, -1])
    with pytest.raises(MeasurementError):
        comp.decision_times(time, clock, output, VDD / 2, [-1, 0, 1])


# ----------------------------------------------------------------------------
# Kickback, ripple and power
# ----------------------------------------------------------------------------

def test_cycle_charges_known_answer():
    time = np.linspace(0, 8e-9, 8001)
    # 10 uA for 10 ps out and 5 uA for 10 ps back in each cycle: 0.1 fC moved, 0.05 fC net
    phase = time % 4e-9
    current = np.where((phase > 1e-9) & (phase < 1.01e-9), 10e-6, 0.0)
    current = np.where((phase > 3e-9) & (phase < 3.01e-9), -5e-6, current)
    nets, gross = comp.cycle_charges(time, current, [0.5e-9, 4.5e-9])
    assert nets[0] == pytest.approx(0.05e-15, rel=0.05)
    assert gross[0] == pytest.approx(0.1e-15, rel=0.05)


def test_cycle_charges_refuse_bad_edges():
    time = np.linspace(0, 8e-9, 801)
    with pytest.raises(MeasurementError):
        comp.cycle_charges(time, np.zeros_like(time), [4e-9, 1e-9])
    with pytest.raises(MeasurementError):
        comp.cycle_charges(time, np.zeros_like(time), [1e-9, 9e-9])
    with pytest.raises(MeasurementError):
        comp.cycle_charges(time, np.full_like(time, math.nan), [1e-9, 5e-9])


def test_ripple_worst_cycle_in_both_orders():
    time = np.linspace(0, 8e-9, 8001)
    small = 0.35 + 20e-6 * np.sin(2 * np.pi * time / 1e-9)
    large = 0.35 + 50e-6 * np.sin(2 * np.pi * time / 1e-9)
    first = np.where(time < 4e-9, large, small)
    second = np.where(time < 4e-9, small, large)
    for wave in (first, second):
        assert comp.ripple(time, wave, [0.0, 4e-9, 8e-9]) == pytest.approx(100e-6, rel=1e-3)


def test_ripple_refuses_garbled_input():
    time = np.linspace(0, 8e-9, 81)
    with pytest.raises(MeasurementError):
        comp.ripple(time, np.full_like(time, 0.35), [1e-9])
    with pytest.raises(MeasurementError):
        comp.ripple(time[::-1], np.full_like(time, 0.35), [1e-9, 5e-9])


def test_average_power_known_answer():
    time = np.linspace(0, 8e-9, 801)
    # ngspice gives a supply's delivered current as negative
    assert comp.average_power(time, np.full_like(time, -50e-6), VDD, 1e-9, 5e-9) == pytest.approx(35e-6)


def test_average_power_refuses_a_reversed_supply():
    time = np.linspace(0, 8e-9, 801)
    with pytest.raises(MeasurementError):
        comp.average_power(time, np.full_like(time, 50e-6), VDD, 1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        comp.average_power(time, np.full_like(time, -50e-6), 0.0, 1e-9, 5e-9)


# ----------------------------------------------------------------------------
# Tap r switching
# ----------------------------------------------------------------------------

def select_levels(lines, name, times):
    """Each select bit of tap r, MSB first, as 0 or 1 at the given times, from the deck's lines."""
    found = []
    for bit in range(4, -1, -1):
        node = f"{name}_{bit}"
        tie = [line for line in lines if line.startswith(f"R{node} ")]
        if tie:
            found.append([int(tie[0].split()[2] == "high")] * len(times))
            continue
        (source,) = [line for line in lines if line.startswith(f"V{node} ")]
        values = [float(item) if "vdd" not in item else float(item.strip("{}").split("*")[0])
                  for item in source[source.index("(") + 1:-1].split()]
        points = np.array(values).reshape(-1, 2)
        # the kit inverter after the source gives the select
        found.append([1 - int(round(np.interp(time, points[:, 0], points[:, 1]))) for time in times])
    return [int("".join(str(levels[index]) for levels in found), 2) for index in range(len(times))]


def test_tap_r_moves_between_four_under_and_four_over_before_each_edge():
    lines, ports = comp.tap_r_selects(16, "r", 3, 0)
    assert ports == "r_4 r_3 r_2 r_1 r_0"
    edges = comp.FIRST_EDGE + comp.PERIOD * np.arange(3)
    before = edges - comp.SWITCH_LEAD - 2 * comp.EDGE
    after = edges - comp.SWITCH_LEAD + comp.EDGE
    assert select_levels(lines, "r", before) == [12, 20, 12]
    assert select_levels(lines, "r", after) == [20, 12, 20]
    other, _ = comp.tap_r_selects(16, "r", 3, 1)
    assert select_levels(other, "r", after) == [12, 20, 12]


def test_tap_r_stays_on_the_string_at_its_ends():
    assert comp.rep_taps(2) == (0, 6)
    assert comp.rep_taps(29) == (25, 31)
    lines, _ = comp.tap_r_selects(29, "r", 2, 0)
    assert select_levels(lines, "r", comp.FIRST_EDGE + comp.PERIOD * np.arange(2)) == [31, 25]


def tap_record(kick, at=1e-9, start=0.0, stop=4e-9, points=4001):
    time = np.linspace(start, stop, points)
    return time, 0.35 + np.where(time > at, kick * np.exp(-(time - at) / 0.5e-9) * (time - at) / 0.5e-9, 0.0)


def test_switching_kick_known_answer_and_sign():
    held = tap_record(0.0)
    assert comp.switching_kick(held, tap_record(1e-3), 0.5e-9) == pytest.approx(1e-3 / np.e, rel=1e-3)
    assert comp.switching_kick(held, tap_record(-2e-3), 0.5e-9) == pytest.approx(2e-3 / np.e, rel=1e-3)


def test_switching_kick_ignores_what_comes_before_start():
    held = tap_record(0.0)
    switched = tap_record(1e-3)
    early = (switched[0], switched[1] + np.where(switched[0] < 0.4e-9, 5e-3, 0.0))
    assert comp.switching_kick(held, early, 0.5e-9) == pytest.approx(1e-3 / np.e, rel=1e-3)


def test_switching_kick_refuses_records_that_do_not_overlap_or_are_garbled():
    held = tap_record(0.0, stop=2e-9)
    with pytest.raises(MeasurementError):
        comp.switching_kick(held, tap_record(1e-3), 0.5e-9)
    time, tap = tap_record(1e-3)
    tap[100] = np.nan
    with pytest.raises(MeasurementError):
        comp.switching_kick(tap_record(0.0), (time, tap), 0.5e-9)
    with pytest.raises(MeasurementError):
        comp.switching_kick(tap_record(0.0), tap_record(1e-3), 5e-9)


def test_slowest_decision_times_only_the_right_ones():
    plan = comp.DECISIONS
    right = (np.array([0.7, 0.8, 0.75, 0.9, 0.85, 0.72]) * 1e-9, [])
    missed = (np.array([0.7, 0.8, 0.75, np.nan, 0.85, 0.95]) * 1e-9, [4])
    assert comp.slowest_decision([right, missed], 0.1e-3, plan) == pytest.approx(0.95e-9)
    assert comp.slowest_decision([missed, right], 0.1e-3, plan) == pytest.approx(0.95e-9)
    assert comp.slowest_decision([right, missed], 1e-3, plan) == pytest.approx(0.8e-9)


def test_slowest_decision_skips_the_cycle_after_a_wrong_one():
    plan = comp.DECISIONS
    # the set-up cycle came out wrong, so the output already sat where the first timed cycle asks
    first_wrong = (np.array([np.nan, 0.8, 0.75, 0.9, 0.85, 0.72]) * 1e-9, [0])
    assert comp.slowest_decision([first_wrong], 1e-3, plan) == pytest.approx(0.8e-9)
    assert comp.slowest_decision([first_wrong], 0.1e-3, plan) == pytest.approx(0.9e-9)


def test_slowest_decision_refuses_a_right_decision_without_an_edge():
    plan = comp.DECISIONS
    lost = (np.array([0.7, np.nan, 0.75, 0.9, 0.85, 0.72]) * 1e-9, [])
    with pytest.raises(MeasurementError):
        comp.slowest_decision([lost], 1e-3, plan)
    every = (np.full(6, np.nan), [1, 2, 3, 4, 5, 6])
    with pytest.raises(MeasurementError):
        comp.slowest_decision([every], 1e-3, plan)
    with pytest.raises(MeasurementError):
        comp.slowest_decision([(np.ones(5) * 1e-9, [])], 1e-3, plan)
