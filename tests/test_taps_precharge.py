# ============================================================================
# test_taps_precharge.py    Known answers for the taps and precharge benches
# ============================================================================

import numpy as np
import pytest

from benches import measure, ngspice, precharge, taps


def test_margin_takes_the_nearer_edge_in_both_orders():
    assert taps.window_margin_mv(0.17, 0.52, 0.70) == pytest.approx(20.0)
    assert taps.window_margin_mv(0.18, 0.54, 0.70) == pytest.approx(10.0)
    assert taps.window_margin_mv(0.14, 0.50, 0.70) == pytest.approx(-10.0)


def test_margin_rejects_swapped_taps():
    with pytest.raises(ValueError):
        taps.window_margin_mv(0.52, 0.17, 0.70)


def test_select_bits_msb_first():
    assert precharge.select_bits(29) == [1, 1, 1, 0, 1]
    assert precharge.select_bits(2) == [0, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        precharge.select_bits(32)


def test_corner_changes_are_checked():
    assert ngspice.corner_changes(["vdd=0.665", "temp=-40"]) == {"vdd": 0.665, "temp": -40.0}
    with pytest.raises(ValueError):
        ngspice.corner_changes(["process=ss"])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    signal = 0.5 * (1 - np.exp(-time / 100e-9))
    # 0.5 exp(-t/tau) = 10 mV at t = tau ln 50
    assert precharge.settle_time(time, signal, 0.5) == pytest.approx(100e-9 * np.log(50), rel=1e-3)
    falling = 0.5 + 0.2 * np.exp(-time / 50e-9)
    assert precharge.settle_time(time, falling, 0.5) == pytest.approx(50e-9 * np.log(20), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.full_like(time, 0.3)
    signal[500] = 0.35
    assert precharge.settle_time(time, signal, 0.3) == pytest.approx(501e-9, abs=1e-9)


def test_unsettled_or_garbled_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        precharge.settle_time(time, np.full_like(time, 0.4), 0.3)
    with pytest.raises(measure.MeasurementError):
        precharge.settle_time(time, np.full(5, 0.3), 0.3)
    with pytest.raises(measure.MeasurementError):
        precharge.settle_time(time, np.full_like(time, np.nan), 0.3)


def test_cases_are_every_tap_from_either_rail_or_those_chosen():
    assert precharge.cases() == [(2, "0"), (2, "vdd"), (29, "0"), (29, "vdd")]
    assert precharge.cases(["29:0", "2:vdd"]) == [(29, "0"), (2, "vdd")]
    for garbled in ("16:0", "29:1", "29", "x:0"):
        with pytest.raises(ValueError):
            precharge.cases([garbled])


def test_comparator_sits_on_the_vctrl_and_tap_of_its_case():
    plain = precharge.deck_body()
    assert "pll_comp" not in plain
    lines = [line for line in precharge.deck_body(chosen=["29:0"], comparator=True).splitlines()
             if line.startswith("Xcomp")]
    assert lines == ["Xcomp29_0 vdd vss clk29_0 vctrl29_0 tap29_0 above29_0 pll_comp"]
