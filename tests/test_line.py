import math

import numpy as np
import pytest

from ulutaps.line import (LAUNCH, WARMUP, code_steps, control_for, lock_table, lock_vreg, low_bounds, range_figures, search_code,
                          sensitivity, tuned_delay, window_delays, without_warmup)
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


def test_window_supply_is_the_mean_over_the_edges_flight():
    windows = [2e-9, 2e-9]
    wave = line_wave([180e-12, 400e-12], windows)
    time, starts = wave["time"], 3e-9 + np.array([0.0, 2e-9])
    # vreg sags to 0.50 V while each edge flies and is back at 0.55 V for the rest of its window
    for opened, delay in zip(starts, (180e-12, 400e-12)):
        flight = (time >= opened + 0.3e-9) & (time <= opened + 0.3e-9 + delay)
        wave["vreg"][flight] = 0.50
    _, supplies = window_delays(wave, windows)
    assert supplies == pytest.approx([0.50, 0.50], abs=0.002)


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


# CODE STEPS AGAINST TUNING

def power_line(base_ps, vreg, slope=1.5, vreg_preset=0.5):
    """Delays in seconds of codes whose delay at the preset is base_ps and that follow D ~ vreg^-slope."""
    return [b * PS * (vreg / vreg_preset) ** -slope for b in base_ps]


def test_code_steps_of_a_known_line():
    assert code_steps([100 * PS, 120 * PS, 150 * PS]) == pytest.approx([1.2, 1.25])


@pytest.mark.parametrize("delays", [[100 * PS], [100 * PS, math.inf], [100 * PS, 0.0], [[100 * PS, 120 * PS]]])
def test_garbled_code_steps_fail(delays):
    with pytest.raises(MeasurementError):
        code_steps(delays)


def test_lock_vreg_of_a_known_power_law():
    preset, top = power_line([300], 0.5)[0], power_line([300], 0.6)[0]
    assert tuned_delay(preset, top, 0.5, 0.6, 0.55) == pytest.approx(300 * PS * 1.1 ** -1.5)
    assert lock_vreg(preset, top, 0.5, 0.6, 300 * PS / 1.1 ** 1.5) == pytest.approx(0.55)
    assert lock_vreg(preset, top, 0.5, 0.6, 300 * PS) == pytest.approx(0.5)


def test_lock_vreg_of_half_the_period_needs_two_to_the_one_over_s():
    preset, top = power_line([300], 0.5)[0], power_line([300], 0.6)[0]
    assert lock_vreg(preset, top, 0.5, 0.6, 150 * PS) == pytest.approx(0.5 * 2 ** (1 / 1.5))


def test_lock_vreg_of_a_line_that_slows_with_its_supply_fails():
    with pytest.raises(MeasurementError):
        lock_vreg(300 * PS, 320 * PS, 0.5, 0.6, 280 * PS)


def test_search_holds_the_first_code_that_reaches_the_period():
    delays = [200 * PS, 250 * PS, 300 * PS, 400 * PS]
    assert search_code(delays, 250 * PS) == 1
    assert search_code(delays, 251 * PS) == 2
    assert search_code(delays, 100 * PS) == 0
    assert search_code(delays, 401 * PS) is None


def test_search_over_a_missing_delay_fails():
    with pytest.raises(MeasurementError):
        search_code([200 * PS, math.inf, 300 * PS], 280 * PS)


def line_table(base_ps, slope=1.5):
    preset, top = power_line(base_ps, 0.5, slope), power_line(base_ps, 0.6, slope)
    return lock_table(preset, top, [0.5] * len(base_ps), [0.6] * len(base_ps))


def test_lock_table_of_a_known_line():
    # 250 to 400 ps in steps of 1.1, every code tuning 1.2^1.5 = 1.315 from 0.5 to 0.6 V
    base = [200 * 1.1 ** code for code in range(9)]
    table = line_table(base)
    assert table["steps"] == pytest.approx([1.1] * 8)
    assert table["tunings"] == pytest.approx([1.2 ** 1.5] * 9)
    assert table["step_to_tuning_max"] == pytest.approx(1.1 / 1.2 ** 1.5)
    assert table["unheld"] == 0
    assert len(table["rows"]) == 31
    ghz, code, vreg = table["rows"][0]
    assert (ghz, code) == (pytest.approx(2.5), 8)  # 200 * 1.1^8 = 428.7 ps, the first at least 400 ps
    assert vreg == pytest.approx(0.5 * (200 * 1.1 ** 8 / 400) ** (1 / 1.5))
    assert table["rows"][-1][1] == 3  # 266.2 ps, the first at least 250 ps
    assert table["lock_vreg_max"] == pytest.approx(max(row[2] for row in table["rows"]))


@pytest.mark.parametrize("big", [2, 7])
def test_the_worst_step_is_found_wherever_it_is(big):
    steps = [1.1] * 9
    steps[big - 1] = 1.25
    base = list(200 * np.cumprod([1.0, *steps]))
    table = line_table(base)
    assert table["step_to_tuning_max"] == pytest.approx(1.25 / 1.2 ** 1.5)
    assert table["step_to_tuning"][big] == pytest.approx(1.25 / 1.2 ** 1.5)


def test_a_step_twice_as_far_above_one_needs_a_higher_lock_supply():
    small, large = line_table([180, 250, 275, 420]), line_table([180, 250, 300, 420])
    highest = [max(vreg for _, code, vreg in table["rows"] if code == 2) for table in (small, large)]
    assert highest[1] > highest[0]
    assert (large["step_to_tuning"][2] * 1.2 ** 1.5 - 1) == pytest.approx(2 * (small["step_to_tuning"][2] * 1.2 ** 1.5 - 1))


def test_references_that_no_code_reaches_are_counted_and_left_out():
    table = line_table([200, 260, 300, 350])
    assert table["unheld"] == sum(1 for ghz, code, _ in table["rows"] if code is None) > 0
    assert all(vreg is not None for _, code, vreg in table["rows"] if code is not None)


def test_a_lock_table_with_a_missing_supply_fails():
    with pytest.raises(MeasurementError):
        lock_table([200 * PS, 300 * PS], [150 * PS, 230 * PS], [0.5], [0.6, 0.6])


def test_control_for_a_known_regulator():
    assert control_for(0.60, (0.30, 0.36), (0.54, 0.648)) == pytest.approx(0.3333333)
    assert control_for(0.60, (0.36, 0.30), (0.648, 0.54)) == pytest.approx(0.3333333)


def test_control_for_a_flat_regulator_fails():
    with pytest.raises(MeasurementError):
        control_for(0.60, (0.30, 0.36), (0.54, 0.54))



def test_warm_up_windows_are_dropped():
    delays, supplies = without_warmup(([1.0] * WARMUP + [2.0, 3.0], [0.6] * WARMUP + [0.5, 0.51]))
    assert delays == [2.0, 3.0] and supplies == [0.5, 0.51]


@pytest.mark.parametrize("found", [([1.0] * WARMUP, [0.5] * WARMUP), ([1.0] * (WARMUP + 1), [0.5])])
def test_a_run_too_short_for_its_warm_up_fails(found):
    with pytest.raises(MeasurementError):
        without_warmup(found)
