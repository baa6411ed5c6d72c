"""The whole logic through d_cosim around the model fitted at the corner: bus stimulus, deck and case checks."""

import math
import re
from pathlib import Path

import numpy as np

from . import line, model
from .runs import LEDGER
from .waveform import MeasurementError, read


# FIT
# The model's own block fits at the corner's temperature alone, since no case here ramps the temperature.

# SEARCH RULES
# The outcome the sequencer must reach for a line of known delays, read as the samplers read it.

def reads_first_half(delay, period):
    """Whether a tap delay reads the reference in its first half at the reference edge."""
    return math.sin(-2 * math.pi * delay / period) > 0


def reads_late(delay, period):
    return not reads_first_half(delay, period)


def guard_passes(delay, period):
    """Phases 6 and 5 read 1, phases 3 and 2 read 0, as the guard needs."""
    bits = [reads_first_half(tap * delay / 8, period) for tap in (6, 5, 3, 2)]
    return bits == [True, True, False, False]


def search(delays, period, start_code=0, codes=16):
    """The code the search holds for tap 8 delays at the preset, or None for cal_fail, and the codes it visits.

    It steps up from start_code, stops on a late reading after an early one when the guard passes, and
    restarts once from code 0 after running out of codes or failing the guard."""
    if len(delays) != codes or not all(math.isfinite(delay) and delay > 0 for delay in delays):
        raise MeasurementError(f"the search needs {codes} finite positive delays")
    if not period > 0:
        raise MeasurementError("the search needs a positive period")
    path, code, early_seen = [], start_code, False
    for _ in range(2):
        while True:
            path.append(code)
            late = reads_late(delays[code], period)
            if late and early_seen:
                if guard_passes(delays[code], period):
                    return code, path
                break
            early_seen = early_seen or not late
            if code == codes - 1:
                break
            code += 1
        code, early_seen = 0, False
    return None, path


# BUS AND CLOCK STIMULUS
# One d_source drives the bus, lclk and ref_lost. Bus signals move on pclk's falling edge, half a period
# away from the edges that sample them.

PCLK_PERIOD = 10e-9
RESET_RELEASE = 45e-9  # presetn low for four pclk and several lclk edges, as Verilator starts at zero
DETECT_DELAY = 5e-9  # the reference detector's trip after the last edge
RECOVER_DELAY = 1e-9  # and its release once edges return
LCLK_OFFSET = 0.137e-9  # keeps lclk edges off the pclk grid at the start

CONTROL, START_CODE, LOCK_CYCLES, ICODE, STATUS, CODE, MONITOR_COUNT = range(7)
ENABLE, RESTART, MONITOR_ENABLE = 1, 2, 4
STATUS_BITS = ("lock", "loss_of_lock", "cal_fail", "rail_low", "rail_high", "searching", "ref_lost", "updating")

BUS = ["pclk", "presetn", "psel", "penable", "pwrite", "paddr2", "paddr1", "paddr0",
       *(f"pwdata{bit}" for bit in range(7, -1, -1))]
SOURCE = [*BUS, "lclk", "ref_lost"]


class Host:
    """The host's bus program: accesses queued at times, status and code polled in between.

    Each access takes a setup and an access cycle. A queued access waits for the first free cycle at or after
    its time; polling reads alternate between status and code."""

    def __init__(self, stop, period=PCLK_PERIOD, start=RESET_RELEASE + 2 * PCLK_PERIOD):
        self.stop, self.period, self.start = stop, period, start
        self.queued = []

    def write(self, time, address, data):
        if not 0 <= address < 8 or not 0 <= data < 256:
            raise MeasurementError(f"a write of {data} to address {address} is not on the bus")
        self.queued.append((time, "write", address, data))

    def read(self, time, address):
        if not 0 <= address < 8:
            raise MeasurementError(f"a read of address {address} is not on the bus")
        self.queued.append((time, "read", address, None))

    def program(self):
        """(transactions, edges): transactions as (setup edge, 'read' or 'write', address, data), data None
        for reads; edges as the pclk rising edge times."""
        queue = sorted(self.queued, key=lambda item: item[0])  # stable, so accesses keep their order
        edges = list(np.arange(self.period, self.stop, self.period))
        transactions, index, polls = [], 0, 0
        cycle = next(number for number, edge in enumerate(edges) if edge >= self.start)
        while cycle + 1 < len(edges):
            edge = edges[cycle]
            if index < len(queue) and queue[index][0] <= edge - self.period / 2:
                _, kind, address, data = queue[index]
                transactions.append((edge, kind, address, data))
                index += 1
            else:
                transactions.append((edge, "read", (STATUS, CODE)[polls % 2], None))
                polls += 1
            cycle += 2
        if index < len(queue):
            raise MeasurementError(f"{len(queue) - index} accesses fall after the end of the run")
        return transactions, edges


def bus_events(transactions, edges, period=PCLK_PERIOD):
    """{time: {signal: level}} of the bus: pclk, presetn and each access's setup and access phases."""
    events = {}

    def put(time, **levels):
        events.setdefault(round(time, 15), {}).update(levels)

    put(0.0, pclk=0, presetn=0, psel=0, penable=0, pwrite=0, **{f"paddr{bit}": 0 for bit in range(3)},
        **{f"pwdata{bit}": 0 for bit in range(8)})
    for edge in edges:
        put(edge, pclk=1)
        put(edge + period / 2, pclk=0)
    put(RESET_RELEASE, presetn=1)
    for edge, kind, address, data in transactions:
        word = data or 0
        setup = {"psel": 1, "penable": 0, "pwrite": int(kind == "write"),
                 **{f"paddr{bit}": address >> bit & 1 for bit in range(3)},
                 **{f"pwdata{bit}": word >> bit & 1 for bit in range(8)}}
        put(edge - period / 2, **setup)
        put(edge + period / 2, penable=1)
        put(edge + 3 * period / 2, psel=0, penable=0, pwrite=0)
    return events


def clock_events(segments, stop):
    """{time: {signal: level}} of lclk and ref_lost for reference segments [(start, fref or None)].

    lclk is the reference over 8 and stops low when the reference stops; ref_lost rises DETECT_DELAY after
    the last edge and falls RECOVER_DELAY after the first edge of the next segment."""
    events = {0.0: {"lclk": 0, "ref_lost": 0}}
    bounds = [start for start, _ in segments[1:]] + [stop]
    previous = None
    for (start, fref), end in zip(segments, bounds):
        if fref is None:
            if previous is not None:
                events.setdefault(round(start + DETECT_DELAY, 15), {})["ref_lost"] = 1
        else:
            if previous is None and start > 0:
                events.setdefault(round(start + RECOVER_DELAY, 15), {})["ref_lost"] = 0
            half = 4 / fref
            time = start + half + LCLK_OFFSET
            while time + half <= end:
                events.setdefault(round(time, 15), {})["lclk"] = 1
                events.setdefault(round(time + half, 15), {})["lclk"] = 0
                time += 2 * half
        previous = fref
    return events


def source_text(*event_sets, names=SOURCE):
    """The d_source file: a line for each time with every signal's level, held from its last change."""
    merged = {}
    for events in event_sets:
        for time, levels in events.items():
            merged.setdefault(time, {}).update(levels)
    if 0.0 not in merged or set(merged[0.0]) != set(names):
        raise MeasurementError("every source signal needs a level at time 0")
    levels, lines = {}, [f"* {' '.join(names)}"]
    for time in sorted(merged):
        unknown = set(merged[time]) - set(names)
        if unknown:
            raise MeasurementError(f"no source signal {sorted(unknown)[0]}")
        levels.update(merged[time])
        lines.append(f"{time:.12g} " + " ".join(f"{levels[name]}s" for name in names))
    return "\n".join(lines) + "\n"


# DECK

LIBRARY = model.ROOT / "build" / "logic" / "ulutaps_logic.so"
SAMPLERS = ["late", "g3", "g2", "g1", "g0", "mon_early", "mon_late", "rail_low", "rail_high"]  # guard[3:0] is g3 to g0
OUTPUTS = [*(f"prdata{bit}" for bit in range(7, -1, -1)), "pready", "code3", "code2", "code1", "code0", "preset", "pump_on",
           "lock", *(f"select_even{bit}" for bit in range(3, -1, -1)), *(f"select_odd{bit}" for bit in range(3, -1, -1)),
           *(f"weight{bit}" for bit in range(7, -1, -1))]
DRIVEN = ["code3", "code2", "code1", "code0", "preset", "pump_on"]
PROBES = ["err", "tau", "vctrl", "vreg"]


class Case:
    """One transient of the bench: reference segments [(start, fref or None)], the host's accesses
    [(time, address, data)] with data None for a read, an optional charge kick into vctrl (time, coulombs),
    and check(result), which returns the problems found."""

    def __init__(self, name, segments, stop, accesses, check, kick=None, sample=2e-9):
        self.name, self.segments, self.stop, self.accesses = name, list(segments), stop, list(accesses)
        self.check, self.kick, self.sample = check, kick, sample

    def host(self):
        host = Host(self.stop)
        for time, address, data in self.accesses:
            if data is None:
                host.read(time, address)
            else:
                host.write(time, address, data)
        return host


def period_source(segments, stop):
    """The line model's period input in ns: each running segment's period, held through a stop."""
    points, last = [], None
    for start, fref in segments:
        if fref is None:
            continue
        value = 1e9 / fref
        if last is not None and value != last:
            points.append((max(start - 1e-12, 0.0), last))
        points.append((start, value))
        last = value
    if not points:
        raise MeasurementError("a case needs a running reference")
    points[0] = (0.0, points[0][1])
    return model.pwl(points + [(stop, last)])


def deck(case, cards, vdd, preset, library=LIBRARY, osdi=model.OSDI):
    level, ohms, farads = preset
    line_card = dict(cards["line"], window=5e-12, vhigh=vdd, vth=vdd / 2)
    pump_card = dict(cards["pump"], vhigh=vdd, vth=vdd / 2, low_level=model.LOW_SHARE * vdd,
                     high_level=model.HIGH_SHARE * vdd, rpreset=1e3)
    first = next(fref for _, fref in case.segments if fref)
    temperature = cards["line"]["tb"]
    codes = "code3_a code2_a code1_a code0_a"
    lines = [f"* ulutaps logic bench, {case.name}", ".control",
             *[f"pre_osdi {osdi / name}" for name in ("ulutaps_line.osdi", "ulutaps_regulator.osdi", "ulutaps_pump.osdi")],
             ".endc",
             model.card("line_model", "ulutaps_line", line_card),
             model.card("regulator_model", "ulutaps_regulator", cards["regulator"]),
             model.card("pump_model", "ulutaps_pump", pump_card),
             "", "* INPUTS: temperature in C, period and phase shift in ns",
             f"vtemp temp 0 {temperature:g}", f"vperiod period 0 {period_source(case.segments, case.stop)}", "vshift shift 0 0",
             "", "* LOOP",
             f"nline {codes} vreg temp period shift tau err late g0 g1 g2 g3 mon_early mon_late line_model",
             "nregulator vctrl vreg temp regulator_model",
             f"npump vctrl mid {codes} preset_a pump_on_a vreg temp period err rail_low rail_high pump_model",
             f"vladder ladder 0 {level:.6g}", f"rladder ladder mid {ohms:.6g}", f"cladder mid 0 {farads:.6g}",
             f".ic v(vctrl)={level:.6g} v(mid)={level:.6g} v(vreg)=0.4"]
    if case.kick:
        time, charge = case.kick
        width = 1e-9
        current = charge / width
        lines += ["* DISTURBANCE: a charge pushed into vctrl", f"ikick 0 vctrl pulse(0 {current:.6g} {time:.6g} 10p 10p {width:.6g})"]
    lines += ["", "* LOGIC: bus, lclk and ref_lost from the stimulus file, samplers through bridges",
              'abus [' + " ".join(SOURCE) + '] stimulus', '.model stimulus d_source input_file="stimulus.txt"',
              f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
              f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=20p t_fall=20p",
              f"asamplers [{' '.join(SAMPLERS)}] [{' '.join('d_' + name for name in SAMPLERS)}] to_digital",
              f"alogic [{' '.join(SOURCE[:-2])} lclk ref_lost {' '.join('d_' + name for name in SAMPLERS)}] "
              f"[{' '.join(OUTPUTS)}] logic",
              f'.model logic d_cosim simulation="{library}" delay=10p',
              f"adrive [{' '.join(DRIVEN)}] [{' '.join(name + '_a' for name in DRIVEN)}] to_analog",
              "", ".options method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15",
              f".tran {case.sample:.6g} {case.stop:.9g} 0 {4 / first:.6g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"linearize {' '.join(PROBES)}", f"wrdata model.txt {' '.join(PROBES)}",
              f"eprvcd {' '.join(OUTPUTS)} > logic.vcd", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# VCD

def read_vcd(text, names=OUTPUTS):
    """{signal: (times, levels)} of one-bit signals from a VCD, levels 0, 1 or None for x and z.

    Every signal in names must be declared and hold a value from time 0."""
    codes, scale = {}, None
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if match:
        scale = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match.group(2)]
    if scale is None:
        raise MeasurementError("the VCD gives no timescale")
    for identifier, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text):
        codes[identifier] = name.lower()
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasurementError(f"the VCD does not declare {', '.join(missing[:4])}")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasurementError("the VCD has no end of definitions")
    traces = {name: ([], []) for name in codes.values()}
    time = None
    for word in body[1].split():
        if word in ("$end", "$dumpvars"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise MeasurementError(f"the VCD has a bad time {word!r}") from None
            continue
        level, identifier = word[0], word[1:]
        if level not in "01xXzZ" or identifier not in codes:
            raise MeasurementError(f"the VCD has a change it cannot read: {word!r}")
        times, levels = traces[codes[identifier]]
        moment = 0.0 if time is None else time
        if times and times[-1] == moment:
            levels[-1] = int(level) if level in "01" else None
        else:
            times.append(moment)
            levels.append(int(level) if level in "01" else None)
    for name in names:
        if not traces[name][0] or traces[name][0][0] != 0.0:
            raise MeasurementError(f"the VCD gives {name} no value at time 0")
    return {name: (np.array(times), levels) for name, (times, levels) in traces.items()}


def level_at(trace, time):
    times, levels = trace
    return levels[int(np.searchsorted(times, time, side="right")) - 1]


def word_at(traces, names, time):
    """A bus of signals, most significant first, as a number at a time, or None where a bit is unknown."""
    word = 0
    for name in names:
        bit = level_at(traces[name], time)
        if bit is None:
            return None
        word = word << 1 | bit
    return word


def changes(traces, names):
    """[(time, word)] each time the word of names changes, from time 0."""
    moments = sorted({float(time) for name in names for time in traces[name][0]})
    found = []
    for time in moments:
        word = word_at(traces, names, time)
        if not found or found[-1][1] != word:
            found.append((time, word))
    return found


# INTERPOLATOR SELECTS

def interpolator_code(select_even, select_odd, weight):
    """The icode whose decode gives these one-hot selects and thermometer weight, or None if none does.

    Code 8s + w takes phase s and s + 1 with w units on s + 1; phase 2k is even input k and 2k + 1 odd input
    k, and weight counts the units on the odd mux."""
    onehot = {1: 0, 2: 1, 4: 2, 8: 3}
    if select_even not in onehot or select_odd not in onehot or weight is None:
        return None
    units = bin(weight).count("1")
    if weight != (1 << units) - 1:
        return None
    even, odd = onehot[select_even], onehot[select_odd]
    if even == odd and units < 8:
        return 16 * even + units
    if even == (odd + 1) % 4 and units > 0:
        return 8 * (2 * odd + 1) + 8 - units
    return None


# RESULTS

class Result:
    """A finished case: the logic's outputs, the analog probes and every bus access with what it read."""

    def __init__(self, case, traces, wave, transactions, vdd, period=PCLK_PERIOD):
        self.case, self.traces, self.wave, self.vdd = case, traces, wave, vdd
        self.accesses = []
        for edge, kind, address, data in transactions:
            if kind == "read":
                data = word_at(traces, OUTPUTS[:8], edge + period / 2)
            self.accesses.append((float(edge), kind, address, data))

    def reads(self, address, after=0.0, before=math.inf):
        return [(time, data) for time, kind, where, data in self.accesses
                if kind == "read" and where == address and after <= time < before]

    def status(self, after=0.0, before=math.inf):
        """[(time, {bit name: 0 or 1})] of the status reads in a window; an unknown read is an error."""
        found = []
        for time, data in self.reads(STATUS, after, before):
            if data is None:
                raise MeasurementError(f"{self.case.name}: status read unknown at {time * 1e9:.1f} ns")
            found.append((time, {name: data >> bit & 1 for bit, name in enumerate(STATUS_BITS)}))
        return found

    def last(self, address, before=math.inf):
        reads = self.reads(address, before=before)
        if not reads or reads[-1][1] is None:
            raise MeasurementError(f"{self.case.name}: no known read of address {address}")
        return reads[-1][1]

    def code_path(self, after=0.0):
        """Codes on the line in order from a time, each once for each time it was reached."""
        names = ["code3", "code2", "code1", "code0"]
        path = [word_at(self.traces, names, after)]
        for time, code in changes(self.traces, names):
            if time > after and code != path[-1]:
                path.append(code)
        return path

    def rises(self, name, after=0.0, before=math.inf):
        times, levels = self.traces[name]
        return [float(time) for index, (time, level) in enumerate(zip(times, levels))
                if index and level == 1 and levels[index - 1] != 1 and after <= time < before]

    def falls(self, name, after=0.0, before=math.inf):
        times, levels = self.traces[name]
        return [float(time) for index, (time, level) in enumerate(zip(times, levels))
                if index and level == 0 and levels[index - 1] == 1 and after <= time < before]

    def level(self, name, time):
        return level_at(self.traces[name], time)

    def error_at_end(self):
        """Tap 8 against the reference at the end of the run, in seconds."""
        return float(self.wave["err"][-1]) * 1e-9


# CASES

SETTINGS_AT = 70e-9  # start_code and lock_cycles written
ENABLE_AT = 150e-9  # enable and monitor_enable written, once the settings have crossed
STEP_CYCLES = 7  # lclk cycles of one search step
DEFAULT_LOCK_CYCLES = 64  # the register's reset value
PULL_IN_CYCLES = 60  # lclk cycles allowed for the analog loop to enter the monitor window
SETTLE = 100e-9  # run on after the last event a case waits for
RAIL_SWING = 0.8  # vctrl moved by the kick, in units of vdd, well past either threshold


def compressed(codes):
    found = []
    for code in codes:
        if not found or found[-1] != code:
            found.append(code)
    return found


def lock_time(start, fref, path, lock_cycles=DEFAULT_LOCK_CYCLES):
    """When a search over path and the lock count are over, with the pull-in allowed, from a start."""
    return start + 2 * PCLK_PERIOD + (len(path) * STEP_CYCLES + lock_cycles + PULL_IN_CYCLES) * 8 / fref


class Plan:
    """What the fitted model makes of the search: the code held and the path, at each reference."""

    def __init__(self, fits, vdd):
        self.fits, self.vdd = fits, vdd

    def delays(self, fref):
        """Tap 8 delays at the preset as the deck's regulator table gives them at this rate, which
        model.tables takes on beyond the two rate ends where model.preset_delays holds them."""
        fits, here = self.fits, self.fits["here"]
        curves = fits["regulator"][here]["curves"]
        share = (fref - model.RATES[0]) / (model.RATES[1] - model.RATES[0])
        curve = (1 - share) * curves["vreg_low"] + share * curves["vreg_high"]
        vreg = float(np.interp(fits["preset"][0], model.REGULATOR_GRID, curve))
        return [model.line_delay(fits["line"], code, vreg, here) for code in range(model.CODE_LEVELS)]

    def unreachable(self):
        """A reference slower than the longest code reaches and one faster than the shortest, at the preset."""
        low, high = (rate * 1e9 for rate in line.BAND_GHZ)
        return 0.9 / max(self.delays(low)), 1.1 / min(self.delays(high))

    def search(self, fref, start_code=0):
        return search(self.delays(fref), 1 / fref, start_code)


def locked_problems(result, fref, code, since, problems):
    """A run that must end locked on code with its lock risen once after since and held on that code."""
    status = result.status(after=since)
    if not status:
        problems.append("no status read after the search")
        return
    final = status[-1][1]
    for name, wanted in (("lock", 1), ("cal_fail", 0), ("searching", 0), ("rail_low", 0), ("rail_high", 0),
                         ("ref_lost", 0)):
        if final[name] != wanted:
            problems.append(f"status {name} reads {final[name]} at the end")
    held = result.last(CODE)
    if held != code:
        problems.append(f"code reads {held}, not {code}")
    rises = result.rises("lock", after=since)
    if len(rises) != 1:
        problems.append(f"lock rose {len(rises)} times")
    elif result.falls("lock", after=rises[0]):
        problems.append("lock fell after it rose")
    wrong = [time for time in rises if word_at(result.traces, ["code3", "code2", "code1", "code0"], time) != code]
    if wrong:
        problems.append(f"lock rose on another code at {wrong[0] * 1e9:.1f} ns")
    error = result.error_at_end()
    if not abs(error) < 0.125 / fref:
        problems.append(f"tap 8 ends {error * 1e12:.1f} ps from one period")


def path_problems(result, since, expected, problems, label="search"):
    found = result.code_path(since)
    if found[:len(expected)] != expected or len(found) != len(expected):
        problems.append(f"{label} visited {found}, not {expected}")


def cold_start(plan, fref, above):
    """From start_code 0, or from two codes above the held code, at one reference."""
    target, path = plan.search(fref)
    start = min((target if target is not None else 13) + 2, 15) if above else 0
    expected, path = plan.search(fref, start)
    stop = lock_time(ENABLE_AT, fref, path) + SETTLE

    def check(result):
        problems = []
        if expected is None or expected != target:
            problems.append(f"the fitted line gives the search no code at {fref / 1e9:g} GHz from code {start}")
            return problems
        path_problems(result, ENABLE_AT, compressed(path), problems)
        if above and 0 not in path[1:]:
            problems.append("the search from above the held code never restarted from code 0")
        locked_problems(result, fref, expected, ENABLE_AT, problems)
        if any(bits["loss_of_lock"] for _, bits in result.status()):
            problems.append("loss_of_lock read 1 with no loss")
        return problems

    name = f"cold_{fref / 1e9:g}g_{'above' if above else 'code0'}"
    return Case(name, [(0.0, fref)], stop, [(SETTINGS_AT, START_CODE, start), (ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE)],
                check)


def out_of_range(plan, fref, name=None):
    """A reference no code can hold: cal_fail is set after two passes and lock never rises."""
    expected, path = plan.search(fref)
    stop = ENABLE_AT + 2 * PCLK_PERIOD + (2 * 16 + 4) * STEP_CYCLES * 8 / fref + SETTLE

    def check(result):
        problems = []
        if expected is not None:
            problems.append(f"the fitted line holds code {expected} at {fref / 1e9:g} GHz, so calibration can succeed")
        if result.rises("lock"):
            problems.append(f"lock rose at {result.rises('lock')[0] * 1e9:.1f} ns")
        status = result.status(after=ENABLE_AT)
        if any(bits["lock"] for _, bits in status):
            problems.append("status lock read 1")
        if not status or status[-1][1]["cal_fail"] != 1 or status[-1][1]["searching"] != 0:
            problems.append("status does not end with cal_fail set and searching clear")
        if expected is None:
            path_problems(result, ENABLE_AT, compressed(path), problems)
        return problems

    return Case(name or f"cal_fail_{fref / 1e9:g}g", [(0.0, fref)], stop, [(ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE)],
                check)


def reference_lost(plan, first, second, gap=150e-9):
    """Locked at one rate end, the reference stopped, then restarted at the other end."""
    held, path = plan.search(first)
    again, path_again = plan.search(second)
    stopped = lock_time(ENABLE_AT, first, path)
    restarted = stopped + gap
    relocked = lock_time(restarted, second, path_again)
    cleared = relocked + 4 * PCLK_PERIOD
    stop = cleared + SETTLE

    def check(result):
        problems = []
        if held is None or again is None:
            problems.append(f"the fitted line gives the search no code at {first / 1e9:g} or {second / 1e9:g} GHz")
            return problems
        if result.level("lock", stopped - 1e-9) != 1 or result.last(CODE, before=stopped) != held:
            problems.append(f"not locked on code {held} when the reference stopped")
        lost = stopped + DETECT_DELAY
        if result.level("lock", lost + 0.1e-9) != 0:
            problems.append("lock still high once ref_lost rose")
        gap_status = result.status(after=lost + 3 * PCLK_PERIOD, before=restarted)
        if not gap_status or not all(bits["ref_lost"] and bits["loss_of_lock"] and not bits["lock"] for _, bits in gap_status):
            problems.append("status did not read ref_lost and loss_of_lock without lock while the reference was away")
        sticky = result.status(after=lost + 3 * PCLK_PERIOD, before=cleared)
        if not all(bits["loss_of_lock"] for _, bits in sticky):
            problems.append("loss_of_lock cleared before it was written")
        path_problems(result, lost + 0.1e-9, compressed(path_again), problems, label="search after the restart")
        locked_problems(result, second, again, restarted, problems)
        after = result.status(after=cleared + 2 * PCLK_PERIOD)
        if not after or after[-1][1]["loss_of_lock"] != 0:
            problems.append("loss_of_lock did not clear when written")
        return problems

    segments = [(0.0, first), (stopped, None), (restarted, second)]
    accesses = [(ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE), (cleared, STATUS, 2)]
    return Case(f"ref_lost_{first / 1e9:g}g_to_{second / 1e9:g}g", segments, stop, accesses, check)


SELECTS = [*(f"select_even{bit}" for bit in range(3, -1, -1)), *(f"select_odd{bit}" for bit in range(3, -1, -1)),
           *(f"weight{bit}" for bit in range(7, -1, -1))]


def interpolator_codes(result):
    """[(time, icode or None)] each time the selects or weights change, from the logic's first evaluation.

    The outputs at time 0 are d_cosim's, all zero, before the logic has been evaluated once."""
    found = []
    for time, word in changes(result.traces, SELECTS):
        if time > 0:
            found.append((time, None if word is None else interpolator_code(word >> 12, word >> 8 & 15, word & 255)))
    return found


def in_order(seen, written):
    """Whether seen is written with some entries left out, in the same order."""
    position = 0
    for code in seen:
        while position < len(written) and written[position] != code:
            position += 1
        if position == len(written):
            return False
    return True


def icode_steps(plan, fref):
    """icode across the sector boundary 31 to 32 and the wrap 63 to 0 while locked, spaced and then back to back."""
    held, path = plan.search(fref)
    locked = lock_time(ENABLE_AT, fref, path)
    spaced = [31, 32, 63, 0]
    spacing = 60e-9
    close = locked + len(spaced) * spacing + spacing
    stop = close + 2 * spacing
    accesses = [(ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE)]
    accesses += [(locked + index * spacing, ICODE, code) for index, code in enumerate(spaced)]
    accesses += [(close, ICODE, code) for code in spaced]  # one after the other on the bus
    accesses += [(close + spacing, ICODE, None)]

    def check(result):
        problems = []
        if held is None:
            problems.append(f"the fitted line gives the search no code at {fref / 1e9:g} GHz")
            return problems
        found = interpolator_codes(result)
        unknown = [time for time, code in found if code is None]
        if unknown:
            problems.append(f"selects and weights decode to no code at {unknown[0] * 1e9:.1f} ns")
            return problems
        seen = compressed([code for _, code in found])
        if seen[:1] != [0] or not in_order(seen[1:], spaced + spaced):
            problems.append(f"the interpolator took codes {seen}, not a subsequence of 0, {spaced} and {spaced}")
        spaced_seen = compressed([code for time, code in found if time < close])
        if spaced_seen != [0] + spaced:
            problems.append(f"the spaced writes gave codes {spaced_seen}")
        if seen[-1] != spaced[-1]:
            problems.append(f"the interpolator ends on code {seen[-1]}")
        if result.last(ICODE) != spaced[-1]:
            problems.append(f"icode reads {result.last(ICODE)}")
        if result.falls("lock", after=locked):
            problems.append("lock fell while icode moved")
        locked_problems(result, fref, held, ENABLE_AT, problems)
        return problems

    return Case(f"icode_steps_{fref / 1e9:g}g", [(0.0, fref)], stop, accesses, check)


def rail_flag(plan, fref, side):
    """Locked, then a charge kick drives vctrl past the rail threshold on one side ("low" or "high"): tracking
    ends and the search restarts from code 0 and locks again on the same code."""
    held, path = plan.search(fref)
    locked = lock_time(ENABLE_AT, fref, path)
    cleared = locked
    kicked = locked + 15 * PCLK_PERIOD
    relocked = lock_time(kicked, fref, path)
    stop = relocked + SETTLE
    capacitance = plan.fits["capacitances"][held] if held is not None else 0.0
    charge = (1 if side == "high" else -1) * RAIL_SWING * plan.vdd * capacitance
    other = "low" if side == "high" else "high"

    def check(result):
        problems = []
        if held is None:
            problems.append(f"the fitted line gives the search no code at {fref / 1e9:g} GHz")
            return problems
        if result.level("lock", kicked) != 1:
            problems.append("not locked when the kick came")
        falls = result.falls("lock", after=kicked)
        if not falls or falls[0] > kicked + 10 * 8 / fref:
            problems.append("lock did not fall within 10 lclk cycles of the kick")
        after = result.status(after=kicked)
        if not any(bits[f"rail_{side}"] for _, bits in after):
            problems.append(f"status rail_{side} never read 1")
        if any(bits[f"rail_{other}"] for _, bits in result.status()):
            problems.append(f"status rail_{other} read 1")
        # lock's fall reaches pclk through two flops and sets the sticky bit a cycle later
        held_after = [bits["loss_of_lock"] for time, bits in after if time > kicked + 6 * PCLK_PERIOD]
        if not held_after or not all(held_after):
            problems.append("loss_of_lock not held after the kick")
        before = result.status(after=cleared + 2 * PCLK_PERIOD, before=kicked)
        if not before or any(bits["loss_of_lock"] for _, bits in before):
            problems.append("loss_of_lock read 1 before the kick")
        # from just before lock fell, when the held code is still on the line
        restart = (falls[0] if falls else kicked) - 1e-12
        path_problems(result, restart, [held] + compressed(path), problems, label="search after the kick")
        final = after[-1][1] if after else {}
        if final.get("lock") != 1 or final.get("cal_fail") != 0 or result.last(CODE) != held:
            problems.append(f"not locked again on code {held} without cal_fail")
        return problems

    accesses = [(ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE), (cleared, STATUS, 2)]
    return Case(f"rail_{side}_{fref / 1e9:g}g", [(0.0, fref)], stop, accesses, check, kick=(kicked, charge))


def lclk_cycles(start, end, fref):
    """Whole lclk cycles from one lclk edge to another; the trace's times are rounded to its 1 ps resolution."""
    return int(round((end - start) * fref / 8))


def writes_while_searching(plan, fref, lock_cycles=120, start_code=9, icode=21):
    """start_code, lock_cycles and icode written and read back during the search: the search goes on from
    where it was, the new lock count holds and the interpolator takes the new code."""
    held, path = plan.search(fref)
    first = ENABLE_AT + 2 * PCLK_PERIOD + 3 * STEP_CYCLES * 8 / fref
    stop = lock_time(ENABLE_AT, fref, path, lock_cycles) + SETTLE
    accesses = [(ENABLE_AT, CONTROL, ENABLE | MONITOR_ENABLE), (first, START_CODE, start_code),
                (first, LOCK_CYCLES, lock_cycles), (first, ICODE, icode), (first, CONTROL, ENABLE | MONITOR_ENABLE),
                (first, START_CODE, None), (first, LOCK_CYCLES, None), (first, ICODE, None)]

    def check(result):
        problems = []
        if held is None:
            problems.append(f"the fitted line gives the search no code at {fref / 1e9:g} GHz")
            return problems
        writes = [time for time, kind, _, _ in result.accesses if kind == "write" and time > ENABLE_AT]
        tracking = result.rises("pump_on")
        if not tracking or max(writes) + PCLK_PERIOD > tracking[0]:
            problems.append("the writes did not all fall inside the search")
        for address, wanted in ((START_CODE, start_code), (LOCK_CYCLES, lock_cycles), (ICODE, icode)):
            reads = [data for _, data in result.reads(address, after=first)]
            if not reads or any(data != wanted for data in reads):
                problems.append(f"address {address} read {reads}, not {wanted}")
        path_problems(result, ENABLE_AT, compressed(path), problems)
        locked_problems(result, fref, held, ENABLE_AT, problems)
        rises = result.rises("lock")
        if tracking and rises:
            cycles = lclk_cycles(tracking[0], rises[0], fref)
            if cycles < lock_cycles:
                problems.append(f"lock rose {cycles} lclk cycles after tracking began, under lock_cycles {lock_cycles}")
        codes = compressed([code for _, code in interpolator_codes(result)])
        if codes != [0, icode]:
            problems.append(f"the interpolator took codes {codes}")
        final = result.status()
        if not final or final[-1][1]["updating"]:
            problems.append("updating still reads 1 at the end")
        return problems

    return Case(f"writes_searching_{fref / 1e9:g}g", [(0.0, fref)], stop, accesses, check)


def cases(plan, rates=line.BAND_GHZ):
    low, high = (rate * 1e9 for rate in rates)
    slow, fast = plan.unreachable()
    return [cold_start(plan, low, False), cold_start(plan, low, True), cold_start(plan, high, False),
            cold_start(plan, high, True), out_of_range(plan, 2.0e9), out_of_range(plan, 5.0e9),
            out_of_range(plan, slow, "cal_fail_slow"), out_of_range(plan, fast, "cal_fail_fast"),
            reference_lost(plan, high, low), reference_lost(plan, low, high), icode_steps(plan, high),
            rail_flag(plan, high, "high"), rail_flag(plan, low, "low"), writes_while_searching(plan, low)]


# RUNS

def run(folder, case, fits, vdd, library=LIBRARY):
    """Simulate one case in its own folder; returns the Result and the CPU seconds of its ngspice."""
    if not Path(library).is_file():
        raise MeasurementError(f"{library} is missing: build it with make logic")
    folder = Path(folder) / case.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("model.txt", "logic.vcd"):
        (folder / name).unlink(missing_ok=True)
    transactions, edges = case.host().program()
    (folder / "stimulus.txt").write_text(source_text(bus_events(transactions, edges), clock_events(case.segments, case.stop)))
    first = next(fref for _, fref in case.segments if fref)
    cards = model.tables(fits["line"], fits["regulator"], fits["pump"], fits["capacitances"], fits["temperatures"], first)
    (folder / "logic.sp").write_text(deck(case, cards, vdd, fits["preset"], library))
    _, cpu = model.timed_run(folder / "logic.sp", folder / "logic.log", minutes=30)
    LEDGER.add("logic_cases", cpu)
    vcd = folder / "logic.vcd"
    if not vcd.is_file():
        raise MeasurementError(f"{case.name}: ngspice wrote no {vcd.name}")
    traces = read_vcd(vcd.read_text())
    wave = read(folder / "model.txt")
    if wave["time"][-1] < case.stop * 0.999:
        raise MeasurementError(f"{case.name}: the run stopped at {wave['time'][-1] * 1e9:.1f} ns")
    return Result(case, traces, wave, transactions, vdd), cpu


def judge(case, result):
    """'pass' or 'FAIL (reasons)'; a result the check cannot read raises MeasurementError."""
    problems = case.check(result)
    return "pass" if not problems else f"FAIL ({'; '.join(problems)})"


def listed_misses(text):
    """Cases that the pending list names as known misses, in rows logic-miss-CASE with a reason."""
    return set(re.findall(r"^logic-miss-(\S+)[ \t]+\S", text, re.MULTILINE))
