# ============================================================================
# test_code_rule.py    RTL code and tap rules against the Python model
# ============================================================================

import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import calibration, plant

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CODE, TAP = 0, 1

# Both rules are run on a list of cases in one Icarus run. The bench also
# prints the constants that pll_logic passes to its rules and the sequencer's
# slope pair at every stored tap, and a code case names its stored tap, whose
# pair the sequencer's own function gives, so that the rules are checked with
# the RTL's own values. A code case also gives the doublings of its count, and
# its result the doublings of the longer count it asks for, or -1.
BENCH = """
`timescale 1ns / 1ps

module rule_test;

    logic               clk = 1'b0, reset_n = 1'b0, code_start = 1'b0, tap_start = 1'b0;
    logic signed [{count_bits}:0] inner, outer;
    logic [2:0]         half;
    logic [1:0]         doublings, longer_doublings;
    logic [{count_bits}-1:0] count_low, count_high;
    logic               code_done, code_error, code_longer, tap_done, tap_error;
    logic [3:0]         code_cause, tap_cause;
    logic [7:0]         code;
    logic [4:0]         tap;
    int                 cases, kind, first, second, third, fourth, waited;

    pll_logic logic_top (.clk(1'b0), .rst_n(1'b0), .standby(1'b0), .fb(1'b0), .win(1'b0), .above(1'b0),
                         .rep_clk(1'b0), .addr(4'd0), .wdata(16'd0), .we(1'b0));

    logic        divide_start, divided;
    logic [23:0] numerator, denominator, rounded;

    pll_code_rule #(.K({k}), .RULE_CYCLES({rule_cycles}), .WIDE_CYCLES({wide}),
                    .MIDDLE_CYCLES({middle}), .NARROW_CYCLES({narrow}),
                    .COUNT_FLOOR({floor}), .COMBINED_FLOOR({combined_floor}), .DOUBLINGS({doublings}),
                    .COUNT_BITS({count_bits})) code_rule (
        .clk(clk), .reset_n(reset_n), .start(code_start), .inner(inner), .outer(outer),
        .half(half), .doublings(doublings), .done(code_done), .error(code_error), .cause(code_cause), .code(code),
        .longer(code_longer), .longer_doublings(longer_doublings),
        .divide_start(divide_start), .divide_numerator(numerator), .divide_denominator(denominator),
        .divide_done(divided), .divide_rounded(rounded));

    // the divider that pll_logic shares between the code rule and the replica
    pll_round_divider #(.WIDTH(24)) divider (
        .clk(clk), .reset_n(reset_n), .start(divide_start), .numerator(numerator), .denominator(denominator),
        .done(divided), .rounded(rounded));

    pll_tap_rule #(.CHORD_FLOOR({chord_floor}), .TAP_MIN({store_low}), .TAP_MAX({store_high}),
                   .COUNT_BITS({count_bits})) tap_rule (
        .clk(clk), .reset_n(reset_n), .start(tap_start), .count_low(count_low),
        .count_high(count_high), .done(tap_done), .error(tap_error), .cause(tap_cause), .tap(tap));

    always #2 clk = ~clk;

    initial begin
        $display("constants %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", logic_top.K,
                 logic_top.RULE_CYCLES, logic_top.WIDE_CYCLES, logic_top.MIDDLE_CYCLES, logic_top.NARROW_CYCLES,
                 logic_top.COUNT_FLOOR, logic_top.COMBINED_FLOOR, logic_top.CHORD_FLOOR,
                 logic_top.sequencer.tap_rule.TAP_MIN, logic_top.sequencer.tap_rule.TAP_MAX,
                 logic_top.DOUBLINGS, logic_top.COUNT_BITS,
                 logic_top.RATIO_LOW);
        for (int t = 2; t <= 29; t++)
            $display("pair %0d %0d", t, logic_top.sequencer.pair_half(5'(t)));
        cases = $fopen("cases.txt", "r");
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
        while ($fscanf(cases, "%d %d %d %d %d", kind, first, second, third, fourth) == 5) begin
            @(negedge clk);
            if (kind == 0) begin
                inner      = {count_bits_plus}'(first);
                outer      = {count_bits_plus}'(second);
                half       = 3'(logic_top.sequencer.pair_half(5'(third)));
                doublings  = 2'(fourth);
                code_start = 1'b1;
            end else begin
                count_low  = {count_bits}'(first);
                count_high = {count_bits}'(second);
                tap_start  = 1'b1;
            end
            @(negedge clk);
            code_start = 1'b0;
            tap_start  = 1'b0;
            waited     = 0;
            while (!code_done && !tap_done && waited < 100) begin
                @(negedge clk);
                waited++;
            end
            if (kind == 0)
                $display("result %0d %0d %0d %0d %0d %0d %0d %0d %0d", kind, first, second, third, fourth,
                         code_done, code_error ? code_cause : 0, code, code_longer ? int'(longer_doublings) : -1);
            else
                $display("result %0d %0d %0d %0d %0d %0d %0d %0d -1", kind, first, second, third, fourth,
                         tap_done, tap_error ? tap_cause : 0, tap);
        end
        $display("end");
        $finish;
    end

endmodule
"""

RESULT = re.compile(r"^result (\d+) (-?\d+) (-?\d+) (\d+) (\d+) (\d+) (\d+) (\d+) (-?\d+)$", re.M)
PAIR = re.compile(r"^pair (\d+) (\d+)$", re.M)
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt_0p70V_25C", "ss_0p665V_125C", "ff_0p735V_m40C")

# Taps at both ends of each pair's range
PAIR_ENDS = {4: (8, 23), 2: (4, 7, 24, 27), 1: (2, 3, 28, 29)}
DIFFERENCE_LIMIT = calibration.COUNT_MAX


def expected(kind, first, second, third, fourth):
    """(cause, value, doublings of the longer count asked for) of the model, cause 0 when the rule succeeds."""
    try:
        if kind == CODE:
            half, _ = calibration.slope_pair(third)
            return 0, calibration.code_rule(first, second, half, calibration.K, fourth), None
        return 0, calibration.stored_tap(first, second), None
    except calibration.CalibrationError as error:
        if kind == CODE and error.cause == "count floor":
            longer = calibration.longer_count(first, second, fourth)
            if longer is not None:
                return 0, None, longer
        return calibration.CAUSES[error.cause], None, None


def scaled_floor(floor, step):
    """A floor at the scale of a count 2^step times longer, rounded up."""
    return -(-floor // (1 << step))


def weight(half):
    """Numerator of the code over 3K, which the RTL holds as a whole number for every pair."""
    cycles = dict(calibration.SLOPE_PAIRS)[half]
    return 4 * half * cycles / (calibration.FULL_SPAN * calibration.RULE_CYCLES)


def rule_cases(tap, doublings=0):
    """Count differences around the floors at every scale, at rounding ties and at the code limits, for one tap's pair."""
    half, _ = calibration.slope_pair(tap)
    numerator = 3 * calibration.K * int(weight(half)) << doublings
    floor, combined_floor = calibration.COUNT_FLOOR, calibration.COMBINED_FLOOR
    combined = {-500, 0, 2 * numerator, 2 * numerator + 1, 8 * DIFFERENCE_LIMIT - floor}
    bases = {combined_floor}
    for step in range(calibration.DOUBLINGS + 1):
        edge = scaled_floor(combined_floor, step)
        combined |= {edge - 1, edge, edge + 1}
        edge = scaled_floor(floor, step)
        bases |= {edge - 1, edge, edge + 1}
    for code in range(0, calibration.CODE_HIGH + 3):
        tie, exact = 2 * numerator / (2 * code + 1), numerator / max(code, 1)
        combined |= {round(tie) - 1, round(tie), round(tie) + 1, round(exact)}
    cases = set()
    for target in sorted(combined):
        for base in sorted(bases):
            for outer in (base, base + (-(target + base)) % 8):
                inner = (target + outer) // 8
                if abs(outer) <= DIFFERENCE_LIMIT and abs(inner) <= DIFFERENCE_LIMIT:
                    cases.add((CODE, inner, outer, tap, doublings))
    for inner, outer in ((floor // 2 - 1, 4 * combined_floor), (floor // 2, 4 * floor), (-40, -80), (0, 0),
                         (100, -100), (2000, floor - 1), (DIFFERENCE_LIMIT, DIFFERENCE_LIMIT)):
        cases.add((CODE, inner, outer, tap, doublings))
    return cases


def conditions():
    """(name, frequency(band, tap)) of the stored tuning tables, and of each at the corners of its drift square."""
    found = []
    for corner in CORNERS:
        table = plant.TuningTable.from_json(TABLES / f"tuning_{corner}.json")
        found.append((corner, lambda band, tap, table=table: table.frequency(band, plant.tap_voltage(tap, table.vdd))))
        ring = plant.DriftedRing(table, plant.DriftTable.from_json(TABLES / f"pushing_{corner}.json",
                                                                   TABLES / "tracking_dac.json"))
        for vdd in ring.drift.supplies:
            for temp in ring.drift.temperatures:
                found.append((f"{corner} at {vdd:g} V {temp:g} C",
                              lambda band, tap, ring=ring, vdd=vdd, temp=temp: ring.frequency(
                                  band, plant.tap_voltage(tap, vdd), vdd, temp, plant.TRK_NOMINAL)))
    return found


@functools.cache
def slope_runs():
    """The model's slope counts in every band with the target at each tap, under every condition.

    Keyed by (condition, tap, band), each run holds its passes as code cases
    and its outcome, the result of slope_code or the CalibrationError raised.
    """
    runs = {}
    for name, frequency in conditions():
        for tap in range(calibration.TAP_LOW, calibration.TAP_HIGH + 1):
            _, cycles = calibration.slope_pair(tap)
            for band in range(plant.BANDS):
                centre = frequency(band, tap)
                counted = []

                def count(band, item, length):
                    counted.append((math.floor(length * frequency(band, item) / centre + 0.5), length))
                    return counted[-1][0]

                try:
                    outcome = calibration.slope_code(count, band, tap)
                except calibration.CalibrationError as error:
                    outcome = error
                passes = []
                for first in range(0, len(counted), 4):
                    (low_outer, length), (low_inner, _), (high_inner, _), (high_outer, _) = counted[first:first + 4]
                    passes.append((CODE, high_inner - low_inner, high_outer - low_outer, tap,
                                   (length // cycles).bit_length() - 1))
                runs[(name, tap, band)] = (passes, outcome)
    return runs


def table_cases(tap):
    """Every pass of the slope counts at a tap, in every band of the stored tables and their drift squares."""
    return {case for (_, where, _), (passes, _) in slope_runs().items() if where == tap for case in passes}


def code_cases():
    """Every stored tap on the tuning tables, and floors, ties and code limits at both ends of every pair."""
    cases = set()
    for tap in range(calibration.TAP_LOW, calibration.TAP_HIGH + 1):
        cases |= table_cases(tap)
    for taps in PAIR_ENDS.values():
        for tap in taps:
            cases |= rule_cases(tap)
        for doublings in range(1, calibration.DOUBLINGS + 1):
            cases |= rule_cases(taps[0], doublings)
    return sorted(cases)


def tap_cases():
    """Chord counts around the chord floor and across the stored-tap limits, ties and full counts included."""
    cases = []
    for difference in (-20, 0, calibration.CHORD_FLOOR - 1, calibration.CHORD_FLOOR, 35, 64, 100, 160, 320):
        for c8 in range(512 - difference - 40, 512 + 40, 3):
            if c8 >= 0 and c8 + difference >= 0:
                cases.append((TAP, c8, c8 + difference, 0, 0))
    for c8, c24 in ((calibration.COUNT_MAX - 100, calibration.COUNT_MAX), (0, calibration.COUNT_MAX),
                    (calibration.COUNT_MAX, 0), (65536, 65600)):
        cases.append((TAP, c8, c24, 0, 0))
    # taps 25, 24, 8 (a tie, rounded up), 8 and 7 on a chord of 32 counts
    for c8 in (479, 480, 512, 513, 514):
        cases.append((TAP, c8, c8 + 32, 0, 0))
    return cases


def run_rules(folder, cases):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not installed"
    cycles = dict((half, cycles) for half, cycles in calibration.SLOPE_PAIRS)
    values = {"k": calibration.K, "rule_cycles": calibration.RULE_CYCLES, "wide": cycles[4], "middle": cycles[2],
              "narrow": cycles[1], "floor": calibration.COUNT_FLOOR, "combined_floor": calibration.COMBINED_FLOOR,
              "chord_floor": calibration.CHORD_FLOOR, "store_low": calibration.STORE_LOW,
              "store_high": calibration.STORE_HIGH, "doublings": calibration.DOUBLINGS,
              "count_bits_plus": calibration.COUNT_BITS + 1, "count_bits": calibration.COUNT_BITS}
    text = BENCH
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    (folder / "rule_test.sv").write_text(text)
    (folder / "cases.txt").write_text("".join(" ".join(map(str, case)) + "\n" for case in cases))
    build = subprocess.run(["iverilog", "-g2012", "-s", "rule_test", "-o", "rule_test.vvp", "rule_test.sv",
                            *map(str, sorted(RTL.glob("*.sv")))], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "rule_test.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and "\nend\n" in run.stdout, run.stdout + run.stderr
    return run.stdout


@pytest.fixture(scope="module")
def rules(tmp_path_factory):
    cases = code_cases() + tap_cases()
    return cases, run_rules(tmp_path_factory.mktemp("rules"), cases)


def test_rtl_uses_the_model_constants(rules):
    _, log = rules
    constants = re.search(r"^constants" + r" (\d+)" * 13 + "$", log, re.M)
    assert constants, log
    found = tuple(map(int, constants.groups()))
    cycles = dict(calibration.SLOPE_PAIRS)
    assert found == (calibration.K, calibration.RULE_CYCLES, cycles[4], cycles[2], cycles[1], calibration.COUNT_FLOOR,
                     calibration.COMBINED_FLOOR, calibration.CHORD_FLOOR, calibration.STORE_LOW,
                     calibration.STORE_HIGH, calibration.DOUBLINGS, calibration.COUNT_BITS, calibration.RATIO_LOW)


def test_rtl_takes_the_model_pair_at_every_stored_tap(rules):
    _, log = rules
    pairs = {int(tap): int(half) for tap, half in PAIR.findall(log)}
    expected_pairs = {tap: calibration.slope_pair(tap)[0]
                      for tap in range(calibration.TAP_LOW, calibration.TAP_HIGH + 1)}
    assert pairs == expected_pairs


def test_every_pair_weight_is_whole():
    for half, cycles in calibration.SLOPE_PAIRS:
        assert weight(half) == int(weight(half)), (half, cycles)
        assert 3 * calibration.K * int(weight(half)) << calibration.DOUBLINGS < 1 << 23


def test_every_case_has_one_result(rules):
    cases, log = rules
    seen = [tuple(map(int, found[:5])) for found in RESULT.findall(log)]
    assert seen == cases


@pytest.mark.parametrize("kind", [CODE, TAP])
def test_rtl_agrees_with_the_model(rules, kind):
    _, log = rules
    mismatches = []
    for found in RESULT.findall(log):
        case_kind, first, second, third, fourth, done, cause, value, longer = map(int, found)
        if case_kind != kind:
            continue
        want = expected(kind, first, second, third, fourth)
        seen = (cause, None if cause or longer >= 0 else value, None if longer < 0 else longer)
        if not done or seen != want:
            mismatches.append(((first, second, third, fourth), seen, want))
    assert not mismatches, mismatches[:20]


def test_cases_cover_every_tap_pair_tie_and_outcome():
    cases = code_cases()
    taps = {case[3] for case in cases}
    assert taps == set(range(calibration.TAP_LOW, calibration.TAP_HIGH + 1))
    for tap in taps:
        mine = [case for case in cases if case[3] == tap]
        assert any(expected(*case)[0] == 0 for case in mine), f"no good code at tap {tap}"
    for half, _ in calibration.SLOPE_PAIRS:
        mine = [case for case in cases if calibration.slope_pair(case[3])[0] == half]
        outcomes = {expected(*case)[0] for case in mine}
        assert outcomes == {0, calibration.CAUSES["count floor"], calibration.CAUSES["code range"]}, half
        longer = {expected(*case)[2] for case in mine if case[4] == 0}
        assert longer == {None, *range(1, calibration.DOUBLINGS + 1)}, half
        assert any(expected(*case)[0] == 0 and tie(case) for case in mine), f"no rounding tie at half span {half}"
    tap_outcomes = {expected(*case)[0] for case in tap_cases()}
    assert tap_outcomes == {0, calibration.CAUSES["count floor"], calibration.CAUSES["tap range"]}
    stored = {expected(*case)[1] for case in tap_cases()} - {None}
    assert stored == set(range(calibration.STORE_LOW, calibration.STORE_HIGH + 1))


def test_stored_tables_pass_the_floor_at_the_first_count():
    for (where, tap, band), (passes, _) in slope_runs().items():
        if where in CORNERS:
            assert len(passes) == 1 and 8 * passes[0][1] - passes[0][2] >= calibration.COMBINED_FLOOR, (tap, band)


# Listed miss: tap 2 of the fastest band at ss, 0.665 V and -40 C, where the curve is flattest,
# combines to 228 counts after both doublings against 1300. Calibration never stores tap 2, so only
# a tap forced there meets it, and it ends in the floor's cal_error.
FLOOR_MISSES = {("ss_0p665V_125C at 0.665 V -40 C", 2, 0)}


def test_every_tap_meets_the_floor_within_the_doublings():
    """Every tap from 2 to 29 in every band, on the tables and across the drift squares, clears the floor,
    but for the listed misses.

    Some end taps then ask for a code beyond the pump's range, which is the
    code rule's own error. The worst case needs every doubling allowed.
    """
    most, misses = 0, set()
    for key, (passes, outcome) in slope_runs().items():
        if isinstance(outcome, calibration.CalibrationError) and outcome.cause == "count floor":
            misses.add(key)
            continue
        assert passes[-1][4] == (outcome["doublings"] if isinstance(outcome, dict) else passes[-1][4])
        most = max(most, passes[-1][4])
    assert misses == FLOOR_MISSES
    assert most == calibration.DOUBLINGS
    stored = [outcome for (where, tap, _), (_, outcome) in slope_runs().items()
              if where in CORNERS and calibration.STORE_LOW <= tap <= calibration.STORE_HIGH]
    assert all(isinstance(outcome, dict) and outcome["doublings"] == 0 for outcome in stored)


def straight(gain):
    """count(band, tap, cycles) of a straight tuning curve with the target at tap 16, and its calls."""
    calls = []

    def count(band, tap, cycles):
        calls.append(cycles)
        return math.floor(cycles * (1 + gain * (tap - 16)) + 0.5)
    return count, calls


def test_a_curve_too_flat_for_the_doublings_ends_at_the_floor():
    # D = 324 counts at the first count, which four times as long would not lift to 1300
    count, calls = straight(0.00041)
    with pytest.raises(calibration.CalibrationError) as error:
        calibration.slope_code(count, 0, 16)
    assert error.value.cause == "count floor" and calls == [16384] * 4


@pytest.mark.parametrize("gain, counted, doublings, code", [
    (0.0032, 2522, 0, 60),
    (0.0016, 1260, 1, 120),            # 2 x 1260 clears the floor
    (0.0008, 622, 2, 239),             # 4 x 622 clears it
    (0.00075, 588, 2, 255),            # the top code
    (0.0007, 552, 2, "code range"),    # 4 x 552 clears it, at a code of 273
])
def test_a_flat_curve_is_counted_again_at_the_length_that_meets_the_floor(gain, counted, doublings, code):
    count, calls = straight(gain)
    assert 8 * (count(0, 20, 16384) - count(0, 12, 16384)) - (count(0, 24, 16384) - count(0, 8, 16384)) == counted
    calls.clear()
    try:
        result = calibration.slope_code(count, 0, 16)
        assert (result["code"], result["doublings"]) == (code, doublings)
    except calibration.CalibrationError as error:
        assert error.cause == code
    assert calls == [16384] * 4 + [16384 << doublings] * 4 * bool(doublings)


def tie(case):
    """Whether the exact code of a case lies half-way between two integers."""
    _, inner, outer, tap, _ = case
    half, _ = calibration.slope_pair(tap)
    numerator, denominator = 3 * calibration.K * int(weight(half)), 8 * inner - outer
    return denominator > 0 and (2 * numerator) % denominator == 0 and (2 * numerator // denominator) % 2 == 1
