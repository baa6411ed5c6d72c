"""Spacing bench: the eight phases of the locked line against T/8, with and without threshold mismatch."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import line, loop
from .bench import LEVELS
from .in_lock import control_levels
from .mismatch import SEEDS, _cell_index, mismatched
from .netlist import logical_lines, merge_drawn, merge_parallel
from .runs import LEDGER, process_cpu_seconds, timed_run
from .waveform import MeasurementError, crossings, read

# At tt and 4 GHz a 2 ps step moved the spacings by at most 0.09 ps against 1 ps. A 4 ps step moved the
# systematic spacings by up to 0.39 ps against 2 ps, and 5 ps stopped the power-up on a too small step.
STEP = 2e-12
REFERENCE_AT = 0.3e-9  # first reference edge after power-up
# The power-up only settles the line, so at tt and ss it takes a 4 ps step and every figure comes from the
# runs at STEP that follow from its state. At ff 4 ps stops line decks, so there the power-up keeps STEP.
SETTLE_STEPS = {"tt": 4e-12, "ss": 4e-12}
# Power-up and regulator settling before the last two launches of the power-up are read. At tt and 4 GHz
# the lock error still rose by 0.8 ps from 1.9 to 2.4 ns and then held within 0.1 ps.
SETTLE = 2.0e-9
STATE_LEAD = 20e-12  # a state is saved this long before a reference edge
# A run from a saved state measures the launch of its first reference edge, whose edges all travel the line
# after the start. Its window closes this many periods after that launch reaches the detector. Spacing 0
# of a cycle ends on phase1 of the next launch, an eighth of a period after the cycle's own period.
WINDOW_END = 1.2
ANCHOR_MARGIN = 20e-12  # past the closing window, for the reference path's own mismatch
SEED_COUNT, WORKERS = 5, 2  # defaults of SPACING_SEEDS and SPACING_WORKERS
LOCKED_PS = 1.0  # the nominal line counts as locked within this
DRIFT_PS = 0.3  # and as settled once its lock error moves less than this from one launch to the next
ATTEMPTS = 5  # runs while finding the nominal lock
# A seed's lock error is taken out by the correction up to this, and by a run at a corrected vctrl beyond
# it. At tt and 4 GHz the correction of seed 5 from 10.4 ps off came within 0.44 ps of its relocked run.
# The sensitivities come from nominal runs this far either side of lock, and their correction's error at
# lock is the linearity figure.
RELOCK_PS = 5.0
LINEARITY_PS = 0.3
SETTLED_PS = 0.3  # spread of a corrected spacing over the launches of one run
# The eight spacings of a cycle add up to a period, less the drift of the line's delay from one launch to
# the next. A missing or extra edge moves the sum by an eighth of a period.
SUM_PS = 5.0
DC_SPAN, DC_STEP = 60e-3, 0.5e-3  # regulator sweep about the nominal lock
PHASE_LOAD_F = 1.0
# Branch outputs of the phase generator carry the loads the line bench gives them
BRANCH_LOADS = [("pd_ref", 1.0), ("pd_fb", 1.0), ("clock_ls", 5.0), ("ref_vdd", 3.0), ("monitor_early", 1.0),
                ("monitor_late", 1.0), ("mux_even", 1.0), ("mux_odd", 1.0)]
PROBES = ["pd_ref", "pd_fb", *[f"phase{k}" for k in range(8)], "vreg"]
MIDDLE = 4  # phase4 comes from the middle tap
# Loads whose offsets act only on their own outputs draw no mismatch and are merged, which takes a fifth of
# the devices out of a seed's run.
LOAD_CELLS = ("monitor_stage", "sampler")
# A seed's units in parallel run as one device with the mean of their draws, which halves its deck. The
# regulator keeps its units apart, since its offset is a difference of currents where the mean's second
# order error is as large as the first order term (as in the pump's offset).
UNMERGED_CELLS = ("regulator",)
# Nodes inside the kit cells' extracted parasitic networks are left to the operating point
PARASITIC = "x_pm_"


# SETTINGS

def settings(environment=None):
    """(seeds, workers) from SPACING_SEEDS, the number of seeds counted from seed 1, and SPACING_WORKERS,
    the ngspice runs at once."""
    environment = os.environ if environment is None else environment

    def whole(name, default, low, high):
        text = environment.get(name, "").strip() or str(default)
        try:
            value = int(text)
        except ValueError:
            raise MeasurementError(f"{name} must be a whole number, not {text!r}") from None
        if not low <= value <= high:
            raise MeasurementError(f"{name} must lie from {low} to {high}, not {value}")
        return value

    count = whole("SPACING_SEEDS", SEED_COUNT, 2, len(SEEDS))
    return list(SEEDS)[:count], whole("SPACING_WORKERS", WORKERS, 1, 64)


# EDGES AND SPACINGS

def cycle_anchors(reference_edges, stop, period, count, after=None):
    """Detector reference edges whose cycles end before stop: the first count after after, or without it
    the last count."""
    reference_edges = np.asarray(reference_edges, float)
    complete = reference_edges[reference_edges + WINDOW_END * period < stop]
    if after is not None:
        complete = complete[complete > after][:count]
    if len(complete) < count:
        raise MeasurementError(f"only {len(complete)} complete cycles before the end of the run, not {count}")
    return complete[-count:]


def window_starts(anchors, errors, period):
    """Where each cycle's window opens: half way between the last launch's phase0, taken to sit on the
    anchor plus this launch's lock error, and this launch's phase1, an eighth of a period on. A window
    that opened at the anchor would cut through phase0 whenever the line is off lock. The previous launch
    itself is not read, since the first launch after a change of code follows one of another length."""
    return np.asarray(anchors, float) + (np.asarray(errors, float) + period / 8) / 2


def cycle_spacings(starts, phase_edges, period):
    """Spacing k of each cycle: from phase k's edge in [start, start + T) to the next edge of phase k + 1.

    phase_edges holds the edges of phase0 .. phase7 in that order. Returns an array (cycles, 8) in seconds.
    The spacings of a cycle add up to a whole number of periods, one only if the line is a period long."""
    if len(phase_edges) != 8:
        raise MeasurementError(f"spacings need the edges of eight phases, not {len(phase_edges)}")
    edges = [np.asarray(found, float) for found in phase_edges]
    rows = []
    for start in starts:
        row = []
        for k in range(8):
            own = edges[k][(edges[k] >= start) & (edges[k] < start + period)]
            if len(own) != 1:
                raise MeasurementError(f"phase{k} has {len(own)} edges in the cycle from {start * 1e9:.4f} ns, not one")
            following = edges[(k + 1) % 8][edges[(k + 1) % 8] > own[0]]
            if len(following) == 0:
                raise MeasurementError(f"phase{(k + 1) % 8} has no edge after phase{k} at {own[0] * 1e9:.4f} ns")
            spacing = following[0] - own[0]
            if not 0 < spacing < period / 2:
                raise MeasurementError(f"phase{k} to phase{(k + 1) % 8} is {spacing * 1e12:.1f} ps, not near a period over 8")
            row.append(spacing)
        if abs(sum(row) - period) > SUM_PS * 1e-12:
            raise MeasurementError(f"the spacings of a cycle add up to {sum(row) * 1e12:.2f} ps, not a period")
        rows.append(row)
    return np.array(rows)


def launch_delays(anchors, feedback_edges, middle_edges, period):
    """The line's delay for the edge launched at each anchor: the anchor to that launch's own feedback edge.

    The middle tap's phase comes about half the delay after its anchor, so twice that picks out the launch's
    own feedback edge even where it lies more than half a period from the next anchor. This holds for any
    line shorter than two periods."""
    feedback_edges, middle_edges = np.asarray(feedback_edges, float), np.asarray(middle_edges, float)
    delays = []
    for anchor in np.asarray(anchors, float):
        middle = middle_edges[middle_edges > anchor]
        if len(middle) == 0:
            raise MeasurementError(f"phase{MIDDLE} has no edge after the launch at {anchor * 1e9:.4f} ns")
        estimate = 2 * (middle[0] - anchor)
        own = feedback_edges[np.abs(feedback_edges - anchor - estimate) < period / 4]
        if len(own) != 1:
            raise MeasurementError(f"{len(own)} feedback edges near {estimate * 1e12:.0f} ps after the launch at "
                                   f"{anchor * 1e9:.4f} ns, not one")
        delays.append(own[0] - anchor)
    return np.array(delays)


def corrected(spacings, errors, slopes, period):
    """Spacing errors against T/8 with the lock error taken out: s - T/8 - slope * error, cycle by cycle.

    A slow line (positive error) lengthens every tap's spacing by about error/8 and shortens phase0 to
    phase1, which spans the lock point, by about 7 error/8; slopes holds these sensitivities as measured."""
    spacings, errors, slopes = np.asarray(spacings, float), np.asarray(errors, float), np.asarray(slopes, float)
    if spacings.ndim != 2 or spacings.shape[1] != 8 or errors.shape != (spacings.shape[0],) or slopes.shape != (8,):
        raise MeasurementError("a correction needs (cycles, 8) spacings, an error a cycle and eight slopes")
    return spacings - period / 8 - errors[:, None] * slopes[None, :]


def settled_mean(errors, limit=SETTLED_PS * 1e-12):
    """Mean over the cycles of each spacing error, if every one varies by less than limit."""
    errors = np.asarray(errors, float)
    spread = np.max(errors, axis=0) - np.min(errors, axis=0)
    if np.any(spread > limit):
        worst = int(np.argmax(spread))
        raise MeasurementError(f"spacing {worst} moved {spread[worst] * 1e12:.2f} ps over the measured cycles, "
                               "so the line had not settled")
    return np.mean(errors, axis=0)


def slopes_between(first, second):
    """Sensitivity of each spacing to the lock error, from two runs: (spacings, error) pairs of means."""
    (spacing_a, error_a), (spacing_b, error_b) = first, second
    if abs(error_b - error_a) < 1e-12:
        raise MeasurementError("two runs less than 1 ps apart in lock error give no slope")
    return (np.asarray(spacing_b, float) - np.asarray(spacing_a, float)) / (error_b - error_a)


def secant(first, second):
    """The control voltage where the lock error crosses zero, from two (vctrl, error) points."""
    (vctrl_a, error_a), (vctrl_b, error_b) = first, second
    if error_b == error_a or vctrl_b == vctrl_a:
        raise MeasurementError("two runs with the same vctrl or the same lock error give no secant")
    return vctrl_a - error_a * (vctrl_b - vctrl_a) / (error_b - error_a)


def measure_wave(wave, period, vdd, stop, slopes=None, count=1, after=STATE_LEAD):
    """Figures of one run on the phases' rising edges, over count launches: the first after after, or
    without it the last. Only the chip's own outputs are read (the detector's inputs, the phases and vreg).

    Returns a dict with delays and errors (each launch's, s), error and spacings (means, s), corrected
    (8, s, or None without slopes) and vreg (the mean over the run, V)."""
    missing = [name for name in PROBES if name not in wave]
    if missing:
        raise MeasurementError(f"the waveform has no {', '.join(missing)}")
    time = wave["time"]
    reference = crossings(time, wave["pd_ref"], vdd / 2, "rise")
    feedback = crossings(time, wave["pd_fb"], vdd / 2, "rise")
    edges = [crossings(time, wave[f"phase{k}"], vdd / 2, "rise") for k in range(8)]
    anchors = cycle_anchors(reference, stop, period, count, after)
    delays = launch_delays(anchors, feedback, edges[MIDDLE], period)
    lengths = delays / period
    if np.any(np.abs(lengths - 1) >= 0.5):
        raise MeasurementError(f"the line is {np.round(lengths, 2).tolist()} periods long, not one")
    errors = delays - period
    spacings = cycle_spacings(window_starts(anchors, errors, period), edges, period)
    return {"delays": delays, "errors": errors, "error": float(np.mean(errors)), "spacings": np.mean(spacings, axis=0),
            "corrected": None if slopes is None else settled_mean(corrected(spacings, errors, slopes, period)),
            "vreg": float(np.mean(wave["vreg"]))}


# STATISTICS

def worst_error(errors):
    """The largest magnitude over seeds and spacings, with its seed index and spacing."""
    errors = np.asarray(errors, float)
    if errors.ndim != 2 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("the worst spacing error needs a finite (seeds, spacings) table")
    seed, spacing = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return float(abs(errors[seed, spacing])), int(seed), int(spacing)


def random_sigma(errors, systematic):
    """Sigma of one spacing's random part: the rms over seeds and spacings of each error less the
    mismatch-off error of its spacing. Also each spacing's own sample sigma over the seeds."""
    errors, systematic = np.asarray(errors, float), np.asarray(systematic, float)
    if errors.ndim != 2 or errors.shape[0] < 2 or systematic.shape != (errors.shape[1],):
        raise MeasurementError("a random sigma needs two seeds or more and a systematic error for each spacing")
    random = errors - systematic[None, :]
    return float(np.sqrt(np.mean(random ** 2))), np.std(errors, axis=0, ddof=1)


# SAVED STATES

def read_state(path):
    """Node voltages at the last point of a binary raw file written by ngspice, {node: volts}.

    Internal device nodes (named with #) are left out: .ic cannot set them, and the clamped operating
    point finds them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no saved state")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: the raw header gives no variables or points") from None
    names = [line.split() for line in header[start:start + count]]
    if len(names) != count or any(len(words) < 3 for words in names):
        raise MeasurementError(f"{path}: the raw header lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) != points * count * 8:
        raise MeasurementError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    last = np.frombuffer(body[-count * 8:], dtype="<f8")
    state = {}
    for (index, name, kind), value in zip(names, last):
        if kind == "voltage" and "#" not in name and name.startswith("v(") and name.endswith(")"):
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} is not finite")
            state[name[2:-1]] = float(value)
    if not state:
        raise MeasurementError(f"{path}: no node voltages")
    return state


def initial_lines(state, skip=()):
    """.ic lines holding every node of a state, fifty to a line; a clamped operating point starts from them.

    Nodes inside a kit cell's parasitic network are left out. ngspice clears the matrix row of every .ic
    node with a search over every node, so with all 5,400 nodes clamped the operating point took 9 to 19 s
    of CPU, and up to three times that on a busy machine. These nodes sit behind a few ohms, and the
    operating point puts them within 30 uV of their saved levels."""
    nodes = sorted(node for node in state if node not in skip and not node.endswith("_source")
                   and not any(part.startswith(PARASITIC) for part in node.split(".")))
    return [".ic " + " ".join(f"v({node})={state[node]:.7g}" for node in nodes[start:start + 50])
            for start in range(0, len(nodes), 50)]


# DECKS

def deck_body(vdd, period, code, vctrl, stop, keep, state=None, save_state=False, step=STEP):
    """The phase generator on the regulator at a held code and vctrl, each phase loaded by a sampler and
    1 fF. From power-up, or from a saved state with the reference edge STATE_LEAD after the start."""
    def supply(level):
        return f"{level}" if state else f"pwl(0 0 {line.RAMP:.3g} {level})"

    reference_at = STATE_LEAD if state else REFERENCE_AT
    phases = " ".join(f"phase{k}" for k in range(8))
    phases_b = " ".join(f"phase_b{k}" for k in range(8))
    levels = {name: value for name, value in control_levels(code).items() if name.startswith(("code", "select"))}
    lines = ["* SUPPLIES: the line's own, the load samplers' and the reference driver's",
             f"vdd vdd 0 {supply('{vdd}')}", f"vdd_load vdd_load 0 {supply('{vdd}')}",
             f"vdd_bench vdd_bench 0 {supply('{vdd}')}",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             f"vsource source 0 pulse(0 {{vdd}} {reference_at:.6g} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
             "rsource source ref_in 50", "xbuffer 0 vdd_bench ref_in ref BUFx4_ASAP7_75t_R",
             "", "* CONTROL VOLTAGE AND REGULATOR",
             f"vctrl vctrl_drive 0 {supply(f'{vctrl:.7g}')}", f"rctrl vctrl_drive vctrl {line.DRIVER_OHMS:g}",
             "xregulator vctrl vreg vdd 0 regulator",
             "", "* HELD CODE AND SELECTS, each through a gate's output resistance"]
    for name, level in levels.items():
        net = loop.net(name)
        lines.append(f"v{net} {net}_source 0 {supply('{vdd}' if level else '0')}")
        lines.append(f"r{net} {net}_source {net} {line.DRIVER_OHMS:g}")
    lines += ["", "* LINE WITH ITS TAP LOADS",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even "
              "mux_odd code3 code2 code1 code0 select_even3 select_even2 select_even1 select_even0 "
              "select_odd3 select_odd2 select_odd1 select_odd0 vreg vdd 0 phase_generator",
              "", "* PHASE LOADS: each phase clocks a receiver sampler, with 1 fF of wire",
              f"vdata data_source 0 {supply(f'{0.55 * vdd:.4g}')}", f"vdata_b data_b_source 0 {supply(f'{0.45 * vdd:.4g}')}",
              f"rdata data_source data {line.DRIVER_OHMS:g}", f"rdata_b data_b_source data_b {line.DRIVER_OHMS:g}"]
    for k in range(8):
        lines.append(f"xload{k} phase{k} data data_b load_q{k} load_qb{k} vdd_load 0 sampler")
        lines.append(f"cload{k} phase{k} 0 {{{PHASE_LOAD_F:g}f*cap_scale}}")
        lines.append(f"cload_b{k} phase_b{k} 0 {{{PHASE_LOAD_F:g}f*cap_scale}}")
    lines += ["", "* BRANCH LOADS"]
    lines += [f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}" for net, farads in BRANCH_LOADS]
    if state:
        lines += ["", "* SAVED STATE",
                  "* Every node is clamped for the operating point and released at the start. With uic instead,",
                  "* the regulator ran 30 mV off over the first 100 ps from the same node voltages."]
        lines += initial_lines(state, skip={"vctrl"})
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
               f"wrdata spacing.txt {' '.join(PROBES)}"]
    if save_state:
        control += ["set filetype=binary", "write state.raw"]
    start = max(0.0, stop - keep)
    lines += ["", ".options klu method=trap rshunt=1e9",
              f".tran 1p {stop:.6g} {start:.6g} {step:.3g}{'' if state else ' uic'}",
              ".control", *control, "quit", ".endc"]
    return "\n".join(lines)


def power_up_stop(period):
    """End of a run from power-up: STATE_LEAD before a reference edge, with two launches after SETTLE whose
    windows close inside the run."""
    cycles = math.ceil((SETTLE - REFERENCE_AT) / period) + 2 + math.ceil(WINDOW_END)
    return REFERENCE_AT + cycles * period - STATE_LEAD


def state_stop(period, reference_delay, launches=1, saved=False):
    """End of a run from a saved state that measures its first launches. A run whose state is saved ends
    STATE_LEAD before a reference edge, so the next run starts where this one left off."""
    stop = STATE_LEAD + reference_delay + (launches - 1 + WINDOW_END) * period + ANCHOR_MARGIN
    return math.ceil(stop / period - 1e-9) * period if saved else stop


def reference_delay(reference_edges, period, first=REFERENCE_AT):
    """From a reference edge at the source to its edge at the detector, from the launches of a run whose
    source edges start at first. The path is taken as shorter than a period, which the launches of a run
    from a state also need (154 ps at tt and 4 GHz)."""
    reference_edges = np.asarray(reference_edges, float)
    if len(reference_edges) < 2:
        raise MeasurementError("the reference path needs two reference edges at the detector")
    delays = np.mod(reference_edges[-2:] - first, period)
    delay = float(np.mean(delays))
    if np.ptp(delays) > 2e-12 or not 0 < delay < period - STATE_LEAD - ANCHOR_MARGIN:
        raise MeasurementError(f"the reference path takes {np.round(delays * 1e12, 1).tolist()} ps, which a "
                               f"{period * 1e12:.0f} ps period cannot tell apart from the launch before")
    return delay


def regulator_dc_body(vctrl, nodes=()):
    """The regulator alone on the line bench's load, vctrl swept about a nominal value."""
    low, high = vctrl - DC_SPAN, vctrl + DC_SPAN
    # At ngspice's default reltol vreg is solved only to about 0.5 mV, which is a picosecond of lock, and at
    # ss a seed's sweep came out with steps that fall, so the sweep is solved to a microvolt.
    return "\n".join(["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.7g}", "xregulator vctrl vreg vdd 0 regulator",
                      f"rload vreg 0 {line.REGULATOR_LOAD:g}", ".options reltol=1e-6 vntol=1e-9",
                      f".dc vctrl {low:.7g} {high:.7g} {DC_STEP:.4g}",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata regulator.txt {' '.join(['vreg', *(node for node in nodes if node != 'vreg')])}", "quit",
                      ".endc"])


def regulator_nodes(state):
    """The regulator's own nodes and its output in a saved state."""
    return sorted(node for node in state if node.startswith("xregulator.") or node == "vreg")


def swept(sweep, node, vctrl):
    """A node's DC level at vctrl, from a sweep that must reach it."""
    controls, levels = sweep
    if node not in levels:
        raise MeasurementError(f"the regulator sweep has no {node}")
    if not controls[0] <= vctrl <= controls[-1]:
        raise MeasurementError(f"vctrl {vctrl:.4f} V lies outside the regulator sweep ({controls[0]:.4f} to "
                               f"{controls[-1]:.4f} V)")
    return float(np.interp(vctrl, controls, levels[node]))


def seed_state(state, nominal_sweep, nominal_vctrl, seed_sweep, seed_vctrl):
    """The nominal state with each regulator node moved by its DC shift from the nominal regulator at
    nominal_vctrl to the seed's at seed_vctrl, so a seed's run starts with its own regulator settled.

    A sweep is (vctrl, {node: values}) with every regulator node of the state."""
    moved = dict(state)
    for node in regulator_nodes(state):
        moved[node] += swept(seed_sweep, node, seed_vctrl) - swept(nominal_sweep, node, nominal_vctrl)
    return moved


def control_for_vreg(sweep_vctrl, sweep_vreg, target):
    """The vctrl at which a swept regulator gives target, by linear interpolation; the sweep must bracket it."""
    sweep_vctrl, sweep_vreg = np.asarray(sweep_vctrl, float), np.asarray(sweep_vreg, float)
    if len(sweep_vctrl) < 2 or sweep_vctrl.shape != sweep_vreg.shape or np.any(np.diff(sweep_vreg) <= 0):
        raise MeasurementError("the regulator sweep must rise with vctrl at every step")
    if not sweep_vreg[0] <= target <= sweep_vreg[-1]:
        raise MeasurementError(f"the regulator sweep ({sweep_vreg[0]:.4f} to {sweep_vreg[-1]:.4f} V) misses {target:.4f} V")
    return float(np.interp(target, sweep_vreg, sweep_vctrl))


# LOAD CELLS

def definitions(text):
    """{name: lines} of every subcircuit in a netlist, continuations joined, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = [line]
            found.setdefault(words[1].lower(), current)
        elif current is not None:
            current.append(line)
            if head.startswith(".ends"):
                current = None
    return found


def merged_loads(cells, merged, loads=LOAD_CELLS):
    """The unmerged cells with each load cell's definition swapped for a stub that holds no transistor,
    so mismatch leaves it alone, and {stub: replacement}: the load cell's merged definition. The
    subcircuits it calls are merged copies named with the suffix _load, and its own node names are kept,
    so a saved state sets them. Apply the replacements to the mismatched text."""
    unmerged, copies = definitions(cells), definitions(merged)
    wanted, stack = set(), [name for name in loads if name in unmerged]
    while stack:
        name = stack.pop()
        if name in wanted:
            continue
        if name not in copies:
            raise MeasurementError(f"the merged cells have no {name}")
        wanted.add(name)
        for line in copies[name][1:-1]:
            words = line.split()
            if words and words[0][0] in "Xx":
                stack.append(words[_cell_index(words)].lower())

    def renamed(name, new_name):
        lines = []
        for line in copies[name]:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt" or (head.startswith(".ends") and len(words) > 1):
                words[1] = new_name
            elif words and words[0][0] in "Xx" and words[_cell_index(words)].lower() in wanted:
                index = _cell_index(words)
                words[index] = f"{words[index].lower()}_load"
            lines.append(" ".join(words))
        return "\n".join(lines)

    replacements, text = {}, cells
    for name in loads:
        if name not in unmerged:
            continue
        original = "\n".join(unmerged[name])
        if original not in text:
            raise MeasurementError(f"the definition of {name} is not on lines of its own")
        stub = "\n".join([unmerged[name][0], f".ends {unmerged[name][0].split()[1]}"])
        replacements[stub] = renamed(name, unmerged[name][0].split()[1])
        text = text.replace(original, stub)
    return text + "\n" + "\n".join(renamed(name, f"{name}_load") for name in sorted(wanted)) + "\n", replacements


def merged_draws(text, kept=UNMERGED_CELLS):
    """A mismatched netlist with each group of drawn units in parallel as one device carrying their mean
    draw (netlist.merge_drawn), except in the copies of the cells in kept, which keep every unit."""
    held, rest, block = [], [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower().split("_mismatch")[0] in kept:
            block = [line]
        elif block is not None:
            block.append(line)
            if head.startswith(".ends"):
                held.append("\n".join(block))
                block = None
        else:
            rest.append(line)
    if block is not None:
        raise MeasurementError(f"{block[0].split()[1]} has no .ends")
    merged, _ = merge_drawn("\n".join(rest))
    return "\n".join([merged, *held]) + "\n"


# RUNS

class Bench:
    """The cells and decks of one corner and rate."""

    def __init__(self, corner):
        if not corner.fref:
            raise MeasurementError("the spacing bench needs fref, given by the row's at")
        self.corner, self.period = corner, 1 / corner.fref
        self.cells = corner.netlist.read_text()
        self.levels = "\n".join(path.read_text() for path in LEVELS)
        self.merged = merge_parallel(self.cells)[0]
        self.stubbed, self.replacements = merged_loads(self.cells, self.merged)

    def deck(self, title, text):
        corner = self.corner
        return "\n".join([f"* spacing bench, {title} at {corner.name}", f'.include "{corner.header}"',
                          f".param wire_scale={corner.wire_scale:g}", text, ".end", ""])

    def netlist(self, body, seed):
        """Cells, levels and body: merged with no mismatch (seed 0), or with the seed's draws in every cell
        but the loads, which are merged and draw none."""
        if seed == 0:
            return "\n".join([self.merged, self.levels, body])
        text = mismatched("\n".join([self.stubbed, self.levels, body]), seed).text
        for stub, replacement in self.replacements.items():
            if stub not in text:
                raise MeasurementError("a load cell's stub is missing from the mismatched netlist")
            text = text.replace(stub, replacement)
        return merged_draws(text)

    def simulate(self, name, seed, code, vctrl, stop, state=None, save_state=False, keep=None, step=STEP):
        """One transient; returns its waveform and, with save_state, its state at the end."""
        folder = self.corner.folder / f"spacing_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        body = deck_body(self.corner.vdd, self.period, code, vctrl, stop, keep or stop, state, save_state, step)
        deck = folder / "spacing.sp"
        deck.write_text(self.deck(name, self.netlist(body, seed)))
        _, cpu = timed_run(deck, folder / "spacing.log", minutes=60)
        LEDGER.add(f"spacing_{ledger_part(name)}", cpu)
        wave = read(folder / "spacing.txt")
        saved = None
        if save_state:
            saved = read_state(folder / "state.raw")
            (folder / "state.raw").unlink()
        return wave, saved

    def regulator_sweep(self, seed, vctrl, nodes=()):
        """(vctrl, {vreg and each node: values}) of the seed's regulator alone, swept about vctrl."""
        folder = self.corner.folder / f"spacing_regulator_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "regulator.sp"
        text = self.cells + "\n" + regulator_dc_body(vctrl, nodes)
        deck.write_text(self.deck(f"regulator, seed {seed}", text if seed == 0 else mismatched(text, seed).text))
        _, cpu = timed_run(deck, folder / "regulator.log", minutes=5)
        LEDGER.add("spacing_regulator", cpu)
        wave = read(folder / "regulator.txt")
        return wave.pop("time"), wave  # read names the swept source's column time


def ledger_part(name):
    """The ledger's part for a run: its name without the trailing seed or attempt number."""
    return name.split("_relocked")[0].rstrip("0123456789") or name


def power_up_errors(wave, period, vdd, stop):
    """(anchors, lock errors) of the launches of a power-up whose windows close inside it, nan for a launch
    whose own feedback edge cannot be told apart, as while the supplies still ramp."""
    time = wave["time"]
    reference = crossings(time, wave["pd_ref"], vdd / 2, "rise")
    complete = reference[reference + WINDOW_END * period < stop]
    feedback = crossings(time, wave["pd_fb"], vdd / 2, "rise")
    middle = crossings(time, wave[f"phase{MIDDLE}"], vdd / 2, "rise")
    errors = []
    for anchor in complete:
        try:
            errors.append(float(launch_delays([anchor], feedback, middle, period)[0]) - period)
        except MeasurementError:
            errors.append(math.nan)
    return complete, np.array(errors)


def power_up(bench, code, vctrl, stop, step):
    """The nominal line from power-up at step, and again at STEP if a coarser step stops the run.
    Returns (waveform, state at the end, the step that ran)."""
    keep = stop - SETTLE + bench.period
    try:
        wave, state = bench.simulate("power_up", 0, code, vctrl, stop, save_state=True, keep=keep, step=step)
    except MeasurementError as error:
        if step == STEP:
            raise
        print(f"the power-up at {step * 1e12:g} ps stopped ({error}), so it runs again at {STEP * 1e12:g} ps",
              flush=True)
        wave, state = bench.simulate("power_up", 0, code, vctrl, stop, save_state=True, keep=keep)
        step = STEP
    return wave, state, step


# HELD CODE AND LOCK POINT

def lock_slope(volts, delays):
    """d(delay)/d(vctrl) near lock from the lock point's levels: the two usable levels of the smallest
    spread that straddle, or else come nearest, the level run at the lock point's own start."""
    points = sorted((float(level), float(delay)) for level, delay in zip(volts, delays) if math.isfinite(delay))
    if len(points) < 2:
        raise MeasurementError(f"the lock point gave {len(points)} usable levels, too few for a slope")
    pairs = [(second[0] - first[0], first, second) for first, second in zip(points, points[1:])]
    _, (low, delay_low), (high, delay_high) = min(pairs)
    if high == low:
        raise MeasurementError("two lock point levels at the same vctrl give no slope")
    slope = (delay_high - delay_low) / (high - low)
    if not slope < 0:
        raise MeasurementError(f"the line's delay does not fall as vctrl rises: {points}")
    return slope


def held_lock(corner, period, report):
    """The code the loop holds and the transistors' own lock vctrl for it, from the same calls as the loop
    bench's two runs, which the memo shares with it: the fitted model settles from its preset start, and the
    line on its regulator is run at three levels about the model's vctrl. Returns (code, vctrl, slope of the
    delay against vctrl)."""
    # Imported here, since lock_point imports the interp bench, which takes its saved states from this module
    from . import lock_point, model, two_run

    fits = model.fit(corner, lambda name, value: None, ends=False)
    start = model.start_code(fits, corner.fref)
    locked, code, vctrl, _ = two_run.settle(corner, fits, start)
    report("start_code", start)
    report("settling_code", code)
    report("settling_vctrl", vctrl)
    if not locked:
        raise MeasurementError("the model's settling run ended unlocked, so the loop holds no code")
    lock, volts, delays, cpu = lock_point.find(corner, period, code, vctrl)
    LEDGER.add("lock_point", cpu)
    report("lock_point_vctrl", lock)
    return code, lock, lock_slope(volts, delays)


def measure(corner, report, environment=None):
    """Run the spacing bench at this corner and rate and report its figures through report(name, value).

    The nominal line powers up once, at the loop's held code and the lock point's vctrl, and every later run
    starts from a saved state. Unless the power-up ran at STEP and its last two launches already hold lock,
    runs at the secant vctrl continue from one another until they do; the last one's state starts every seed. A seed's vctrl is moved
    by its own regulator's offset, as the loop would move it. The lock error left by the seed's line is taken
    out with each spacing's sensitivity to it, measured on the nominal line RELOCK_PS either side of lock, up
    to RELOCK_PS, and by a second run at a corrected vctrl beyond. Rising edges only."""
    seeds, workers = settings(environment)
    bench = Bench(corner)
    period, vdd = bench.period, corner.vdd
    report("seeds", len(seeds))

    # Held code and lock point
    code, vctrl, slope = held_lock(corner, period, report)
    report("code", code)
    shared = process_cpu_seconds()
    report("held_lock_cpu_s", shared)

    # Power-up at lock
    stop = power_up_stop(period)
    wave, locked, coarse = power_up(bench, code, vctrl, stop, SETTLE_STEPS.get(corner.name, STEP))
    reference = reference_delay(crossings(wave["time"], wave["pd_ref"], vdd / 2, "rise"), period)
    report("reference_delay_ps", reference * 1e12)
    print("power-up lock error by launch (ns: ps): " + ", ".join(
        f"{anchor * 1e9:.2f}: {error * 1e12:+.2f}" for anchor, error in zip(*power_up_errors(wave, period, vdd, stop))),
        flush=True)
    first, second = measure_wave(wave, period, vdd, stop, count=2, after=None)["errors"]
    report("power_up_lock_error_ps", second * 1e12)
    nodes = regulator_nodes(locked)
    sweep = bench.regulator_sweep(0, vctrl, nodes)

    # Nominal lock: unless a power-up at STEP holds it, runs at the secant, each from the state the last one
    # left, the regulator moved to its vctrl
    points, last, runs = [(vctrl, second)], vctrl, 0
    saved = state_stop(period, reference, launches=2, saved=True)
    while (runs == 0 and coarse != STEP) or abs(second) > LOCKED_PS * 1e-12 or abs(second - first) > DRIFT_PS * 1e-12:
        if runs == ATTEMPTS:
            raise MeasurementError(f"the nominal line did not hold lock within {LOCKED_PS} ps in {ATTEMPTS} runs: {points}")
        if abs(second) > LOCKED_PS * 1e-12:
            vctrl = secant(*points[-2:]) if len(points) > 1 else vctrl - second / slope
        start = seed_state(locked, sweep, last, sweep, vctrl)
        wave, locked = bench.simulate(f"lock{runs}", 0, code, vctrl, saved, state=start, save_state=True)
        first, second = measure_wave(wave, period, vdd, saved, count=2)["errors"]
        if points[-1][0] == vctrl or (runs == 0 and coarse != STEP):
            points.pop()
        points.append((vctrl, second))
        last, runs, stop = vctrl, runs + 1, saved

        # Stage 0 carries the code, so the reference path is measured again on the run from a state
        reference = reference_delay(crossings(wave["time"], wave["pd_ref"], vdd / 2, "rise"), period,
                                    first=STATE_LEAD)
    report("vctrl", vctrl)
    report("lock_runs", runs)
    report("lock_reference_delay_ps", reference * 1e12)
    short = state_stop(period, reference)

    # RELOCK_PS either side of lock for the sensitivities. Taken from runs far from lock, they missed the
    # run at lock by 0.64 ps at ss.
    step = RELOCK_PS * 1e-12 / abs(slope)

    def run_side(control):
        start = seed_state(locked, sweep, vctrl, sweep, control)
        side, _ = bench.simulate(f"nominal_{'below' if control < vctrl else 'above'}", 0, code, control, short,
                                 state=start)
        return measure_wave(side, period, vdd, short)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        sides = list(pool.map(run_side, [vctrl - step, vctrl + step]))
    slopes = slopes_between(*[(side["spacings"], side["error"]) for side in sides])
    for k, value in enumerate(slopes):
        report(f"slope{k}", value)
    slope = (sides[1]["error"] - sides[0]["error"]) / (2 * step)
    report("lock_slope_ps_per_mv", slope * 1e9)

    # The run at lock, over its last two launches
    nominal = measure_wave(wave, period, vdd, stop, slopes, count=2, after=None if runs == 0 else STATE_LEAD)
    report("vreg", nominal["vreg"])
    report("nominal_lock_error_ps", nominal["error"] * 1e12)
    systematic = nominal["corrected"]
    for k, value in enumerate(systematic):
        report(f"systematic{k}_ps", value * 1e12)
    report("systematic_ps", float(np.max(np.abs(systematic))) * 1e12)

    # The runs either side, corrected to lock, against the run at lock
    linearity = max(float(np.max(np.abs(side["spacings"] - period / 8 - slopes * side["error"] - systematic)))
                    for side in sides)
    report("linearity_ps", linearity * 1e12)
    if linearity > LINEARITY_PS * 1e-12:
        raise MeasurementError(f"the lock correction misses the run at lock by {linearity * 1e12:.2f} ps")
    nominal_done = process_cpu_seconds()
    report("nominal_cpu_s", nominal_done - shared)

    # Each seed: vctrl moved by its regulator's offset, as the loop would, then a run from the nominal state
    target = swept(sweep, "vreg", vctrl)

    # A seed is measured on its second launch. Its first still follows edges that entered the line in the
    # nominal state, and at tt and 4 GHz its spacing 0 differed from the second launch's by 0.5 ps. The
    # first seed also runs a third launch, which must agree with its second.
    lead = STATE_LEAD + reference + period / 2
    two, three = state_stop(period, reference, launches=2), state_stop(period, reference, launches=3)

    def run_seed(seed):
        seed_sweep = bench.regulator_sweep(seed, vctrl, nodes)
        control = control_for_vreg(seed_sweep[0], seed_sweep[1]["vreg"], target)
        start = seed_state(locked, sweep, vctrl, seed_sweep, control)
        launches, stop = (2, three) if seed == seeds[0] else (1, two)
        wave, _ = bench.simulate(f"seed{seed}", seed, code, control, stop, state=start)
        try:
            found = measure_wave(wave, period, vdd, stop, slopes, count=launches, after=lead)
        except MeasurementError as error:
            # At ss and 4 GHz the first seed's second and third launches differed by 0.33 ps, so it runs one
            # launch longer and its last two must agree
            if seed != seeds[0] or "had not settled" not in str(error):
                raise
            stop = state_stop(period, reference, launches=4)
            wave, _ = bench.simulate(f"seed{seed}_longer", seed, code, control, stop, state=start)
            found = measure_wave(wave, period, vdd, stop, slopes, count=launches, after=None)
        early = measure_wave(wave, period, vdd, stop, slopes, after=STATE_LEAD)["corrected"]
        print(f"seed {seed}: the first launch's corrected spacings differ from the second's by up to "
              f"{np.max(np.abs(early - found['corrected'])) * 1e12:.2f} ps", flush=True)
        first_error = found["error"]
        if abs(first_error) > RELOCK_PS * 1e-12:
            control -= first_error / slope
            wave, _ = bench.simulate(f"seed{seed}_relocked", seed, code, control, two,
                                     state=seed_state(locked, sweep, vctrl, seed_sweep, control))
            found = measure_wave(wave, period, vdd, two, slopes, after=lead)
            if abs(found["error"]) > RELOCK_PS * 1e-12:
                raise MeasurementError(f"seed {seed} stays {found['error'] * 1e12:.2f} ps off lock after a relock")
        return seed, control, first_error, found

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_seed, seeds))
    rising = np.array([found["corrected"] for _, _, _, found in results])
    for seed, control, first_error, found in results:
        report(f"seed{seed}_vctrl", control)
        report(f"seed{seed}_lock_error_ps", first_error * 1e12)
        report(f"seed{seed}_worst_ps", float(np.max(np.abs(found["corrected"]))) * 1e12)
        for k, value in enumerate(found["corrected"]):
            report(f"seed{seed}_spacing{k}_ps", value * 1e12)

    error, seed_index, spacing = worst_error(rising)
    sigma, sigmas = random_sigma(rising, systematic)
    report("error_ps", error * 1e12)
    report("worst_seed", seeds[seed_index])
    report("worst_spacing", spacing)
    report("sigma_ps", sigma * 1e12)
    for k, value in enumerate(sigmas):
        report(f"sigma{k}_ps", value * 1e12)
    report("lock_error_max_ps", max(abs(first_error) for _, _, first_error, _ in results) * 1e12)
    report("relocked_seeds", sum(abs(first_error) > RELOCK_PS * 1e-12 for _, _, first_error, _ in results))
    report("seeds_cpu_s", process_cpu_seconds() - nominal_done)
    LEDGER.report(report)
    report("bench_cpu_s", process_cpu_seconds())
