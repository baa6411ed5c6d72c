import numpy as np
import pytest

from ulutaps import pump_offset
from ulutaps.pump_offset import (SKEWS_PS, WARM_UP_CYCLES, cycle_charges, feedback_source, largest, measure_wave,
                                 runs_at_once, worst_seed, zero_skew)
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7
UP = 20e-6  # pump current
WIDTH = 44 * PS  # reset overlap of both pulses


def pump_wave(offset_ps, skews_ps=SKEWS_PS, up=UP, down=UP, step=0.1 * PS):
    """An ideal detector and pump: pd_ref rises once a cycle, and each cycle the pump gives up for the
    overlap plus any lateness of feedback beyond offset_ps, and down for the overlap plus any earliness."""
    skews = [0.0] * WARM_UP_CYCLES + list(skews_ps)
    time = np.arange(0, (len(skews) + 0.5) * PERIOD, step)
    reference = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, skew in enumerate(skews):
        edge = 0.3 * PERIOD + k * PERIOD
        reference[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        late = (skew - offset_ps) * PS
        up_end = edge + WIDTH + max(late, 0.0)
        down_end = edge + WIDTH + max(-late, 0.0)
        current[(time >= edge) & (time < up_end)] += up
        current[(time >= edge) & (time < down_end)] -= down
    return {"time": time, "pd_ref": reference, "i(vsense)": current}


# CHARGE A CYCLE

def test_a_pulse_a_cycle_gives_its_charge():
    time = np.arange(0, 3 * PERIOD, 0.5 * PS)
    current = np.where((time % PERIOD >= 100 * PS) & (time % PERIOD < 140 * PS), 20e-6, 0.0)
    found = cycle_charges(time, current, [100 * PS, 100 * PS + PERIOD], PERIOD)
    assert found == pytest.approx([0.8e-15, 0.8e-15], rel=2e-2)


def test_a_cycle_outside_the_waveform_fails():
    time = np.arange(0, 2 * PERIOD, PS)
    with pytest.raises(MeasurementError, match="outside"):
        cycle_charges(time, np.zeros_like(time), [10 * PS], PERIOD)
    with pytest.raises(MeasurementError, match="outside"):
        cycle_charges(time, np.zeros_like(time), [1.5 * PERIOD], PERIOD)


def test_unequal_arrays_fail():
    with pytest.raises(MeasurementError):
        cycle_charges(np.arange(10.0), np.zeros(9), [5.0], 4.0)


# ZERO CROSSING

def test_a_straight_line_crosses_at_its_offset():
    skews = np.array([-12.0, 0.0, 12.0])
    assert zero_skew(skews, 20e-18 * (skews - 3.0)) == pytest.approx(3.0)
    assert zero_skew(skews, 20e-18 * (skews + 7.5)) == pytest.approx(-7.5)


def test_each_side_takes_its_own_slope():
    # up 20 uA past zero skew, down 10 uA before it, and 40 aC from the overlap: zero at -4 ps
    skews = np.array([-12.0, 0.0, 12.0])
    charges = 20e-18 * np.maximum(skews, 0) + 10e-18 * np.minimum(skews, 0) + 40e-18
    assert zero_skew(skews, charges) == pytest.approx(-4.0)


def test_an_offset_past_the_skews_is_extrapolated_a_little():
    skews = np.array([-12.0, 0.0, 12.0])
    assert zero_skew(skews, 20e-18 * (skews - 15.0)) == pytest.approx(15.0)
    with pytest.raises(MeasurementError, match="too far"):
        zero_skew(skews, 20e-18 * (skews - 40.0))


def test_a_charge_that_falls_with_skew_fails():
    skews = np.array([-12.0, 0.0, 12.0])
    with pytest.raises(MeasurementError, match="does not rise"):
        zero_skew(skews, -20e-18 * skews)


@pytest.mark.parametrize("skews, charges", [([0.0], [1e-18]), ([-1.0, 1.0], [1e-18]), ([1.0, -1.0], [1e-18, 2e-18]),
                                             ([-1.0, 1.0], [np.nan, 1e-18])])
def test_garbled_points_fail(skews, charges):
    with pytest.raises(MeasurementError):
        zero_skew(skews, charges)


# ONE RUN

@pytest.mark.parametrize("offset", [-9.0, -1.5, 0.0, 2.0, 16.0])
def test_an_ideal_pump_gives_its_offset(offset):
    found, charges = measure_wave(pump_wave(offset), PERIOD, VDD)
    assert found == pytest.approx(offset, abs=0.05)
    assert len(charges) == len(SKEWS_PS)


def test_an_idle_current_mismatch_shifts_the_offset_by_its_share_of_the_overlap():
    # 5 % less down current over a 44 ps overlap needs a down pulse 2.3 ps longer
    found, _ = measure_wave(pump_wave(0.0, up=UP, down=0.95 * UP), PERIOD, VDD)
    assert found == pytest.approx(-0.05 * 44 / 0.95, abs=0.05)
    found, _ = measure_wave(pump_wave(0.0, up=0.95 * UP, down=UP), PERIOD, VDD)
    assert found == pytest.approx(0.05 * 44 / 0.95, abs=0.05)


def test_a_missing_reference_edge_fails():
    wave = pump_wave(0.0)
    wave["pd_ref"][wave["time"] > 2 * PERIOD] = 0.0
    with pytest.raises(MeasurementError, match="times, not"):
        measure_wave(wave, PERIOD, VDD)


def test_a_missing_column_fails():
    wave = pump_wave(0.0)
    del wave["i(vsense)"]
    with pytest.raises(MeasurementError, match="no i\\(vsense\\)"):
        measure_wave(wave, PERIOD, VDD)


# WORST SEED

def test_the_largest_magnitude_wins_whatever_its_sign_or_order():
    assert largest({1: 0.5, 2: -3.0, 3: 2.0}) == (2, -3.0)
    assert largest({3: 2.0, 2: -3.0, 1: 0.5}) == (2, -3.0)
    assert largest({1: -0.5, 2: 3.0}) == (2, 3.0)
    assert largest({2: 3.0, 1: -0.5}) == (2, 3.0)


@pytest.mark.parametrize("found", [{}, {1: 1.0, 2: float("nan")}])
def test_no_or_bad_offsets_fail(found):
    with pytest.raises(MeasurementError):
        largest(found)


def test_seed_zero_or_outside_the_draws_is_refused():
    with pytest.raises(MeasurementError, match="not seed 0"):
        worst_seed(None, [0, 1])
    with pytest.raises(MeasurementError, match="seeds must be"):
        pump_offset.offsets(None, [1, 99])


# DECK AND SETTINGS

def test_feedback_edges_follow_the_skews():
    text = feedback_source(PERIOD, [-12.0, 0.0, 12.0], VDD)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)]
    expected = pump_offset.REFERENCE_AT + np.arange(4) * PERIOD + np.array([0, -12, 0, 12]) * PS
    assert rises == pytest.approx(expected, abs=1e-16)


def test_runs_at_once_from_the_environment():
    assert runs_at_once({}) == 2
    assert runs_at_once({"ULUTAPS_PUMP_RUNS": "1"}) == 1
    for text in ("0", "two", "9", ""):
        with pytest.raises(MeasurementError):
            runs_at_once({"ULUTAPS_PUMP_RUNS": text})
