# ============================================================================
# test_code_rule.py    RTL code and tap rules against the Python model
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import calibration

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CODE, TAP = 0, 1
FULL_SPAN = 16

# Both rules are run on a list of cases in one Icarus run. The bench also
# prints the constants that pll_logic passes to its rules, so that the rules
# are checked with the RTL's own values.
BENCH = """
`timescale 1ns / 1ps

module rule_test;

    logic               clk = 1'b0, reset_n = 1'b0, code_start = 1'b0, tap_start = 1'b0;
    logic signed [16:0] inner, outer;
    logic [3:0]         inner_span;
    logic               clamped;
    logic [15:0]        count_low, count_high;
    logic               code_done, code_error, tap_done, tap_error;
    logic [3:0]         code_cause, tap_cause;
    logic [6:0]         code;
    logic [4:0]         tap;
    int                 cases, kind, first, second, third, fourth, waited;

    pll_logic logic_top (.clk(1'b0), .rst_n(1'b0), .standby(1'b0), .fb(1'b0), .win(1'b0),
                         .addr(4'd0), .wdata(16'd0), .we(1'b0));

    pll_code_rule #(.K({k}), .COUNT_FLOOR({floor})) code_rule (
        .clk(clk), .reset_n(reset_n), .start(code_start), .inner(inner), .outer(outer),
        .inner_span(inner_span), .clamped(clamped), .done(code_done), .error(code_error),
        .cause(code_cause), .code(code));

    pll_tap_rule #(.CHORD_FLOOR({chord_floor})) tap_rule (
        .clk(clk), .reset_n(reset_n), .start(tap_start), .count_low(count_low),
        .count_high(count_high), .done(tap_done), .error(tap_error), .cause(tap_cause), .tap(tap));

    always #2 clk = ~clk;

    initial begin
        $display("constants %0d %0d %0d %0d %0d", logic_top.K, logic_top.COUNT_FLOOR, logic_top.CHORD_FLOOR,
                 logic_top.sequencer.INNER_HALF, logic_top.sequencer.OUTER_HALF);
        cases = $fopen("cases.txt", "r");
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
        while ($fscanf(cases, "%d %d %d %d %d", kind, first, second, third, fourth) == 5) begin
            @(negedge clk);
            if (kind == 0) begin
                inner      = 17'(first);
                outer      = 17'(second);
                inner_span = 4'(third);
                clamped    = fourth != 16;
                code_start = 1'b1;
            end else begin
                count_low  = 16'(first);
                count_high = 16'(second);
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
                $display("result %0d %0d %0d %0d %0d %0d %0d %0d", kind, first, second, third, fourth,
                         code_done, code_error ? code_cause : 0, code);
            else
                $display("result %0d %0d %0d %0d %0d %0d %0d %0d", kind, first, second, third, fourth,
                         tap_done, tap_error ? tap_cause : 0, tap);
        end
        $display("end");
        $finish;
    end

endmodule
"""

RESULT = re.compile(r"^result (\d+) (-?\d+) (-?\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$", re.M)


def expected(kind, first, second, third, fourth):
    """(cause, value) of the model, cause 0 when the rule succeeds."""
    try:
        if kind == CODE:
            return 0, calibration.code_rule(first, second, third, fourth, calibration.K)
        return 0, calibration.stored_tap(first, second)
    except calibration.CalibrationError as error:
        return calibration.CAUSES[error.cause], None


def spans(tap):
    low_outer, low_inner, high_inner, high_outer = calibration.slope_taps(tap)
    return high_inner - low_inner, high_outer - low_outer


def code_cases():
    """Count differences around the floors, at rounding ties and at the code limits, clamped spans included."""
    k, floor = calibration.K, calibration.COUNT_FLOOR
    cases = set()

    # both chords, over the combination D = 8 dn4 - dn8
    combined = {-500, 0, 3 * floor - 1, 3 * floor, 3 * floor + 1, 6 * k, 6 * k + 1, 40000}
    for code in range(0, 130):
        tie, exact = 6 * k / (2 * code + 1), 3 * k / max(code, 1)
        combined |= {round(tie) - 1, round(tie), round(tie) + 1, round(exact)}
    for target in sorted(combined):
        for base in (floor - 1, floor, floor + 1, 3 * floor):
            for outer in (base, base + (-(target + base)) % 8):
                inner = (target + outer) // 8
                if -65535 <= outer <= 65535 and -65535 <= inner <= 65535:
                    cases.add((CODE, inner, outer, 8, FULL_SPAN))
    for inner, outer in ((floor // 2 - 1, 4 * floor), (floor // 2, 4 * floor), (-40, -80), (0, 0), (100, -100)):
        cases.add((CODE, inner, outer, 8, FULL_SPAN))

    # inner chord alone, with the outer chord clamped at an end of the string
    for tap in (2, 3, 4, 5, 6, 7, 24, 25, 26, 27, 28, 29):
        inner_span, outer_span = spans(tap)
        assert outer_span < FULL_SPAN
        inners = {-20, 0, floor // 2 - 1, floor // 2, floor // 2 + 1, 60000}
        for code in range(0, 130):
            tie = k * inner_span / (8 * (2 * code + 1))
            inners |= {int(tie) - 1, int(tie), int(tie) + 1}
        for inner in inners:
            if -65535 <= inner <= 65535:
                cases.add((CODE, inner, 0, inner_span, outer_span))
    return sorted(cases)


def tap_cases():
    """Chord counts around the chord floor and across the tap limits, ties included."""
    cases = []
    for difference in (-20, 0, calibration.CHORD_FLOOR - 1, calibration.CHORD_FLOOR, 35, 64, 100, 160, 320):
        for c8 in range(512 - difference - 40, 512 + 40, 3):
            if c8 >= 0 and c8 + difference >= 0:
                cases.append((TAP, c8, c8 + difference, 0, 0))
    return cases


def run_rules(folder, cases):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not installed"
    (folder / "rule_test.sv").write_text(BENCH.replace("{k}", str(calibration.K))
                                         .replace("{floor}", str(calibration.COUNT_FLOOR))
                                         .replace("{chord_floor}", str(calibration.CHORD_FLOOR)))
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
    constants = re.search(r"^constants (\d+) (\d+) (\d+) (\d+) (\d+)$", log, re.M)
    assert constants, log
    k, floor, chord_floor, inner_half, outer_half = map(int, constants.groups())
    assert (k, floor, chord_floor) == (calibration.K, calibration.COUNT_FLOOR, calibration.CHORD_FLOOR)
    assert calibration.slope_taps(16) == (16 - outer_half, 16 - inner_half, 16 + inner_half, 16 + outer_half)


def test_every_case_has_one_result(rules):
    cases, log = rules
    seen = [tuple(map(int, found[:5])) for found in RESULT.findall(log)]
    assert seen == cases


@pytest.mark.parametrize("kind", [CODE, TAP])
def test_rtl_agrees_with_the_model(rules, kind):
    _, log = rules
    mismatches = []
    for found in RESULT.findall(log):
        case_kind, first, second, third, fourth, done, cause, value = map(int, found)
        if case_kind != kind:
            continue
        want = expected(kind, first, second, third, fourth)
        seen = (cause, None if cause else value)
        if not done or seen != want:
            mismatches.append(((first, second, third, fourth), seen, want))
    assert not mismatches, mismatches[:20]


def test_cases_cover_clamped_spans_ties_and_every_outcome():
    cases = code_cases()
    assert {spans(tap) for tap in (2, 3, 28, 29)} <= {(third, fourth) for _, _, _, third, fourth in cases}
    outcomes = {expected(*case)[0] for case in cases}
    assert outcomes == {0, calibration.CAUSES["count floor"], calibration.CAUSES["code range"]}
    for clamped in (False, True):
        ties = [case for case in cases if (case[4] < FULL_SPAN) == clamped and expected(*case)[0] == 0
                and tie(case)]
        assert ties, f"no rounding tie with clamped = {clamped}"
    tap_outcomes = {expected(*case)[0] for case in tap_cases()}
    assert tap_outcomes == {0, calibration.CAUSES["count floor"], calibration.CAUSES["tap range"]}


def tie(case):
    """Whether the exact code of a case lies half-way between two integers."""
    _, inner, outer, inner_span, outer_span = case
    k = calibration.K
    numerator, denominator = (3 * k, 8 * inner - outer) if outer_span == FULL_SPAN else (k * inner_span, 16 * inner)
    return denominator > 0 and (2 * numerator) % denominator == 0 and (2 * numerator // denominator) % 2 == 1
