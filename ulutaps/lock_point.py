"""The transistors' own lock point for a held code: the line on its regulator at three control voltages."""

import math
import resource

import numpy as np

from . import interp, ngspice
from .in_lock import control_levels, deck
from .waveform import MeasurementError, read

# Levels above and below the model's lock vctrl. The lower step is the smaller one, because the delay
# grows fastest at low vreg: at tt and 4 GHz 40 mV below the model's vctrl made the line 1.4 periods long,
# where the launches could no longer be told apart.
ABOVE = 0.03
BELOW = 0.02
LONGEST = 1.25  # periods, beyond which a level is not used
LEVEL_SPREAD_PS = 3.0  # the timed launches of a settled level agree within this
# Each later level holds while the regulator settles and then for the launches that are averaged. At tt and
# 4 GHz the line's delay rang for about 1 ns after a 40 mV step of vctrl.
SETTLE = 1.0e-9
LAUNCHES = interp.LEVEL_LAUNCHES
STEP = 2e-12  # as in the line bench, since the levels need delays to a few ps only


def levels(vctrl):
    """One level either side of the model's lock vctrl and that vctrl between them."""
    return [vctrl + ABOVE, vctrl, vctrl - BELOW]


def schedule(period, count):
    """(start, end) of each level: the first ends after the power-up, each later one holds SETTLE and then
    one launch more than it times, so the last timed launch reaches tap 8 before the level ends."""
    if count < 2 or not period > 0:
        raise MeasurementError("a lock point needs two or more levels and a positive period")
    hold = SETTLE + (LAUNCHES + 1) * period
    first = interp.settled_start(period)
    ends = [first + index * hold for index in range(count)]
    return list(zip([0.0, *ends[:-1]], ends))


def entry(code):
    """The decoded selects and weights at interpolator code 0, bit 0 first, as the held loop drives them."""
    held = control_levels(code)
    return (tuple(held[f"select_even[{k}]"] for k in range(4)), tuple(held[f"select_odd[{k}]"] for k in range(4)),
            tuple(held[f"weight[{k}]"] for k in range(8)))


def deck_body(period, code, volts):
    windows = schedule(period, len(volts))
    branch = interp.interpolator_branch(interp.PRODUCT_LEVEL.read_text())
    body = interp.deck_body(branch, period, [(0.0, code)], [(0.0, entry(code))],
                            [(start, level) for (start, _), level in zip(windows, volts)], windows[-1][1])
    steps = f" 0 {interp.STEP:.3g} uic"
    if body.count(steps) != 1:
        raise MeasurementError("the interp deck's transient line has changed, so its time step cannot be set")
    return body.replace(steps, f" 0 {STEP:.3g} uic"), [end for _, end in windows]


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


def analyse(wave, period, volts, ends):
    """The lock vctrl from the usable levels, and every level's delay (nan where it is not usable)."""
    delays = level_delays(*interp.tap_edges(wave), ends, period)
    points = [(level, delay) for level, delay in zip(volts, delays) if math.isfinite(delay)]
    if len(points) < 2:
        raise MeasurementError(f"only {len(points)} of the levels {volts} settled within {LEVEL_SPREAD_PS} ps and "
                               f"{LONGEST} periods: {np.asarray(delays) * 1e12} ps")
    return interp.lock_control(points, period), delays


def find(corner, period, code, vctrl, seed=None, name="lock_point"):
    """Run the held code at three levels about vctrl; returns the lock vctrl, the levels, their delays and
    the CPU seconds of the run."""
    if not math.isfinite(vctrl):
        raise MeasurementError(f"the lock point needs a finite start vctrl, not {vctrl}")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    volts = levels(vctrl)
    body, ends = deck_body(period, code, volts)
    path = folder / "interp.sp"
    title = "* lock point" + ("" if seed is None else f", mismatch seed {seed}")
    path.write_text(deck(corner, title, body, seed))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(path, folder / "interp.log", minutes=60)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock, delays = analyse(read(folder / "interp.txt"), period, volts, ends)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return lock, volts, list(np.asarray(delays, float)), cpu
