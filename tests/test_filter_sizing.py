# ============================================================================
# test_filter_sizing.py    Loop filter sizing against published and design figures
# ============================================================================

# Published figures are typed in from A. A. Zaytsev, "Study of the impact of
# process variations of an integrated loop filter on a PLL frequency
# synthesizer's performance" (in Russian), MIET: Tables 1 to 6 and Fig. 4.

import math

import numpy as np
import pytest

from model.filter_sizing import (SizingError, crossover_and_margin, filter_phase_deg, impedance,
                                 open_loop, peak_frequency_hz, peak_phase_deg, phase_loss_deg,
                                 size_filter, wlf_for_phase)

# Design point of the loop
CROSSOVER_HZ = 9.5e6
WLF          = 16
I0           = 100e-6
KVCO_HZ_V    = 2e9
N            = 31

# Exact closed forms are held to this relative error
EXACT = 1e-9


def sized(wlf=WLF, crossover_hz=CROSSOVER_HZ, i0=I0, kvco=KVCO_HZ_V, n=N):
    return size_filter(crossover_hz, wlf, i0, kvco, n)


def loop_of(values, i0=I0, kvco=KVCO_HZ_V, n=N):
    return crossover_and_margin(values["rz"], values["cz"], values["cp"], i0, kvco, n)


# ----------------------------------------------------------------------------
# Published case, W = 11
# ----------------------------------------------------------------------------

# The paper gives no absolute inputs for this case, so the design point's
# inputs are used and the sizing is checked against the paper's other forms.

@pytest.mark.parametrize("wlf, ratio", [(11, 10), (21, 20)])
def test_capacitor_ratio_of_published_cases(wlf, ratio):
    # Table 6 heading: W_LF = 11 (CZ/CP = 10), W_LF = 21 (CZ/CP = 20)
    values = sized(wlf)
    assert values["cz"] / values["cp"] == pytest.approx(ratio, rel=EXACT)
    assert values["pole_hz"] / values["zero_hz"] == pytest.approx(wlf, rel=EXACT)


def test_published_case_agrees_with_every_closed_form():
    wlf = 11
    values = sized(wlf)
    rz, cz, cp = values["rz"], values["cz"], values["cp"]
    omega = 2 * math.pi * CROSSOVER_HZ
    gain = I0 * KVCO_HZ_V
    phase = math.radians(values["peak_phase_deg"])
    sine = math.sin(phase)

    # Peak phase, text after Table 2, from the capacitors and from W
    assert math.degrees(math.asin(cz / (cz + 2 * cp))) == pytest.approx(values["peak_phase_deg"], rel=EXACT)
    assert values["peak_phase_deg"] == pytest.approx(math.degrees(math.asin(10 / 12)), rel=EXACT)
    assert wlf_for_phase(values["peak_phase_deg"]) == pytest.approx(wlf, rel=EXACT)

    # Table 3 row 2, sizing from the peak phase
    assert rz == pytest.approx(omega * N / gain * (1 + sine) / (2 * sine), rel=EXACT)
    assert cz == pytest.approx(math.sqrt((1 + sine) / (1 - sine)) / (omega * rz), rel=EXACT)
    assert cp == pytest.approx(cz * (1 - sine) / (2 * sine), rel=EXACT)

    # Table 4 rows 1 and 2, CZ from the loop parameters
    assert cz == pytest.approx(gain / (omega ** 2 * N) * (wlf - 1) / math.sqrt(wlf), rel=EXACT)
    assert cz == pytest.approx(gain / (omega ** 2 * N) * 2 * sine / math.sqrt(1 - sine ** 2), rel=EXACT)

    # Table 2 row 1 and Table 5 row 1, the peak and the crossover from the elements
    assert peak_frequency_hz(rz, cz, cp) == pytest.approx(CROSSOVER_HZ, rel=EXACT)
    assert gain * rz * cz / (N * (cz + cp)) == pytest.approx(omega, rel=EXACT)

    # Table 2 row 4, filter gain at the peak
    assert abs(impedance(CROSSOVER_HZ, rz, cz, cp)) * CROSSOVER_HZ * 2 * math.pi == pytest.approx(
        rz * (wlf - 1) / wlf * omega, rel=EXACT)

    # Numerical crossover lands on the peak
    crossover_hz, margin_deg = loop_of(values)
    assert crossover_hz == pytest.approx(CROSSOVER_HZ, rel=EXACT)
    assert margin_deg == pytest.approx(values["peak_phase_deg"], abs=1e-6)


# ----------------------------------------------------------------------------
# Fig. 4, phase lost off the peak
# ----------------------------------------------------------------------------

# Published to 0.01 deg and 0.1 %, so each is held to half its last digit
LOSS_TOLERANCE_DEG = 0.005
SHARE_TOLERANCE    = 0.05

@pytest.mark.parametrize("wlf, factor, published_deg", [
    (8, 2.0, 6.35), (8, 0.5, 6.35), (24, 2.0, 4.96), (24, 0.5, 4.96)])
def test_phase_loss_of_fig_4(wlf, factor, published_deg):
    assert phase_loss_deg(wlf, factor) == pytest.approx(published_deg, abs=LOSS_TOLERANCE_DEG)


@pytest.mark.parametrize("wlf, published_pct", [(8, 12.4), (24, 7.4)])
def test_phase_loss_share_of_fig_4(wlf, published_pct):
    share = 100 * phase_loss_deg(wlf, 2.0) / peak_phase_deg(wlf)
    assert share == pytest.approx(published_pct, abs=SHARE_TOLERANCE)


def test_phase_loss_rejects_a_wrong_factor():
    # Loss at 4x is far above the published loss at 2x
    assert abs(phase_loss_deg(8, 4.0) - 6.35) > 10 * LOSS_TOLERANCE_DEG
    assert phase_loss_deg(8, 1.0) == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Table 6, spread of +-15 %
# ----------------------------------------------------------------------------

# Each row: change of CZ and CP together, of RZ, of I0 and KVCO each (%), then
# the published change of bandwidth and of phase margin (%) at W = 11 and 21.
TABLE_6 = [
    # dC    dR    dK    bw 11   pm 11   bw 21   pm 21
    (  15,    0,    0,   -2.0,   -0.2,   -1.2,   -0.3),
    ( -15,    0,    0,    2.4,   -0.4,    1.4,   -0.5),
    (   0,   15,    0,   10.4,   -1.2,   12.3,   -1.1),
    (   0,  -15,    0,  -10.8,   -1.8,  -12.6,   -1.5),
    (  15,   15,    0,    8.0,   -2.8,   10.7,   -2.4),
    (  15,  -15,    0,  -12.7,   -0.5,  -13.7,   -0.5),
    ( -15,   15,    0,   13.1,   -0.2,   13.9,   -0.2),
    ( -15,  -15,    0,   -8.4,   -3.9,  -11.1,   -3.2),
    (  15,   15,   15,   35.6,   -7.6,   41.7,   -6.6),
    (  15,  -15,  -15,  -33.6,   -4.3,  -35.6,   -3.5),
    ( -15,   15,   15,   43.3,   -2.5,   46.8,   -2.1),
    ( -15,  -15,  -15,  -29.5,  -10.1,  -33.0,   -8.7),
]

# A bandwidth change is held to half the last printed digit plus 0.01 for the
# paper's own numerics. Every phase change in the table is what margins read
# to 0.1 deg give, so a phase change is held to 0.1 deg over the nominal
# margin plus half the last printed digit.
BANDWIDTH_TOLERANCE_PCT = 0.06
PHASE_READING_DEG       = 0.1
LAST_DIGIT_PCT          = 0.05


def table_6_cases():
    for row, (dc, dr, dk, bw11, pm11, bw21, pm21) in enumerate(TABLE_6, start=1):
        yield pytest.param(11, dc, dr, dk, bw11, pm11, id=f"W11-row{row}")
        yield pytest.param(21, dc, dr, dk, bw21, pm21, id=f"W21-row{row}")


@pytest.mark.parametrize("wlf, dc, dr, dk, published_bw_pct, published_pm_pct", list(table_6_cases()))
def test_spread_of_table_6(wlf, dc, dr, dk, published_bw_pct, published_pm_pct):
    values = sized(wlf)
    nominal_hz, nominal_deg = loop_of(values)

    c = 1 + dc / 100
    r = 1 + dr / 100
    k = 1 + dk / 100
    crossover_hz, margin_deg = crossover_and_margin(
        values["rz"] * r, values["cz"] * c, values["cp"] * c, I0 * k, KVCO_HZ_V * k, N)

    bandwidth_pct = 100 * (crossover_hz / nominal_hz - 1)
    margin_pct = 100 * (margin_deg / nominal_deg - 1)
    phase_tolerance_pct = LAST_DIGIT_PCT + 100 * PHASE_READING_DEG / nominal_deg
    assert bandwidth_pct == pytest.approx(published_bw_pct, abs=BANDWIDTH_TOLERANCE_PCT)
    assert margin_pct == pytest.approx(published_pm_pct, abs=phase_tolerance_pct)


# ----------------------------------------------------------------------------
# Design point, W = 16
# ----------------------------------------------------------------------------

def test_design_point_known_answer():
    values = sized()
    rz = 2 * math.pi * CROSSOVER_HZ * N / (I0 * KVCO_HZ_V) * 16 / 15
    assert values["rz"] == pytest.approx(rz, rel=EXACT)
    assert values["cz"] == pytest.approx(4 / (2 * math.pi * CROSSOVER_HZ * rz), rel=EXACT)
    assert values["cp"] == pytest.approx(values["cz"] / 15, rel=EXACT)
    assert values["zero_hz"] == pytest.approx(2.375e6, rel=EXACT)
    assert values["pole_hz"] == pytest.approx(38e6, rel=EXACT)
    assert values["peak_phase_deg"] == pytest.approx(math.degrees(math.asin(15 / 17)), rel=EXACT)


# Nominal values of "moiety-clock architecture", section 4, each held to half its last digit
@pytest.mark.parametrize("key, nominal, tolerance", [
    ("cz",             6.8e-12,  0.05e-12),
    ("cp",             0.45e-12, 0.005e-12),
    ("rz",             9.9e3,    0.05e3),
    ("zero_hz",        2.4e6,    0.05e6),
    ("pole_hz",        38e6,     0.5e6),
    ("peak_phase_deg", 61.9,     0.05),
])
def test_design_point_against_architecture(key, nominal, tolerance):
    assert sized()[key] == pytest.approx(nominal, abs=tolerance)


def test_design_point_loop():
    crossover_hz, margin_deg = loop_of(sized())
    assert crossover_hz == pytest.approx(CROSSOVER_HZ, rel=EXACT)
    assert margin_deg == pytest.approx(61.9275, abs=1e-4)


def test_filter_netlist_values_keep_the_crossover():
    # Rounded values of the filter netlist move the loop by under 1 % and 0.2 deg
    crossover_hz, margin_deg = crossover_and_margin(9.9e3, 6.8e-12, 0.45e-12, I0, KVCO_HZ_V, N)
    assert crossover_hz == pytest.approx(CROSSOVER_HZ, rel=0.01)
    assert margin_deg == pytest.approx(61.9, abs=0.2)


# ----------------------------------------------------------------------------
# Delay, known answers and errors
# ----------------------------------------------------------------------------

def test_delay_lowers_the_margin():
    # Half a 250 MHz reference period at 10.5 MHz costs 7.56 deg
    values = sized(crossover_hz=10.5e6)
    args = (values["rz"], values["cz"], values["cp"], I0, KVCO_HZ_V, N)
    _, plain_deg = crossover_and_margin(*args)
    crossover_hz, delayed_deg = crossover_and_margin(*args, delay_s=2e-9)
    assert crossover_hz == pytest.approx(10.5e6, rel=EXACT)
    assert plain_deg - delayed_deg == pytest.approx(7.56, abs=1e-9)


def test_open_loop_known_answer():
    values = sized()
    args = (values["rz"], values["cz"], values["cp"])
    gain = open_loop(CROSSOVER_HZ, *args, I0, KVCO_HZ_V, N)
    assert abs(gain) == pytest.approx(1.0, rel=EXACT)
    assert math.degrees(np.angle(gain)) == pytest.approx(-180 + 61.9275, abs=1e-4)

    # Delay turns the phase and leaves the magnitude
    delayed = open_loop(CROSSOVER_HZ, *args, I0, KVCO_HZ_V, N, delay_s=1e-9)
    assert abs(delayed) == pytest.approx(1.0, rel=EXACT)
    assert delayed / gain == pytest.approx(np.exp(-2j * math.pi * CROSSOVER_HZ * 1e-9), rel=EXACT)

    # Array in, array out, gain falling with frequency
    sweep = open_loop(np.array([1e6, 1e7, 1e8]), *args, I0, KVCO_HZ_V, N)
    assert sweep.shape == (3,)
    assert np.all(np.diff(np.abs(sweep)) < 0)


def test_filter_known_answer():
    # 10 kohm, 10 pF, 1 pF: zero 1.5915 MHz, pole 11 times it
    rz, cz, cp = 10e3, 10e-12, 1e-12
    zero_hz = 1 / (2 * math.pi * rz * cz)
    assert peak_frequency_hz(rz, cz, cp) == pytest.approx(zero_hz * math.sqrt(11), rel=EXACT)
    assert zero_hz == pytest.approx(1.59155e6, rel=1e-5)

    # Direct circuit impedance of CP parallel to RZ plus CZ
    s = 2j * math.pi * 3e6
    direct = 1 / (1 / (rz + 1 / (s * cz)) + s * cp)
    assert impedance(3e6, rz, cz, cp) == pytest.approx(direct, rel=EXACT)
    assert float(filter_phase_deg(zero_hz * math.sqrt(11), zero_hz, 11 * zero_hz)) == pytest.approx(
        peak_phase_deg(11), rel=EXACT)


def test_doubled_current_moves_out_of_tolerance():
    values = sized()
    gain = open_loop(CROSSOVER_HZ, values["rz"], values["cz"], values["cp"], 2 * I0, KVCO_HZ_V, N)
    assert abs(abs(gain) - 1) > 0.01
    crossover_hz, _ = loop_of(values, i0=2 * I0)
    assert abs(crossover_hz / CROSSOVER_HZ - 1) > 0.01
    assert sized(i0=2 * I0)["rz"] == pytest.approx(values["rz"] / 2, rel=EXACT)


def test_swapped_capacitors_move_out_of_tolerance():
    values = sized()
    swapped = dict(values, cz=values["cp"], cp=values["cz"])
    crossover_hz, margin_deg = loop_of(swapped)
    assert abs(crossover_hz / CROSSOVER_HZ - 1) > 0.01
    assert abs(margin_deg - values["peak_phase_deg"]) > 0.05


def test_swapped_resistor_and_capacitor_scale_moves_out_of_tolerance():
    # RZ and CZ scaled the wrong way round keep the zero but not the gain
    values = sized()
    crossover_hz, _ = crossover_and_margin(values["rz"] * 1.15, values["cz"] / 1.15, values["cp"] / 1.15,
                                           I0, KVCO_HZ_V, N)
    assert abs(crossover_hz / CROSSOVER_HZ - 1) > 0.01


def test_no_crossing_raises():
    values = sized()
    with pytest.raises(SizingError):
        crossover_and_margin(values["rz"], values["cz"], values["cp"], 1e-40, KVCO_HZ_V, N)


GOOD = {"crossover_hz": CROSSOVER_HZ, "wlf": WLF, "i0": I0, "kvco_hz_per_v": KVCO_HZ_V, "n": N}
BAD = [0, -1.0, float("nan"), float("inf"), None, "1e-4", True]


@pytest.mark.parametrize("name", list(GOOD))
@pytest.mark.parametrize("bad", BAD, ids=repr)
def test_size_filter_rejects_bad_input(name, bad):
    with pytest.raises(SizingError):
        size_filter(**dict(GOOD, **{name: bad}))


@pytest.mark.parametrize("wlf", [1, 0.5])
def test_size_filter_rejects_ratio_at_or_below_one(wlf):
    with pytest.raises(SizingError):
        sized(wlf)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("bad", BAD, ids=repr)
def test_loop_rejects_bad_input(position, bad):
    values = sized()
    args = [values["rz"], values["cz"], values["cp"], I0, KVCO_HZ_V, N]
    args[position] = bad
    with pytest.raises(SizingError):
        crossover_and_margin(*args)
    with pytest.raises(SizingError):
        open_loop(CROSSOVER_HZ, *args)


@pytest.mark.parametrize("delay", [-1e-9, float("nan"), None, "2n"], ids=repr)
def test_loop_rejects_bad_delay(delay):
    values = sized()
    args = (values["rz"], values["cz"], values["cp"], I0, KVCO_HZ_V, N)
    with pytest.raises(SizingError):
        crossover_and_margin(*args, delay_s=delay)
    with pytest.raises(SizingError):
        open_loop(CROSSOVER_HZ, *args, delay_s=delay)


@pytest.mark.parametrize("frequency", [0.0, -1e6, float("nan"), [1e6, 0.0], [], "1e6", None], ids=repr)
def test_open_loop_rejects_bad_frequency(frequency):
    values = sized()
    with pytest.raises(SizingError):
        open_loop(frequency, values["rz"], values["cz"], values["cp"], I0, KVCO_HZ_V, N)


@pytest.mark.parametrize("wlf, factor", [(1, 2.0), (8, 0), (8, -2.0), (8, float("nan")), (None, 2.0), (8, "2")])
def test_phase_loss_rejects_bad_input(wlf, factor):
    with pytest.raises(SizingError):
        phase_loss_deg(wlf, factor)
