import math

import numpy as np
import pytest

from ulutaps.line import (ARRIVAL, LATENCY, LEAD, POWER_UP, PRODUCT_LEVEL, Segment, bounded_ranges, held_codes, launch_delays, level_loads,
                          lock_table, preset_period, preset_segments, rate_shift,
                          rate_deck_body, segment_delays, segment_starts, window)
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
