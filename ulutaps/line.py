"""Line bench: tap 8 against tap 0 over codes and control voltage, through the regulator."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ngspice
from .bench import ROOT
from .runs import LEDGER, runs_at_once, stepped_run, timed_run
from .waveform import MeasurementError, crossings, read

BAND_GHZ = (2.5, 4.0)
LOW_SHARE, HIGH_SHARE = 0.1, 0.9  # rail ladder taps
# The ladder's mid tap, which set the preset until the preset cell took over (R17); kept only for scripts that
# still model the old preset. The preset now comes from preset_levels(corner).
PRESET_SHARE = 15.3 / 35
TOP_VREG = 0.60  # the highest vreg at which a held code may lock (R14)
STEP_LIMIT = 0.95  # a held code's step from the code below, as a share of its tuning up to TOP_VREG (R17)
SCAN_MHZ = 50  # references scanned over the band for the code the search holds
SENSITIVITY_GUESS = 1.8  # -dln(D)/dln(vreg), before the top supply is measured
# One code a window and one reference edge 0.3 ns after it opens. A window holds the code's delay at the
# slow corner with room to spare (at ss and the preset, vreg 0.50 V, code 10 took 0.37 ns after a 0.15 ns
# reference path); an edge that misses its window stops the bench. Shorter windows, which the slow corner
# would allow, change the model's fit, and with them a cold start of the model at ss stalled for over
# 25 minutes (model-cold-start-stall), so the model's fit keeps these.
WINDOWS = [0.9e-9] * 8 + [1.0e-9, 1.1e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.9e-9, 2.3e-9, 3.0e-9]
LAUNCH = 0.3e-9
SLOWEST = 4e-9  # how long the bench waits for an edge at the low rail
STEP = 2e-12
RAMP = 0.2e-9  # supply ramp at power-up
# Every bench source on a gate drives it through the output resistance of a small driver. An ideal
# source on a gate made ngspice stop with 'timestep too small' at a later reference or code edge.
DRIVER_OHMS = 200
SETTLE = 3e-9  # power-up before the first window


# FIGURES FROM DELAY RANGES

def range_figures(shortest, longest, longest_is_bound=False, band=BAND_GHZ):
    """Row figures from each code's delay range [shortest, longest] in seconds over the control window.

    With longest_is_bound, each longest is only known to be at least that long. The figures are then bounds
    on the true ones, each on the side its row limits: the lowest reference is at most the one given, the
    coverage and the least overlap at least. The overlap bound takes the narrower range as the faster code's,
    which is never narrower than the true one, since a slower code has no shorter upper end."""
    shortest, longest = np.asarray(shortest, float), np.asarray(longest, float)
    if shortest.shape != longest.shape or len(shortest) < 2:
        raise MeasurementError("range figures need the same number (two or more) of shortest and longest delays")
    if not np.all(np.isfinite(shortest)) or np.any(shortest <= 0) or np.any(~(longest >= shortest)):
        raise MeasurementError("every code needs a finite shortest delay no longer than its longest")
    if not np.all(np.isfinite(longest)):
        raise MeasurementError("every code needs a finite longest delay, or a finite bound on it")
    low_ghz, high_ghz = 1e-9 / longest, 1e-9 / shortest
    grid = np.linspace(band[0], band[1], 1501)
    covered = np.zeros_like(grid, dtype=bool)
    for low, high in zip(low_ghz, high_ghz):
        covered |= (grid >= low) & (grid <= high)

    overlaps = []
    for index in range(len(shortest) - 1):
        starts, ends = shortest[index:index + 2], longest[index:index + 2]
        if longest_is_bound:
            overlap, narrower = ends[0] - starts[1], ends[0] - starts[0]
        else:
            overlap, narrower = ends.min() - starts.max(), min(ends - starts)
        overlaps.append(100.0 * overlap / narrower if narrower > 0 else -math.inf)
    return {"lowest_locked_ghz": float(np.min(low_ghz)), "highest_locked_ghz": float(np.max(high_ghz)),
            "coverage_pct": 100.0 * covered.mean(), "overlap_min_pct": float(min(overlaps)), "overlaps": overlaps}


def sensitivity(delay_low, delay_high, vreg_low, vreg_high):
    """S = -dln(delay)/dln(vreg), the line's delay sensitivity to its supply."""
    if min(delay_low, delay_high, vreg_low, vreg_high) <= 0 or vreg_high == vreg_low:
        raise MeasurementError("a sensitivity needs positive delays and two different supplies")
    return -math.log(delay_high / delay_low) / math.log(vreg_high / vreg_low)


# CODE STEPS AGAINST TUNING

def code_steps(delays):
    """D(c)/D(c-1) for c = 1 .. n-1: the step into each code from the code below it, at one control voltage."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasurementError("code steps need two or more finite positive delays")
    return list(delays[1:] / delays[:-1])


def tuned_delay(delay_preset, delay_high, vreg_preset, vreg_high, vreg):
    """A code's delay at vreg, interpolated between its two measured points by the power law D ~ vreg^-S."""
    slope = sensitivity(delay_preset, delay_high, vreg_preset, vreg_high)
    return delay_preset * (vreg / vreg_preset) ** -slope


def lock_vreg(delay_preset, delay_high, vreg_preset, vreg_high, period):
    """The vreg at which a code whose delays were measured at two supplies reaches the period."""
    if period <= 0:
        raise MeasurementError("a lock supply needs a positive period")
    slope = sensitivity(delay_preset, delay_high, vreg_preset, vreg_high)
    if slope <= 0:
        raise MeasurementError(f"the delay does not fall as vreg rises (S = {slope:.3g})")
    return vreg_preset * (delay_preset / period) ** (1 / slope)


def search_code(delays, period):
    """The code the search holds at this period: the first whose delay at the preset reaches it, or None."""
    for code, delay in enumerate(delays):
        if not math.isfinite(delay) or delay <= 0:
            raise MeasurementError(f"code {code} has no delay at the preset: {delay}")
        if delay >= period:
            return code
    return None


def at_rate(preset, supplies, high, supplies_high, shift):
    """Every code's delay and supply at the preset with vreg moved by shift, each by its own power law
    between its two measured points; a code without a second point takes the median law of the others."""
    laws = {code: sensitivity(delay, other, low, top)
            for code, (delay, other, low, top) in enumerate(zip(preset, high, supplies, supplies_high)) if other is not None}
    shifts = list(shift) if np.ndim(shift) else [shift] * len(supplies)
    if any(shifts) and not laws:
        raise MeasurementError("moving the preset to another rate needs one code or more at the top supply")
    typical = float(np.median(list(laws.values()))) if laws else 0.0
    moved = [low + change for low, change in zip(supplies, shifts)]
    return [delay * (new / low) ** -laws.get(code, typical)
            for code, (delay, low, new) in enumerate(zip(preset, supplies, moved))], moved


def lock_table(preset, high, supplies_preset, supplies_high, top_vreg=TOP_VREG, band=BAND_GHZ, step_mhz=SCAN_MHZ,
               shift_for=None):
    """Per code and per reference in band, what the search holds and how far the analog loop must go.

    preset and high are every code's delay at the preset and at the higher supply, with the supplies that
    each window measured. A code not measured at the higher supply has None there and must not be held.
    shift_for(GHz) gives how far vreg at the preset sits above the measured one at that reference's load,
    for every code or as one number.
    Returns a dict: steps (D(c)/D(c-1) at the preset, c >= 1), tunings (D(c) at the preset over D(c) at
    top_vreg, from each code's own power law), rows [(GHz, held code or None, lock vreg or None)],
    step_to_tuning {held code: worst step into it over its tuning}, and the worst of each."""
    preset, high = list(preset), list(high)
    if len(preset) != len(high) or len(preset) != len(supplies_preset) or len(high) != len(supplies_high):
        raise MeasurementError("the lock table needs a delay and a supply for every code in both runs")
    steps = code_steps(preset)
    tunings = [math.nan if other is None else delay / tuned_delay(delay, other, low, top, top_vreg)
               for delay, other, low, top in zip(preset, high, supplies_preset, supplies_high)]
    count = int(round((band[1] - band[0]) * 1000 / step_mhz)) + 1
    rows, ratios = [], {}
    for ghz in np.linspace(band[0], band[1], count):
        shift = shift_for(float(ghz)) if shift_for else 0.0
        delays, supplies = at_rate(preset, supplies_preset, high, supplies_high, shift) if np.any(shift) else (preset, supplies_preset)
        code = search_code(delays, 1e-9 / ghz)
        if code is None:
            rows.append((float(ghz), None, None))
            continue
        if high[code] is None:
            raise MeasurementError(f"code {code} is held at {ghz:.2f} GHz but was not measured at the top supply")
        vreg = lock_vreg(delays[code], high[code], supplies[code], supplies_high[code], 1e-9 / ghz)
        rows.append((float(ghz), code, vreg))
        if code > 0:
            tuning = delays[code] / tuned_delay(delays[code], high[code], supplies[code], supplies_high[code], top_vreg)
            ratios[code] = max(ratios.get(code, -math.inf), delays[code] / delays[code - 1] / tuning)
    held = [row for row in rows if row[1] is not None]
    return {"steps": steps, "tunings": tunings, "rows": rows, "step_to_tuning": ratios,
            "step_to_tuning_max": max(ratios.values()) if ratios else math.nan,
            "lock_vreg_max": max(row[2] for row in held) if held else math.nan,
            "unheld": len(rows) - len(held)}


def rate_shift(vreg_fast, vreg_slow, periods, fast_ghz=1e-9 / 250e-12, slow_ghz=1e-9 / 400e-12):
    """For a reference in GHz, how far vreg at the preset sits from where each code was measured, straight
    in the rate between the bridge code's values at 4 and 2.5 GHz."""
    slope = (vreg_slow - vreg_fast) / (slow_ghz - fast_ghz)
    return lambda ghz: [slope * (ghz - 1e-9 / period) for period in periods]


# DECKS

def window_starts(windows):
    return SETTLE + np.concatenate([[0.0], np.cumsum(windows)[:-1]])


def code_sources(codes, windows, edge=20e-12):
    """PWL sources that hold codes[i] through window i, at vdd level."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if codes[0] >> bit & 1 else "0"
        points = ["0", level]
        for code, start in zip(codes[1:], window_starts(windows)[1:]):
            new = "{vdd}" if code >> bit & 1 else "0"
            if new != level:
                points += [f"{start:.6g}", level, f"{start + edge:.6g}", new]
                level = new
        lines.append(f"vcode{bit} code_source[{bit}] 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code_source[{bit}] code[{bit}] {DRIVER_OHMS:g}")
    return lines


def reference_source(windows, edge=15e-12):
    """One rising edge LAUNCH after each window opens, and a falling edge half way to its end."""
    points = ["0", "0"]
    for start, window in zip(window_starts(windows), windows):
        rise = start + LAUNCH
        fall = rise + (window - LAUNCH) / 2
        points += [f"{rise:.6g}", "0", f"{rise + edge:.6g}", "{vdd}", f"{fall:.6g}", "{vdd}", f"{fall + edge:.6g}", "0"]
    return f"vsource source 0 pwl({' '.join(points)})"


def deck_body(vctrl, codes, windows, step=STEP):
    """One transient at a held control voltage, stepping the code once a window after power-up."""
    stop = SETTLE + sum(windows)
    lines = ["* SUPPLIES AND CONTROL",
             "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vctrl vctrl_source 0 pwl(0 0 {RAMP:.3g} {vctrl:.6g})",
             f"rctrl vctrl_source vctrl {DRIVER_OHMS:g}",
             "xregulator vctrl vreg vdd 0 regulator",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             reference_source(windows), "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R",
             "", "* CODE, one value a window, through a gate's output resistance"]
    lines += code_sources(codes, windows)
    phases = " ".join(f"phase[{k}]" for k in range(8))
    phases_b = " ".join(f"phase_b[{k}]" for k in range(8))
    lines += [f"vselect_on select_source 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"rselect select_source select_on {DRIVER_OHMS:g}",
              "", "* LINE WITH ITS TAP LOADS",
              f"xphases ref ref_vdd pd_ref pd_fb clock_ls {phases} {phases_b} monitor_early monitor_late mux_even mux_odd "
              "code[3] code[2] code[1] code[0] 0 0 0 select_on 0 0 0 select_on vreg vdd 0 phase_generator",
              "", "* BRANCH LOADS: detector and sampler inputs, interpolator"]
    for net, farads in [("pd_ref", 1.0), ("pd_fb", 1.0), ("clock_ls", 5.0), ("ref_vdd", 3.0), ("monitor_early", 1.0),
                        ("monitor_late", 1.0), ("mux_even", 1.0), ("mux_odd", 1.0)]:
        lines.append(f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}")
    for k in range(8):
        lines.append(f"cload_phase{k} phase[{k}] 0 {{2f*cap_scale}}")
        lines.append(f"cload_phase_b{k} phase_b[{k}] 0 {{2f*cap_scale}}")
    # The default solver: KLU took 18 % less CPU on the fit's floor run at tt, but the tt run at -40 C and the
    # high supply ran past 19 CPU-minutes at 2 ps on it, against 140 s (model-fit-line-solver).
    lines += ["", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {step:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              'wrdata line.txt xphases.tap_p0 xphases.tap_p8 vreg vctrl', "quit", ".endc"]
    return "\n".join(lines)


# ANALYSIS

def window_delays(wave, windows, launch=LAUNCH):
    """Tap 0 to tap 8 delay of the reference edge launched in each window, at half the supply of the moment,
    and the mean vreg over the edge's flight from tap 0 to tap 8.

    A line keeps its edges in order, so the n-th rising edge of tap 8 after the first launch belongs to the
    n-th launch, whichever window it falls in. An edge that reaches tap 8 only after its window has closed,
    or never, gives inf: its code was held for window - launch only, which bounds its delay from below, and
    its supply is the mean over the rest of the window. The supply is taken over the flight because vreg
    recovers once the edge has passed: over the whole window the long codes at ff read 2 to 5 % high."""
    time, vreg = wave["time"], wave["vreg"]
    half = vreg / 2
    start = crossings(time, wave["xphases.tap_p0"] - half, 0.0, "rise")
    end = crossings(time, wave["xphases.tap_p8"] - half, 0.0, "rise")
    launches = []
    for index, (opened, window) in enumerate(zip(window_starts(windows), windows)):
        closed = opened + window
        launched = start[(start > opened + launch - 0.1e-9) & (start < closed)]
        if len(launched) == 0:
            raise MeasurementError(f"window {index}: tap 0 never rose, so the reference did not reach the line")
        launches.append((launched[0], closed))
    arrivals = end[end > launches[0][0]]
    found, supplies = [], []
    for index, (launched, closed) in enumerate(launches):
        arrived = index < len(arrivals) and arrivals[index] <= closed
        found.append(float(arrivals[index] - launched) if arrived else math.inf)
        inside = (time >= launched) & (time <= (arrivals[index] if arrived else closed))
        supplies.append(float(np.mean(vreg[inside])))
    return found, supplies


# RUNS

LOW_CODES = list(range(1, 16))  # measured at the low rail after code 0


# Windows of code 0 run before the measured ones and are dropped. The regulator can only source current, so
# after power-up vreg stays above its level (0.56 V against 0.50 V at tt and the preset) until line edges
# draw it down: without them code 0, measured first, read 7 % fast and the step into code 1 1.16.
WARMUP = 2


def runs(vdd, preset_vctrl, top_vctrl):
    """Name: (control voltage, codes, windows). Each run powers up on its own; all but the low rail's
    begin with WARMUP windows of code 0 (see warmed)."""
    def warmed(codes, windows):
        return [0] * WARMUP + codes, [WINDOWS[0]] * WARMUP + windows
    return {
        "high": (HIGH_SHARE * vdd, *warmed(list(range(16)), WINDOWS)),
        "preset": (preset_vctrl, *warmed(list(range(16)), WINDOWS)),
        "top": (top_vctrl, *warmed(list(range(16)), WINDOWS)),
        "above": (preset_vctrl * 1.1, *warmed([0, 7, 15], [WINDOWS[code] for code in (0, 7, 15)])),
        "low": (LOW_SHARE * vdd, [0], [SLOWEST + LAUNCH]),
    }


def without_warmup(found):
    """A run's (delays, supplies) with its warm-up windows dropped."""
    delays, supplies = found
    if len(delays) <= WARMUP or len(supplies) != len(delays):
        raise MeasurementError(f"a run with warm-up windows needs more than {WARMUP} windows")
    return delays[WARMUP:], supplies[WARMUP:]


# PRESET LEVEL

PRESET_CELL = "preset_reference"
PRESET_SETTLE = 30e-9  # the preset cell's 1 pF settles within a few ns
TOP_PROBES = (0.30, 0.36)  # vctrl levels that bracket vreg TOP_VREG through the regulator at every corner
# Each regulator drives 1 kohm (0.5 mA at 0.5 V) for the line's draw: unloaded, the pass device's leakage
# at 125 C holds vreg near 0.59 V whatever vctrl is.
REGULATOR_LOAD = 1e3


def preset_deck_body():
    """The preset cell alone into a regulator, and a second regulator at two control levels, to find what
    control voltage gives TOP_VREG. Powered up from zero like the line."""
    first, second = TOP_PROBES
    return "\n".join([
        f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
        f"xpreset vdd 0 preset_level {PRESET_CELL}", "xregulator preset_level vreg vdd 0 regulator",
        f"vprobe probe_source 0 pwl(0 0 {RAMP:.3g} {first} {PRESET_SETTLE:.3g} {first} "
        f"{PRESET_SETTLE + 20e-12:.6g} {second})",
        f"rprobe probe_source probe {DRIVER_OHMS:g}", "xprobe_regulator probe vreg_probe vdd 0 regulator",
        f"rload vreg 0 {REGULATOR_LOAD:g}", f"rload_probe vreg_probe 0 {REGULATOR_LOAD:g}",
        ".options method=trap rshunt=1e9", f".tran 10p {2 * PRESET_SETTLE:.3g} uic",
        f".meas tran preset_vctrl avg v(preset_level) from={0.8 * PRESET_SETTLE:.3g} to={PRESET_SETTLE:.3g}",
        f".meas tran preset_vreg avg v(vreg) from={0.8 * PRESET_SETTLE:.3g} to={PRESET_SETTLE:.3g}",
        f".meas tran probe_low avg v(vreg_probe) from={0.8 * PRESET_SETTLE:.3g} to={PRESET_SETTLE:.3g}",
        f".meas tran probe_high avg v(vreg_probe) from={1.8 * PRESET_SETTLE:.3g} to={2 * PRESET_SETTLE:.3g}"])


def control_for(vreg, probes, probe_vregs):
    """The control voltage that gives vreg, by a straight line through two measured regulator points."""
    (first, second), (low, high) = probes, probe_vregs
    if second == first or not (high - low) / (second - first) > 0:
        raise MeasurementError(f"the regulator gave {low:.4g} and {high:.4g} V at vctrl {first} and {second} V")
    return first + (vreg - low) * (second - first) / (high - low)


def preset_levels(corner):
    """(preset vctrl, the vreg it gives, the vctrl for TOP_VREG) at this corner, from a short run of the
    preset cell and the regulator. Measured once a corner."""
    found = getattr(corner, "preset_levels", None)
    if found is None:
        folder = corner.folder / "line_preset_level"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "preset.sp"
        deck.write_text(corner.deck("* line bench, preset level", preset_deck_body()))
        text, cpu = timed_run(deck, folder / "preset.log", minutes=10)
        LEDGER.add("preset_level", cpu)
        values = ngspice.measures(text)
        missing = [name for name in ("preset_vctrl", "preset_vreg", "probe_low", "probe_high") if name not in values]
        if missing:
            raise MeasurementError(f"the preset run gave no {', '.join(missing)}")
        top = control_for(TOP_VREG, TOP_PROBES, (values["probe_low"], values["probe_high"]))
        found = (values["preset_vctrl"], values["preset_vreg"], top)
        corner.preset_levels = found
    return found


def preset_vctrl(corner):
    """The preset control voltage at this corner, as the preset cell gives it at the corner's supply."""
    return preset_levels(corner)[0]


def low_bounds(codes, delays, windows, count=16):
    """For each code, a lower bound on its delay at the low rail from the codes measured there.

    A slower code is never faster than a faster one at the same control voltage, so each code takes the
    delay of the slowest measured code at or below it; an edge that never came counts as its window."""
    known = {code: delay if math.isfinite(delay) else window - LAUNCH for code, delay, window in zip(codes, delays, windows)}
    if 0 not in known:
        raise MeasurementError("the low rail needs code 0 measured")
    return [known[max(code for code in known if code <= index)] for index in range(count)]


def simulate(corner, name, vctrl, codes, windows, step=STEP):
    folder = corner.folder / f"line_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    body = deck_body(vctrl, codes, windows, step)
    deck = folder / "line.sp"
    deck.write_text(corner.deck(f"* line bench, {name}", body))
    _, cpu = timed_run(deck, folder / "line.log", minutes=90)
    LEDGER.add(f"line_{name}", cpu)
    return window_delays(read(folder / "line.txt"), windows)


def measure_single_edges(corner, report):
    """The line bench as first built: single edges under the line's own loads, every code at each level."""
    vctrl_preset, vreg_preset_cell, vctrl_top = preset_levels(corner)
    report("preset_vctrl", vctrl_preset)
    report("preset_cell_vreg", vreg_preset_cell)
    report("top_vctrl", vctrl_top)
    plan = runs(corner.vdd, vctrl_preset, vctrl_top)
    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        futures = {name: pool.submit(simulate, corner, name, *settings) for name, settings in plan.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name in ("high", "preset", "top", "above"):
        results[name] = without_warmup(results[name])
    shortest, preset = results["high"][0], results["preset"][0]
    for name in ("high", "preset", "top"):
        if any(math.isinf(delay) for delay in results[name][0]):
            raise MeasurementError(f"the line missed an edge in the {name} run: {results[name][0]}")

    # The rest of the low rail, with windows from code 0's delay there and the codes' ratios at the preset
    vctrl, codes, windows = plan["low"]
    first = results["low"][0][0]
    if math.isfinite(first):
        # A window that closes before the edge still bounds the delay from below, and 3 ns is far beyond
        # any delay at 0.9 vdd, which is all the overlap bound needs.
        scale = 1.5 * first / preset[0]
        more = [min(3e-9, max(1e-9, scale * preset[code])) + LAUNCH for code in LOW_CODES]
        found, _ = simulate(corner, "low_more", vctrl, LOW_CODES, more)
        codes, delays, windows = [0, *LOW_CODES], [first, *found], [*windows, *more]
    else:
        delays = [first]
    longest = [max(bound, delay) for bound, delay in zip(low_bounds(codes, delays, windows), shortest)]

    figures = range_figures(shortest, longest, longest_is_bound=True)
    for name in ("lowest_locked_ghz", "highest_locked_ghz", "coverage_pct", "overlap_min_pct"):
        report(name, figures[name])
    for code, delay, window in zip(codes, delays, windows):
        report(f"low_code{code}_ps", (delay if math.isfinite(delay) else window - LAUNCH) * 1e12)
        report(f"low_code{code}_reached", float(math.isfinite(delay)))
    report("vreg_high", float(np.mean(results["high"][1])))
    report("vreg_preset", float(np.mean(results["preset"][1])))
    report("vreg_top", float(np.mean(results["top"][1])))
    report("vreg_low", float(np.mean(results["low"][1])))

    supplies = results["preset"][1]
    for code, delay in enumerate(preset):
        report(f"preset_code{code}_ps", delay * 1e12)
    for code, delay in enumerate(shortest):
        report(f"high_code{code}_ps", delay * 1e12)
    above, above_supplies = results["above"]
    for index, code in enumerate(plan["above"][1][WARMUP:]):
        report(f"s_code{code}", sensitivity(preset[code], above[index], supplies[code], above_supplies[index]))

    # Code steps against each code's tuning up to TOP_VREG, and what the search holds over the band
    table = lock_table(preset, results["top"][0], supplies, results["top"][1])
    for code, step in enumerate(table["steps"], start=1):
        report(f"step_code{code}", step)
    for code, tuning in enumerate(table["tunings"]):
        report(f"tuning_code{code}", tuning)
    report_lock_table(table, preset, report)


def report_lock_table(table, preset, report):
    """The held code and lock supply at each scanned reference, and the step and supply figures."""
    for ghz, code, vreg in table["rows"]:
        tag = f"ref{round(ghz * 1000):d}"
        report(f"{tag}_code", math.nan if code is None else code)
        report(f"{tag}_vreg_v", math.nan if vreg is None else vreg)
    for code, ratio in sorted(table["step_to_tuning"].items()):
        report(f"step_to_tuning_code{code}", ratio)
    report("step_to_tuning_max", table["step_to_tuning_max"])
    report("lock_vreg_max_v", table["lock_vreg_max"])
    report("refs_without_code", table["unheld"])
    report("ratio_15_to_0", preset[15] / preset[0])


# CHIP LOADS AT THE RATE
# The line runs with every block that the chip puts on vreg, taken from the product level as written there,
# and with the reference at the rate, so that the regulator carries the chip's own load.

PRODUCT_LEVEL = ROOT / "spice" / "ulutaps.spice"
LEVEL_INSTANCES = ("xphases", "xregulator", "cwire_vreg")
LEVEL_SECTION = "INTERPOLATOR"
# Nets that leave the copied blocks, each with the load of its next stage
NET_LOADS = {"pd_ref": 1.0, "pd_fb": 1.0, "clock_ls": 5.0, "ref_vdd": 3.0, "monitor_early": 1.0, "monitor_late": 1.0,
             **{f"phase{k}": 2.0 for k in range(8)}, **{f"phase_b{k}": 2.0 for k in range(8)}, "iclk": 1.0}
# A mid interpolator code: tap 0 and tap 1 mixed with half the weights each
CONTROLS = {**{f"select_even{k}": int(k == 0) for k in range(4)}, **{f"select_odd{k}": int(k == 0) for k in range(4)},
            **{f"weight{k}": int(k < 4) for k in range(8)}}
POWER_UP = 1.2e-9  # at the first segment's code and rate; vreg has stopped ringing by then at tt
LEAD = 20e-12  # code change ahead of the segment's first reference edge
LATENCY = 70e-12  # reference edge to tap 0, through both buffers
ARRIVAL = 30e-12  # room after the expected tap 8 edge
FASTEST, SLOWEST_RATE = 250e-12, 400e-12  # periods at the band's ends
# Code 0 at the low rail on one edge. At ff (vreg 0.26 V) the reference buffer and a stage take about 0.3 and
# 0.5 ns, so tap 0 barely crossed within a 1.5 ns window (delay_stage-low-supply-stall), and tap 8 does not
# rise within 3 ns: there the window itself sets the bound on the longest delay, so it stays at 3 ns.
LOW_WINDOW = 3.0e-9
# At tt and ss tap 8 rose 1.25 and 0.57 ns after the window opened (CI run of 28e2f1c)
LOW_WINDOWS = {"tt": 1.7e-9, "ss": 0.8e-9}
# The edge falls half of LOW_WINDOW after it rises, or in a shorter window at LOW_FALL of it, after tap 8 has
# risen at tt and ss
LOW_FALL = 0.85
SETTLE_CYCLES = 3  # after a change of rate
# Longest line run at 4 GHz. At tt and the preset, codes 13 to 15 (1.8 periods and more) lost edges at 4 GHz.
FAST_LIMIT = 0.40e-9
# Code 0 and code 15 at the preset, from earlier line runs at each corner, with the chip's supply about 30 ps
# slower at ss (the design review, R27). They size the windows of the preset sweep only.
PRESET_GUESS = {"tt": (0.18e-9, 0.72e-9), "ss": (0.25e-9, 0.93e-9), "ff": (0.14e-9, 0.52e-9)}
GUESS_MARGIN = 1.1
RETRY_MARGIN = 1.6  # on the guess, for a code that missed its window
# Maximum steps of a rate run, the first one unless the run stops with 'timestep too small'. At tt 4 ps moved
# codes 0 to 5 at the preset by 0.30 to 0.35 ps against 2 ps for 45 % less CPU, and 5 ps stopped within 4 ns.
# At ff both runs stopped at 4 ps within about 90 s, so ff starts at 2 ps. The preset sweep runs through at
# 3 ps there, but its 0.2 ps longer delays move the code held at 2.9 GHz and lock_supply by 7 mV, and the
# rails run stops at 3 ps too (line-bench-ff-step).
RATE_STEPS = (4e-12, 2e-12, 1e-12)
FIRST_STEP = {"ff": 2e-12}
SIMULATED = {}  # seconds simulated by each rate run
EDGE_PERIODS = 1.9  # longest line, in periods of the reference, that keeps every edge
# A code's delay at the high rail over its delay at the preset. The line runs measured 0.55 to 0.69 at tt, ss
# and ff, so this sizes the high rail's windows from above.
HIGH_SHARE_GUESS = 0.75


class Segment:
    """One code at one control voltage for length seconds, with the reference at period, or one edge if
    period is None."""

    def __init__(self, code, vctrl, period, length):
        if period is not None and (length < period or abs(length / period - round(length / period)) > 1e-6):
            raise MeasurementError(f"a segment of {length * 1e12:.0f} ps is not a whole number of its {period * 1e12:.0f} ps periods")
        self.code, self.vctrl, self.period, self.length = code, vctrl, period, length

    def __repr__(self):
        return f"Segment({self.code}, {self.vctrl:.4g}, {self.period}, {self.length:.4g})"


def level_loads(text):
    """The lines of the product level that put load on vreg, copied as they stand there."""
    found, inside = {}, False
    section = []
    for raw in text.replace("\n+", " ").splitlines():
        stripped = raw.strip()
        words = stripped.split()
        if not words:
            continue
        if stripped.startswith("*"):
            inside = stripped.lstrip("* ").upper() == LEVEL_SECTION
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            section.append(stripped)
        elif words[0].lower() in LEVEL_INSTANCES:
            found[words[0].lower()] = stripped
    missing = [name for name in LEVEL_INSTANCES if name not in found]
    if missing or not any(entry.split()[-1] == "interpolator" for entry in section):
        raise MeasurementError(f"the product level lacks {', '.join(missing) or 'its interpolator section'}")
    return [found[name] for name in LEVEL_INSTANCES] + section


def segment_starts(segments, power_up=POWER_UP):
    return power_up + np.concatenate([[0.0], np.cumsum([segment.length for segment in segments])[:-1]])


def launches(segment, start):
    """Rise times of the reference edges of one segment."""
    if segment.period is None:
        return [start + LEAD]
    return [start + LEAD + k * segment.period for k in range(round(segment.length / segment.period))]


def rate_sources(segments, power_up=POWER_UP, edge=15e-12):
    """The reference, the code bits and vctrl for a list of segments, after a power-up at the first one."""
    starts = segment_starts(segments, power_up)
    first = segments[0]
    edges = []
    if first.period is not None:
        rise = starts[0] + LEAD - first.period
        while rise >= RAMP + 0.1e-9:
            edges.insert(0, (rise, rise + first.period / 2))
            rise -= first.period
    for segment, start in zip(segments, starts):
        width = segment.period / 2 if segment.period is not None else min((LOW_WINDOW - LEAD) / 2, LOW_FALL * (segment.length - LEAD))
        edges += [(rise, rise + width) for rise in launches(segment, start)]
    points = ["0", "0"]
    for rise, fall in edges:
        points += [f"{rise:.6g}", "0", f"{rise + edge:.6g}", "{vdd}", f"{fall:.6g}", "{vdd}", f"{fall + edge:.6g}", "0"]
    lines = [f"vsource source 0 pwl({' '.join(points)})", "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R"]

    control = ["0", "0", f"{RAMP:.3g}", f"{first.vctrl:.6g}"]
    level = first.vctrl
    for segment, start in zip(segments[1:], starts[1:]):
        if segment.vctrl != level:
            control += [f"{start:.6g}", f"{level:.6g}", f"{start + 50e-12:.6g}", f"{segment.vctrl:.6g}"]
            level = segment.vctrl
    lines += [f"vctrl vctrl_source 0 pwl({' '.join(control)})", f"rctrl vctrl_source vctrl {DRIVER_OHMS:g}"]

    for bit in range(4):
        level = "{vdd}" if first.code >> bit & 1 else "0"
        points = ["0", level]
        for segment, start in zip(segments[1:], starts[1:]):
            new = "{vdd}" if segment.code >> bit & 1 else "0"
            if new != level:
                points += [f"{start:.6g}", level, f"{start + 20e-12:.6g}", new]
                level = new
        lines += [f"vcode{bit} code{bit}_source 0 pwl({' '.join(points)})", f"rcode{bit} code{bit}_source code{bit} {DRIVER_OHMS:g}"]
    return lines


def rate_deck_body(segments, level_text, power_up=POWER_UP):
    stop = float(segment_starts(segments, power_up)[-1] + segments[-1].length)
    lines = ["* SUPPLIES", "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", "vvss vss 0 0",
             "", "* REFERENCE, CODE AND CONTROL VOLTAGE, each through a source resistance",
             *rate_sources(segments, power_up),
             "", "* SELECTS AND WEIGHTS"]
    for net, bit in CONTROLS.items():
        level = f"pwl(0 0 {RAMP:.3g} {{vdd}})" if bit else "0"
        lines += [f"v{net} {net}_source 0 {level}", f"r{net} {net}_source {net} {DRIVER_OHMS:g}"]
    lines += ["", "* THE PRODUCT LEVEL'S LOADS ON VREG", *level_loads(level_text), "", "* NEXT STAGES"]
    lines += [f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}" for net, farads in NET_LOADS.items()]
    lines += ["", "* KLU gave the same delays as the default solver for 22 % less CPU",
              ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {RATE_STEPS[0]:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata line.txt xphases.tap_p0 xphases.tap_p1 xphases.tap_p8 vreg vctrl", "quit", ".endc"]
    return "\n".join(lines)


def launch_delays(tap0, tap1, tap8, tolerance):
    """For each tap 0 edge, the delay to the tap 8 edge of the same launch, or nan where there is none.

    Eight times the delay to the next tap 1 edge picks the tap 8 edge of the same launch among edges a
    period apart, whatever the line's length in periods."""
    tap0, tap1, tap8 = (np.asarray(edges, float) for edges in (tap0, tap1, tap8))
    found = np.full(len(tap0), math.nan)
    for index, edge in enumerate(tap0):
        after = np.searchsorted(tap1, edge, side="right")
        if after == len(tap1) or len(tap8) == 0:
            continue
        target = edge + 8 * (tap1[after] - edge)
        nearest = tap8[np.argmin(np.abs(tap8 - target))]
        if abs(nearest - target) < tolerance and nearest > edge:
            found[index] = nearest - edge
    return found


def segment_delays(wave, segments, power_up=POWER_UP):
    """Tap 0 to tap 8 delay of the last launch of each segment that reaches tap 8 before the segment ends,
    with the mean vreg over that launch.

    A segment whose launches all miss gives inf, with its first launch's time left as a bound."""
    time, vreg = wave["time"], wave["vreg"]
    half = vreg / 2
    tap0, tap1, tap8 = (crossings(time, wave[f"xphases.tap_p{k}"] - half, 0.0, "rise") for k in (0, 1, 8))
    delays, supplies, bounds = [], [], []
    for index, (segment, start) in enumerate(zip(segments, segment_starts(segments, power_up))):
        end = start + segment.length
        mine = np.nonzero((tap0 >= start + LEAD) & (tap0 < end))[0]
        if len(mine) == 0:
            raise MeasurementError(f"segment {index} (code {segment.code}): tap 0 never rose, so the reference did not reach the line")
        tolerance = (segment.period or segment.length) / 2
        found = launch_delays(tap0[mine], tap1, tap8, tolerance)
        arrived = np.isfinite(found) & (tap0[mine] + np.nan_to_num(found, nan=np.inf) <= end)
        if arrived.any():
            chosen = np.nonzero(arrived)[0][-1]
            launched, delay = tap0[mine][chosen], float(found[chosen])
            inside = (time >= launched) & (time <= launched + delay)
        else:
            launched, delay = tap0[mine][0], math.inf
            inside = (time >= launched) & (time <= end)
        delays.append(delay)
        bounds.append(float(end - launched))
        supplies.append(float(np.mean(vreg[inside])))
    return delays, supplies, bounds


def guessed_preset(corner_name, code, margin=GUESS_MARGIN):
    """A code's delay at the preset, as D(0) N / (N - code): each code switches off banks of the drive, and
    this follows the measured delays within about 10 % from above."""
    low, high = PRESET_GUESS.get(corner_name, PRESET_GUESS["ss"])
    banks = 15 * high / (high - low)
    return margin * low * banks / (banks - code)


def window(delay, period):
    """Whole periods that hold one launch of this delay after the code change, so that the reference stays
    periodic across segments. A skipped reference edge raised vreg by 25 mV (tt, preset, 4 GHz)."""
    return math.ceil((LEAD + LATENCY + delay + ARRIVAL) / period - 1e-9) * period


def preset_period(guess):
    """The reference period for a code at the preset: 4 GHz for a line up to FAST_LIMIT long, then 2.5 GHz,
    slowed further for a line guessed over EDGE_PERIODS periods long, whose edges a faster reference would
    squeeze out."""
    if guess <= FAST_LIMIT:
        return FASTEST
    return max(SLOWEST_RATE, edge_period(guess))


def edge_period(guess):
    """The shortest period, in 10 ps steps, that holds a line of this length in EDGE_PERIODS periods."""
    return math.ceil(guess / EDGE_PERIODS / 10e-12 - 1e-9) * 10e-12


def high_period(guess):
    """The reference period for a code at the high rail: 4 GHz for a line up to FAST_LIMIT long, then the
    fastest reference that keeps its edges. A slower reference lightens the regulator's load, so the rate
    stays as close to 4 GHz as the line allows."""
    return FASTEST if guess <= FAST_LIMIT else max(FASTEST, edge_period(guess))


def preset_segments(corner_name, vctrl, codes=range(16), scale=1.0):
    """The codes at the preset, the short ones at 4 GHz, then the last of those again at 2.5 GHz (the bridge,
    held SETTLE_CYCLES longer while vreg settles to the lighter load), then the long ones."""
    guesses = {code: scale * guessed_preset(corner_name, code) for code in codes}
    fast = [code for code in codes if preset_period(guesses[code]) == FASTEST]
    slow = [code for code in codes if code not in fast]
    segments = [Segment(code, vctrl, FASTEST, window(guesses[code], FASTEST)) for code in fast]
    bridge = fast[-1] if fast else slow[0]
    segments.append(Segment(bridge, vctrl, SLOWEST_RATE, window(guesses[bridge], SLOWEST_RATE) + SETTLE_CYCLES * SLOWEST_RATE))
    for code in slow:
        period = preset_period(guesses[code])
        segments.append(Segment(code, vctrl, period, window(guesses[code], period)))
    return segments


def top_guess(delay, supply):
    """A code's delay at TOP_VREG from its delay and supply at the preset, taking D ~ 1/vreg. Every measured
    sensitivity is above 1.6, so this is long."""
    return delay * supply / TOP_VREG


def low_window(corner_name, wire_scale=1.0):
    """The low rail's window at this corner, longer under heavier wire loads, never over LOW_WINDOW."""
    return min(LOW_WINDOW, LOW_WINDOWS.get(corner_name, LOW_WINDOW) * wire_scale ** 0.5)


def last_segments(vdd, held, preset, supplies, vctrl_top, low=LOW_WINDOW):
    """Code 0 at the low rail on one edge, the held codes at the control voltage of TOP_VREG, and every code
    at the high rail, the held codes at 4 GHz and the high rail at 4 GHz wherever the line keeps its edges.

    Each window holds the delay guessed at its own level, not the longer one at the preset. The control voltage
    only rises from one part to the next, because the regulator cannot sink current and vreg would fall back
    only as fast as the line draws it."""
    segments = [Segment(0, LOW_SHARE * vdd, None, low)]
    for index, code in enumerate(held):
        extra = SETTLE_CYCLES * FASTEST if index == 0 else 0.0
        guess = top_guess(preset[code], supplies[code])
        segments.append(Segment(code, vctrl_top, FASTEST, window(guess, FASTEST) + extra))
    for code in range(16):
        extra = SETTLE_CYCLES * FASTEST if code == 0 else 0.0
        guess = HIGH_SHARE_GUESS * preset[code]
        period = high_period(guess)
        segments.append(Segment(code, HIGH_SHARE * vdd, period, window(guess, period) + extra))
    return segments


def rate_steps(corner_name):
    """The maximum steps to try at this corner, in order."""
    first = FIRST_STEP.get(corner_name, RATE_STEPS[0])
    return tuple(step for step in RATE_STEPS if step <= first)


def sweep(corner, name, segments):
    """One transient over the segments; (delays, supplies, bounds) of each."""
    folder = corner.folder / f"line_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "line.sp"
    body = rate_deck_body(segments, PRODUCT_LEVEL.read_text())
    SIMULATED[name] = float(segment_starts(segments)[-1] + segments[-1].length)
    # 'timestep too small' at node ref_in stops some runs at one step and not at a shorter one (2 ps at ss,
    # 5 ps at tt), so such a run is taken again at the next step down.
    cpu = stepped_run(deck, lambda step: corner.deck(f"* line bench, {name} at the rate",
                                                     body.replace(f" 0 {RATE_STEPS[0]:.3g} uic", f" 0 {step:.3g} uic")),
                      rate_steps(corner.name), minutes=60)
    LEDGER.add(f"line_{name}", cpu)
    return segment_delays(read(folder / "line.txt"), segments)


def preset_sweep(corner, vctrl, name="preset"):
    """Every code at the preset: (delays, supplies, periods) of the sixteen codes, each at the rate of
    preset_segments, and (code, (delay, supply) at 4 GHz, (delay, supply) at 2.5 GHz) of the bridge. A code
    that misses its window is run again in a longer one."""
    scale = corner.wire_scale ** 0.5
    segments = preset_segments(corner.name, vctrl, scale=scale)
    delays, supplies, _ = sweep(corner, name, segments)
    missed = sorted({segment.code for segment, delay in zip(segments, delays) if math.isinf(delay)})
    if missed:
        again = preset_segments(corner.name, vctrl, missed, RETRY_MARGIN / GUESS_MARGIN * scale)
        found = sweep(corner, f"{name}_again", again)
        for segment, delay, supply in zip(again, found[0], found[1]):
            for index, old in enumerate(segments):
                if (old.code, old.period == FASTEST) == (segment.code, segment.period == FASTEST) and math.isinf(delays[index]):
                    delays[index], supplies[index] = delay, supply
    missed = sorted({segment.code for segment, delay in zip(segments, delays) if math.isinf(delay)})
    if missed:
        raise MeasurementError(f"codes {missed} missed their windows at the preset twice")

    bridge = next(index for index, segment in enumerate(segments) if segment.period == SLOWEST_RATE)
    code = segments[bridge].code
    fast = next((index for index, segment in enumerate(segments) if segment.code == code and segment.period == FASTEST), None)
    if fast is None:
        raise MeasurementError("the preset sweep has no code at both rates")
    order = [next(index for index, segment in enumerate(segments) if segment.code == each and index != bridge) for each in range(16)]
    return ([delays[index] for index in order], [supplies[index] for index in order], [segments[index].period for index in order],
            (code, (delays[fast], supplies[fast]), (delays[bridge], supplies[bridge])))


def held_codes(preset, band=BAND_GHZ, step_mhz=SCAN_MHZ):
    """Codes that the search holds somewhere in the band, from every code's delay at the preset."""
    count = int(round((band[1] - band[0]) * 1000 / step_mhz)) + 1
    codes = {search_code(preset, 1e-9 / ghz) for ghz in np.linspace(band[0], band[1], count)}
    return sorted(code for code in codes if code is not None)


def bounded_ranges(shortest, longest_bound, band=BAND_GHZ):
    """Range figures from every code's shortest delay at the high rail and a lower bound on its longest, one
    for every code or one for all, each figure a bound on the side its row limits.

    The bound on the longest comes from code 0 at the low rail, L, which no slower code undercuts, and from
    each code's own delay at the preset, which lies inside its range. The overlap of codes c and c + 1 is then
    at least (L(c) - S(c + 1)) / (L(c) - S(c)), which only grows with a longer end."""
    shortest = np.asarray(shortest, float)
    longest = np.broadcast_to(np.asarray(longest_bound, float), shortest.shape) if np.ndim(longest_bound) == 0 \
        else np.asarray(longest_bound, float)
    if len(shortest) < 2 or not np.all(np.isfinite(shortest)) or np.any(shortest <= 0):
        raise MeasurementError("bounded ranges need every code's shortest delay")
    if longest.shape != shortest.shape or not np.all(np.isfinite(longest)):
        raise MeasurementError("bounded ranges need a finite bound on every code's longest delay")
    if np.any(longest <= shortest):
        raise MeasurementError("bounded ranges need each code's bound beyond its shortest delay")
    overlaps = [100.0 * (longest[code] - shortest[code + 1]) / (longest[code] - shortest[code]) for code in range(len(shortest) - 1)]
    grid = np.linspace(band[0], band[1], 1501)
    covered = np.zeros_like(grid, dtype=bool)
    for low, high in zip(longest, shortest):
        covered |= (grid >= 1e-9 / low) & (grid <= 1e-9 / high)
    return {"lowest_locked_ghz": 1e-9 / longest.max(), "highest_locked_ghz": 1e-9 / shortest.min(),
            "coverage_pct": 100.0 * covered.mean(), "overlap_min_pct": float(min(overlaps)), "overlaps": overlaps}


def high_segments(vdd, preset, codes):
    """The codes that missed their window at the high rail, again in windows sized from their whole delay
    at the preset, which bounds the delay at the high rail from above."""
    segments = []
    for index, code in enumerate(codes):
        period = high_period(preset[code])
        extra = SETTLE_CYCLES * period if index == 0 else 0.0
        segments.append(Segment(code, HIGH_SHARE * vdd, period, window(preset[code], period) + extra))
    return segments


def high_again(corner, preset, delays, supplies):
    """The high rail's delays and supplies, with any code that missed its window at the guessed delay run
    again at its preset delay. At ss code 15 missed a window sized at 0.75 of it."""
    missed = [code for code, delay in enumerate(delays) if math.isinf(delay)]
    if not missed:
        return list(delays), list(supplies)
    found, vregs, _ = sweep(corner, "high_again", high_segments(corner.vdd, preset, missed))
    delays, supplies = list(delays), list(supplies)
    for code, delay, vreg in zip(missed, found, vregs):
        delays[code], supplies[code] = delay, vreg
    return delays, supplies


def measure(corner, report):
    """Run the line bench at this corner, on the chip's loads at the rate, and report its figures."""
    vctrl_preset, vreg_preset_cell, vctrl_top = preset_levels(corner)
    report("preset_vctrl", vctrl_preset)
    report("preset_cell_vreg", vreg_preset_cell)
    report("top_vctrl", vctrl_top)

    # Every code at the preset, then the rails and the held codes at the top supply
    preset, supplies, periods, (bridge, (bridge_fast, vreg_fast), (bridge_slow, vreg_slow)) = preset_sweep(corner, vctrl_preset)
    shift_for = rate_shift(vreg_fast, vreg_slow, periods)

    # Codes held at either rate end, the far end guessed until the top supply is measured
    held = set()
    for ghz in BAND_GHZ:
        moved = [delay * ((low + change) / low) ** -SENSITIVITY_GUESS for delay, low, change in zip(preset, supplies, shift_for(ghz))]
        held |= set(held_codes(moved))
    held = sorted(held)
    last = last_segments(corner.vdd, held, preset, supplies, vctrl_top, low_window(corner.name, corner.wire_scale))
    delays, vregs, bounds = sweep(corner, "rails_top", last)
    delays[-16:], vregs[-16:] = high_again(corner, preset, delays[-16:], vregs[-16:])
    low, low_bound, low_supply = delays[0], bounds[0], vregs[0]
    top = dict(zip(held, zip(delays[1:1 + len(held)], vregs[1:1 + len(held)])))
    shortest, high_supplies = delays[-16:], vregs[-16:]
    if any(math.isinf(delay) for delay in shortest):
        raise MeasurementError(f"a code missed its window at the high rail: {shortest}")
    if any(math.isinf(top[code][0]) for code in held):
        raise MeasurementError(f"a held code missed its window at the top supply: {top}")

    # Ranges and search ends. At ss code 0 at the low rail is shorter than the long codes at the high rail,
    # so each code's own delay at the preset bounds its longest as well.
    longest = low if math.isfinite(low) else low_bound
    figures = bounded_ranges(shortest, [max(longest, delay) for delay in preset])
    for name in ("lowest_locked_ghz", "highest_locked_ghz", "coverage_pct", "overlap_min_pct"):
        report(name, figures[name])
    report("low_code0_ps", longest * 1e12)
    report("low_code0_reached", float(math.isfinite(low)))
    for code, (delay, segment) in enumerate(zip(shortest, last[-16:])):
        report(f"high_code{code}_ps", delay * 1e12)
        report(f"high_code{code}_fref_ghz", 1e-9 / segment.period)
    report("vreg_low", low_supply)
    report("vreg_high", float(np.mean(high_supplies)))
    report("vreg_preset", float(np.mean(supplies)))
    for code, (delay, supply, period) in enumerate(zip(preset, supplies, periods)):
        report(f"preset_code{code}_ps", delay * 1e12)
        report(f"preset_code{code}_vreg_v", supply)
        report(f"preset_code{code}_fref_ghz", 1e-9 / period)
    report("bridge_code", bridge)
    report("bridge_4g_ps", bridge_fast * 1e12)
    report("bridge_4g_vreg_v", vreg_fast)
    report("bridge_2g5_ps", bridge_slow * 1e12)
    report("bridge_2g5_vreg_v", vreg_slow)

    # Code steps against each held code's tuning up to TOP_VREG, and what the search holds over the band
    table = lock_table(preset, [top[code][0] if code in top else None for code in range(16)], supplies,
                       [top[code][1] if code in top else None for code in range(16)], shift_for=shift_for)
    for code, step in enumerate(table["steps"], start=1):
        report(f"step_code{code}", step)
    for code in held:
        report(f"top_code{code}_ps", top[code][0] * 1e12)
        report(f"vreg_top_code{code}", top[code][1])
        report(f"tuning_code{code}", table["tunings"][code])
        report(f"s_code{code}", sensitivity(preset[code], top[code][0], supplies[code], top[code][1]))
    report_lock_table(table, preset, report)
    for name, seconds in SIMULATED.items():
        report(f"simulated_{name}_ns", seconds * 1e9)
