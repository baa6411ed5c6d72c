import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ulutaps import interp
from ulutaps.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
PERIOD = 250 * PS
LSB = PERIOD / 64


def decode_rule(code):
    """Selects and weights from the architecture's rule: code 8s + w mixes phase s and phase s + 1 with w of
    eight units on phase s + 1, phase 2k being even input k and phase 2k + 1 odd input k."""
    sector, units = code >> 3, code & 7
    phases = (sector, (sector + 1) % 8)
    even = next(phase for phase in phases if phase % 2 == 0) // 2
    odd = next(phase for phase in phases if phase % 2 == 1) // 2
    odd_units = units if phases[1] % 2 else 8 - units
    return (tuple(int(k == even) for k in range(4)), tuple(int(k == odd) for k in range(4)),
            tuple(int(k < odd_units) for k in range(8)))


# DECODE

def test_decode_of_the_testbench_output():
    entries = interp.parse_decode((CASES / "interp_decode.txt").read_text())
    assert len(entries) == 64
    assert entries == [decode_rule(code) for code in range(64)]
    assert interp.control_levels(entries[11])["select_even1"] == 1
    assert sum(interp.control_levels(entries[11])[f"weight{k}"] for k in range(8)) == 5


@pytest.mark.parametrize("name", ["interp_decode_garbled.txt", "interp_decode_short.txt", "interp_decode_skipped.txt"])
def test_a_garbled_or_short_decode_fails(name):
    with pytest.raises(MeasurementError):
        interp.parse_decode((CASES / name).read_text())


def test_a_decode_that_is_not_one_hot_fails():
    text = (CASES / "interp_decode.txt").read_text().replace("code 9 select_even 0010", "code 9 select_even 0011")
    with pytest.raises(MeasurementError):
        interp.parse_decode(text)


def test_the_logic_decodes_every_code_by_the_rule(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    assert interp.logic_decode(tmp_path) == [decode_rule(code) for code in range(64)]


# INTERPOLATOR BRANCH

def test_the_branch_is_taken_from_the_product_level():
    branch = interp.interpolator_branch(interp.PRODUCT_LEVEL.read_text())
    lines = branch.splitlines()
    assert lines[0].startswith(".subckt interpolator_branch mux_even mux_odd weight7")
    assert lines[-1] == ".ends interpolator_branch"
    assert any(entry.startswith("xinterpolator ") for entry in lines)
    assert any(entry.endswith(" level_shifter") for entry in lines)


def test_a_level_without_the_interpolator_section_fails():
    with pytest.raises(MeasurementError):
        interp.interpolator_branch(".subckt ulutaps a b\n* RAIL COMPARATORS\nxr a b sampler\n.ends ulutaps\n")
    with pytest.raises(MeasurementError):
        interp.interpolator_branch(".subckt ulutaps a\n* INTERPOLATOR\nxi a b interpolator\n.ends ulutaps\n")


# LINE DELAYS

def line_edges(delay, count=12, start=1e-9):
    tap0 = start + np.arange(count) * PERIOD
    return tap0, tap0 + delay / 8, tap0 + delay


@pytest.mark.parametrize("delay", [0.8 * PERIOD, 1.2 * PERIOD, 1.9 * PERIOD])
def test_launch_delays_take_the_tap_8_edge_of_the_same_launch(delay):
    found = interp.launch_delays(*line_edges(delay), PERIOD)
    assert found[:8] == pytest.approx(np.full(8, delay))


def test_launch_delays_without_a_tap_8_edge_are_nan():
    tap0, tap1, tap8 = line_edges(1.1 * PERIOD)
    found = interp.launch_delays(tap0, tap1, tap8[:5], PERIOD)
    assert found[:5] == pytest.approx(np.full(5, 1.1 * PERIOD))
    assert np.all(np.isnan(found[7:]))


def test_search_delays_mark_a_launch_that_has_not_arrived_as_late():
    early = interp.search_delays(*line_edges(0.9 * PERIOD), [(1.05e-9, 1.05e-9 + 2.25 * PERIOD)], PERIOD)
    assert early == pytest.approx([0.9 * PERIOD])
    late = interp.search_delays(*line_edges(1.6 * PERIOD), [(1.05e-9, 1.05e-9 + 2.25 * PERIOD)], PERIOD)
    assert late == [math.inf]


def test_a_search_window_too_short_for_a_launch_fails():
    with pytest.raises(MeasurementError):
        interp.search_delays(*line_edges(0.9 * PERIOD), [(1.05e-9, 1.05e-9 + 1.2 * PERIOD)], PERIOD)


def test_the_held_code_is_the_first_late_one():
    delays = np.array([160, 200, 190, 240, 262, 249, 300]) * PS
    assert interp.held_code(delays, PERIOD) == 4
    assert interp.held_code([200 * PS, math.inf, 240 * PS], PERIOD) == 1


@pytest.mark.parametrize("delays", [[260 * PS, 300 * PS], [200 * PS, 240 * PS], [200 * PS, math.nan, 300 * PS]])
def test_no_held_code_fails(delays):
    with pytest.raises(MeasurementError):
        interp.held_code(delays, PERIOD)


def test_level_delays_average_the_last_launches_of_each_level():
    tap0 = 1e-9 + np.arange(20) * PERIOD
    delay = np.where(np.arange(20) < 10, 260 * PS, 240 * PS)
    end_first, end_second = tap0[10] - 1 * PS, tap0[19] + 300 * PS
    found = interp.level_delays(tap0, tap0 + delay / 8, tap0 + delay, [end_first, end_second], PERIOD)
    assert found == pytest.approx([260 * PS, 240 * PS])


def exponential_line(volts):
    return 300 * PS * math.exp(-(volts - 0.27) / 0.05 - 20 * (volts - 0.27) ** 2)


def test_lock_control_of_a_line_with_a_known_answer():
    # log delay is quadratic in vctrl, so three points give it exactly
    answer = 0.27 + (-20 + math.sqrt(20 ** 2 + 4 * 20 * math.log(1.2))) / (2 * 20)
    assert exponential_line(answer) == pytest.approx(PERIOD)
    points = [(volts, exponential_line(volts)) for volts in (0.27, 0.276, 0.282, 0.33)]
    assert interp.lock_control(points, PERIOD) == pytest.approx(answer, abs=1e-7)
    assert interp.lock_control(points[::-1], PERIOD) == pytest.approx(answer, abs=1e-7)


def test_lock_control_extends_the_two_nearest_points_a_little():
    found = interp.lock_control([(0.25, exponential_line(0.25)), (0.26, exponential_line(0.26)),
                                 (0.27, exponential_line(0.27))], PERIOD)
    assert 0.278 < found < 0.2805


@pytest.mark.parametrize("points", [[(0.27, 300 * PS)], [(0.27, 300 * PS), (0.27, 280 * PS)],
                                    [(0.27, 300 * PS), (0.28, math.inf)], [(0.27, 400 * PS), (0.28, 390 * PS)],
                                    [(0.27, 300 * PS), (0.28, 300 * PS)]])
def test_lock_control_without_two_good_points_near_the_period_fails(points):
    with pytest.raises(MeasurementError):
        interp.lock_control(points, PERIOD)


def test_the_guess_rises_with_the_delay_at_the_preset_and_falls_with_the_sensitivity():
    near = interp.probe_control(0.27, 0.50, 0.33, 0.60, 1.05 * PERIOD, PERIOD, 1.9)
    far = interp.probe_control(0.27, 0.50, 0.33, 0.60, 1.25 * PERIOD, PERIOD, 1.9)
    steep = interp.probe_control(0.27, 0.50, 0.33, 0.60, 1.05 * PERIOD, PERIOD, 2.4)
    vreg = 0.50 * 1.05 ** (1 / 1.9)
    assert near == pytest.approx(0.27 + (vreg - 0.50) * 0.6)
    assert 0.27 < steep < near < far
    with pytest.raises(MeasurementError):
        interp.probe_control(0.27, 0.50, 0.33, 0.60, 0.9 * PERIOD, PERIOD, 1.9)


# CODE SCHEDULE AND EDGES

def test_the_schedule_moves_one_lsb_a_code_through_the_wrap():
    changes, edges = interp.code_schedule([62, 63, 0, 1], PERIOD, 3e-9)
    assert np.diff(edges) == pytest.approx(np.full(3, 2 * PERIOD + LSB))
    assert changes[0] == 0
    assert np.array(changes[1:]) == pytest.approx(np.array(edges[:-1]) + PERIOD / 8)


def test_the_first_expected_edge_comes_after_the_warm_up():
    edge = interp.first_edge(PERIOD, 112 * PS, 150 * PS, 3e-9)
    assert 3e-9 <= edge < 3e-9 + PERIOD
    offset = (edge - interp.REFERENCE_AT - 262 * PS + PERIOD / 2) % PERIOD - PERIOD / 2
    assert offset == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_parts_share_their_end_codes(count):
    runs = interp.parts([*range(64), 0], count)
    assert len(runs) == count
    assert runs[0][0] == 0 and runs[-1][-1] == 0
    assert all(first[-1] == second[0] for first, second in zip(runs, runs[1:]))
    assert sum(len(run) - 1 for run in runs) == 64


def test_runs_at_once_from_the_environment():
    assert interp.runs_at_once({}) == interp.RUNS_AT_ONCE
    assert interp.runs_at_once({interp.RUNS_VARIABLE: "2"}) == 2
    for text in ("0", "5", "two", ""):
        with pytest.raises(MeasurementError):
            interp.runs_at_once({interp.RUNS_VARIABLE: text})


def test_measured_edges_are_the_last_of_each_code():
    changes, edges = interp.code_schedule([5, 6, 7], PERIOD, 1e-9)
    stop = edges[-1] + PERIOD / 8
    clock = np.sort(np.concatenate([edges, np.array(edges[1:]) - PERIOD - 2 * PS]))
    assert interp.measured_edges(clock, changes, stop, PERIOD) == pytest.approx(edges)


def test_a_code_without_an_edge_in_its_last_cycle_fails():
    changes, edges = interp.code_schedule([5, 6, 7], PERIOD, 1e-9)
    stop = edges[-1] + PERIOD / 8
    late = np.array([edges[0], edges[1] - PERIOD, edges[1] + PERIOD / 4, edges[2] - PERIOD, edges[2]])
    with pytest.raises(MeasurementError):
        interp.measured_edges(late, changes, stop, PERIOD)


def test_positions_after_the_last_tap_0_edge():
    tap0 = np.arange(10) * PERIOD
    assert interp.positions(tap0, [3 * PERIOD + 40 * PS, 5 * PERIOD]) == pytest.approx([40 * PS, 0.0])
    with pytest.raises(MeasurementError):
        interp.positions(tap0 + 1e-9, [0.5e-9])


# STEPS AND INTEGRAL NONLINEARITY

@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_smallest_steps_in_either_order(order):
    moves = np.array([1.0, 0.9, 2.5, 1.1, -0.5, 1.0])[::order]
    places = 100 * PS + np.concatenate([[0.0], np.cumsum(moves)]) * LSB
    steps = interp.steps_lsb(places, PERIOD)
    assert steps == pytest.approx(moves)
    assert max(steps) == pytest.approx(2.5) and min(steps) == pytest.approx(-0.5)


def test_the_step_from_code_63_to_0_wraps_round_the_period():
    places = [PERIOD - 2 * PS, 0.5 * LSB - 2 * PS + 1.5 * PS]
    assert interp.steps_lsb(places, PERIOD) == pytest.approx([(0.5 * LSB + 1.5 * PS) / LSB])
    assert interp.steps_lsb([1 * PS, PERIOD - 1 * PS], PERIOD) == pytest.approx([-2 * PS / LSB])


def test_steps_need_finite_positions():
    with pytest.raises(MeasurementError):
        interp.steps_lsb([100 * PS], PERIOD)
    with pytest.raises(MeasurementError):
        interp.steps_lsb([100 * PS, math.nan], PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_known_bow(sign):
    # a half-wave bow of 0.7 LSB, whose mean over the turn is 0.7/pi, with either sign
    codes = np.arange(65)
    places = codes + sign * 0.7 * np.maximum(np.sin(2 * np.pi * codes / 64), 0) + 3.0
    inl, code, turns = interp.inl_lsb(np.diff(places))
    assert inl == pytest.approx(0.7 * (1 - 1 / math.pi), abs=2e-3)
    assert code == 16
    assert turns == pytest.approx(1.0)


def test_inl_of_a_straight_clock_is_zero_and_counts_the_turn():
    assert interp.inl_lsb(np.ones(64)) == pytest.approx((0.0, 0, 1.0))
    assert interp.inl_lsb(np.full(64, 2.0))[2] == pytest.approx(2.0)


@pytest.mark.parametrize("steps", [np.ones(63), np.append(np.ones(63), math.nan)])
def test_inl_needs_a_whole_turn_of_steps(steps):
    with pytest.raises(MeasurementError):
        interp.inl_lsb(steps)


def test_phase_mean_across_the_end_of_the_period():
    assert interp.phase_mean([PERIOD - 2 * PS, 4 * PS], PERIOD) == pytest.approx(1 * PS, abs=1e-15)
    with pytest.raises(MeasurementError):
        interp.phase_mean([], PERIOD)


# WHOLE RUN ANALYSIS

def step_wave(places, changes, line_error=0.0, drop_iclk=False):
    """A code step run's waveform: taps and iclk as ramps through half their supply at the given times."""
    time = np.arange(0, changes[-1] + 3 * PERIOD, 1 * PS)
    period_count = np.floor((time - 0.3e-9) / PERIOD)
    def clock(edges):
        values = np.zeros_like(time)
        for edge in edges:
            values = np.where((time >= edge - 5 * PS) & (time < edge + PERIOD / 2), np.clip((time - edge + 5 * PS) / 10e-12, 0, 1), values)
        return values
    tap0 = 0.3e-9 + np.arange(int(period_count.max()) + 2) * PERIOD
    wave = {"time": time, "vreg": np.full_like(time, 0.5)}
    wave["xphases.tap_p0"] = 0.5 * clock(tap0)
    wave["xphases.tap_p1"] = 0.5 * clock(tap0 + PERIOD / 8)
    wave["xphases.tap_p8"] = 0.5 * clock(tap0 + PERIOD + line_error)
    iclk = []
    for index, (start, end) in enumerate(zip(changes, [*changes[1:], time[-1]])):
        iclk += [edge for edge in tap0 + places[index] if start <= edge < end]
    if not drop_iclk:
        wave["iclk"] = 0.7 * clock(iclk)
    return wave


def test_a_step_run_gives_each_code_its_position():
    places = [100 * PS, 104 * PS, 108 * PS]
    changes = [0.0, 3.2e-9, 3.2e-9 + 2 * PERIOD]
    stop = changes[-1] + 2 * PERIOD + PERIOD / 8
    found, errors, supply = interp.analyse_steps(step_wave(places, changes, line_error=1 * PS), changes, stop, PERIOD, 0.7)
    assert found == pytest.approx(places, abs=0.01 * PS)
    assert errors == pytest.approx(np.full(len(errors), 1 * PS), abs=0.01 * PS)
    assert supply == pytest.approx(0.5)


def test_a_step_run_without_iclk_fails():
    changes = [0.0, 3.2e-9, 3.2e-9 + 2 * PERIOD]
    with pytest.raises(MeasurementError):
        interp.analyse_steps(step_wave([100 * PS] * 3, changes, drop_iclk=True), changes, changes[-1] + 2 * PERIOD, PERIOD, 0.7)
