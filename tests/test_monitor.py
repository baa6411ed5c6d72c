import subprocess
from pathlib import Path

import numpy as np
import pytest

from ulutaps import monitor
from ulutaps.monitor import (MOVE_AT, SEED_PROBES, SEED_STEP, Plan, centre, corner_steps, cycles,
                             drive_lines, load_cells, monitor_deck, onset, onsets, readings, held_point, search_lines,
                             settings, stage_delay, summary, trim, wrong_side)
from ulutaps.runs import stepped_run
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
    time = np.arange(0, start + (len(errors) + 2) * PERIOD, 0.5 * PS)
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
    table = cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9, len(RAMP))
    assert table["error"] == pytest.approx(RAMP, abs=0.05 * PS)
    assert list(table["early"]) == list(RAMP < -WINDOW)
    assert list(table["late"]) == list(RAMP < WINDOW)


def test_onsets_of_a_known_window_in_both_signs():
    found = onsets(cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9, len(RAMP)))
    late_clear, late_flag, late_reversals = found["late"]
    early_clear, early_flag, early_reversals = found["early"]
    assert late_clear == pytest.approx(10 * PS, abs=0.05 * PS)
    assert late_flag == pytest.approx(11 * PS, abs=0.05 * PS)
    assert early_clear == pytest.approx(10 * PS, abs=0.05 * PS)
    assert early_flag == pytest.approx(11 * PS, abs=0.05 * PS)
    assert late_reversals == early_reversals == 0
    assert wrong_side(cycles(monitor_wave(RAMP), PERIOD, VDD, 0.9e-9, len(RAMP))) == 0


def test_an_uneven_window_gives_each_sign_its_own_onset():
    found = onsets(cycles(monitor_wave(RAMP, early_at=-6.5 * PS, late_at=13.5 * PS), PERIOD, VDD, 0.9e-9, len(RAMP)))
    assert found["late"][:2] == pytest.approx((13 * PS, 14 * PS), abs=0.05 * PS)
    assert found["early"][:2] == pytest.approx((6 * PS, 7 * PS), abs=0.05 * PS)


def test_swapped_monitor_clocks_flag_at_every_error():
    table = cycles(monitor_wave(RAMP, early_at=WINDOW, late_at=-WINDOW), PERIOD, VDD, 0.9e-9, len(RAMP))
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


# MISSING OR GARBLED INPUT

def test_a_missing_vector_fails():
    wave = monitor_wave(RAMP)
    del wave["mon_late"]
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9, len(RAMP))


def test_a_missing_phase_0_edge_fails():
    wave = monitor_wave(RAMP)
    time = wave["time"]
    wave["phase0"] = np.where((time > 3e-9) & (time < 3.3e-9), 0.0, wave["phase0"])
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9, len(RAMP))


def test_an_undecided_sampler_fails():
    wave = monitor_wave(RAMP)
    wave["mon_early"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        cycles(wave, PERIOD, VDD, 0.9e-9, len(RAMP))


def test_a_waveform_without_cycles_fails():
    with pytest.raises(MeasurementError):
        cycles(monitor_wave(RAMP), PERIOD, VDD, 1e-6, len(RAMP))


# SETTINGS FROM THE ENVIRONMENT

def test_settings_default_to_five_seeds_and_two_runs():
    assert settings({}) == ([1, 2, 3, 4, 5], 2)


def test_settings_read_the_seed_count_and_pool():
    seeds, pool = settings({"MONITOR_SEEDS": "20", "MONITOR_POOL": "3"})
    assert seeds == list(range(1, 21)) and pool == 3


@pytest.mark.parametrize("variables", [{"MONITOR_SEEDS": "0"}, {"MONITOR_SEEDS": "21"}, {"MONITOR_SEEDS": "five"},
                                       {"MONITOR_POOL": "-1"}, {"MONITOR_POOL": "1.5"}])
def test_settings_refuse_a_garbled_value(variables):
    with pytest.raises(MeasurementError):
        settings(variables)


# ONSET SEARCH

def test_a_plan_settles_then_takes_the_signs_in_turn():
    plan = Plan(10 * PS, 8 * PS, 3, settle=2)
    assert plan.cycles == 8
    assert [plan.sign_of(cycle) for cycle in range(plan.cycles)] == [0, 0, 1, -1, 1, -1, 1, -1]


def test_a_plan_without_probes_only_settles():
    plan = Plan(0.0, 0.0, 0)
    assert plan.cycles == 1
    assert search_lines(PERIOD, 100 * PS, VDD, plan)[-1] == "run"
    with pytest.raises(ValueError):
        Plan(0.0, 0.0, -1)


def test_the_centre_is_the_middle_of_an_onset():
    assert centre((9 * PS, 10 * PS, 0)) == pytest.approx(9.5 * PS)
    with pytest.raises(MeasurementError):
        centre((14 * PS, np.inf, 0))


def drive_table(line):
    inside = line[line.index("pwl(") + 4:]
    words = inside[:inside.index(")", inside.index("v(shift)") + 8)].split(",")[1:]
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_the_drive_rises_at_the_given_times_and_falls_half_a_period_later():
    lines = drive_lines(PERIOD, 0.5, [1e-9, 1e-9 + PERIOD])
    times, levels = drive_table(next(line for line in lines if line.startswith("bdrive_p")))
    assert levels == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    middles = [(times[k] + times[k + 1]) / 2 for k in (1, 3, 5, 7)]
    assert middles == pytest.approx([1e-9, 1e-9 + PERIOD / 2, 1e-9 + PERIOD, 1e-9 + 1.5 * PERIOD])
    assert "time - v(shift) * 1e-12" in lines[1] and "0.5 * pwl(" in lines[1]
    assert "0.5 * (1 - pwl(" in lines[2]


def search_deck(folder, late_onset, early_onset, plan):
    """A deck of ideal samplers with known onsets (ps) around the search, which records each cycle's shift."""
    latency = 100 * PS
    rises = [0.25e-9 + k * PERIOD + latency for k in range(plan.cycles)]
    lines = ["* search test", *drive_lines(PERIOD, VDD, rises),
             "cload_p tap_p8 0 1f", "cload_n tap_n8 0 1f",
             f"bmon_late mon_late 0 v = v(shift) > {late_onset} ? 0 : {VDD}",
             f"bmon_early mon_early 0 v = v(shift) < {-early_onset} ? {VDD} : 0",
             "rmon_late mon_late 0 1k", "rmon_early mon_early 0 1k",
             f".tran 1p {0.25e-9 + (plan.cycles + 0.5) * PERIOD + latency:.9g} 0 2p",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *search_lines(PERIOD, latency, VDD, plan), "wrdata shifts.txt shift", "quit", ".endc", ".end", ""]
    (folder / "search.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(folder / "shifts.txt", skiprows=1)
    reads = [rises[cycle] + MOVE_AT * PERIOD - 5 * PS for cycle in range(plan.settle, plan.cycles)]
    return np.interp(reads, data[:, 0], data[:, 1])


@pytest.mark.parametrize("late_onset, early_onset", [(7.3, 12.6), (12.6, 7.3)])
def test_the_search_closes_on_each_sign_s_own_onset(tmp_path, late_onset, early_onset):
    shifts = search_deck(tmp_path, late_onset, early_onset, Plan(10 * PS, 10 * PS, 6, first_step=4 * PS))
    late, early = shifts[0::2], -shifts[1::2]
    assert np.all(late > 0) and np.all(early > 0)
    assert max(late[late < late_onset]) == pytest.approx(late_onset, abs=0.25)
    assert min(late[late > late_onset]) == pytest.approx(late_onset, abs=0.25)
    assert max(early[early < early_onset]) == pytest.approx(early_onset, abs=0.25)
    assert min(early[early > early_onset]) == pytest.approx(early_onset, abs=0.25)


@pytest.mark.parametrize("late_onset, early_onset", [(11.7, 8.4), (8.4, 11.7)])
def test_the_seed_search_closes_within_its_five_cycles(tmp_path, late_onset, early_onset):
    plan = Plan(10 * PS, 10 * PS, SEED_PROBES, SEED_STEP)
    shifts = search_deck(tmp_path, late_onset, early_onset, plan)
    late, early = shifts[0::2], -shifts[1::2]
    assert late[0] == pytest.approx(10, abs=0.01) and early[0] == pytest.approx(10, abs=0.01)
    for found, onset_at in ((late, late_onset), (early, early_onset)):
        assert onset_at - 0.25 <= max(found[found < onset_at]) and min(found[found > onset_at]) <= onset_at + 0.25


def test_the_search_reaches_an_onset_far_from_its_centre(tmp_path):
    shifts = search_deck(tmp_path, 21.1, 1.8, Plan(10 * PS, 10 * PS, 6, first_step=4 * PS))
    late, early = shifts[0::2], -shifts[1::2]
    assert min(late[late > 21.1]) - max(late[late < 21.1]) <= 1.0  # three moves of 4 ps out, then 2 and 1
    assert min(early[early > 1.8]) - max(early[early < 1.8]) <= 1.0
    assert min(early) >= 0.5  # never past zero into the other sign


# STEPS

class Named:
    def __init__(self, name):
        self.name = name


def test_each_corner_tries_its_own_steps_in_turn():
    assert corner_steps(Named("tt")) == (2e-12,)
    assert corner_steps(Named("ss")) == (2e-12,)
    assert corner_steps(Named("ff")) == (1.6e-12, 1.25e-12)
    assert corner_steps(Named("tt"), head=True) == (4e-12, 2e-12)
    assert corner_steps(Named("ff"), head=True) == (2e-12, 1.25e-12)


def failing_runs(monkeypatch, failures):
    """timed_run stopped with each message of failures in turn, then going through at 7 s of CPU."""
    calls = []

    def timed_run(deck, log, minutes):
        calls.append(deck.read_text())
        if len(calls) <= len(failures):
            raise MeasurementError(failures[len(calls) - 1])
        return "", 7.0

    monkeypatch.setattr(monitor.runs, "timed_run", timed_run)
    return calls


def test_a_run_stopped_by_a_small_step_is_taken_again_at_the_next_step(tmp_path, monkeypatch):
    calls = failing_runs(monkeypatch, ["deck.sp: doAnalyses: TRAN:  Timestep too small; time = 3.72e-10"])
    assert stepped_run(tmp_path / "deck.sp", lambda step: f"step {step:g}", (1.6e-12, 1.25e-12), 1) == 7.0
    assert calls == ["step 1.6e-12", "step 1.25e-12"]


def test_other_failures_and_a_stop_at_the_last_step_are_not_retried(tmp_path, monkeypatch):
    calls = failing_runs(monkeypatch, ["deck.sp: the log is empty"])
    with pytest.raises(MeasurementError, match="empty"):
        stepped_run(tmp_path / "deck.sp", lambda step: f"step {step:g}", (1.6e-12, 1.25e-12), 1)
    assert len(calls) == 1
    calls = failing_runs(monkeypatch, ["timestep too small"] * 2)
    with pytest.raises(MeasurementError, match="too small"):
        stepped_run(tmp_path / "deck.sp", lambda step: f"step {step:g}", (1.6e-12, 1.25e-12), 1)
    assert len(calls) == 2


# HELD CODE AND LOCK SUPPLY

@pytest.mark.parametrize("period, code", [(250 * PS, 7), (200 * PS, 0), (320 * PS, 15), (228 * PS, 4)])
def test_the_held_point_is_the_first_code_that_reaches_the_period(period, code):
    delays = [(200 + c * 8.0) * PS for c in range(16)]
    supplies = [0.49 + c * 0.001 for c in range(16)]
    assert held_point(delays, supplies, period) == (code, pytest.approx(supplies[code]))


def test_the_held_point_fails_when_no_code_reaches_the_period():
    with pytest.raises(MeasurementError):
        held_point([(200 + c) * PS for c in range(16)], [0.5] * 16, 250 * PS)


@pytest.mark.parametrize("delays, supplies", [
    ([200 * PS] * 15, [0.5] * 15),                        # a code missing
    ([float("nan")] + [260 * PS] * 15, [0.5] * 16),        # an unread delay
    ([260 * PS] * 16, [0.0] * 16),                         # no supply read
])
def test_a_garbled_preset_sweep_fails(delays, supplies):
    with pytest.raises(MeasurementError):
        held_point(delays, supplies, 250 * PS)


def test_trim_finds_the_supply_of_a_known_delay():
    def delay_at(vreg):  # falls as vreg rises
        return 31.25 * PS * (0.52 / vreg) ** 1.5

    vreg, delay = trim(delay_at, 31.25 * PS, 0.50, delay_at(0.50))
    assert vreg == pytest.approx(0.52, abs=2e-3)
    assert delay == pytest.approx(31.25 * PS, abs=0.1 * PS)


def test_trim_that_cannot_reach_the_target_fails():
    with pytest.raises(MeasurementError):
        trim(lambda vreg: 40 * PS, 31.25 * PS, 0.50, 40 * PS)


def test_stage_delay_of_known_taps_in_both_orders():
    time = np.arange(0, 2e-9, 0.5 * PS)
    edges = 0.5e-9 + PERIOD * np.arange(5)
    tap0, tap1 = square(time, edges), square(time, edges + 31 * PS)
    wave = {"time": time, "tap_p0": tap0, "tap_p1": tap1}
    assert stage_delay(wave, PERIOD, VDD, 0.6e-9) == pytest.approx(31 * PS, abs=0.05 * PS)
    with pytest.raises(MeasurementError):
        stage_delay({"time": time, "tap_p0": tap1, "tap_p1": tap0}, PERIOD, VDD, 0.6e-9)


# DECKS

CELLS = (Path(__file__).parent / "cases" / "monitor_cells.spice").read_text()


def test_load_cells_are_merged_and_renamed():
    text = load_cells(CELLS, "_load")
    assert ".subckt sampler_load clk" in text and ".subckt delay_stage_load inp" in text
    assert ".subckt monitor_stage" not in text
    assert "m=2" in text


def test_load_cells_fail_on_a_missing_cell():
    with pytest.raises(MeasurementError):
        load_cells(CELLS.replace(".subckt sampler ", ".subckt nokit_sampler "), "_load")


def test_a_seed_draws_on_the_core_and_not_on_the_loads():
    plan = Plan(10 * PS, 10 * PS, 2)
    deck = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, 120 * PS, plan, VDD, seed=1)
    loads = deck[deck.index(".subckt reference_buffer_load"):]
    core = deck[:deck.index(".subckt reference_buffer_load")]
    assert "delvtrand" not in loads
    assert core.count("delvtrand") > 10
    assert "xmonitor_early monitor_early phase0 phase_b0 mon_early" in deck
    other = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, 120 * PS, plan, VDD, seed=2)
    assert other != deck


def test_a_deck_without_mismatch_draws_nothing_and_moves_the_drive_between_edges():
    plan = Plan(10 * PS, 10 * PS, 2)
    deck = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, 120 * PS, plan, VDD, seed=None)
    assert "delvtrand" not in deck
    times, _ = drive_table(next(line for line in deck.splitlines() if line.startswith("bdrive_p")))
    first_rise = (times[1] + times[2]) / 2
    assert first_rise == pytest.approx(0.25e-9 + 120 * PS)
    stops = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("stop when time >")]
    assert len(stops) == plan.cycles - 1
    assert stops[0] == pytest.approx(first_rise + MOVE_AT * PERIOD)
    assert np.diff(stops) == pytest.approx([PERIOD] * (len(stops) - 1))
