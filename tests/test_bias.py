# ============================================================================
# test_bias.py    Start-up time arithmetic of the bias bench
# ============================================================================

import numpy as np
import pytest

from benches.bias import StartError, settle_time

TIME = np.linspace(0, 4e-6, 4001)


def ramp(start, rise, final):
    """Zero until start, then a linear rise over rise seconds to final."""
    return final * np.clip((TIME - start) / rise, 0, 1)


def test_known_answer():
    # 10 uA reached at 1.5 us after a 1 us rise: within 10% from 1.4 us
    latest, finals = settle_time(TIME, {"a": ramp(0.5e-6, 1e-6, 10e-6)})
    assert latest == pytest.approx(1.4e-6, abs=2e-9)
    assert finals["a"] == pytest.approx(10e-6)


def test_latest_current_wins_in_either_order():
    early, late = ramp(0.2e-6, 0.5e-6, 8e-6), ramp(1.0e-6, 1e-6, 12e-6)
    assert settle_time(TIME, {"a": early, "b": late})[0] == pytest.approx(1.9e-6, abs=2e-9)
    assert settle_time(TIME, {"a": late, "b": early})[0] == pytest.approx(1.9e-6, abs=2e-9)


def test_overshoot_counts_until_it_returns():
    current = ramp(0.2e-6, 0.2e-6, 10e-6)
    current[(TIME > 1.0e-6) & (TIME < 2.0e-6)] = 12e-6
    assert settle_time(TIME, {"a": current})[0] == pytest.approx(2.0e-6, abs=2e-9)


def test_never_started_or_bad_input_raises():
    with pytest.raises(StartError):
        settle_time(TIME, {"a": np.full_like(TIME, 1e-9)})
    with pytest.raises(StartError):
        settle_time(TIME, {"a": ramp(0, 8e-6, 10e-6)})
    with pytest.raises(StartError):
        settle_time(TIME, {"a": ramp(0.5e-6, 1e-6, 10e-6)[:-5]})
    with pytest.raises(StartError):
        settle_time(TIME, {})
    bad = ramp(0.5e-6, 1e-6, 10e-6)
    bad[100] = np.nan
    with pytest.raises(StartError):
        settle_time(TIME, {"a": bad})
