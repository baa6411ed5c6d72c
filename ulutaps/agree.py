"""Agree bench: the model against the transistor loop on a reference phase step, at each rate end."""

import pickle
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import in_lock, model, ngspice
from .loop import LOCK_CYCLES, tap_edges
from .waveform import MeasurementError, phase_error, read

RATES = (2.5e9, 4.0e9)
STEP_SHARE = 0.1  # phase step as a share of the period
BEFORE = 12  # cycles on transistors between the pump's start and the step, for the pull-in from the model's vctrl to settle
AFTER = 16  # cycles compared after the step; at g = 0.2 the response is under 3 % of its peak by then
BASELINE = 3  # cycles before the step that set each run's own baseline


# STIMULUS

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


def step_time(period):
    """The first reference launch BEFORE cycles after the pump starts, less a quarter period."""
    return in_lock.enable_time(period) + BEFORE * period


# COMPARISON

def responses(errors, baseline):
    """The error after the step about the run's own baseline, without the cycle that carries the step itself."""
    errors = np.asarray(errors, float)
    if len(errors) < 3 or not np.all(np.isfinite(errors)) or not np.isfinite(baseline):
        raise MeasurementError("a response needs three or more finite errors and a finite baseline")
    return errors[1:] - baseline


def step_error_pct(transistor, behavioural):
    """Largest difference of the two responses, as a share of the model's largest excursion, in %."""
    transistor, behavioural = np.asarray(transistor, float), np.asarray(behavioural, float)
    if len(transistor) != len(behavioural) or len(transistor) == 0:
        raise MeasurementError("the two responses need the same number of cycles")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(behavioural)):
        raise MeasurementError("a response holds a value that is not finite")
    size = float(np.max(np.abs(behavioural)))
    if not size > 0:
        raise MeasurementError("the model does not respond to the step")
    return 100.0 * float(np.max(np.abs(transistor - behavioural))) / size


# RUNS

def transistor_response(corner, period, code, vctrl, step):
    folder = corner.folder / f"agree_{1e-9 / period:.2f}g"
    folder.mkdir(parents=True, exist_ok=True)
    at = step_time(period)
    stop = at + (AFTER + 1.5) * period
    source = reference_pwl(period, in_lock.REFERENCE_AT, stop, at, step)
    deck = folder / "in_lock.sp"
    deck.write_text(corner.deck("* agree bench, transistor loop in lock with a phase step",
                                in_lock.deck_body(corner.vdd, period, code, vctrl, stop=stop, reference=source)))
    ngspice.run(deck, folder / "in_lock.log", minutes=60)
    wave = read(folder / "in_lock.txt")
    reference, feedback = tap_edges(wave, corner.vdd)
    before = reference[reference < at][-BASELINE:]
    after = reference[reference >= at][:AFTER + 1]
    if len(before) != BASELINE or len(after) != AFTER + 1 or before[0] < at - (BASELINE + 1) * period:
        raise MeasurementError(f"{len(before)} edges before and {len(after)} after the step, not {BASELINE} and {AFTER + 1}")
    baseline = float(np.mean(phase_error(before, feedback, period)))
    errors = phase_error(after, feedback, period)
    return errors, baseline


def model_response(corner, fits, period, start, step):
    """The model settled from the preset start, then the same step: errors sampled mid-cycle after it."""
    settle = model.search_stop(1 / period, LOCK_CYCLES)
    at = settle + 0.5 * period
    shift = [(0.0, 0.0), (at, 0.0), (at + 1e-12, -step), (at + period, -step), (at + period + 1e-12, 0.0)]
    run = model.Run(f"agree_{1e-9 / period:.2f}g", 1 / period, start_code=start, vctrl=fits["preset"][0],
                    temperature=[(0.0, fits["here"])], shift=shift, stop=at + (AFTER + 2) * period,
                    lock_cycles=LOCK_CYCLES, sample=period / 8)
    wave, cpu = model.simulate(corner, fits, run)
    time, error = wave["time"], wave["err"] * 1e-9
    if not model.high(wave["lock"], corner.vdd)[np.searchsorted(time, at)]:
        raise MeasurementError(f"{run.name}: the model was not locked at the step")
    samples = at + (np.arange(AFTER + 1) + 0.5) * period
    before = at - (np.arange(BASELINE) + 0.5) * period
    code = int(round(float(np.interp(at, time, wave["code_value"]))))
    vctrl = float(np.interp(at, time, wave["vctrl"]))
    return np.interp(samples, time, error), float(np.mean(np.interp(before, time, error))), code, vctrl, cpu


def measure(corner, report):
    fits = model.fit(corner, lambda name, value: report(f"model_{name}", value), ends=False)
    # kept beside the runs, to rerun the model against the same transistor responses while designing
    (corner.folder / "fits.pickle").write_bytes(pickle.dumps(fits))
    plans = []
    for fref in RATES:
        period = 1 / fref
        step = STEP_SHARE * period
        start = model.start_code(fits, fref)
        behavioural, model_baseline, code, vctrl, _ = model_response(corner, fits, period, start, step)
        plans.append((fref, period, step, behavioural, model_baseline, code, vctrl))

    # both rate ends on transistors at once
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = [pool.submit(transistor_response, corner, period, code, vctrl, step)
                   for _, period, step, _, _, code, vctrl in plans]
        transistors = [future.result() for future in futures]

    worst = None
    for (fref, _, _, behavioural, model_baseline, code, _), (errors, baseline) in zip(plans, transistors):
        name = f"{fref / 1e9:g}g"
        transistor_part, model_part = responses(errors, baseline), responses(behavioural, model_baseline)
        figure = step_error_pct(transistor_part, model_part)
        report(f"held_code_{name}", code)
        report(f"first_error_transistor_{name}_ps", (errors[0] - baseline) * 1e12)
        report(f"first_error_model_{name}_ps", (behavioural[0] - model_baseline) * 1e12)
        report(f"peak_response_transistor_{name}_ps", float(np.max(np.abs(transistor_part))) * 1e12)
        report(f"peak_response_model_{name}_ps", float(np.max(np.abs(model_part))) * 1e12)
        report(f"step_error_{name}_pct", figure)
        worst = figure if worst is None else max(worst, figure)
    report("step_error_pct", worst)
