"""Monitor bench: the flag onset of the two monitor samplers, on the monitor stage and a driven tap edge."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, mismatch, runs
from .netlist import merge_drawn, merge_instances, merge_parallel
from .waveform import MeasurementError, crossings, read

# Maximum steps, each with the step that a run stopped by "timestep too small" takes again. The monitor
# decks stop at 3 ps and above (at ff at 2 ps) where the early monitor sampler has decided before phase 0
# rises, and the head, which has no sampler, stops at ff at 4 ps.
STEP = 2e-12
FAST_STEP = 1.6e-12
FAST_RETRY = 1.25e-12
HEAD_STEP = 4e-12
FAST_HEAD_STEP = 2e-12
RAMP = 0.1e-9  # supply ramp at power-up
REFERENCE_AT = 0.25e-9
DRIVER_OHMS = 200
EDGE = 15e-12  # reference source edges
TAP_EDGE = 20e-12  # driven tap edges, as a stage gives at lock
# A sampler probed close to its onset can take over 100 ps to decide, so its output is read 0.9 of a period after
# its clock edge, where its latch still holds the decision.
READ_AFTER = 0.9

# Lock supply of the held code, on the head of the line at the corner
HEAD_CYCLES = 3  # the second cycle already repeats the third within 0.01 ps
TRIM_WITHIN = 0.1e-12
TRIM_RUNS = 6

# Onset search
# At ss the first cycle's error comes 0.6 ps off the later cycles' at the same shift (0.1 to 0.15 ps at tt and
# ff), so every run settles for one cycle before it probes.
SETTLE_CYCLES = 1
LATENCY_GUESS = 120e-12  # from a reference source edge to the tap 8 drive edge, before calibration
NOMINAL_CENTRE = 10e-12  # first error tried on each sign without mismatch
FIRST_STEP = 4e-12
NOMINAL_PROBES = 6  # cycles a sign without mismatch
# Every seed's onset has lain within 2.3 ps of the nominal one at every corner, so the seeds start with 2 ps
# moves: five cycles a sign close on the onset within 0.25 ps up to 2 ps away, and within 0.5 ps up to 4 ps.
SEED_PROBES = 5
SEED_STEP = 2e-12
SMALLEST_ERROR = 0.5e-12
LARGEST_ERROR = 0.12  # periods; the drive must be flat where it is moved
MOVE_AT = 0.8  # periods after each drive rise, where the next cycle's error is set

# Pool and seeds from the environment
POOL_VARIABLE = "MONITOR_POOL"
SEEDS_VARIABLE = "MONITOR_SEEDS"
DEFAULT_POOL = 2
DEFAULT_SEEDS = 5

PROBES = ["clock_ls", "phase0", "monitor_early", "monitor_late", "mon_early", "mon_late"]
OPTIONS = ".options method=trap rshunt=1e9 klu"

# Cells that only load the nets under test. They are merged and renamed, so that they carry no draw.
LOAD_CELLS = ("reference_buffer", "delay_stage", "level_shifter", "phase_mux", "sampler")


# SETTINGS

def settings(environment=None):
    """(seeds, pool) from the environment: MONITOR_SEEDS runs seeds 1 to N, MONITOR_POOL ngspice runs at once."""
    environment = os.environ if environment is None else environment
    found = {}
    for name, default, top in ((SEEDS_VARIABLE, DEFAULT_SEEDS, len(mismatch.SEEDS)), (POOL_VARIABLE, DEFAULT_POOL, 64)):
        text = environment.get(name, "").strip()
        if not text:
            found[name] = default
            continue
        if not re.fullmatch(r"\d+", text) or not 1 <= int(text) <= top:
            raise MeasurementError(f"{name} must be a whole number from 1 to {top}, not {text!r}")
        found[name] = int(text)
    return list(mismatch.SEEDS)[:found[SEEDS_VARIABLE]], found[POOL_VARIABLE]


# DECKS

def code_lines(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code_source{bit} 0 pwl(0 0 {RAMP:.3g} {level})")
        lines.append(f"rcode{bit} code_source{bit} code{bit} {DRIVER_OHMS:g}")
    for bit in range(4):
        lines += [f"xcode_on{bit} 0 vdd code{bit} on{bit} INVx2_ASAP7_75t_R",
                  f"xcode_off{bit} 0 vdd on{bit} off{bit} INVx2_ASAP7_75t_R",
                  f"cwire_on{bit} on{bit} 0 {{1f*cap_scale*wire_scale}}",
                  f"cwire_off{bit} off{bit} 0 {{1f*cap_scale*wire_scale}}"]
    return lines


BANKS = "off3 off2 off1 off0 on3 on2 on1 on0"


def source_lines(period, code, vline):
    return ["* SUPPLIES",
            "* Powered up from zero, because stages on vreg find no operating point",
            f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
            f"vdd_load vdd_load 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
            f"vreg vreg 0 pwl(0 0 {RAMP:.3g} {vline:.6g})",
            "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
            f"vsource source 0 pulse(0 {{vdd}} {REFERENCE_AT:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
            "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R",
            "", "* HELD CODE", *code_lines(code)]


def head_body(period, code, vline, step=STEP):
    """Stage 0 and the two stages after it, each tap with the loads it has in the line."""
    stop = REFERENCE_AT + HEAD_CYCLES * period
    lines = source_lines(period, code, vline)
    lines += ["", "* LINE HEAD",
              "xreference ref ref_vdd inp inn vdd vreg 0 reference_buffer",
              "cload_ref_vdd ref_vdd 0 {3f*cap_scale}",
              f"xstage0 inp inn tap_p0 tap_n0 {BANKS} vreg 0 delay_stage",
              f"xstage1 tap_p0 tap_n0 tap_p1 tap_n1 {BANKS} vreg 0 delay_stage",
              f"xstage2 tap_p1 tap_n1 tap_p2 tap_n2 {BANKS} vreg 0 delay_stage",
              "cdummy_p tap_p2 0 {6f*cap_scale}", "cdummy_n tap_n2 0 {6f*cap_scale}",
              "xmux_tap0 tap_n0 tap_p0 0 0 0 0 0 0 dummy_tap0 vreg vdd 0 phase_mux",
              "xmux_tap1 tap_p1 0 0 0 0 0 0 0 dummy_tap1 vreg vdd 0 phase_mux",
              "xmux_tap1_dummy tap_n1 0 0 0 0 0 0 0 dummy_tap1_b vreg vdd 0 phase_mux",
              "xshift0 tap_p0 tap_n0 shifted0 shifted_b0 vdd 0 level_shifter",
              "xshift1 tap_p1 tap_n1 shifted1 shifted_b1 vdd 0 level_shifter",
              "", OPTIONS, f".tran 1p {stop:.9g} 0 {step:.3g} uic",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save tap_p0 tap_p1", "run",
              "wrdata head.txt tap_p0 tap_p1", "quit", ".endc"]
    return "\n".join(lines)


def drive_times(period, latency, count):
    """Rising times of the driven tap edge at zero error, one a reference cycle."""
    return [REFERENCE_AT + k * period + latency for k in range(count)]


def drive_lines(period, vline, rises):
    """Tap 8 driven at vreg level through the driver resistance, rising at the given times and falling half a
    period later, each edge moved by v(shift) in ps. The search moves shift only where the drive is flat."""
    half = TAP_EDGE / 2
    points = [(0.0, 0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
    table = ", ".join(f"{time:.9g}, {level}" for time, level in points)
    shifted = "time - v(shift) * 1e-12"
    return ["vshift shift 0 dc 0",
            f"bdrive_p drive_source_p 0 v = {vline:.6g} * pwl({shifted}, {table})",
            f"bdrive_n drive_source_n 0 v = {vline:.6g} * (1 - pwl({shifted}, {table}))",
            f"rdrive_p drive_source_p tap_p8 {DRIVER_OHMS:g}", f"rdrive_n drive_source_n tap_n8 {DRIVER_OHMS:g}"]


def core_body():
    """What sets the onset: tap 0 and its clock branch, the monitor stage and its two samplers. Mismatch
    is drawn on these."""
    return "\n".join([
        "* TAP 0 AND CLOCK_LS",
        f"xstage0 inp inn tap_p0 tap_n0 {BANKS} vreg 0 delay_stage",
        "xshift0 tap_p0 tap_n0 shifted0 shifted_b0 vdd 0 level_shifter",
        "xfirst0 0 vdd shifted0 first0 INVx3_ASAP7_75t_R",
        "xfirst_b0 0 vdd shifted_b0 first_b0 INVx3_ASAP7_75t_R",
        "xclock 0 vdd first0 clock_ls INVx4_ASAP7_75t_R",
        "xclock_b 0 vdd first_b0 clock_ls_b INVx4_ASAP7_75t_R",
        "", "* MONITOR",
        f"xmonitor inp inn monitor_early monitor_late {BANKS} vreg vdd 0 monitor_stage",
        "xmonitor_early monitor_early phase0 phase_b0 mon_early mon_early_b vdd 0 sampler",
        "xmonitor_late monitor_late phase0 phase_b0 mon_late mon_late_b vdd 0 sampler"])


def load_body(suffix):
    """Everything else that the nets under test see, on cells named with suffix."""
    stage, shifter, mux, sampler = (f"{name}{suffix}" for name in ("delay_stage", "level_shifter", "phase_mux", "sampler"))
    return "\n".join([
        "* REFERENCE BUFFER",
        f"xreference ref ref_vdd inp inn vdd vreg 0 reference_buffer{suffix}",
        "cload_ref_vdd ref_vdd 0 {3f*cap_scale}",
        "cwire_inp inp 0 {0.15f*cap_scale*wire_scale}", "cwire_inn inn 0 {0.15f*cap_scale*wire_scale}",
        "", "* TAP 0 LOADS",
        f"xstage1 tap_p0 tap_n0 tap_p1 tap_n1 {BANKS} vreg 0 {stage}",
        "cnext_p tap_p1 0 {6f*cap_scale}", "cnext_n tap_n1 0 {6f*cap_scale}",
        f"xmux_tap0_dummy tap_n0 tap_p0 0 0 0 0 0 0 dummy_tap0 vreg vdd 0 {mux}",
        "xdetector_ref 0 vdd first0 pd_ref INVx3_ASAP7_75t_R",
        "xdetector_dummy_b0 0 vdd first_b0 detector_dummy_b0 INVx3_ASAP7_75t_R",
        "cwire_first0 first0 0 {0.15f*cap_scale*wire_scale}", "cwire_first_b0 first_b0 0 {0.15f*cap_scale*wire_scale}",
        "cwire_pd_ref pd_ref 0 {1f*cap_scale*wire_scale}", "cload_pd_ref pd_ref 0 {1f*cap_scale}",
        "", "* CLOCK_LS LOADS: the late and guard samplers, and its wire in the phase generator and at the top",
        f"xlate clock_ls phase_b0 phase0 late late_b vdd 0 {sampler}",
        f"xguard0 clock_ls vdd 0 guard0 guard_b0 vdd 0 {sampler}",
        f"xguard1 clock_ls vdd 0 guard1 guard_b1 vdd 0 {sampler}",
        f"xguard2 clock_ls 0 vdd guard2 guard_b2 vdd 0 {sampler}",
        f"xguard3 clock_ls 0 vdd guard3 guard_b3 vdd 0 {sampler}",
        "cwire_clock_ls clock_ls 0 {2f*cap_scale*wire_scale}", "cwire_clock_ls_b clock_ls_b 0 {1f*cap_scale*wire_scale}",
        "", "* DRIVEN TAP 8, with the input of stage 9 and a multiplexer as in the line's dummy load",
        "cstage9_p tap_p8 0 {6f*cap_scale}", "cstage9_n tap_n8 0 {6f*cap_scale}",
        "cwire_tap_p8 tap_p8 0 {0.15f*cap_scale*wire_scale}", "cwire_tap_n8 tap_n8 0 {0.15f*cap_scale*wire_scale}",
        f"xshift8 tap_p8 tap_n8 shifted8 shifted_b8 vdd 0 {shifter}",
        "xfirst8 0 vdd shifted8 first8 INVx3_ASAP7_75t_R",
        "xfirst_b8 0 vdd shifted_b8 first_b8 INVx3_ASAP7_75t_R",
        "xdetector_fb 0 vdd first8 pd_fb INVx3_ASAP7_75t_R",
        "xdetector_dummy_b8 0 vdd first_b8 detector_dummy_b8 INVx3_ASAP7_75t_R",
        "xphase0 0 vdd first8 phase0 INVx4_ASAP7_75t_R",
        "xphase_b0 0 vdd first_b8 phase_b0 INVx4_ASAP7_75t_R",
        "cwire_first8 first8 0 {0.15f*cap_scale*wire_scale}", "cwire_first_b8 first_b8 0 {0.15f*cap_scale*wire_scale}",
        "cwire_pd_fb pd_fb 0 {1f*cap_scale*wire_scale}", "cload_pd_fb pd_fb 0 {1f*cap_scale}",
        "cwire_phase0 phase0 0 {1f*cap_scale*wire_scale}", "cwire_phase_b0 phase_b0 0 {1f*cap_scale*wire_scale}",
        "", "* PHASE 0 LOAD: a receiver sampler on its own supply and 1 fF",
        f"vdata data_source 0 pwl(0 0 {RAMP:.3g} {{0.55*vdd}})",
        f"vdata_b data_b_source 0 pwl(0 0 {RAMP:.3g} {{0.45*vdd}})",
        f"rdata data_source data {DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {DRIVER_OHMS:g}",
        f"xload0 phase0 data data_b load_q0 load_qb0 vdd_load 0 {sampler}",
        "cload0 phase0 0 {1f*cap_scale}"])


def load_cells(netlist_text, suffix):
    """The load cells merged and renamed with suffix."""
    merged, _ = merge_parallel(netlist_text)
    names = "|".join(LOAD_CELLS)
    pattern = re.compile(rf"^(\.subckt\s+)({names})(\s)", re.IGNORECASE | re.MULTILINE)
    kept, inside = [], False
    for line in merged.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() in LOAD_CELLS
            if inside:
                kept.append(pattern.sub(rf"\g<1>\g<2>{suffix}\g<3>", line))
            continue
        if inside:
            kept.append(line)
            if words and words[0].lower().startswith(".ends"):
                kept[-1] = ".ends"
                inside = False
    found = {line.split()[1].lower() for line in kept if line.lower().startswith(".subckt")}
    missing = [name for name in LOAD_CELLS if f"{name}{suffix}" not in found]
    if missing:
        raise MeasurementError(f"the netlist defines no {', '.join(missing)}")
    return "\n".join(kept)


class Plan:
    """The onset search of one run: settle cycles at zero error, then probes cycles a sign, late and early in
    turn. Each sign starts at its centre (s) and moves by first_step (s) away from a flag and towards a clear
    reading until the reading changes, then by half the last move each cycle."""

    def __init__(self, late_centre, early_centre, probes, first_step=FIRST_STEP, settle=SETTLE_CYCLES):
        if probes < 0 or settle < 1:
            raise ValueError("a search needs a settle cycle and no negative count of probes")
        self.centres = {"late": late_centre, "early": early_centre}
        self.probes, self.first_step, self.settle = probes, first_step, settle

    @property
    def cycles(self):
        return self.settle + 2 * self.probes

    def sign_of(self, cycle):
        """+1 (late), -1 (early) or 0 (settling) for a cycle."""
        if cycle < self.settle:
            return 0
        return 1 if (cycle - self.settle) % 2 == 0 else -1


def search_lines(period, latency, vdd, plan):
    """The control lines that run the transient and set each cycle's error from the samplers' readings.

    The run stops MOVE_AT periods after each drive rise, reads the sampler of the cycle's sign there (the late
    one flags when mon_late is low, the early one when mon_early is high), moves that sign's error and sets
    shift for the next cycle."""
    rises = drive_times(period, latency, plan.cycles)
    half, step = vdd / 2, plan.first_step * 1e12
    smallest, largest = SMALLEST_ERROR * 1e12, LARGEST_ERROR * period * 1e12
    lines = []
    for name in ("late", "early"):
        centre = min(max(plan.centres[name] * 1e12, smallest), largest)
        lines += [f"let {name}_error = {centre:.4f}", f"let {name}_move = {step:.4f}", f"let {name}_last = 0",
                  f"let {name}_halving = 0"]
    for cycle in range(plan.settle - 1, plan.cycles - 1):
        lines += [f"stop when time > {rises[cycle] + MOVE_AT * period:.9g}",
                  "run" if cycle == plan.settle - 1 else "resume", "delete all"]
        sign = plan.sign_of(cycle)
        if sign:
            name = "late" if sign > 0 else "early"
            reading = f"v(mon_late)[length(time)-1] lt {half:.6g}" if sign > 0 else \
                f"v(mon_early)[length(time)-1] gt {half:.6g}"
            lines += [f"let flagged = {reading}",
                      "if flagged", "let direction = -1", "else", "let direction = 1", "end",
                      f"if ({name}_last ne 0) and (direction ne {name}_last)", f"let {name}_halving = 1", "end",
                      f"if {name}_halving", f"let {name}_move = {name}_move / 2", "end",
                      f"let {name}_error = {name}_error + direction * {name}_move",
                      f"let {name}_error = {name}_error * ({name}_error ge {smallest:g}) + {smallest:g} * ({name}_error lt {smallest:g})",
                      f"let {name}_error = {name}_error * ({name}_error le {largest:.4f}) + {largest:.4f} * ({name}_error gt {largest:.4f})",
                      f"let {name}_last = direction"]
        following = plan.sign_of(cycle + 1)
        value = "late_error" if following > 0 else "-early_error"
        lines += [f"let next_shift = {value}", "alter vshift dc = $&next_shift"]
    lines.append("resume" if plan.probes else "run")
    return lines


def control_lines(period, vline, latency, plan, output, step, vdd):
    rises = drive_times(period, latency, plan.cycles)
    stop = REFERENCE_AT + (plan.cycles + 0.5) * period + latency
    return ["", "* DRIVEN TAP EDGE", *drive_lines(period, vline, rises),
            "", OPTIONS, f".tran 1p {stop:.9g} 0 {step:.3g} uic",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(PROBES)} shift",
            *search_lines(period, latency, vdd, plan),
            f"wrdata {output} {' '.join(PROBES)} shift", "quit", ".endc"]


def monitor_deck(header, netlist_text, period, code, vline, latency, plan, vdd, seed=None, wire_scale=1.0,
                 title="monitor bench", step=STEP, unit_draws=False):
    """The whole deck for one run: without mismatch on merged cells, or with seed's draws on every transistor
    of the core. Unless unit_draws, units in parallel merge with the mean of their draws, and so do instances
    of one cell on the same nets (the monitor stage's parallel replicas, the guard samplers)."""
    suffix = "_load"
    body = "\n".join([*source_lines(period, code, vline), "", core_body()])
    tail = "\n".join([load_cells(netlist_text, suffix), "", load_body(suffix),
                      *control_lines(period, vline, latency, plan, "monitor.txt", step, vdd)])
    scale = f".param wire_scale={wire_scale:g}"
    if seed is None:
        merged, _ = merge_parallel(netlist_text)
        text = "\n".join([merged, scale, body])
    else:
        text = mismatch.mismatched("\n".join([netlist_text, scale, body]), seed).text
        if not unit_draws:
            text, _ = merge_drawn(text)
    deck = "\n".join([f"* {title}", f'.include "{header}"', text, tail, ".end", ""])
    return deck if unit_draws else merge_instances(deck)[0]


# CYCLES

def nearest(edges, targets, within, what):
    """The edge nearest each target; a target with no edge within the given time fails."""
    edges, targets = np.asarray(edges, float), np.asarray(targets, float)
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} {what} edges, too few to pair")
    index = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    before, after = edges[index - 1], edges[index]
    found = np.where(np.abs(after - targets) < np.abs(before - targets), after, before)
    far = np.abs(found - targets) >= within
    if np.any(far):
        raise MeasurementError(f"no {what} edge within {within * 1e12:.0f} ps of the tap 0 edge at "
                               f"{targets[np.argmax(far)] * 1e9:.4g} ns")
    return found


def decisions(time, clock_edges, output, delay, vdd, what):
    """The sampler output a given delay after each of its clock edges, as booleans. An output that has not
    reached a quarter of the supply from either rail by then fails."""
    level = np.interp(np.asarray(clock_edges) + delay, time, output)
    undecided = np.abs(level - vdd / 2) < vdd / 4
    if np.any(undecided):
        raise MeasurementError(f"the {what} sampler is undecided at {level[np.argmax(undecided)]:.3g} V "
                               f"after its clock edge at {clock_edges[np.argmax(undecided)] * 1e9:.4g} ns")
    return level > vdd / 2


def cycles(wave, period, vdd, start, count):
    """The count reference cycles from start on: the tap 0 edge (clock_ls), the loop's phase error there
    (phase 0 against it, positive when tap 8 is late) and what each monitor sampler read at its own clock
    edge of that cycle, READ_AFTER periods after the edge."""
    missing = [name for name in PROBES if name not in wave]
    if missing:
        raise MeasurementError(f"the waveform holds no {', '.join(missing)}")
    time, half = wave["time"], vdd / 2
    reference = crossings(time, wave["clock_ls"], half, "rise")
    reference = reference[reference >= start][:count]
    if len(reference) < count or reference[-1] + READ_AFTER * period + period / 4 > time[-1]:
        raise MeasurementError(f"{count} tap 0 edges after {start * 1e9:.3g} ns are not all in the waveform")
    feedback = nearest(crossings(time, wave["phase0"], half, "rise"), reference, period / 4, "phase 0")
    early = nearest(crossings(time, wave["monitor_early"], half, "rise"), reference, period / 4, "early clock")
    late = nearest(crossings(time, wave["monitor_late"], half, "rise"), reference, period / 4, "late clock")
    return {"time": reference, "error": feedback - reference, "early_clock": early - reference,
            "late_clock": late - reference,
            "early": decisions(time, early, wave["mon_early"], READ_AFTER * period, vdd, "early"),
            "late": decisions(time, late, wave["mon_late"], READ_AFTER * period, vdd, "late")}


# ONSETS

def readings(table):
    """What each monitor sampler reads as a flag, in the control logic's terms: the late sampler flags when
    it reads phase 0 still low (mon_late low), the early sampler when it reads phase 0 already high
    (mon_early high); the logic is clear only when neither does."""
    return {"late": ~np.asarray(table["late"], bool), "early": np.asarray(table["early"], bool)}


def wrong_side(table):
    """Flags that a sampler raises on the other sign of error: the early sampler with tap 8 late, or the
    late sampler with tap 8 early."""
    errors, flagged = np.asarray(table["error"], float), readings(table)
    return int(np.sum(flagged["early"] & (errors > 0)) + np.sum(flagged["late"] & (errors < 0)))


def onset(errors, flagged, sign):
    """The flag onset for one sign of error, from decisions at known errors.

    Returns (clear, flag, reversals) in seconds: flag is the smallest |error| of that sign at which the flag
    was raised, clear the largest |error| below it at which it was not (0 if none), so the onset lies in
    (clear, flag]; reversals counts clear readings at errors beyond flag. If the flag never rose, flag is
    inf and clear the largest |error| reached."""
    if sign not in (1, -1):
        raise ValueError(f"sign is 1 or -1, not {sign!r}")
    errors, flagged = np.asarray(errors, float), np.asarray(flagged, bool)
    if errors.shape != flagged.shape or errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError("an onset needs one finite error for each decision")
    side = errors * sign > 0
    size, raised = np.abs(errors[side]), flagged[side]
    name = "late" if sign > 0 else "early"
    if len(size) == 0:
        raise MeasurementError(f"no decisions with tap 8 {name}")
    if not np.any(raised):
        return float(np.max(size)), math.inf, 0
    flag = float(np.min(size[raised]))
    below = size[~raised & (size < flag)]
    clear = float(np.max(below)) if len(below) else 0.0
    return clear, flag, int(np.sum(~raised & (size > flag)))


def onsets(table):
    """{"late": (clear, flag, reversals), "early": (...)} of one run's cycles, each sign read by its own
    sampler."""
    flagged = readings(table)
    return {"late": onset(table["error"], flagged["late"], 1), "early": onset(table["error"], flagged["early"], -1)}


def summary(results):
    """Row figures over runs, from {run: onsets(...)}: the onset's lower ends set the smallest onset and its
    upper ends the largest, so the ramp's step counts against both rows. Sigma is over the midpoints. A
    flag that never rose makes the largest onset and the sigma of its sign inf."""
    if not results:
        raise MeasurementError("no runs to sum up")
    figures = {}
    for name in ("late", "early"):
        clear = [found[name][0] for found in results.values()]
        flag = [found[name][1] for found in results.values()]
        middle = [(low + high) / 2 for low, high in zip(clear, flag)]
        spread = float(np.std(middle, ddof=1)) if len(middle) > 1 and all(map(math.isfinite, middle)) else math.inf
        figures[f"onset_{name}_min_ps"] = min(clear) * 1e12
        figures[f"onset_{name}_max_ps"] = max(flag) * 1e12
        figures[f"onset_{name}_mean_ps"] = float(np.mean(middle)) * 1e12
        figures[f"onset_{name}_sigma_ps"] = spread * 1e12
        figures[f"reversals_{name}"] = sum(found[name][2] for found in results.values())
    figures["onset_min_ps"] = min(figures["onset_late_min_ps"], figures["onset_early_min_ps"])
    figures["onset_max_ps"] = max(figures["onset_late_max_ps"], figures["onset_early_max_ps"])
    return figures




# LOCK POINT

def stage_delay(wave, period, vline, start):
    """Tap 0 to tap 1 at half the line's supply, rise and fall averaged over the cycles after start."""
    time, half = wave["time"], vline / 2
    delays = []
    for direction in ("rise", "fall"):
        first = crossings(time, wave["tap_p0"], half, direction)
        second = crossings(time, wave["tap_p1"], half, direction)
        first = first[(first >= start) & (first < time[-1] - period / 4)]
        if len(first) < 1:
            raise MeasurementError(f"no tap 0 {direction} after {start * 1e9:.3g} ns")
        for edge in first:
            later = second[second > edge]
            if len(later) == 0 or later[0] - edge > period / 2:
                raise MeasurementError(f"no tap 1 {direction} within half a period of tap 0 at {edge * 1e9:.4g} ns")
            delays.append(later[0] - edge)
    return float(np.mean(delays))


def corner_steps(corner, head=False):
    """The maximum steps to try in turn at this corner."""
    fast = corner.name.startswith("ff")
    if head:
        return (FAST_HEAD_STEP, FAST_RETRY) if fast else (HEAD_STEP, STEP)
    return (FAST_STEP, FAST_RETRY) if fast else (STEP,)


def head_delay(corner, period, code, vline, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cpu = runs.stepped_run(folder / "head.sp", lambda step: "\n".join([
        f"* monitor bench, line head at {corner.name}", f'.include "{corner.header}"',
        f'.include "{corner.merged_netlist()}"', f".param wire_scale={corner.wire_scale:g}",
        head_body(period, code, vline, step), ".end", ""]), corner_steps(corner, head=True), 20)
    runs.LEDGER.add("lock", cpu)
    start = REFERENCE_AT + (HEAD_CYCLES - 2) * period
    return stage_delay(read(folder / "head.txt"), period, vline, start)


def held_point(delays, supplies, period):
    """(code, supply) that the search holds at this period: the first code whose line delay at the preset
    reaches it, and vreg where that code was read."""
    if len(delays) != 16 or len(supplies) != 16:
        raise MeasurementError(f"the preset sweep gave {len(delays)} delays and {len(supplies)} supplies, not 16 each")
    code = line.search_code(delays, period)
    if code is None:
        raise MeasurementError(f"no code reaches {period * 1e12:.2f} ps at the preset: code 15 gives {delays[15] * 1e12:.2f} ps")
    if not 0.3 < supplies[code] < 0.8:
        raise MeasurementError(f"code {code} was read at vreg {supplies[code]!r} V")
    return code, float(supplies[code])


def trim(delay_at, target, start, start_delay, within=TRIM_WITHIN, runs=TRIM_RUNS):
    """The supply at which delay_at(supply) is target, by secant steps from start. The first step takes the
    delay to fall 3.3 % for 10 mV, as a stage does near the preset at every corner."""
    old, old_delay = start, start_delay
    new = start + (1 - target / start_delay) / 3.3
    for _ in range(runs):
        delay = delay_at(new)
        if abs(delay - target) < within:
            return new, delay
        if delay == old_delay:
            raise MeasurementError(f"the delay does not move between {old:.4f} and {new:.4f} V")
        old, old_delay, new = new, delay, new + (target - delay) * (new - old) / (delay - old_delay)
        new = min(max(new, 0.35), 0.8)
    raise MeasurementError(f"the stage delay is {delay * 1e12:.2f} ps after {runs} trims, not {target * 1e12:.2f} ps")


# RUNS

def simulate(corner, netlist_text, name, period, code, vline, latency, plan, seed=None):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cpu = runs.stepped_run(folder / "monitor.sp", lambda step: monitor_deck(
        corner.corner_header(), netlist_text, period, code, vline, latency, plan, corner.vdd, seed, corner.wire_scale,
        f"monitor bench at {corner.name}, {name}", step), corner_steps(corner), 30)
    runs.LEDGER.add("nominal" if seed is None else "seeds", cpu)
    return read(folder / "monitor.txt")


def run(corner, netlist_text, name, period, code, vline, latency, plan, seed=None):
    """The settle cycles' table and the probes' table of one run."""
    wave = simulate(corner, netlist_text, name, period, code, vline, latency, plan, seed)
    table = cycles(wave, period, corner.vdd, REFERENCE_AT, plan.cycles)
    settled = {key: value[:plan.settle] for key, value in table.items()}
    probed = {key: value[plan.settle:] for key, value in table.items()}
    return settled, probed


def centre(found):
    """The middle of an onset's (clear, flag] interval."""
    clear, flag, _ = found
    if not (math.isfinite(flag) and 0 <= clear < flag):
        raise MeasurementError(f"no onset to search about (clear {clear * 1e12:.2f} ps, flag {flag * 1e12:.2f} ps)")
    return (clear + flag) / 2


# BENCH

def measure(corner, report, seeds, pool):
    """Run the monitor bench at this corner and report its figures through report(name, value)."""
    if not corner.fref:
        raise MeasurementError("the monitor bench needs SIGNOFF_FREF")
    period = 1 / corner.fref
    target = period / 8
    netlist_text = corner.netlist.read_text()

    # Held code: the one the search holds at the preset cell's level, from the line bench's preset sweep on the
    # chip's vreg loads at the rate; then the head's supply trimmed so that a stage takes an eighth of a period
    delays, supplies, _, _ = line.preset_sweep(corner, line.preset_vctrl(corner))
    code, preset_vreg = held_point(delays, supplies, period)
    report("held_code", code)
    report("preset_vreg_v", preset_vreg)
    delay = head_delay(corner, period, code, preset_vreg, f"monitor_trim{preset_vreg:.4f}")
    vline, delay = trim(lambda v: head_delay(corner, period, code, v, f"monitor_trim{v:.4f}"), target, preset_vreg,
                        delay)
    report("vreg_lock_v", vline)
    report("stage_delay_ps", delay * 1e12)

    # Tap 8 drive against tap 0
    settled, _ = run(corner, netlist_text, "monitor_calibration", period, code, vline, LATENCY_GUESS,
                     Plan(0.0, 0.0, 0))
    latency = LATENCY_GUESS - float(np.mean(settled["error"]))

    # Without mismatch
    plan = Plan(NOMINAL_CENTRE, NOMINAL_CENTRE, NOMINAL_PROBES)
    _, probed = run(corner, netlist_text, "monitor_nominal", period, code, vline, latency, plan)
    report("early_clock_ps", float(np.mean(probed["early_clock"])) * 1e12)
    report("late_clock_ps", float(np.mean(probed["late_clock"])) * 1e12)
    nominal = onsets(probed)
    middles = {}
    for name in ("late", "early"):
        clear, flag, reversals = nominal[name]
        report(f"nominal_{name}_clear_ps", clear * 1e12)
        if math.isfinite(flag):
            report(f"nominal_{name}_flag_ps", flag * 1e12)
            middles[name] = (clear + flag) / 2
        report(f"nominal_{name}_reversals", reversals)
    unread = [name for name in ("late", "early") if name not in middles]
    if unread:
        raise MeasurementError(f"without mismatch the {' and '.join(unread)} flag never rose up to "
                               f"{LARGEST_ERROR * period * 1e12:.0f} ps")
    report("nominal_centre_ps", (middles["late"] - middles["early"]) / 2 * 1e12)
    report("nominal_width_ps", (middles["late"] + middles["early"]) * 1e12)

    # Over the seeds
    plan = Plan(centre(nominal["late"]), centre(nominal["early"]), SEED_PROBES, SEED_STEP)
    with ThreadPoolExecutor(max_workers=pool) as executor:
        futures = {seed: executor.submit(run, corner, netlist_text, f"monitor_seed{seed}", period, code, vline, latency,
                                         plan, seed) for seed in seeds}
        tables = {seed: future.result()[1] for seed, future in futures.items()}
    found = {seed: onsets(table) for seed, table in tables.items()}
    figures = summary(found)
    figures["wrong_side_flags"] = sum(wrong_side(table) for table in tables.values())
    figures["seeds"] = len(seeds)
    for seed, result in found.items():
        for name in ("late", "early"):
            clear, flag, _ = result[name]
            figures[f"seed{seed}_{name}_clear_ps"] = clear * 1e12
            figures[f"seed{seed}_{name}_flag_ps"] = flag * 1e12

    # A flag that never rose, or one with no clear reading below it, leaves the row figures unprinted
    outside = [f"seed {seed} {name}" for seed, result in found.items() for name in ("late", "early")
               if math.isinf(result[name][1]) or result[name][0] == 0.0]
    for name, value in figures.items():
        if math.isfinite(value) and not (outside and name in ("onset_min_ps", "onset_max_ps")):
            report(name, value)
    runs.LEDGER.report(report)
    report("bench_cpu_s", runs.process_cpu_seconds())
    if outside:
        raise MeasurementError("the onset lies outside the searched errors for " + ", ".join(outside))
