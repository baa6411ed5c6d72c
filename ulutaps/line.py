"""Line bench: tap 8 against tap 0 over codes and control voltage, through the regulator."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ngspice
from .waveform import MeasurementError, crossings, delays, read

BAND_GHZ = (2.5, 4.0)
LOW_SHARE, HIGH_SHARE, PRESET_SHARE = 0.1, 0.9, 15.3 / 35  # rail ladder taps
WINDOW = 2e-9  # one code a window, one reference edge 0.3 ns after its start
LAUNCH = 0.3e-9
SLOWEST = 4e-9  # how long the bench waits for an edge at the low rail
STEP = 2e-12
RAMP = 0.2e-9  # supply ramp at power-up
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


# DECKS

def code_sources(codes, window, offset, edge=20e-12):
    """PWL sources that hold codes[i] from offset + i * window, at vdd level."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if codes[0] >> bit & 1 else "0"
        points = ["0", level]
        for index, code in enumerate(codes[1:], start=1):
            new = "{vdd}" if code >> bit & 1 else "0"
            if new != level:
                start = offset + index * window
                points += [f"{start:.6g}", level, f"{start + edge:.6g}", new]
                level = new
        lines.append(f"vcode{bit} code[{bit}] 0 pwl({' '.join(points)})")
    return lines


def deck_body(vctrl, codes, window):
    """One transient at a held control voltage, stepping the code once a window after power-up."""
    stop = SETTLE + window * len(codes)
    lines = ["* SUPPLIES AND CONTROL",
             "* Powered up from zero, because the operating point of the whole line does not converge",
             f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vctrl vctrl 0 pwl(0 0 {RAMP:.3g} {vctrl:.6g})",
             "xregulator vctrl vreg vdd 0 regulator",
             "", "* REFERENCE: 15 ps edges through a source resistance and a kit buffer",
             f"vsource source 0 pulse(0 {{vdd}} {SETTLE + LAUNCH:.4g} 15p 15p {window / 2 - 15e-12:.4g} {window:.4g})",
             "rsource source ref_in 50", "xbuffer 0 vdd ref_in ref BUFx4_ASAP7_75t_R",
             "", "* CODE, one value a window"]
    lines += code_sources(codes, window, SETTLE)
    phases = " ".join(f"phase[{k}]" for k in range(8))
    phases_b = " ".join(f"phase_b[{k}]" for k in range(8))
    lines += [f"vselect_on select_on 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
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
    lines += ["", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              'wrdata line.txt "xphases.tap_p[0]" "xphases.tap_p[8]" vreg vctrl', "quit", ".endc"]
    return "\n".join(lines)


# ANALYSIS

def window_delays(wave, count, window=WINDOW, launch=LAUNCH, offset=SETTLE):
    """Tap 0 to tap 8 delay of the reference edge launched in each window, at half the supply of the moment.

    An edge that does not reach tap 8 within its window gives inf."""
    time, vreg = wave["time"], wave["vreg"]
    half = vreg / 2
    start = crossings(time, wave["xphases.tap_p[0]"] - half, 0.0, "rise")
    end = crossings(time, wave["xphases.tap_p[8]"] - half, 0.0, "rise")
    found, supplies = [], []
    for index in range(count):
        opened, closed = offset + index * window, offset + (index + 1) * window
        launched = start[(start > opened + launch - 0.1e-9) & (start < closed)]
        if len(launched) == 0:
            raise MeasurementError(f"window {index}: tap 0 never rose, so the reference did not reach the line")
        delay = delays(launched[:1], end, closed - launched[0])[0]
        found.append(math.inf if math.isnan(delay) else float(delay))
        inside = (time >= opened + launch) & (time < closed)
        supplies.append(float(np.mean(vreg[inside])))
    return found, supplies


# RUNS

def runs(vdd):
    """Name: (control voltage, codes, window). Each run starts from its own operating point."""
    return {
        "high": (HIGH_SHARE * vdd, list(range(16)), WINDOW),
        "preset": (PRESET_SHARE * vdd, list(range(16)), WINDOW),
        "above": (PRESET_SHARE * vdd * 1.1, [0, 7, 15], WINDOW),
        "low": (LOW_SHARE * vdd, [0], SLOWEST + LAUNCH + 0.2e-9),
    }


def simulate(corner, name, vctrl, codes, window):
    folder = corner.folder / f"line_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    body = deck_body(vctrl, codes, window)
    deck = folder / "line.sp"
    deck.write_text(corner.deck(f"* line bench, {name}", body))
    ngspice.run(deck, folder / "line.log", minutes=90)
    return window_delays(read(folder / "line.txt"), len(codes), window)


def measure(corner, report):
    """Run the line bench at this corner and report its figures through report(name, value)."""
    plan = runs(corner.vdd)
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        futures = {name: pool.submit(simulate, corner, name, *settings) for name, settings in plan.items()}
        results = {name: future.result() for name, future in futures.items()}
    shortest = results["high"][0]
    if any(math.isinf(delay) for delay in shortest):
        raise MeasurementError(f"the line missed an edge at 0.9 vdd: {shortest}")

    # Every code is at least as slow as code 0, so code 0's delay at the low rail, or the time the bench
    # waited for it, bounds every code's longest delay from below.
    slowest = results["low"][0][0]
    bound = slowest if math.isfinite(slowest) else plan["low"][2] - LAUNCH
    figures = range_figures(shortest, [max(bound, delay) for delay in shortest], longest_is_bound=True)
    for name in ("lowest_locked_ghz", "highest_locked_ghz", "coverage_pct", "overlap_min_pct"):
        report(name, figures[name])
    report("low_rail_code0_ps", bound * 1e12)
    report("low_rail_reached", float(math.isfinite(slowest)))
    report("vreg_high", float(np.mean(results["high"][1])))
    report("vreg_preset", float(np.mean(results["preset"][1])))

    preset, supplies = results["preset"]
    for code, delay in enumerate(preset):
        report(f"preset_code{code}_ps", delay * 1e12)
    for code, delay in enumerate(shortest):
        report(f"high_code{code}_ps", delay * 1e12)
    above, above_supplies = results["above"]
    for index, code in enumerate(plan["above"][1]):
        report(f"s_code{code}", sensitivity(preset[code], above[index], supplies[code], above_supplies[index]))
