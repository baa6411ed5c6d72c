"""Loop bench: the whole transistor deck with the control logic through d_cosim, from a preset start to lock."""

import math
import re
import resource

import numpy as np

from . import line, ngspice
from .bench import LEVELS, ROOT
from .netlist import device_count
from .waveform import MeasurementError, crossings, phase_error, read

LOCK_CYCLES = 8
RELEASE = 3e-9  # reset held through power-up
SETTLE_WINDOW = 20  # reference cycles over which the error must have settled
SETTLED_PS = 0.5
GAIN_FLOOR_PS = 1.0  # pull-in errors below this are left out of the gain fit
STEP = line.STEP
# At ff the whole loop stopped with "timestep too small" 1.7 ns into the run at the line's step, as the held
# loop does at 2 ps (loop-ff-timestep), and 1.25 ps gets the held loop past it.
FAST_STEP = 1.25e-12
PRESET_NODES = ["vctrl", "xdut.preset_level", *[f"xdut.xfilter.chain{k}" for k in range(4)]]


# START CODE

def start_code(corner, period):
    """One code below the code that the search stops on: the first whose line delay reaches a period.

    The delays are the line bench's preset sweep, on the chip's vreg loads with the reference at the rate:
    a start code taken from single-edge runs read 31 ps late in the whole loop at ss (the design review,
    R27), and a start that reads late gives the search no early reading to stop after."""
    delays = line.preset_sweep(corner, line.preset_vctrl(corner))[0]
    late = [code for code, delay in enumerate(delays) if delay >= period]
    if not late:
        raise MeasurementError(f"no code reaches {period * 1e12:.0f} ps at the preset: {delays}")
    if late[0] == 0:
        raise MeasurementError(f"code 0 already reaches {period * 1e12:.0f} ps at the preset, so no search can stop")
    return late[0] - 1, delays


# DECK

INPUTS = ["lclk", "rst_n", "ref_lost", "enable", "monitor_enable", *[f"start_code[{k}]" for k in range(3, -1, -1)],
          *[f"lock_cycles[{k}]" for k in range(7, -1, -1)], *[f"icode[{k}]" for k in range(5, -1, -1)],
          "late", *[f"guard[{k}]" for k in range(3, -1, -1)], "mon_early", "mon_late", "rail_low", "rail_high"]
OUTPUTS = [*[f"code[{k}]" for k in range(3, -1, -1)], "preset", "pump_on", "lock", "cal_fail", "searching",
           "monitor_flag", "rail_low_seen", "rail_high_seen", *[f"select_even[{k}]" for k in range(3, -1, -1)],
           *[f"select_odd[{k}]" for k in range(3, -1, -1)], *[f"weight[{k}]" for k in range(7, -1, -1)]]
ANALOG_INPUTS = {"lclk", "ref_lost", "late", "guard[3]", "guard[2]", "guard[1]", "guard[0]", "mon_early", "mon_late",
                 "rail_low", "rail_high"}


def net(name):
    """A bench net for a bus bit, without brackets, which XSPICE port lists cannot take."""
    return name.replace("[", "").replace("]", "")


def digital(name):
    return "d_" + net(name)


def control_inputs(start, lock_cycles=LOCK_CYCLES, icode=0):
    """The level of each static logic input: 1, 0, or None for an input the circuit drives."""
    levels = {"enable": 1, "monitor_enable": 1}
    levels |= {f"start_code[{k}]": start >> k & 1 for k in range(4)}
    levels |= {f"lock_cycles[{k}]": lock_cycles >> k & 1 for k in range(8)}
    levels |= {f"icode[{k}]": icode >> k & 1 for k in range(6)}
    return [None if name in ANALOG_INPUTS or name == "rst_n" else levels[name] for name in INPUTS]


def stop_time(period, lock_cycles=LOCK_CYCLES):
    """Reset, two steps of seven lclk cycles, pull-in, the lock count, and the settled window."""
    lclk = 8 * period
    return RELEASE + (2 + 2 * 7 + 6 + lock_cycles + 4) * lclk + SETTLE_WINDOW * period


def circuit(vdd, period, reference_at=RELEASE / 2):
    """Supplies, the reference from reference_at, the DLL and its loads; its control nets are left to the caller."""
    phases = " ".join(f"phase{k}" for k in range(8))
    lines = ["* SUPPLIES: the DLL's own, the load samplers' and the reference driver's",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vdd_load vdd_load 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vdd_bench vdd_bench 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             f"vsource source 0 pulse(0 {{vdd}} {reference_at:.4g} 15p 15p {period / 2 - 15e-12:.5g} {period:.5g})",
             "rsource source ref_in 50", "xbuffer 0 vdd_bench ref_in ref BUFx4_ASAP7_75t_R",
             "", "* DLL",
             f"xdut ref {phases} iclk lclk {' '.join(net(name) for name in OUTPUTS[:6] + OUTPUTS[12:])} "
             "late guard3 guard2 guard1 guard0 mon_early mon_late rail_low rail_high ref_lost vctrl vdd 0 ulutaps",
             "", "* LOADS: each phase clocks a receiver sampler on its own supply, with 1 fF of wire",
             f"vdata data_source 0 pwl(0 0 {line.RAMP:.3g} {0.55 * vdd:.4g})",
             f"vdata_b data_b_source 0 pwl(0 0 {line.RAMP:.3g} {0.45 * vdd:.4g})",
             f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}"]
    for k in range(8):
        lines.append(f"xload{k} phase{k} data data_b load_q{k} load_qb{k} vdd_load 0 sampler")
        lines.append(f"cload{k} phase{k} 0 {{1f*cap_scale}}")
    lines += ["xload_iclk iclk data data_b load_q_iclk load_qb_iclk vdd_load 0 sampler", "cload_iclk iclk 0 {1f*cap_scale}"]
    return lines


def deck_body(corner, period, start, stop=None, step=STEP):
    vdd, stop = corner.vdd, stop or stop_time(period)
    lines = circuit(vdd, period)
    lines += ["", "* PRESET START",
              "* vctrl, the preset cell's level and every node of the filter's capacitor chain start at the preset,",
              "* as a long preset leaves them. With the chain at zero, charge sharing pulled vctrl 70 mV low and",
              "* the ladder took about 20 ns to bring it back, so the search read a slow line.",
              ".ic " + " ".join(f"v({node})={line.preset_vctrl(corner):.6g}" for node in PRESET_NODES)]

    # logic through d_cosim
    levels = control_inputs(start)
    analog = [name for name, level in zip(INPUTS, levels) if level is None]
    lines += ["", "* CONTROL LOGIC",
              f"vrst rst_n 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 20e-12:.4g} {vdd:.4g})",
              f"vhigh logic_high 0 {vdd:.4g}", "vlow logic_low 0 0",
              f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
              f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=20p t_fall=20p",
              f".model control d_cosim simulation=\"{ROOT}/build/logic/ulutaps_control.so\" delay=10p",
              f"ainputs [{' '.join(net(n) for n in analog)} logic_high logic_low] [{' '.join(digital(n) for n in analog)} d_high d_low] to_digital"]
    vector = [digital(name) if level is None else ("d_high" if level else "d_low") for name, level in zip(INPUTS, levels)]
    outputs = [digital(name) for name in OUTPUTS]
    lines.append(f"acontrol [{' '.join(vector)}] [{' '.join(outputs)}] control")
    recorded = ["lock", "cal_fail", "searching", "monitor_flag"]
    driven = [name for name in OUTPUTS if name not in ("monitor_flag", "rail_low_seen", "rail_high_seen", "lock", "cal_fail", "searching")]
    lines.append(f"aoutputs [{' '.join(digital(n) for n in driven + recorded)}] [{' '.join(net(n) + '_source' for n in driven)} "
                 f"{' '.join(n + '_seen' for n in recorded)}] to_analog")
    lines += [f"rdrive_{net(n)} {net(n)}_source {net(n)} {line.DRIVER_OHMS:g}" for n in driven]

    probes = ["xdut.clock_ls", *[f"phase{k}" for k in range(8)], "vctrl", "xdut.vreg",
              "lock_seen", "searching_seen", "cal_fail_seen", "monitor_flag_seen", "code3", "code2", "code1",
              "code0", "pump_on", "preset", "lclk", "late", "guard3", "guard2", "guard1", "guard0", "mon_early",
              "mon_late", "vdd#branch"]
    lines += ["", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {step:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata loop.txt {' '.join(probes)}", "quit", ".endc"]
    return "\n".join(lines)


# ANALYSIS

def settled_error(reference_edges, feedback_edges, period, cycles=SETTLE_WINDOW):
    """Mean error and its spread over the last cycles, in seconds. Positive: tap 8 late."""
    errors = phase_error(reference_edges, feedback_edges, period)
    if len(errors) < cycles:
        raise MeasurementError(f"only {len(errors)} reference edges, fewer than the {cycles} to judge")
    last = errors[-cycles:]
    return float(np.mean(last)), float(np.max(last) - np.min(last))


def held_high(time, values, level, start):
    """Whether values rose above level after start and stayed there to the end; and when it last rose.

    A flag that was never low has not risen, so it does not count."""
    above = values > level
    falls = np.nonzero(~above)[0]
    if not above[-1] or not len(falls):
        return False, math.nan
    rose = time[falls[-1] + 1]
    return bool(rose >= start), float(rose)


def spacing_errors(phase_edges, period, cycles=SETTLE_WINDOW):
    """For each phase k, the mean of (edge of phase k+1 - edge of phase k) - T/8 over the last cycles."""
    errors = []
    for k in range(8):
        nearest = phase_error(phase_edges[k][-cycles:], phase_edges[(k + 1) % 8], period)
        wrapped = (nearest - period / 8 + period / 2) % period - period / 2 + period / 8
        errors.append(float(np.mean(wrapped) - period / 8))
    return errors


def loop_gain(errors, floor, least=4):
    """Gain per cycle g of the pull-in, from e[k+1] = (1 - g) e[k], errors taken about their settled value.

    The fit runs from the first cycle while the error keeps its sign and stays above floor, so the noise
    near lock and an overshoot do not enter it."""
    errors = np.asarray(errors, float)
    if not np.all(np.isfinite(errors)) or not floor > 0:
        raise MeasurementError("a loop gain needs finite errors and a positive floor")
    if len(errors) == 0 or abs(errors[0]) <= floor:
        raise MeasurementError("the pull-in starts inside the floor, so it has no decay to fit")
    sign = np.sign(errors[0])
    outside = (np.sign(errors) == sign) & (np.abs(errors) > floor)
    count = len(errors) if outside.all() else int(np.argmin(outside))
    if count < least:
        raise MeasurementError(f"only {count} cycles of pull-in above the floor, fewer than {least}")
    slope = np.polyfit(np.arange(count), np.log(np.abs(errors[:count])), 1)[0]
    return float(1 - math.exp(slope))


def pull_in(reference_edges, feedback_edges, period, enabled, settled):
    """Errors about the settled value at every reference edge after the pump was enabled."""
    errors = phase_error(reference_edges, feedback_edges, period)
    return errors[reference_edges > enabled] - settled


def tap_edges(wave, vdd):
    """Rising edges of tap 0 (the samplers' clock) and of tap 8 (phase 0), at half the supply."""
    return (crossings(wave["time"], wave["xdut.clock_ls"], vdd / 2, "rise"),
            crossings(wave["time"], wave["phase0"], vdd / 2, "rise"))


def held_code(wave, vdd):
    """The bank code at every time point, from the four code nets."""
    return sum(np.where(wave[f"code{k}"] > vdd / 2, 1 << k, 0) for k in range(4))


def analyse(wave, period, vdd):
    time = wave["time"]
    half = vdd / 2
    reference, feedback = tap_edges(wave, vdd)
    mean, spread = settled_error(reference, feedback, period)
    locked, rose = held_high(time, wave["lock_seen"], half, RELEASE)
    window = time >= time[-1] - SETTLE_WINDOW * period
    power = float(np.mean(-wave["vdd#branch"][window])) * vdd
    phases = [crossings(time, wave[f"phase{k}"], half, "rise") for k in range(8)]
    spacing = spacing_errors(phases, period)
    figures = {
        "locked": float(locked and spread < SETTLED_PS * 1e-12),
        "error_spread_ps": spread * 1e12,
        "static_error_ps": abs(mean) * 1e12,
        "static_error_signed_ps": mean * 1e12,
        "power_mw": power * 1e3,
        "held_code": float(held_code(wave, vdd)[-1]),
        "vctrl": float(wave["vctrl"][-1]),
        "vreg": float(wave["xdut.vreg"][-1]),
        "cal_fail": float(wave["cal_fail_seen"][-1] > half),
        "spacing_worst_ps": max(abs(value) for value in spacing) * 1e12,
        **{f"spacing{k}_ps": value * 1e12 for k, value in enumerate(spacing)},
    }
    if math.isfinite(rose):
        figures["lock_rose_ns"] = rose * 1e9

    # Loop gain from the pull-in; the bandwidth of a first-order sampled loop is g Fref / 2 pi
    enabled = crossings(time, wave["pump_on"], half, "rise")
    try:
        if not len(enabled):
            raise MeasurementError("the pump was never enabled")
        errors = pull_in(reference, feedback, period, enabled[-1], mean)
        gain = loop_gain(errors, max(GAIN_FLOOR_PS * 1e-12, 2 * spread))
        figures["loop_gain"] = gain
        figures["bw_ratio"] = gain / (2 * math.pi)
    except MeasurementError as error:
        print(f"loop gain not measured: {error}", flush=True)
    return figures


def measure(corner, report, behavioural=()):
    """Run the loop at this corner and report its figures; blocks named in behavioural use their models."""
    if not corner.fref:
        raise MeasurementError("the loop bench needs fref, given by the row's at")
    period = 1 / corner.fref
    start, delays = start_code(corner, period)
    report("start_code", start)
    folder = corner.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    # A short run first, so that a misnamed probe fails in seconds and not after the whole transient
    trial = folder / "trial.sp"
    trial.write_text(corner.deck("* loop bench, probe check", deck_body(corner, period, start, stop=20e-12), behavioural=behavioural))
    ngspice.run(trial, folder / "trial.log", minutes=10)
    step = FAST_STEP if corner.name == "ff" else STEP
    deck.write_text(corner.deck("* loop bench", deck_body(corner, period, start, step=step), behavioural=behavioural))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, folder / "loop.log", minutes=180)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = analyse(read(folder / "loop.txt"), period, corner.vdd)
    for name, value in figures.items():
        report(name, value)
    text = "".join(ROOT.joinpath("spice", "behavioural", name + ".spice").read_text() for name in behavioural)
    text += corner.merged_netlist().read_text() + "".join(path.read_text() for path in LEVELS)
    devices = device_count(text, "ulutaps")
    evaluated = device_count(re.sub(r"(?i) m=\d+", "", text), "ulutaps")
    simulated_ns = stop_time(period) * 1e9
    report("cpu_seconds", cpu)
    report("devices", devices)
    report("devices_evaluated", evaluated)
    report("cpu_us_per_device_ns", cpu / evaluated / simulated_ns * 1e6)
