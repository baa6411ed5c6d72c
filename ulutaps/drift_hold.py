"""Drift hold bench: a code the search holds at one temperature end must reach one period at the other end."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, ngspice
from .runs import LEDGER, runs_at_once, stepped_run, timed_run
from .waveform import MeasurementError, crossings, read

TEMPERATURES = (-40.0, 125.0)  # cold, hot
SUPPLIES = (0.665, 0.735)
BAND = (250e-12, 400e-12)  # periods at 4.0 and 2.5 GHz
HIGH_MARGIN = 5e-3  # vctrl under the high rail tap
# The slow side is shown at this far below the preset, well inside the low rail flag (0.1 vdd): there the
# line still passes its edges, where near the low flag vreg is about 0.14 V and nothing switches. At 50 mV
# some codes outran a window of 1.6 of their period.
SLOW_DROP = 25e-3
SLOW_GUESS = 1.5  # the slow side's delay over its period, for its window, or its preset delay if longer
SETTLE_CYCLES = 2  # after each change of code or rate; 3 gave read spreads of 0.16 ps at most
READ_CYCLES = 2  # read at the end of each segment
LEVEL_SETTLE = 4  # extra cycles where vctrl changes
STEP = 4e-12
STEPS = (4e-12, 2e-12, 1e-12)
FIRST_STEP = {"ff": 2e-12}
# Guesses of the line's delay at the preset, which pick the codes to measure and set each code's reference
# period and window; every code that matters is measured, and a band the picked codes miss is measured again.
# The shape is code c over code 0 at ff, -40 C, 0.735 V (this bench with every code measured), raised to
# the power that gives each corner's D(15)/D(0) on the line bench; code 0 is the line bench's at the corner's
# own temperature and supply, moved as ff's code 0 moved between its four conditions.
SHAPE = (1.0, 1.034, 1.073, 1.119, 1.168, 1.226, 1.294, 1.372, 1.465, 1.575, 1.710, 1.880, 2.101, 2.402, 2.840, 3.550)
RATIO = {"tt": 3.72, "ss": 3.92, "ff": 3.55}
CODE0 = {"tt": 175e-12, "ss": 235e-12, "ff": 121.5e-12}
CODE0_MOVE = {
    "tt": {(-40.0, 0.665): 1.00, (-40.0, 0.735): 0.93, (125.0, 0.665): 1.10, (125.0, 0.735): 0.98},
    "ss": {(-40.0, 0.665): 0.91, (-40.0, 0.735): 0.85, (125.0, 0.665): 1.00, (125.0, 0.735): 0.885},
    "ff": {(-40.0, 0.665): 1.076, (-40.0, 0.735): 1.00, (125.0, 0.665): 1.184, (125.0, 0.735): 1.047},
}
PICK_MARGIN = 1.05  # on the band's ends, for the codes picked from the guess

# Product-level instances left out: the loop's own blocks, the ladder and the lclk side. Their loads on the
# phases and on vreg are gates (detector, pump bias) or nothing, and the detector's inputs get their gate load
# below.
LEFT_OUT = {"xdivider", "xlost", "cwire_lclk", "xdetector", "xpump", "xfilter", "xladder", "xpreset", "cwire_vctrl",
            "rrail_sense", "crail_sense", "xrail_low", "xrail_high"}
CUT_LOADS = {"pd_ref": 1.0, "pd_fb": 1.0, "ref_vdd": 3.0, "lclk": 0.0}
# icode 0: phase 0 on the even mux with every weight on it, phase 1 selected on the odd mux
CONTROLS = {**{f"select_even{k}": int(k == 0) for k in range(4)}, **{f"select_odd{k}": int(k == 0) for k in range(4)},
            **{f"weight{k}": 0 for k in range(8)}}


# CONDITIONS

def condition_header(text, temperature, vdd):
    """The corner's header with its temperature and supply replaced; the process and passives stay."""
    lines = text.split("\n")
    temps = [index for index, entry in enumerate(lines) if entry.strip().lower().startswith(".temp")]
    supplies = [index for index, entry in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", entry, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasurementError(f"the corner's header must set .temp and vdd once each, not {len(temps)} and {len(supplies)} times")
    lines[temps[0]] = f".temp {temperature:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines)


def tag(temperature, vdd):
    return f"{'cold' if temperature < 0 else 'hot'}_{round(vdd * 1000):d}"


class Condition:
    """One temperature and supply at the corner's process, with its own header and run folders."""

    def __init__(self, corner, temperature, vdd):
        self.corner, self.temperature, self.vdd = corner, temperature, vdd
        self.name = tag(temperature, vdd)
        self.folder = corner.folder / f"drift_{self.name}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "corner.spice"
        self.header.write_text(condition_header(corner.corner_header().read_text(), temperature, vdd))

    def deck(self, title, body):
        return self.corner.deck(f"{title} ({self.temperature:g} C, {self.vdd:g} V)", body, header=self.header)

    @property
    def high(self):
        return line.HIGH_SHARE * self.vdd - HIGH_MARGIN


def preset_level(condition):
    """The preset cell's level at this condition, from the line bench's short run of the cell into a regulator."""
    folder = condition.folder / "preset"
    folder.mkdir(exist_ok=True)
    deck = folder / "preset.sp"
    deck.write_text(condition.deck("* drift hold bench, preset level", line.preset_deck_body()))
    text, cpu = timed_run(deck, folder / "preset.log", minutes=10)
    LEDGER.add(f"preset_{condition.name}", cpu)
    values = ngspice.measures(text)
    if "preset_vctrl" not in values or "preset_vreg" not in values:
        raise MeasurementError(f"the preset run at {condition.name} gave no level")
    return values["preset_vctrl"], values["preset_vreg"]


# PRODUCT LEVEL

def product_loads(text):
    """The product level's instances that load the phases and vreg, as written there, and the nets cut."""
    body, inside = [], False
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "ulutaps":
            inside = True
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0].lower() not in LEFT_OUT:
            body.append(raw.strip())
    names = {entry.split()[0].lower() for entry in body}
    needed = {"xphases", "xregulator", "xlate", "xmonitor_early", "xinterpolator", "xinterpolator_out"}
    if not needed <= names:
        raise MeasurementError(f"the product level lacks {', '.join(sorted(needed - names))}")
    return body


# SEGMENTS

def window_cycles(delay, period):
    """Whole periods of one segment: settling, then READ_CYCLES launches that reach tap 8 inside it."""
    reach = math.ceil((line.LEAD + line.LATENCY + delay + line.ARRIVAL) / period - 1e-9)
    return SETTLE_CYCLES + READ_CYCLES - 1 + reach


def clamp(period):
    return min(max(period, BAND[0]), BAND[1])


def plan(entries):
    """Segments for [(code, vctrl, period, guessed delay)], in the given order, with extra settling where
    vctrl changes."""
    segments, level = [], None
    for code, vctrl, period, delay in entries:
        cycles = window_cycles(delay, period) + (LEVEL_SETTLE if level is not None and vctrl != level else 0)
        segments.append(line.Segment(code, vctrl, period, cycles * period))
        level = vctrl
    return segments


def deck_body(segments, product_text):
    stop = float(line.segment_starts(segments)[-1] + segments[-1].length)
    lines = ["* SUPPLIES", "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})", "vvss vss 0 0",
             "", "* REFERENCE, CODE AND CONTROL VOLTAGE, each through a source resistance",
             *line.rate_sources(segments), "", "* SELECTS AND WEIGHTS, interpolator code 0"]
    for net, bit in CONTROLS.items():
        level = f"pwl(0 0 {line.RAMP:.3g} {{vdd}})" if bit else "0"
        lines += [f"v{net} {net}_source 0 {level}", f"r{net} {net}_source {net} {line.DRIVER_OHMS:g}"]
    lines += ["", "* THE PRODUCT LEVEL'S PHASE AND VREG LOADS", *product_loads(product_text), "", "* CUT NETS"]
    lines += [f"cload_{net} {net} 0 {{{farads:g}f*cap_scale}}" for net, farads in CUT_LOADS.items() if farads]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata drift.txt xphases.tap_p0 xphases.tap_p1 xphases.tap_p8 pd_ref pd_fb vreg", "quit", ".endc"]
    return "\n".join(lines)


# READING

def detector_delays(tap0, tap1, tap8, reference, feedback, period):
    """For each tap 0 launch, the line's delay as the detector sees it: from the reference edge nearest the
    launch to the feedback edge that follows the launch's own tap 8 edge, or nan where either is missing."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    taps = line.launch_delays(tap0, tap1, tap8, period / 2)
    found = np.full(len(taps), math.nan)
    for index, (launch, delay) in enumerate(zip(tap0, taps)):
        if not math.isfinite(delay) or len(reference) == 0:
            continue
        start = reference[np.argmin(np.abs(reference - launch))]
        later = feedback[feedback > launch + delay]
        if abs(start - launch) < period / 2 and len(later) and later[0] - (launch + delay) < period / 2:
            found[index] = later[0] - start
    return found


def segment_readings(wave, segments):
    """(delay, spread, vreg) of each segment: the mean of its last READ_CYCLES launches that reach the
    detector inside it, their spread, and vreg over them."""
    time, vreg = wave["time"], wave["vreg"]
    half = vreg / 2
    tap0, tap1, tap8 = (crossings(time, wave[f"xphases.tap_p{k}"] - half, 0.0, "rise") for k in (0, 1, 8))
    vdd = float(np.max(wave["pd_ref"]))
    reference, feedback = (crossings(time, wave[name] - vdd / 2, 0.0, "rise") for name in ("pd_ref", "pd_fb"))
    readings = []
    for index, (segment, start) in enumerate(zip(segments, line.segment_starts(segments))):
        end = start + segment.length
        mine = tap0[(tap0 >= start + line.LEAD) & (tap0 < end)]
        found = detector_delays(mine, tap1, tap8, reference, feedback, segment.period)
        arrived = [(launch, delay) for launch, delay in zip(mine, found) if math.isfinite(delay) and launch + delay < end]
        if len(arrived) < READ_CYCLES:
            raise MeasurementError(f"segment {index} (code {segment.code}, {segment.period * 1e12:.0f} ps): "
                                   f"{len(arrived)} launches reached the detector, {READ_CYCLES} needed")
        last = arrived[-READ_CYCLES:]
        values = [delay for _, delay in last]
        inside = (time >= last[0][0]) & (time <= last[-1][0] + last[-1][1])
        readings.append((float(np.mean(values)), float(np.ptp(values)), float(np.mean(vreg[inside]))))
    return readings


# THE SEARCH AND THE REACH

def held_bands(delays, band=BAND):
    """{code: (shortest, longest period)} that the search holds in band, from the codes' delays at the preset
    ({code: delay}). A code is held from just above the delay of the code below it up to its own delay.

    Raises if the measured codes do not reach across the band."""
    if not delays:
        raise MeasurementError("no code was measured at the preset")
    codes = sorted(delays)
    if any(not math.isfinite(delays[code]) or delays[code] <= 0 for code in codes):
        raise MeasurementError(f"every measured code needs a delay: {delays}")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"the measured codes must be consecutive: {codes}")
    if codes[0] > 0 and delays[codes[0]] >= band[0]:
        raise MeasurementError(f"code {codes[0]}, the fastest measured, does not read early at {band[0] * 1e12:.0f} ps")
    if codes[-1] < 15 and delays[codes[-1]] < band[1]:
        raise MeasurementError(f"code {codes[-1]}, the slowest measured, does not read late at {band[1] * 1e12:.0f} ps")
    for code in codes[1:]:
        if delays[code] <= delays[code - 1]:
            raise MeasurementError(f"code {code} is not slower than code {code - 1}: {delays}")
    bands = {}
    for code in codes:
        shortest = max(delays[code - 1] if code - 1 in delays else band[0], band[0])
        longest = min(delays[code], band[1])
        if shortest < longest:
            bands[code] = (shortest, longest)
    return bands


def reach(bands, fast, slow):
    """Margins of each held code at the other temperature end, in seconds, positive where it reaches.

    fast[code] is the shortest delay shown there inside the rail flags, read at the band's shortest period
    or a shorter one; slow[code] the longest, read at the band's longest period or a longer one. The code
    reaches every period of its band if fast <= shortest and slow >= longest. Returns {code: (fast margin,
    slow margin)}."""
    missing = [code for code in bands if code not in fast or code not in slow]
    if missing:
        raise MeasurementError(f"held codes {missing} were not measured at the other end")
    return {code: (shortest - fast[code], slow[code] - longest) for code, (shortest, longest) in bands.items()}


# RUNS

def guessed(process, temperature, vdd, code):
    """A code's delay at the preset, guessed from the tables above."""
    key = (temperature, round(vdd, 3))
    if process not in CODE0 or key not in CODE0_MOVE[process]:
        raise MeasurementError(f"no guess of the line's delays for {process} at {key}")
    power = math.log(RATIO[process]) / math.log(SHAPE[-1])
    return CODE0[process] * CODE0_MOVE[process][key] * SHAPE[code] ** power


def picked(process, temperature, vdd, every=False):
    """Codes to measure at the preset: those guessed within the band, widened by PICK_MARGIN, and one more
    on each side."""
    if every:
        return list(range(16))
    guesses = [guessed(process, temperature, vdd, code) for code in range(16)]
    inside = [code for code, delay in enumerate(guesses) if BAND[0] / PICK_MARGIN <= delay <= BAND[1] * PICK_MARGIN]
    if not inside:
        inside = [min(range(16), key=lambda code: abs(guesses[code] - BAND[0]))]
    return list(range(max(0, inside[0] - 1), min(15, inside[-1] + 1) + 1))


def sweep(condition, name, segments):
    """One transient over the segments at this condition: a reading of each segment."""
    folder = condition.folder / name
    folder.mkdir(exist_ok=True)
    deck = folder / "drift.sp"
    body = deck_body(segments, line.PRODUCT_LEVEL.read_text())
    first = FIRST_STEP.get(condition.corner.name, STEPS[0])
    cpu = stepped_run(deck, lambda step: condition.deck(f"* drift hold bench, {name}",
                                                        body.replace(f" 0 {STEP:.3g} uic", f" 0 {step:.3g} uic")),
                      [step for step in STEPS if step <= first], minutes=60)
    LEDGER.add(f"{condition.name}_{name}", cpu)
    return segment_readings(read(folder / "drift.txt"), segments)


def preset_sweep(condition, preset, codes, process, name="preset"):
    """Each code at the preset with the reference at its own guessed delay, clamped to the band: the period
    at which it sits on a boundary of the search. {code: ((delay, spread, vreg), period)}"""
    entries = []
    for code in codes:
        guess = guessed(process, condition.temperature, condition.vdd, code)
        entries.append((code, preset, round(clamp(guess), 12), 1.2 * guess))
    segments = plan(entries)
    readings = sweep(condition, name, segments)
    return {segment.code: (reading, segment.period) for segment, reading in zip(segments, readings)}


def covering_sweep(condition, preset, codes, process):
    """preset_sweep, then up to three more codes on a side where the band reaches past the measured codes."""
    found = preset_sweep(condition, preset, codes, process)
    low, high = min(found), max(found)
    more = []
    if low > 0 and found[low][0][0] >= BAND[0]:
        more += list(range(max(0, low - 3), low))
    if high < 15 and found[high][0][0] < BAND[1]:
        more += list(range(high + 1, min(15, high + 3) + 1))
    if more:
        found |= preset_sweep(condition, preset, more, process, name="preset_more")
    return found


def measure(corner, report, every=False):
    """The drift hold bench at this corner's process: both supplies, both temperature ends, both directions."""
    process = corner.name
    conditions = {(temperature, vdd): Condition(corner, temperature, vdd) for temperature in TEMPERATURES for vdd in SUPPLIES}
    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        levels = dict(zip(conditions, pool.map(preset_level, conditions.values())))
        for key, (vctrl, vreg) in levels.items():
            name = conditions[key].name
            report(f"{name}_preset_vctrl", vctrl)
            report(f"{name}_preset_vreg", vreg)
            report(f"{name}_high_vctrl", conditions[key].high)
            if not line.LOW_SHARE * conditions[key].vdd < vctrl - SLOW_DROP:
                raise MeasurementError(f"the slow side's level at {name} falls outside the low rail flag")

        # Every condition's codes at its preset
        futures = {key: pool.submit(covering_sweep, condition, levels[key][0], picked(process, key[0], key[1], every), process)
                   for key, condition in conditions.items()}
        sweeps = {key: future.result() for key, future in futures.items()}
        spreads = []
        bands = {}
        for key, found in sweeps.items():
            name = conditions[key].name
            for code, ((delay, spread, vreg), period) in sorted(found.items()):
                report(f"{name}_preset_code{code}_ps", delay * 1e12)
                report(f"{name}_preset_code{code}_vreg_v", vreg)
                report(f"{name}_preset_code{code}_period_ps", period * 1e12)
                spreads.append(spread)
            bands[key] = held_bands({code: reading[0] for code, (reading, _) in found.items()})
            for code, (shortest, longest) in sorted(bands[key].items()):
                report(f"{name}_held_code{code}_from_ps", shortest * 1e12)
                report(f"{name}_held_code{code}_to_ps", longest * 1e12)

        # At the other end, the fast side at the high rail level and the slow side under the preset. The cold
        # end always runs its slow side and the hot end its fast side; the other side is taken from the preset
        # sweep where that already shows it. With the preset lower at cold, a code held at -40 C can be
        # longer there than the same code at the 125 C preset, so the hot end's slow side is run under the
        # preset too.
        entries = {key: [] for key in conditions}
        shown = {}
        for (temperature, vdd), held in bands.items():
            other = (TEMPERATURES[1] if temperature == TEMPERATURES[0] else TEMPERATURES[0], vdd)
            cold_end = other[0] == TEMPERATURES[0]
            found = sweeps[other]
            for code, (shortest, longest) in held.items():
                reading = found.get(code)
                slow_guess = max(SLOW_GUESS * longest, 1.3 * reading[0][0] if reading else 0.0)
                if cold_end:
                    entries[other].append((code, levels[other][0] - SLOW_DROP, longest, slow_guess, "slow", temperature))
                    easy = reading and reading[1] <= shortest and reading[0][0] <= shortest
                    if easy:
                        shown[(temperature, vdd, code, "fast")] = reading[0][0]
                    else:
                        entries[other].append((code, conditions[other].high, shortest, shortest, "fast", temperature))
                else:
                    entries[other].append((code, conditions[other].high, shortest, shortest, "fast", temperature))
                    easy = reading and reading[1] >= longest and reading[0][0] >= longest
                    if easy:
                        shown[(temperature, vdd, code, "slow")] = reading[0][0]
                    else:
                        entries[other].append((code, levels[other][0] - SLOW_DROP, longest, slow_guess, "slow", temperature))

        def far_end(key):
            ordered = sorted(entries[key], key=lambda entry: (entry[1], entry[2]))
            segments = plan([(code, vctrl, round(period, 12), delay) for code, vctrl, period, delay, _, _ in ordered])
            return ordered, sweep(conditions[key], "far", segments)

        far = {key: pool.submit(far_end, key) for key in conditions if entries[key]}
        for key, future in far.items():
            ordered, readings = future.result()
            for (code, vctrl, period, _, side, start), (delay, spread, vreg) in zip(ordered, readings):
                shown[(start, key[1], code, side)] = delay
                report(f"{conditions[key].name}_{side}_code{code}_ps", delay * 1e12)
                report(f"{conditions[key].name}_{side}_code{code}_vreg_v", vreg)
                spreads.append(spread)

    # Margins by supply and direction
    worst = math.inf
    for (temperature, vdd), held in bands.items():
        fast = {code: shown[(temperature, vdd, code, "fast")] for code in held}
        slow = {code: shown[(temperature, vdd, code, "slow")] for code in held}
        margins = reach(held, fast, slow)
        direction = "cold_to_hot" if temperature == TEMPERATURES[0] else "hot_to_cold"
        prefix = f"{direction}_{round(vdd * 1000):d}"
        for code, (fast_margin, slow_margin) in sorted(margins.items()):
            report(f"{prefix}_code{code}_fast_margin_ps", fast_margin * 1e12)
            report(f"{prefix}_code{code}_slow_margin_ps", slow_margin * 1e12)
        least = min(min(pair) for pair in margins.values())
        report(f"{prefix}_margin_ps", least * 1e12)
        worst = min(worst, least)
    report("spread_max_ps", max(spreads) * 1e12)
    report("margin_min_ps", worst * 1e12)
