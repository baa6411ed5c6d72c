"""The loop in two runs: the fitted model settles from the preset start, then the transistors run in lock."""

from . import in_lock, model
from .loop import LOCK_CYCLES
from .waveform import MeasurementError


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


def measure(corner, report):
    """Report the two runs' figures. locked needs both; the static error and power are the transistors'."""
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

    figures = in_lock.run(corner, period, code, vctrl)
    for name, value in figures.items():
        report(f"transistor_{name}", value)
    report("locked", float(figures["right_count"] and figures["right_correction"]))
    report("power_mw", figures["power_mw"])
    if figures["settled"]:
        report("static_error_ps", abs(figures["last_error_ps"]))
        report("static_error_signed_ps", figures["last_error_ps"])
    else:
        print(f"no static error: the transistor run had not settled, its last {in_lock.LAST} errors spread "
              f"{figures['last_spread_ps']:.2f} ps", flush=True)
    report("held_code", code)
    report("vreg", figures["vreg"])
    print(f"runs: locked from the settling run (model) and {in_lock.CYCLES} reference cycles on transistors started in lock; "
          "static_error_ps, power_mw and vreg from the transistor run", flush=True)
