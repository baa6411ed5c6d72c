"""Monitor bench: the flag onset of the two monitor samplers with the line held at lock, over the mismatch seeds."""

import math
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, mismatch, ngspice
from .bench import LEVELS
from .waveform import MeasurementError, crossings, read

STEP = 1e-12
REFERENCE_AT = 0.3e-9
PARALLEL = 2  # ngspice runs at once

# Held code: one window a code at the preset, as long as a period plus the launch and a margin
SEARCH_MARGIN = 0.3e-9

# Lock point: vctrl held while the regulator settles from power-up, then a slow ramp from just below the
# preset to the control voltage that gives vreg 0.60 V, which brackets the lock point of the held code.
LOCK_SETTLE = 2.5e-9
LOCK_CYCLES = 24
LOCK_BELOW = 0.015  # volts of vctrl below the preset, so the ramp starts with tap 8 late
SLOPE_SPAN = 30e-12  # errors within this of zero set the error's slope against vreg

# Error ramp: held at +SPAN after power-up, then down through zero to -SPAN at one step a cycle.
SPAN = 22e-12
RAMP_CYCLES = 22  # each way, so 1 ps a cycle
SETTLE_CYCLES = 4
READ_AFTER = 0.4  # periods from a sampler's clock edge to the reading of its output

PROBES = ["clock_ls", "phase0", "monitor_early", "monitor_late", "mon_early", "mon_late", "vreg"]


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def code_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code_source{bit} 0 pwl(0 0 {line.RAMP:.3g} {level})")
        lines.append(f"rcode{bit} code_source{bit} code{bit} {line.DRIVER_OHMS:g}")
    return lines


def deck_body(period, code, supply, stop, probes=PROBES):
    """The phase generator with every load that reaches tap 0, tap 8 and the monitor clocks, held at code.

    supply is ("vctrl", points) for the regulator driven from a control voltage, or ("vreg", points) for
    the line's supply driven by the bench; points are (time, volts) after the power-up from zero."""
    kind, points = supply
    if not points or points[0][0] < line.RAMP:
        raise MeasurementError("a supply waveform starts at the end of the power-up ramp or later")
    phases = " ".join(f"phase{k}" for k in range(8))
    phases_b = " ".join(f"phase_b{k}" for k in range(8))
    lines = ["* SUPPLIES",
             "* Powered up from zero, because the operating point of the line does not converge",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vdd_load vdd_load 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vdd_bench vdd_bench 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})"]
    if kind == "vctrl":
        lines += [f"vctrl vctrl_source 0 {pwl([(0, 0), *points])}", f"rctrl vctrl_source vctrl {line.DRIVER_OHMS:g}",
                  "xregulator vctrl vreg vdd 0 regulator"]
    elif kind == "vreg":
        lines += [f"vreg vreg 0 {pwl([(0, 0), *points])}"]
    else:
        raise ValueError(f"supply is vctrl or vreg, not {kind!r}")

    lines += ["", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
              f"vsource source 0 pulse(0 {{vdd}} {REFERENCE_AT:.4g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
              "rsource source ref_in 50", "xbuffer 0 vdd_bench ref_in ref BUFx4_ASAP7_75t_R",
              "", "* HELD CODE, and the selects of interpolator code 0"]
    lines += code_sources(code)
    lines += [f"vselect select_source 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
              f"rselect select_source select_on {line.DRIVER_OHMS:g}",
              "", "* LINE, MONITOR STAGE AND TAP LOADS",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even mux_odd "
              "code3 code2 code1 code0 0 0 0 select_on 0 0 0 select_on vreg vdd 0 phase_generator",
              "", "* SAMPLERS, wired as at the top level",
              "xlate clock_ls phase_b0 phase0 late late_b vdd 0 sampler",
              "xguard0 clock_ls phase2 phase_b2 guard0 guard_b0 vdd 0 sampler",
              "xguard1 clock_ls phase3 phase_b3 guard1 guard_b1 vdd 0 sampler",
              "xguard2 clock_ls phase5 phase_b5 guard2 guard_b2 vdd 0 sampler",
              "xguard3 clock_ls phase6 phase_b6 guard3 guard_b3 vdd 0 sampler",
              "xmonitor_early monitor_early phase0 phase_b0 mon_early mon_early_b vdd 0 sampler",
              "xmonitor_late monitor_late phase0 phase_b0 mon_late mon_late_b vdd 0 sampler",
              "cwire_clock_ls clock_ls 0 {1f*cap_scale*wire_scale}",
              "", "* BRANCH LOADS",
              "* The detector, divider and interpolator inputs and phases 1 to 7 hang on vdd buffers behind the",
              "* shifters, so they cannot move tap 0, tap 8 or the monitor clocks. They are left out to save time.",
              "cload_pd_ref pd_ref 0 {1f*cap_scale}", "cload_pd_fb pd_fb 0 {1f*cap_scale}",
              "cload_ref_vdd ref_vdd 0 {3f*cap_scale}",
              "cload_mux_even mux_even 0 {1f*cap_scale}", "cload_mux_odd mux_odd 0 {1f*cap_scale}",
              "", "* PHASE 0 LOAD: a receiver sampler on its own supply and 1 fF",
              f"vdata data_source 0 pwl(0 0 {line.RAMP:.3g} {{0.55*vdd}})",
              f"vdata_b data_b_source 0 pwl(0 0 {line.RAMP:.3g} {{0.45*vdd}})",
              f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}",
              "xload0 phase0 data data_b load_q0 load_qb0 vdd_load 0 sampler",
              "cload0 phase0 0 {1f*cap_scale}",
              "", ".options method=trap rshunt=1e9", f".tran 1p {stop:.9g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata monitor.txt {' '.join(probes)}", "quit", ".endc"]
    return "\n".join(lines)


def deck(corner, title, body, seed=None):
    """The deck of body at this corner: on the merged cells without mismatch, or on the unmerged cells with
    every transistor instance given its own draw for seed."""
    if seed is None:
        return corner.deck(title, body)
    text = "\n".join([corner.netlist.read_text(), *(path.read_text() for path in LEVELS),
                      f".param wire_scale={corner.wire_scale:g}", body])
    drawn = mismatch.mismatched(text, seed)
    return "\n".join([f"{title} at {corner.name}, seed {seed}", f'.include "{corner.header}"', drawn.text, ".end", ""])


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


def cycles(wave, period, vdd, start, within=None):
    """Every reference cycle from start on: the tap 0 edge (clock_ls), the loop's phase error there (phase 0
    against it, positive when tap 8 is late) and what each monitor sampler read at its own clock edge of
    that cycle. The outputs are read READ_AFTER periods after the clock edge, while the latch holds them.
    A phase 0 edge must lie within the given time of its tap 0 edge (a quarter period by default)."""
    missing = [name for name in PROBES[:6] if name not in wave]
    if missing:
        raise MeasurementError(f"the waveform holds no {', '.join(missing)}")
    time, half = wave["time"], vdd / 2
    reference = crossings(time, wave["clock_ls"], half, "rise")
    reference = reference[(reference >= start) & (reference + period / 2 < time[-1])]
    if len(reference) < 2:
        raise MeasurementError(f"only {len(reference)} tap 0 edges after {start * 1e9:.3g} ns")
    feedback = nearest(crossings(time, wave["phase0"], half, "rise"), reference, within or period / 4, "phase 0")
    early = nearest(crossings(time, wave["monitor_early"], half, "rise"), reference, period / 4, "early clock")
    late = nearest(crossings(time, wave["monitor_late"], half, "rise"), reference, period / 4, "late clock")
    return {"time": reference, "error": feedback - reference,
            "early": decisions(time, early, wave["mon_early"], READ_AFTER * period, vdd, "early"),
            "late": decisions(time, late, wave["mon_late"], READ_AFTER * period, vdd, "late")}


def means_before(time, values, edges, period):
    """The mean of values over the period before each edge, when that edge's tap 8 edge crossed the line."""
    found = []
    for edge in edges:
        inside = (time > edge - period) & (time <= edge)
        if not np.any(inside):
            raise MeasurementError(f"no points in the period before {edge * 1e9:.4g} ns")
        found.append(float(np.mean(values[inside])))
    return np.array(found)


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


def largest_step(errors, limit):
    """The largest change of error from one cycle to the next among errors within limit of zero."""
    errors = np.asarray(errors, float)
    steps = [abs(b - a) for a, b in zip(errors[:-1], errors[1:]) if max(abs(a), abs(b)) <= limit]
    if not steps:
        raise MeasurementError("no two cycles in a row within the error span")
    return float(max(steps))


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

def zero_crossing(errors, *series):
    """Where errors first fall from zero or above to below zero, by linear interpolation between the two
    cycles: (fraction, value of each series there)."""
    errors = np.asarray(errors, float)
    for index in range(len(errors) - 1):
        if errors[index] >= 0 > errors[index + 1]:
            share = errors[index] / (errors[index] - errors[index + 1])
            return share, [float(values[index] + share * (values[index + 1] - values[index])) for values in series]
    raise MeasurementError(f"the error never falls through zero: it runs from {np.max(errors) * 1e12:.1f} "
                           f"to {np.min(errors) * 1e12:.1f} ps")


def error_slope(errors, vreg, span=SLOPE_SPAN):
    """d(error)/d(vreg) in s/V from a straight line through the cycles whose error lies within span of zero."""
    errors, vreg = np.asarray(errors, float), np.asarray(vreg, float)
    near = np.abs(errors) <= span
    if np.sum(near) < 3 or np.ptp(vreg[near]) <= 0:
        raise MeasurementError(f"only {int(np.sum(near))} cycles within {span * 1e12:.0f} ps of lock to set the slope")
    slope = float(np.polyfit(vreg[near], errors[near], 1)[0])
    if not slope < 0:
        raise MeasurementError(f"the error does not fall as vreg rises (slope {slope * 1e12 / 1e3:.3g} ps/mV)")
    return slope


def ramp_plan(period, vreg_lock, slope, span=SPAN, ramp_cycles=RAMP_CYCLES, settle_cycles=SETTLE_CYCLES):
    """vreg points, stop time and the start of the analysed cycles for a run held at +span after power-up
    and taken to -span over twice ramp_cycles cycles."""
    low, high = vreg_lock + span / slope, vreg_lock - span / slope
    start = REFERENCE_AT + settle_cycles * period
    end = start + 2 * ramp_cycles * period
    return [(line.RAMP, low), (start, low), (end, high)], end + period, start - period / 2


# RUNS

def simulate(corner, name, body, seed=None):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "monitor.sp"
    path.write_text(deck(corner, f"* monitor bench, {name}", body, seed))
    ngspice.run(path, folder / "monitor.log", minutes=90)
    return read(folder / "monitor.txt")


def held_code(corner, period):
    """The code the search holds: the first whose tap 8 delay at the preset reaches the period."""
    window = period + line.LAUNCH + SEARCH_MARGIN
    delays, _ = line.simulate(corner, "monitor_search", line.preset_vctrl(corner), list(range(16)), [window] * 16)
    code = line.search_code(delays, period)
    if code is None:
        raise MeasurementError(f"no code reaches {period * 1e12:.0f} ps at the preset: {delays}")
    return code, delays


def lock_point(corner, period, code):
    """(vctrl, vreg, slope) where the held code puts tap 8 one period behind tap 0, from a slow vctrl ramp
    through the regulator without mismatch."""
    vctrl_preset, _, vctrl_top = line.preset_levels(corner)
    first, last = vctrl_preset - LOCK_BELOW, vctrl_top
    start = REFERENCE_AT + LOCK_SETTLE
    end = start + LOCK_CYCLES * period
    body = deck_body(period, code, ("vctrl", [(line.RAMP, first), (start, first), (end, last)]), end + period,
                     PROBES + ["vctrl"])
    wave = simulate(corner, "monitor_lock", body)
    table = cycles(wave, period, corner.vdd, start, within=period / 2)
    vctrl = means_before(wave["time"], wave["vctrl"], table["time"], period)
    vreg = means_before(wave["time"], wave["vreg"], table["time"], period)
    _, (vctrl_lock, vreg_lock) = zero_crossing(table["error"], vctrl, vreg)
    return vctrl_lock, vreg_lock, error_slope(table["error"], vreg)


def ramp_run(corner, name, period, code, plan, seed=None):
    points, stop, start = plan
    wave = simulate(corner, name, deck_body(period, code, ("vreg", points), stop), seed)
    return cycles(wave, period, corner.vdd, start)


def measure(corner, report, seeds=mismatch.SEEDS):
    """Run the monitor bench at this corner and report its figures through report(name, value)."""
    if not corner.fref:
        raise MeasurementError("the monitor bench needs SIGNOFF_FREF")
    period = 1 / corner.fref
    code, _ = held_code(corner, period)
    report("held_code", code)
    vctrl_lock, vreg_lock, slope = lock_point(corner, period, code)
    report("vctrl_lock_v", vctrl_lock)
    report("vreg_lock_v", vreg_lock)
    report("error_slope_ps_per_mv", slope * 1e12 / 1e3)

    # Ramps on vreg from the bench rather than vctrl through the regulator: the monitor clocks and tap 0
    # come from the same reference edge, so only the line's delay against the period makes an error the
    # monitor can see, and a supply offset moves the line, stage 0 and the replicas together as a loop
    # offset does. The regulator is left out because its own offset under mismatch would move every
    # seed's lock point by tens of ps, which the loop removes in operation.
    plan = ramp_plan(period, vreg_lock, slope)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        nominal = pool.submit(ramp_run, corner, "monitor_nominal", period, code, plan)
        runs = {seed: pool.submit(ramp_run, corner, f"monitor_seed{seed}", period, code, plan, seed) for seed in seeds}
        tables = {"nominal": nominal.result(), **{seed: future.result() for seed, future in runs.items()}}

    found = {run: onsets(table) for run, table in tables.items()}
    report("step_ps", max(largest_step(table["error"], SPAN) for table in tables.values()) * 1e12)
    middle = REFERENCE_AT + (SETTLE_CYCLES + RAMP_CYCLES) * period
    offsets = [float(np.interp(middle, table["time"], table["error"])) for table in tables.values()]
    report("lock_offset_max_ps", max(abs(offset) for offset in offsets) * 1e12)
    report("nominal_wrong_side_flags", wrong_side(tables["nominal"]))
    report("wrong_side_flags", sum(wrong_side(table) for run, table in tables.items() if run != "nominal"))

    # A flag that never rose leaves its figures unprinted and fails the bench at the end
    figures = {}
    for run, result in found.items():
        tag = "nominal" if run == "nominal" else f"seed{run}"
        for name in ("late", "early"):
            clear, flag, _ = result[name]
            figures[f"{tag}_{name}_clear_ps"] = clear * 1e12
            figures[f"{tag}_{name}_flag_ps"] = flag * 1e12
    seeded = {run: result for run, result in found.items() if run != "nominal"}
    if seeded:
        figures |= summary(seeded)
    for name, value in figures.items():
        if math.isfinite(value):
            report(name, value)
    unread = [f"{run} {name} (none up to {result[name][0] * 1e12:.2f} ps)" for run, result in found.items()
              for name in ("late", "early") if math.isinf(result[name][1])]
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report("bench_cpu_s", sum(use.ru_utime + use.ru_stime for use in usage))
    if unread:
        raise MeasurementError("the flag never rose for " + ", ".join(unread))
    if not seeded:
        raise MeasurementError("no mismatch seeds were run")
