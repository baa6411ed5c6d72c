"""Agree bench: the model against the transistor loop on a reference phase step, at each rate end."""

import pickle

import numpy as np

from . import in_lock, lock_point, model
from .loop import LOCK_CYCLES
from .waveform import MeasurementError

RATES = (2.5e9, 4.0e9)
AFTER = in_lock.RESPONSE_CYCLES  # cycles compared after the step
BASELINE = in_lock.LAST  # cycles before the step that set each run's own baseline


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

def transistor_response(corner, period, code, vctrl, report, name):
    """The held loop at its own lock point with the step: its error at the step's edge and after, and its
    baseline. Reports the lock point and the held run's own figures."""
    lock, _, _, lock_cpu = lock_point.find(corner, period, code, vctrl, name=f"lock_point_{name}")
    wave, cpu = in_lock.simulate(corner, period, code, lock, name=f"agree_{name}")
    figures, reason = in_lock.analyse(wave, period, corner.vdd)
    report(f"lock_vctrl_{name}", lock)
    report(f"transistor_locked_{name}", figures["locked"])
    report(f"transistor_cpu_seconds_{name}", lock_cpu + cpu)
    if reason:
        print(f"no transistor bandwidth at {name}: {reason}", flush=True)
    else:
        report(f"transistor_bandwidth_{name}_mhz", figures["step_bandwidth_mhz"])
    _, errors, before = in_lock.step_errors(wave, period, corner.vdd)
    return errors[before:], float(np.mean(errors[before - BASELINE:before]))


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
    worst = None
    for fref in RATES:
        period = 1 / fref
        name = f"{fref / 1e9:g}g"
        step = in_lock.STEP_SHARE * period
        start = model.start_code(fits, fref)
        behavioural, model_baseline, code, vctrl, _ = model_response(corner, fits, period, start, step)
        errors, baseline = transistor_response(corner, period, code, vctrl, report, name)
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
