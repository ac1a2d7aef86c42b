# ============================================================================
# test_divider.py    Known answers for the divider bench measurements
# ============================================================================

import json

import numpy as np
import pytest

from benches import divider, ngspice, osc
from benches.measure import MeasurementError

PERIOD = 100e-12
DELAY = 30e-12


def clock_edges(count, period=PERIOD):
    return np.arange(count) * period


def output_edges(ratio, frames, delay=DELAY, first=5):
    return np.array([(first + ratio * frame) * PERIOD + delay for frame in range(frames)])


def square(edges_at, width, stop, step=1e-12, vdd=0.7):
    """A 0/vdd waveform that rises at each edge and stays high for width."""
    time = np.arange(0, stop, step)
    signal = np.zeros_like(time)
    for edge in edges_at:
        signal[(time >= edge) & (time < edge + width)] = vdd
    return time, signal


# ----------------------------------------------------------------------------
# Ratio counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [24, 27, 31])
def test_counts_equal_the_ratio(ratio):
    clock = clock_edges(12 * ratio)
    counts = divider.ratio_counts(clock, output_edges(ratio, 10), 0, clock[-1])
    assert counts.tolist() == [ratio] * 9


def test_counts_see_a_ratio_one_off():
    clock = clock_edges(400)
    output = np.concatenate([output_edges(25, 4), output_edges(25, 4)[-1] + np.array([26, 51]) * PERIOD])
    counts = divider.ratio_counts(clock, output, 0, 399 * PERIOD)
    assert counts.tolist() == [25, 25, 25, 26, 25]


def test_counts_take_periods_that_begin_inside_the_window():
    clock = clock_edges(400)
    output = output_edges(24, 12)
    counts = divider.ratio_counts(clock, output, output[2] + PERIOD, output[8])
    assert counts.tolist() == [24] * 6


def test_counts_drop_a_period_without_its_closing_edge():
    clock = clock_edges(400)
    output = output_edges(24, 5)
    counts = divider.ratio_counts(clock, output, 0, output[-1])
    assert counts.tolist() == [24] * 4


def test_counts_from_waveforms_use_rising_edges():
    ratio, vdd = 26, 0.7
    time, clock = square(clock_edges(8 * ratio), PERIOD / 2, 8 * ratio * PERIOD)
    _, output = square(output_edges(ratio, 7), 3 * PERIOD, 8 * ratio * PERIOD)
    clock_at = divider.rising_edges(time, clock, vdd)
    counts = divider.ratio_counts(clock_at, divider.rising_edges(time, output, vdd), clock_at[0], clock_at[-1])
    assert counts.tolist() == [ratio] * 6


def test_counts_raise_without_a_clock():
    with pytest.raises(MeasurementError):
        divider.ratio_counts(np.array([]), output_edges(24, 7), 0, 1e-6)


def test_counts_raise_when_clock_does_not_span_the_window():
    with pytest.raises(MeasurementError):
        divider.ratio_counts(clock_edges(100), output_edges(24, 3), 0, 200 * PERIOD)


def test_counts_raise_when_a_period_ends_after_the_clock():
    with pytest.raises(MeasurementError):
        divider.ratio_counts(clock_edges(100), output_edges(24, 5), 0, 90 * PERIOD)


def test_counts_raise_on_edges_out_of_order():
    with pytest.raises(MeasurementError):
        divider.ratio_counts(clock_edges(300), output_edges(24, 7)[::-1], 0, 299 * PERIOD)


def test_counts_raise_on_an_empty_window():
    with pytest.raises(MeasurementError):
        divider.ratio_counts(clock_edges(300), output_edges(24, 7), 2e-9, 2e-9)


def test_waveform_with_a_gap_raises():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12])
    with pytest.raises(MeasurementError):
        divider.rising_edges(time, np.array([0.0, 0.7, 0.0, 0.7]), 0.7)


# ----------------------------------------------------------------------------
# Verdict of a case
# ----------------------------------------------------------------------------

def test_case_right_only_with_enough_correct_periods():
    assert not divider.ratio_wrong([28] * divider.LEAST, 28)
    assert divider.ratio_wrong([28] * (divider.LEAST - 1), 28)
    assert divider.ratio_wrong([], 28)


@pytest.mark.parametrize("counts", [[27, 28, 28, 28, 28, 28], [28, 28, 28, 28, 28, 27]])
def test_case_wrong_for_one_bad_period_in_either_place(counts):
    assert divider.ratio_wrong(counts, 28)


def test_case_wrong_for_half_or_double_ratio():
    assert divider.ratio_wrong([14] * 6, 28)
    assert divider.ratio_wrong([56] * 6, 28)


# ----------------------------------------------------------------------------
# Delay from the input clock
# ----------------------------------------------------------------------------

def test_delay_known_answer():
    delays = divider.clock_to_output(clock_edges(200), output_edges(24, 6, delay=DELAY))
    assert delays == pytest.approx([DELAY] * 6, abs=1e-15)


def test_delay_from_waveforms_uses_rising_edges():
    vdd = 0.7
    time, clock = square(clock_edges(100), PERIOD / 2, 100 * PERIOD)
    _, output = square(output_edges(24, 3, delay=DELAY), 2 * PERIOD, 100 * PERIOD)
    delays = divider.clock_to_output(divider.rising_edges(time, clock, vdd), divider.rising_edges(time, output, vdd))
    assert delays == pytest.approx([DELAY] * 3, abs=2e-12)


@pytest.mark.parametrize("late", [0, 1])
def test_delay_worst_in_either_order(late):
    output = output_edges(24, 2, delay=20e-12)
    output[late] += 25e-12
    delays = divider.clock_to_output(clock_edges(100), output)
    assert delays.max() == pytest.approx(45e-12, abs=1e-15)
    assert delays.min() == pytest.approx(20e-12, abs=1e-15)


def test_delay_raises_without_output_or_before_the_clock():
    with pytest.raises(MeasurementError):
        divider.clock_to_output(clock_edges(100), np.array([]))
    with pytest.raises(MeasurementError):
        divider.clock_to_output(clock_edges(100) + 1e-9, np.array([0.5e-9]))


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_power_known_answer_and_sign():
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time % 1e-9) < 0.5e-9, -150e-6, -50e-6)
    assert divider.supply_power(time, current, 0.7, 0, 4e-9) == pytest.approx(70e-6, rel=0.02)


def test_power_raises_when_the_supply_takes_current():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        divider.supply_power(time, np.full_like(time, 100e-6), 0.7, 0, 1e-9)


def test_power_raises_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        divider.supply_power(time, np.full_like(time, -1e-4), 0.7, 0, 2e-9)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, bits", [(24, [1, 0, 0, 0]), (27, [1, 0, 1, 1]), (31, [1, 1, 1, 1])])
def test_program_bits(ratio, bits):
    assert divider.code_bits(ratio) == bits
    assert 16 + 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3] == ratio


def test_program_bits_refuse_a_ratio_out_of_range():
    with pytest.raises(ValueError):
        divider.code_bits(32)


def test_schedule_leaves_enough_periods_for_any_phase():
    period = 1 / 9.3e9
    cases = divider.schedule(divider.RATIOS, period)
    for (ratio, change, start, stop), following in zip(cases, cases[1:] + [None]):
        assert (stop - start) // (ratio * period) >= divider.LEAST
        assert start == pytest.approx(change + 2 * period)
        if following:
            assert stop == pytest.approx(following[1] - divider.TAIL * period)


@pytest.mark.parametrize("least", [3, 6])
def test_schedule_counts_least_periods_at_every_phase(least):
    period = 100e-12
    cases = divider.schedule((24, 31), period, least=least)
    clock = np.arange(0, cases[-1][3] + 40 * period, period)
    for ratio, change, start, stop in cases:
        for phase in np.linspace(0, ratio, 7 * ratio, endpoint=False):
            output = change + (phase + ratio * np.arange(-1, least + 3)) * period + DELAY
            counts = divider.ratio_counts(clock, output, start, stop)
            assert counts.size >= least and not divider.ratio_wrong(counts, ratio, least)


def test_schedule_spans_least_periods_and_the_margins():
    period = 100e-12
    cases = divider.schedule(divider.RATIOS, period, least=3, settle=1)
    assert cases[0][1] == pytest.approx(divider.ENABLE_S + 24 * period)
    for (ratio, change, _, _), (_, following, _, _) in zip(cases, cases[1:]):
        assert following - change == pytest.approx((2 + 3 * ratio + divider.SLACK + divider.TAIL) * period)


# ----------------------------------------------------------------------------
# Fast case
# ----------------------------------------------------------------------------

LEVELS = np.arange(0.35, 0.681, 0.005)


def drooping(knee=0.55, slope=1e-3, current=50e-6):
    """UP current flat to the knee, then falling by slope (A/V) per volt squared."""
    return current - slope * np.clip(LEVELS - knee, 0, None) ** 2


def test_upper_limit_known_answer():
    # 10% of 50 uA is 5 uA, so the knee plus sqrt(5e-6 / 1e-3) V
    assert divider.upper_limit(LEVELS, drooping()) == pytest.approx(0.55 + 0.0707, abs=1e-3)


def test_upper_limit_takes_the_first_fall():
    currents = drooping()
    currents[LEVELS > 0.66] = 50e-6                      # recovers beyond, ignored
    assert divider.upper_limit(LEVELS, currents) == pytest.approx(0.6207, abs=1e-3)
    early = drooping(knee=0.45)
    assert divider.upper_limit(LEVELS, early) == pytest.approx(0.5207, abs=1e-3)


def test_upper_limit_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        divider.upper_limit(LEVELS, np.full_like(LEVELS, 50e-6))        # never falls
    with pytest.raises(MeasurementError):
        divider.upper_limit(LEVELS, -drooping())                         # wrong sign
    with pytest.raises(MeasurementError):
        divider.upper_limit(LEVELS[::-1], drooping())
    garbled = drooping()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        divider.upper_limit(LEVELS, garbled)
    with pytest.raises(MeasurementError):
        divider.upper_limit(LEVELS[:2], drooping()[:2])


def band_curves(count=16, top=11.0, step=0.93, span=0.12):
    """Bands 0 (fastest) to count - 1, each rising linearly by span of its top over taps 0 to 31."""
    taps = np.array([0.0, 10.0, 21.0, 31.0])
    curves = []
    for band in range(count):
        high = top * step ** band
        curves.append((taps, high * (1 - span) + high * span * taps / 31))
    return curves


def recording(curves):
    """A curve look-up that records the bands it was asked for."""
    measured = []

    def curve_of(band):
        measured.append(band)
        return curves[band]

    return curve_of, measured


@pytest.mark.parametrize("target", [6.0, 6.6, 7.2, 7.75, 8.1])
def test_search_finds_the_nearest_band_of_the_oscillator_rule(target):
    curves = band_curves()
    curve_of, measured = recording(curves)
    band, seen = divider.nearest_by_search(curve_of, target)
    assert band == osc.nearest_band(curves, target)[0]
    assert len(measured) <= 7 and len(set(measured)) == len(measured)
    assert set(seen) == set(measured)


@pytest.mark.parametrize("target", [6.6, 7.2, 7.75])
def test_search_leaves_the_end_bands_out_when_it_can(target):
    curves = band_curves()
    curve_of, measured = recording(curves)
    band, _ = divider.nearest_by_search(curve_of, target)
    assert 0 < band < 15
    assert len(measured) <= 5 and 0 not in measured and 15 not in measured


def test_search_stops_at_the_end_bands():
    curves = band_curves()
    assert divider.nearest_by_search(lambda band: curves[band], 20.0)[0] == 0
    assert divider.nearest_by_search(lambda band: curves[band], 2.0)[0] == 15


def test_search_refuses_bands_out_of_order():
    curves = band_curves()[::-1]
    with pytest.raises(osc.BandError):
        divider.nearest_by_search(lambda band: curves[band], 7.75)


# ----------------------------------------------------------------------------
# Trim codes and the pump's upper limit
# ----------------------------------------------------------------------------

TT = ngspice.Corner("tt_0p70V_25C", "tt", 0.7, 25)


def codes_file(tmp_path, text):
    path = tmp_path / "trim_codes.json"
    path.write_text(text)
    return path


def test_stored_codes_span_the_corner_range(tmp_path):
    path = codes_file(tmp_path, json.dumps({"generated_by": "test", "tt_0p70V_25C": [23, 28],
                                            "ff_0p735V_m40C": [12, 28]}))
    assert divider.stored_codes(TT, path) == [23, 24, 25, 26, 27, 28]


def test_stored_codes_follow_the_signoff_corner(tmp_path, monkeypatch):
    for key, value in (("CORNER", "ff_0p735V_m40C"), ("PROCESS", "ff"), ("VDD", "0.735"), ("TEMP", "-40")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    path = codes_file(tmp_path, json.dumps({"tt_0p70V_25C": [23, 28], "ff_0p735V_m40C": [12, 28]}))
    codes = divider.stored_codes(ngspice.current_corner(), path)
    assert codes[0] == 12 and codes[-1] == 28


@pytest.mark.parametrize("text", ['{"ss_0p665V_125C": [25, 81]}', '{"tt_0p70V_25C": [28, 23]}',
                                  '{"tt_0p70V_25C": [23, 28', '[23, 28]', '{"tt_0p70V_25C": [0, 28]}'])
def test_stored_codes_missing_or_garbled_raise(tmp_path, text):
    with pytest.raises(ngspice.SimulationError):
        divider.stored_codes(TT, codes_file(tmp_path, text))


def test_stored_codes_unreadable_raise(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        divider.stored_codes(TT, tmp_path / "absent.json")
    (tmp_path / "folder.json").mkdir()
    with pytest.raises(ngspice.SimulationError):
        divider.stored_codes(TT, tmp_path / "folder.json")
    path = tmp_path / "binary.json"
    path.write_bytes(b"\xff\xfe{")
    with pytest.raises(ngspice.SimulationError):
        divider.stored_codes(TT, path)


def test_bench_fails_before_any_run_without_trim_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(divider, "TRIM_CODES", tmp_path / "absent.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def no_run(*arguments, **keywords):
        raise AssertionError("a deck ran without trim codes")

    monkeypatch.setattr(ngspice, "run", no_run)
    assert divider.main(["tt_0p70V_25C"]) == 1
    assert "trim codes" in capsys.readouterr().err


@pytest.mark.parametrize("code", [12, 18, 81, 200])
def test_limit_deck_sets_the_code(code):
    levels = np.arange(0.35, 0.681, 0.005)
    text = divider.pump_limit_deck(TT, levels, code, "limit012")
    bits = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("Rc")}
    assert sum((level == "high") << int(name[2:]) for name, level in bits.items()) == code
    assert len(bits) == 8
    assert "wrdata limit012.txt i(Vsense)" in text


@pytest.mark.parametrize("code", [0, 256])
def test_limit_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        divider.pump_limit_deck(TT, LEVELS, code, "limit")


def test_highest_limit_need_not_be_at_the_lowest_code():
    # the knee rises from code 12 to 20 and falls beyond, as the ff sweep does
    knees = {12: 0.550, 16: 0.556, 20: 0.560, 24: 0.557, 28: 0.552}
    currents = [drooping(knee=knee) for knee in knees.values()]
    code, limit, limits = divider.highest_limit(list(knees), LEVELS, currents)
    assert code == 20
    assert limit == pytest.approx(0.560 + 0.0707, abs=1e-3)
    assert limits[12] < limit and limits[28] < limit
    assert set(limits) == set(knees)


def test_bench_passes_the_stored_codes_and_prints_the_one_used(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(divider, "TRIM_CODES", codes_file(tmp_path, '{"tt_0p70V_25C": [23, 25]}'))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    passed = []

    def fast_case(corner, folder, codes):
        passed.append(codes)
        return {"code": 24, "vctrl": 0.59, "limits": {23: 0.589, 24: 0.59, 25: 0.588}, "current_middle": 40e-6,
                "current_limit": 36e-6, "band": 3, "nearest": 4, "frequency": 9.5e9}

    def count_cases(corner, folder, name, frequency):
        return [(ratio, np.array([ratio] * divider.LEAST), False) for ratio in divider.RATIOS], np.array([40e-12])

    monkeypatch.setattr(divider, "fast_case", fast_case)
    monkeypatch.setattr(divider, "count_cases", count_cases)
    monkeypatch.setattr(divider, "power_case", lambda corner, folder: (60e-6, 2e-6, np.array([38e-12])))
    assert divider.main(["tt_0p70V_25C"]) == 0
    printed = capsys.readouterr().out
    assert passed == [[23, 24, 25]]
    assert "fast_case_code = 24" in printed and "ratio_errors = 0" in printed
    assert "0.5900 V at code 24" in printed
