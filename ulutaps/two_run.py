"""The loop in two runs: the fitted model settles from the preset start, then the transistors run in lock."""

import math
import resource

from . import in_lock, lock_point, model, pump_offset
from .loop import LOCK_CYCLES
from .waveform import MeasurementError

def bench_cpu_seconds():
    """CPU of the bench itself and of every simulation it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def settle(corner, fits, start):
    """The model from the preset start to lock; returns whether it locked at one period, its code and vctrl."""
    period = 1 / corner.fref
    run = model.Run("settling", corner.fref, start_code=start, vctrl=fits["preset"][0],
                    temperature=[(0.0, fits["here"])], stop=model.search_stop(corner.fref, LOCK_CYCLES),
                    lock_cycles=LOCK_CYCLES)
    wave, cpu = model.simulate(corner, fits, run)
    locked = model.ends_at_one_period(wave, period, corner.vdd)
    code = int(round(float(wave["code_value"][-1])))
    return locked, code, float(wave["vctrl"][-1]), cpu


def transistor_runs(corner, period, code, vctrl, report, seed=None):
    """The lock point of the held code from vctrl, then the held loop started there, with its step for the
    nominal loop and in lock only for a seed.

    Reports the runs' figures, prefixed with mismatch_ for a seed, and returns the held loop's figures."""
    prefix = "" if seed is None else "mismatch_"
    suffix = "" if seed is None else f"_seed{seed}"
    lock, volts, delays, cpu = lock_point.find(corner, period, code, vctrl, seed, name=f"lock_point{suffix}")
    for index, (level, delay) in enumerate(zip(volts, delays), start=1):
        report(f"{prefix}lock_level{index}_vctrl", level)
        if math.isfinite(delay):
            report(f"{prefix}lock_level{index}_delay_ps", delay * 1e12)
        else:
            print(f"lock point level {index} ({level:.4f} V) was not used: unsettled or too long", flush=True)
    report(f"{prefix}lock_vctrl", lock)
    report(f"{prefix}lock_point_cpu_seconds", cpu)

    # A seed serves the static error only, so its run ends where the step would start
    figures, reason = in_lock.run(corner, period, code, lock, name=f"in_lock{suffix}", seed=seed,
                                  stepped=seed is None)
    for name, value in figures.items():
        report(f"{prefix}transistor_{name}", value)
    if reason:
        print(f"no transistor bandwidth{' at seed ' + str(seed) if seed else ''}: {reason}", flush=True)
    if not figures["settled"]:
        print(f"no static error{' at seed ' + str(seed) if seed else ''}: the last {in_lock.LAST} errors in lock "
              f"spread {figures['last_spread_ps']:.2f} ps", flush=True)
    return figures


def mismatch_wanted(corner, seed, mismatch_seeds, mismatch_fref):
    """Whether this rate runs a mismatch seed: every rate, or only mismatch_fref when it is given."""
    if seed is not None and mismatch_seeds:
        raise MeasurementError("give a mismatch seed or a number of seeds to search, not both")
    if mismatch_fref is None or not (seed is not None or mismatch_seeds):
        return seed is not None or bool(mismatch_seeds)
    if not mismatch_fref > 0:
        raise MeasurementError(f"the mismatch rate must be positive, not {mismatch_fref}")
    return abs(corner.fref / mismatch_fref - 1) < 1e-6


def measure(corner, report, seed=None, mismatch_seeds=0, mismatch_fref=None):
    """Report the two runs' figures, and with seed the larger static error of the nominal loop and that seed's.
    With mismatch_seeds, the seed is the one among 1 to mismatch_seeds whose detector and pump alone lock
    furthest from zero skew at the held code and vctrl. With mismatch_fref, a seed is run at that rate only.

    locked needs the model's settling run and the transistors' run; the static error, the power and the
    bandwidth are the transistors'."""
    if not corner.fref:
        raise MeasurementError("the loop bench needs fref, given by the row's at")
    period = 1 / corner.fref
    fits = model.fit(corner, lambda name, value: report(f"model_{name}", value), ends=False)
    start = model.start_code(fits, corner.fref)
    report("start_code", start)

    locked, code, vctrl, model_cpu = settle(corner, fits, start)
    report("settling_locked", float(locked))
    report("settling_code", code)
    report("settling_vctrl", vctrl)
    report("settling_cpu_seconds", model_cpu)
    if not locked:
        report("locked", 0.0)
        print("settling run (model) ended unlocked, so no transistor run was started", flush=True)
        return

    if not mismatch_wanted(corner, seed, mismatch_seeds, mismatch_fref):
        seed = None
    elif mismatch_seeds:
        seed, offset, _ = pump_offset.worst_seed(corner, list(range(1, mismatch_seeds + 1)), code, vctrl, report)
        report("pump_offset_worst_ps", offset)

    nominal = transistor_runs(corner, period, code, vctrl, report)
    runs = [nominal]
    if seed is not None:
        report("mismatch_seed", seed)
        runs.append(transistor_runs(corner, period, code, vctrl, report, seed))

    report("locked", float(all(figures["locked"] for figures in runs)))
    report("power_mw", nominal["power_mw"])
    if all(figures["settled"] for figures in runs):
        worst = max(runs, key=lambda figures: abs(figures["last_error_ps"]))
        report("static_error_ps", abs(worst["last_error_ps"]))
        report("static_error_signed_ps", worst["last_error_ps"])
    if "step_bandwidth_mhz" in nominal:
        report("bandwidth_mhz", nominal["step_bandwidth_mhz"])
        report("bw_ratio", nominal["step_bw_ratio"])
    report("held_code", code)
    report("vreg", nominal["vreg"])
    print(f"runs: locked from the settling run (model) and the transistor run started at its own lock point "
          f"({in_lock.cycles_before(period)} cycles in lock, then a step of {in_lock.STEP_SHARE:g} of a period and "
          f"{in_lock.RESPONSE_CYCLES} cycles); static_error_ps, power_mw, vreg and bandwidth_mhz from the transistor run",
          flush=True)
