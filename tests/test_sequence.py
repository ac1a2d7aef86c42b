# ============================================================================
# test_sequence.py    Known-answer tests of the enable-step figures
# ============================================================================

import math

import pytest

from benches.measure import MeasurementError
from benches.sequence import dump, expected_correction


def test_correction_of_a_late_feedback_edge():
    # 100 uA for 200 ps on 7.25 pF
    assert expected_correction(100e-6, 200e-12, 7.25e-12) == pytest.approx(2.7586e-3, rel=1e-4)


def test_correction_follows_the_sign_of_the_error():
    assert expected_correction(100e-6, -200e-12, 7.25e-12) == pytest.approx(-2.7586e-3, rel=1e-4)


@pytest.mark.parametrize("current, capacitance", [(0.0, 7.25e-12), (100e-6, 0.0), (-1e-6, 7.25e-12)])
def test_correction_needs_positive_current_and_capacitance(current, capacitance):
    with pytest.raises(MeasurementError):
        expected_correction(current, 200e-12, capacitance)


@pytest.mark.parametrize("correction", [2e-3, -2e-3])
def test_no_step_is_no_dump(correction):
    assert dump(0.0, correction) == 0.0


@pytest.mark.parametrize("correction", [2e-3, -2e-3])
def test_part_of_the_correction_is_no_dump(correction):
    assert dump(correction / 2, correction) == 0.0
    assert dump(correction, correction) == 0.0


def test_step_past_the_correction_is_the_excess():
    assert dump(5e-3, 2e-3) == pytest.approx(3e-3)
    assert dump(-5e-3, -2e-3) == pytest.approx(3e-3)


def test_step_against_the_correction_counts_in_full():
    assert dump(-4e-3, 2e-3) == pytest.approx(4e-3)
    assert dump(4e-3, -2e-3) == pytest.approx(4e-3)


@pytest.mark.parametrize("step, correction", [(math.nan, 2e-3), (1e-3, math.inf)])
def test_garbled_values_raise(step, correction):
    with pytest.raises(MeasurementError):
        dump(step, correction)
