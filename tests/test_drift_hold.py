import math

import numpy as np
import pytest

from ulutaps.drift_hold import condition_header, detector_delays, held_bands, reach
from ulutaps.waveform import MeasurementError

PS = 1e-12
HEADER = "* run at ff, 0.735 V, -40 C\n.include models.pm\n.temp -40\n.param vdd=0.735\n.param res_scale=0.8\n"


def test_header_takes_the_new_temperature_and_supply_and_keeps_the_rest():
    text = condition_header(HEADER, 125.0, 0.665)
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".temp -40" not in text and "vdd=0.735" not in text
    assert ".include models.pm" in text and ".param res_scale=0.8" in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp -40\n", ""), HEADER + ".param vdd=0.7\n", ""])
def test_header_without_one_temperature_and_one_supply_fails(text):
    with pytest.raises(MeasurementError):
        condition_header(text, 125.0, 0.665)


def test_bands_of_the_held_codes_are_clamped_to_the_band():
    delays = {10: 230 * PS, 11: 270 * PS, 12: 330 * PS, 13: 420 * PS}
    bands = held_bands(delays)
    assert sorted(bands) == [11, 12, 13]
    assert bands[11] == pytest.approx((250 * PS, 270 * PS))
    assert bands[12] == pytest.approx((270 * PS, 330 * PS))
    assert bands[13] == pytest.approx((330 * PS, 400 * PS))


def test_code_zero_holds_the_fast_end_when_it_reads_late_there():
    bands = held_bands({0: 260 * PS, 1: 300 * PS, 2: 410 * PS})
    assert bands[0] == pytest.approx((250 * PS, 260 * PS))


@pytest.mark.parametrize("delays", [
    {11: 270 * PS, 12: 330 * PS, 13: 420 * PS},  # no code reads early at 4 GHz
    {10: 230 * PS, 11: 270 * PS, 12: 330 * PS},  # no code reads late at 2.5 GHz
    {10: 230 * PS, 12: 330 * PS, 13: 420 * PS},  # a gap
    {10: 230 * PS, 11: 229 * PS, 12: 420 * PS},  # a slower code reads faster
    {10: 230 * PS, 11: math.nan, 12: 420 * PS},
    {},
])
def test_bands_from_codes_that_do_not_cross_the_band_fail(delays):
    with pytest.raises(MeasurementError):
        held_bands(delays)


def test_reach_gives_each_side_its_own_margin():
    bands = {14: (300 * PS, 345 * PS), 15: (345 * PS, 400 * PS)}
    fast = {14: 290 * PS, 15: 358.5 * PS}
    slow = {14: 500 * PS, 15: 390 * PS}
    margins = reach(bands, fast, slow)
    assert margins[14] == pytest.approx((10 * PS, 155 * PS))
    assert margins[15] == pytest.approx((-13.5 * PS, -10 * PS))


def test_reach_without_a_held_code_at_the_other_end_fails():
    with pytest.raises(MeasurementError):
        reach({14: (300 * PS, 345 * PS)}, {}, {14: 400 * PS})


def test_detector_delay_runs_from_the_reference_to_the_feedback_of_the_same_launch():
    period = 300 * PS
    tap0 = np.array([100, 400, 700]) * PS
    tap1 = tap0 + 40 * PS  # a line of 320 ps
    tap8 = tap0 + 320 * PS
    reference = tap0 - 10 * PS  # the detector's reference leads tap 0 by 10 ps
    feedback = np.concatenate([tap8 + 25 * PS, [1400 * PS]])  # and its feedback lags tap 8 by 25 ps
    found = detector_delays(tap0, tap1, tap8, reference, feedback, period)
    assert found == pytest.approx(np.full(3, 355 * PS))


def test_detector_delay_is_missing_where_the_feedback_never_came():
    period = 300 * PS
    tap0 = np.array([100, 400]) * PS
    found = detector_delays(tap0, tap0 + 40 * PS, tap0 + 320 * PS, tap0, np.array([445]) * PS, period)
    assert found[0] == pytest.approx(345 * PS) and math.isnan(found[1])
