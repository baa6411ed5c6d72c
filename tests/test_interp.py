import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ulutaps import interp
from ulutaps.waveform import MeasurementError, crossings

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


# RECORDED TAPS

def tap_wave(shift, drift=0.0, span=5, edge=5 * PS):
    """Nine taps of 0.5 V with logistic edges, rising an eighth of a period apart from shift and high for
    55 % of the period."""
    time = np.arange(0, span * PERIOD, 0.7 * PS)
    wave = {"time": time, "vreg": np.full_like(time, 0.5) + drift * time / PERIOD}
    for k in range(9):
        since = (time - shift - k * PERIOD / 8 + 0.2 * PERIOD) % PERIOD - 0.2 * PERIOD
        rising = 0.5 * (1 + np.tanh(since / (2 * edge)))
        falling = 0.5 * (1 + np.tanh((0.55 * PERIOD - since) / (2 * edge)))
        wave[f"xphases.tap_p{k}"] = 0.5 * rising * falling
    return wave


@pytest.mark.parametrize("shift", [37 * PS, 113 * PS, 0.0])
def test_the_recorded_taps_keep_their_phases(shift):
    grid, record = interp.recorded_period(tap_wave(shift), 3 * PERIOD, PERIOD, [*interp.TAPS, "vreg"])
    assert grid[0] == 0 and grid[-1] == pytest.approx(PERIOD)
    zero = interp.tap_phase(grid, record, 0)
    assert interp.wrapped(zero - shift, PERIOD) == pytest.approx(0, abs=0.1 * PS)
    for k in range(1, 9):
        assert interp.wrapped(interp.tap_phase(grid, record, k) - zero - k * PERIOD / 8, PERIOD) == pytest.approx(0, abs=0.1 * PS)


def test_the_record_repeats_without_a_jump():
    grid, record = interp.recorded_period(tap_wave(40 * PS, drift=0.01), 3 * PERIOD, PERIOD, ["vreg"])
    assert record["vreg"][-1] == pytest.approx(record["vreg"][0])
    assert record["vreg"][0] == pytest.approx(0.53)


def test_a_record_beyond_the_run_fails():
    with pytest.raises(MeasurementError):
        interp.recorded_period(tap_wave(40 * PS), 4.5 * PERIOD, PERIOD, ["vreg"])
    with pytest.raises(MeasurementError):
        interp.recorded_period(tap_wave(40 * PS), PERIOD, PERIOD, ["xphases.tap_p9"])


def test_a_tap_that_does_not_switch_fails():
    grid, record = interp.recorded_period(tap_wave(40 * PS), PERIOD, PERIOD, [*interp.TAPS, "vreg"])
    record["xphases.tap_p3"] = np.full_like(grid, 0.1)
    with pytest.raises(MeasurementError):
        interp.tap_phase(grid, record, 3)


def test_a_fourier_record_rebuilds_the_taps_and_keeps_their_edges():
    grid, record = interp.recorded_period(tap_wave(40 * PS), PERIOD, PERIOD, [*interp.TAPS, "vreg"])
    mean, terms = interp.fourier_terms(grid, record["xphases.tap_p3"])
    assert mean == pytest.approx(0.5 * 0.55, abs=2e-3)
    assert len(terms) % interp.HARMONIC_STEP == 0
    rebuilt = mean + sum(size * np.cos(2 * np.pi * k * grid / PERIOD + phase) for k, (size, phase) in enumerate(terms, 1))
    assert np.max(np.abs(rebuilt - record["xphases.tap_p3"])) <= interp.RECORD_TOLERANCE
    edge = crossings_of(grid, rebuilt - 0.25)
    assert interp.wrapped(edge - 40 * PS - 3 * PERIOD / 8, PERIOD) == pytest.approx(0, abs=0.05 * PS)


def crossings_of(grid, values):
    found = crossings(grid, values, 0.0, "rise")
    assert len(found) == 1
    return found[0]


def test_a_record_with_a_jump_is_beyond_the_harmonics():
    grid = np.linspace(0, PERIOD, 501)
    with pytest.raises(MeasurementError):
        interp.fourier_terms(grid, np.where(grid < PERIOD / 2, 0.0, 0.5) + 1e-3 * np.arange(501) % 2)


def test_the_repeated_source_ramps_and_then_repeats_the_record():
    grid = np.linspace(0, PERIOD, 501)
    values = 0.3 + 0.1 * np.cos(2 * np.pi * grid / PERIOD + 0.5)
    text = interp.repeated_source("tap1", "tap_source1", grid, values, 0.2e-9)
    lines = text.splitlines()
    assert lines[0] == "btap1 tap_source1 0 v = min(time/2e-10, 1) * (0.3"
    assert len(lines) == 1 + interp.HARMONIC_STEP and lines[-1].endswith(")")
    assert lines[1].startswith("+ +0.1*cos(2.5132741e+10*(time-2e-10)+0.500000)")


def held_wave(shift, position, span=24):
    """A held loop's waveform as the in-lock deck writes it: the taps of tap_wave under the DUT's name and
    iclk rising position after each tap 0 edge on vdd 0.7 V."""
    wave = tap_wave(shift, span=span)
    held = {"time": wave["time"], "xdut.vreg": wave["vreg"], "vdd#branch": np.zeros_like(wave["time"])}
    held |= {f"xdut.{name}": wave[name] for name in interp.TAPS}
    since = (wave["time"] - shift - position) % PERIOD
    held["iclk"] = np.where(since < PERIOD / 2, 0.7, 0.0)
    return held


@pytest.mark.parametrize("shift, position", [(37 * PS, 60 * PS), (180 * PS, 230 * PS)])
def test_the_lock_record_keeps_the_taps_and_the_held_position(shift, position):
    grid, record, places = interp.lock_record(held_wave(shift, position), PERIOD, 0.7)
    assert sorted(record) == sorted([*interp.TAPS, "vreg"])
    end = interp.in_lock.step_time(PERIOD)
    assert interp.wrapped(interp.tap_phase(grid, record, 0) - (shift - end), PERIOD) == pytest.approx(0, abs=0.1 * PS)
    assert interp.wrapped(interp.tap_phase(grid, record, 8) - interp.tap_phase(grid, record, 0), PERIOD) == pytest.approx(0, abs=0.1 * PS)
    assert len(places) == 2
    assert places == pytest.approx(np.full(2, position), abs=0.5 * PS)


def test_a_lock_record_past_the_run_or_without_iclk_fails():
    with pytest.raises(MeasurementError):
        interp.lock_record(held_wave(37 * PS, 60 * PS, span=18), PERIOD, 0.7)
    wave = held_wave(37 * PS, 60 * PS)
    wave["iclk"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        interp.lock_record(wave, PERIOD, 0.7)
    del wave["iclk"]
    with pytest.raises(MeasurementError):
        interp.lock_record(wave, PERIOD, 0.7)


# CODE SCHEDULE AND EDGES

@pytest.mark.parametrize("cycles", [1, 2])
def test_the_schedule_moves_one_lsb_a_code_through_the_wrap(cycles):
    changes, edges = interp.code_schedule([62, 63, 0, 1], PERIOD, 3e-9, cycles=cycles)
    assert np.diff(edges) == pytest.approx(np.full(3, cycles * PERIOD + LSB))
    assert changes[0] == 0
    assert np.array(changes[1:]) == pytest.approx(np.array(edges[:-1]) + PERIOD / 8)


def test_the_first_expected_edge_comes_after_the_warm_up():
    edge = interp.first_expected(PERIOD, 112 * PS, 150 * PS, 3e-9)
    assert 3e-9 <= edge < 3e-9 + PERIOD
    assert interp.wrapped(edge - interp.line.RAMP - 262 * PS, PERIOD) == pytest.approx(0, abs=1e-16)


def test_replayed_tap_0_edges_repeat_from_the_end_of_the_ramp():
    edges = interp.tap0_edges(40 * PS, 2e-9, PERIOD)
    assert edges[0] == pytest.approx(interp.line.RAMP + 40 * PS)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, PERIOD))
    assert edges[-1] > 2e-9


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_parts_share_their_end_codes(count):
    runs = interp.parts([*range(64), 0], count)
    assert len(runs) == count
    assert runs[0][0] == 0 and runs[-1][-1] == 0
    assert all(first[-1] == second[0] for first, second in zip(runs, runs[1:]))
    assert sum(len(run) - 1 for run in runs) == 64


def test_runs_at_once_from_the_environment():
    assert interp.runs_at_once({}) == 1
    assert interp.runs_at_once({interp.RUNS_VARIABLE: "1"}) == 1
    for text in ("0", "9", "two", ""):
        with pytest.raises(MeasurementError):
            interp.runs_at_once({interp.RUNS_VARIABLE: text})


def test_measured_edges_are_the_last_of_each_code():
    changes, edges = interp.code_schedule([5, 6, 7], PERIOD, 1e-9, cycles=2)
    stop = edges[-1] + PERIOD / 8
    clock = np.sort(np.concatenate([edges, np.array(edges[1:]) - PERIOD - 2 * PS]))
    assert interp.measured_edges(clock, changes, stop, PERIOD, cycles=2) == pytest.approx(edges)


def test_a_single_cycle_code_takes_its_only_edge():
    changes, edges = interp.code_schedule([5, 6, 7], PERIOD, 1e-9, cycles=1)
    stop = edges[-1] + PERIOD / 8
    assert interp.measured_edges(np.array(edges), changes, stop, PERIOD, cycles=1) == pytest.approx(edges)


@pytest.mark.parametrize("cycles", [1, 2])
def test_a_code_without_an_edge_in_its_last_cycle_fails(cycles):
    changes, edges = interp.code_schedule([5, 6, 7], PERIOD, 1e-9, cycles=cycles)
    stop = edges[-1] + PERIOD / 8
    # code 6 has only an edge a quarter period after its change, which is no edge of its last cycle
    late = np.array([edges[0], changes[1] + PERIOD / 4, edges[2]])
    with pytest.raises(MeasurementError):
        interp.measured_edges(late, changes, stop, PERIOD, cycles=cycles)
    with pytest.raises(MeasurementError):
        interp.measured_edges(np.array(edges[:2]), changes, stop, PERIOD, cycles=cycles)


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


def test_wrapped_differences_stay_within_half_a_period():
    assert interp.wrapped(PERIOD - 2 * PS, PERIOD) == pytest.approx(-2 * PS)
    assert interp.wrapped(3 * PS, PERIOD) == pytest.approx(3 * PS)
