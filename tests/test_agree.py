import numpy as np
import pytest

from ulutaps.agree import responses, step_error_pct
from ulutaps.waveform import MeasurementError

PS = 1e-12


# COMPARISON

def test_responses_drop_the_step_cycle_and_the_baseline():
    assert responses([-25 * PS, 6 * PS, 4 * PS], 1 * PS) == pytest.approx([5 * PS, 3 * PS])


def test_step_error_of_matching_and_halved_responses():
    model = 8 * PS * 0.8 ** np.arange(20)
    assert step_error_pct(model, model) == pytest.approx(0.0)
    assert step_error_pct(model / 2, model) == pytest.approx(50.0)
    assert step_error_pct(2 * model, model) == pytest.approx(100.0)


def test_step_error_of_a_flipped_sign():
    model = 8 * PS * 0.8 ** np.arange(20)
    assert step_error_pct(-model, model) == pytest.approx(200.0)


def test_step_error_fails_on_garbled_input():
    with pytest.raises(MeasurementError):
        step_error_pct([1 * PS], [1 * PS, 2 * PS])
    with pytest.raises(MeasurementError):
        step_error_pct([1 * PS, np.nan], [1 * PS, 2 * PS])
    with pytest.raises(MeasurementError):
        step_error_pct([1 * PS, 2 * PS], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        responses([1 * PS, 2 * PS], 0.0)
