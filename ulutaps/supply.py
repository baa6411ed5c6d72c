"""Supply bench: vreg at the preset under the line bench's loads, and with every other load the chip puts on vreg."""

import resource

import numpy as np

from . import line, ngspice
from .interp import PRODUCT_LEVEL, interpolator_branch
from .waveform import MeasurementError, read

CODE = 3  # the start code that read late at ss in the whole loop from its preset start
RUN_CYCLES = 28  # vreg settled within 6 cycles of power-up at ss
MEASURED_CYCLES = 16  # at the end of each run, in two halves that must agree
SETTLED_MV = 1.0
STEP = 2e-12
REFERENCE_AT = 0.3e-9
WEIGHTS = (0, 0, 0, 0, 1, 1, 1, 1)  # weight7 to weight0: half the units on each side, so both muxes drive
PROBES = ["vreg", "i(vsense_line)", "i(vsense_interpolator)"]


# DECK

def deck_body(period, vctrl, branch=None, code=CODE):
    """The phase generator on its regulator at a held code and control voltage, with the line bench's tap
    loads, and with the interpolator branch when branch is given. Each draws through its own sense source."""
    stop = RUN_CYCLES * period
    phases = " ".join(f"phase{k}" for k in range(8))
    phases_b = " ".join(f"phase_b{k}" for k in range(8))
    lines = ["* SUPPLIES AND CONTROL VOLTAGE",
             "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})", f"vdd_bench vdd_bench 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vctrl vctrl_source 0 pwl(0 0 {line.RAMP:.3g} {vctrl:.6g})",
             f"rctrl vctrl_source vctrl {line.DRIVER_OHMS:g}",
             "xregulator vctrl vreg vdd 0 regulator",
             "vsense_line vreg vreg_line 0", "vsense_interpolator vreg vreg_branch 0",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             f"vsource source 0 pulse(0 {{vdd}} {REFERENCE_AT:.4g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
             "rsource source ref_in 50", "xbuffer 0 vdd_bench ref_in ref BUFx4_ASAP7_75t_R",
             "", "* HELD CODE, SELECTS AND WEIGHTS, each through a gate's output resistance"]
    levels = {f"code{bit}": code >> bit & 1 for bit in range(4)}
    levels |= {"select_on": 1}
    levels |= {f"weight{7 - k}": bit for k, bit in enumerate(WEIGHTS)}
    for net, level in levels.items():
        lines += [f"v{net} {net}_source 0 pwl(0 0 {line.RAMP:.3g} {'{vdd}' if level else '0'})",
                  f"r{net} {net}_source {net} {line.DRIVER_OHMS:g}"]
    lines += ["", "* LINE, MONITOR STAGE AND MUXES",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even mux_odd "
              "code3 code2 code1 code0 0 0 0 select_on 0 0 0 select_on vreg_line vdd 0 phase_generator",
              "", "* TAP LOADS, as on the line bench"]
    for net, farads in [("pd_ref", 1.0), ("pd_fb", 1.0), ("clock_ls", 5.0), ("ref_vdd", 3.0), ("monitor_early", 1.0),
                        ("monitor_late", 1.0)]:
        lines.append(f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}")
    for k in range(8):
        lines += [f"cload_phase{k} phase{k} 0 {{2f*cap_scale}}", f"cload_phase_b{k} phase_b{k} 0 {{2f*cap_scale}}"]
    if branch is None:
        lines += ["", "* MUX OUTPUTS, as on the line bench, and no interpolator",
                  "cload_mux_even mux_even 0 {1f*cap_scale}", "cload_mux_odd mux_odd 0 {1f*cap_scale}",
                  "cload_interpolator vreg_branch 0 {1f*cap_scale}"]
    else:
        weights = " ".join(f"weight{k}" for k in range(7, -1, -1))
        lines += ["", "* INTERPOLATOR, as at the product level, into 1 fF and a receiver sampler's clock",
                  branch, f"xbranch mux_even mux_odd {weights} iclk vreg_branch vdd 0 interpolator_branch",
                  f"vdata data_source 0 pwl(0 0 {line.RAMP:.3g} {{0.55*vdd}})",
                  f"vdata_b data_b_source 0 pwl(0 0 {line.RAMP:.3g} {{0.45*vdd}})",
                  f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}",
                  "xload_iclk iclk data data_b load_q load_qb vdd_bench 0 sampler", "cload_iclk iclk 0 {1f*cap_scale}"]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata supply.txt {' '.join(PROBES)}", "quit", ".endc"]
    return "\n".join(lines)


# ANALYSIS

def cycle_means(time, values, period, cycles=MEASURED_CYCLES):
    """Means of values over each of the last cycles whole periods, from the samples' own spacing."""
    if len(time) < 2 or time[-1] - time[0] < cycles * period:
        raise MeasurementError(f"the run is shorter than {cycles} periods")
    means = []
    for index in range(cycles, 0, -1):
        start, end = time[-1] - index * period, time[-1] - (index - 1) * period
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples in the period from {start:.4g} s")
        means.append(float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(means)


def settled_mean(time, values, period, name, tolerance=SETTLED_MV * 1e-3):
    """The mean over the measured periods, once its two halves agree within tolerance."""
    means = cycle_means(time, values, period)
    half = len(means) // 2
    early, late = float(np.mean(means[:half])), float(np.mean(means[half:]))
    if abs(late - early) > tolerance:
        raise MeasurementError(f"{name} still moves: {early:.5g} then {late:.5g} over the measured periods")
    return float(np.mean(means))


def column(wave, name):
    if name not in wave:
        raise MeasurementError(f"the waveform has no {name}")
    return np.asarray(wave[name])


def run_figures(wave, period):
    """Settled vreg and the currents of the line and of the interpolator, from one run's waveform."""
    time = column(wave, "time")
    return {"vreg": settled_mean(time, column(wave, "vreg"), period, "vreg"),
            "line_current": settled_mean(time, column(wave, "i(vsense_line)"), period, "the line's current", 1e-5),
            "interpolator_current": settled_mean(time, column(wave, "i(vsense_interpolator)"), period,
                                                 "the interpolator's current", 1e-5)}


# RUNS

def simulate(corner, name, body, minutes=60):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "supply.sp"
    deck.write_text(corner.deck(f"* supply bench, {name}", body))
    ngspice.run(deck, folder / "supply.log", minutes=minutes)
    return read(folder / "supply.txt")


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def measure(corner, report):
    """Both runs one after the other at the corner's rate, and their figures."""
    if corner.fref is None:
        raise MeasurementError("the supply bench needs the rate: run it with --at fref=...")
    period = 1 / corner.fref
    vctrl = line.preset_vctrl(corner)
    report("preset_vctrl_v", vctrl)
    branch = interpolator_branch(PRODUCT_LEVEL.read_text())
    alone = run_figures(simulate(corner, "line_alone", deck_body(period, vctrl)), period)
    chip = run_figures(simulate(corner, "chip_loads", deck_body(period, vctrl, branch)), period)
    report("vreg_line_alone_v", alone["vreg"])
    report("vreg_chip_v", chip["vreg"])
    report("vreg_shift_mv", (alone["vreg"] - chip["vreg"]) * 1e3)
    report("line_current_ma", chip["line_current"] * 1e3)
    report("line_alone_current_ma", alone["line_current"] * 1e3)
    report("interpolator_current_ma", chip["interpolator_current"] * 1e3)
    report("bench_cpu_s", cpu_seconds())
