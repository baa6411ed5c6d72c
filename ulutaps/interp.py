import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, ngspice, runs
from .bench import ROOT
from .logic import RTL, icarus
from .spacing import control_for_vreg, initial_lines, read_state, regulator_nodes, secant, seed_state
from .waveform import MeasurementError, crossings, read

CODES = 64
DECODE_BENCH = ROOT / "benches" / "logic" / "ulutaps_decode_tb.sv"
PRODUCT_LEVEL = ROOT / "spice" / "ulutaps.spice"
PHASE_LEVEL = ROOT / "spice" / "phase_generator.spice"
STEP = 1e-12
LINE_STEP = 2e-12  # as the line bench; a line deck at 5 ps aborts
CONTROL_EDGE = 20e-12

# LINE RUNS
REFERENCE_AT = 0.3e-9
WARMUP = 3e-9  # vreg rings for about 2.5 ns after power-up (tt)
STATE_LEAD = 20e-12  # a state is saved this long before a reference edge
SEARCH_CODES = 16
LATE_WINDOW = 1.25  # periods a timed launch is followed before it counts as late
LAUNCH_DELAY = 0.2e-9  # reference edge to tap 0, at most 0.15 ns at ss
SENSITIVITY = 1.9  # the line's -dln(D)/dln(vreg) at tt, for the first trial only
LOCK_TRIALS = 4
LOCK_TOLERANCE = 0.1  # LSB, the last launch's delay less a period
LOCK_PERIODS = 4  # length of a trial run; its first launch is not measured
# The first trial follows a change from the search's state at code 8 to the held code, which moves the line's
# draw on the regulator, so it runs this much longer. At ss and 4 GHz, code 1 after code 8, vreg still
# swung by 7 mV over the first nanosecond, and a four-period first trial misled the secant.
FIRST_TRIAL_SETTLE = 2.5e-9
SWEEP_BELOW, SWEEP_ABOVE, SWEEP_STEP = 0.02, 0.15, 1e-3  # regulator DC sweep about the preset vctrl
# The line runs leave out the phase generator's detector and sampler branches and the samplers on the
# phases. All of them hang on the shifters' first buffers on vdd, so nothing of them reaches the taps, and
# they held about a fifth of the deck's devices.
LEFT_OUT = ("DETECTOR BRANCH", "SAMPLER BRANCH")
BRANCH_LOADS = [("ref_vdd", 3.0), ("monitor_early", 1.0), ("monitor_late", 1.0), ("mux_even", 1.0), ("mux_odd", 1.0)]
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
PROBE_PERIODS = 6
# Each code holds for CODE_CYCLES periods and changes CHANGE_AFTER periods after the edge the previous
# code is measured on. Its second edge is measured, since the first follows a falling edge made under the
# previous code and stood up to 0.04 LSB from the settled edge at tt and 4 GHz.
CODE_CYCLES = 2
CHANGE_AFTER = 0.125
PARTS = 2  # code step runs, each with its own warm-up
RUNS_VARIABLE = "ULUTAPS_INTERP_RUNS"
RUNS_DEFAULT = 2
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


def tap_generator(text):
    """The phase generator level without the sections named in LEFT_OUT, as subcircuit tap_generator."""
    body, inside, section, dropped = [], False, "", set()
    for line_text in text.splitlines():
        stripped = line_text.strip()
        if stripped.lower().startswith(".subckt phase_generator "):
            inside = True
            body.append(".subckt tap_generator " + stripped.split(None, 2)[2])
            continue
        if not inside:
            continue
        if stripped.lower().startswith(".ends"):
            body.append(".ends tap_generator")
            break
        if re.fullmatch(r"\*\s*[A-Z][A-Z ,]*", stripped):
            section = stripped.lstrip("* ").strip()
        if section in LEFT_OUT and stripped.lower().startswith("x"):
            dropped.add(section)
            continue
        body.append(line_text)
    if not body or body[-1] != ".ends tap_generator":
        raise MeasurementError("the phase generator level has no whole phase_generator subcircuit")
    if dropped != set(LEFT_OUT):
        raise MeasurementError(f"the phase generator level has no instances under {sorted(set(LEFT_OUT) - dropped)}")
    return "\n".join(body)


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


# SEARCH AND LOCK

def next_search_code(readings):
    """The next code the search must read at the preset, or None once the held code is known.

    readings maps each code read so far to True where its delay reached the period. The line's delay rises
    with the code, so halving the codes between the highest early and the lowest late reading finds the
    first late code. Code 0 is read only when code 1 is late, since the search needs it early."""
    if readings.get(0):
        raise MeasurementError("code 0 already reaches the period at the preset, so no search can stop")
    low = max((code for code, late in readings.items() if not late), default=0)
    high = min((code for code, late in readings.items() if late), default=SEARCH_CODES)
    if low >= high:
        raise MeasurementError(f"code {low} reads early above late code {high}, so the line is not monotonic")
    if high - low > 1:
        return (low + high + 1) // 2
    if high == 1 and 0 not in readings:
        return 0
    return None


def held_code(readings):
    """The first late code, once next_search_code has no code left to read."""
    if next_search_code(readings) is not None:
        raise MeasurementError(f"the search has not finished: {readings}")
    late = [code for code, found in readings.items() if found]
    if not late:
        raise MeasurementError("no code reaches the period at the preset, so the search runs out of codes")
    return min(late)


def timed_delay(tap0, tap1, tap8, after, period, window=LATE_WINDOW):
    """Delay of the first launch at tap 0 after the time after, or inf if it has not reached tap 8 within
    window periods, which makes its code late."""
    tap0 = np.asarray(tap0, float)
    index = np.searchsorted(tap0, after)
    if index == len(tap0):
        raise MeasurementError(f"tap 0 has no edge after {after * 1e9:.3f} ns")
    delay = launch_delays(tap0, tap1, tap8, period)[index]
    return float(delay) if math.isfinite(delay) and delay <= window * period else math.inf


def trial_delays(tap0, tap1, tap8, after, stop, period):
    """Delays of the launches after the time after whose tap 8 edge comes before stop."""
    tap0 = np.asarray(tap0, float)
    delays = launch_delays(tap0, tap1, tap8, period)
    chosen = (tap0 > after) & np.isfinite(delays) & (tap0 + np.nan_to_num(delays, nan=np.inf) < stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasurementError(f"fewer than two launches after {after * 1e9:.3f} ns reached tap 8 before the run ended")
    return delays[chosen]


def first_trial(sweep, vctrl_preset, vreg_preset, delay, period, sensitivity=SENSITIVITY):
    """vctrl that should lock a code whose delay at the preset is delay, by D ~ vreg^-S.

    The regulator's DC sweep gives vctrl for the new vreg, shifted by its offset from the line's own vreg
    at the preset."""
    if not delay >= period:
        raise MeasurementError("a lock trial needs a code that reads late at the preset")
    vreg = vreg_preset * (min(delay, LATE_WINDOW * period) / period) ** (1 / sensitivity)
    offset = vreg_preset - float(np.interp(vctrl_preset, sweep[0], sweep[1]["vreg"]))
    return control_for_vreg(sweep[0], sweep[1]["vreg"], vreg - offset)


def second_trial(sweep, vctrl, vreg, error, period, sensitivity=SENSITIVITY):
    """vctrl that should take out the error of a trial at vctrl, whose line ran on vreg, by D ~ vreg^-S and
    the slope of the regulator's DC sweep there."""
    volts, supplies = np.asarray(sweep[0], float), np.asarray(sweep[1]["vreg"], float)
    index = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    slope = (supplies[index] - supplies[index - 1]) / (volts[index] - volts[index - 1])
    if not slope > 0 or not vreg > 0:
        raise MeasurementError(f"the regulator sweep does not rise at vctrl {vctrl:.4f} V")
    return vctrl + error * vreg / (sensitivity * period * slope)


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


def line_body(generator, period, code, vctrl, selects, stop, keep, state=None, save_state=False):
    """The tap generator on its regulator at a held code and vctrl, from power-up or from a saved state
    with a reference edge STATE_LEAD after the start."""
    def supply(level):
        return f"{level}" if state else f"pwl(0 0 {line.RAMP:.3g} {level})"

    reference_at = STATE_LEAD if state else REFERENCE_AT
    phases = " ".join(f"phase{k}" for k in range(8))
    phases_b = " ".join(f"phase_b{k}" for k in range(8))
    names = " ".join([*[f"select_even{k}" for k in range(3, -1, -1)], *[f"select_odd{k}" for k in range(3, -1, -1)]])
    lines = [generator, "", "* SUPPLIES", f"vdd vdd 0 {supply('{vdd}')}", f"vdd_bench vdd_bench 0 {supply('{vdd}')}",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             f"vsource source 0 pulse(0 {{vdd}} {reference_at:.6g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
             "rsource source ref_in 50", "xbuffer 0 vdd_bench ref_in ref BUFx4_ASAP7_75t_R",
             "", "* CONTROL VOLTAGE AND REGULATOR",
             f"vvctrl vctrl_source 0 {supply(f'{vctrl:.7g}')}", f"rvctrl vctrl_source vctrl {line.DRIVER_OHMS:g}",
             "xregulator vctrl vreg vdd 0 regulator",
             "", "* HELD CODE AND SELECTS"]
    levels = {f"code{bit}": code >> bit & 1 for bit in range(4)} | selects
    for net, bit in levels.items():
        lines += [f"v{net} {net}_source 0 {supply(logic_level(bit))}", f"r{net} {net}_source {net} {line.DRIVER_OHMS:g}"]
    lines += ["", "* LINE WITH ITS TAP LOADS",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even mux_odd "
              f"code3 code2 code1 code0 {names} vreg vdd 0 tap_generator",
              "", "* BRANCH LOADS"]
    lines += [f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}" for net, farads in BRANCH_LOADS]
    if state:
        lines += ["", "* SAVED STATE"]
        lines += initial_lines(state, skip={"vctrl", *levels})
    control = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata line.txt {' '.join([*TAPS, 'vreg'])}"]
    if save_state:
        control += ["set filetype=binary", "write state.raw"]
    lines += ["", ".options klu method=trap rshunt=1e9",
              f".tran 1p {stop:.6g} {max(0.0, stop - keep):.6g} {LINE_STEP:.3g}{'' if state else ' uic'}",
              ".control", *control, "quit", ".endc"]
    return "\n".join(lines)


def regulator_sweep_body(low, high, nodes):
    """The regulator alone on the line bench's load, vctrl swept from low to high."""
    return "\n".join(["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {low:.7g}", "xregulator vctrl vreg vdd 0 regulator",
                      f"rload vreg 0 {line.REGULATOR_LOAD:g}", f".dc vctrl {low:.7g} {high:.7g} {SWEEP_STEP:.4g}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata regulator.txt {' '.join(['vreg', *(node for node in nodes if node != 'vreg')])}",
                      "quit", ".endc"])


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


def simulate(corner, name, body, output, minutes=30):
    """Run one deck in its own folder and return the waveform it writes to output, and the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "interp.sp"
    deck.write_text(corner.deck(f"* interp bench, {name}", body))
    ngspice.run(deck, folder / "interp.log", minutes=minutes)
    return read(folder / output), folder


def saved_state(folder):
    state = read_state(folder / "state.raw")
    (folder / "state.raw").unlink()
    return state


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def tap_edges(wave):
    """Rising edges of taps 0, 1 and 8 at half the supply of the moment."""
    half = column(wave, "vreg") / 2
    time = column(wave, "time")
    return [crossings(time, column(wave, f"xphases.tap_p{k}") - half, 0.0, "rise") for k in (0, 1, 8)]


class LineRuns:
    """The line's runs at one corner and rate: power-up, the search's readings and the trials at lock."""

    def __init__(self, corner, period, selects):
        self.corner, self.period, self.selects = corner, period, selects
        self.generator = tap_generator(PHASE_LEVEL.read_text())

    def run(self, name, code, vctrl, stop, keep, state=None, save_state=False):
        body = line_body(self.generator, self.period, code, vctrl, self.selects, stop, keep, state, save_state)
        wave, folder = simulate(self.corner, name, body, "line.txt")
        return wave, saved_state(folder) if save_state else None

    def power_up(self, code, vctrl):
        """The line from power-up at the preset, reading code on the first launch after the warm-up. Ends
        STATE_LEAD before a reference edge with its state saved."""
        period = self.period
        launch = REFERENCE_AT + math.ceil((WARMUP - REFERENCE_AT) / period) * period
        edges = math.ceil((LAUNCH_DELAY + LATE_WINDOW * period) / period) + 1
        stop = launch + edges * period - STATE_LEAD
        wave, state = self.run("power_up", code, vctrl, stop, stop - launch + period, save_state=True)
        return timed_delay(*tap_edges(wave), launch, period), column(wave, "vreg"), state

    def reading(self, code, vctrl, state):
        """code from the saved state at the preset, read on the second launch. The first, launched as the
        code changes, stood up to 5 ps from the second at tt and 4 GHz (codes 4 and 7, from code 8)."""
        period = self.period
        launch = STATE_LEAD + period
        stop = launch + LAUNCH_DELAY + LATE_WINDOW * period
        wave, _ = self.run(f"search_code{code}", code, vctrl, stop, stop, state)
        return timed_delay(*tap_edges(wave), launch, period)

    def trial(self, index, code, vctrl, state, periods=LOCK_PERIODS):
        """code at vctrl from a state, for a whole number of periods with its state saved at the end. Returns
        the delays of the launches after the first, the waveform and the state."""
        period = self.period
        stop = periods * period
        wave, saved = self.run(f"lock_trial{index}", code, vctrl, stop, stop, state, save_state=True)
        return trial_delays(*tap_edges(wave), STATE_LEAD + period / 2, stop, period), wave, saved

    def regulator_sweep(self, low, high, nodes):
        """(vctrl, {vreg and each regulator node: values}) of the regulator alone."""
        wave, _ = simulate(self.corner, "regulator_sweep", regulator_sweep_body(low, high, nodes), "regulator.txt",
                           minutes=5)
        return wave.pop("time"), wave  # read names the swept source's column time


def replay_edges(corner, name, branch, period, grid, record, controls, stop):
    wave, _ = simulate(corner, name, replay_body(branch, period, grid, record, controls, stop), "replay.txt")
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


def measure(corner, report):
    """Run the interp bench at the corner and rate and report its figures through report(name, value)."""
    if corner.fref is None:
        raise MeasurementError("the interp bench needs the reference rate (SIGNOFF_FREF)")
    period = 1 / corner.fref
    lsb = period / CODES
    workers = runs_at_once()
    entries = logic_decode(corner.folder / "decode")
    interpolator_branch(PRODUCT_LEVEL.read_text())
    selects = {net: bit for net, bit in control_levels(entries[0]).items() if net.startswith("select")}
    runs = LineRuns(corner, period, selects)
    started = cpu_seconds()

    # HELD CODE AT THE PRESET
    vctrl_preset = line.preset_levels(corner)[0]
    code = next_search_code({})
    delay, vreg_wave, state = runs.power_up(code, vctrl_preset)
    readings, delays = {code: delay >= period}, {code: delay}
    while (code := next_search_code(readings)) is not None:
        delays[code] = runs.reading(code, vctrl_preset, state)
        readings[code] = delays[code] >= period
    code = held_code(readings)
    for read_code, found in sorted(delays.items()):
        report(f"preset_code{read_code}_ps", found * 1e12 if math.isfinite(found) else LATE_WINDOW * period * 1e12)
        report(f"preset_code{read_code}_late", float(readings[read_code]))
    report("code", code)
    report("preset_vctrl_v", vctrl_preset)
    vreg_preset = float(np.mean(vreg_wave[len(vreg_wave) // 2:]))
    report("preset_vreg_v", vreg_preset)
    searched = cpu_seconds()
    report("search_cpu_s", searched - started)

    # LOCK CONTROL VOLTAGE
    # Each trial starts from the last saved state with the regulator's nodes moved to their DC levels at the
    # new vctrl, which leaves the line within a period of its own settling.
    low, high = vctrl_preset - SWEEP_BELOW, vctrl_preset + SWEEP_ABOVE
    sweep = runs.regulator_sweep(low, high, regulator_nodes(state))
    history = []
    vctrl = first_trial(sweep, vctrl_preset, vreg_preset, delays[code], period)
    previous = vctrl_preset
    for trial in range(1, LOCK_TRIALS + 1):
        if not low <= vctrl <= high:
            raise MeasurementError(f"trial vctrl {vctrl:.4f} V lies outside the regulator sweep")
        periods = LOCK_PERIODS + (math.ceil(FIRST_TRIAL_SETTLE / period) if trial == 1 else 0)
        launches, wave, moved = runs.trial(trial, code, vctrl, seed_state(state, sweep, previous, sweep, vctrl), periods)
        history.append((vctrl, float(launches[-1]) - period))
        drift = float(launches[-1] - launches[-2])
        report(f"trial{trial}_vctrl_v", vctrl)
        report(f"trial{trial}_error_ps", history[-1][1] * 1e12)
        report(f"trial{trial}_drift_ps", drift * 1e12)
        state, previous = moved, vctrl
        if abs(history[-1][1]) <= LOCK_TOLERANCE * lsb and abs(drift) <= LOCK_TOLERANCE * lsb:
            break
        if len(history) == 1:
            vreg = float(np.mean(column(wave, "vreg")[column(wave, "time") >= (periods - 1) * period]))
            vctrl = second_trial(sweep, vctrl, vreg, history[0][1], period)
        else:
            vctrl = secant(*history[-2:])
    else:
        raise MeasurementError(f"the line did not come within {LOCK_TOLERANCE} LSB of lock in {LOCK_TRIALS} trials: "
                               f"{[(round(v, 5), round(e * 1e12, 2)) for v, e in history]} (V, ps)")
    report("vctrl_v", vctrl)
    report("lock_error_ps", history[-1][1] * 1e12)
    report("lock_drift_ps", float(launches[-1] - launches[-2]) * 1e12)
    grid, record = recorded_period(wave, (periods - 1) * period, period, [*TAPS, "vreg"])
    phase = tap_phase(grid, record, 0)
    report("vreg_v", float(np.mean(record["vreg"])))
    for k in range(1, 9):
        report(f"tap{k}_ps", (tap_phase(grid, record, k) - phase) % period * 1e12)
    report("lock_cpu_s", cpu_seconds() - searched)
    replay(corner, report, entries, grid, record, phase, workers)


def replay(corner, report, entries, grid, record, phase, workers):
    """The muxes and the interpolator branch through every code on the recorded taps."""
    period = grid[-1]
    lsb = period / CODES
    branch = interpolator_branch(PRODUCT_LEVEL.read_text())
    started = cpu_seconds()

    # CODE 0 ON THE RECORDED TAPS
    stop = line.RAMP + PROBE_PERIODS * period
    clock = replay_edges(corner, "replay_probe", branch, period, grid, record, [(0.0, entries[0])], stop)
    settled = clock[clock > stop - 2.5 * period]
    if len(settled) < 2:
        raise MeasurementError("iclk has no rising edges at code 0 on the recorded taps")
    places = positions(tap0_edges(phase, stop, period), settled)
    if np.ptp(wrapped(places - places[0], period)) > 0.1 * lsb:
        raise MeasurementError(f"iclk at code 0 moved {np.ptp(places) * 1e12:.2f} ps between its last edges")
    position_zero = float(np.mean(places))
    report("position_probe_ps", position_zero * 1e12)

    # EVERY CODE IN TURN
    sequence = [*range(CODES), 0]
    split = parts(sequence, PARTS)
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
    report("split_mismatch_lsb", max(abs(value) for value in overlap) / lsb if overlap else 0.0)
    report("replay_cpu_s", cpu_seconds() - started)
