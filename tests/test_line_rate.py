import math

import numpy as np
import pytest

from ulutaps.line import (ARRIVAL, FASTEST, HIGH_SHARE, LATENCY, LEAD, LOW_FALL, LOW_WINDOW, POWER_UP, PRODUCT_LEVEL, RATE_STEPS, SETTLE_CYCLES, Segment,
                          bounded_ranges, high_period, held_codes, last_segments, launch_delays, level_loads, lock_table,
                          low_window, preset_period, preset_segments, rate_shift, rate_deck_body, rate_sources, segment_delays, segment_starts,
                          top_guess, window)
from ulutaps.waveform import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PS = 1e-12


# PRODUCT LEVEL LOADS

def test_level_loads_copy_the_named_lines_and_the_interpolator_section():
    found = level_loads((CASES / "level_loads.spice").read_text())
    heads = [entry.split()[0] for entry in found]
    assert heads == ["xphases", "xregulator", "cwire_vreg", "xinterpolator", "xinterpolator_shift", "cwire_iclk"]
    assert found[4].endswith("extra=1")
    assert "xdivider" not in heads


def test_level_loads_of_the_product_level():
    found = level_loads(PRODUCT_LEVEL.read_text())
    assert any(entry.split()[-1] == "phase_generator" for entry in found)
    assert any(entry.split()[-1] == "interpolator" for entry in found)


@pytest.mark.parametrize("drop", ["xregulator", "xinterpolator "])
def test_level_loads_without_a_load_fail(drop):
    text = "\n".join(entry for entry in (CASES / "level_loads.spice").read_text().splitlines() if not entry.startswith(drop))
    with pytest.raises(MeasurementError):
        level_loads(text)


def test_the_deck_holds_every_segment_and_the_loads():
    segments = [Segment(0, 0.3, 250 * PS, 500 * PS), Segment(5, 0.3, 400 * PS, 800 * PS)]
    body = rate_deck_body(segments, (CASES / "level_loads.spice").read_text())
    assert "xinterpolator mux_even" in body and "vvss vss 0 0" in body
    assert f".tran 1p {POWER_UP + 1.3e-9:.6g} 0" in body


# SEGMENTS

def pulse(time, edges, width, vreg, ramp=10 * PS):
    values = np.zeros_like(time)
    for edge in edges:
        values = np.maximum(values, np.clip(np.minimum((time - edge) / ramp + 0.5, (edge + width - time) / ramp + 0.5), 0, 1))
    return values * vreg


def rate_wave(segments, delays, vreg=0.5, buffer=60 * PS, step=1 * PS, power_up=POWER_UP):
    """Taps of a line of eight equal stages with each segment's delay, the reference at each segment's rate;
    a nan delay never reaches tap 8."""
    starts = segment_starts(segments, power_up)
    time = np.arange(0, starts[-1] + segments[-1].length + 1e-9, step)
    taps = {0: [], 1: [], 8: []}
    for segment, start, delay in zip(segments, starts, delays):
        period = segment.period or segment.length
        for k in range(max(1, round(segment.length / period)) if segment.period else 1):
            rise = start + LEAD + k * period
            launched = rise + buffer
            taps[0].append(launched)
            if math.isfinite(delay):
                taps[1].append(launched + delay / 8)
                taps[8].append(launched + delay)
    width = min(segment.period or 1e-9 for segment in segments) / 2
    wave = {"time": time, "vreg": np.full_like(time, vreg)}
    for k, edges in taps.items():
        wave[f"xphases.tap_p{k}"] = pulse(time, edges, width, vreg)
    return wave


def test_segment_delays_at_the_rate_with_several_launches_in_flight():
    segments = [Segment(0, 0.3, 250 * PS, 500 * PS), Segment(9, 0.3, 250 * PS, window(620 * PS, 250 * PS)),
                Segment(15, 0.3, 400 * PS, window(800 * PS, 400 * PS))]
    delays, supplies, _ = segment_delays(rate_wave(segments, [180 * PS, 620 * PS, 800 * PS]), segments)
    assert delays == pytest.approx([180 * PS, 620 * PS, 800 * PS], abs=0.5 * PS)
    assert supplies == pytest.approx([0.5] * 3)


def test_a_single_edge_that_misses_gives_infinity_and_a_bound():
    segments = [Segment(0, 0.07, None, 2e-9), Segment(0, 0.63, 250 * PS, 1e-9)]
    delays, _, bounds = segment_delays(rate_wave(segments, [math.nan, 120 * PS]), segments)
    assert math.isinf(delays[0]) and delays[1] == pytest.approx(120 * PS, abs=0.5 * PS)
    assert bounds[0] == pytest.approx(2e-9 - LEAD - 60 * PS, abs=2 * PS)


def test_a_segment_without_a_reference_edge_fails():
    segments = [Segment(0, 0.3, 250 * PS, 500 * PS), Segment(3, 0.3, 250 * PS, 750 * PS)]
    wave = rate_wave(segments, [180 * PS, 300 * PS])
    wave["xphases.tap_p0"][wave["time"] > POWER_UP + 0.45e-9] = 0.0
    with pytest.raises(MeasurementError):
        segment_delays(wave, segments)


def test_launch_delays_pick_the_same_launch_not_the_nearest_edge():
    tap0 = np.array([0, 250, 500, 750]) * PS
    tap1 = tap0 + 80 * PS
    tap8 = tap0 + 640 * PS
    assert launch_delays(tap0, tap1, tap8, 125 * PS)[:2] == pytest.approx([640 * PS, 640 * PS])


def test_windows_and_rates():
    needed = LEAD + LATENCY + 600 * PS + ARRIVAL
    assert window(600 * PS, 250 * PS) == pytest.approx(3 * 250 * PS) and needed <= 3 * 250 * PS
    assert window(250 * PS - LEAD - LATENCY - ARRIVAL, 250 * PS) == pytest.approx(250 * PS)
    for length in (300 * PS, 700 * PS):
        with pytest.raises(MeasurementError):
            Segment(0, 0.3, 400 * PS, length)


# RANGES FROM BOUNDS

def test_bounded_ranges_of_a_known_line():
    shortest = [100 * PS + k * 20 * PS for k in range(16)]
    found = bounded_ranges(shortest, 2e-9)
    assert found["highest_locked_ghz"] == pytest.approx(10.0)
    assert found["lowest_locked_ghz"] == pytest.approx(0.5)
    assert found["coverage_pct"] == pytest.approx(100.0)
    assert found["overlap_min_pct"] == pytest.approx(100 * (2000 - 400) / (2000 - 380))


def test_a_bounded_overlap_is_never_above_the_exact_one():
    shortest = np.array([100 + 20 * k for k in range(16)]) * PS
    longest = 2e-9 + 0.2 * shortest
    exact = __import__("ulutaps.line", fromlist=["range_figures"]).range_figures(shortest, longest)["overlap_min_pct"]
    assert bounded_ranges(shortest, 2e-9)["overlap_min_pct"] <= exact


@pytest.mark.parametrize("wide", [3, 11])
def test_the_least_overlap_is_at_the_widest_step_wherever_it_is(wide):
    shortest = [100 * PS + k * 20 * PS + (300 * PS if k > wide else 0.0) for k in range(16)]
    found = bounded_ranges(shortest, 1.5e-9)
    assert int(np.argmin(found["overlaps"])) == wide
    assert found["overlap_min_pct"] == pytest.approx(100 * (1500 - shortest[wide + 1] * 1e12) / (1500 - shortest[wide] * 1e12))


def test_a_slow_code_zero_at_the_high_rail_leaves_the_top_of_the_band_uncovered():
    found = bounded_ranges([300 * PS + k * 30 * PS for k in range(16)], 2e-9)
    assert found["highest_locked_ghz"] < 4.0
    assert found["coverage_pct"] < 100.0


def test_bounds_for_each_code_take_each_code_s_own():
    shortest = [100 * PS + k * 20 * PS for k in range(16)]
    longest = [600 * PS + k * 40 * PS for k in range(16)]
    found = bounded_ranges(shortest, longest)
    assert found["lowest_locked_ghz"] == pytest.approx(1 / 1.2)
    assert found["overlaps"][0] == pytest.approx(100 * (600 - 120) / (600 - 100))
    assert found["overlap_min_pct"] == pytest.approx(100 * (600 - 120) / (600 - 100))


@pytest.mark.parametrize("wide", [2, 12])
def test_a_short_bound_sets_the_least_overlap_wherever_it_is(wide):
    shortest = [100 * PS + k * 20 * PS for k in range(16)]
    longest = [2e-9] * 16
    longest[wide] = 200 * PS + wide * 20 * PS
    found = bounded_ranges(shortest, longest)
    assert int(np.argmin(found["overlaps"])) == wide
    assert found["overlap_min_pct"] == pytest.approx(100 * (100 - 20) / 100)


def test_a_code_s_bound_below_the_next_code_s_shortest_gives_a_negative_overlap():
    shortest = [100 * PS + k * 20 * PS for k in range(16)]
    longest = [2e-9] * 16
    longest[5] = 205 * PS
    assert bounded_ranges(shortest, longest)["overlap_min_pct"] < 0


@pytest.mark.parametrize("shortest, longest", [
    ([200 * PS] * 16, [300 * PS] * 15),
    ([200 * PS] * 16, [300 * PS] * 15 + [math.nan]),
    ([200 * PS] * 16, [300 * PS] * 15 + [150 * PS]),
])
def test_garbled_bounds_for_each_code_fail(shortest, longest):
    with pytest.raises(MeasurementError):
        bounded_ranges(shortest, longest)


@pytest.mark.parametrize("shortest, longest", [
    ([200 * PS] * 16, 150 * PS),
    ([200 * PS] * 15 + [math.inf], 2e-9),
    ([0.0] + [200 * PS] * 15, 2e-9),
    ([200 * PS] * 16, math.inf),
    ([200 * PS], 2e-9),
])
def test_garbled_bounded_ranges_fail(shortest, longest):
    with pytest.raises(MeasurementError):
        bounded_ranges(shortest, longest)


def test_held_codes_of_a_known_line():
    preset = [200 * PS + k * 30 * PS for k in range(16)]  # 250 ps reached at code 2, 400 ps at code 7
    assert held_codes(preset) == [2, 3, 4, 5, 6, 7]


# RATE OF THE REFERENCE

def test_rate_shift_is_straight_in_the_rate_from_where_each_code_was_measured():
    shift = rate_shift(0.48, 0.50, [250 * PS, 400 * PS, 500 * PS])
    assert shift(4.0) == pytest.approx([0.0, -0.02, -0.02 * 2.0 / 1.5])
    assert shift(2.5) == pytest.approx([0.02, 0.0, -0.02 * 0.5 / 1.5])


def test_preset_periods_by_length():
    assert preset_period(300 * PS) == 250 * PS
    assert preset_period(500 * PS) == 400 * PS
    assert preset_period(1140 * PS) == pytest.approx(600 * PS)


def test_high_rail_periods_stay_at_4_ghz_while_the_line_keeps_its_edges():
    assert high_period(350 * PS) == FASTEST
    assert high_period(500 * PS) == pytest.approx(270 * PS)  # 500 / 1.9 = 263 ps, up to the next 10 ps
    assert high_period(721 * PS) == pytest.approx(380 * PS)
    assert high_period(1000 * PS) == pytest.approx(530 * PS)


def test_top_guess_is_longer_than_a_line_of_sensitivity_one_and_a_half():
    delay, supply = 300 * PS, 0.48
    assert top_guess(delay, supply) == pytest.approx(240 * PS)
    assert top_guess(delay, supply) > delay * (0.6 / supply) ** -1.5


def test_last_segments_size_each_window_from_its_own_level():
    preset = [180 * PS + k * 20 * PS for k in range(15)] + [960 * PS]
    segments = last_segments(0.7, [7, 8], preset, [0.48] * 16, 0.33)
    assert (segments[0].code, segments[0].period, segments[0].length) == (0, None, LOW_WINDOW)
    assert last_segments(0.7, [7, 8], preset, [0.48] * 16, 0.33, 1.7e-9)[0].length == pytest.approx(1.7e-9)
    top, high = segments[1:3], segments[3:]
    assert [segment.code for segment in top] == [7, 8] and all(segment.vctrl == 0.33 for segment in top)
    assert top[0].length == pytest.approx(window(top_guess(320 * PS, 0.48), FASTEST) + SETTLE_CYCLES * FASTEST)
    assert top[1].length == pytest.approx(2 * FASTEST)  # 340 ps at the preset, 272 ps guessed at the top
    assert [segment.code for segment in high] == list(range(16))
    assert all(segment.vctrl == pytest.approx(HIGH_SHARE * 0.7) for segment in high)
    assert high[0].length == pytest.approx(2 * FASTEST + SETTLE_CYCLES * FASTEST)
    assert all(segment.period == FASTEST for segment in high[:15])
    assert high[15].period == pytest.approx(380 * PS)  # 720 ps guessed, 2.6 periods of 4 GHz
    assert high[15].length >= LEAD + LATENCY + 720 * PS + ARRIVAL


def test_the_low_window_follows_the_corner_and_the_wire_load():
    assert low_window("tt") == pytest.approx(1.7e-9)
    assert low_window("ss") == pytest.approx(0.8e-9)
    assert low_window("ff") == pytest.approx(LOW_WINDOW)  # tap 8 does not rise there, so the window sets the bound
    assert low_window("tt", 2.0) == pytest.approx(1.7e-9 * 2 ** 0.5)
    assert low_window("tt", 4.0) == pytest.approx(LOW_WINDOW)
    assert low_window("nokit") == pytest.approx(LOW_WINDOW)


def test_the_single_edge_falls_late_in_its_window():
    segments = [Segment(0, 0.07, None, 1.7e-9), Segment(0, 0.63, 250 * PS, 1e-9)]
    source = rate_sources(segments)[0]
    times = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[0::2]]
    rise = POWER_UP + LEAD
    assert times[1:5] == pytest.approx([rise, rise + 15 * PS, rise + LOW_FALL * (1.7e-9 - LEAD), rise + LOW_FALL * (1.7e-9 - LEAD) + 15 * PS])
    assert times[4] < POWER_UP + 1.7e-9 < times[5]
    full = rate_sources([Segment(0, 0.07, None, LOW_WINDOW), Segment(0, 0.63, 250 * PS, 1e-9)])[0]
    times = [float(word) for word in full.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[3] == pytest.approx(rise + (LOW_WINDOW - LEAD) / 2)  # as before the shorter windows


def test_preset_segments_bridge_the_two_rates():
    segments = preset_segments("tt", 0.26)
    fast = [segment.code for segment in segments if segment.period == 250 * PS]
    assert fast == list(range(len(fast))) and 0 < len(fast) < 16
    bridge = segments[len(fast)]
    assert bridge.code == fast[-1] and bridge.period == 400 * PS
    assert [segment.code for segment in segments[len(fast) + 1:]] == list(range(len(fast), 16))
    assert all(segment.period >= 400 * PS for segment in segments[len(fast):])


def test_a_lighter_load_moves_the_held_code_up():
    preset = [200 * PS + k * 30 * PS for k in range(16)]  # 400 ps first reached at code 7 at 4 GHz's load
    supplies = [0.48] * 16
    top = [delay * (0.6 / 0.48) ** -2.0 for delay in preset]
    plain = lock_table(preset, top, supplies, [0.6] * 16)
    lighter = lock_table(preset, top, supplies, [0.6] * 16, shift_for=rate_shift(0.48, 0.52, [250 * PS] * 16))
    assert dict((round(ghz, 2), code) for ghz, code, _ in plain["rows"])[2.5] == 7
    assert dict((round(ghz, 2), code) for ghz, code, _ in lighter["rows"])[2.5] == 9  # 470 ps x (0.52 / 0.48) ** -2
    assert dict((round(ghz, 2), code) for ghz, code, _ in lighter["rows"])[4.0] == 2
    assert lighter["step_to_tuning_max"] > plain["step_to_tuning_max"]


# STEP LADDER

class Place:
    def __init__(self, folder, name="tt"):
        self.folder, self.name = folder, name

    def deck(self, title, body):
        return f"{title}\n{body}\n"


def ladder(monkeypatch, failures):
    """sweep with ngspice replaced: each run raises the next of failures until they run out."""
    from ulutaps import line, runs
    steps = []

    def run(deck, log, minutes):
        steps.append(next(word for word in deck.read_text().split("\n") if word.startswith(".tran")).split()[4])
        if failures:
            raise MeasurementError(failures.pop(0))
        return "", 10.0

    monkeypatch.setattr(runs, "timed_run", run)
    monkeypatch.setattr(line, "read", lambda path: path)
    monkeypatch.setattr(line, "segment_delays", lambda wave, segments: ([1.0], [0.5], [1.0]))
    return line, steps


def test_a_run_stopped_by_a_too_small_step_is_taken_again_at_the_next_step(monkeypatch, tmp_path):
    line, steps = ladder(monkeypatch, ["line.sp: Timestep too small; time = 3.8e-09"])
    found = line.sweep(Place(tmp_path), "case", [Segment(0, 0.3, 250 * PS, 500 * PS)])
    assert steps == [f"{step:.3g}" for step in line.RATE_STEPS[:2]] and found[0] == [1.0]
    assert line.SIMULATED["case"] == pytest.approx(POWER_UP + 500 * PS)


def test_a_run_that_stops_at_every_step_fails(monkeypatch, tmp_path):
    line, steps = ladder(monkeypatch, ["timestep too small"] * len(RATE_STEPS))
    with pytest.raises(MeasurementError):
        line.sweep(Place(tmp_path), "case", [Segment(0, 0.3, 250 * PS, 500 * PS)])
    assert steps == [f"{step:.3g}" for step in line.RATE_STEPS]


def test_any_other_failure_is_not_run_again(monkeypatch, tmp_path):
    line, steps = ladder(monkeypatch, ["line.sp: ngspice exited with 1"])
    with pytest.raises(MeasurementError):
        line.sweep(Place(tmp_path), "case", [Segment(0, 0.3, 250 * PS, 500 * PS)])
    assert steps == [f"{line.RATE_STEPS[0]:.3g}"]


def test_ff_starts_at_2_ps(monkeypatch, tmp_path):
    line, steps = ladder(monkeypatch, ["timestep too small"])
    line.sweep(Place(tmp_path, "ff"), "case", [Segment(0, 0.3, 250 * PS, 500 * PS)])
    assert steps == ["2e-12", "1e-12"]
    assert line.rate_steps("ss") == line.RATE_STEPS


def test_missed_high_rail_codes_run_again_in_windows_from_their_preset_delay():
    from ulutaps.line import high_segments, high_period, window
    preset = [100e-12 + 40e-12 * code for code in range(16)]
    segments = high_segments(0.7, preset, [13, 15])
    assert [segment.code for segment in segments] == [13, 15]
    assert all(abs(segment.vctrl - HIGH_SHARE * 0.7) < 1e-12 for segment in segments)
    last = segments[1]
    assert last.period == high_period(preset[15])
    assert last.length == window(preset[15], last.period)
    assert segments[0].length == window(preset[13], segments[0].period) + SETTLE_CYCLES * segments[0].period


def test_no_high_rail_rerun_when_every_code_arrived(monkeypatch):
    from ulutaps import line
    monkeypatch.setattr(line, "sweep", lambda *arguments: (_ for _ in ()).throw(AssertionError("no rerun expected")))
    delays, supplies = line.high_again(None, [1e-10] * 16, [5e-11] * 16, [0.6] * 16)
    assert delays == [5e-11] * 16 and supplies == [0.6] * 16


def test_a_missed_high_rail_code_takes_its_rerun_delay(monkeypatch):
    from ulutaps import line

    class Corner:
        vdd = 0.7

    monkeypatch.setattr(line, "sweep", lambda corner, name, segments: ([4.5e-10], [0.61], [1e-9]))
    delays, supplies = line.high_again(Corner(), [1e-10] * 15 + [6e-10], [5e-11] * 15 + [math.inf], [0.6] * 16)
    assert delays[15] == 4.5e-10 and supplies[15] == 0.61 and delays[:15] == [5e-11] * 15
