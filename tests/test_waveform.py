import math
from pathlib import Path

import numpy as np
import pytest

from ulutaps import ngspice
from ulutaps.waveform import MeasurementError, crossings, delays, period, phase_error, read, worst, worst_magnitude

CASES = Path(__file__).parent / "cases"


def clock(period_s, delay_s, stop_s, step_s=1e-12, edge_s=20e-12):
    """A trapezoid clock of 0 to 1 V whose rising edges cross 0.5 V at delay + k * period."""
    time = np.arange(0, stop_s, step_s)
    phase = (time - delay_s + edge_s / 2) % period_s
    high = period_s / 2
    values = np.clip(phase / edge_s, 0, 1)
    values = np.where(phase > high, np.clip(1 - (phase - high) / edge_s, 0, 1), values)
    return time, values


# EDGES

def test_crossings_find_rising_and_falling_edges_apart():
    time, values = clock(250e-12, 40e-12, 1e-9)
    rises = crossings(time, values, 0.5, "rise")
    falls = crossings(time, values, 0.5, "fall")
    assert rises[:3] == pytest.approx([40e-12, 290e-12, 540e-12], abs=0.05e-12)
    assert falls[:3] == pytest.approx([165e-12, 415e-12, 665e-12], abs=0.05e-12)


def test_crossing_interpolates_between_points():
    assert crossings([0, 10e-12], [0, 1], 0.25, "rise") == pytest.approx([2.5e-12])
    assert crossings([0, 10e-12], [1, 0], 0.25, "fall") == pytest.approx([7.5e-12])


def test_period_of_a_known_clock():
    time, values = clock(400e-12, 13e-12, 4e-9)
    assert period(crossings(time, values, 0.5, "rise")) == pytest.approx(400e-12, rel=1e-4)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 250e-12
    assert phase_error(reference, reference + 3e-12, 250e-12) == pytest.approx(np.full(10, 3e-12))
    assert phase_error(reference, reference - 5e-12, 250e-12) == pytest.approx(np.full(10, -5e-12))


def test_phase_error_wraps_a_whole_period():
    reference = np.arange(10) * 250e-12
    late_by_a_period = reference[:-1] + 250e-12 + 2e-12
    assert phase_error(reference[:5], late_by_a_period, 250e-12) == pytest.approx(np.full(5, 2e-12))


def test_phase_error_from_waveforms():
    time, ref = clock(250e-12, 50e-12, 2e-9)
    _, feedback = clock(250e-12, 50e-12 + 4e-12, 2e-9)
    errors = phase_error(crossings(time, ref, 0.5, "rise"), crossings(time, feedback, 0.5, "rise"), 250e-12)
    assert errors == pytest.approx(np.full(len(errors), 4e-12), abs=0.05e-12)


def test_delays_pair_edges_in_order_when_longer_than_a_period():
    start = np.arange(6) * 250e-12
    end = start + 330e-12
    assert delays(start, end, 1e-9) == pytest.approx(np.full(6, 330e-12))


def test_delay_without_an_end_edge_is_nan():
    found = delays([0.0, 250e-12], [100e-12], 1e-9)
    assert found[0] == pytest.approx(100e-12)
    assert math.isnan(found[1])


def test_delay_beyond_the_window_is_nan():
    assert math.isnan(delays([0.0], [2e-9], 1e-9)[0])


# WORST CASES

@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0], [3.0, 1.0, 5.0]])
def test_worst_in_any_order(values):
    assert worst(values, "max") == 5.0
    assert worst(values, "min") == 1.0


@pytest.mark.parametrize("values", [[-6.0, 2.0], [2.0, -6.0]])
def test_worst_magnitude_keeps_sign(values):
    assert worst_magnitude(values) == -6.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasurementError):
        worst([], "max")
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan], "min")


# BAD INPUTS

def test_a_repeated_time_point_keeps_the_later_copy(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-12 0.5\n2e-12 0.9\n2e-12 1\n")
    wave = read(path)
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert wave["v(a)"] == pytest.approx([0, 0.5, 1])


def test_read_a_written_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 0.5\n2e-12 1 0\n")
    wave = read(path)
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert wave["v(b)"] == pytest.approx([1, 0.5, 0])


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_time_back.txt", "wave_empty.txt", "no_such_file.txt"])
def test_bad_waveforms_fail(name):
    with pytest.raises(MeasurementError):
        read(CASES / name)


@pytest.mark.parametrize("name", ["log_timestep_abort.txt", "log_failed_measure.txt", "log_paused_abort.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(MeasurementError):
        ngspice.check_log((CASES / name).read_text())


def test_clean_log_passes_and_gives_measures():
    text = (CASES / "log_clean.txt").read_text()
    ngspice.check_log(text)
    assert ngspice.measures(text)["d8"] == pytest.approx(250e-12)


def test_a_pause_that_the_deck_requested_passes():
    ngspice.check_log((CASES / "log_paused.txt").read_text())


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        ngspice.check_log("")


def test_ngspice_abort_that_exits_zero_fails(tmp_path):
    deck = tmp_path / "abort.sp"
    # A control block lets ngspice exit 0 after the transient aborts.
    deck.write_text("abort test\nv1 a 0 pulse(0 1 1n 1f 1f 1n 2n)\nc1 a b 1p\n"
                    "b1 b 0 i = 1e3*v(b)^3 - v(b)*1e6*exp(v(b)*50)\n.tran 1p 5n\n"
                    ".control\nrun\nquit\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        ngspice.run(deck, tmp_path / "abort.log", minutes=2)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(tmp_path / "absent.sp", tmp_path / "absent.log", minutes=1)
