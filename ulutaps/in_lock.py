"""The transistor loop started in lock: the code and control voltage of a settling run, then sixteen reference cycles."""

import resource

import numpy as np

from . import line, ngspice
from .loop import OUTPUTS, circuit, loop_gain, net, tap_edges
from .waveform import MeasurementError, crossings, phase_error, read

CYCLES = 16  # ten at least; the rest lets the error settle for the static error
LAST = 3  # cycles averaged for the static error
SETTLED_PS = 0.5
GAIN_FLOOR_PS = 1.0  # pull-in errors below this are left out of the gain fit
# The reference starts at once, because the regulator's output rises to 0.65 V while the line draws
# nothing and then rings once it does. The pump waits until that has settled: at tt and 4 GHz the open-loop
# error stayed within 3 ps of -28 ps from 1.3 ns after the first edge on.
REFERENCE_AT = 0.3e-9
ENABLE_AT = 3e-9
START_NODES = ["vctrl", *[f"xdut.xfilter.chain{k}" for k in range(4)], "xdut.vctrl_sense"]
# At ff a 2 ps maximum step stops near the first evaluation with "timestep too small" (loop-ff-timestep),
# and timing runs take at most 1 ps anyway.
STEP = 1e-12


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


def enable_time(period):
    """The first reference edge launched after ENABLE_AT, less a quarter period."""
    cycles = max(0, int((ENABLE_AT - REFERENCE_AT) / period) + 1)
    return REFERENCE_AT + cycles * period - period / 4


def stop_time(period):
    return enable_time(period) + (CYCLES + 0.5) * period


def deck_body(vdd, period, code, vctrl, stop=None, reference=None):
    """The DLL held at code, vctrl and the filter chain starting at vctrl, the pump enabled at enable_time.

    reference, when given, is a source line for the net source in place of the steady pulse."""
    enable, stop = enable_time(period), stop or stop_time(period)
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
              ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in START_NODES)]
    probes = ["xdut.clock_ls", "phase0", "phase1", "vctrl", "xdut.vreg", "vdd#branch"]
    lines += ["", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata in_lock.txt {' '.join(probes)}",
              "quit", ".endc"]
    return "\n".join(lines)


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


def correction(errors, vctrl_moves):
    """Whether the loop corrects from its largest error on: the error shrinks, and vctrl moves the right way.

    errors[k] is the error at reference edge k and vctrl_moves[k] the change of vctrl from edge k to the
    last edge. A late tap 8 (positive error) needs a faster line, so vctrl must rise, and an early one fall.
    Returns (right, peak index, peak error, last error); the last error is the mean of the last LAST."""
    errors, vctrl_moves = np.asarray(errors, float), np.asarray(vctrl_moves, float)
    if len(errors) < 4 or len(vctrl_moves) != len(errors) or not np.all(np.isfinite(errors)):
        raise MeasurementError("a correction needs four or more finite errors, each with a vctrl move")
    peak = int(np.argmax(np.abs(errors[:-LAST])))
    last = float(np.mean(errors[-LAST:]))
    shrinks = abs(last) < abs(errors[peak])
    right_way = np.sign(vctrl_moves[peak]) == np.sign(errors[peak])
    return bool(shrinks and right_way), peak, float(errors[peak]), last


def pull_in_gain(errors):
    """Gain per cycle of a pull-in, about a settled error fitted with the decay rather than read at the end.

    Sixteen cycles at g = 0.12 still hold 14 % of the start error at the end, which read as the settled
    error would raise g by a third. The settled error comes from a least-squares fit of a geometric decay
    plus a constant, and loop_gain then fits the decay about it."""
    errors = np.asarray(errors, float)
    if len(errors) < 4 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a pull-in gain needs four or more finite errors")
    cycles = np.arange(len(errors))
    best = None
    for ratio in np.arange(0.30, 0.995, 0.001):
        basis = np.column_stack([ratio ** cycles, np.ones(len(errors))])
        coefficients, residual, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        cost = float(np.sum((basis @ coefficients - errors) ** 2))
        if best is None or cost < best[0]:
            best = cost, coefficients[1]
    return loop_gain(errors - best[1], GAIN_FLOOR_PS * 1e-12)


def analyse(wave, period, vdd, gain=False):
    """Figures of the held run; with gain, also the gain per cycle of the pull-in from an offset start."""
    time = wave["time"]
    reference, feedback = tap_edges(wave, vdd)
    tap1 = crossings(time, wave["phase1"], vdd / 2, "rise")
    enable = enable_time(period)
    after = reference[reference > enable][:CYCLES]
    if len(after) < CYCLES:
        raise MeasurementError(f"only {len(after)} reference edges after the pump was enabled, not {CYCLES}")
    counts = np.round(line_counts(after, tap1, period))
    errors = phase_error(after, feedback, period)
    vctrl_at = np.interp(after, time, wave["vctrl"])
    right, peak, peak_error, last = correction(errors, wave["vctrl"][-1] - vctrl_at)
    spread = float(np.max(errors[-LAST:]) - np.min(errors[-LAST:]))
    window = time >= time[-1] - 3 * period
    figures = {
        "count_min": float(np.min(counts)),
        "count_max": float(np.max(counts)),
        "right_count": float(np.all(counts == 1)),
        "right_correction": float(right),
        "first_error_ps": float(errors[0]) * 1e12,
        "peak_error_ps": peak_error * 1e12,
        "last_error_ps": last * 1e12,
        "last_spread_ps": spread * 1e12,
        "settled": float(spread < SETTLED_PS * 1e-12),
        "vctrl_move_mv": float(wave["vctrl"][-1] - vctrl_at[0]) * 1e3,
        "vreg": float(wave["xdut.vreg"][-1]),
        "power_mw": float(np.mean(-wave["vdd#branch"][window])) * vdd * 1e3,
    }
    if gain:
        figures["gain_per_cycle"] = pull_in_gain(errors)
    return figures


def run(corner, period, code, vctrl, name="in_lock", gain=False):
    """Run the held loop at this corner and return its figures with the CPU seconds it took."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "in_lock.sp"
    deck.write_text(corner.deck("* loop started in lock", deck_body(corner.vdd, period, code, vctrl)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, folder / "in_lock.log", minutes=60)
    figures = analyse(read(folder / "in_lock.txt"), period, corner.vdd, gain=gain)
    figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures
