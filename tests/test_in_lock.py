import math

import numpy as np
import pytest

from ulutaps.in_lock import asymptote, control_levels, correction, edge_counts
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


# EDGE COUNTS

def test_edge_counts_of_a_line_one_period_long():
    reference = np.arange(12) * PERIOD
    counts = edge_counts(reference, reference + PERIOD + 3 * PS, PERIOD)
    assert counts == pytest.approx(np.full(12, 1 + 3 / 250))


def test_edge_counts_tell_two_periods_from_one():
    reference = np.arange(12) * PERIOD
    counts = edge_counts(reference, reference + 2 * PERIOD, PERIOD)
    assert np.round(counts) == pytest.approx(np.full(12, 2))
    counts = edge_counts(reference, reference + 0.5 * PERIOD, PERIOD)
    assert np.round(counts, 2) == pytest.approx(np.full(12, 0.5))


def test_edge_counts_skip_feedback_edges_before_the_first_launch():
    reference = np.arange(5) * PERIOD + 1e-9
    feedback = np.concatenate([[0.2e-9], reference + PERIOD])
    assert edge_counts(reference, feedback, PERIOD) == pytest.approx(np.ones(5))


def test_edge_counts_fail_without_edges():
    with pytest.raises(MeasurementError):
        edge_counts([], [1e-9], PERIOD)
    with pytest.raises(MeasurementError):
        edge_counts([1e-9], [0.5e-9], PERIOD)


# CORRECTION

def test_correction_of_a_shrinking_error():
    right, first, last = correction([10 * PS, 7 * PS, 5 * PS, 3 * PS, 2 * PS, 1 * PS])
    assert right and first == pytest.approx(10 * PS) and last == pytest.approx(2 * PS)


def test_correction_of_a_growing_error_is_wrong_either_sign():
    assert not correction([2 * PS, 3 * PS, 5 * PS, 7 * PS, 9 * PS])[0]
    assert not correction([-2 * PS, -3 * PS, -5 * PS, -7 * PS, -9 * PS])[0]


def test_correction_through_zero_to_the_other_side_is_wrong():
    assert not correction([10 * PS, 5 * PS, -6 * PS, -8 * PS, -9 * PS])[0]


def test_correction_fails_on_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        correction([1 * PS, 2 * PS])
    with pytest.raises(MeasurementError):
        correction([1 * PS, math.nan, 2 * PS, 3 * PS])


# ASYMPTOTE

def test_asymptote_of_a_geometric_decay():
    steps = np.arange(10)
    settled, ratio = asymptote(1.5 * PS + 12 * PS * 0.6 ** steps)
    assert settled == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert ratio == pytest.approx(0.6, abs=0.011)
    settled, _ = asymptote(-3 * PS - 12 * PS * 0.8 ** steps)
    assert settled == pytest.approx(-3 * PS, abs=0.1 * PS)


def test_asymptote_fails_on_short_input():
    with pytest.raises(MeasurementError):
        asymptote([1 * PS, 2 * PS, 3 * PS])
