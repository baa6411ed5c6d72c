"""The transistor loop started at its own lock point: a held code and vctrl, then a reference phase step."""

import math

import numpy as np

from . import line
from .bench import LEVELS
from .loop import FAST_STEP, OUTPUTS, circuit, net, tap_edges
from .mismatch import mismatched
from .runs import LEDGER, timed_run
from .waveform import MeasurementError, crossings, phase_error, read

LAST = 3  # cycles averaged for the static error and the power
SETTLED_PS = 0.5
# The reference starts at once, because the regulator's output rises to 0.65 V while the line draws
# nothing and then rings once it does. The pump waits until that has settled: at tt and 4 GHz the open-loop
# error stayed within 3 ps of -28 ps from 1.3 ns after the first edge on. Starting the pump at 2.5 ns
# instead widened the swing in lock at tt and 4 GHz from 0.96 to 1.71 ps (loop-bench-cost), and the last
# three errors before the step from 0.50 to 0.84 ps (loop-held-run-cost).
REFERENCE_AT = 0.3e-9
ENABLE_AT = 3e-9
HOLD_MARGIN = 20e-12  # vctrl released this long before the pump starts
IN_LOCK = 2e-9  # pump on before the step, about eight cycles at 4 GHz
# Eight cycles hold the step response's peak and its first trough at every corner. Cut from twelve to
# eight on the CI run's waveforms, BW/Fref moved by 0.004 at most and every shape check still passed.
RESPONSE_CYCLES = 8
STEP_SHARE = 0.1  # reference phase step as a share of the period
START_NODES = ["vctrl", *[f"xdut.xfilter.chain{k}" for k in range(4)], "xdut.vctrl_sense"]
# At ff a 2 ps maximum step stopped near the first evaluation with "timestep too small" (loop-ff-timestep),
# and 1.25 ps gets past it. At tt and 4 GHz every error of the held run at 2 ps was within 0.1 ps of the
# same deck at 1 ps. KLU gave the same errors to 0.01 ps for 15 % less CPU than the default solver.
STEP = 2e-12

# Step response: the error after the step must follow the fitted loop within SHAPE_RMS of its peak, and
# its overshoot the fitted loop's within OVERSHOOT_MARGIN of the peak.
SHAPE_RMS = 0.15
OVERSHOOT_MARGIN = 0.10
NOISE_FLOOR_PS = 0.5
TAPS = 3  # cycles over which a correction reaches the line, the regulator ringing included
SLOWEST = 0.9


def max_step(corner_name):
    return FAST_STEP if corner_name == "ff" else STEP


def control_levels(code, icode=0):
    """Levels of the DLL's control nets for a held code, preset released, interpolator at icode."""
    sector, fine = icode >> 3, icode & 7
    even_index, odd_index = (sector >> 1) + (sector & 1), sector >> 1
    odd_units = 8 - fine if sector & 1 else fine
    levels = {f"code[{k}]": code >> k & 1 for k in range(4)}
    levels["preset"] = 0
    levels |= {f"select_even[{k}]": int(k == even_index) for k in range(4)}
    levels |= {f"select_odd[{k}]": int(k == odd_index) for k in range(4)}
    levels |= {f"weight[{k}]": int(odd_units > k) for k in range(8)}
    return levels


# TIMING

def enable_time(period):
    """The first reference edge launched after ENABLE_AT, less a quarter period."""
    cycles = max(0, int((ENABLE_AT - REFERENCE_AT) / period) + 1)
    return REFERENCE_AT + cycles * period - period / 4


def cycles_before(period):
    return max(LAST + 1, math.ceil(IN_LOCK / period - 1e-9))


def step_time(period):
    """The launch of the first reference edge that carries the step."""
    return enable_time(period) + period / 4 + cycles_before(period) * period


def stop_time(period):
    """A period after the last edge timed, since tap 0 reaches the detector up to half a period late."""
    return step_time(period) + (RESPONSE_CYCLES + 1) * period


def reference_pwl(period, start, stop, step_at, step, edge=15e-12):
    """A source line for the reference: rising edges at start + kT, each one at or after step_at delayed by step."""
    if not period > 0 or not stop > start:
        raise MeasurementError("a reference needs a positive period and a stop after its start")
    points = ["0 0"]
    for index in range(int(np.ceil((stop - start) / period - 1e-6))):
        rise = start + index * period
        moved = rise + (step if rise >= step_at - period * 1e-6 else 0.0)
        points += [f"{moved:.9g} 0", f"{moved + edge:.9g} {{vdd}}", f"{moved + period / 2:.9g} {{vdd}}",
                   f"{moved + period / 2 + edge:.9g} 0"]
    return f"vsource source 0 pwl({' '.join(points)})"


# DECK

def deck_body(vdd, period, code, vctrl, stop=None, reference=None, step=STEP):
    """The DLL held at code, vctrl and the filter chain starting at vctrl, the pump enabled at enable_time.

    reference, when given, is a source line for the net source in place of the steady pulse, and step is
    the transient's largest time step."""
    enable, stop = enable_time(period), stop or stop_time(period)
    release = enable - HOLD_MARGIN
    lines = circuit(vdd, period, reference_at=REFERENCE_AT)
    if reference is not None:
        steady = [index for index, text in enumerate(lines) if text.startswith("vsource source 0 ")]
        if len(steady) != 1:
            raise MeasurementError("the circuit has no single reference source to replace")
        lines[steady[0]] = reference
    levels = control_levels(code)
    missing = [name for name in OUTPUTS[:6] + OUTPUTS[12:] if name != "pump_on" and name not in levels]
    if missing:
        raise MeasurementError(f"no level for the control nets {missing}")
    lines += ["", "* HELD CONTROLS, each through a gate's output resistance"]
    for name, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"v{net(name)} {net(name)}_source 0 pwl(0 0 {line.RAMP:.3g} {value})")
        lines.append(f"r{net(name)} {net(name)}_source {net(name)} {line.DRIVER_OHMS:g}")
    lines += [f"vpump_on pump_on_source 0 pwl(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {{vdd}})",
              f"rpump_on pump_on_source pump_on {line.DRIVER_OHMS:g}",
              "", "* START IN LOCK",
              "* vctrl, every node of the filter chain and the rail comparators' input start where a settled",
              "* loop leaves them, so no capacitor among them holds a charge of its own.",
              ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in START_NODES),
              "* The bench holds vctrl through 200 ohm until the pump starts, because the supply ramp alone",
              "* lifted a free vctrl by about 15 mV (25 ps of tap 8 at tt and 4 GHz).",
              f"vhold hold_source 0 {vctrl:.6g}",
              f"vhold_control hold_control 0 pwl(0 1 {release:.6g} 1 {release + 10e-12:.6g} 0)",
              "shold hold_source vctrl hold_control 0 hold_switch",
              f".model hold_switch sw vt=0.5 vh=0 ron={line.DRIVER_OHMS:g} roff=1e13"]
    probes = ["xdut.clock_ls", "phase0", "phase1", "vctrl", "xdut.vreg", "vdd#branch", "iclk", *(f"xdut.xphases.tap_p{k}" for k in range(9))]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {step:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata in_lock.txt {' '.join(probes)}",
              "quit", ".endc"]
    return "\n".join(lines)


def stepped_body(corner, period, code, vctrl):
    """The held loop with the reference stepped late by STEP_SHARE of a period at step_time."""
    stop = stop_time(period)
    source = reference_pwl(period, REFERENCE_AT, stop, step_time(period), STEP_SHARE * period)
    return deck_body(corner.vdd, period, code, vctrl, stop=stop, reference=source, step=max_step(corner.name))


def held_stop(period):
    """The end of a held run without the step: a period after the last edge in lock is launched."""
    return step_time(period)


def held_body(corner, period, code, vctrl):
    """The held loop in lock only, stopped where the step would start."""
    stop = held_stop(period)
    source = reference_pwl(period, REFERENCE_AT, stop, stop + period, 0.0)
    return deck_body(corner.vdd, period, code, vctrl, stop=stop, reference=source, step=max_step(corner.name))


def deck(corner, title, body, seed=None):
    """The corner's deck around body: merged cells, or every unit with its own threshold draw for seed.

    The DLL (xdut) is drawn under the names its blocks have in the lock point's and the pump offset's decks,
    which hold them at the top level, so a seed's held loop starts from that seed's own lock point and
    offset. Drawn under xdut, seed 4's held loop at tt and 4 GHz started 33 ps from its lock point."""
    if seed is None:
        return corner.deck(title, body)
    text = "\n".join([corner.netlist.read_text(), *(path.read_text() for path in LEVELS), body])
    return "\n".join([f"{title} at {corner.name}", f'.include "{corner.header}"',
                      f".param wire_scale={corner.wire_scale:g}", mismatched(text, seed, top="xdut").text, ".end", ""])


# ANALYSIS

def line_counts(reference_edges, tap1_edges, period):
    """The line's delay in periods at each reference edge, as eight times tap 1's delay behind tap 0.

    Tap 1 sits an eighth of the line behind tap 0, so its delay alone tells one period from zero or two,
    and a stray tap 8 edge at power-up cannot shift a count the way pairing tap 8's edges would."""
    reference_edges, tap1_edges = np.asarray(reference_edges, float), np.asarray(tap1_edges, float)
    if len(reference_edges) == 0 or len(tap1_edges) == 0 or not period > 0:
        raise MeasurementError("line counts need edges on tap 0 and tap 1 and a positive period")
    index = np.searchsorted(tap1_edges, reference_edges)
    if np.any(index >= len(tap1_edges)):
        raise MeasurementError("a reference edge has no tap 1 edge after it")
    delays = tap1_edges[index] - reference_edges
    if np.any(delays > period):
        raise MeasurementError("tap 1 came more than a period after tap 0")
    return 8 * delays / period


def step_correction(errors, vctrl_at, baseline, step_index, step):
    """Whether the loop answers the step the right way and holds the line near lock after it.

    The reference step makes tap 8 early at the step's edge, so the loop must lower vctrl over the next
    cycle (a late tap 8 needs a faster line and a higher vctrl, an early one the reverse), and the last
    LAST errors must sit within a quarter of the step of the baseline. The tolerance is the step's and not
    the response's, because at ss the error in lock still moved by several ps over twelve cycles."""
    errors, vctrl_at = np.asarray(errors, float), np.asarray(vctrl_at, float)
    if len(errors) != len(vctrl_at) or not step_index + LAST + 1 < len(errors) or not np.all(np.isfinite(errors)):
        raise MeasurementError("a step correction needs finite errors with a vctrl each, and LAST cycles after the step")
    if not step > 0:
        raise MeasurementError("a step correction needs a positive step")
    kick = errors[step_index] - baseline
    move = vctrl_at[step_index + 1] - vctrl_at[step_index]
    back = abs(float(np.mean(errors[-LAST:])) - baseline) < step / 4
    return bool(np.sign(move) == np.sign(kick) and back)


def correction_kernel(taps, slow, ratio, length):
    """The loop's correction to the line's delay k cycles after an error, per unit of error."""
    kernel = np.zeros(length)
    kernel[:len(taps)] = taps
    tail = np.arange(length - len(taps))
    kernel[len(taps):] += slow * ratio ** tail
    return kernel


def loop_response(kernel, first, delay, step, length):
    """Errors of the loop d[k+1] = d[k] - sum over m of kernel[m] x[k-m], from the error at the edge before
    the step (first) and the line's delay change at the step's edge (delay), the step making that edge early."""
    x = np.zeros(length)
    x[0], x[1] = first, delay - step
    for k in range(1, length - 1):
        delay -= float(np.dot(kernel[:k + 1], x[k::-1]))
        x[k + 1] = delay
    return x


def fit_response(deviations, step):
    """Fit the step response with a sampled loop whose correction lands over the first TAPS cycles after an
    error, with part of it returned later at a geometric rate (charge moving along the filter's chain).

    deviations[0] is the error about the baseline at the edge before the step and deviations[1] at the step's
    edge. With x the error and d = x + step at the step's edge (the line's own delay change), the loop is
    d[k+1] = d[k] - sum over m of kernel[m] x[k-m]. Returns the fit as a dict and the response it gives
    from the same first error."""
    x = np.asarray(deviations, float)
    if len(x) < 8 or not np.all(np.isfinite(x)) or not math.isfinite(step) or step == 0:
        raise MeasurementError("a step response fit needs eight or more finite errors and a step")
    d = x.copy()
    d[1] += step
    change = d[1:-1] - d[2:]
    history = np.array([[x[k - m] if k - m >= 0 else 0.0 for m in range(len(x))] for k in range(1, len(x) - 1)])
    # A return slower than SLOWEST a cycle cannot be told from a baseline still drifting within the
    # cycles after the step, so the fit does not look for one.
    best = None
    for ratio in [None, *np.arange(0.5, SLOWEST + 0.005, 0.01)]:
        columns = [history[:, m] for m in range(TAPS)]
        if ratio is not None:
            columns.append(history[:, TAPS:] @ ratio ** np.arange(len(x) - TAPS))
        basis = np.column_stack(columns)
        coefficients, *_ = np.linalg.lstsq(basis, change, rcond=None)
        cost = float(np.sum((basis @ coefficients - change) ** 2))
        gain = np.sum(coefficients[:TAPS]) + (coefficients[TAPS] / (1 - ratio) if ratio is not None else 0.0)
        if gain > 0 and (best is None or cost < best[0] - 1e-30):
            best = cost, ratio, coefficients
    if best is None:
        raise MeasurementError("no loop with a positive gain fits the step response")
    _, ratio, coefficients = best
    taps = [float(value) for value in coefficients[:TAPS]]
    slow = float(coefficients[TAPS]) if ratio is not None else 0.0
    ratio = float(ratio) if ratio is not None else 0.0
    kernel = correction_kernel(taps, slow, ratio, len(x))
    fit = {"taps": taps, "slow": slow, "ratio": ratio, "fast_gain": sum(taps),
           "gain": sum(taps) + (slow / (1 - ratio) if slow else 0.0)}
    return fit, loop_response(kernel, x[0], d[1], step, len(x))


def closed_loop_bandwidth(fit, fref, points=4000, cycles=400):
    """-3 dB frequency of the line's tracking H(z) = C(z) / (z - 1 + C(z)), C being the fitted correction,
    and its peak in dB. Fails for a loop whose own response to a step does not die away."""
    kernel = correction_kernel(fit["taps"], fit["slow"], fit["ratio"], cycles)
    ringing = loop_response(kernel, 0.0, 0.0, 1.0, cycles)
    if not fit["gain"] > 0 or not np.all(np.isfinite(ringing)) or np.max(np.abs(ringing[-cycles // 4:])) > 1e-3:
        raise MeasurementError(f"the fitted loop (gain {fit['gain']:.3f}) does not settle after a step")
    frequencies = np.linspace(0, fref / 2, points)[1:]
    z = np.exp(2j * math.pi * frequencies / fref)
    correction = sum(value * z ** -m for m, value in enumerate(fit["taps"]))
    if fit["slow"]:
        taps = len(fit["taps"])
        correction = correction + fit["slow"] * z ** -taps / (1 - fit["ratio"] / z)
    gain = np.abs(correction / (z - 1 + correction))
    below = np.flatnonzero(gain < 1 / math.sqrt(2))
    if not len(below) or below[0] == 0:
        raise MeasurementError("the fitted loop does not fall through -3 dB below half the reference rate")
    k = below[0]
    share = (gain[k - 1] - 1 / math.sqrt(2)) / (gain[k - 1] - gain[k])
    bandwidth = frequencies[k - 1] + share * (frequencies[k] - frequencies[k - 1])
    return float(bandwidth), float(20 * math.log10(np.max(gain)))


def overshoot(values):
    """Largest excursion past zero after the peak, as a share of the peak."""
    values = np.asarray(values, float)
    peak_index = int(np.argmax(np.abs(values)))
    peak = values[peak_index]
    beyond = -np.sign(peak) * values[peak_index:]
    return max(0.0, float(np.max(beyond))) / abs(peak)


def crossings_past(values, floor):
    """Sign changes of values after its peak, counting only samples beyond floor."""
    values = np.asarray(values, float)
    tail = values[int(np.argmax(np.abs(values))):]
    signs = np.sign(tail[np.abs(tail) > floor])
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def response_figures(deviations, step, fref, noise):
    """The fitted loop's gain and bandwidth, quoted only when the response has the fitted loop's shape.

    Returns (figures, reason): reason is empty when the shape checks pass, and otherwise says which failed,
    in which case the figures hold the shape measures but no bandwidth."""
    x = np.asarray(deviations, float)
    fit, model = fit_response(x, step)
    response, fitted = x[2:], model[2:]
    peak = float(np.max(np.abs(response)))
    floor = max(NOISE_FLOOR_PS * 1e-12, 2 * noise)
    figures = {"response_peak_ps": peak * 1e12, "gain_per_cycle": fit["gain"], "fast_gain": fit["fast_gain"],
               **{f"fit_tap{m}": value for m, value in enumerate(fit["taps"])}, "fit_slow": fit["slow"],
               "fit_ratio": fit["ratio"]}
    if not peak > 4 * floor:
        return figures, f"the response's peak of {peak * 1e12:.2f} ps is within four times the noise floor"
    rms = float(np.sqrt(np.mean((response - fitted) ** 2))) / peak
    measured, modelled = overshoot(response), overshoot(fitted)
    figures |= {"fit_rms_pct": 100 * rms, "overshoot_pct": 100 * measured, "fit_overshoot_pct": 100 * modelled,
                "ring_crossings": crossings_past(response, floor), "fit_ring_crossings": crossings_past(fitted, floor)}
    reasons = []
    if rms > SHAPE_RMS:
        reasons.append(f"the fit misses the response by {100 * rms:.1f} % of its peak rms")
    if abs(measured - modelled) > OVERSHOOT_MARGIN:
        reasons.append(f"the overshoot is {100 * measured:.1f} % against the fit's {100 * modelled:.1f} %")
    if figures["ring_crossings"] > figures["fit_ring_crossings"] + 1:
        reasons.append(f"the response crosses its baseline {figures['ring_crossings']} times, the fit "
                       f"{figures['fit_ring_crossings']}")
    try:
        bandwidth, peaking = closed_loop_bandwidth(fit, fref)
    except MeasurementError as error:
        reasons.append(str(error))
    if reasons:
        return figures, "; ".join(reasons)
    figures |= {"bandwidth_mhz": bandwidth / 1e6, "bw_ratio": bandwidth / fref, "peaking_db": peaking}
    return figures, ""


def step_errors(wave, period, vdd, response=None):
    """The reference edges from the pump's start through RESPONSE_CYCLES (or response) cycles after the
    step, tap 8's error at each, and the index of the step's edge among them. With response 0 the edges end
    before the step."""
    reference, feedback = tap_edges(wave, vdd)
    before = cycles_before(period)
    response = RESPONSE_CYCLES if response is None else response
    wanted = before + (1 + response if response else 0)
    edges = reference[reference > enable_time(period)][:wanted]
    if len(edges) < wanted:
        raise MeasurementError(f"only {len(edges)} reference edges after the pump was enabled, not {wanted}")
    return edges, phase_error(edges, feedback, period), before


def in_lock_figures(wave, period, vdd, edges, errors, before):
    """The line count up to the step, the error in lock over the LAST cycles before it, and the power and
    vreg over the same cycles."""
    time = wave["time"]
    tap1 = crossings(time, wave["phase1"], vdd / 2, "rise")
    counts = np.round(line_counts(edges, tap1, period))
    settled = errors[before - LAST:before]
    baseline = float(np.mean(settled))
    spread = float(np.max(settled) - np.min(settled))
    end = edges[before] if len(edges) > before else edges[before - 1] + period
    window = (time >= end - LAST * period) & (time < end)
    vctrl_at = np.interp(edges[:before + 1], time, wave["vctrl"])
    return {
        "count_min": float(np.min(counts)),
        "count_max": float(np.max(counts)),
        "right_count": float(np.all(counts == 1)),
        "first_error_ps": float(errors[0]) * 1e12,
        "last_error_ps": baseline * 1e12,
        "last_spread_ps": spread * 1e12,
        "settled": float(spread < SETTLED_PS * 1e-12),
        "vctrl_move_mv": float(vctrl_at[-1] - vctrl_at[0]) * 1e3,
        "vreg": float(np.mean(wave["xdut.vreg"][window])),
        "power_mw": float(np.mean(-wave["vdd#branch"][window])) * vdd * 1e3,
    }


def analyse_held(wave, period, vdd):
    """Figures of a held run without the step: locked means one period on every cycle."""
    edges, errors, before = step_errors(wave, period, vdd, response=0)
    figures = in_lock_figures(wave, period, vdd, edges, errors, before)
    figures["locked"] = figures["right_count"]
    return figures


def analyse(wave, period, vdd, step=None):
    """Figures of the held run: the line count, the error in lock before the step, the power, and the step's
    correction and response. step is the reference's delay at the step, STEP_SHARE of the period unless given."""
    step = STEP_SHARE * period if step is None else step
    time = wave["time"]
    edges, errors, before = step_errors(wave, period, vdd)
    figures = in_lock_figures(wave, period, vdd, edges, errors, before)
    settled = errors[before - LAST:before]
    baseline, spread = float(np.mean(settled)), float(np.max(settled) - np.min(settled))
    if not errors[before] < baseline - step / 2:
        raise MeasurementError(f"the step's edge {before} after the pump started shows {errors[before] * 1e12:.1f} ps "
                               f"against a baseline of {baseline * 1e12:.1f} ps, not the step")
    vctrl_at = np.interp(edges, time, wave["vctrl"])
    figures["right_correction"] = float(step_correction(errors, vctrl_at, baseline, before, step))
    figures["locked"] = float(figures["right_count"] and figures["right_correction"])

    # step response
    shape, reason = response_figures(errors[before - 1:] - baseline, step, 1 / period, spread)
    figures |= {f"step_{name}": value for name, value in shape.items()}
    return figures, reason


def simulate(corner, period, code, vctrl, name="in_lock", seed=None, stepped=True):
    """Run the held loop with its step (or in lock only) at this corner, nominal or at a mismatch seed;
    returns the waveform and the CPU seconds of the run."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "in_lock.sp"
    title = "* loop started in lock" + ("" if seed is None else f", mismatch seed {seed}")
    body = (stepped_body if stepped else held_body)(corner, period, code, vctrl)
    path.write_text(deck(corner, title, body, seed))
    _, cpu = timed_run(path, folder / "in_lock.log", minutes=60)
    LEDGER.add(name, cpu)
    return read(folder / "in_lock.txt"), cpu


def run(corner, period, code, vctrl, name="in_lock", seed=None, stepped=True):
    """The held run's figures with its CPU seconds, and the reason the bandwidth was not quoted (empty
    when it was, or when the run had no step)."""
    wave, cpu = simulate(corner, period, code, vctrl, name, seed, stepped)
    if stepped:
        figures, reason = analyse(wave, period, corner.vdd)
    else:
        figures, reason = analyse_held(wave, period, corner.vdd), ""
    figures["cpu_seconds"] = cpu
    return figures, reason
