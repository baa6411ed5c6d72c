from pathlib import Path

import numpy as np
import pytest

from ulutaps.monitor import (cycles, interleaved, load_cells, monitor_deck, offsets_for, onset, onsets, readings,
                             search, seed_magnitudes, settings, stage_delay, summary, trim, wrong_side)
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


# ERROR STEPS

def test_interleaved_steps_give_each_sign_in_turn():
    assert interleaved([5, 6]) == [5, -5, 6, -6]


def test_seed_steps_lie_about_the_nominal_onset():
    assert seed_magnitudes(9.2 * PS, 10.1 * PS, step=1 * PS, reach=2) == pytest.approx([8 * PS, 9 * PS, 10 * PS,
                                                                                         11 * PS, 12 * PS])
    assert seed_magnitudes(0.0, 1 * PS, step=1 * PS, reach=3) == pytest.approx([1 * PS, 2 * PS, 3 * PS])


def test_seed_steps_need_a_nominal_onset():
    with pytest.raises(MeasurementError):
        seed_magnitudes(14 * PS, np.inf)


def test_offsets_settle_at_zero_error_first():
    assert offsets_for(120 * PS, [5 * PS, -5 * PS], settle=2) == pytest.approx([120 * PS, 120 * PS, 125 * PS, 115 * PS])


# HELD CODE AND LOCK SUPPLY

@pytest.mark.parametrize("target, code", [(31.25 * PS, 7), (20 * PS, 0), (40 * PS, 15), (28.5 * PS, 4)])
def test_search_finds_the_first_code_that_reaches_the_target(target, code):
    delays = {c: (25 + c * 1.0) * PS for c in range(16)}
    asked = []

    def delay_at(c):
        asked.append(c)
        return delays[c]

    assert search(delay_at, target) == (code, pytest.approx(delays[code]))
    assert len(asked) <= 5


def test_search_fails_when_no_code_reaches_the_target():
    with pytest.raises(MeasurementError):
        search(lambda c: (20 + c * 0.1) * PS, 31.25 * PS)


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
    deck = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, [120 * PS] * 4, seed=1)
    loads = deck[deck.index(".subckt reference_buffer_load"):]
    core = deck[:deck.index(".subckt reference_buffer_load")]
    assert "delvtrand" not in loads
    assert core.count("delvtrand") > 10
    assert "xmonitor_early monitor_early phase0 phase_b0 mon_early" in deck
    other = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, [120 * PS] * 4, seed=2)
    assert other != deck


def test_a_deck_without_mismatch_draws_nothing_and_steps_the_tap_edge():
    deck = monitor_deck("header.spice", CELLS, PERIOD, 8, 0.5, [120 * PS, 125 * PS], seed=None)
    assert "delvtrand" not in deck
    drive = next(line for line in deck.splitlines() if line.startswith("vdrive_p"))
    times = [float(word) for word in drive[drive.index("(") + 1:-1].split()[0::2]]
    rises = [times[k] for k in (2, 6)]  # the point at the end of each rising edge
    assert rises[1] - rises[0] == pytest.approx(PERIOD + 5 * PS)
