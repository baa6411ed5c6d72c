import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ulutaps import spacing
from ulutaps.mismatch import mismatched
from ulutaps.spacing import (Bench, control_for_vreg, corrected, cycle_anchors, cycle_spacings, deck_body, initial_lines,
                             launch_delays, ledger_part, lock_slope, measure_wave, merged_draws, merged_loads, power_up_stop,
                             random_sigma,
                             read_state, reference_delay, regulator_nodes, secant, seed_state, settings, settled_mean,
                             slopes_between, state_stop, window_starts, worst_error)
from ulutaps.waveform import MeasurementError, phase_error

PS = 1e-12
PERIOD = 250 * PS
CASES = Path(__file__).parent / "cases"
# A slow line (positive lock error) lengthens each tap's spacing by an eighth of the error and shortens
# phase0 to phase1, which spans the lock point, by seven eighths.
SLOPES = np.array([-7 / 8] + [1 / 8] * 7)


def line_edges(cycles=6, error=0.0, shifts=None, start=1e-9, path=36 * PS):
    """Reference and feedback edges at the detector and the phases' rising edges of an ideal line.

    Tap k comes k (T + error) / 8 after tap 0; phase k (k = 1 .. 7) is tap k plus the path, phase0 is tap 8
    plus the path. shifts moves single phases."""
    shifts = shifts or {}
    tap0 = start + np.arange(cycles) * PERIOD
    reference, feedback = tap0 + path, tap0 + PERIOD + error + path
    phases = []
    for k in range(8):
        taps = 8 if k == 0 else k
        phases.append(tap0 + taps * (PERIOD + error) / 8 + path + shifts.get(k, 0.0))
    return reference, feedback, phases


def lock_errors(anchors, feedback):
    return phase_error(np.asarray(anchors) + PERIOD, feedback, PERIOD)


# SPACINGS

def test_an_even_line_has_no_spacing_error():
    reference, feedback, phases = line_edges()
    anchors = window_starts(reference[1:4], lock_errors(reference[1:4], feedback), PERIOD)
    found = cycle_spacings(anchors, phases, PERIOD)
    assert found.shape == (3, 8)
    assert found == pytest.approx(np.full((3, 8), PERIOD / 8), abs=1e-16)


def test_one_late_phase_lengthens_the_spacing_before_it_and_shortens_the_one_after():
    reference, feedback, phases = line_edges(shifts={3: 2 * PS})
    starts = window_starts(reference[1:3], lock_errors(reference[1:3], feedback), PERIOD)
    found = cycle_spacings(starts, phases, PERIOD) - PERIOD / 8
    assert found[0] / PS == pytest.approx([0, 0, 2, -2, 0, 0, 0, 0], abs=1e-6)


def test_phase0_late_moves_the_wrapping_spacings():
    reference, feedback, phases = line_edges(shifts={0: 1.5 * PS})
    starts = window_starts(reference[1:3], lock_errors(reference[1:3], feedback), PERIOD)
    found = cycle_spacings(starts, phases, PERIOD) - PERIOD / 8
    assert found[0] / PS == pytest.approx([-1.5, 0, 0, 0, 0, 0, 0, 1.5], abs=1e-6)


def test_spacings_fail_on_a_missing_or_extra_edge_or_a_wrong_order():
    reference, feedback, phases = line_edges()
    anchors = window_starts(reference[1:3], lock_errors(reference[1:3], feedback), PERIOD)
    missing = [edges.copy() for edges in phases]
    missing[5] = np.delete(missing[5], 2)
    with pytest.raises(MeasurementError):
        cycle_spacings(anchors, missing, PERIOD)
    extra = [edges.copy() for edges in phases]
    extra[2] = np.sort(np.append(extra[2], extra[2][1] + 3 * PS))
    with pytest.raises(MeasurementError):
        cycle_spacings(anchors, extra, PERIOD)
    swapped = list(phases)
    swapped[2], swapped[3] = phases[3], phases[2]
    with pytest.raises(MeasurementError):
        cycle_spacings(anchors, swapped, PERIOD)
    with pytest.raises(MeasurementError):
        cycle_spacings(anchors, phases[:7], PERIOD)


def test_the_first_launch_after_a_change_of_code_gets_its_own_window():
    # the launch before ran a line 0.6 periods long, so its phase0 came well before this anchor
    anchor, error = 1e-9, 2 * PS
    phases = [np.array([anchor - PERIOD + 0.6 * PERIOD, anchor + PERIOD + error, anchor + 2 * PERIOD + error])]
    phases += [np.array([anchor + k * (PERIOD + error) / 8, anchor + PERIOD + k * (PERIOD + error) / 8])
               for k in range(1, 8)]
    found = cycle_spacings(window_starts([anchor], [error], PERIOD), phases, PERIOD) - PERIOD / 8
    assert found[0] / PS == pytest.approx([-1.75] + [0.25] * 7, abs=1e-6)


def test_cycle_anchors_need_enough_complete_cycles():
    edges = np.arange(6) * PERIOD
    assert cycle_anchors(edges, 5 * PERIOD, PERIOD, count=2) == pytest.approx([2 * PERIOD, 3 * PERIOD])
    assert cycle_anchors(edges, 5 * PERIOD, PERIOD, count=2, after=0.5 * PERIOD) == pytest.approx([PERIOD, 2 * PERIOD])
    with pytest.raises(MeasurementError):
        cycle_anchors(edges, 2 * PERIOD, PERIOD, count=2)
    with pytest.raises(MeasurementError):
        cycle_anchors(edges, 4 * PERIOD, PERIOD, count=2, after=1.5 * PERIOD)


# LOCK CORRECTION

def test_a_slow_line_shows_in_phase0_to_phase1_and_the_correction_takes_it_out():
    error = 4 * PS
    reference, feedback, phases = line_edges(error=error)
    anchors = reference[1:4]
    errors = launch_delays(anchors, feedback, phases[4], PERIOD) - PERIOD
    assert errors / PS == pytest.approx([4, 4, 4])
    raw = cycle_spacings(window_starts(anchors, lock_errors(anchors, feedback), PERIOD), phases, PERIOD)
    assert (raw[0] - PERIOD / 8) / PS == pytest.approx([-3.5] + [0.5] * 7)
    assert corrected(raw, errors, SLOPES, PERIOD) / PS == pytest.approx(np.zeros((3, 8)), abs=1e-6)


def test_each_cycle_takes_the_lock_error_of_its_own_launch():
    errors = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * PS  # a line slowing down launch by launch
    tap0 = 1e-9 + np.arange(6) * PERIOD
    reference, feedback = tap0 + 36 * PS, tap0 + PERIOD + errors + 36 * PS
    phases = [tap0 + (8 if k == 0 else k) * (PERIOD + errors) / 8 + 36 * PS for k in range(8)]
    anchors = reference[1:4]
    found = launch_delays(anchors, feedback, phases[4], PERIOD) - PERIOD
    assert found / PS == pytest.approx([2, 3, 4])
    raw = cycle_spacings(window_starts(anchors, lock_errors(anchors, feedback), PERIOD), phases, PERIOD)
    left = corrected(raw, found, SLOPES, PERIOD) / PS
    # phase0 to phase1 spans two launches, which the slope model leaves as the change over one launch
    assert left[:, 0] == pytest.approx([1 / 8] * 3)
    assert left[:, 1:] == pytest.approx(np.zeros((3, 7)), abs=1e-6)


@pytest.mark.parametrize("length", [0.6, 1.0, 1.4, 1.8])
def test_launch_delays_find_each_launch_own_feedback_edge_at_any_length_below_two_periods(length):
    tap0 = np.arange(8) * PERIOD + 1e-9
    delay = length * PERIOD
    found = launch_delays(tap0[2:4], tap0 + delay, tap0 + delay / 2, PERIOD)
    assert found / PERIOD == pytest.approx([length, length])


def test_launch_delays_fail_without_the_launch_own_edges():
    tap0 = np.arange(8) * PERIOD + 1e-9
    with pytest.raises(MeasurementError):
        launch_delays(tap0[2:4], tap0[:3] + PERIOD, tap0 + PERIOD / 2, PERIOD)
    with pytest.raises(MeasurementError):
        launch_delays(tap0[-2:], tap0 + PERIOD, tap0[:4] + PERIOD / 2, PERIOD)


@pytest.mark.parametrize("error", [-25 * PS, 25 * PS])
def test_a_line_a_tenth_of_a_period_off_lock_still_has_one_edge_of_each_phase_a_cycle(error):
    reference, feedback, phases = line_edges(error=error)
    anchors = reference[1:4]
    raw = cycle_spacings(window_starts(anchors, lock_errors(anchors, feedback), PERIOD), phases, PERIOD)
    assert (raw[0] - PERIOD / 8) / PS == pytest.approx([-7 / 8 * error / PS] + [error / 8 / PS] * 7)


def test_a_fast_line_has_a_negative_lock_error():
    reference, feedback, phases = line_edges(error=-3 * PS)
    assert (launch_delays(reference[1:3], feedback, phases[4], PERIOD) - PERIOD) / PS == pytest.approx([-3, -3])


def test_the_correction_needs_a_shape_it_can_use():
    with pytest.raises(MeasurementError):
        corrected(np.zeros((2, 8)), np.zeros(3), SLOPES, PERIOD)
    with pytest.raises(MeasurementError):
        corrected(np.zeros((2, 7)), np.zeros(2), SLOPES, PERIOD)


def test_slopes_and_secant_from_two_runs():
    spacings_a, spacings_b = np.full(8, PERIOD / 8), np.full(8, PERIOD / 8) + SLOPES * 8 * PS
    assert slopes_between((spacings_a, 2 * PS), (spacings_b, 10 * PS)) == pytest.approx(SLOPES)
    assert secant((0.27, 6 * PS), (0.275, -3 * PS)) == pytest.approx(0.27 + 0.005 * 6 / 9)
    assert secant((0.275, -3 * PS), (0.27, 6 * PS)) == pytest.approx(0.27 + 0.005 * 6 / 9)
    with pytest.raises(MeasurementError):
        slopes_between((spacings_a, 2 * PS), (spacings_b, 2 * PS))
    with pytest.raises(MeasurementError):
        secant((0.27, 1 * PS), (0.27, 2 * PS))


def test_settled_mean_fails_on_a_drifting_spacing():
    steady = np.tile(np.linspace(-1, 1, 8) * PS, (3, 1))
    assert settled_mean(steady) == pytest.approx(steady[0])
    drifting = steady.copy()
    drifting[:, 4] += np.array([0, 0.2, 0.4]) * PS
    with pytest.raises(MeasurementError, match="spacing 4"):
        settled_mean(drifting)


# WHOLE WAVEFORM

def square(time, rises, period, high=0.7, edge=10 * PS):
    """A 50 % square wave with rising edges at rises, crossing high/2 exactly there."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
    return high * wave


def synthetic_wave(error, stop):
    time = np.arange(0, stop, 0.25 * PS)
    reference, feedback, phases = line_edges(cycles=10, error=error, start=0.1e-9)
    wave = {"time": time, "vreg": np.full_like(time, 0.5), "pd_ref": square(time, reference, PERIOD),
            "pd_fb": square(time, feedback, PERIOD)}
    wave |= {f"phase{k}": square(time, phases[k], PERIOD) for k in range(8)}
    return wave


@pytest.mark.parametrize("count, after", [(1, 0.3e-9), (2, None)])
def test_measure_wave_finds_the_lock_error_and_corrects_it(count, after):
    stop = 2.2e-9
    found = measure_wave(synthetic_wave(2 * PS, stop), PERIOD, 0.7, stop, SLOPES, count=count, after=after)
    assert len(found["errors"]) == count
    assert found["error"] / PS == pytest.approx(2, abs=0.01)
    assert (found["spacings"] - PERIOD / 8) / PS == pytest.approx([-1.75] + [0.25] * 7, abs=0.01)
    assert found["corrected"] / PS == pytest.approx(np.zeros(8), abs=0.01)
    assert found["vreg"] == pytest.approx(0.5)


def test_power_up_errors_time_every_closed_launch_and_leave_out_one_without_its_edge():
    stop = 2.2e-9
    wave = synthetic_wave(-3 * PS, stop)
    anchors, errors = spacing.power_up_errors(wave, PERIOD, 0.7, stop)
    assert len(anchors) == 8  # of ten launches from 0.136 ns, the windows of eight close by 2.2 ns
    assert errors / PS == pytest.approx([-3] * 8, abs=0.01)
    time = wave["time"]
    wave["pd_fb"] = np.where(time < anchors[1] + 1.6 * PERIOD, 0.0, wave["pd_fb"])
    _, errors = spacing.power_up_errors(wave, PERIOD, 0.7, stop)
    assert np.isnan(errors[:2]).all() and errors[2:] / PS == pytest.approx([-3] * 6, abs=0.01)

def test_measure_wave_fails_on_a_line_two_periods_long():
    stop = 2.2e-9
    time = np.arange(0, stop, 0.25 * PS)
    tap0 = 0.1e-9 + np.arange(10) * PERIOD
    wave = {"time": time, "vreg": np.full_like(time, 0.5), "pd_ref": square(time, tap0, PERIOD),
            "pd_fb": square(time, tap0 + 2 * PERIOD, PERIOD)}
    wave |= {f"phase{k}": square(time, tap0 + (8 if k == 0 else k) * PERIOD / 4, PERIOD) for k in range(8)}
    with pytest.raises(MeasurementError):
        measure_wave(wave, PERIOD, 0.7, stop, SLOPES)


def test_measure_wave_fails_without_a_phase():
    stop = 2.2e-9
    wave = synthetic_wave(0.0, stop)
    wave["phase6"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        measure_wave(wave, PERIOD, 0.7, stop, SLOPES)
    del wave["phase6"]
    with pytest.raises(MeasurementError, match="phase6"):
        measure_wave(wave, PERIOD, 0.7, stop, SLOPES)


# STATISTICS

@pytest.mark.parametrize("rows", [[[3, -5], [1, 2]], [[-5, 3], [1, 2]], [[1, 2], [3, -5]]])
def test_worst_error_takes_the_largest_magnitude_in_any_order(rows):
    worst, seed, index = worst_error(np.array(rows) * PS)
    assert worst / PS == pytest.approx(5)
    assert np.array(rows)[seed][index] == -5


def test_worst_error_fails_on_an_empty_or_unfinished_table():
    with pytest.raises(MeasurementError):
        worst_error(np.zeros((0, 8)))
    with pytest.raises(MeasurementError):
        worst_error(np.array([[1.0, math.nan]]))


def test_random_sigma_about_the_mismatch_off_spacings():
    systematic = np.array([2, -2, 1, -1, 0, 0, 3, -1]) * PS
    signs = np.array([[1] * 8, [-1] * 8, [1, -1] * 4, [-1, 1] * 4])
    errors = systematic + 1.5 * PS * signs
    sigma, each = random_sigma(errors, systematic)
    assert sigma / PS == pytest.approx(1.5)
    assert each / PS == pytest.approx(np.full(8, 1.5 * np.sqrt(4 / 3)))
    with pytest.raises(MeasurementError):
        random_sigma(errors[:1], systematic)


# REGULATOR AND FIRST GUESS

def test_control_for_vreg_interpolates_the_sweep():
    vctrl = np.linspace(0.2, 0.35, 151)
    vreg = 1.8 * vctrl
    assert control_for_vreg(vctrl, vreg, 0.495) == pytest.approx(0.275)
    with pytest.raises(MeasurementError, match="misses"):
        control_for_vreg(vctrl, vreg, 0.70)
    with pytest.raises(MeasurementError):
        control_for_vreg(vctrl, vreg[::-1], 0.495)


def test_a_seed_state_moves_only_the_regulator_by_its_own_dc_shift():
    state = {"vreg": 0.49, "xregulator.gate": 0.355, "xregulator.tail": 0.56, "xphases.tap_p0": 0.2}
    vctrl = np.linspace(0.2, 0.34, 141)
    nominal = (vctrl, {"vreg": 1.8 * vctrl, "xregulator.gate": 0.1 + vctrl, "xregulator.tail": np.full(141, 0.56)})
    seed = (vctrl, {"vreg": 1.8 * vctrl + 0.02, "xregulator.gate": 0.11 + vctrl, "xregulator.tail": np.full(141, 0.55)})
    assert regulator_nodes(state) == ["vreg", "xregulator.gate", "xregulator.tail"]
    moved = seed_state(state, nominal, 0.27, seed, 0.26)
    assert moved["vreg"] == pytest.approx(0.49 + 1.8 * 0.26 + 0.02 - 1.8 * 0.27)
    assert moved["xregulator.gate"] == pytest.approx(0.355 + (0.11 + 0.26) - (0.1 + 0.27))
    assert moved["xregulator.tail"] == pytest.approx(0.55)
    assert moved["xphases.tap_p0"] == 0.2 and state["xregulator.tail"] == 0.56
    del seed[1]["xregulator.tail"]
    with pytest.raises(MeasurementError, match="tail"):
        seed_state(state, nominal, 0.27, seed, 0.26)


def test_the_regulator_sweep_writes_each_node_once():
    body = spacing.regulator_dc_body(0.27, ["vreg", "xregulator.gate"])
    written = next(line for line in body.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == ["vreg", "xregulator.gate"]
    assert ".dc vctrl 0.21 0.33 0.0005" in body


def test_the_regulator_sweep_is_solved_well_inside_its_step():
    body = spacing.regulator_dc_body(0.27)
    options = next(line for line in body.splitlines() if line.startswith(".options")).split()[1:]
    reltol = float(dict(option.split("=") for option in options)["reltol"])
    assert reltol * 0.6 < 0.01 * spacing.DC_STEP  # vreg to 1 % of a step's rise


# SAVED STATE

def test_read_state_takes_the_last_point_of_ngspice_binary_output():
    state = read_state(CASES / "spacing_state.raw")
    assert set(state) == {"a", "b"}
    assert state["a"] == pytest.approx(1.0)
    assert state["b"] == pytest.approx(math.exp(-1), abs=2e-3)  # 1 V/ns ramp into 1 ns RC, at 1 ns


def test_read_state_leaves_out_internal_nodes(tmp_path):
    data = (CASES / "spacing_state.raw").read_bytes().replace(b"\tv(b)\tvoltage", b"\tv(n.x1#di)\tvoltage")
    (tmp_path / "internal.raw").write_bytes(data)
    assert set(read_state(tmp_path / "internal.raw")) == {"a"}


def test_read_state_fails_on_a_cut_or_missing_file(tmp_path):
    data = (CASES / "spacing_state.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-5])
    with pytest.raises(MeasurementError):
        read_state(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(MeasurementError):
        read_state(tmp_path / "text.raw")
    with pytest.raises(MeasurementError):
        read_state(tmp_path / "none.raw")


def test_initial_lines_hold_every_node_but_the_driven_ones():
    state = {f"n{k}": k / 100 for k in range(120)} | {"vctrl": 0.27, "code0_source": 0.7}
    lines = initial_lines(state, skip={"vctrl"})
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    text = " ".join(lines)
    assert "v(n119)=1.19" in text and "vctrl" not in text and "code0_source" not in text


def test_initial_lines_leave_the_kit_cells_parasitic_nodes_to_the_operating_point():
    state = {"xphases.xphase0.n_m0_d": 0.1, "xphases.xphase0.x_pm_invx4_asap7_75t_r%y.19": 0.2, "vreg": 0.5}
    text = " ".join(initial_lines(state))
    assert "v(xphases.xphase0.n_m0_d)=0.1" in text and "v(vreg)=0.5" in text and "x_pm_" not in text


# DECKS

def test_a_deck_from_power_up_ramps_and_a_deck_from_a_state_clamps():
    up = deck_body(0.7, PERIOD, 8, 0.27, 3e-9, 1e-9)
    assert " uic" in up and "pwl(0 0" in up and ".ic" not in up and "trap" in up
    held = deck_body(0.7, PERIOD, 8, 0.27, 1.4e-9, 1e-9, state={"vreg": 0.49, "vctrl": 0.26})
    assert ".ic v(vreg)=0.49" in held and "v(vctrl)" not in held
    assert ".tran 1p 1.4e-09 4e-10 2e-12\n" in held and "set num_threads=1" in held
    assert ".options klu method=trap rshunt=1e9" in held.splitlines()


@pytest.mark.parametrize("corner, step", [("tt", 4e-12), ("ss", 4e-12), ("ff", 2e-12)])
def test_the_power_up_settles_at_4_ps_except_at_ff_and_every_figure_run_keeps_2_ps(corner, step):
    coarse = spacing.SETTLE_STEPS.get(corner, spacing.STEP)
    assert coarse == step and spacing.STEP == 2e-12
    up = deck_body(0.7, PERIOD, 8, 0.27, 3e-9, 1e-9, step=coarse)
    assert f".tran 1p 3e-09 2e-09 {step:.3g} uic" in up.splitlines()


class StoppingBench:
    """simulate() stops with a too small step at any step above fails_above."""

    period = PERIOD

    def __init__(self, fails_above):
        self.fails_above, self.steps = fails_above, []

    def simulate(self, name, seed, code, vctrl, stop, save_state=False, keep=None, step=spacing.STEP):
        self.steps.append(step)
        if step > self.fails_above:
            raise MeasurementError("spacing.sp: timestep too small")
        return {"step": step}, {"vreg": 0.5}


def test_a_power_up_that_stops_at_4_ps_runs_again_at_2_ps():
    bench = StoppingBench(fails_above=2e-12)
    wave, state, step = spacing.power_up(bench, 8, 0.27, 3e-9, 4e-12)
    assert bench.steps == [4e-12, 2e-12] and step == 2e-12 and wave == {"step": 2e-12} and state == {"vreg": 0.5}
    bench = StoppingBench(fails_above=4e-12)
    assert spacing.power_up(bench, 8, 0.27, 3e-9, 4e-12)[2] == 4e-12 and bench.steps == [4e-12]


def test_a_power_up_that_stops_at_2_ps_fails():
    bench = StoppingBench(fails_above=1e-12)
    with pytest.raises(MeasurementError):
        spacing.power_up(bench, 8, 0.27, 3e-9, 2e-12)
    assert bench.steps == [2e-12]


def test_a_seed_deck_runs_each_group_of_units_on_their_mean_draw_but_the_regulator_on_every_unit(tmp_path):
    units = "Nunit[1] a b 0 0 nmos_slvt nfin=1\nNunit[0] a b 0 0 nmos_slvt nfin=1\n"
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt pair a b\n{units}.ends\n.subckt regulator a b\n{units}.ends\n")
    corner = SimpleNamespace(fref=4e9, netlist=cells, name="tt", header=tmp_path / "header.spice", wire_scale=2.0)
    bench = Bench(corner)
    body = "x1 a b pair\nxregulator a b regulator\n"
    merged, drawn = bench.netlist(body, 0), bench.netlist(body, 7)
    assert "m=2" in merged and "delvtrand" not in merged
    draws = mismatched("\n".join([cells.read_text(), body]), 7).draws
    pair = spacing.definitions(drawn)["pair_mismatch0"]
    assert len(pair) == 3 and "m=2" in pair[1]
    assert float(pair[1].split("delvtrand=")[1]) == pytest.approx((draws["x1.nunit[1]"] + draws["x1.nunit[0]"]) / 2, abs=1e-9)
    regulator = spacing.definitions(drawn)["regulator_mismatch1"]
    assert len(regulator) == 4 and "m=" not in " ".join(regulator)
    assert f"delvtrand={draws['xregulator.nunit[0]']:.6e}" in regulator[2]
    assert ".param wire_scale=2" in bench.deck("seed 7", drawn)


def test_merged_draws_fail_on_a_kept_cell_without_its_end():
    with pytest.raises(MeasurementError):
        merged_draws(".subckt regulator_mismatch0 a b\nN1 a b 0 0 nmos_rvt nfin=1 delvtrand=1e-3\n")


def test_a_seed_draws_the_same_regulator_in_its_sweep_and_in_its_line_run():
    cells = "".join(f".subckt {name} {ports}\nNunit {ports.split()[0]} {ports.split()[0]} 0 0 nmos_slvt nfin=1\n.ends\n"
                    for name, ports in [("regulator", "vctrl vreg vdd vss"), ("BUFx4_ASAP7_75t_R", "vss vdd a y"),
                                        ("sampler", "clk inp inn q qb vdd vss"),
                                        ("phase_generator", " ".join(f"p{k}" for k in range(39)))])
    sweep = mismatched(cells + spacing.regulator_dc_body(0.27), 4).draws
    run = mismatched(cells + deck_body(0.7, PERIOD, 8, 0.27, 3e-9, 1e-9), 4).draws
    assert sweep["xregulator.nunit"] == run["xregulator.nunit"]


# SETTINGS

def test_settings_default_to_five_seeds_and_two_runs_at_once():
    assert settings({}) == ([1, 2, 3, 4, 5], 2)
    assert settings({"SPACING_SEEDS": "20", "SPACING_WORKERS": "1"}) == (list(range(1, 21)), 1)


@pytest.mark.parametrize("environment", [{"SPACING_SEEDS": "21"}, {"SPACING_SEEDS": "1"}, {"SPACING_SEEDS": "five"},
                                         {"SPACING_WORKERS": "0"}, {"SPACING_WORKERS": "2.5"}])
def test_settings_refuse_a_count_they_cannot_run(environment):
    with pytest.raises(MeasurementError):
        settings(environment)



# RUN TIMES

def test_reference_delay_is_taken_modulo_the_period_and_must_leave_room_for_the_lead():
    edges = 0.3e-9 + np.arange(12) * PERIOD + 154 * PS
    assert reference_delay(edges, PERIOD) / PS == pytest.approx(154)
    drifting = edges.copy()
    drifting[-1] += 3 * PS
    with pytest.raises(MeasurementError):
        reference_delay(drifting, PERIOD)
    with pytest.raises(MeasurementError):
        reference_delay(0.3e-9 + np.arange(12) * PERIOD + 240 * PS, PERIOD)
    with pytest.raises(MeasurementError):
        reference_delay(edges[:1], PERIOD)


def test_a_short_run_closes_its_window_and_a_saved_one_ends_on_a_whole_period():
    short = state_stop(PERIOD, 154 * PS)
    assert short / PS == pytest.approx(20 + 154 + 1.2 * 250 + 20)
    assert state_stop(PERIOD, 154 * PS, launches=2) - short == pytest.approx(PERIOD)
    assert state_stop(PERIOD, 154 * PS, saved=True) == pytest.approx(2 * PERIOD)
    assert state_stop(PERIOD, 154 * PS, launches=2, saved=True) == pytest.approx(3 * PERIOD)


@pytest.mark.parametrize("period", [250 * PS, 400 * PS])
def test_the_power_up_ends_before_a_reference_edge_with_two_whole_windows_after_the_settling(period):
    stop = power_up_stop(period)
    cycles = (stop + 20 * PS - 0.3e-9) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    for path in (100 * PS, period - 40 * PS):
        sources = 0.3e-9 + np.arange(200) * period
        complete = sources[(sources >= spacing.SETTLE) & (sources + path + spacing.WINDOW_END * period < stop)]
        assert len(complete) >= 2
    assert stop < spacing.SETTLE + 5 * period


# LOAD CELLS

LOADED = """.subckt inner a b
Nunit[1] a b 0 0 nmos_slvt nfin=1
Nunit[0] a b 0 0 nmos_slvt nfin=1
.ends inner
.subckt sampler clk inp inn q qb vdd vss
xinner clk q inner
Ntail q inp vss vss nmos_rvt nfin=2
.ends sampler
.subckt stage a b
xinner a b inner
.ends stage
"""


def test_loads_are_merged_and_draw_nothing_while_the_path_draws_every_unit(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(LOADED)
    corner = SimpleNamespace(fref=4e9, netlist=cells, name="tt", header=tmp_path / "header.spice", wire_scale=1.0)
    text = Bench(corner).netlist("x1 a b stage\nxload a d e f g h 0 sampler\n", 3)
    definitions = spacing.definitions(text)
    assert "inner_load" in definitions
    loads = "\n".join(definitions["sampler"] + definitions["inner_load"])
    assert "delvtrand" not in loads and "m=2" in loads
    assert "xinner clk q inner_load" in definitions["sampler"]  # node and instance names kept
    assert text.count("delvtrand=") == 1  # the stage's two units on their mean draw
    assert "xload a d e f g h 0 sampler" in text


def test_a_load_cell_missing_from_the_cells_leaves_the_netlist_alone():
    stubbed, replacements = merged_loads(LOADED.replace("sampler", "other"), LOADED.replace("sampler", "other"))
    assert replacements == {} and "other" in stubbed


# LOCK POINT

def test_lock_slope_takes_the_closest_pair_of_usable_levels():
    # 0.30 V: 240 ps, 0.27 V: 250 ps, 0.25 V: unusable, 0.23 V: 300 ps
    volts = [0.30, 0.27, 0.25, 0.23]
    delays = [240 * PS, 250 * PS, math.nan, 300 * PS]
    assert lock_slope(volts, delays) / (PS / 1e-3) == pytest.approx(-10 / 30)
    assert lock_slope(volts[::-1], delays[::-1]) / (PS / 1e-3) == pytest.approx(-10 / 30)
    assert lock_slope([0.29, 0.27, 0.25], [240 * PS, 250 * PS, 270 * PS]) / (PS / 1e-3) == pytest.approx(-10 / 20)


def test_lock_slope_fails_on_too_few_levels_or_a_rising_delay():
    with pytest.raises(MeasurementError, match="usable"):
        lock_slope([0.30, 0.27, 0.25], [240 * PS, math.nan, math.nan])
    with pytest.raises(MeasurementError, match="does not fall"):
        lock_slope([0.30, 0.27], [260 * PS, 250 * PS])


def test_ledger_parts_group_seeds_relocks_and_lock_runs():
    assert ledger_part("seed12") == "seed"
    assert ledger_part("seed3_relocked") == "seed"
    assert ledger_part("lock0") == "lock"
    assert ledger_part("power_up") == "power_up"
    assert ledger_part("nominal_below") == "nominal_below"
