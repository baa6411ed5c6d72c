import numpy as np
import pytest

from ulutaps.filter_fit import ANCHOR_CODE, ANCHOR_FF, capacitance, fit, read_line, spread, switch_fins
from ulutaps.waveform import MeasurementError

CASES = "tests/cases/filter_fit"
MATCHED = (200.0, 800.0, 400.0, 300.0, 150.0)  # the weights the matched case's delays were made from


def test_capacitance_of_the_chain_ends_and_one_bit():
    weights = (100.0, 100.0, 100.0, 100.0, 100.0)
    assert capacitance(weights, 15) == pytest.approx(100)
    assert capacitance(weights, 0) == pytest.approx(20)
    assert capacitance(weights, 14) == pytest.approx(50)  # bit 0 low puts its capacitor in series


def test_read_line_takes_the_codes_in_band_only():
    delays, codes = read_line(f"{CASES}/line_matched.txt")
    assert codes == [6, 8, 10, 12]
    assert delays[15] == pytest.approx(2 * 200, rel=1e-5)


@pytest.mark.parametrize("name", ["line_missing_code", "line_out_of_band"])
def test_read_line_fails_on_a_missing_delay_or_band(name):
    with pytest.raises(MeasurementError):
        read_line(f"{CASES}/{name}.txt")


def test_read_line_fails_on_a_missing_file():
    with pytest.raises(FileNotFoundError):
        read_line(f"{CASES}/no_such_file.txt")


def test_spread_takes_the_worst_corner_in_either_order():
    flat = ({code: 1.0 * capacitance(MATCHED, code) for code in range(16)}, [4, 8, 12])
    tilted = ({code: (1 + 0.1 * code) * capacitance(MATCHED, code) for code in range(16)}, [4, 8, 12])
    assert spread(MATCHED, [flat, tilted]) == pytest.approx(2.2 / 1.4)
    assert spread(MATCHED, [tilted, flat]) == pytest.approx(2.2 / 1.4)
    assert spread(MATCHED, [flat]) == pytest.approx(1)


def test_fit_finds_weights_that_match_the_delays():
    corners = [read_line(f"{CASES}/line_matched.txt")]
    weights = fit(corners)
    assert spread(weights, corners) < 1.01
    assert capacitance(weights, ANCHOR_CODE) == pytest.approx(ANCHOR_FF)
    ratios = [capacitance(weights, code) / capacitance(MATCHED, code) for code in corners[0][1]]
    assert np.ptp(ratios) / np.mean(ratios) < 0.01


def test_switch_fins_follow_their_capacitor():
    assert switch_fins((300.0, 548.3, 274.15, 1096.6, 100.0))[:3] == [(165, 188), (82, 93), (330, 376)]
