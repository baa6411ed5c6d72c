"""Spacing bench: the eight phases of the locked line against T/8, with and without threshold mismatch."""

import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import line, loop, ngspice
from .bench import LEVELS
from .in_lock import control_levels
from .mismatch import SEEDS, mismatched
from .netlist import merge_parallel
from .waveform import MeasurementError, crossings, phase_error, read

STEP = 1e-12
REFERENCE_AT = 0.3e-9  # first reference edge after power-up
# Power-up and regulator settling before the measured cycles. At ss and 4 GHz the line's delay still
# drifted by 0.8 ps a cycle from 2.2 to 3.3 ns.
SETTLE = 3.0e-9
MEASURED = 2  # reference cycles measured in every run
# Cycles a run from a saved state runs before its measured ones. With its regulator's nodes moved to its
# own DC levels a seed settled within the first cycle at tt and 4 GHz; left at the nominal levels, it took
# two cycles.
LEAD = 1
STATE_LEAD = 20e-12  # a state is saved this long before a reference edge
STEP_VCTRL = 5e-3  # second bracketing run, above the first guess
S_GUESS = 2.0  # the line's delay sensitivity to vreg, for the first guess only
LOCKED_PS = 1.0  # the nominal line counts as locked within this
ATTEMPTS = 3  # runs at a corrected vctrl while finding the nominal lock
# A seed's lock error is taken out by the correction up to this, and by a run at a corrected vctrl beyond
# it. At tt and 4 GHz the correction of seed 5 from 10.4 ps off came within 0.44 ps of its relocked run.
# The sensitivities come from nominal runs this far either side of lock, and their correction's error at
# lock is the linearity figure.
RELOCK_PS = 5.0
LINEARITY_PS = 0.3
SETTLED_PS = 0.3  # spread of a corrected spacing over the measured cycles
# The eight spacings of a cycle add up to a period, less the drift of the line's delay from one launch to
# the next. A missing or extra edge moves the sum by an eighth of a period.
SUM_PS = 5.0
WINDOW_END = 1.5  # a cycle's window, with the next edge of phase1, ends within this many periods of its anchor
WORKERS = 3
DC_SPAN, DC_STEP = 60e-3, 0.5e-3  # regulator sweep about the nominal vctrl
PHASE_LOAD_F = 1.0
# Branch outputs of the phase generator carry the loads the line bench gives them
BRANCH_LOADS = [("pd_ref", 1.0), ("pd_fb", 1.0), ("clock_ls", 5.0), ("ref_vdd", 3.0), ("monitor_early", 1.0),
                ("monitor_late", 1.0), ("mux_even", 1.0), ("mux_odd", 1.0)]
PROBES = ["pd_ref", "pd_fb", *[f"phase{k}" for k in range(8)], "vreg", "xphases.tap_p0", "xphases.tap_p2"]


# EDGES AND SPACINGS

def cycle_anchors(reference_edges, stop, period, count=MEASURED):
    """The last count detector reference edges whose cycles end before stop."""
    reference_edges = np.asarray(reference_edges, float)
    complete = reference_edges[reference_edges + WINDOW_END * period < stop]
    if len(complete) < count:
        raise MeasurementError(f"only {len(complete)} complete cycles before the end of the run, not {count}")
    return complete[-count:]


def window_starts(anchors, feedback_edges, period):
    """Where each cycle's window opens: half way between the last launch's phase0, which comes from tap 8
    and so sits on the anchor plus that launch's lock error, and this launch's phase1, an eighth of a
    period on. A window that opened at the anchor would cut through phase0 whenever the line is off lock."""
    previous = phase_error(np.asarray(anchors, float), feedback_edges, period)
    return np.asarray(anchors, float) + (previous + period / 8) / 2


def cycle_spacings(starts, phase_edges, period):
    """Spacing k of each cycle: from phase k's edge in [start, start + T) to the next edge of phase k + 1.

    phase_edges holds the edges of phase0 .. phase7 in that order. Returns an array (cycles, 8) in seconds."""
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


def line_periods(tap0_edges, tap2_edges, period):
    """The line's length in periods at each tap 0 edge, as four times tap 2's delay behind it.

    Tap 2 has the same sense of tap_p/tap_n skew as tap 0, which can shorten tap 1's single-ended delay to
    half a stage (seed 6 at tt, 4 GHz: 15.4 ps), so tap 2 is taken."""
    tap0_edges, tap2_edges = np.asarray(tap0_edges, float), np.asarray(tap2_edges, float)
    if len(tap0_edges) == 0 or len(tap2_edges) == 0:
        raise MeasurementError("the line's length needs edges on tap 0 and tap 2")
    index = np.searchsorted(tap2_edges, tap0_edges)
    if np.any(index >= len(tap2_edges)):
        raise MeasurementError("a tap 0 edge has no tap 2 edge after it")
    return 4 * (tap2_edges[index] - tap0_edges) / period


def lock_errors(anchors, feedback_edges, period):
    """Lock error of the edge launched at each anchor: its feedback edge less the next reference edge,
    wrapped into half a period. Positive: line slow.

    The cycle that starts at an anchor holds phase0 from that launch's tap 8, which the detector compares
    with the next reference edge, so the error is read a period after the anchor."""
    return phase_error(np.asarray(anchors, float) + period, feedback_edges, period)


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


def measure_wave(wave, period, vdd, stop, slopes=None):
    """Figures of one run on the phases' rising edges: its lock error and spacings (means over the measured
    cycles), and with slopes the corrected spacing errors.

    Returns a dict with error (s), errors (each cycle's), spacings (8, s) and corrected (8, s, or None)."""
    missing = [name for name in PROBES if name not in wave]
    if missing:
        raise MeasurementError(f"the waveform has no {', '.join(missing)}")
    time, vreg = wave["time"], wave["vreg"]
    reference = crossings(time, wave["pd_ref"], vdd / 2, "rise")
    feedback = crossings(time, wave["pd_fb"], vdd / 2, "rise")
    anchors = cycle_anchors(reference, stop, period)
    errors = lock_errors(anchors, feedback, period)
    taps = [crossings(time, wave[f"xphases.tap_p{k}"] - vreg / 2, 0.0, "rise") for k in (0, 2)]
    starts = taps[0][(taps[0] > anchors[0] - period / 2) & (taps[0] < anchors[-1] + period / 2)]
    counts = np.round(line_periods(starts, taps[1], period))
    if np.any(counts != 1):
        raise MeasurementError(f"the line is {counts.tolist()} periods long, not one")
    edges = [crossings(time, wave[f"phase{k}"], vdd / 2, "rise") for k in range(8)]
    spacings = cycle_spacings(window_starts(anchors, feedback, period), edges, period)
    return {"error": float(np.mean(errors)), "errors": errors, "spacings": np.mean(spacings, axis=0),
            "corrected": None if slopes is None else settled_mean(corrected(spacings, errors, slopes, period))}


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
    """.ic lines holding every node of a state, fifty to a line; a clamped operating point starts from them."""
    nodes = sorted(node for node in state if node not in skip and not node.endswith("_source"))
    return [".ic " + " ".join(f"v({node})={state[node]:.7g}" for node in nodes[start:start + 50])
            for start in range(0, len(nodes), 50)]


# DECKS

def deck_body(vdd, period, code, vctrl, stop, keep, state=None, save_state=False):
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
    control = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata spacing.txt {' '.join(PROBES)}"]
    if save_state:
        control += ["set filetype=binary", "write state.raw"]
    start = max(0.0, stop - keep)
    lines += ["", ".options method=trap rshunt=1e9",
              f".tran 1p {stop:.6g} {start:.6g} {STEP:.3g}{'' if state else ' uic'}",
              ".control", *control, "quit", ".endc"]
    return "\n".join(lines)


def power_up_stop(period):
    """End of a run from power-up: STATE_LEAD before a reference edge, SETTLE plus the measured cycles on."""
    cycles = math.ceil((SETTLE + (MEASURED + WINDOW_END) * period - REFERENCE_AT) / period)
    return REFERENCE_AT + cycles * period - STATE_LEAD


def state_stop(period):
    return STATE_LEAD + (LEAD + MEASURED + WINDOW_END) * period


def keep_time(period):
    return (MEASURED + WINDOW_END + 1) * period


def regulator_dc_body(vctrl, nodes=()):
    """The regulator alone on the line bench's load, vctrl swept about a nominal value."""
    low, high = vctrl - DC_SPAN, vctrl + DC_SPAN
    return "\n".join(["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.7g}", "xregulator vctrl vreg vdd 0 regulator",
                      f"rload vreg 0 {line.REGULATOR_LOAD:g}", f".dc vctrl {low:.7g} {high:.7g} {DC_STEP:.4g}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata regulator.txt {' '.join(['vreg', *(node for node in nodes if node != 'vreg')])}", "quit",
                      ".endc"])


def regulator_nodes(state):
    """The regulator's own nodes and its output in a saved state."""
    return sorted(node for node in state if node.startswith("xregulator.") or node == "vreg")


def seed_state(state, nominal_sweep, nominal_vctrl, seed_sweep, seed_vctrl):
    """The nominal state with each regulator node moved by its DC shift from the nominal regulator at
    nominal_vctrl to the seed's at seed_vctrl, so a seed's run starts with its own regulator settled.

    A sweep is (vctrl, {node: values}) with every regulator node of the state."""
    moved = dict(state)
    for node in regulator_nodes(state):
        if node not in nominal_sweep[1] or node not in seed_sweep[1]:
            raise MeasurementError(f"the regulator sweep has no {node}")
        moved[node] += (float(np.interp(seed_vctrl, seed_sweep[0], seed_sweep[1][node]))
                        - float(np.interp(nominal_vctrl, nominal_sweep[0], nominal_sweep[1][node])))
    return moved


def control_for_vreg(sweep_vctrl, sweep_vreg, target):
    """The vctrl at which a swept regulator gives target, by linear interpolation; the sweep must bracket it."""
    sweep_vctrl, sweep_vreg = np.asarray(sweep_vctrl, float), np.asarray(sweep_vreg, float)
    if len(sweep_vctrl) < 2 or sweep_vctrl.shape != sweep_vreg.shape or np.any(np.diff(sweep_vreg) <= 0):
        raise MeasurementError("the regulator sweep must rise with vctrl at every step")
    if not sweep_vreg[0] <= target <= sweep_vreg[-1]:
        raise MeasurementError(f"the regulator sweep ({sweep_vreg[0]:.4f} to {sweep_vreg[-1]:.4f} V) misses {target:.4f} V")
    return float(np.interp(target, sweep_vreg, sweep_vctrl))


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

    def deck(self, title, text):
        corner = self.corner
        return "\n".join([f"* spacing bench, {title} at {corner.name}", f'.include "{corner.header}"',
                          f".param wire_scale={corner.wire_scale:g}", text, ".end", ""])

    def netlist(self, body, seed):
        """Cells, levels and body: merged with no mismatch (seed 0), or unit by unit with the seed's draws."""
        if seed == 0:
            return "\n".join([self.merged, self.levels, body])
        return mismatched("\n".join([self.cells, self.levels, body]), seed).text

    def simulate(self, name, seed, code, vctrl, state=None, save_state=False):
        folder = self.corner.folder / f"spacing_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        stop = state_stop(self.period) if state else power_up_stop(self.period)
        body = deck_body(self.corner.vdd, self.period, code, vctrl, stop, keep_time(self.period), state, save_state)
        deck = folder / "spacing.sp"
        deck.write_text(self.deck(name, self.netlist(body, seed)))
        ngspice.run(deck, folder / "spacing.log", minutes=60)
        wave = read(folder / "spacing.txt")
        saved = None
        if save_state:
            saved = read_state(folder / "state.raw")
            (folder / "state.raw").unlink()
        return wave, stop, saved

    def regulator_sweep(self, seed, vctrl, nodes=()):
        """(vctrl, {vreg and each node: values}) of the seed's regulator alone, swept about vctrl."""
        folder = self.corner.folder / f"spacing_regulator_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "regulator.sp"
        text = self.cells + "\n" + regulator_dc_body(vctrl, nodes)
        deck.write_text(self.deck(f"regulator, seed {seed}", text if seed == 0 else mismatched(text, seed).text))
        ngspice.run(deck, folder / "regulator.log", minutes=5)
        wave = read(folder / "regulator.txt")
        return wave.pop("time"), wave  # read names the swept source's column time


def first_guess(preset, delay, period):
    """vctrl for a held code whose delay at the preset is delay, by the power law with S_GUESS."""
    vctrl_preset, vreg_preset, vctrl_top = preset
    vreg = vreg_preset * (delay / period) ** (1 / S_GUESS)
    return line.control_for(vreg, (vctrl_preset, vctrl_top), (vreg_preset, line.TOP_VREG))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(corner, report):
    """Run the spacing bench at this corner and rate and report its figures through report(name, value).

    The mismatch-off line is locked by runs at vctrl, and its state at lock starts every seed. A seed's vctrl
    is moved by its own regulator's offset, as the loop would move it. The lock error left by the seed's
    line is taken out with each spacing's sensitivity to it, measured on the nominal line RELOCK_PS either
    side of lock, up to RELOCK_PS, and by a second run at a corrected vctrl beyond. Rising edges only."""
    bench = Bench(corner)
    period, vdd = bench.period, corner.vdd
    started = cpu_seconds()

    # Held code and first guess
    preset = line.preset_levels(corner)
    start, delays = loop.start_code(corner, period)
    code = start + 1
    report("code", code)
    report("preset_delay_ps", delays[code] * 1e12)
    guess = first_guess(preset, delays[code], period)
    searched = cpu_seconds()
    report("search_cpu_s", searched - started)

    # Nominal lock: two runs from power-up, then runs at the secant until the lock error is small
    trials = [("a", guess), ("b", guess + STEP_VCTRL)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda item: bench.simulate(f"nominal_{item[0]}", 0, code, item[1]), trials))
    history = [(vctrl, measure_wave(wave, period, vdd, stop)["error"])
               for (_, vctrl), (wave, stop, _) in zip(trials, runs)]
    lock_slope = (history[1][1] - history[0][1]) / (history[1][0] - history[0][0])
    for attempt in range(ATTEMPTS):
        vctrl = secant(*history[-2:])
        wave, stop, state = bench.simulate(f"nominal_lock{attempt}", 0, code, vctrl, save_state=True)
        history.append((vctrl, measure_wave(wave, period, vdd, stop)["error"]))
        if abs(history[-1][1]) <= LOCKED_PS * 1e-12:
            break
    else:
        raise MeasurementError(f"the nominal line did not lock within {LOCKED_PS} ps in {ATTEMPTS} runs: {history}")
    report("vctrl", vctrl)
    report("vreg", float(np.mean(wave["vreg"])))

    # Sensitivities: the nominal line RELOCK_PS either side of lock, from its state at lock. Taken from the
    # runs far from lock, they missed the run at lock by 0.64 ps at ss.
    nodes = regulator_nodes(state)
    nominal_sweep = bench.regulator_sweep(0, vctrl, nodes)
    step = RELOCK_PS * 1e-12 / abs(lock_slope)

    def run_side(item):
        name, control = item
        start = seed_state(state, nominal_sweep, vctrl, nominal_sweep, control)
        side, stop, _ = bench.simulate(f"nominal_{name}", 0, code, control, state=start)
        return measure_wave(side, period, vdd, stop)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sides = list(pool.map(run_side, [("below", vctrl - step), ("above", vctrl + step)]))
    slopes = slopes_between(*[(side["spacings"], side["error"]) for side in sides])
    for k, value in enumerate(slopes):
        report(f"slope{k}", value)
    nominal = measure_wave(wave, period, vdd, stop, slopes)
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
    locked = cpu_seconds()
    report("nominal_cpu_s", locked - searched)

    # Each seed: vctrl moved by its regulator's offset, as the loop would, then a run from the nominal state
    target = float(np.interp(vctrl, nominal_sweep[0], nominal_sweep[1]["vreg"]))

    def run_seed(seed):
        sweep = bench.regulator_sweep(seed, vctrl, nodes)
        control = control_for_vreg(sweep[0], sweep[1]["vreg"], target)
        start = seed_state(state, nominal_sweep, vctrl, sweep, control)
        wave, stop, _ = bench.simulate(f"seed{seed}", seed, code, control, state=start)
        found = measure_wave(wave, period, vdd, stop, slopes)
        first_error = found["error"]
        if abs(first_error) > RELOCK_PS * 1e-12:
            control -= first_error / lock_slope
            wave, stop, _ = bench.simulate(f"seed{seed}_relocked", seed, code, control,
                                           state=seed_state(state, nominal_sweep, vctrl, sweep, control))
            found = measure_wave(wave, period, vdd, stop, slopes)
            if abs(found["error"]) > RELOCK_PS * 1e-12:
                raise MeasurementError(f"seed {seed} stays {found['error'] * 1e12:.2f} ps off lock after a relock")
        return seed, control, first_error, found

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_seed, SEEDS))
    rising = np.array([found["corrected"] for _, _, _, found in results])
    for seed, control, first_error, found in results:
        report(f"seed{seed}_vctrl", control)
        report(f"seed{seed}_lock_error_ps", first_error * 1e12)
        report(f"seed{seed}_worst_ps", float(np.max(np.abs(found["corrected"]))) * 1e12)

    error, seed_index, spacing = worst_error(rising)
    sigma, sigmas = random_sigma(rising, systematic)
    report("error_ps", error * 1e12)
    report("worst_seed", SEEDS[seed_index])
    report("worst_spacing", spacing)
    report("sigma_ps", sigma * 1e12)
    for k, value in enumerate(sigmas):
        report(f"sigma{k}_ps", value * 1e12)
    report("lock_error_max_ps", max(abs(first_error) for _, _, first_error, _ in results) * 1e12)
    report("relocked_seeds", sum(abs(first_error) > RELOCK_PS * 1e-12 for _, _, first_error, _ in results))
    report("seeds_cpu_s", cpu_seconds() - locked)
    report("bench_cpu_s", cpu_seconds())
