import math

import numpy as np
import pytest

from ulutaps.loop import held_high, loop_gain, pull_in, settled_error, spacing_errors, stop_time
from ulutaps.plots import lock_series
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS


def edges(count, offset=0.0, period=PERIOD):
    return np.arange(count) * period + offset


# SETTLED ERROR

def test_settled_error_sign_and_size():
    reference = edges(40)
    mean, spread = settled_error(reference, reference + 3 * PS, PERIOD)
    assert mean == pytest.approx(3 * PS)
    assert spread == pytest.approx(0, abs=1e-18)
    mean, _ = settled_error(reference, reference - 2 * PS, PERIOD)
    assert mean == pytest.approx(-2 * PS)


def test_settled_error_judges_only_the_last_cycles():
    reference = edges(40)
    error = np.where(np.arange(40) < 20, 30 * PS, 1 * PS)  # pull-in, then settled
    mean, spread = settled_error(reference, reference + error, PERIOD, cycles=20)
    assert mean == pytest.approx(1 * PS)
    assert spread == pytest.approx(0, abs=1e-18)


def test_settled_error_spread_of_a_drifting_error():
    reference = edges(40)
    error = np.linspace(0, 4 * PS, 40)
    _, spread = settled_error(reference, reference + error, PERIOD, cycles=20)
    assert spread == pytest.approx(4 * PS * 19 / 39, rel=1e-6)


def test_settled_error_needs_enough_cycles():
    with pytest.raises(MeasurementError, match="fewer than"):
        settled_error(edges(10), edges(10), PERIOD, cycles=20)


def test_settled_error_needs_feedback_edges():
    with pytest.raises(MeasurementError):
        settled_error(edges(30), np.array([]), PERIOD)


# LOCK FLAG

def test_held_high_after_a_rise():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time > 4e-9, 0.7, 0.0)
    held, rose = held_high(time, values, 0.35, 1e-9)
    assert held
    assert rose == pytest.approx(4.1e-9)


def test_a_flag_that_drops_before_the_end_is_not_held():
    time = np.linspace(0, 10e-9, 101)
    values = np.where((time > 4e-9) & (time < 9e-9), 0.7, 0.0)
    held, rose = held_high(time, values, 0.35, 1e-9)
    assert not held
    assert math.isnan(rose)


def test_a_flag_that_drops_and_rises_again_counts_from_its_last_rise():
    time = np.linspace(0, 10e-9, 101)
    values = np.where((time > 2e-9) & (time < 3e-9) | (time > 6e-9), 0.7, 0.0)
    held, rose = held_high(time, values, 0.35, 1e-9)
    assert held
    assert rose == pytest.approx(6.1e-9)


def test_a_flag_high_from_the_start_has_not_risen():
    time = np.linspace(0, 10e-9, 101)
    held, _ = held_high(time, np.full(101, 0.7), 0.35, 1e-9)
    assert not held


def test_a_flag_that_rose_before_the_start_is_not_held():
    time = np.linspace(0, 10e-9, 101)
    held, rose = held_high(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35, 1e-9)
    assert not held
    assert rose == pytest.approx(0.6e-9)


# SPACING

def test_spacing_of_an_even_line_is_zero():
    phases = [edges(40, k * PERIOD / 8) for k in range(8)]
    assert spacing_errors(phases, PERIOD) == pytest.approx([0.0] * 8, abs=1e-18)


@pytest.mark.parametrize("late_phase", [2, 5])
def test_one_late_phase_shows_on_both_of_its_spacings(late_phase):
    phases = [edges(40, k * PERIOD / 8 + (3 * PS if k == late_phase else 0)) for k in range(8)]
    errors = spacing_errors(phases, PERIOD)
    assert errors[late_phase - 1] == pytest.approx(3 * PS)
    assert errors[late_phase] == pytest.approx(-3 * PS)
    others = [value for index, value in enumerate(errors) if index not in (late_phase - 1, late_phase)]
    assert others == pytest.approx([0.0] * 6, abs=1e-18)


# LOCK TRANSIENT SERIES

def wave_for(error_ps, vdd=0.7, period=PERIOD, cycles=30, step=1 * PS):
    """A loop waveform with tap 8 trailing tap 0 by error_ps beyond a period, lock high for the second half."""
    time = np.arange(0, cycles * period, step)
    def square(offset):
        return np.where(((time - offset) % period) < period / 2, vdd, 0.0)
    wave = {"time": time, "xdut.clock_ls": square(10 * PS), "phase0": square(10 * PS + error_ps * PS),
            "lock_seen": np.where(time > cycles * period / 2, vdd, 0.0)}
    for k in range(4):
        wave[f"code{k}"] = np.full(len(time), vdd if 11 >> k & 1 else 0.0)
    return wave


@pytest.mark.parametrize("error_ps", [4.0, -6.0])
def test_lock_series_error_and_code(error_ps):
    series = lock_series(wave_for(error_ps), PERIOD, 0.7)
    assert np.median(series["error"]) == pytest.approx(error_ps * PS, abs=1.1 * PS)
    assert set(np.unique(series["code"])) == {11}
    assert series["lock"][-1] and not series["lock"][0]


def test_stop_time_grows_with_the_period_and_the_lock_count():
    assert stop_time(400 * PS) > stop_time(250 * PS)
    assert stop_time(250 * PS, lock_cycles=16) - stop_time(250 * PS, lock_cycles=8) == pytest.approx(8 * 8 * 250 * PS)


# LOOP GAIN

def decay(gain, first, count=30):
    return first * (1 - gain) ** np.arange(count)


def test_loop_gain_of_a_known_decay():
    assert loop_gain(decay(0.2, 40 * PS), 1 * PS) == pytest.approx(0.2, rel=1e-6)
    assert loop_gain(decay(0.4, 40 * PS), 1 * PS) == pytest.approx(0.4, rel=1e-6)


def test_loop_gain_takes_either_sign():
    assert loop_gain(decay(0.1, -30 * PS), 1 * PS) == pytest.approx(0.1, rel=1e-6)


def test_loop_gain_stops_at_overshoot_and_floor():
    errors = np.concatenate([decay(0.25, 50 * PS, 8), [-3 * PS, 2 * PS, 0.1 * PS]])
    assert loop_gain(errors, 1 * PS) == pytest.approx(0.25, rel=1e-6)
    errors = np.concatenate([decay(0.25, 50 * PS, 8), np.full(20, 0.5 * PS)])
    assert loop_gain(errors, 1 * PS) == pytest.approx(0.25, rel=1e-6)


def test_loop_gain_fails_without_a_decay():
    with pytest.raises(MeasurementError):
        loop_gain(decay(0.2, 40 * PS, 3), 1 * PS)
    with pytest.raises(MeasurementError):
        loop_gain(np.full(20, 0.2 * PS), 1 * PS)
    with pytest.raises(MeasurementError):
        loop_gain([40 * PS, math.nan, 20 * PS, 10 * PS, 5 * PS], 1 * PS)


def test_pull_in_counts_only_edges_after_the_pump_starts():
    reference = edges(20)
    feedback = reference + np.where(np.arange(20) < 10, 0.0, 8 * PS)
    errors = pull_in(reference, feedback, PERIOD, reference[9] + 1 * PS, 2 * PS)
    assert len(errors) == 10
    assert errors == pytest.approx(np.full(10, 6 * PS))
