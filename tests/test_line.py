import math

import numpy as np
import pytest

from ulutaps.line import range_figures, sensitivity, window_delays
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


def line_wave(delays_s, window=2e-9, launch=0.3e-9, vreg=0.55, step=1e-12, edge=20e-12, offset=3e-9):
    """Tap 0 rises at each window's launch and tap 8 a known delay later; nan delays never arrive."""
    time = np.arange(0, offset + window * len(delays_s), step)
    tap0, tap8 = np.zeros_like(time), np.zeros_like(time)
    for index, delay in enumerate(delays_s):
        start = offset + index * window + launch
        inside = (time >= offset + index * window) & (time < offset + (index + 1) * window)
        tap0[inside] = np.clip((time[inside] - start) / edge + 0.5, 0, 1) * vreg
        if math.isfinite(delay):
            tap8[inside] = np.clip((time[inside] - start - delay) / edge + 0.5, 0, 1) * vreg
    return {"time": time, "vreg": np.full_like(time, vreg), "xphases.tap_p[0]": tap0, "xphases.tap_p[8]": tap8}


def test_window_delays_of_a_known_line():
    found, supplies = window_delays(line_wave([180e-12, 250e-12, 410e-12]), 3)
    assert found == pytest.approx([180e-12, 250e-12, 410e-12], abs=0.01e-12)
    assert supplies == pytest.approx([0.55] * 3)


def test_an_edge_that_never_arrives_is_infinite():
    found, _ = window_delays(line_wave([180e-12, math.nan]), 2)
    assert found[0] == pytest.approx(180e-12, abs=0.01e-12)
    assert math.isinf(found[1])


def test_a_window_without_a_reference_edge_fails():
    wave = line_wave([180e-12, 200e-12])
    wave["xphases.tap_p[0]"][len(wave["time"]) // 2:] = 0.0
    with pytest.raises(MeasurementError):
        window_delays(wave, 2)
