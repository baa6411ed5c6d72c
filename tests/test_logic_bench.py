import math

import numpy as np
import pytest

from ulutaps import logic_bench as bench
from ulutaps.waveform import MeasurementError

PERIOD = 250e-12


# SEARCH RULES

def test_late_and_early_readings():
    assert bench.reads_late(1.1 * PERIOD, PERIOD)
    assert not bench.reads_late(0.9 * PERIOD, PERIOD)
    assert bench.reads_late(0.4 * PERIOD, PERIOD)  # the alias of a short line
    assert not bench.reads_late(0.6 * PERIOD, PERIOD)


@pytest.mark.parametrize("share, passes", [(0.79, False), (0.81, True), (1.0, True), (1.32, True), (1.34, False),
                                           (0.5, False), (2.0, False), (3.0, False)])
def test_guard_window(share, passes):
    assert bench.guard_passes(share * PERIOD, PERIOD) is passes


def line(first=100e-12, ratio=1.1):
    return [first * ratio ** code for code in range(16)]


def test_search_holds_the_first_late_code_after_an_early_one():
    delays = line()
    # 0.4T reads late with no early before it, so the search steps on to 0.55T (early) and up to 1.0T
    code, path = bench.search(delays, PERIOD)
    first_late = next(code for code, delay in enumerate(delays) if delay >= PERIOD)
    assert code == first_late == 10
    assert path == list(range(11))


def test_search_from_above_restarts_at_code_0():
    delays = line()
    code, path = bench.search(delays, PERIOD, start_code=12)
    # 1.3T and 1.4T read late with no early, 1.6T and on read early, and code 15 (1.67T) runs out
    assert code == 10
    assert path == [12, 13, 14, 15] + list(range(11))


def test_search_out_of_range_fails_twice():
    delays = line(first=40e-12, ratio=1.05)  # code 15 is 83 ps: every code reads late as an alias
    code, path = bench.search(delays, PERIOD)
    assert code is None
    assert path == list(range(16)) * 2


def test_search_guard_rejects_two_periods():
    delays = [0.6 * PERIOD] * 8 + [2.1 * PERIOD] * 8
    code, path = bench.search(delays, PERIOD)
    assert code is None
    assert path == list(range(9)) * 2


@pytest.mark.parametrize("delays", [line()[:15], line()[:15] + [math.nan], line()[:15] + [-1e-12]])
def test_search_garbled_line(delays):
    with pytest.raises(MeasurementError):
        bench.search(delays, PERIOD)


# INTERPOLATOR SELECTS

def selects(code):
    """The decode written out from the logic note's table."""
    sector, fine = divmod(code, 8)
    if sector % 2 == 0:
        even_phase, odd_phase, units = sector, sector + 1, fine
    else:
        even_phase, odd_phase, units = (sector + 1) % 8, sector, 8 - fine
    return 1 << even_phase // 2, 1 << odd_phase // 2, (1 << units) - 1


@pytest.mark.parametrize("code", range(64))
def test_interpolator_code_round_trip(code):
    assert bench.interpolator_code(*selects(code)) == code


@pytest.mark.parametrize("even, odd, weight", [
    (3, 1, 0), (1, 0, 0), (1, 1, 0b101), (1, 1, 255), (1, 4, 1), (2, 4, 0b10), (1, 1, None),
])
def test_interpolator_code_rejects(even, odd, weight):
    assert bench.interpolator_code(even, odd, weight) is None


def test_in_order():
    written = [31, 32, 63, 0, 31, 32, 63, 0]
    assert bench.in_order([31, 32, 63, 0, 32, 0], written)
    assert not bench.in_order([31, 63, 32], written[:4])
    assert not bench.in_order([33], written)
    assert bench.compressed([0, 0, 31, 31, 0]) == [0, 31, 0]


# STIMULUS

def test_host_program_queues_and_polls():
    host = bench.Host(300e-9)
    host.write(100e-9, bench.CONTROL, 5)
    host.read(100e-9, bench.ICODE)
    transactions, edges = host.program()
    assert np.allclose(np.diff(edges), bench.PCLK_PERIOD)
    times = [edge for edge, *_ in transactions]
    assert np.allclose(np.diff(times), 2 * bench.PCLK_PERIOD)  # setup and access, back to back
    writes = [item for item in transactions if item[1] == "write"]
    assert len(writes) == 1 and writes[0][2:] == (bench.CONTROL, 5)
    assert 105e-9 <= writes[0][0] < 125e-9  # the first setup edge half a period after its time
    after = transactions[transactions.index(writes[0]) + 1]
    assert after[1:] == ("read", bench.ICODE, None)
    polls = [address for _, kind, address, _ in transactions if kind == "read"]
    assert polls[:2] == [bench.STATUS, bench.CODE]


def test_host_access_after_the_end_fails():
    host = bench.Host(200e-9)
    host.write(199e-9, bench.ICODE, 3)
    with pytest.raises(MeasurementError):
        host.program()
    with pytest.raises(MeasurementError):
        bench.Host(1e-6).write(0, 8, 0)


def test_bus_events_of_a_write():
    period = bench.PCLK_PERIOD
    events = bench.bus_events([(100e-9, "write", 3, 0xA5)], [100e-9, 110e-9], period)
    setup = events[round(100e-9 - period / 2, 15)]
    assert setup["psel"] == 1 and setup["penable"] == 0 and setup["pwrite"] == 1
    assert [setup[f"paddr{bit}"] for bit in range(3)] == [1, 1, 0]
    assert sum(setup[f"pwdata{bit}"] << bit for bit in range(8)) == 0xA5
    assert events[round(100e-9 + period / 2, 15)]["penable"] == 1
    assert events[round(100e-9 + 3 * period / 2, 15)]["psel"] == 0
    assert events[100e-9]["pclk"] == 1 and events[round(105e-9, 15)]["pclk"] == 0
    assert events[bench.RESET_RELEASE]["presetn"] == 1


def test_clock_events_stop_and_restart():
    events = bench.clock_events([(0.0, 4e9), (100e-9, None), (150e-9, 2.5e9)], 300e-9)
    rises = sorted(time for time, levels in events.items() if levels.get("lclk") == 1)
    first = [time for time in rises if time < 100e-9]
    second = [time for time in rises if time > 150e-9]
    assert np.allclose(np.diff(first), 2e-9)  # the reference over 8
    assert np.allclose(np.diff(second), 3.2e-9)
    assert second[0] == pytest.approx(150e-9 + 1.6e-9 + bench.LCLK_OFFSET)
    falls = sorted(time for time, levels in events.items() if levels.get("lclk") == 0)
    assert max(time for time in falls if time < 150e-9) <= 100e-9  # stopped low
    lost = {time: levels["ref_lost"] for time, levels in events.items() if "ref_lost" in levels}
    assert lost == {0.0: 0, round(105e-9, 15): 1, round(151e-9, 15): 0}


def test_source_text():
    text = bench.source_text({0.0: {"a": 0, "b": 1}}, {2e-9: {"a": 1}}, names=["a", "b"])
    assert text.splitlines()[1:] == ["0 0s 1s", "2e-09 1s 1s"]
    with pytest.raises(MeasurementError):
        bench.source_text({0.0: {"a": 0}}, names=["a", "b"])
    with pytest.raises(MeasurementError):
        bench.source_text({0.0: {"a": 0, "b": 0}}, {1e-9: {"c": 1}}, names=["a", "b"])


def test_period_source():
    text = bench.period_source([(0.0, 4e9), (100e-9, None), (150e-9, 2.5e9)], 300e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers == pytest.approx([0, 0.25, 150e-9 - 1e-12, 0.25, 150e-9, 0.4, 300e-9, 0.4])
    with pytest.raises(MeasurementError):
        bench.period_source([(0.0, None)], 1e-6)


# VCD

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! a $end
$var wire 1 " b $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1000000
1!
0"
#2500000
1"
"""


def test_read_vcd():
    traces = bench.read_vcd(VCD, names=["a", "b"])
    assert traces["a"][1] == [0, 1] and np.allclose(traces["a"][0], [0, 1e-9])
    assert traces["b"][1] == [None, 0, 1]
    assert bench.level_at(traces["b"], 2e-9) == 0
    assert bench.word_at(traces, ["a", "b"], 3e-9) == 3
    assert bench.word_at(traces, ["a", "b"], 0.5e-9) is None
    assert bench.changes(traces, ["a", "b"]) == [(0.0, None), (1e-9, 2), (2.5e-9, 3)]


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1 fs $end", ""),
    VCD.replace('$var wire 1 " b $end', ""),
    VCD.replace("#2500000", "#2.5e6"),
    VCD.replace("1\"\n", "2\"\n"),
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("0!\n", "", 1),
])
def test_read_vcd_garbled(text):
    with pytest.raises(MeasurementError):
        bench.read_vcd(text, names=["a", "b"])


def test_listed_misses():
    text = "ulutaps:spec:lock  reason\nlogic-miss-cal_fail_5g   the line reaches 5 GHz\nlogic-miss-empty\n"
    assert bench.listed_misses(text) == {"cal_fail_5g"}


# PLAN FROM THE FITS

def flat_fits(delays):
    """Fits whose line does not depend on vreg, so the preset delays are the fitted ones."""
    grid = bench.model.REGULATOR_GRID
    curve = np.linspace(0.2, 0.7, len(grid))
    line_fit = {"vref": 0.5, "delays": np.array(delays), "scales": np.ones(16), "a1": 0.0, "a2": 0.0,
                "xlow": -0.5, "xhigh": 0.3, "ends": {25.0: (0.0, 1.0)}}
    return {"line": line_fit, "regulator": {25.0: {"curves": {"vreg_low": curve, "vreg_high": curve}}},
            "preset": (0.3, 1e4, 1e-12), "here": 25.0}


def test_plan_delays_and_unreachable_rates():
    delays = line(first=150e-12, ratio=1.1)
    plan = bench.Plan(flat_fits(delays), 0.7)
    assert plan.delays(3e9) == pytest.approx(delays)
    slow, fast = plan.unreachable()
    assert slow == pytest.approx(0.9 / delays[15])
    assert fast == pytest.approx(1.1 / delays[0])
    assert plan.search(slow)[0] is None and plan.search(fast)[0] is None
    assert plan.search(4e9)[0] == 6  # 150 ps x 1.1^5 = 242 ps reads early, and code 6 (266 ps) is the first late one


def test_lclk_cycles_counts_across_the_trace_rounding():
    # lock 120 lclk cycles after pump_on at 2.5 GHz, as a 1 ps trace writes the two edges
    assert bench.lclk_cycles(478.547e-9, 862.546e-9, 2.5e9) == 120
    assert bench.lclk_cycles(478.547e-9, 859.347e-9, 2.5e9) == 119
    assert bench.lclk_cycles(0.0, 16e-9, 4e9) == 8
