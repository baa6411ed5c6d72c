import numpy as np
import pytest

from ulutaps.monitor import (cycles, error_slope, largest_step, onset, onsets, ramp_plan, readings, summary,
                             wrong_side, zero_crossing)
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7
WINDOW = 10.5 * PS  # between two ramp steps, so no reading falls on an edge


def square(time, rises, edge=15 * PS):
    """0 to VDD, rising to half supply at each of rises and falling half a period later."""
    values = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0, 1)
        values = np.maximum(values, VDD * (up - down))
    return values


def held(time, edges, levels):
    """A latch output that takes each level at its clock edge plus 20 ps and holds it to the next."""
    values = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        values[time >= edge + 20 * PS] = VDD if level else 0.0
    return values


def monitor_wave(errors, early_at=-WINDOW, late_at=WINDOW, start=1e-9):
    """Tap 0 edges a period apart, phase 0 late by errors[k] on edge k, and two ideal samplers of phase 0
    clocked early_at and late_at from tap 0."""
    time = np.arange(0, start + (len(errors) + 1) * PERIOD, 0.5 * PS)
    reference = start + PERIOD * np.arange(len(errors))
    phase0 = square(time, reference + np.asarray(errors))
    early, late = reference + early_at, reference + late_at
    return {"time": time, "clock_ls": square(time, reference), "phase0": phase0,
            "monitor_early": square(time, early), "monitor_late": square(time, late),
            "mon_early": held(time, early, np.interp(early, time, phase0) > VDD / 2),
            "mon_late": held(time, late, np.interp(late, time, phase0) > VDD / 2),
            "vreg": np.full_like(time, 0.5)}


RAMP = np.linspace(22, -22, 45) * PS  # 1 ps a cycle


# CYCLES FROM A KNOWN WAVEFORM

def test_cycles_read_the_error_and_both_samplers():
    table = cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9)
    assert table["error"] == pytest.approx(RAMP, abs=0.05 * PS)
    assert list(table["early"]) == list(RAMP < -WINDOW)
    assert list(table["late"]) == list(RAMP < WINDOW)


def test_onsets_of_a_known_window_in_both_signs():
    found = onsets(cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9))
    late_clear, late_flag, late_reversals = found["late"]
    early_clear, early_flag, early_reversals = found["early"]
    assert late_clear == pytest.approx(10 * PS, abs=0.05 * PS)
    assert late_flag == pytest.approx(11 * PS, abs=0.05 * PS)
    assert early_clear == pytest.approx(10 * PS, abs=0.05 * PS)
    assert early_flag == pytest.approx(11 * PS, abs=0.05 * PS)
    assert late_reversals == early_reversals == 0
    assert wrong_side(cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9)) == 0


def test_an_uneven_window_gives_each_sign_its_own_onset():
    found = onsets(cycles(monitor_wave(RAMP, early_at=-6.5 * PS, late_at=13.5 * PS), PERIOD, VDD, 0.9e-9))
    assert found["late"][:2] == pytest.approx((13 * PS, 14 * PS), abs=0.05 * PS)
    assert found["early"][:2] == pytest.approx((6 * PS, 7 * PS), abs=0.05 * PS)


def test_swapped_monitor_clocks_flag_at_every_error():
    table = cycles(monitor_wave(RAMP, early_at=WINDOW, late_at=-WINDOW), PERIOD, VDD, 0.9e-9)
    assert wrong_side(table) == 20  # each sampler on the other sign within 10.5 ps
    found = onsets(table)
    assert found["late"][1] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert found["early"][1] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert found["late"][0] == found["early"][0] == 0.0


# ONSETS FROM DECISIONS

def test_each_sampler_flags_in_the_logic_s_terms():
    table = {"error": np.array([-3, -1, 1, 3]) * PS, "early": np.array([1, 0, 1, 0], bool),
             "late": np.array([1, 0, 1, 0], bool)}
    found = readings(table)
    assert list(found["early"]) == [True, False, True, False]
    assert list(found["late"]) == [False, True, False, True]
    assert wrong_side(table) == 2  # early high at +1 ps, late low at -1 ps


def test_onset_of_known_decisions_and_its_reversals():
    errors = np.array([3, 6, 9, 12, 15, -3, -6, -9]) * PS
    flagged = np.array([False, False, True, False, True, False, True, True])
    assert onset(errors, flagged, 1) == pytest.approx((6 * PS, 9 * PS, 1))
    assert onset(errors, flagged, -1) == pytest.approx((3 * PS, 6 * PS, 0))


def test_a_flag_at_the_smallest_error_leaves_no_clear_reading():
    errors = np.array([1, 2, -1]) * PS
    assert onset(errors, np.array([True, True, False]), 1) == pytest.approx((0.0, 1 * PS, 0))


def test_a_flag_that_never_rose_gives_the_reach_and_no_upper_end():
    errors = np.array([3, 6, 9, -2]) * PS
    assert onset(errors, np.array([False, False, False, True]), 1) == (pytest.approx(9 * PS), np.inf, 0)


@pytest.mark.parametrize("errors, flagged, sign", [
    (np.array([3, 6, 9]) * PS, np.array([True, True, True]), -1),  # no early decisions
    (np.array([3, np.nan, 9]) * PS, np.array([False, True, True]), 1),
    (np.array([3, 6, 9]) * PS, np.array([False, True]), 1),
])
def test_an_onset_that_cannot_be_read_fails(errors, flagged, sign):
    with pytest.raises(MeasurementError):
        onset(errors, flagged, sign)


# WORST OVER RUNS

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_lower_ends_for_the_smallest_and_the_upper_ends_for_the_largest(order):
    results = {1: {"late": (9 * PS, 10 * PS, 0), "early": (6 * PS, 7 * PS, 1)},
               2: {"late": (12 * PS, 13 * PS, 0), "early": (11 * PS, 12 * PS, 0)},
               3: {"late": (7 * PS, 8 * PS, 2), "early": (8 * PS, 9 * PS, 0)}}
    figures = summary(dict(list(results.items())[::order]))
    assert figures["onset_late_min_ps"] == pytest.approx(7)
    assert figures["onset_late_max_ps"] == pytest.approx(13)
    assert figures["onset_early_min_ps"] == pytest.approx(6)
    assert figures["onset_early_max_ps"] == pytest.approx(12)
    assert figures["onset_min_ps"] == pytest.approx(6)
    assert figures["onset_max_ps"] == pytest.approx(13)
    assert figures["onset_late_mean_ps"] == pytest.approx(29.5 / 3)
    assert figures["onset_late_sigma_ps"] == pytest.approx(np.std([9.5, 12.5, 7.5], ddof=1))
    assert figures["reversals_late"] == 2 and figures["reversals_early"] == 1


def test_a_flag_that_never_rose_leaves_the_largest_onset_open():
    results = {1: {"late": (9 * PS, 10 * PS, 0), "early": (6 * PS, 7 * PS, 0)},
               2: {"late": (18 * PS, np.inf, 0), "early": (8 * PS, 9 * PS, 0)}}
    figures = summary(results)
    assert figures["onset_late_max_ps"] == np.inf and figures["onset_max_ps"] == np.inf
    assert figures["onset_late_sigma_ps"] == np.inf
    assert figures["onset_min_ps"] == pytest.approx(6)
    assert figures["onset_early_max_ps"] == pytest.approx(9)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasurementError):
        summary({})


# LOCK POINT AND RAMP

def test_zero_crossing_interpolates_each_series():
    errors = np.array([30, 10, -10, -30]) * PS
    share, (vctrl, vreg) = zero_crossing(errors, np.array([0.30, 0.31, 0.32, 0.33]), np.array([0.50, 0.52, 0.54, 0.56]))
    assert share == pytest.approx(0.5)
    assert vctrl == pytest.approx(0.315)
    assert vreg == pytest.approx(0.53)


def test_an_error_that_never_falls_through_zero_fails():
    with pytest.raises(MeasurementError):
        zero_crossing(np.array([-5, -10, -15]) * PS, np.arange(3))
    with pytest.raises(MeasurementError):
        zero_crossing(np.array([5, 10, 15]) * PS, np.arange(3))


def test_error_slope_of_a_known_line_and_of_a_rising_one():
    vreg = np.linspace(0.49, 0.53, 9)
    errors = -1.3e-9 * (vreg - 0.51)
    assert error_slope(errors, vreg) == pytest.approx(-1.3e-9)
    with pytest.raises(MeasurementError):
        error_slope(-errors, vreg)


def test_ramp_plan_spans_the_error_each_way_about_lock():
    points, stop, start = ramp_plan(PERIOD, 0.51, -1e-9, span=20 * PS, ramp_cycles=20, settle_cycles=4)
    assert [value for _, value in points] == pytest.approx([0.49, 0.49, 0.53])
    assert points[2][0] - points[1][0] == pytest.approx(40 * PERIOD)
    assert stop - points[2][0] == pytest.approx(PERIOD)
    assert start < points[1][0]


def test_largest_step_within_the_span():
    assert largest_step(np.array([40, 22, 21, 19.5, 18.5]) * PS, 22 * PS) == pytest.approx(1.5 * PS)


# MISSING OR GARBLED INPUT

def test_a_missing_vector_fails():
    wave = monitor_wave(RAMP)
    del wave["mon_late"]
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9)


def test_a_missing_phase_0_edge_fails():
    wave = monitor_wave(RAMP)
    time = wave["time"]
    wave["phase0"] = np.where((time > 3e-9) & (time < 3.3e-9), 0.0, wave["phase0"])
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9)


def test_an_undecided_sampler_fails():
    wave = monitor_wave(RAMP)
    wave["mon_early"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9)


def test_a_waveform_without_cycles_fails():
    with pytest.raises(MeasurementError):
        cycles(monitor_wave(RAMP), PERIOD, VDD, 1e-6)
