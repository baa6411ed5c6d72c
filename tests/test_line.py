import math

import numpy as np
import pytest

from ulutaps.line import LAUNCH, low_bounds, range_figures, sensitivity, window_delays
from ulutaps.waveform import MeasurementError

PS = 1e-12


def test_range_figures_of_three_codes():
    found = range_figures([200 * PS, 240 * PS, 300 * PS], [260 * PS, 320 * PS, 450 * PS])
    assert found["lowest_locked_ghz"] == pytest.approx(1 / 0.45)
    assert found["highest_locked_ghz"] == pytest.approx(5.0)
    assert found["coverage_pct"] == pytest.approx(100.0)
    assert found["overlaps"] == pytest.approx([100 * 20 / 60, 100 * 20 / 80])
    assert found["overlap_min_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_either_order(order):
    shortest = np.array([200, 240, 300, 420]) * PS
    longest = np.array([260, 320, 450, 600]) * PS
    if order < 0:  # the same ranges listed from the slowest code down
        shortest, longest = shortest[::-1], longest[::-1]
    assert range_figures(shortest, longest)["overlap_min_pct"] == pytest.approx(100 * 30 / 150)


def test_a_gap_between_codes_is_a_negative_overlap_and_a_hole_in_coverage():
    found = range_figures([200 * PS, 260 * PS], [240 * PS, 300 * PS])
    assert found["overlap_min_pct"] == pytest.approx(-50.0)
    assert found["coverage_pct"] == pytest.approx(100 * (1 / 0.26 - 1 / 0.3) / 1.5, abs=0.2)


def test_bounded_ranges_give_the_faster_code_as_the_narrower():
    found = range_figures([200 * PS, 240 * PS], [1000 * PS, 1000 * PS], longest_is_bound=True)
    assert found["lowest_locked_ghz"] == pytest.approx(1.0)
    assert found["overlap_min_pct"] == pytest.approx(100 * 760 / 800)
    assert found["coverage_pct"] == pytest.approx(100.0)


def test_a_bound_is_never_above_the_true_overlap():
    shortest = np.array([200, 240]) * PS
    true_ends = np.array([1500, 1900]) * PS
    exact = range_figures(shortest, true_ends)["overlap_min_pct"]
    bound = range_figures(shortest, np.array([1000, 1000]) * PS, longest_is_bound=True)["overlap_min_pct"]
    assert bound <= exact


def test_an_open_range_fails():
    with pytest.raises(MeasurementError):
        range_figures([200 * PS, 240 * PS], [math.inf, math.inf])


@pytest.mark.parametrize("shortest, longest", [
    ([200 * PS], [300 * PS]),
    ([200 * PS, 240 * PS], [300 * PS]),
    ([0.0, 240 * PS], [300 * PS, 400 * PS]),
    ([200 * PS, 240 * PS], [150 * PS, 400 * PS]),
    ([math.nan, 240 * PS], [300 * PS, 400 * PS]),
])
def test_garbled_ranges_fail(shortest, longest):
    with pytest.raises(MeasurementError):
        range_figures(shortest, longest)


def test_sensitivity_of_a_known_power_law():
    delay_high = (0.55 / 0.5) ** -1.5
    assert sensitivity(1.0, delay_high, 0.5, 0.55) == pytest.approx(1.5)
    assert sensitivity(delay_high, 1.0, 0.5, 0.55) == pytest.approx(-1.5)


def test_sensitivity_needs_two_supplies():
    with pytest.raises(MeasurementError):
        sensitivity(1.0, 1.1, 0.5, 0.5)


def line_wave(delays_s, windows, launch=0.3e-9, vreg=0.55, step=1e-12, edge=20e-12, offset=3e-9):
    """Tap 0 rises at each window's launch and tap 8 a known delay later; nan delays never arrive."""
    starts = offset + np.concatenate([[0.0], np.cumsum(windows)[:-1]])
    time = np.arange(0, offset + sum(windows), step)
    tap0, tap8 = np.zeros_like(time), np.zeros_like(time)
    for delay, opened, window in zip(delays_s, starts, windows):
        start = opened + launch
        inside = (time >= opened) & (time < opened + window)
        tap0[inside] = np.clip((time[inside] - start) / edge + 0.5, 0, 1) * vreg
        if math.isfinite(delay):
            tap8[inside] = np.clip((time[inside] - start - delay) / edge + 0.5, 0, 1) * vreg
    return {"time": time, "vreg": np.full_like(time, vreg), "xphases.tap_p0": tap0, "xphases.tap_p8": tap8}


def test_window_delays_of_a_known_line():
    windows = [2e-9, 1e-9, 2.5e-9]
    found, supplies = window_delays(line_wave([180e-12, 250e-12, 410e-12], windows), windows)
    assert found == pytest.approx([180e-12, 250e-12, 410e-12], abs=0.01e-12)
    assert supplies == pytest.approx([0.55] * 3)


def test_an_edge_that_never_arrives_is_infinite():
    found, _ = window_delays(line_wave([180e-12, math.nan], [2e-9, 2e-9]), [2e-9, 2e-9])
    assert found[0] == pytest.approx(180e-12, abs=0.01e-12)
    assert math.isinf(found[1])


def test_a_window_without_a_reference_edge_fails():
    wave = line_wave([180e-12, 200e-12], [2e-9, 2e-9])
    wave["xphases.tap_p0"][wave["time"] > 5e-9] = 0.0
    with pytest.raises(MeasurementError):
        window_delays(wave, [2e-9, 2e-9])


def test_low_bounds_take_the_slowest_measured_code_below():
    bounds = low_bounds([0, 4, 8], [500e-12, 700e-12, math.nan], [1e-9, 2e-9, 3e-9], count=10)
    assert bounds[:4] == pytest.approx([500e-12] * 4)
    assert bounds[4:8] == pytest.approx([700e-12] * 4)
    assert bounds[8:] == pytest.approx([3e-9 - LAUNCH] * 2)


def test_low_bounds_need_code_zero():
    with pytest.raises(MeasurementError):
        low_bounds([4], [700e-12], [2e-9])


def test_an_edge_that_spills_into_the_next_window_is_not_taken_for_that_window():
    # Launches at 3.3, 4.3 and 5.3 ns; tap 8 rises at 4.8 ns (the first edge, 1.5 ns late), 4.95 and 5.5 ns.
    time = np.arange(0, 6e-9, 1e-12)
    tap0 = np.zeros_like(time)
    for launch in (3.3e-9, 4.3e-9, 5.3e-9):
        tap0[(time >= launch) & (time < launch + 0.35e-9)] = 0.55
    tap8 = np.zeros_like(time)
    for rise, fall in ((4.8e-9, 4.9e-9), (4.95e-9, 5.2e-9), (5.5e-9, 5.8e-9)):
        tap8[(time >= rise) & (time < fall)] = 0.55
    wave = {"time": time, "vreg": np.full_like(time, 0.55), "xphases.tap_p0": tap0, "xphases.tap_p8": tap8}
    found, _ = window_delays(wave, [1e-9, 1e-9, 1e-9])
    assert math.isinf(found[0])
    assert found[1:] == pytest.approx([0.65e-9, 0.2e-9], abs=1.5e-12)
