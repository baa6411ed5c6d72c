import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import in_lock, line, lock_point, model, runs, two_run
from .bench import ROOT
from .logic import RTL, icarus
from .waveform import MeasurementError, crossings, read

CODES = 64
DECODE_BENCH = ROOT / "benches" / "logic" / "ulutaps_decode_tb.sv"
PRODUCT_LEVEL = ROOT / "spice" / "ulutaps.spice"
STEP = 2e-12  # replay; at 1 ps the steps moved by less than 0.01 LSB (tt, 4 GHz) for 1.6 times the CPU
CONTROL_EDGE = 20e-12

# LINE TIMING, shared with the lock point's deck
REFERENCE_AT = 0.3e-9
WARMUP = 3e-9  # vreg rings for about 2.5 ns after power-up (tt)
TAPS = [f"xphases.tap_p{k}" for k in range(9)]

# REPLAY
RECORD_STEP = 0.5e-12
# The recorded taps are replayed as Fourier series in behavioural sources, with the fewest harmonics (in
# steps of HARMONIC_STEP) that stay within RECORD_TOLERANCE of the record. As PWL sources every point was a
# breakpoint, the replay took steps of 0.1 ps and cost over 18 s of CPU a simulated ns at tt.
RECORD_TOLERANCE = 1e-3
HARMONIC_STEP, HARMONICS_MOST = 8, 128
SUPPLY_OHMS = 10.0
REPLAY_SETTLE = 3  # periods after the supplies ramp before the first measured edge
# Each code holds for CODE_CYCLES periods and changes CHANGE_AFTER periods after the edge the previous
# code is measured on. One period is enough: measuring the second edge instead moved each position by at
# most 0.04 LSB and each step by as much (tt, 4 GHz) for 2.4 times the replay's CPU.
CODE_CYCLES = 1
CHANGE_AFTER = 0.125
RUNS_VARIABLE = "ULUTAPS_INTERP_RUNS"
RUNS_DEFAULT = 1  # code step runs, each with its own warm-up
RUNS_MOST = 8


# DECODE FROM THE LOGIC

def parse_decode(text):
    """[(select_even, select_odd, weight)] for codes 0 to 63 from the decode testbench's output.

    Each entry holds tuples of bits, bit 0 first. The testbench prints code 0 again after code 63, and it
    must decode as from reset."""
    entries = []
    for line_text in text.splitlines():
        if not line_text.startswith("code "):
            continue
        found = re.fullmatch(r"code (\d+) select_even ([01]{4}) select_odd ([01]{4}) weight ([01]{8})", line_text.strip())
        if not found:
            raise MeasurementError(f"the decode testbench printed a line that is not a whole decode: {line_text!r}")
        code, even, odd, weight = found.groups()
        if int(code) != len(entries) % CODES:
            raise MeasurementError(f"the decode testbench printed code {code} where code {len(entries) % CODES} was due")
        entries.append(tuple(tuple(int(bit) for bit in reversed(bits)) for bits in (even, odd, weight)))
    if len(entries) != CODES + 1 or not re.search(r"^decode done$", text, re.M):
        raise MeasurementError(f"the decode testbench printed {len(entries)} codes of {CODES + 1}, or did not finish")
    if entries[CODES] != entries[0]:
        raise MeasurementError("code 0 decodes differently after code 63 than from reset")
    for code, (even, odd, _) in enumerate(entries[:CODES]):
        if sum(even) != 1 or sum(odd) != 1:
            raise MeasurementError(f"code {code}: the selects are not one-hot (even {even}, odd {odd})")
    return entries[:CODES]


def logic_decode(folder):
    """The selects and weights of every code, from the control logic in Icarus."""
    return parse_decode(icarus("ulutaps_decode_tb", [RTL / "ulutaps_control.sv", DECODE_BENCH], folder))


def control_levels(entry):
    """{net: 0 or 1} of the bench's select and weight nets for one decoded code."""
    even, odd, weight = entry
    levels = {f"select_even{k}": even[k] for k in range(4)}
    levels |= {f"select_odd{k}": odd[k] for k in range(4)}
    levels |= {f"weight{k}": weight[k] for k in range(8)}
    return levels


# INTERPOLATOR BRANCH

def interpolator_branch(text):
    """The product level's INTERPOLATOR section as a subcircuit, so the bench always takes the level's own."""
    body, inside = [], False
    for line_text in text.splitlines():
        stripped = line_text.strip()
        if stripped.upper() == "* INTERPOLATOR":
            inside = True
            continue
        if inside and (stripped.lower().startswith(".ends") or re.fullmatch(r"\*\s*[A-Z][A-Z ,]*", stripped)):
            break
        if inside and stripped and not stripped.startswith("*"):
            body.append(stripped)
    cells = [entry.split()[-1] for entry in body if entry.lower().startswith("x")]
    for cell in ("interpolator", "level_shifter"):
        if cell not in cells:
            raise MeasurementError(f"the product level's interpolator section has no {cell}")
    nets = ["mux_even", "mux_odd", *[f"weight{k}" for k in range(7, -1, -1)], "iclk", "vreg", "vdd", "vss"]
    return "\n".join([f".subckt interpolator_branch {' '.join(nets)}", *body, ".ends interpolator_branch"])


# EDGES

def column(wave, name):
    if name not in wave:
        raise MeasurementError(f"the waveform has no {name}")
    return wave[name]

def launch_delays(tap0, tap1, tap8, period):
    """For each tap 0 edge, the delay to the tap 8 edge of the same launch, or nan where there is none.

    Tap 1 sits an eighth of the line behind tap 0, so eight times its delay picks the tap 8 edge of the same
    launch among edges a period apart, whatever the line's length in periods."""
    tap0, tap1, tap8 = (np.asarray(edges, float) for edges in (tap0, tap1, tap8))
    found = np.full(len(tap0), math.nan)
    if len(tap8) == 0:
        return found
    for index, edge in enumerate(tap0):
        after = np.searchsorted(tap1, edge, side="right")
        if after == len(tap1):
            continue
        target = edge + 8 * (tap1[after] - edge)
        nearest = tap8[np.argmin(np.abs(tap8 - target))]
        if abs(nearest - target) < period / 2:
            found[index] = nearest - edge
    return found


# RECORDED TAPS

def recorded_period(wave, start, period, names, step=RECORD_STEP):
    """One period of each named waveform from start, on a uniform grid, with the drift over the period taken
    out so that it repeats without a jump. Returns (grid from 0 to period, {name: values})."""
    time = column(wave, "time")
    if start < time[0] or start + period > time[-1]:
        raise MeasurementError(f"the run does not hold the period from {start * 1e9:.3f} ns")
    count = int(round(period / step))
    grid = np.linspace(0.0, period, count + 1)
    found = {}
    for name in names:
        values = np.interp(start + grid, time, column(wave, name))
        found[name] = values - (values[-1] - values[0]) * grid / period
    return grid, found


def tap_phase(grid, record, tap):
    """Where a tap rises through half of vreg in the recorded period, which is taken twice over so that an
    edge on its boundary is found once."""
    period = grid[-1]
    time = np.concatenate([grid, period + grid[1:]])
    values = np.concatenate([record[f"xphases.tap_p{tap}"] - record["vreg"] / 2] * 2)
    values = np.delete(values, len(grid))
    edges = crossings(time, values, 0.0, "rise")
    edges = edges[(edges >= period / 2) & (edges < 1.5 * period)] % period
    if len(edges) != 1:
        raise MeasurementError(f"tap {tap} rises {len(edges)} times in the recorded period, not once")
    return float(edges[0])


def fourier_terms(grid, values, tolerance=RECORD_TOLERANCE):
    """(mean, [(amplitude, phase) of harmonic k = 1, 2, ...]) of one recorded period on a uniform grid from 0
    to the period, with the fewest harmonics that reproduce every point within tolerance."""
    values = np.asarray(values, float)[:-1]
    angles = 2 * np.pi * np.asarray(grid, float)[:-1] / grid[-1]
    spectrum = np.fft.rfft(values) / len(values)
    for count in range(HARMONIC_STEP, min(HARMONICS_MOST, len(spectrum) - 1) + 1, HARMONIC_STEP):
        terms = [(2 * abs(spectrum[k]), float(np.angle(spectrum[k]))) for k in range(1, count + 1)]
        rebuilt = spectrum[0].real + sum(size * np.cos(k * angles + phase) for k, (size, phase) in enumerate(terms, 1))
        if np.max(np.abs(rebuilt - values)) <= tolerance:
            return float(spectrum[0].real), terms
    raise MeasurementError(f"{HARMONICS_MOST} harmonics do not reproduce the recorded period within "
                           f"{tolerance * 1e3:g} mV")


def repeated_source(name, node, grid, values, ramp):
    """A behavioural source that rises with the supplies over the ramp and then repeats the recorded period
    from the end of the ramp."""
    mean, terms = fourier_terms(grid, values)
    frequency = 2 * math.pi / grid[-1]
    lines = [f"b{name} {node} 0 v = min(time/{ramp:.6g}, 1) * ({mean:.6g}"]
    lines += [f"+ {size:+.6g}*cos({k * frequency:.8g}*(time-{ramp:.6g}){phase:+.6f})"
              for k, (size, phase) in enumerate(terms, 1)]
    lines[-1] += ")"
    return "\n".join(lines)


# DECKS

def logic_level(bit):
    return "{vdd}" if bit else "0"


def stepped(name, schedule, edge):
    """A PWL source at node name_source that takes each (time, level) of schedule in turn."""
    level = schedule[0][1]
    points = ["0", level]
    for time, new in schedule[1:]:
        if new != level:
            points += [f"{time:.6g}", level, f"{time + edge:.6g}", new]
            level = new
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def driven(name, schedule, edge=CONTROL_EDGE):
    return [stepped(name, schedule, edge), f"r{name} {name}_source {name} {line.DRIVER_OHMS:g}"]


def replay_body(branch, period, grid, record, controls, stop):
    """The muxes and the interpolator branch on the recorded taps and vreg, loaded as in the chip.

    controls [(time, decoded interpolator code)] start at time zero."""
    ramp = line.RAMP
    lines = [branch, "", "* SUPPLIES",
             "* The recorded vreg drives the cells through 10 ohm, so their own draw shows as a dip of about a",
             "* millivolt, as on the regulator's 1.5 pF.",
             f"vdd vdd 0 pwl(0 0 {ramp:.3g} {{vdd}})", f"vdd_load vdd_load 0 pwl(0 0 {ramp:.3g} {{vdd}})",
             repeated_source("vreg", "vreg_source", grid, record["vreg"], ramp), f"rvreg vreg_source vreg {SUPPLY_OHMS:g}",
             "", "* RECORDED TAPS, each through a gate's output resistance"]
    for k in range(1, 9):
        lines += [repeated_source(f"tap{k}", f"tap_source{k}", grid, record[f"xphases.tap_p{k}"], ramp),
                  f"rtap{k} tap_source{k} tap_p{k} {line.DRIVER_OHMS:g}"]
    lines += ["", "* SELECTS AND WEIGHTS"]
    for net in control_levels(controls[0][1]):
        lines += driven(net, [(time, logic_level(control_levels(entry)[net])) for time, entry in controls])
    even = " ".join(f"select_even{k}" for k in range(3, -1, -1))
    odd = " ".join(f"select_odd{k}" for k in range(3, -1, -1))
    weights = " ".join(f"weight{k}" for k in range(7, -1, -1))
    lines += ["", "* MUXES AND INTERPOLATOR, as the phase generator connects them",
              f"xmux_even tap_p6 tap_p4 tap_p2 tap_p8 {even} mux_even vreg vdd 0 phase_mux",
              f"xmux_odd tap_p7 tap_p5 tap_p3 tap_p1 {odd} mux_odd vreg vdd 0 phase_mux",
              "cwire_mux_even mux_even 0 {0.15f*cap_scale*wire_scale}",
              "cwire_mux_odd mux_odd 0 {0.15f*cap_scale*wire_scale}",
              f"xbranch mux_even mux_odd {weights} iclk vreg vdd 0 interpolator_branch",
              "", "* LOAD: a receiver sampler and 1 fF on iclk",
              f"vdata data_source 0 pwl(0 0 {ramp:.3g} {{0.55*vdd}})",
              f"vdata_b data_b_source 0 pwl(0 0 {ramp:.3g} {{0.45*vdd}})",
              f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}",
              "xload_iclk iclk data data_b load_q load_qb vdd_load 0 sampler", "cload_iclk iclk 0 {1f*cap_scale}",
              "", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata replay.txt iclk", "quit", ".endc"]
    return "\n".join(lines)


# CODE STEPS

def code_schedule(sequence, period, first_edge, cycles=CODE_CYCLES, change_after=CHANGE_AFTER):
    """Change times and expected measured edges for the codes of sequence, one after another.

    first_edge is the expected edge of the first code, held from the start. Each later code changes
    change_after periods after the previous code's measured edge and is measured on the last of its cycles.
    Returns (changes, edges), changes[0] being zero."""
    changes, edges = [0.0], [first_edge]
    for previous, code in zip(sequence, sequence[1:]):
        move = ((code - previous) % CODES) * period / CODES
        changes.append(edges[-1] + change_after * period)
        edges.append(edges[-1] + cycles * period + move)
    return changes, edges


def measured_edges(clock, changes, stop, period, cycles=CODE_CYCLES):
    """The last iclk edge before each code's next change, which must come in the code's last cycle."""
    clock = np.asarray(clock, float)
    ends = [*changes[1:], stop]
    found = []
    for index, (start, end) in enumerate(zip(changes, ends)):
        inside = clock[(clock >= start) & (clock < end)]
        if len(inside) == 0 or (index > 0 and inside[-1] < start + (cycles - 0.5) * period):
            raise MeasurementError(f"code change {index} at {start * 1e9:.3f} ns: no iclk edge in its last cycle")
        found.append(float(inside[-1]))
    return found


def positions(tap0, edges):
    """Each edge's time after the last tap 0 edge before it."""
    tap0 = np.asarray(tap0, float)
    found = []
    for edge in edges:
        index = np.searchsorted(tap0, edge, side="right") - 1
        if index < 0:
            raise MeasurementError(f"no tap 0 edge before the iclk edge at {edge * 1e9:.3f} ns")
        found.append(edge - tap0[index])
    return np.array(found)


def steps_lsb(places, period):
    """Moves between successive positions in LSB (T/64), each wrapped into half a period either way."""
    places = np.asarray(places, float)
    if len(places) < 2 or not np.all(np.isfinite(places)):
        raise MeasurementError("steps need two or more finite positions")
    moves = (np.diff(places) + period / 2) % period - period / 2
    return moves / (period / CODES)


def inl_lsb(steps):
    """(largest deviation, its code, turns) of the positions rebuilt from the 64 steps of a whole turn.

    The deviation is taken from the ideal code times LSB, after the mean offset over the 64 codes is removed.
    turns is the sum of the steps over 64, which is 1 for a clock that goes once round."""
    steps = np.asarray(steps, float)
    if len(steps) != CODES or not np.all(np.isfinite(steps)):
        raise MeasurementError(f"the INL needs {CODES} finite steps round the whole period, not {len(steps)}")
    rebuilt = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    deviation = rebuilt - np.arange(CODES)
    deviation -= deviation.mean()
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), worst, float(steps.sum() / CODES)


def parts(sequence, count):
    """count runs of successive codes, each beginning on the code the previous one ends on."""
    size = math.ceil((len(sequence) - 1) / count)
    return [sequence[start:start + size + 1] for start in range(0, len(sequence) - 1, size)]


# RUNS

def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def simulate(corner, name, deck_name, text, output, part, minutes=30):
    """Run one deck in its own folder through the build's memo and return the waveform it writes to output."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    deck.write_text(text)
    _, cpu = runs.timed_run(deck, deck.with_suffix(".log"), minutes=minutes)
    runs.LEDGER.add(part, cpu)
    return read(folder / output)


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def tap_edges(wave):
    """Rising edges of taps 0, 1 and 8 at half the supply of the moment."""
    half = column(wave, "vreg") / 2
    time = column(wave, "time")
    return [crossings(time, column(wave, f"xphases.tap_p{k}") - half, 0.0, "rise") for k in (0, 1, 8)]


def replay_edges(corner, name, branch, period, grid, record, controls, stop):
    body = replay_body(branch, period, grid, record, controls, stop)
    wave = simulate(corner, name, "interp.sp", corner.deck(f"* interp bench, {name}", body), "replay.txt", "replay")
    return crossings(column(wave, "time"), column(wave, "iclk"), corner.vdd / 2, "rise")


def tap0_edges(phase, stop, period):
    """Tap 0's edges in a replay, which repeats the recorded period from the end of the supply ramp."""
    return line.RAMP + phase + period * np.arange(int(stop / period) + 2)


def first_expected(period, phase, position, after):
    """The first iclk edge expected after the time after, for tap 0 edges at RAMP + phase + kT."""
    base = line.RAMP + phase + position
    return base + max(0, math.ceil((after - base) / period)) * period


def runs_at_once(environment=None):
    return runs.runs_at_once(environment, RUNS_MOST, RUNS_VARIABLE, RUNS_DEFAULT)


# HELD LOOP IN LOCK

def held_loop(corner, period, report):
    """The loop bench's own runs up to the held transistor loop in lock; returns its waveform.

    The model settles from the preset start and gives the held code, the lock point of that code is found
    on the transistors, and the held loop runs from there. These are the loop bench's own calls, so the
    build's memo runs each deck once for both benches."""
    fits = model.fit(corner, lambda name, value: report(f"model_{name}", value), ends=False)
    start = model.start_code(fits, corner.fref)
    locked, code, vctrl, _ = two_run.settle(corner, fits, start)
    report("start_code", start)
    report("settling_vctrl", vctrl)
    if not locked:
        raise MeasurementError("the settling run (model) ended unlocked, so there is no held code to record")
    report("code", code)

    lock, volts, delays, _ = lock_point.find(corner, period, code, vctrl)
    for index, (level, delay) in enumerate(zip(volts, delays), start=1):
        report(f"lock_level{index}_vctrl", level)
        if math.isfinite(delay):
            report(f"lock_level{index}_delay_ps", delay * 1e12)
    report("vctrl_v", lock)

    wave, _ = in_lock.simulate(corner, period, code, lock)
    figures, _ = in_lock.analyse(wave, period, corner.vdd)
    report("lock_error_ps", figures["last_error_ps"])
    report("lock_spread_ps", figures["last_spread_ps"])
    if not figures["right_count"]:
        raise MeasurementError(f"the held loop's line spans {figures['count_min']:g} to {figures['count_max']:g} "
                               f"periods, not one")
    return wave


def lock_record(wave, period, vdd):
    """One period of the taps and vreg of the held loop, ending as the reference step leaves its source, so
    nothing in it has seen the step, and the position of iclk at code 0 over the two periods before then."""
    end = in_lock.step_time(period)
    names = [f"xdut.{name}" for name in [*TAPS, "vreg"]]
    grid, found = recorded_period(wave, end - period, period, names)
    record = {name.removeprefix("xdut."): values for name, values in found.items()}

    time = column(wave, "time")
    tap0 = crossings(time, column(wave, "xdut.xphases.tap_p0") - column(wave, "xdut.vreg") / 2, 0.0, "rise")
    clock = crossings(time, column(wave, "iclk"), vdd / 2, "rise")
    clock = clock[(clock > end - 2 * period) & (clock <= end)]
    if len(clock) < 2:
        raise MeasurementError("iclk has fewer than two rising edges in the held loop before the step")
    return grid, record, positions(tap0, clock)


def measure(corner, report):
    """Run the interp bench at the corner and rate and report its figures through report(name, value)."""
    if corner.fref is None:
        raise MeasurementError("the interp bench needs the reference rate (SIGNOFF_FREF)")
    period = 1 / corner.fref
    entries = logic_decode(corner.folder / "decode")
    interpolator_branch(PRODUCT_LEVEL.read_text())
    workers = runs_at_once()

    wave = held_loop(corner, period, report)
    grid, record, held_places = lock_record(wave, period, corner.vdd)
    phase = tap_phase(grid, record, 0)
    report("vreg_v", float(np.mean(record["vreg"])))
    for k in range(1, 9):
        report(f"tap{k}_ps", (tap_phase(grid, record, k) - phase) % period * 1e12)
    if np.ptp(wrapped(held_places - held_places[0], period)) > 0.25 * period / CODES:
        raise MeasurementError(f"iclk at code 0 moved {np.ptp(held_places) * 1e12:.2f} ps in the held loop in lock")
    position = float(np.mean(held_places))
    report("position_held_ps", position * 1e12)
    replay(corner, report, entries, grid, record, phase, position, workers)


def replay(corner, report, entries, grid, record, phase, position_zero, workers):
    """The muxes and the interpolator branch through every code on the recorded taps, starting from the
    position of code 0 in the held loop."""
    period = grid[-1]
    lsb = period / CODES
    branch = interpolator_branch(PRODUCT_LEVEL.read_text())

    # EVERY CODE IN TURN
    sequence = [*range(CODES), 0]
    split = parts(sequence, workers)
    plans = []
    for index, run in enumerate(split, start=1):
        first = first_expected(period, phase, position_zero + run[0] * lsb, line.RAMP + REPLAY_SETTLE * period)
        changes, _ = code_schedule(run, period, first)
        stop = changes[-1] + (CODE_CYCLES + 0.5) * period
        plans.append((index, run, changes, stop))

    def step_run(plan):
        index, run, changes, stop = plan
        clock = replay_edges(corner, f"replay_steps{index}", branch, period, grid, record,
                             [(time, entries[c]) for time, c in zip(changes, run)], stop)
        return positions(tap0_edges(phase, stop, period), measured_edges(clock, changes, stop, period))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(step_run, plans))

    # each run after the first repeats the code the one before ended on, and the last ends on code 0 again
    steps = []
    for number, (run, places) in enumerate(zip(split, results)):
        steps += list(steps_lsb(places, period))
        for index, place in list(zip(run, places))[1 if number else 0:len(run) - (number == len(split) - 1)]:
            report(f"position_code{index}_ps", place * 1e12)
    overlap = [wrapped(results[index][-1] - results[index + 1][0], period) for index in range(len(results) - 1)]
    worst_step, least_step = int(np.argmax(steps)), int(np.argmin(steps))
    inl, inl_code, turns = inl_lsb(steps)
    report("lsb_ps", lsb * 1e12)
    report("max_step_lsb", steps[worst_step])
    report("max_step_code", worst_step)
    report("min_step_lsb", steps[least_step])
    report("min_step_code", least_step)
    report("inl_lsb", inl)
    report("inl_code", inl_code)
    report("turns", turns)
    report("held_offset_lsb", wrapped(results[0][0] - position_zero, period) / lsb)
    if overlap:
        report("split_mismatch_lsb", max(abs(value) for value in overlap) / lsb)
