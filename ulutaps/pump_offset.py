"""Static phase offset of the detector and pump over threshold mismatch seeds."""

import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, runs
from .in_lock import control_levels
from .loop import net
from .mismatch import SEEDS, mismatched
from .netlist import merge_parallel
from .waveform import MeasurementError, crossings, read

# Skews of feedback behind reference, one a cycle after a cycle at zero that clears the detector's state
SKEWS_PS = (-12.0, 0.0, 12.0)
WARM_UP_CYCLES = 1
REFERENCE_AT = 100e-12
EDGE = 15e-12
# A cycle's charge is taken from a quarter period before its reference edge, so an early feedback edge
# and its pulse fall inside the same window.
WINDOW_LEAD = 0.25
DRIVER_DELAY = 50e-12  # allowance for the drivers between the sources and the detector
# The offset is extrapolated past the outer skews by at most this much. A seed further off needs wider
# skews, since the detector's transfer has only been shown linear to 20 ps.
EXTRAPOLATE_PS = 10.0
DEFAULT_CODE = 7
# At tt and 4 GHz, 2 ps in place of 1 ps moved every seed's offset by 0.19 ps or less and kept the worst
# seed, for 40 % less CPU (loop-held-run-cost).
STEP = 2e-12
RUNS_AT_ONCE = 2
RUNS_VARIABLE = "ULUTAPS_PUMP_RUNS"
RUNS_LIMIT = 8
FILTER_NODES = ["vctrl", *[f"xfilter.chain{k}" for k in range(4)]]
PROBES = ["pd_ref", "pd_fb", "i(vsense)", "vctrl", "vreg"]


# DECK

def feedback_source(period, skews_ps, vdd):
    """A PWL source with one rising edge a period, each behind the reference's by its skew (first the
    warm-up cycles at zero skew), high for half a period."""
    skews = [0.0] * WARM_UP_CYCLES + list(skews_ps)
    points = ["0 0"]
    for k, skew in enumerate(skews):
        rise = REFERENCE_AT + k * period + skew * 1e-12
        fall = rise + period / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd:.6g}", f"{fall:.6g} {vdd:.6g}", f"{fall + EDGE:.6g} 0"]
    return f"vfb fb_source 0 pwl({' '.join(points)})"


def stop_time(period, cycles):
    return REFERENCE_AT + (cycles - WINDOW_LEAD) * period + DRIVER_DELAY


def deck_body(vdd, period, code, vctrl, skews_ps=SKEWS_PS):
    """The detector on its two drivers, the pump into the filter held at code and the regulator, from an
    operating point with vctrl and the filter chain at vctrl."""
    cycles = WARM_UP_CYCLES + len(skews_ps)
    lines = ["* SUPPLIES", "vdd vdd 0 {vdd}", "vdd_bench vdd_bench 0 {vdd}",
             "", "* REFERENCE AND FEEDBACK",
             "* Each edge passes a source resistance and two kit inverters, as tap 0 and tap 8 leave their",
             "* shifters' first inverters and the detector's drivers.",
             f"vref ref_source 0 pulse(0 {vdd:.6g} {REFERENCE_AT:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
             feedback_source(period, skews_ps, vdd),
             "rref ref_source ref_in 200", "rfb fb_source fb_in 200",
             "xref_first 0 vdd_bench ref_in ref_first INVx3_ASAP7_75t_R",
             "xfb_first 0 vdd_bench fb_in fb_first INVx3_ASAP7_75t_R",
             "xref_drive 0 vdd ref_first pd_ref INVx3_ASAP7_75t_R",
             "xfb_drive 0 vdd fb_first pd_fb INVx3_ASAP7_75t_R",
             "cwire_pd_ref pd_ref 0 {1f*cap_scale*wire_scale}", "cwire_pd_fb pd_fb 0 {1f*cap_scale*wire_scale}",
             "", "* DETECTOR, PUMP, FILTER AND REGULATOR",
             "xdetector pd_ref pd_fb up upb dn dnb vdd 0 phase_detector",
             "xpump up upb dn dnb pump_out vreg pump_on vdd 0 charge_pump",
             "vsense pump_out vctrl 0",
             "xfilter vctrl code3 code2 code1 code0 preset vctrl vdd 0 loop_filter",
             "xregulator vctrl vreg vdd 0 regulator",
             f"rload vreg 0 {line.REGULATOR_LOAD:g}",
             "cwire_vctrl vctrl 0 {0.15f*cap_scale*wire_scale}",
             "", "* HELD CODE, PRESET RELEASED AND PUMP ON, each through a gate's output resistance"]
    levels = {name: value for name, value in control_levels(code).items() if name.startswith(("code", "preset"))}
    levels["pump_on"] = 1
    for name, level in levels.items():
        lines.append(f"v{net(name)} {net(name)}_source 0 {vdd if level else 0:.6g}")
        lines.append(f"r{net(name)} {net(name)}_source {net(name)} {line.DRIVER_OHMS:g}")
    lines += ["", "* NEAR LOCK",
              "* The operating point holds vctrl and the filter chain here, and the transient releases them.",
              ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in FILTER_NODES),
              "", ".options method=trap rshunt=1e9",
              f".tran 1p {stop_time(period, cycles):.6g} 0 {STEP:.3g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata offset.txt {' '.join(PROBES)}",
              "quit", ".endc"]
    return "\n".join(lines)


# MEASUREMENT

def cycle_charges(time, current, reference_edges, period):
    """Charge into vctrl in each reference cycle, from WINDOW_LEAD of a period before its edge to a period on."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasurementError("cycle charges need equal one-dimensional time and current arrays")
    charges = []
    for edge in np.asarray(reference_edges, float):
        start, end = edge - WINDOW_LEAD * period, edge + (1 - WINDOW_LEAD) * period
        if start < time[0] or end > time[-1] + 0.5e-12:
            raise MeasurementError(f"the cycle of the reference edge at {edge * 1e9:.4f} ns runs outside the waveform")
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [min(end, time[-1])]])
        values = np.interp(points, time, current)
        charges.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))
    return np.array(charges)


def zero_skew(skews_ps, charges):
    """The skew in ps at which the charge a cycle is zero, by straight lines between neighbouring skews.

    The charge must rise with the skew, since a later feedback edge widens up against dn. Outside the
    skews it is extrapolated along the nearer outer segment by at most EXTRAPOLATE_PS."""
    skews, charges = np.asarray(skews_ps, float), np.asarray(charges, float)
    if skews.ndim != 1 or skews.shape != charges.shape or len(skews) < 2:
        raise MeasurementError("a zero crossing needs two skews or more, each with its charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a skew or charge is not finite")
    if np.any(np.diff(skews) <= 0):
        raise MeasurementError("the skews must rise")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError(f"the charge a cycle does not rise with the skew: {charges.tolist()}")
    segment = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, len(skews) - 2))
    slope = (charges[segment + 1] - charges[segment]) / (skews[segment + 1] - skews[segment])
    offset = float(skews[segment] - charges[segment] / slope)
    if not skews[0] - EXTRAPOLATE_PS <= offset <= skews[-1] + EXTRAPOLATE_PS:
        raise MeasurementError(f"the offset of {offset:.1f} ps lies too far outside the skews {skews.tolist()} ps")
    return offset


def measure_wave(wave, period, vdd, skews_ps=SKEWS_PS):
    """(offset in ps, the measured cycles' charges in C) of one run."""
    missing = [name for name in ("pd_ref", "i(vsense)") if name not in wave]
    if missing:
        raise MeasurementError(f"the waveform has no {', '.join(missing)}")
    edges = crossings(wave["time"], wave["pd_ref"], vdd / 2, "rise")
    cycles = WARM_UP_CYCLES + len(skews_ps)
    if len(edges) != cycles:
        raise MeasurementError(f"the reference reached the detector {len(edges)} times, not {cycles}")
    charges = cycle_charges(wave["time"], wave["i(vsense)"], edges[WARM_UP_CYCLES:], period)
    return zero_skew(skews_ps, charges), charges


def largest(offsets):
    """(seed, offset) of the largest offset magnitude in {seed: offset}; the lower seed wins a tie."""
    if not offsets:
        raise MeasurementError("no seed offsets to choose from")
    values = {seed: float(value) for seed, value in offsets.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"a seed offset is not finite: {values}")
    seed = min(values, key=lambda key: (-abs(values[key]), key))
    return seed, values[seed]


def runs_at_once(environment=None):
    return runs.runs_at_once(environment, RUNS_LIMIT, RUNS_VARIABLE, RUNS_AT_ONCE)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RUNS

class Bench:
    """The detector and pump decks of one corner and rate."""

    def __init__(self, corner, code=DEFAULT_CODE, vctrl=None):
        if not corner.fref:
            raise MeasurementError("the pump offset needs fref, given by the row's at")
        self.corner, self.period, self.code = corner, 1 / corner.fref, code
        self.vctrl = line.preset_vctrl(corner) if vctrl is None else float(vctrl)
        self.cells = corner.netlist.read_text()
        self.merged = merge_parallel(self.cells)[0]

    def netlist(self, body, seed):
        """Merged cells with no mismatch (seed 0), or every unit with the seed's own draw."""
        if seed == 0:
            return "\n".join([self.merged, body])
        return mismatched("\n".join([self.cells, body]), seed).text

    def simulate(self, seed):
        """The offset in ps, the charges and the CPU seconds of one seed (0 for none)."""
        corner = self.corner
        folder = corner.folder / f"pump_offset_{self.code}_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        body = deck_body(corner.vdd, self.period, self.code, self.vctrl)
        deck = folder / "offset.sp"
        text = "\n".join([f"* pump offset, seed {seed} at {corner.name}", f'.include "{corner.header}"',
                          f".param wire_scale={corner.wire_scale:g}", self.netlist(body, seed), ".end", ""])
        deck.write_text(text)
        try:
            _, cpu = runs.timed_run(deck, folder / "offset.log", minutes=20)
        except MeasurementError as error:
            # The operating point at ff, code 11, seed 2 came out nan and stopped the run at its first time
            # point; 100 Mohm on every node instead of 1 Gohm finds it, and leaks 3 nA from vctrl, under an
            # attocoulomb a cycle against the femtocoulombs measured
            if "timestep too small" not in str(error).lower():
                raise
            deck.write_text(text.replace("rshunt=1e9", "rshunt=1e8"))
            _, cpu = runs.timed_run(deck, folder / "offset.log", minutes=20)
        runs.LEDGER.add("pump_offset", cpu)
        return (*measure_wave(read(folder / "offset.txt"), self.period, corner.vdd), cpu)


def offsets(corner, seeds, code=DEFAULT_CODE, vctrl=None, report=None):
    """{seed: offset in ps} over seeds, seed 0 being the deck without mismatch. report(name, value), when
    given, receives each seed's offset and charges and the CPU seconds."""
    seeds = list(seeds)
    bad = [seed for seed in seeds if seed != 0 and seed not in SEEDS]
    if not seeds or bad:
        raise MeasurementError(f"seeds must be 0 or from {SEEDS[0]} to {SEEDS[-1]}, not {bad or 'none'}")
    bench = Bench(corner, code, vctrl)

    # Every seed runs before a failure is raised, so one bad seed does not hide the others
    def attempt(seed):
        try:
            return bench.simulate(seed)
        except MeasurementError as error:
            return error

    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        results = dict(zip(seeds, pool.map(attempt, seeds)))
    failed = {seed: result for seed, result in results.items() if isinstance(result, MeasurementError)}
    if failed:
        raise MeasurementError("; ".join(f"seed {seed}: {error}" for seed, error in failed.items()))
    if report:
        report("pump_offset_vctrl", bench.vctrl)
        for seed, (offset, charges, _) in results.items():
            report(f"pump_offset_seed{seed}_ps", offset)
            for skew, charge in zip(SKEWS_PS, charges):
                report(f"pump_offset_seed{seed}_q{skew:+.0f}ps_fc", charge * 1e15)
        report("pump_offset_cpu_s", sum(cpu for _, _, cpu in results.values()))
    return {seed: offset for seed, (offset, _, _) in results.items()}


def worst_seed(corner, seeds, code=DEFAULT_CODE, vctrl=None, report=None):
    """(seed, offset in ps, {seed: offset}) of the seed whose detector and pump lock furthest from zero
    skew. vctrl defaults to the preset level; the loop bench passes its settled code and vctrl."""
    if 0 in seeds:
        raise MeasurementError("the worst seed is chosen among mismatch seeds, not seed 0")
    found = offsets(corner, seeds, code, vctrl, report)
    seed, offset = largest(found)
    return seed, offset, found
