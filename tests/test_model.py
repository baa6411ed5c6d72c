import math
from types import SimpleNamespace

import numpy as np
import pytest

from ulutaps import model
from ulutaps.waveform import MeasurementError

PS = 1e-12
FF = 1e-15


# NETLIST VALUES

def test_value_reads_suffixes_and_parameters():
    assert model.value("310.3f", {}) == pytest.approx(310.3 * FF)
    assert model.value("{filter_bit3*cap_scale}", {"filter_bit3": 126.4 * FF, "cap_scale": 1.2}) == pytest.approx(151.68 * FF)
    assert model.value("{0.15f*cap_scale*wire_scale}", {"cap_scale": 0.8, "wire_scale": 2}) == pytest.approx(0.24 * FF)
    assert model.value("2.5meg", {}) == pytest.approx(2.5e6)
    assert model.value("1e-12", {}) == pytest.approx(1e-12)


@pytest.mark.parametrize("text", ["{cap_scale*unknown}", "{__import__('os')}", "{1f*}", "abc"])
def test_value_refuses_what_it_cannot_read(text):
    with pytest.raises(MeasurementError):
        model.value(text, {"cap_scale": 1.0})


FILTER = """
.subckt loop_filter vctrl code[3] code[2] code[1] code[0] preset mid vdd vss
C3 vctrl chain3 {bit3*cap_scale} m=1
Nsw3_n vctrl code[3] chain3 vss nmos_slvt l=20n nfin=36
C2 chain3 chain2 {bit2*cap_scale} m=1
Nsw2_n chain3 code[2] chain2 vss nmos_slvt l=20n nfin=66
C1 chain2 chain1 {bit1*cap_scale} m=1
Nsw1_n chain2 code[1] chain1 vss nmos_slvt l=20n nfin=124
C0 chain1 chain0 {bit0*cap_scale} m=1
Nsw0_n chain1 code[0] chain0 vss nmos_slvt l=20n nfin=165
Cbase chain0 vss {base*cap_scale} m=1
Cw1 vctrl vss {0.15f*cap_scale*wire_scale} m=1
.param base=300f bit0=600f bit1=400f bit2=200f bit3=100f
.ends
"""


def series(*values):
    return 1 / sum(1 / value for value in values)


def test_filter_capacitance_of_a_series_chain():
    found = model.filter_capacitance(FILTER)
    wire = 0.15 * FF
    assert found[0] == pytest.approx(series(300, 600, 400, 200, 100) * FF + wire)
    assert found[15] == pytest.approx(300 * FF + wire)
    assert found[8] == pytest.approx(series(300, 600, 400, 200) * FF + wire)  # bit 3 shorts the 100 fF
    assert found[1] == pytest.approx(series(300, 400, 200, 100) * FF + wire)


def test_filter_capacitance_scales_with_cap_scale():
    plain, doubled = model.filter_capacitance(FILTER), model.filter_capacitance(FILTER, cap_scale=2.0)
    assert np.array(doubled) == pytest.approx(2 * np.array(plain))


def test_filter_capacitance_needs_every_code_switch():
    with pytest.raises(MeasurementError, match="switches"):
        model.filter_capacitance(FILTER.replace("code[2]", "other"))
    with pytest.raises(MeasurementError, match="no subcircuit"):
        model.filter_capacitance("* nothing here\n")


# CORNER

def test_header_parameters_and_missing_ones(tmp_path):
    class Place:
        header = tmp_path / "header.spice"

    Place.header.write_text("* tt\n.temp 125\n.param vdd=0.7\n.param res_scale=1.2\n.param cap_scale=0.8\n")
    assert model.header_parameters(Place) == {"temp": 125.0, "res_scale": 1.2, "cap_scale": 0.8}
    Place.header.write_text("* tt\n.param res_scale=1.2\n.param cap_scale=0.8\n")
    with pytest.raises(MeasurementError, match="temp"):
        model.header_parameters(Place)


def test_check_temperature():
    model.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.0", -40, "run")
    with pytest.raises(MeasurementError, match="not -40"):
        model.check_temperature("Doing analysis at TEMP = 25.000000 and TNOM = 27.0", -40, "run")
    with pytest.raises(MeasurementError, match="does not say"):
        model.check_temperature("garbled", -40, "run")


# BLOCK FITS

def test_step_time_constant_of_one_pole():
    time = np.linspace(0, 20e-9, 20001)
    step_at, tau = 5e-9, 0.4e-9
    values = 0.5 + np.where(time < step_at, 0.0, 0.01 * (1 - np.exp(-(time - step_at) / tau)))
    assert model.step_time_constant(time, values, step_at, 10e-9) == pytest.approx(tau, rel=1e-3)
    doubled = 0.5 + np.where(time < step_at, 0.0, 0.01 * (1 - np.exp(-(time - step_at) / (2 * tau))))
    assert model.step_time_constant(time, doubled, step_at, 10e-9) == pytest.approx(2 * tau, rel=1e-3)
    falling = 0.5 - (values - 0.5)
    assert model.step_time_constant(time, falling, step_at, 10e-9) == pytest.approx(tau, rel=1e-3)


def test_step_time_constant_of_a_flat_response_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError, match="does not move"):
        model.step_time_constant(time, np.full_like(time, 0.5), 5e-9, 10e-9)


def test_regulator_gain_and_inverse():
    grid = np.arange(29) * 0.025
    curve = np.minimum(0.2 + 1.8 * grid, 0.68)
    assert model.regulator_gain(grid, curve, 0.2) == pytest.approx(1.8)
    assert model.regulator_gain(grid, curve, 0.5) == pytest.approx(0.0)
    assert model.vctrl_for(grid, curve, 0.56) == pytest.approx(0.2)
    with pytest.raises(MeasurementError, match="never gives"):
        model.vctrl_for(grid, curve, 0.69)


def test_pump_polynomial_known_answer():
    vreg = np.array(model.PUMP_VREG)
    current = 25e-6 + 90e-6 * (vreg - 0.55) - 40e-6 * (vreg - 0.55) ** 2
    assert model.pump_polynomial(vreg, current) == pytest.approx((25e-6, 90e-6, -40e-6))
    assert model.pump_polynomial(vreg, 2 * current)[0] == pytest.approx(50e-6)


def test_pump_polynomial_refuses_bad_currents():
    with pytest.raises(MeasurementError):
        model.pump_polynomial([0.4, 0.5, 0.6], [1e-6, -1e-6, 2e-6])
    with pytest.raises(MeasurementError, match="does not rise"):
        model.pump_polynomial([0.4, 0.5, 0.6], [3e-6, 2e-6, 1e-6])


def test_cycle_charge_of_a_pulse_train():
    period, start = 250 * PS, 8e-9
    time = np.linspace(0, 11e-9, 110001)
    phase = (time - start) % period
    current = np.where((time >= start) & (phase < 40 * PS), 1e-6, 0.0)  # 40 fC... of 1 uA for 40 ps a cycle
    assert model.cycle_charge(time, current, start, 8, period) == pytest.approx(40e-18, rel=1e-2)
    assert model.cycle_charge(time, -2 * current, start, 8, period) == pytest.approx(-80e-18, rel=1e-2)
    with pytest.raises(MeasurementError):
        model.cycle_charge(time[:50000], current[:50000], start, 8, period)


# LINE FIT

def synthetic_points(delays, a1, a2, scales, vref, ends):
    points = []
    for code, delay in enumerate(delays):
        for vreg in (vref, 0.45, 0.65):
            if vreg != vref and code % 3:
                continue
            x = math.log(vreg / vref)
            points.append((code, vreg, 25.0, delay * math.exp(scales[code] * (a1 * x + a2 * x * x))))
    for temperature, (offset, gain) in ends.items():
        for code in (2, 7, 13):
            for vreg in (vref, 0.65):
                x = math.log(vreg / vref)
                points.append((code, vreg, temperature, delays[code] * math.exp(offset + gain * scales[code] * (a1 * x + a2 * x * x))))
    return points


def test_fit_line_recovers_known_parameters():
    delays = np.linspace(100, 700, 16) * PS
    scales = np.ones(16)
    points = synthetic_points(delays, -1.5, 0.8, scales, 0.55, {-40.0: (0.05, 1.2), 125.0: (-0.03, 0.9)})
    found = model.fit_line(points, 25.0)
    assert found["vref"] == pytest.approx(0.55)
    assert found["delays"] == pytest.approx(delays, rel=1e-6)
    assert found["a1"] == pytest.approx(-1.5, rel=1e-4)
    assert found["a2"] == pytest.approx(0.8, rel=1e-3)
    assert found["ends"][-40.0] == pytest.approx((0.05, 1.2), rel=1e-4)
    assert found["ends"][125.0] == pytest.approx((-0.03, 0.9), rel=1e-4)
    assert found["rms_pct"] < 1e-6
    assert model.line_delay(found, 7, 0.65, -40.0) == pytest.approx(
        delays[7] * math.exp(0.05 + 1.2 * (-1.5 * math.log(0.65 / 0.55) + 0.8 * math.log(0.65 / 0.55) ** 2)), rel=1e-5)


def test_fit_line_halves_with_the_supply_sensitivity():
    delays = np.full(16, 200 * PS)
    steep = model.fit_line(synthetic_points(delays, -2.0, 0.0, np.ones(16), 0.55, {}), 25.0)
    shallow = model.fit_line(synthetic_points(delays, -1.0, 0.0, np.ones(16), 0.55, {}), 25.0)
    assert steep["a1"] == pytest.approx(2 * shallow["a1"], rel=1e-4)


def test_fit_line_needs_every_code_and_finite_delays():
    points = synthetic_points(np.linspace(100, 700, 16) * PS, -1.5, 0.0, np.ones(16), 0.55, {})
    with pytest.raises(MeasurementError, match="codes \\[4\\]"):
        model.fit_line([point for point in points if point[0] != 4], 25.0)
    with pytest.raises(MeasurementError, match="finite"):
        model.fit_line(points + [(3, 0.55, 25.0, math.inf)], 25.0)


# MODEL RUNS

def test_ends_at_one_period():
    vdd, period = 0.7, 250 * PS
    wave = {"err": np.array([-0.1, 0.0005]), "lock": np.array([0, 0.7]), "cal_fail": np.array([0, 0])}
    assert model.ends_at_one_period(wave, period, vdd)
    assert not model.ends_at_one_period(dict(wave, err=np.array([0, 0.25])), period, vdd)  # two periods
    assert not model.ends_at_one_period(dict(wave, err=np.array([0, -0.125])), period, vdd)  # half a period
    assert not model.ends_at_one_period(dict(wave, cal_fail=np.array([0, 0.7])), period, vdd)
    assert not model.ends_at_one_period(dict(wave, lock=np.array([0.7, 0.0])), period, vdd)


def test_lock_drops_counts_falls_after_a_time():
    time = np.arange(10.0)
    lock = np.array([0, 0.7, 0.7, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    assert model.lock_drops(time, lock, 0.7, 0.0) == 2
    assert model.lock_drops(time, lock, 0.7, 4.0) == 1
    assert model.lock_drops(time, np.full(10, 0.7), 0.7, 0.0) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_peak_error_keeps_the_sign_in_either_order(order):
    time = np.arange(6.0)
    error = np.array([9.0, 1.0, -3.0, 2.0, 0.5, 0.0])[::order]
    assert model.peak_error(time, error, 1.0, 4.0) == -3.0
    assert model.peak_error(time, error, 0.0, 5.0) == 9.0


def test_peak_error_picks_the_larger_magnitude():
    time = np.arange(4.0)
    assert model.peak_error(time, np.array([0, 2.0, -3.0, 0]), 0, 3) == -3.0
    assert model.peak_error(time, np.array([0, -2.0, 3.0, 0]), 0, 3) == 3.0
    with pytest.raises(MeasurementError):
        model.peak_error(time, np.zeros(4), 10, 20)


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_rate_known_answer(sign):
    time = np.linspace(0, 100e-9, 10001)
    rate = 2e8
    error = 0.3 + sign * 2.0 * np.exp(-rate * time)
    assert model.decay_rate(time, error, 0.0, 0.3) == pytest.approx(rate, rel=1e-3)
    assert model.decay_rate(time, 0.3 + sign * 2.0 * np.exp(-2 * rate * time), 0.0, 0.3) == pytest.approx(2 * rate, rel=1e-3)


def test_decay_rate_of_a_growing_or_flat_error_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        model.decay_rate(time, np.zeros_like(time), 0.0, 0.0)
    with pytest.raises(MeasurementError):
        model.decay_rate(time, np.exp(1e7 * time), 0.0, 0.0)


def test_held_codes_and_boundaries():
    delays = np.array([150, 200, 260, 330, 420, 520]) * PS
    ranges = model.held_codes(delays, margin=0.0)
    assert sorted(ranges) == [2, 3, 4]
    assert ranges[2] == pytest.approx((1 / (260 * PS), 4.0e9))  # the band's top cuts 1/200 ps
    assert ranges[3] == pytest.approx((1 / (330 * PS), 1 / (260 * PS)))
    assert ranges[4] == pytest.approx((2.5e9, 1 / (330 * PS)))  # the band's bottom cuts 1/420 ps
    edges = sorted([1 / (330 * PS)] * 2 + [1 / (260 * PS)] * 2)
    assert model.boundaries(delays, margin=0.0) == pytest.approx(edges)
    assert model.boundaries(delays[::-1], margin=0.0) == pytest.approx(edges)
    above = model.boundaries(delays, margin=0.01)
    assert above[0] == pytest.approx(0.99 / (330 * PS)) and above[1] == pytest.approx(1.01 / (330 * PS))
    with pytest.raises(MeasurementError):
        model.held_codes([150 * PS, math.nan])


def plan_fits():
    grid = model.REGULATOR_GRID
    curve = np.clip(0.2 + 1.8 * (grid - 0.1), 0.2, 0.68)
    delays = np.array([150, 170, 185, 200, 215, 230, 245, 260, 280, 300, 330, 360, 400, 450, 520, 650]) * PS
    line_fit = {"vref": 0.5, "delays": delays, "scales": np.ones(16), "a1": -2.0, "a2": 0.0, "xlow": -0.5,
                "xhigh": 0.3, "ends": {25.0: (0.0, 1.0)}}
    return {"line": line_fit, "regulator": {25.0: {"curves": {"vreg_low": curve, "vreg_high": curve}}},
            "preset": (float(np.interp(0.5, curve, grid)), 11e3, 1e-12), "here": 25.0}


def ranged_fits(offset_hot=0.0):
    """plan_fits with the same blocks at both temperature ends, the hot end's line moved by offset_hot."""
    fits = plan_fits()
    regulator = fits["regulator"][25.0]
    fits["regulator"] = {-40.0: regulator, 25.0: regulator, 125.0: regulator}
    fits["line"]["ends"] = {-40.0: (0.0, 1.0), 25.0: (0.0, 1.0), 125.0: (offset_hot, 1.0)}
    fits["temperatures"] = [-40.0, 25.0, 125.0]
    fits["preset_levels"] = {25.0: fits["preset"][0], -40.0: fits["preset"][0], 125.0: fits["preset"][0]}
    return fits


def test_lock_supply_known_answer():
    fit = plan_fits()["line"]  # tau = D (0.5 / vreg)^2
    assert model.lock_supply(fit, 7, 250 * PS, 25.0) == pytest.approx(0.5 * math.sqrt(260 / 250), abs=2e-4)
    assert model.lock_supply(fit, 7, 400 * PS, 25.0) == pytest.approx(0.5 * math.sqrt(260 / 400), abs=2e-4)
    assert model.lock_supply(fit, 7, 5000 * PS, 25.0) is None


def test_rail_margin_known_answer():
    # 4 GHz: code 7 (260 ps at vreg 0.5 V) is held, and needs vreg 0.5099 V, vctrl 0.2722 V, 0.2022 V above 0.07 V
    assert model.rail_margin(ranged_fits(), 4e9, 0.7) == pytest.approx(0.1 + (0.5 * math.sqrt(260 / 250) - 0.2) / 1.8 - 0.07,
                                                                       abs=1e-3)
    # a hot end 2.5 times slower needs more supply than the regulator gives
    assert model.rail_margin(ranged_fits(offset_hot=math.log(2.5)), 4e9, 0.7) == -1.0
    # no code reaches the period at a starting end
    assert model.rail_margin(ranged_fits(), 1.0e9, 0.7) is None


@pytest.mark.parametrize("order", [0, 1])
def test_drift_rates_take_the_rate_nearest_a_rail_in_either_order(monkeypatch, order):
    fits = ranged_fits()
    candidates = [fastest for fastest in sorted(ends[1] for ends in model.held_codes(
        model.preset_delays(fits, 3.25e9, 25.0)).values()) if all(abs(fastest / rate - 1) > 0.02 for rate in model.RATES)]
    assert len(candidates) >= 2
    first, second = candidates[0], candidates[-1]
    margins = {first: 0.05, second: 0.12} if order == 0 else {first: 0.12, second: 0.05}
    monkeypatch.setattr(model, "rail_margin", lambda fits, fref, vdd: margins.get(fref, 0.3))
    rates, found = model.drift_rates(fits, 0.7)
    assert rates[:2] == list(model.RATES) and len(rates) == 3
    assert rates[2] == (first if order == 0 else second)
    assert set(found) == set(candidates)


def test_drift_runs_ramp_once_over_the_temperature_range_each_way():
    runs = model.drift_runs(ranged_fits(), 0.7)
    rates = sorted({run.fref for run in runs})
    assert rates[0] == pytest.approx(2.5e9) and rates[-1] == pytest.approx(4.0e9) and len(rates) == 3
    assert len(runs) == 2 * len(rates)
    starts = set()
    for run in runs:
        levels = [level for _, level in run.temperature]
        assert sorted(set(levels)) == [-40.0, 125.0]
        assert levels[0] == levels[1] != levels[-1]
        starts.add((run.fref, levels[0]))
        assert run.temperature[2][0] - run.temperature[1][0] == pytest.approx(165e-6)
        assert run.stop == pytest.approx(model.SETTLE_BEFORE_RAMP + 165e-6 + model.HOLD_AFTER_RAMP)
        assert model.HOLD_AFTER_RAMP >= 5e-6
    assert len(starts) == len(runs)


def test_cold_starts_at_the_corners_own_temperature():
    fits = ranged_fits()
    starts = model.cold_starts(fits, 0.7)
    rates = sorted({fref for _, fref, _, _, _ in starts})
    assert {temperature for *_, temperature in starts} == {25.0}
    assert len(starts) == 12 * len(rates)
    assert rates[0] == pytest.approx(2.5e9) and rates[-1] == pytest.approx(4.0e9)


def test_preset_at_each_temperature_and_the_corners_own():
    fits = {"preset": (0.25, 11e3, 1e-12), "preset_levels": {-40.0: 0.29, 125.0: 0.25}}
    assert model.preset_at(fits, -40.0) == 0.29
    assert model.preset_at(fits, 125.0) == 0.25
    assert model.preset_at({"preset": (0.27, 11e3, 1e-12)}, 25.0) == 0.27


# START CODE

@pytest.mark.parametrize("delays, expected", [([150, 200, 260, 300] + [400] * 12, 1), ([260, 300] + [400] * 14, 0)])
def test_start_code_is_one_below_the_first_late_code(monkeypatch, delays, expected):
    monkeypatch.setattr(model, "preset_delays", lambda fits, fref, temperature: [delay * PS for delay in delays])
    assert model.start_code({"here": 25.0}, 4e9) == expected


def test_start_code_needs_a_late_code(monkeypatch):
    monkeypatch.setattr(model, "preset_delays", lambda fits, fref, temperature: [200 * PS] * 16)
    with pytest.raises(MeasurementError, match="reaches 250 ps"):
        model.start_code({"here": 25.0}, 4e9)


# LINE RUNS

def corner_at(tmp_path, name="tt", temperature=25):
    header = tmp_path / "header.spice"
    header.write_text(f"* {name}\n.temp {temperature}\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    return SimpleNamespace(name=name, header=header)


def test_line_run_takes_a_stopped_run_again_at_the_line_benchs_step(monkeypatch, tmp_path):
    steps = []

    def simulate(place, name, vctrl, codes, windows, step=model.line.STEP):
        steps.append(step)
        if step > model.line.STEP:
            raise MeasurementError("line.sp: doAnalyses: TRAN:  Timestep too small; time = 4.3e-09")
        return [200 * PS], [0.5]

    monkeypatch.setattr(model.line, "simulate", simulate)
    monkeypatch.setattr(model, "LINE_STEP", 4e-12)
    assert model.line_run(corner_at(tmp_path), "model_preset", None, 0.27, [0], [0.9e-9]) == ([200 * PS], [0.5])
    assert steps == [4e-12, model.line.STEP]


def test_line_run_at_the_line_benchs_step_is_not_taken_again(monkeypatch, tmp_path):
    steps = []

    def simulate(place, name, vctrl, codes, windows, step=model.line.STEP):
        steps.append(step)
        raise MeasurementError("line.sp: doAnalyses: TRAN:  Timestep too small; time = 4.3e-09")

    monkeypatch.setattr(model.line, "simulate", simulate)
    monkeypatch.setattr(model, "LINE_STEP", model.line.STEP)
    with pytest.raises(MeasurementError, match="Timestep too small"):
        model.line_run(corner_at(tmp_path), "model_preset", None, 0.27, [0], [0.9e-9])
    assert steps == [model.line.STEP]


def test_line_run_passes_on_any_other_failure(monkeypatch, tmp_path):
    def simulate(place, name, vctrl, codes, windows, step=model.line.STEP):
        raise MeasurementError("window 3: tap 0 never rose, so the reference did not reach the line")

    monkeypatch.setattr(model.line, "simulate", simulate)
    with pytest.raises(MeasurementError, match="tap 0 never rose"):
        model.line_run(corner_at(tmp_path), "model_preset", None, 0.27, [0], [0.9e-9])


# MODEL DECK

def deck_cards():
    return {"line": {"d0": 1e-10}, "regulator": {"pole": 1e-10}, "pump": {"cl0": 1e-13}}


@pytest.mark.parametrize("fref", [2.5e9, 4.0e9])
def test_model_deck_clocks_the_logic_from_an_event_driven_ring(fref):
    run = model.Run("start", fref, start_code=3)
    deck = model.model_deck(run, deck_cards(), 0.7, (0.27, 11e3, 1e-12))
    ring = [line for line in deck.split("\n") if "d_nand" in line]
    assert len(ring) == 1
    assert f"rise_delay={4 / fref:.9g}" in ring[0] and f"fall_delay={4 / fref:.9g}" in ring[0]
    assert "alclk [d_lclk d_lclk_run] d_lclk lclk_ring" in deck
    assert not any(line.startswith("vlclk lclk ") for line in deck.split("\n"))
    control = next(line for line in deck.split("\n") if line.startswith("acontrol"))
    assert control.split("[")[1].split()[0] == "d_lclk"
    bridged = next(line for line in deck.split("\n") if line.startswith("ainputs"))
    assert " lclk " not in f" {bridged} " and "lclk_run" not in bridged


def test_model_deck_takes_the_runs_maximum_step():
    period = 1 / 3e9
    assert f" 0 {4 * period:.6g} uic" in model.model_deck(model.Run("drift", 3e9), deck_cards(), 0.7, (0.27, 11e3, 1e-12))
    quarter = model.Run("bandwidth", 3e9, step=period / 4)
    assert f" 0 {period / 4:.6g} uic" in model.model_deck(quarter, deck_cards(), 0.7, (0.27, 11e3, 1e-12))


@pytest.mark.parametrize("corner_name, temperature, name, expected", [
    ("ff", -40.0, "model_preset", 2e-12), ("ff", -40.0, "model_floor", 2e-12), ("ff", 125.0, "model_end_high_125", 4e-12),
    ("tt", -40.0, "model_end_high_-40", 2e-12), ("tt", -40.0, "model_end_preset_-40", 4e-12),
    ("tt", 25.0, "model_preset", 4e-12), ("ss", -40.0, "model_end_high_-40", 4e-12), ("nokit", -40.0, "model_preset", 4e-12)])
def test_first_step_is_short_only_where_the_line_stops_at_4_ps(corner_name, temperature, name, expected):
    assert model.first_step(corner_name, temperature, name) == pytest.approx(expected)


def test_line_run_at_ff_starts_at_the_short_step(monkeypatch, tmp_path):
    steps = []

    def simulate(place, name, vctrl, codes, windows, step=model.line.STEP):
        steps.append(step)
        return [200 * PS], [0.5]

    monkeypatch.setattr(model.line, "simulate", simulate)
    model.line_run(corner_at(tmp_path, "ff", -40), "model_preset", None, 0.27, [0], [0.9e-9])
    model.line_run(corner_at(tmp_path, "tt", 25), "model_preset", None, 0.27, [0], [0.9e-9])
    assert steps == [model.line.STEP, model.LINE_STEP]


# HELD PUMP CURRENTS

def held_wave(up=20e-6, down=-22e-6, spike=1e-3):
    time = np.linspace(0, 3e-9, 301)
    wave = {"time": time}
    for k in range(len(model.PUMP_VREG)):
        early = time < model.HELD_WINDOW[0]
        wave[f"i(vup{k})"] = np.where(early, spike, up * (1 + 0.1 * k))
        wave[f"i(vdn{k})"] = np.where(early, -spike, down * (1 + 0.1 * k))
    return wave


def test_pump_currents_average_up_and_down_inside_the_window_only():
    currents = model.pump_currents(held_wave())
    assert currents == pytest.approx([21e-6 * (1 + 0.1 * k) for k in range(len(model.PUMP_VREG))])


@pytest.mark.parametrize("up, down", [(-20e-6, -22e-6), (20e-6, 22e-6)])
def test_pump_currents_of_the_wrong_sign_fail(up, down):
    with pytest.raises(MeasurementError, match="wrong sign"):
        model.pump_currents(held_wave(up, down))


def test_pump_currents_need_points_in_the_window():
    wave = held_wave()
    short = {name: values[:50] for name, values in wave.items()}
    with pytest.raises(MeasurementError, match="too few points"):
        model.pump_currents(short)


def test_held_and_locked_pump_decks_split_the_pumps():
    held, locked = model.held_pump_body(), model.locked_pump_body()
    assert held.count("charge_pump") == 2 * len(model.PUMP_VREG) and "pulse" not in held
    assert locked.count(" charge_pump") == len(model.PUMP_VCTRL)
    stop = float(held.split(".tran 1p ")[1].split()[0])
    assert model.HELD_WINDOW[1] < stop < model.PULSE_START
