import math

import numpy as np
import pytest

from ulutaps.in_lock import (CYCLES, REFERENCE_AT, analyse, control_levels, correction, enable_time, line_counts, pull_in_gain,
                              stop_time)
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


# GAIN OF THE PULL-IN

VDD = 0.7


def clock(time, rises, high=PERIOD / 2, edge=2 * PS):
    """A clock rising at each of rises, through VDD/2 exactly there."""
    values = np.zeros_like(time)
    for rise in rises:
        values = np.maximum(values, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + high - time) / edge + 0.5, 0, 1))
    return values * VDD


def pull_in_wave(errors):
    """The held run's probes with tap 8 behind each reference edge by errors after the pump starts."""
    time = np.arange(0, stop_time(PERIOD) + PERIOD, 0.5 * PS)
    reference = REFERENCE_AT + np.arange(int(time[-1] / PERIOD) + 1) * PERIOD
    enable = enable_time(PERIOD)
    late = np.zeros(len(reference))
    after = np.flatnonzero(reference > enable)
    late[after[:len(errors)]] = errors
    late[after[len(errors):]] = errors[-1]
    return {"time": time, "xdut.clock_ls": clock(time, reference), "phase0": clock(time, reference + late),
            "phase1": clock(time, reference + PERIOD / 8), "vctrl": 0.3 - 1e-3 * (time > enable),
            "xdut.vreg": np.full(len(time), 0.55), "vdd#branch": np.full(len(time), -1e-3)}


@pytest.mark.parametrize("g", [0.12, 0.2, 0.4])
def test_gain_of_a_geometric_pull_in(g):
    errors = 20 * PS * (1 - g) ** np.arange(CYCLES) + 0.3 * PS
    figures = analyse(pull_in_wave(errors), PERIOD, VDD, gain=True)
    assert figures["gain_per_cycle"] == pytest.approx(g, abs=0.01)


def test_gain_is_left_out_unless_asked():
    errors = 20 * PS * 0.8 ** np.arange(CYCLES)
    assert "gain_per_cycle" not in analyse(pull_in_wave(errors), PERIOD, VDD)


def test_gain_fails_from_a_start_in_lock():
    with pytest.raises(MeasurementError):
        analyse(pull_in_wave(np.full(CYCLES, 0.2 * PS)), PERIOD, VDD, gain=True)


def test_gain_of_a_pull_in_from_early_about_an_offset():
    errors = -18 * PS * 0.75 ** np.arange(CYCLES) + 2 * PS
    assert pull_in_gain(errors) == pytest.approx(0.25, abs=0.005)


def test_gain_fails_on_garbled_errors():
    with pytest.raises(MeasurementError):
        pull_in_gain([20 * PS, np.nan, 10 * PS, 5 * PS, 2 * PS])
