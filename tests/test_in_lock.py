import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ulutaps.in_lock import (FAST_STEP, REFERENCE_AT, RESPONSE_CYCLES, STEP, STEP_SHARE, analyse, analyse_held,
                              closed_loop_bandwidth, control_levels, correction_kernel, crossings_past, cycles_before, deck,
                              deck_body, enable_time, fit_response, held_body, held_stop, line_counts, loop_response,
                              max_step, overshoot, reference_pwl, response_figures, step_correction, step_time, stop_time)
from ulutaps.waveform import MeasurementError

PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7


# CONTROL LEVELS

def test_control_levels_hold_the_code_and_release_the_preset():
    levels = control_levels(11)
    assert [levels[f"code[{k}]"] for k in range(4)] == [1, 1, 0, 1]
    assert levels["preset"] == 0


def test_control_levels_decode_the_interpolator_as_the_logic_does():
    zero = control_levels(0, icode=0)
    assert [zero[f"select_even[{k}]"] for k in range(4)] == [1, 0, 0, 0]
    assert [zero[f"select_odd[{k}]"] for k in range(4)] == [1, 0, 0, 0]
    assert sum(zero[f"weight[{k}]"] for k in range(8)) == 0
    odd_sector = control_levels(0, icode=8 + 3)  # sector 1: the even side moves on, 8 - 3 units on odd
    assert [odd_sector[f"select_even[{k}]"] for k in range(4)] == [0, 1, 0, 0]
    assert sum(odd_sector[f"weight[{k}]"] for k in range(8)) == 5


# TIMING AND STIMULUS

def test_cycles_in_lock_at_each_rate_end():
    assert cycles_before(1 / 4e9) == 8
    assert cycles_before(1 / 2.5e9) == 5


def test_step_falls_on_a_launch_after_the_cycles_in_lock():
    period = 1 / 4e9
    launches = (step_time(period) - REFERENCE_AT) / period
    assert launches == pytest.approx(round(launches), abs=1e-6)
    assert step_time(period) - enable_time(period) == pytest.approx((cycles_before(period) + 0.25) * period)
    assert stop_time(period) - step_time(period) == pytest.approx((RESPONSE_CYCLES + 1) * period)


def test_largest_time_step_only_eased_at_ff():
    assert max_step("ff") == FAST_STEP
    assert max_step("tt") == STEP and max_step("ss") == STEP
    assert STEP == 2e-12 and FAST_STEP < STEP


def test_deck_takes_klu_and_the_step_given():
    body = deck_body(VDD, PERIOD, 9, 0.2735, step=FAST_STEP)
    assert ".options klu method=trap rshunt=1e9" in body.splitlines()
    tran = [line for line in body.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 1p {stop_time(PERIOD):.6g} 0 {FAST_STEP:.3g} uic"]


def rises(source):
    values = [float(number) if "{" not in number else None for number in re.findall(r"[\d.e+-]+|\{vdd\}", source.split("pwl(")[1])]
    times, levels = values[0::2], values[1::2]
    return [times[k] for k in range(1, len(times)) if levels[k] is None and levels[k - 1] == 0]


def test_reference_moves_only_the_edges_from_the_step_on():
    source = reference_pwl(PERIOD, 0.3e-9, 0.3e-9 + 6 * PERIOD, 0.3e-9 + 3 * PERIOD, 25 * PS)
    edges = np.array(rises(source))
    expected = 0.3e-9 + np.arange(6) * PERIOD + 15 * PS + np.where(np.arange(6) >= 3, 25 * PS, 0.0)
    assert edges == pytest.approx(expected, abs=1e-15)


def test_reference_fails_on_a_bad_period_or_stop():
    with pytest.raises(MeasurementError):
        reference_pwl(0.0, 0.0, 1e-9, 0.5e-9, PS)
    with pytest.raises(MeasurementError):
        reference_pwl(PERIOD, 1e-9, 0.5e-9, 0.5e-9, PS)


# MISMATCH

CELLS = """.subckt pair a b vdd vss
Mtop b a vdd vdd pmos_lvt l=20n nfin=2
Mbottom b a vss vss nmos_lvt l=20n nfin=2
.ends pair
"""


def fake_corner(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(CELLS)
    header.write_text("* header\n")
    return SimpleNamespace(netlist=netlist, header=header, name="tt", wire_scale=1.0,
                           deck=lambda title, body: f"{title} merged\n{body}\n.end\n")


def test_deck_at_a_seed_draws_every_transistor(tmp_path, monkeypatch):
    monkeypatch.setattr("ulutaps.in_lock.LEVELS", [])
    corner = fake_corner(tmp_path)
    text = deck(corner, "* held loop", "xone in out vdd 0 pair\nxtwo out in vdd 0 pair\n.tran 1p 1n", seed=3)
    devices = [line for line in text.splitlines() if "delvtrand=" in line]
    assert len(devices) == 4  # a copy of the pair for each instance
    assert all(line.startswith(("xone", "xtwo")) or line[0] in "Mm" for line in devices)
    draws = {float(line.split("delvtrand=")[1]) for line in devices}
    assert len(draws) == 4
    again = deck(corner, "* held loop", "xone in out vdd 0 pair\nxtwo out in vdd 0 pair\n.tran 1p 1n", seed=3)
    assert again == text
    assert deck(corner, "* held loop", "xone in out vdd 0 pair", seed=4) != deck(corner, "* held loop", "xone in out vdd 0 pair", seed=3)


def test_deck_at_a_seed_draws_the_dll_as_its_blocks_alone(tmp_path, monkeypatch):
    monkeypatch.setattr("ulutaps.in_lock.LEVELS", [])
    corner = fake_corner(tmp_path)
    dll = ".subckt chip in out vdd vss\nxone in out vdd vss pair\n.ends chip\nxdut in out vdd 0 chip\n"
    alone = deck(corner, "* block", "xone in out vdd 0 pair", seed=3)
    whole = deck(corner, "* held loop", dll, seed=3)
    drawn = lambda text: sorted(line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand=" in line)
    assert drawn(whole) == drawn(alone) and len(drawn(alone)) == 2


def test_deck_without_a_seed_takes_the_merged_cells(tmp_path):
    text = deck(fake_corner(tmp_path), "* held loop", "xone in out vdd 0 pair")
    assert "merged" in text and "delvtrand" not in text


def test_deck_fails_on_a_seed_outside_the_set(tmp_path, monkeypatch):
    monkeypatch.setattr("ulutaps.in_lock.LEVELS", [])
    with pytest.raises(MeasurementError):
        deck(fake_corner(tmp_path), "* held loop", "xone in out vdd 0 pair", seed=0)


# LINE COUNTS

def test_line_counts_of_a_line_one_period_long():
    reference = np.arange(12) * PERIOD
    counts = line_counts(reference, reference + PERIOD / 8 + 0.5 * PS, PERIOD)
    assert counts == pytest.approx(np.full(12, 1 + 4 / 250))


def test_line_counts_tell_two_periods_and_a_half_from_one():
    reference = np.arange(12) * PERIOD
    assert np.round(line_counts(reference, reference + PERIOD / 4, PERIOD)) == pytest.approx(np.full(12, 2))
    assert line_counts(reference, reference + PERIOD / 16, PERIOD) == pytest.approx(np.full(12, 0.5))


def test_line_counts_fail_without_edges():
    with pytest.raises(MeasurementError):
        line_counts([], [1e-9], PERIOD)
    with pytest.raises(MeasurementError):
        line_counts([1e-9], [0.5e-9], PERIOD)


# STEP RESPONSE

def synthetic(taps, slow=0.0, ratio=0.0, step=25 * PS, cycles=RESPONSE_CYCLES + 2, first=0.0):
    """Errors of the fitted loop's own form: the edge before the step, the step's edge, then the response."""
    return loop_response(correction_kernel(taps, slow, ratio, cycles), first, 0.0, step, cycles)


def test_first_order_loop_response():
    x = synthetic([0.3, 0.0, 0.0], cycles=6)
    assert x / PS == pytest.approx([0, -25, 7.5, 5.25, 3.675, 2.5725])


@pytest.mark.parametrize("taps, slow, ratio", [([0.3, 0, 0], 0.0, 0.0), ([0.0, 0.3, 0.0], 0.0, 0.0),
                                               ([0.05, 0.2, 0.15], -0.05, 0.7)])
def test_fit_recovers_the_correction(taps, slow, ratio):
    x = synthetic(taps, slow, ratio)
    fit, model = fit_response(x, 25 * PS)
    assert fit["taps"] == pytest.approx(taps, abs=1e-6)
    assert fit["slow"] == pytest.approx(slow, abs=1e-6)
    assert model == pytest.approx(x, abs=1e-18)


def test_fit_fails_on_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        fit_response([0, -25 * PS, 5 * PS, 4 * PS, 3 * PS], 25 * PS)
    garbled = synthetic([0.3, 0, 0])
    garbled[4] = math.nan
    with pytest.raises(MeasurementError):
        fit_response(garbled, 25 * PS)
    with pytest.raises(MeasurementError):
        fit_response(synthetic([0.3, 0, 0]), 0.0)


def first_order(a):
    return {"taps": [a, 0.0, 0.0], "slow": 0.0, "ratio": 0.0, "gain": a}


@pytest.mark.parametrize("a", [0.05, 0.1, 0.3])
def test_bandwidth_of_a_first_order_loop(a):
    fref = 4e9
    bandwidth, peaking = closed_loop_bandwidth(first_order(a), fref)
    exact = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a))) * fref / (2 * math.pi)
    assert bandwidth == pytest.approx(exact, rel=0.002)
    assert peaking == pytest.approx(0.0, abs=0.05)


def test_bandwidth_near_the_first_order_estimate_for_a_small_gain():
    assert closed_loop_bandwidth(first_order(0.05), 4e9)[0] == pytest.approx(0.05 * 4e9 / (2 * math.pi), rel=0.05)


def test_latency_peaks_the_tracking():
    late = {"taps": [0.0, 0.5, 0.0], "slow": 0.0, "ratio": 0.0, "gain": 0.5}
    assert closed_loop_bandwidth(late, 4e9)[1] == pytest.approx(3.0, abs=0.1)


def test_bandwidth_fails_for_an_unstable_or_wrong_signed_loop():
    with pytest.raises(MeasurementError):
        closed_loop_bandwidth({"taps": [0.0, 0.0, 1.2], "slow": 0.0, "ratio": 0.0, "gain": 1.2}, 4e9)
    with pytest.raises(MeasurementError):
        closed_loop_bandwidth(first_order(-0.2), 4e9)


def test_overshoot_and_crossings_either_sign():
    response = np.array([2, 10, 6, 1, -2, -1, 0.2]) * PS
    for sign in (1, -1):
        assert overshoot(sign * response) == pytest.approx(0.2)
        assert crossings_past(sign * response, 0.5 * PS) == 1
    assert overshoot(np.array([1, 10, 5, 2]) * PS) == 0.0


def test_bandwidth_quoted_for_a_response_of_the_fitted_shape():
    figures, reason = response_figures(synthetic([0.1, 0.25, 0.0]), 25 * PS, 4e9, 0.1 * PS)
    assert reason == ""
    assert figures["gain_per_cycle"] == pytest.approx(0.35, abs=1e-6)
    assert figures["bandwidth_mhz"] > 0 and figures["bw_ratio"] == pytest.approx(figures["bandwidth_mhz"] * 1e6 / 4e9)


def test_bandwidth_withheld_for_ringing_the_fit_cannot_follow():
    x = synthetic([0.3, 0.0, 0.0])
    x[2:] += 4 * PS * np.cos(np.pi * np.arange(len(x) - 2))
    figures, reason = response_figures(x, 25 * PS, 4e9, 0.1 * PS)
    assert reason and "bandwidth_mhz" not in figures


def test_bandwidth_withheld_for_a_response_lost_in_noise():
    figures, reason = response_figures(synthetic([0.01, 0.0, 0.0]), 25 * PS, 4e9, 0.5 * PS)
    assert "noise" in reason and "bandwidth_mhz" not in figures


# HELD RUN

def clock(time, rises, high=PERIOD / 2, edge=2 * PS):
    """A clock rising at each of rises, through VDD/2 exactly there."""
    values = np.zeros_like(time)
    for rise in rises:
        values = np.maximum(values, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + high - time) / edge + 0.5, 0, 1))
    return values * VDD


def held_wave(errors, vctrl_sign=1.0, offset=0.0):
    """The held run's probes: tap 8 behind each reference edge after the pump starts by errors, and vctrl
    moving as a loop moves it, up while tap 8 is late."""
    time = np.arange(0, stop_time(PERIOD) + 2 * PERIOD, 0.5 * PS)
    reference = REFERENCE_AT + np.arange(int(time[-1] / PERIOD) + 1) * PERIOD + offset
    enable = enable_time(PERIOD)
    late = np.zeros(len(reference))
    after = np.flatnonzero(reference > enable)
    late[after[:len(errors)]] = errors
    late[after[len(errors):]] = errors[-1]
    # the pump moves vctrl just after each edge, by the error about the error in lock
    moves = np.concatenate([[0.0], vctrl_sign * 1e-3 * np.cumsum(late - late[after[0]]) / PS])
    vctrl = 0.3 + moves[np.searchsorted(reference + 20 * PS, time)]
    return {"time": time, "xdut.clock_ls": clock(time, reference), "phase0": clock(time, reference + late),
            "phase1": clock(time, reference + PERIOD / 8), "vctrl": vctrl,
            "xdut.vreg": np.full(len(time), 0.55), "vdd#branch": np.full(len(time), -2e-3)}


def held_errors(in_lock_error):
    before = cycles_before(PERIOD)
    response = synthetic([0.1, 0.25, 0.0], step=STEP_SHARE * PERIOD)
    return np.concatenate([np.full(before - 1, in_lock_error), in_lock_error + response])


@pytest.mark.parametrize("in_lock_error", [-1.8 * PS, 2.4 * PS])
def test_held_run_figures(in_lock_error):
    figures, reason = analyse(held_wave(held_errors(in_lock_error)), PERIOD, VDD)
    assert figures["last_error_ps"] == pytest.approx(in_lock_error / PS, abs=0.01)
    assert figures["settled"] == 1.0 and figures["right_count"] == 1.0
    assert figures["right_correction"] == 1.0 and figures["locked"] == 1.0
    assert figures["power_mw"] == pytest.approx(1.4, abs=1e-6)
    assert reason == "" and figures["step_gain_per_cycle"] == pytest.approx(0.35, abs=0.02)


def test_held_run_with_vctrl_moving_the_wrong_way_is_not_locked():
    figures, _ = analyse(held_wave(held_errors(0.5 * PS), vctrl_sign=-1.0), PERIOD, VDD)
    assert figures["right_correction"] == 0.0 and figures["locked"] == 0.0


def test_held_run_fails_where_the_step_is_missing():
    errors = held_errors(0.5 * PS)
    errors[cycles_before(PERIOD)] = 0.5 * PS
    with pytest.raises(MeasurementError):
        analyse(held_wave(errors), PERIOD, VDD)


def test_held_run_fails_when_cut_short():
    wave = held_wave(held_errors(0.5 * PS))
    keep = wave["time"] < step_time(PERIOD) + 2 * PERIOD
    with pytest.raises(MeasurementError):
        analyse({name: values[keep] for name, values in wave.items()}, PERIOD, VDD)


def held_only(wave):
    """A held run cut where the step would start, as held_body stops it."""
    keep = wave["time"] <= held_stop(PERIOD)
    return {name: values[keep] for name, values in wave.items()}


@pytest.mark.parametrize("in_lock_error", [-1.8 * PS, 2.4 * PS])
def test_held_run_without_the_step(in_lock_error):
    errors = held_errors(in_lock_error)
    errors[cycles_before(PERIOD) - 2] += 0.3 * PS
    figures = analyse_held(held_only(held_wave(errors)), PERIOD, VDD)
    assert figures["last_error_ps"] == pytest.approx(in_lock_error / PS + 0.1, abs=0.01)
    assert figures["last_spread_ps"] == pytest.approx(0.3, abs=0.01) and figures["settled"] == 1.0
    assert figures["locked"] == 1.0 and figures["power_mw"] == pytest.approx(1.4, abs=1e-6)
    assert not any(name.startswith("step_") or name == "right_correction" for name in figures)


def test_held_run_without_the_step_spreading_is_not_settled():
    errors = held_errors(0.5 * PS)
    errors[cycles_before(PERIOD) - 1] -= 0.6 * PS
    assert analyse_held(held_only(held_wave(errors)), PERIOD, VDD)["settled"] == 0.0


def test_held_run_without_the_step_counts_a_long_line():
    wave = held_only(held_wave(held_errors(0.5 * PS)))
    wave["phase1"] = clock(wave["time"], REFERENCE_AT + np.arange(40) * PERIOD + 3 * PERIOD / 8)
    figures = analyse_held(wave, PERIOD, VDD)
    assert figures["count_max"] == 3.0 and figures["locked"] == 0.0


def test_held_run_without_the_step_fails_when_cut_short():
    wave = held_only(held_wave(held_errors(0.5 * PS)))
    keep = wave["time"] < held_stop(PERIOD) - 2 * PERIOD
    with pytest.raises(MeasurementError):
        analyse_held({name: values[keep] for name, values in wave.items()}, PERIOD, VDD)


def test_held_deck_stops_before_the_step():
    corner = SimpleNamespace(vdd=VDD, name="tt")
    body = held_body(corner, PERIOD, 9, 0.2735)
    stop = float(next(line for line in body.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(step_time(PERIOD), rel=1e-6)
    source = next(line for line in body.splitlines() if line.startswith("vsource"))
    rises = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[2::8]]
    assert np.allclose(np.diff(rises), PERIOD)


def test_step_correction_either_way():
    errors = np.array([0.2, 0.1, -25, 0.5, 7, 6, 3, 1, 0.4, 0.2]) * PS
    down = np.array([0.3, 0.3, 0.3, 0.29, 0.29, 0.295, 0.298, 0.3, 0.3, 0.3])
    assert step_correction(errors, down, 0.15 * PS, 2, 25 * PS)
    assert not step_correction(errors, 0.6 - down, 0.15 * PS, 2, 25 * PS)
    for stuck in (7 * PS, -7 * PS):
        held = errors.copy()
        held[-3:] = stuck
        assert not step_correction(held, down, 0.15 * PS, 2, 25 * PS)
    with pytest.raises(MeasurementError):
        step_correction(errors[:5], down[:5], 0.0, 2, 25 * PS)
    with pytest.raises(MeasurementError):
        step_correction(errors, down, 0.0, 2, 0.0)


def test_deck_holds_vctrl_until_just_before_the_pump_starts():
    body = deck_body(VDD, PERIOD, 9, 0.2735)
    hold = next(line for line in body.splitlines() if line.startswith("vhold_control"))
    times = [float(value) for value in hold.split("pwl(")[1].rstrip(")").split()[0::2]]
    pump = next(line for line in body.splitlines() if line.startswith("vpump_on"))
    enable = float(pump.split("pwl(")[1].split()[2])
    assert enable - 30 * PS < times[-1] <= enable
    assert "vhold hold_source 0 0.2735" in body
    assert ".ic v(vctrl)=0.2735" in body


def test_fit_fails_for_a_loop_that_corrects_the_wrong_way():
    with pytest.raises(MeasurementError):
        fit_response(synthetic([-0.2, 0.0, 0.0]), 25 * PS)
