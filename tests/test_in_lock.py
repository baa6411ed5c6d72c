import math

import numpy as np
import pytest

from ulutaps.in_lock import control_levels, correction, line_counts
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS


# CONTROL LEVELS

def test_control_levels_hold_the_code_and_release_the_preset():
    levels = control_levels(11)
    assert [levels[f"code[{k}]"] for k in range(4)] == [1, 1, 0, 1]
    assert levels["preset"] == 0


def test_control_levels_decode_the_interpolator_as_the_logic_does():
    zero = control_levels(0, icode=0)
    assert [zero[f"select_even[{k}]"] for k in range(4)] == [1, 0, 0, 0]
    assert [zero[f"select_odd[{k}]"] for k in range(4)] == [1, 0, 0, 0]
    assert sum(zero[f"weight[{k}]"] for k in range(8)) == 0
    odd_sector = control_levels(0, icode=8 + 3)  # sector 1: the even side moves on, 8 - 3 units on odd
    assert [odd_sector[f"select_even[{k}]"] for k in range(4)] == [0, 1, 0, 0]
    assert sum(odd_sector[f"weight[{k}]"] for k in range(8)) == 5


# LINE COUNTS

def test_line_counts_of_a_line_one_period_long():
    reference = np.arange(12) * PERIOD
    counts = line_counts(reference, reference + PERIOD / 8 + 0.5 * PS, PERIOD)
    assert counts == pytest.approx(np.full(12, 1 + 4 / 250))


def test_line_counts_tell_two_periods_and_a_half_from_one():
    reference = np.arange(12) * PERIOD
    assert np.round(line_counts(reference, reference + PERIOD / 4, PERIOD)) == pytest.approx(np.full(12, 2))
    assert line_counts(reference, reference + PERIOD / 16, PERIOD) == pytest.approx(np.full(12, 0.5))


def test_line_counts_take_the_next_tap_1_edge():
    reference = np.arange(5) * PERIOD + 1e-9
    tap1 = np.concatenate([[0.2e-9], reference + PERIOD / 8])
    assert line_counts(reference, tap1, PERIOD) == pytest.approx(np.ones(5))


def test_line_counts_fail_without_edges():
    with pytest.raises(MeasurementError):
        line_counts([], [1e-9], PERIOD)
    with pytest.raises(MeasurementError):
        line_counts([1e-9], [0.5e-9], PERIOD)


# CORRECTION

def moves_towards(errors, gain=0.01):
    """vctrl moves from each edge to the last, for a loop that raises vctrl while tap 8 is late."""
    steps = gain * np.asarray(errors, float) / PS
    return np.array([steps[k:].sum() for k in range(len(steps))])


def test_correction_of_a_shrinking_error():
    errors = np.array([10, 7, 5, 3, 2, 1.5, 1]) * PS
    right, peak, peak_error, last = correction(errors, moves_towards(errors))
    assert right and peak == 0
    assert peak_error == pytest.approx(10 * PS) and last == pytest.approx(1.5 * PS)


def test_correction_from_a_kick_after_the_start():
    errors = np.array([0.5, 4, 9, 7, 5, 3.5, 2.5, 2, 1.5]) * PS
    right, peak, _, _ = correction(errors, moves_towards(errors))
    assert right and peak == 2


def test_correction_the_wrong_way_is_wrong_either_sign():
    for sign in (1, -1):
        errors = sign * np.array([10, 7, 5, 3, 2, 1.5, 1]) * PS
        assert not correction(errors, -moves_towards(errors))[0]


def test_correction_of_a_growing_error_is_wrong():
    errors = np.array([2, 3, 5, 7, 9, 11, 13]) * PS
    assert not correction(errors, moves_towards(errors))[0]


def test_correction_fails_on_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        correction([1 * PS, 2 * PS], [0, 0])
    with pytest.raises(MeasurementError):
        correction([1 * PS, math.nan, 2 * PS, 3 * PS], [0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        correction([1 * PS, 2 * PS, 2 * PS, 3 * PS], [0, 0])
