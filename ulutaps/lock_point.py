"""The transistors' own lock point for a held code: the line on its regulator at two control voltages."""

import math
from typing import NamedTuple

import numpy as np

from . import interp, line
from .in_lock import control_levels, deck
from .runs import LEDGER, stepped_run
from .waveform import MeasurementError, read

# Two levels: the model's lock vctrl through the power-up, then BELOW under it. On the fitted model the
# transistors' lock point sat 2 to 14 mV under the model's vctrl at every corner and rate, so the two
# levels bracket it, and over 16 mV a straight line in log(delay) stays within 0.21 mV of the quadratic
# through the three levels used before (+30, 0 and -20 mV). A lock point outside is extended by a line.
BELOW = 0.016
LONGEST = 1.25  # periods, beyond which a level is not used
LEVEL_SPREAD_PS = 3.0  # the timed launches of a settled level agree within this
RETRY_STEPS = (2e-12, 1.25e-12)  # for a deck that stops with 'timestep too small'
LAUNCHES = 3  # launches averaged at the end of each level
SAVED = ["xphases.tap_p0", "xphases.tap_p1", "xphases.tap_p8", "iclk", "vreg"]  # what the analysis and wrdata read


class Timing(NamedTuple):
    power_up: float  # after the first reference edge, before the first level's timed launches
    settle: float  # after a level's step, before its timed launches
    step: float  # largest time step
    edge: float  # of vctrl between levels


# The line's delay follows vreg, and the regulator closes its loop at 1293 MHz at tt, 427 MHz at ss and
# 2308 MHz at ff, so the waits follow it. At ss vreg rings after the power-up until about 2.5 ns after the
# first reference edge, and after the step down it undershoots and creeps back for about 1.5 ns.
# ff takes 3 ps, because 4 ps stops the line's decks there (line-bench-timestep), and its vctrl edge is
# 150 ps, because 3 ps stopped on vctrl during a 50 ps edge.
TIMING = {"tt": Timing(1.2e-9, 1.0e-9, 4e-12, 50e-12),
          "ss": Timing(2.0e-9, 1.6e-9, 4e-12, 50e-12),
          "ff": Timing(0.75e-9, 0.6e-9, 3e-12, 150e-12)}


def timing(corner_name):
    if corner_name not in TIMING:
        raise MeasurementError(f"the lock point has no timing for corner {corner_name!r}")
    return TIMING[corner_name]


# DECK

def settled_start(period, power_up):
    """The first reference edge of the source after the power-up and the first level's launches."""
    return interp.REFERENCE_AT + math.ceil((power_up + (LAUNCHES + 1) * period) / period - 1e-9) * period


def ramped_source(name, schedule, edge):
    """A PWL source at node name_source that ramps up with the supplies to its first level and then takes
    each (time, volts) of schedule in turn."""
    points = ["0", "0", f"{line.RAMP:.3g}", f"{schedule[0][1]:.6g}"]
    level = schedule[0][1]
    for time, volts in schedule[1:]:
        if volts != level:
            points += [f"{time:.6g}", f"{level:.6g}", f"{time + edge:.6g}", f"{volts:.6g}"]
            level = volts
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def line_deck(branch, period, codes, controls, vctrls, stop, waits):
    """The line on its regulator with the muxes, the interpolator branch and their loads.

    codes [(time, line code)], controls [(time, decoded interpolator code)] and vctrls [(time, volts)] each
    start at time zero."""
    lines = [branch, "", "* SUPPLIES AND CONTROL VOLTAGE",
             "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})", f"vdd_load vdd_load 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})"]
    lines += [ramped_source("vctrl", vctrls, waits.edge), f"rvctrl vctrl_source vctrl {line.DRIVER_OHMS:g}"]
    lines += ["xregulator vctrl vreg vdd 0 regulator",
              "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
              f"vsource source 0 pulse(0 {{vdd}} {interp.REFERENCE_AT:.4g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
              "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R",
              "", "* LINE CODE"]
    for bit in range(4):
        lines += interp.driven(f"code{bit}", [(time, interp.logic_level(code >> bit & 1)) for time, code in codes], interp.CONTROL_EDGE)
    lines += ["", "* SELECTS AND WEIGHTS"]
    for net in interp.control_levels(controls[0][1]):
        lines += interp.driven(net, [(time, interp.logic_level(interp.control_levels(entry)[net])) for time, entry in controls], interp.CONTROL_EDGE)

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
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {waits.step:.3g} uic",
              f".save {' '.join(SAVED)}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata interp.txt xphases.tap_p0 xphases.tap_p1 xphases.tap_p8 iclk vreg", "quit", ".endc"]
    return "\n".join(lines)


# LEVELS

def levels(vctrl):
    """The model's lock vctrl and BELOW under it."""
    return [vctrl, vctrl - BELOW]


def schedule(period, count, waits):
    """(start, end) of each level: the first ends after the power-up, each later one holds the settling time
    and then one launch more than it times, so the last timed launch reaches tap 8 before the level ends."""
    if count < 2 or not period > 0:
        raise MeasurementError("a lock point needs two or more levels and a positive period")
    hold = waits.settle + (LAUNCHES + 1) * period
    first = settled_start(period, waits.power_up)
    ends = [first + index * hold for index in range(count)]
    return list(zip([0.0, *ends[:-1]], ends))


def entry(code):
    """The decoded selects and weights at interpolator code 0, bit 0 first, as the held loop drives them."""
    held = control_levels(code)
    return (tuple(held[f"select_even[{k}]"] for k in range(4)), tuple(held[f"select_odd[{k}]"] for k in range(4)),
            tuple(held[f"weight[{k}]"] for k in range(8)))


def deck_body(period, code, volts, waits):
    windows = schedule(period, len(volts), waits)
    branch = interp.interpolator_branch(interp.PRODUCT_LEVEL.read_text())
    body = line_deck(branch, period, [(0.0, code)], [(0.0, entry(code))],
                     [(start, level) for (start, _), level in zip(windows, volts)], windows[-1][1], waits)
    return body, [end for _, end in windows]


def level_delays(tap0, tap1, tap8, ends, period):
    """Each level's mean delay over its last LAUNCHES launches, or nan for a level whose launches spread
    more than LEVEL_SPREAD_PS, are missing, or run longer than LONGEST periods."""
    tap0 = np.asarray(tap0, float)
    delays = interp.launch_delays(tap0, tap1, tap8, period)
    found = []
    for end in ends:
        arrived = np.isfinite(delays) & (tap0 + np.nan_to_num(delays, nan=np.inf) <= end)
        chosen = delays[arrived][-LAUNCHES:]
        usable = (len(chosen) == LAUNCHES and np.ptp(chosen) <= LEVEL_SPREAD_PS * 1e-12
                  and np.max(chosen) <= LONGEST * period)
        found.append(float(np.mean(chosen)) if usable else math.nan)
    return found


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


def analyse(wave, period, volts, ends):
    """The lock vctrl from the usable levels, and every level's delay (nan where it is not usable)."""
    delays = level_delays(*interp.tap_edges(wave), ends, period)
    points = [(level, delay) for level, delay in zip(volts, delays) if math.isfinite(delay)]
    if len(points) < 2:
        raise MeasurementError(f"only {len(points)} of the levels {volts} settled within {LEVEL_SPREAD_PS} ps and "
                               f"{LONGEST} periods: {np.asarray(delays) * 1e12} ps")
    return lock_control(points, period), delays


def run_levels(corner, folder, period, code, volts, seed, name):
    """One lock point deck at the levels; (wave, ends, CPU seconds), with a shorter step after a stop."""
    waits = timing(corner.name)
    path = folder / "interp.sp"
    title = "* lock point" + ("" if seed is None else f", mismatch seed {seed}")
    _, ends = deck_body(period, code, volts, waits)
    # At ff and 2.5 GHz the 3 ps deck stopped on vctrl 0.4 ns into the power-up
    cpu = stepped_run(path, lambda step: deck(corner, title, deck_body(period, code, volts, waits._replace(step=step))[0], seed),
                      [waits.step] + [step for step in RETRY_STEPS if step < waits.step], minutes=60)
    LEDGER.add(name, cpu)
    return read(folder / "interp.txt"), ends, cpu


def find(corner, period, code, vctrl, seed=None, name="lock_point"):
    """Run the held code at two levels from vctrl down; returns the lock vctrl, the levels, their delays and
    the CPU seconds of the run. Where one level alone is usable, the two levels move BELOW towards the lock
    and run again: at ff and 4 GHz mismatch seed 4 put the first level 12.6 ps long and the second past the
    end of its run."""
    if not math.isfinite(vctrl):
        raise MeasurementError(f"the lock point needs a finite start vctrl, not {vctrl}")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    volts = levels(vctrl)
    wave, ends, cpu = run_levels(corner, folder, period, code, volts, seed, name)
    try:
        lock, delays = analyse(wave, period, volts, ends)
    except MeasurementError:
        delays = level_delays(*interp.tap_edges(wave), ends, period)
        usable = [delay for delay in delays if math.isfinite(delay)]
        if len(usable) != 1:
            raise
        volts = levels(vctrl + BELOW if usable[0] > period else vctrl - BELOW)
        folder = corner.folder / f"{name}_moved"
        folder.mkdir(parents=True, exist_ok=True)
        wave, ends, more = run_levels(corner, folder, period, code, volts, seed, name)
        cpu += more
        lock, delays = analyse(wave, period, volts, ends)
    return lock, volts, list(np.asarray(delays, float)), cpu
