import math

import numpy as np
import pytest

from ulutaps import interp
from ulutaps.in_lock import control_levels
from ulutaps.interp import REFERENCE_AT
from ulutaps.lock_point import (BELOW, LAUNCHES, TIMING, analyse, deck_body, entry, levels, lock_control, schedule,
                                 settled_start, timing)
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS


TT = TIMING["tt"]


def test_levels_start_at_the_model_and_step_down():
    assert levels(0.3) == pytest.approx([0.3, 0.3 - BELOW])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schedule_ends_the_first_level_after_the_power_up(corner):
    waits = timing(corner)
    windows = schedule(PERIOD, 3, waits)
    assert windows[0] == (0.0, pytest.approx(settled_start(PERIOD, waits.power_up)))
    for (_, end), (start, later) in zip(windows, windows[1:]):
        assert start == end and later - start == pytest.approx(waits.settle + (LAUNCHES + 1) * PERIOD)


def test_slow_corner_holds_longest_and_fast_corner_shortest():
    assert TIMING["ss"].settle > TIMING["tt"].settle > TIMING["ff"].settle
    assert TIMING["ss"].power_up > TIMING["tt"].power_up > TIMING["ff"].power_up
    assert schedule(PERIOD, 2, TIMING["ss"])[-1][1] > schedule(PERIOD, 2, TT)[-1][1] > schedule(PERIOD, 2, TIMING["ff"])[-1][1]


def test_first_level_times_its_launches_after_the_power_up():
    for period in (1 / 4e9, 1 / 2.5e9):
        start = settled_start(period, TT.power_up)
        assert start - (LAUNCHES + 1) * period >= TT.power_up + REFERENCE_AT - 1e-15
        assert start - (LAUNCHES + 1) * period < TT.power_up + REFERENCE_AT + period
        assert (start - REFERENCE_AT) / period == pytest.approx(round((start - REFERENCE_AT) / period), abs=1e-6)
    assert settled_start(1 / 4e9, 1.2e-9) == pytest.approx(2.55e-9)
    assert settled_start(1 / 2.5e9, 1.2e-9) == pytest.approx(3.1e-9)


def test_schedule_fails_with_one_level():
    with pytest.raises(MeasurementError):
        schedule(PERIOD, 1, TT)


def test_unknown_corner_fails():
    with pytest.raises(MeasurementError):
        timing("nokit")


def test_entry_matches_the_held_loop():
    held = control_levels(9)
    even, odd, weight = entry(9)
    assert interp.control_levels((even, odd, weight)) == {
        name.replace("[", "").replace("]", ""): value for name, value in held.items()
        if name.startswith(("select", "weight"))}


def level_wave(volts, ends, lock, slope=-4.0, vreg=0.5, disturb=None):
    """Taps of a line whose delay is PERIOD exp(slope (v - lock)), each level held until its end.

    disturb, when given, is (level index, seconds) added to every other launch of that level."""
    time = np.arange(0, ends[-1], 0.5 * PS)
    launches = interp.REFERENCE_AT + np.arange(int(ends[-1] / PERIOD) + 1) * PERIOD
    index = np.minimum(np.searchsorted(ends, launches, side="right"), len(volts) - 1)
    delay = PERIOD * np.exp(slope * (np.asarray(volts)[index] - lock))
    if disturb is not None:
        delay = delay + np.where((index == disturb[0]) & (np.arange(len(launches)) % 2 == 0), disturb[1], 0.0)

    def taps(offsets):
        values = np.zeros_like(time)
        for rise in offsets:
            values = np.maximum(values, np.clip((time - rise) / (2 * PS) + 0.5, 0, 1)
                                * np.clip((rise + PERIOD / 2 - time) / (2 * PS) + 0.5, 0, 1))
        return values * vreg

    return {"time": time, "xphases.tap_p0": taps(launches), "xphases.tap_p1": taps(launches + delay / 8),
            "xphases.tap_p8": taps(launches + delay), "vreg": np.full(len(time), vreg)}


def ends_of(count=3):
    return [end for _, end in schedule(PERIOD, count, TT)]


def three(vctrl):
    """Three levels, as a lock point with a level either side of the start would take."""
    return [vctrl + 0.03, vctrl, vctrl - 0.02]


@pytest.mark.parametrize("lock", [0.285, 0.31, 0.325])
def test_lock_point_found_on_either_side(lock):
    volts = three(0.3)
    found, delays = analyse(level_wave(volts, ends_of(), lock), PERIOD, volts, ends_of())
    assert found == pytest.approx(lock, abs=0.5e-3)
    assert delays[0] < delays[1] < delays[2]


def test_lock_point_too_far_out_fails():
    volts = three(0.3)
    with pytest.raises(MeasurementError):
        analyse(level_wave(volts, ends_of(), 0.45), PERIOD, volts, ends_of())


def test_lock_point_leaves_out_a_level_too_long_to_time():
    volts = three(0.3)
    found, delays = analyse(level_wave(volts, ends_of(), 0.31, slope=-12.0), PERIOD, volts, ends_of())
    assert math.isnan(delays[2]) and math.isfinite(delays[1])
    assert found == pytest.approx(0.31, abs=0.5e-3)


@pytest.mark.parametrize("index", [0, 2])
def test_lock_point_leaves_out_an_unsettled_level(index):
    volts = three(0.3)
    found, delays = analyse(level_wave(volts, ends_of(), 0.305, disturb=(index, 5 * PS)), PERIOD, volts, ends_of())
    assert math.isnan(delays[index]) and sum(math.isfinite(delay) for delay in delays) == 2
    assert found == pytest.approx(0.305, abs=1e-3)


def test_lock_point_fails_with_one_usable_level():
    volts = three(0.3)
    wave = level_wave(volts, ends_of(), 0.3, slope=-30.0, disturb=(0, 5 * PS))
    with pytest.raises(MeasurementError):
        analyse(wave, PERIOD, volts, ends_of())


def test_lock_point_fails_without_tap_8():
    volts = three(0.3)
    wave = level_wave(volts, ends_of(), 0.3)
    wave["xphases.tap_p8"] = np.zeros(len(wave["time"]))
    with pytest.raises(MeasurementError):
        analyse(wave, PERIOD, volts, ends_of())


def test_deck_holds_the_code_at_each_level_with_the_corner_step():
    body, ends = deck_body(PERIOD, 9, [0.33, 0.29, 0.25], TT)
    assert [line for line in body.splitlines() if line.startswith(".tran")] == [f".tran 1p {ends[-1]:.6g} 0 4e-12 uic"]
    fast, fast_ends = deck_body(PERIOD, 9, [0.33, 0.29, 0.25], timing("ff"))
    assert [line for line in fast.splitlines() if line.startswith(".tran")] == [f".tran 1p {fast_ends[-1]:.6g} 0 3e-12 uic"]
    assert timing("tt").step == timing("ss").step == 4e-12
    saved = next(line for line in body.splitlines() if line.startswith(".save")).split()[1:]
    written = next(line for line in body.splitlines() if line.startswith("wrdata")).split()[2:]
    assert sorted(saved) == sorted(written)
    source = next(line for line in body.splitlines() if line.startswith("vvctrl "))
    assert all(f" {level:g}" in source for level in (0.33, 0.29, 0.25))
    for text, level_ends, waits in [(body, ends, TT), (fast, fast_ends, timing("ff"))]:
        points = next(line for line in text.splitlines() if line.startswith("vvctrl ")).split("pwl(")[1].rstrip(")").split()
        times = [float(value) for value in points[::2]]
        assert times[2] == pytest.approx(level_ends[0]) and times[3] - times[2] == pytest.approx(waits.edge)
    codes = {line.split()[0]: line for line in body.splitlines() if line.startswith("vcode")}
    assert "{vdd}" in codes["vcode0"] and "{vdd}" in codes["vcode3"] and "{vdd}" not in codes["vcode1"]


def exponential_line(volts):
    return 300 * PS * math.exp(-(volts - 0.27) / 0.05 - 20 * (volts - 0.27) ** 2)


def test_lock_control_of_a_line_with_a_known_answer():
    # log delay is quadratic in vctrl, so three points give it exactly
    answer = 0.27 + (-20 + math.sqrt(20 ** 2 + 4 * 20 * math.log(1.2))) / (2 * 20)
    assert exponential_line(answer) == pytest.approx(PERIOD)
    points = [(volts, exponential_line(volts)) for volts in (0.27, 0.276, 0.282, 0.33)]
    assert lock_control(points, PERIOD) == pytest.approx(answer, abs=1e-7)
    assert lock_control(points[::-1], PERIOD) == pytest.approx(answer, abs=1e-7)


def test_lock_control_extends_the_two_nearest_points_a_little():
    found = lock_control([(0.25, exponential_line(0.25)), (0.26, exponential_line(0.26)),
                                 (0.27, exponential_line(0.27))], PERIOD)
    assert 0.278 < found < 0.2805


@pytest.mark.parametrize("points", [[(0.27, 300 * PS)], [(0.27, 300 * PS), (0.27, 280 * PS)],
                                    [(0.27, 300 * PS), (0.28, math.inf)], [(0.27, 400 * PS), (0.28, 390 * PS)],
                                    [(0.27, 300 * PS), (0.28, 300 * PS)]])
def test_lock_control_without_two_good_points_near_the_period_fails(points):
    with pytest.raises(MeasurementError):
        lock_control(points, PERIOD)


@pytest.mark.parametrize("lock", [0.3, 0.292, 0.2845, 0.31])
def test_two_levels_give_the_lock_point_inside_and_a_little_beyond(lock):
    volts = levels(0.3)
    ends = ends_of(2)
    found, delays = analyse(level_wave(volts, ends, lock), PERIOD, volts, ends)
    assert found == pytest.approx(lock, abs=0.3e-3)
    assert delays[0] < delays[1]


def test_two_levels_with_one_unsettled_fail():
    volts = levels(0.3)
    ends = ends_of(2)
    with pytest.raises(MeasurementError):
        analyse(level_wave(volts, ends, 0.295, disturb=(1, 5 * PS)), PERIOD, volts, ends)
