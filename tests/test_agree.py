import re

import numpy as np
import pytest

from ulutaps.agree import reference_pwl, responses, step_error_pct
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS


def rises(source):
    values = [float(number) if "{" not in number else None for number in re.findall(r"[\d.e+-]+|\{vdd\}", source.split("pwl(")[1])]
    times, levels = values[0::2], values[1::2]
    return [times[k] for k in range(1, len(times)) if levels[k] is None and levels[k - 1] == 0]


# STIMULUS

def test_reference_moves_only_the_edges_from_the_step_on():
    source = reference_pwl(PERIOD, 0.3e-9, 0.3e-9 + 6 * PERIOD, 0.3e-9 + 3 * PERIOD, 25 * PS)
    edges = np.array(rises(source))
    expected = 0.3e-9 + np.arange(6) * PERIOD + 15 * PS + np.where(np.arange(6) >= 3, 25 * PS, 0.0)
    assert edges == pytest.approx(expected, abs=1e-15)


def test_reference_fails_on_a_bad_period_or_stop():
    with pytest.raises(MeasurementError):
        reference_pwl(0.0, 0.0, 1e-9, 0.5e-9, PS)
    with pytest.raises(MeasurementError):
        reference_pwl(PERIOD, 1e-9, 0.5e-9, 0.5e-9, PS)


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
