"""The transistor loop started in lock: the code and control voltage of a settling run, then ten reference cycles."""

import math
import resource

import numpy as np

from . import line, ngspice
from .loop import OUTPUTS, RELEASE, STEP, circuit, net, tap_edges
from .waveform import MeasurementError, crossings, phase_error, read

CYCLES = 10
FILL = 4  # reference cycles with the pump off while the line fills and vreg settles
CHAIN_NODES = ["vctrl", *[f"xdut.xfilter.chain{k}" for k in range(4)]]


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
    return RELEASE / 2 + FILL * period


def stop_time(period):
    return enable_time(period) + (CYCLES + 0.5) * period


def deck_body(vdd, period, code, vctrl):
    """The DLL held at code, vctrl and the filter chain starting at vctrl, the pump enabled after FILL cycles."""
    enable, stop = enable_time(period), stop_time(period)
    lines = circuit(vdd, period)
    lines += ["", "* HELD CONTROLS, each through a gate's output resistance"]
    for name, level in control_levels(code).items():
        if name == "pump_on":
            continue
        value = "{vdd}" if level else "0"
        lines.append(f"v{net(name)} {net(name)}_source 0 pwl(0 0 {line.RAMP:.3g} {value})")
        lines.append(f"r{net(name)} {net(name)}_source {net(name)} {line.DRIVER_OHMS:g}")
    lines += [f"vpump_on pump_on_source 0 pwl(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {{vdd}})",
              f"rpump_on pump_on_source pump_on {line.DRIVER_OHMS:g}",
              "", "* START IN LOCK",
              "* vctrl and every node of the filter chain start where a settled loop leaves them, so the",
              "* chain's capacitors hold no charge of their own.",
              ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in CHAIN_NODES)]
    missing = [name for name in OUTPUTS[:6] + OUTPUTS[12:] if name != "pump_on" and name not in control_levels(code)]
    if missing:
        raise MeasurementError(f"no level for the control nets {missing}")
    probes = ["xdut.clock_ls", "phase0", "vctrl", "xdut.vreg", "vdd#branch"]
    lines += ["", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata in_lock.txt {' '.join(probes)}",
              "quit", ".endc"]
    return "\n".join(lines)


# ANALYSIS

def edge_counts(reference_edges, feedback_edges, period):
    """Periods between each reference edge and the feedback edge it launched, the n-th to the n-th.

    A line keeps its edges in order, so the n-th tap 8 edge after the first tap 0 edge belongs to the
    n-th tap 0 edge."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    if len(reference_edges) == 0 or not period > 0:
        raise MeasurementError("edge counts need reference edges and a positive period")
    launched = feedback_edges[feedback_edges > reference_edges[0]]
    count = min(len(launched), len(reference_edges))
    if count == 0:
        raise MeasurementError("no feedback edge followed the first reference edge")
    return (launched[:count] - reference_edges[:count]) / period


def correction(errors):
    """Whether the error shrank without changing sign, and its first and last values.

    The last value is the mean of the last three cycles, so one noisy edge does not decide it."""
    errors = np.asarray(errors, float)
    if len(errors) < 4 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a correction needs four or more finite errors")
    first, last = float(errors[0]), float(np.mean(errors[-3:]))
    right = abs(last) < abs(first) and (np.sign(last) == np.sign(first) or abs(last) < 0.25 * abs(first))
    return bool(right), first, last


def asymptote(errors, ratios=np.linspace(0.02, 0.98, 97)):
    """The value that a geometric decay e[k] = e_inf + a r^k tends to, fitted by least squares over r."""
    errors = np.asarray(errors, float)
    if len(errors) < 4 or not np.all(np.isfinite(errors)):
        raise MeasurementError("an asymptote needs four or more finite errors")
    steps = np.arange(len(errors))
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones_like(steps, dtype=float), ratio ** steps])
        solution, residual, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        cost = float(np.sum((basis @ solution - errors) ** 2))
        if best is None or cost < best[0]:
            best = (cost, float(solution[0]), float(ratio))
    return best[1], best[2]


def analyse(wave, period, vdd):
    time = wave["time"]
    reference, feedback = tap_edges(wave, vdd)
    enable = enable_time(period)
    counts = edge_counts(reference, feedback, period)
    after = reference > enable
    errors = phase_error(reference[after], feedback, period)
    if len(errors) < CYCLES:
        raise MeasurementError(f"only {len(errors)} reference edges after the pump was enabled, not {CYCLES}")
    errors = errors[:CYCLES]
    right, first, last = correction(errors)
    settled, ratio = asymptote(errors)
    start = np.searchsorted(time, enable)
    window = time >= time[-1] - 3 * period
    vctrl_move = float(wave["vctrl"][-1] - wave["vctrl"][start])
    # A late line needs a faster one: vctrl must rise while tap 8 is late, and fall while it is early
    right_way = np.sign(vctrl_move) == np.sign(first) or abs(first) < 1e-12
    counted = counts[-CYCLES:]
    return {
        "count_min": float(np.min(np.round(counted))),
        "count_max": float(np.max(np.round(counted))),
        "right_count": float(np.all(np.round(counted) == 1)),
        "right_correction": float(right and right_way),
        "first_error_ps": first * 1e12,
        "last_error_ps": last * 1e12,
        "settled_error_ps": settled * 1e12,
        "decay_ratio": ratio,
        "vctrl_move_mv": vctrl_move * 1e3,
        "vreg": float(wave["xdut.vreg"][-1]),
        "power_mw": float(np.mean(-wave["vdd#branch"][window])) * vdd * 1e3,
    }


def run(corner, period, code, vctrl, name="in_lock"):
    """Run the held loop at this corner and return its figures with the CPU seconds it took."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "in_lock.sp"
    deck.write_text(corner.deck("* loop started in lock", deck_body(corner.vdd, period, code, vctrl)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, folder / "in_lock.log", minutes=60)
    figures = analyse(read(folder / "in_lock.txt"), period, corner.vdd)
    figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if not math.isfinite(figures["settled_error_ps"]):
        raise MeasurementError("the held loop gave no settled error")
    return figures
