import numpy as np
import pytest

from ulutaps.supply import MEASURED_CYCLES, cycle_means, deck_body, run_figures, settled_mean
from ulutaps.waveform import MeasurementError

PERIOD = 250e-12


def rippled(level, swing, cycles=40, points=50):
    """A supply that swings by swing once a period about level - swing / 2."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return time, level - swing / 2 + swing / 2 * np.sin(2 * np.pi * time / PERIOD)


def test_cycle_means_of_a_rippled_supply():
    time, values = rippled(0.50, 0.02)
    means = cycle_means(time, values, PERIOD)
    assert len(means) == MEASURED_CYCLES
    assert means == pytest.approx(np.full(MEASURED_CYCLES, 0.49), abs=2e-4)


def test_a_settled_supply_gives_its_mean():
    time, values = rippled(0.50, 0.02)
    assert settled_mean(time, values, PERIOD, "vreg") == pytest.approx(0.49, abs=2e-4)


@pytest.mark.parametrize("slope", [4e6, -4e6])
def test_a_drifting_supply_fails_either_way(slope):
    time, values = rippled(0.50, 0.02)
    with pytest.raises(MeasurementError, match="still moves"):
        settled_mean(time, values + slope * time, PERIOD, "vreg")


def test_a_run_shorter_than_the_measured_periods_fails():
    time, values = rippled(0.50, 0.02, cycles=MEASURED_CYCLES - 2)
    with pytest.raises(MeasurementError, match="shorter"):
        cycle_means(time, values, PERIOD)


def test_run_figures_keep_each_output_apart():
    time, line_supply = rippled(0.50, 0.02)
    wave = {"time": time, "vreg": line_supply,
            "i(vsense_line)": np.full(len(time), 1.5e-3), "i(vsense_interpolator)": np.full(len(time), 0.3e-3)}
    found = run_figures(wave, PERIOD)
    assert found["vreg"] == pytest.approx(0.49, abs=2e-4)
    assert found["line_current"] == pytest.approx(1.5e-3)
    assert found["interpolator_current"] == pytest.approx(0.3e-3)


def test_run_figures_without_a_probe_fail():
    time, line_supply = rippled(0.50, 0.02)
    with pytest.raises(MeasurementError, match="vsense_interpolator"):
        run_figures({"time": time, "vreg": line_supply, "i(vsense_line)": np.full(len(time), 1e-3)}, PERIOD)


def test_only_the_chip_run_carries_the_interpolator():
    alone = deck_body(PERIOD, 0.25)
    chip = deck_body(PERIOD, 0.25, ".subckt interpolator_branch a\n.ends interpolator_branch")
    for body in (alone, chip):
        assert "xregulator vctrl vreg vdd 0 regulator" in body
        assert "vsense_line vreg vreg_line 0" in body and "vsense_interpolator vreg vreg_branch 0" in body
        assert " vreg_line vdd 0 phase_generator" in body
    assert "interpolator_branch" not in alone
    assert "iclk vreg_branch vdd 0 interpolator_branch" in chip
