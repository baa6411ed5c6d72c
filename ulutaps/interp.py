import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, ngspice
from .bench import ROOT
from .logic import RTL, icarus
from .waveform import MeasurementError, crossings, read

CODES = 64
DECODE_BENCH = ROOT / "benches" / "logic" / "ulutaps_decode_tb.sv"
PRODUCT_LEVEL = ROOT / "spice" / "ulutaps.spice"
REFERENCE_AT = 0.3e-9
WARMUP = 3e-9  # vreg rings for about 2.5 ns after power-up (tt)
STEP = 1e-12
CONTROL_EDGE = 20e-12
VCTRL_EDGE = 50e-12

# Transients run at once. The code search and the code steps are each split over this many runs, each
# with its own warm-up, so that a 2.5 GHz run stays well inside the bench's hour. RUNS_VARIABLE lowers it on
# a shared machine while designing.
RUNS_AT_ONCE = 4
RUNS_VARIABLE = "ULUTAPS_INTERP_RUNS"

# Held code search: each code holds for SEARCH_HOLD periods and its first launch at least SEARCH_SETTLE
# periods after the change is timed, so a period always remains for that launch to reach tap 8.
SEARCH_HOLD = 2.25
SEARCH_SETTLE = 0.25

# Lock control voltage: the held code at three guesses in turn, each from its delay at the preset and one of
# these sensitivities -dln(D)/dln(vreg). The line gave 1.8 to 2.0 at tt, through the regulator's slope.
SENSITIVITIES = (2.4, 1.9, 1.4)
LEVEL_HOLD = 1.5e-9
LEVEL_LAUNCHES = 3  # launches averaged at the end of each level

# Code steps: each code holds for CODE_CYCLES periods and changes CHANGE_AFTER periods after the edge the
# previous code is measured on, so the change never falls inside a measured edge. The first edge after a
# change still carries the previous code's falling edge and moved by up to 0.04 LSB (tt, 4 GHz), so the
# second is measured.
CODE_CYCLES = 2
CHANGE_AFTER = 0.125
LOCK_TOLERANCE = 0.1  # LSB, the line's mean delay less a period over the code step runs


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


# DECK

def stepped(name, schedule, edge, ramp=False):
    """A PWL source at node name_source that takes each (time, level) of schedule in turn."""
    first = schedule[0][1]
    points = ["0", "0", f"{line.RAMP:.3g}", first] if ramp else ["0", first]
    level = first
    for time, new in schedule[1:]:
        if new != level:
            points += [f"{time:.6g}", level, f"{time + edge:.6g}", new]
            level = new
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def driven(name, schedule, edge, ramp=False):
    return [stepped(name, schedule, edge, ramp), f"r{name} {name}_source {name} {line.DRIVER_OHMS:g}"]


def logic_level(bit):
    return "{vdd}" if bit else "0"


def deck_body(branch, period, codes, controls, vctrls, stop):
    """The line on its regulator with the muxes, the interpolator branch and their loads.

    codes [(time, line code)], controls [(time, decoded interpolator code)] and vctrls [(time, volts)] each
    start at time zero."""
    lines = [branch, "", "* SUPPLIES AND CONTROL VOLTAGE",
             "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})", f"vdd_load vdd_load 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})"]
    lines += driven("vctrl", [(time, f"{volts:.6g}") for time, volts in vctrls], VCTRL_EDGE, ramp=True)
    lines += ["xregulator vctrl vreg vdd 0 regulator",
              "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
              f"vsource source 0 pulse(0 {{vdd}} {REFERENCE_AT:.4g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
              "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R",
              "", "* LINE CODE"]
    for bit in range(4):
        lines += driven(f"code{bit}", [(time, logic_level(code >> bit & 1)) for time, code in codes], CONTROL_EDGE)
    lines += ["", "* SELECTS AND WEIGHTS"]
    for net in control_levels(controls[0][1]):
        lines += driven(net, [(time, logic_level(control_levels(entry)[net])) for time, entry in controls], CONTROL_EDGE)

    phases = " ".join(f"phase{k}" for k in range(8))
    phases_b = " ".join(f"phase_b{k}" for k in range(8))
    selects = " ".join([*[f"select_even{k}" for k in range(3, -1, -1)], *[f"select_odd{k}" for k in range(3, -1, -1)]])
    weights = " ".join(f"weight{k}" for k in range(7, -1, -1))
    lines += ["", "* LINE, MUXES AND INTERPOLATOR",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even mux_odd "
              f"code3 code2 code1 code0 {selects} vreg vdd 0 phase_generator",
              f"xbranch mux_even mux_odd {weights} iclk vreg vdd 0 interpolator_branch",
              "", "* BRANCH LOADS: detector, sampler clock and divider inputs"]
    for net, farads in [("pd_ref", 1.0), ("pd_fb", 1.0), ("clock_ls", 5.0), ("ref_vdd", 3.0), ("monitor_early", 1.0),
                        ("monitor_late", 1.0)]:
        lines.append(f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}")
    lines += ["", "* LOADS: a receiver sampler and 1 fF on each phase and on iclk",
              f"vdata data_source 0 pwl(0 0 {line.RAMP:.3g} {{0.55*vdd}})",
              f"vdata_b data_b_source 0 pwl(0 0 {line.RAMP:.3g} {{0.45*vdd}})",
              f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}"]
    for k in range(8):
        lines += [f"xload{k} phase{k} data data_b load_q{k} load_qb{k} vdd_load 0 sampler",
                  f"cload{k} phase{k} 0 {{1f*cap_scale}}", f"cload_b{k} phase_b{k} 0 {{2f*cap_scale}}"]
    lines += ["xload_iclk iclk data data_b load_q_iclk load_qb_iclk vdd_load 0 sampler", "cload_iclk iclk 0 {1f*cap_scale}"]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata interp.txt xphases.tap_p0 xphases.tap_p1 xphases.tap_p8 iclk vreg", "quit", ".endc"]
    return "\n".join(lines)


def simulate(corner, name, body, minutes=60):
    """Run one deck in its own folder and return its waveform."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "interp.sp"
    deck.write_text(corner.deck(f"* interp bench, {name}", body))
    ngspice.run(deck, folder / "interp.log", minutes=minutes)
    return read(folder / "interp.txt")


# EDGES

def column(wave, name):
    if name not in wave:
        raise MeasurementError(f"the waveform has no {name}")
    return wave[name]


def tap_edges(wave):
    """Rising edges of taps 0, 1 and 8 at half the supply of the moment."""
    half = column(wave, "vreg") / 2
    return [crossings(column(wave, "time"), column(wave, f"xphases.tap_p{k}") - half, 0.0, "rise") for k in (0, 1, 8)]


def clock_edges(wave, vdd):
    return crossings(column(wave, "time"), column(wave, "iclk"), vdd / 2, "rise")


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


def search_delays(tap0, tap1, tap8, windows, period, settle=SEARCH_SETTLE):
    """Tap 0 to tap 8 delay of the first launch at least settle periods into each (start, end) window.

    A launch whose tap 8 edge has not come when its window ends gives inf: its code held for at least a
    period after it, so it is late."""
    tap0 = np.asarray(tap0, float)
    delays = launch_delays(tap0, tap1, tap8, period)
    found = []
    for start, end in windows:
        index = np.searchsorted(tap0, start + settle * period)
        if index == len(tap0) or tap0[index] + period > end:
            raise MeasurementError(f"no launch in the window from {start * 1e9:.3f} ns leaves a period before it ends")
        delay = delays[index]
        found.append(delay if math.isfinite(delay) and tap0[index] + delay <= end else math.inf)
    return found


def held_code(delays, period):
    """The code the search holds: the first whose delay reaches the period, after one that does not."""
    for code, delay in enumerate(delays):
        if math.isnan(delay) or delay <= 0:
            raise MeasurementError(f"code {code} has no delay at the preset: {delay}")
        if delay >= period:
            if code == 0:
                raise MeasurementError(f"code 0 already reaches {period * 1e12:.0f} ps at the preset, so no search can stop")
            return code
    raise MeasurementError(f"no code reaches {period * 1e12:.0f} ps at the preset, so the search runs out of codes")


def level_delays(tap0, tap1, tap8, ends, period, count=LEVEL_LAUNCHES):
    """Mean delay of the last count launches that reach tap 8 before each level ends."""
    tap0 = np.asarray(tap0, float)
    delays = launch_delays(tap0, tap1, tap8, period)
    found = []
    for end in ends:
        arrived = np.isfinite(delays) & (tap0 + np.nan_to_num(delays, nan=np.inf) <= end)
        chosen = delays[arrived][-count:]
        if len(chosen) < count:
            raise MeasurementError(f"fewer than {count} launches reached tap 8 before {end * 1e9:.3f} ns")
        found.append(float(np.mean(chosen)))
    return found


def probe_control(vctrl_preset, vreg_preset, vctrl_top, vreg_top, delay_preset, period, sensitivity):
    """A first guess at the control voltage that locks a code whose delay at the preset is delay_preset.

    vreg comes from the power law D ~ vreg^-S, and vctrl from the straight line through the preset and the
    top of the lock band."""
    if not delay_preset >= period or not vctrl_top > vctrl_preset or not vreg_top > vreg_preset:
        raise MeasurementError("a lock guess needs a late code at the preset and a regulator that rises with vctrl")
    vreg = vreg_preset * (delay_preset / period) ** (1 / sensitivity)
    return vctrl_preset + (vreg - vreg_preset) * (vctrl_top - vctrl_preset) / (vreg_top - vreg_preset)


def lock_control(points, period):
    """The control voltage at which the delay is one period, from (vctrl, delay) points.

    log(delay) is interpolated by a quadratic through the two neighbours that bracket the period and the
    nearest other point, and solved between the two. Without a bracket the two points nearest the period
    are extended by a straight line, at most their own spacing beyond them."""
    points = sorted((float(volts), float(delay)) for volts, delay in points)
    volts = np.array([point[0] for point in points])
    delays = np.array([point[1] for point in points])
    if len(points) < 2 or np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasurementError(f"a lock voltage needs two or more distinct control levels with finite delays: {points}")
    target = math.log(period)
    logs = np.log(delays) - target
    for index in range(len(points) - 1):
        if logs[index] * logs[index + 1] <= 0:
            chosen = [index, index + 1]
            others = [other for other in (index - 1, index + 2) if 0 <= other < len(points)]
            if others:
                chosen.append(min(others, key=lambda other: min(abs(volts[other] - volts[index]),
                                                               abs(volts[other] - volts[index + 1]))))
            fit = np.polyfit(volts[chosen], logs[chosen], len(chosen) - 1)
            low, high = volts[index], volts[index + 1]
            for _ in range(60):
                middle = (low + high) / 2
                if np.polyval(fit, low) * np.polyval(fit, middle) <= 0:
                    high = middle
                else:
                    low = middle
            return (low + high) / 2
    nearest = np.argsort(np.abs(logs))[:2]
    (first, second), (log_first, log_second) = volts[nearest], logs[nearest]
    if log_second == log_first:
        raise MeasurementError("the delay does not change between the two control levels nearest the period")
    found = first - log_first * (second - first) / (log_second - log_first)
    spacing = abs(second - first)
    if not min(first, second) - spacing <= found <= max(first, second) + spacing:
        raise MeasurementError(f"the levels {volts} V give delays {delays * 1e12} ps, too far from the period to extend")
    return found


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


def phase_mean(values, period):
    """Mean of times known only modulo the period, taken on the circle."""
    angles = 2 * math.pi * np.asarray(values, float) / period
    if len(angles) == 0:
        raise MeasurementError("a mean phase needs one value or more")
    return (math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) % (2 * math.pi)) * period / (2 * math.pi)


def first_edge(period, tap0_phase, position, after):
    """The first iclk edge expected after the time after, for tap 0 edges at REFERENCE_AT + tap0_phase + kT."""
    base = REFERENCE_AT + tap0_phase + position
    return base + max(0, math.ceil((after - base) / period)) * period


def parts(sequence, count):
    """count runs of successive codes, each beginning on the code the previous one ends on."""
    size = math.ceil((len(sequence) - 1) / count)
    return [sequence[start:start + size + 1] for start in range(0, len(sequence) - 1, size)]


def runs_at_once(environment=None):
    environment = os.environ if environment is None else environment
    text = environment.get(RUNS_VARIABLE, str(RUNS_AT_ONCE))
    if not text.isdigit() or not 1 <= int(text) <= RUNS_AT_ONCE:
        raise MeasurementError(f"{RUNS_VARIABLE} must be a whole number from 1 to {RUNS_AT_ONCE}, not {text!r}")
    return int(text)


# RUNS

def settled_start(period):
    """The first reference edge of the source after the warm-up."""
    return REFERENCE_AT + math.ceil(WARMUP / period) * period


def search_run(corner, branch, entries, period, vctrl, codes, name):
    """Line codes in turn at the preset control voltage, the first through the warm-up, with the interpolator
    at code 0. Returns each code's delay and mean vreg."""
    first = settled_start(period)
    starts = [first + index * SEARCH_HOLD * period for index in range(len(codes) - 1)]
    stop = (starts[-1] if starts else first) + SEARCH_HOLD * period
    body = deck_body(branch, period, list(zip([0.0, *starts], codes)), [(0.0, entries[0])], [(0.0, vctrl)], stop)
    wave = simulate(corner, name, body)
    windows = list(zip([first - SEARCH_HOLD * period, *starts], [*starts, stop]))
    time, vreg = column(wave, "time"), column(wave, "vreg")
    supplies = [float(np.mean(vreg[(time >= start) & (time < end)])) for start, end in windows]
    return search_delays(*tap_edges(wave), windows, period), supplies


def level_run(corner, branch, entries, period, code, levels):
    """The held code at each control level in turn, the first through the warm-up."""
    first = settled_start(period)
    times = [0.0] + [first + index * LEVEL_HOLD for index in range(len(levels) - 1)]
    stop = times[-1] + (LEVEL_HOLD if len(levels) > 1 else first)
    body = deck_body(branch, period, [(0.0, code)], [(0.0, entries[0])], list(zip(times, levels)), stop)
    wave = simulate(corner, "levels", body)
    tap0, tap1, tap8 = tap_edges(wave)
    delays = level_delays(tap0, tap1, tap8, [*times[1:], stop], period)

    # where tap 0 and the code 0 output sit in the period at the end of the first level, the longest settled
    end = times[1] if len(times) > 1 else stop
    last = tap0[(tap0 > end - LEVEL_LAUNCHES * period) & (tap0 < end)]
    clock = clock_edges(wave, corner.vdd)
    clock = clock[(clock > end - LEVEL_LAUNCHES * period) & (clock < end)]
    if len(last) == 0:
        raise MeasurementError("tap 0 has no edge at the end of the first level")
    if len(clock) == 0:
        time, vreg = column(wave, "time"), column(wave, "vreg")
        supply = float(np.mean(vreg[(time > end - period) & (time < end)]))
        raise MeasurementError(f"iclk has no rising edge at the end of the first level (code {code}, vctrl "
                               f"{levels[0]:.4f} V, vreg {supply:.3f} V, the line {delays[0] * 1e12:.1f} ps long)")
    return delays, phase_mean(last - REFERENCE_AT, period), phase_mean(positions(tap0, clock), period)


def step_run(corner, branch, entries, period, code, vctrl, sequence, tap0_phase, position_zero, name):
    """The interpolator codes of sequence in turn on the locked line. Returns the measured iclk edges' positions
    after tap 0 and the line's delay less a period at every launch after the warm-up."""
    lsb = period / CODES
    start = first_edge(period, tap0_phase, position_zero + sequence[0] * lsb, settled_start(period))
    changes, _ = code_schedule(sequence, period, start)
    stop = changes[-1] + CODE_CYCLES * period + period
    body = deck_body(branch, period, [(0.0, code)], [(time, entries[c]) for time, c in zip(changes, sequence)],
                     [(0.0, vctrl)], stop)
    return analyse_steps(simulate(corner, name, body), changes, stop, period, corner.vdd)


def analyse_steps(wave, changes, stop, period, vdd):
    """(positions of the measured iclk edges after tap 0, the line's delay less a period at each launch after
    the warm-up, mean vreg after the warm-up) of a code step run."""
    tap0, tap1, tap8 = tap_edges(wave)
    edges = measured_edges(clock_edges(wave, vdd), changes, stop, period)
    delays = launch_delays(tap0, tap1, tap8, period)
    settled = (tap0 > settled_start(period)) & (tap0 < changes[-1]) & np.isfinite(delays)
    if not np.any(settled):
        raise MeasurementError("no launch reached tap 8 after the warm-up")
    supply = column(wave, "vreg")[column(wave, "time") >= settled_start(period)]
    return positions(tap0, edges), delays[settled] - period, float(np.mean(supply))


def measure(corner, report):
    """Run the interp bench at the corner and rate and report its figures through report(name, value)."""
    if corner.fref is None:
        raise MeasurementError("the interp bench needs the reference rate (SIGNOFF_FREF)")
    period = 1 / corner.fref
    lsb = period / CODES
    count = runs_at_once()
    entries = logic_decode(corner.folder / "decode")
    branch = interpolator_branch(PRODUCT_LEVEL.read_text())
    corner.merged_netlist()

    # HELD CODE AT THE PRESET
    vctrl_preset, vreg_cell, vctrl_top = line.preset_levels(corner)
    groups = [[int(code) for code in group] for group in np.array_split(range(16), count)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(search_run, corner, branch, entries, period, vctrl_preset, codes, f"search{index}")
                   for index, codes in enumerate(groups, start=1)]
        found = [future.result() for future in futures]
    delays = [delay for group, _ in found for delay in group]
    supplies = [supply for _, group in found for supply in group]
    for index, delay in enumerate(delays):
        if math.isfinite(delay):
            report(f"preset_code{index}_ps", delay * 1e12)
    code = held_code(delays, period)
    if not math.isfinite(delays[code]):
        raise MeasurementError(f"code {code} at the preset is more than {SEARCH_HOLD - SEARCH_SETTLE:g} periods long")
    vreg_preset = supplies[code]
    report("code", code)
    report("preset_vctrl_v", vctrl_preset)
    report("preset_vreg_v", vreg_preset)

    # LOCK CONTROL VOLTAGE
    # the preset cell's run gives the regulator's slope, and the search run its level under the line
    vreg_top = vreg_preset + line.TOP_VREG - vreg_cell
    levels = [probe_control(vctrl_preset, vreg_preset, vctrl_top, vreg_top, delays[code], period, sensitivity)
              for sensitivity in SENSITIVITIES]
    level_found, tap0_phase, position_zero = level_run(corner, branch, entries, period, code, levels)
    for index, (volts, delay) in enumerate(zip(levels, level_found), start=1):
        report(f"guess{index}_vctrl_v", volts)
        report(f"guess{index}_delay_ps", delay * 1e12)
    vctrl = lock_control([(vctrl_preset, delays[code]), *zip(levels, level_found)], period)
    report("vctrl_v", vctrl)

    # EVERY CODE IN TURN
    sequence = [*range(CODES), 0]
    runs = parts(sequence, count)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(step_run, corner, branch, entries, period, code, vctrl, run, tap0_phase, position_zero,
                               f"steps{index}") for index, run in enumerate(runs, start=1)]
        results = [future.result() for future in futures]

    # each run after the first repeats the code the one before ended on, and the last ends on code 0 again
    steps, errors, supplies = [], [], []
    for number, (run, (places, error, supply)) in enumerate(zip(runs, results)):
        steps += list(steps_lsb(places, period))
        errors += list(error)
        supplies.append(supply)
        for index, place in list(zip(run, places))[1 if number else 0:len(run) - (number == len(runs) - 1)]:
            report(f"position_code{index}_ps", place * 1e12)
    overlap = [results[index][0][-1] - results[index + 1][0][0] for index in range(len(results) - 1)]
    worst_step = int(np.argmax(steps))
    least_step = int(np.argmin(steps))
    inl, inl_code, turns = inl_lsb(steps)
    report("vreg_v", float(np.mean(supplies)))
    report("lock_error_ps", float(np.mean(errors)) * 1e12)
    report("lock_spread_ps", float(np.max(errors) - np.min(errors)) * 1e12)
    report("lsb_ps", lsb * 1e12)
    report("max_step_lsb", steps[worst_step])
    report("max_step_code", worst_step)
    report("min_step_lsb", steps[least_step])
    report("min_step_code", least_step)
    report("inl_lsb", inl)
    report("inl_code", inl_code)
    report("turns", turns)
    report("split_mismatch_lsb", max(abs(value) for value in overlap) / lsb if overlap else 0.0)
    if abs(np.mean(errors)) > LOCK_TOLERANCE * lsb:
        raise MeasurementError(f"the line ran {np.mean(errors) * 1e12:.2f} ps off lock in the code step runs")
