"""Behavioural loop: block fits at the corner, the Verilog-A model deck with the logic through d_cosim, and its runs."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import line, loop
from .bench import ROOT
from .runs import LEDGER, runs_at_once, timed_run
from .waveform import MeasurementError, read

OSDI = ROOT / "build" / "model"
LOGIC_LIBRARY = ROOT / "build" / "logic" / "ulutaps_control.so"
TEMPERATURES = (-40.0, 125.0)  # the specification's range
CODE_LEVELS = 16
REGULATOR_GRID = np.round(np.arange(29) * 0.025, 6)  # vctrl points of the regulator table
LOW_SHARE, HIGH_SHARE = line.LOW_SHARE, line.HIGH_SHARE  # ladder taps and rail thresholds


# PRESET

def preset_source(corner, scales):
    """The preset cell as a Thevenin source: its level at the corner, the resistor that feeds its diode
    (an upper bound on its output resistance) and its capacitor."""
    return line.preset_vctrl(corner), 11e3 * scales["res_scale"], 1e-12 * scales["cap_scale"]


def preset_level(corner, temperature):
    """The preset cell's level at a temperature, which moves with its diode."""
    place = AtTemperature(corner, temperature)
    level = line.preset_vctrl(place)
    check_temperature((place.folder / "line_preset_level" / "preset.log").read_text(), temperature, "preset level")
    return level


# NETLIST VALUES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])", re.IGNORECASE)


def value(text, parameters):
    """A SPICE value or braced expression of numbers with suffixes, parameters, * / + - and parentheses."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)),
                            expression)
    names = set(re.findall(r"(?<![\d.])[A-Za-z_]\w*", expression))
    unknown = names - set(parameters)
    if unknown:
        raise MeasurementError(f"unknown parameter {sorted(unknown)[0]} in {text!r}")
    if not re.fullmatch(r"[\w.+\-*/() e]*", expression):
        raise MeasurementError(f"cannot read the value {text!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(parameters)))  # noqa: S307 (checked characters)
    except (SyntaxError, ZeroDivisionError, TypeError, NameError):
        raise MeasurementError(f"cannot read the value {text!r}") from None


def subcircuit(text, name):
    """The lines of one subcircuit, continuations joined."""
    lines, inside, found = [], False, False
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
            lines.append(raw)
        elif inside:
            lines.append(raw)
            if head.startswith(".ends"):
                inside = False
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return lines


def filter_capacitance(text, cap_scale=1.0, wire_scale=1.0, codes=CODE_LEVELS):
    """Capacitance from vctrl to vss of the loop filter for each code, from its capacitors and code switches.

    The devices gated by code[k] short their source and drain when bit k is set. Every node but vctrl
    floats, so the chain's series capacitances combine as a charge balance would."""
    lines = subcircuit(text, "loop_filter")
    ports = lines[0].split()[2:]
    if "vctrl" not in ports or "vss" not in ports:
        raise MeasurementError("the loop filter has no vctrl or vss port")
    parameters = {"cap_scale": cap_scale, "wire_scale": wire_scale}
    for raw in lines:
        if raw.split()[0].lower() == ".param":
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", raw):
                parameters[name] = value(expression, parameters)
    capacitors, switches = [], {}
    for raw in lines:
        words = raw.split()
        head = words[0]
        if head[0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], value(words[3], parameters)))
        elif head[0] in "Nn" and len(words) >= 5:
            gate = re.fullmatch(r"code\[(\d)\]", words[2])
            if gate:
                switches.setdefault(int(gate.group(1)), []).append((words[1], words[3]))
    if not capacitors or sorted(switches) != [0, 1, 2, 3]:
        raise MeasurementError("the loop filter needs capacitors and switches gated by code[0] to code[3]")

    found = []
    for code in range(codes):
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                node = parent[node]
            return node

        for bit, pairs in switches.items():
            if code >> bit & 1:
                for drain, source in pairs:
                    parent[root(drain)] = root(source)
        nodes = sorted({root(node) for a, b, _ in capacitors for node in (a, b)} - {root("vss")})
        index = {node: position for position, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for a, b, farads in capacitors:
            a, b = root(a), root(b)
            if a == b:
                continue
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node], index[node]] += farads
                    if other in index:
                        matrix[index[node], index[other]] -= farads
        top = index[root("vctrl")]
        rest = [position for position in range(len(nodes)) if position != top]
        coupling = matrix[top, rest]
        inner = matrix[np.ix_(rest, rest)]
        found.append(float(matrix[top, top] - coupling @ np.linalg.solve(inner, coupling)) if rest else float(matrix[top, top]))
    return found


# CORNER

def header_parameters(corner):
    """Temperature and the passive scales as the corner's header sets them."""
    text = corner.header.read_text()
    found = {"temp": None, "res_scale": None, "cap_scale": None}
    for name, number in re.findall(r"^\s*\.param\s+(res_scale|cap_scale)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        found[name] = float(number)
    temperature = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE)
    if temperature:
        found["temp"] = float(temperature[-1])
    missing = [name for name, number in found.items() if number is None]
    if missing:
        raise MeasurementError(f"the corner's header sets no {', '.join(missing)}")
    return found


class AtTemperature:
    """The corner with its temperature overridden after the header, runs kept in their own folder."""

    def __init__(self, corner, temperature):
        self.corner, self.temperature = corner, float(temperature)
        self.folder = corner.folder / f"temp_{self.temperature:g}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd, self.name = corner.vdd, corner.name

    def deck(self, title, body, **options):
        return self.corner.deck(title, f".temp {self.temperature:g}\n{body}", **options)

    def merged_netlist(self):
        return self.corner.merged_netlist()


def check_temperature(log_text, temperature, name):
    """Fail unless every analysis in the log ran at the temperature asked for."""
    found = [float(number) for number in re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", log_text)]
    if not found:
        raise MeasurementError(f"{name}: the log does not say at which temperature the analysis ran")
    if any(abs(number - temperature) > 0.01 for number in found):
        raise MeasurementError(f"{name}: ran at {found[0]:g} C, not {temperature:g} C")


# REGULATOR
# Two copies load vreg as the line does at each rate end and walk vctrl over the table's grid; a third
# takes a small step at the preset for the pole. The load follows the regulator bench: two inverters
# charging 341 fF each once a cycle, averaged to a resistor with one capacitor.

BANK_FARADS = 341e-15
REGULATOR_HOLD = 1.5e-9
REGULATOR_STEP = 0.01
RATES = (2.5e9, 4.0e9)


def regulator_body(corner, scales, preset):
    start = 2e-9
    points = ["0", "0", f"{start / 2:.4g}", f"{REGULATOR_GRID[0]:.4g}"]
    for index, level in enumerate(REGULATOR_GRID):
        opened = start + index * REGULATOR_HOLD
        points += [f"{opened:.6g}", f"{level:.4g}", f"{opened + REGULATOR_HOLD - 20e-12:.6g}", f"{level:.4g}"]
    stop = start + len(REGULATOR_GRID) * REGULATOR_HOLD
    step_at = stop - 8e-9
    lines = ["* SUPPLY AND CONTROL", f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             f"vctrl vctrl 0 pwl({' '.join(points)})",
             f"vstep vstep 0 pwl(0 0 {start / 2:.4g} {preset:.4g} {step_at:.6g} {preset:.4g} {step_at + 10e-12:.6g} {preset + REGULATOR_STEP:.4g})"]
    for name, fref in (("low", RATES[0]), ("high", RATES[1])):
        ohms = 1 / (2 * BANK_FARADS * scales["cap_scale"] * fref)
        lines += [f"xregulator_{name} vctrl vreg_{name} vdd 0 regulator", f"rload_{name} vreg_{name} 0 {ohms:.6g}",
                  f"cload_{name} vreg_{name} 0 {BANK_FARADS * scales['cap_scale']:.6g}"]
    ohms = 1 / (2 * BANK_FARADS * scales["cap_scale"] * RATES[1])
    lines += ["xregulator_step vstep vreg_step vdd 0 regulator", f"rload_step vreg_step 0 {ohms:.6g}",
              f"cload_step vreg_step 0 {BANK_FARADS * scales['cap_scale']:.6g}",
              "", ".options method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata regulator.txt vctrl vreg_low vreg_high vstep vreg_step", "quit", ".endc"]
    return "\n".join(lines), start, step_at


def regulator_curve(wave, start, grid=REGULATOR_GRID, hold=REGULATOR_HOLD, settle_share=0.6):
    """vreg at each grid point, averaged over the end of its hold, for each load: {name: array}."""
    time = wave["time"]
    found = {}
    for name in ("vreg_low", "vreg_high"):
        values = []
        for index in range(len(grid)):
            opened = start + index * hold
            inside = (time >= opened + settle_share * hold) & (time < opened + hold - 30e-12)
            if inside.sum() < 3:
                raise MeasurementError(f"regulator: too few points at vctrl {grid[index]:g} V")
            values.append(float(np.mean(wave[name][inside])))
        found[name] = np.array(values)
    return found


def step_time_constant(time, values, step_at, span):
    """Equivalent first-order time constant of a step response: the area between it and its final value,
    over the step's size. Exact for one pole; the sum of the poles' time constants for several."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    before = values[(time < step_at) & (time > step_at - span / 4)]
    after = (time >= step_at) & (time <= step_at + span)
    tail = values[(time > step_at + 0.8 * span) & (time <= step_at + span)]
    if len(before) < 2 or after.sum() < 10 or len(tail) < 2:
        raise MeasurementError("a step response needs points before the step and through its span")
    initial, final = float(np.mean(before)), float(np.mean(tail))
    if abs(final - initial) < 1e-9:
        raise MeasurementError("the step response does not move")
    remaining = (final - values[after]) / (final - initial)
    return float(np.trapezoid(remaining, time[after]))


def measure_regulator(corner, scales, temperature, preset):
    place = AtTemperature(corner, temperature)
    folder = place.folder / "regulator"
    folder.mkdir(parents=True, exist_ok=True)
    body, start, step_at = regulator_body(corner, scales, preset)
    deck = folder / "regulator.sp"
    deck.write_text(place.deck("* model fit, regulator", body))
    text, cpu = timed_run(deck, folder / "regulator.log", minutes=20)
    LEDGER.add("regulator", cpu)
    check_temperature(text, temperature, "regulator")
    wave = read(folder / "regulator.txt")
    curves = regulator_curve(wave, start)
    pole = step_time_constant(wave["time"], wave["vreg_step"], step_at, 6e-9)
    return {"curves": curves, "pole": pole, "cpu": cpu}


def regulator_gain(grid, curve, vctrl):
    """Slope of vreg against vctrl at vctrl, from the table's neighbours."""
    grid, curve = np.asarray(grid, float), np.asarray(curve, float)
    index = int(np.clip(np.searchsorted(grid, vctrl), 1, len(grid) - 2))
    return float((curve[index + 1] - curve[index - 1]) / (grid[index + 1] - grid[index - 1]))


def vctrl_for(grid, curve, vreg):
    """The vctrl that gives vreg on a rising curve, by linear interpolation."""
    curve = np.maximum.accumulate(np.asarray(curve, float))
    if not curve[0] <= vreg <= curve[-1]:
        raise MeasurementError(f"the regulator never gives vreg {vreg:.3f} V (it spans {curve[0]:.3f} to {curve[-1]:.3f} V)")
    return float(np.interp(vreg, curve + np.arange(len(curve)) * 1e-9, grid))


# CHARGE PUMP
# Static currents with up or down held on, against vreg, and the charge of a locked cycle (equal up and
# down pulses from kit inverters, as the detector gives them) against vctrl.

PUMP_VREG = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
PUMP_VCTRL = (0.25, 0.30, 0.35)
PUMP_HOLD = 0.30  # vctrl for the static currents
LOCKED_VREG = 0.55
# The locked charge moves with the pulses' start: from 3 ns in place of 8 ns it moved by up to 0.02 fC, which
# moved the drift error by 0.6 ps (model-fit-pump-start), so the locked pumps keep their 8 ns.
PULSE_START, PULSE_CYCLES, PULSE_PERIOD, PULSE_TOP = 8e-9, 8, 250e-12, 25e-12
# The held pumps run in a deck of their own, which stops once their currents have settled. Read from 1 to 2.9 ns
# they lay within 0.1 to 0.3 % of their level 6 to 7.9 ns in, at every corner and temperature.
HELD_WINDOW = (1.0e-9, 2.9e-9)


def held_pump_body():
    lines = ["* SUPPLIES", f"vhold hold 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})",
             "", "* HELD PUMPS: up alone and down alone, against vreg"]
    for index, vreg in enumerate(PUMP_VREG):
        lines += [f"vreg{index} vreg{index} 0 {vreg:g}",
                  f"vup{index} up_vctrl{index} 0 {PUMP_HOLD:g}",
                  f"xup{index} hold 0 0 hold up_vctrl{index} vreg{index} hold hold 0 charge_pump",
                  f"vdn{index} dn_vctrl{index} 0 {PUMP_HOLD:g}",
                  f"xdn{index} 0 hold hold 0 dn_vctrl{index} vreg{index} hold hold 0 charge_pump"]
    probes = [f"i(vup{k}) i(vdn{k})" for k in range(len(PUMP_VREG))]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {HELD_WINDOW[1] + 0.1e-9:.6g} 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata pump.txt {' '.join(probes)}", "quit", ".endc"]
    return "\n".join(lines)


def locked_pump_body():
    edge = 15e-12
    lines = ["* SUPPLIES", f"vdd vdd 0 pwl(0 0 {line.RAMP:.3g} {{vdd}})", f"vlocked_vreg locked_vreg 0 {LOCKED_VREG:g}",
             "", "* LOCKED PULSES: up and down together, through two kit inverters each",
             ".subckt pulse_drive in out vdd", "rsource in in_r 100", "xfirst 0 vdd in_r middle INVx2_ASAP7_75t_R",
             "xsecond 0 vdd middle out INVx2_ASAP7_75t_R", ".ends"]
    rise = f"pulse(0 {{vdd}} {PULSE_START:.4g} {edge:.3g} {edge:.3g} {PULSE_TOP:.3g} {PULSE_PERIOD:.4g})"
    fall = f"pulse({{vdd}} 0 {PULSE_START:.4g} {edge:.3g} {edge:.3g} {PULSE_TOP:.3g} {PULSE_PERIOD:.4g})"
    lines += [f"vsource_up source_up 0 {rise}", f"vsource_upb source_upb 0 {fall}",
              f"vsource_dn source_dn 0 {rise}", f"vsource_dnb source_dnb 0 {fall}"]
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"xdrive_{name} source_{name} {name} vdd pulse_drive")
    for index, vctrl in enumerate(PUMP_VCTRL):
        lines += [f"vlocked{index} locked_vctrl{index} 0 {vctrl:g}",
                  f"xlocked{index} up upb dn dnb locked_vctrl{index} locked_vreg vdd vdd 0 charge_pump"]
    stop = PULSE_START + (PULSE_CYCLES + 0.5) * PULSE_PERIOD
    probes = [f"i(vlocked{k})" for k in range(len(PUMP_VCTRL))]
    lines += ["", ".options klu method=trap rshunt=1e9", f".tran 1p {stop:.6g} 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata pump.txt {' '.join(probes)}", "quit", ".endc"]
    return "\n".join(lines)


def pump_currents(wave, count=len(PUMP_VREG), window=HELD_WINDOW):
    """Average of the up current and the down current's magnitude at each vreg, from the held pumps."""
    time = wave["time"]
    inside = (time >= window[0]) & (time < window[1])
    if inside.sum() < 3:
        raise MeasurementError("pump: too few points for the held currents")
    up = np.array([np.mean(wave[f"i(vup{k})"][inside]) for k in range(count)])
    down = np.array([np.mean(wave[f"i(vdn{k})"][inside]) for k in range(count)])
    if np.any(up <= 0) or np.any(down >= 0):
        raise MeasurementError(f"pump: the held currents have the wrong sign (up {up}, down {down})")
    return (up - down) / 2


def cycle_charge(time, current, start, cycles, period):
    """Charge into vctrl per cycle over whole cycles of a pulse train, from just before its first pulse."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    opened = start - 0.2 * period
    closed = opened + cycles * period
    inside = (time >= opened) & (time <= closed)
    if inside.sum() < 10 or time[-1] < closed:
        raise MeasurementError("a locked charge needs the whole pulse train")
    return float(np.trapezoid(current[inside], time[inside]) / cycles)


def pump_polynomial(vreg, current, centre=LOCKED_VREG):
    """Fit current = i0 + i1 (vreg - centre) + i2 (vreg - centre)^2: (i0, i1, i2)."""
    vreg, current = np.asarray(vreg, float), np.asarray(current, float)
    if len(vreg) < 3 or len(vreg) != len(current) or np.any(current <= 0):
        raise MeasurementError("a pump current fit needs three or more positive currents")
    i2, i1, i0 = np.polyfit(vreg - centre, current, 2)
    if i0 <= 0 or i1 <= 0:
        raise MeasurementError("the pump current does not rise with vreg")
    return float(i0), float(i1), float(i2)


def pump_run(place, name, body, temperature):
    folder = place.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pump.sp"
    deck.write_text(place.deck(f"* model fit, {name.replace('_', ' ')}", body))
    text, cpu = timed_run(deck, folder / "pump.log", minutes=20)
    LEDGER.add("pump", cpu)
    check_temperature(text, temperature, name.replace("_", " "))
    return read(folder / "pump.txt"), cpu


def measure_pump(corner, temperature):
    place = AtTemperature(corner, temperature)
    held, held_cpu = pump_run(place, "pump_held", held_pump_body(), temperature)
    locked, locked_cpu = pump_run(place, "pump_locked", locked_pump_body(), temperature)
    currents = pump_currents(held)
    i0, i1, i2 = pump_polynomial(PUMP_VREG, currents)
    # i(v) of a source is the current into its positive node from the circuit, here into vctrl
    charges = [cycle_charge(locked["time"], locked[f"i(vlocked{k})"], PULSE_START, PULSE_CYCLES, PULSE_PERIOD)
               for k in range(len(PUMP_VCTRL))]
    q1, q0 = np.polyfit(np.array(PUMP_VCTRL) - PUMP_HOLD, charges, 1)
    return {"currents": currents, "i0": i0, "i1": i1, "i2": i2, "charges": charges, "q0": float(q0), "q1": float(q1),
            "cpu": held_cpu + locked_cpu}


# LINE
# tau = D(code) exp(o(T) + s(code) k(T) P(x)), x = ln(vreg/vref), P(x) = a1 x + a2 x^2, from line bench runs
# through the regulator. P is carried on as a straight line beyond the measured supplies.

# vreg of the runs beside the preset. The high runs go to the regulator's top less TOP_MARGIN at every
# temperature, because a code held from -40 C may need all of it at 125 C, where a tangent carried on from
# 0.65 V is not measured.
LINE_TARGETS = {"low": 0.45, "floor": 0.33}
TOP_MARGIN = 0.015
LINE_CODES = {"low": (2, 7, 11, 13, 15), "high": (2, 7, 11, 13, 15), "floor": (0, 7),
              "end_preset": (2, 7, 11, 15), "end_high": (7, 13)}
# The line runs' maximum step. 4 ps halves their cost and lengthens every code by 0.2 to 0.5 ps. With the
# 16-fin preset cell that put code 0 at ss past a 4 GHz period and failed 9 cold starts (model-fit-line-step);
# the 13-fin cell gives code 0 at ss about 20 ps of margin there.
LINE_STEP = 4e-12
# Runs that stop at 4 ps every time start at the line bench's 2 ps: every run at ff's own -40 C, and the high
# supply's run at -40 C on the tt models, where the line is fastest. A stopped run is not kept in the memo, so
# every bench that calls the fit at ff paid for the stop again (model-fit-line-step).
SHORT_STEP_RUNS = (("ff", -40.0, "model_"), ("tt", -40.0, "model_end_high"))
WINDOW_MARGIN = 0.25e-9  # beyond launch and the expected delay, for tap 0's own latency
SENSITIVITY_GUESS = 1.8


def line_window(delay, vreg_from, vreg_to, margin=1.3):
    """A window that holds a delay measured at vreg_from once moved to vreg_to, rounded up to 50 ps."""
    expected = delay * (vreg_from / vreg_to) ** SENSITIVITY_GUESS * margin
    return math.ceil((line.LAUNCH + WINDOW_MARGIN + expected) / 50e-12) * 50e-12


def line_plan(preset_delays, preset_vreg, vctrl_for_vreg, preset_vctrl, temperatures, top_vreg):
    """The line runs beside the preset run: (name, temperature, vctrl, codes, windows)."""
    runs = []
    targets = dict(LINE_TARGETS, high=top_vreg - TOP_MARGIN)
    for name in ("low", "high", "floor"):
        vctrl = vctrl_for_vreg(targets[name])
        codes = LINE_CODES[name]
        windows = [line_window(preset_delays[code], preset_vreg, targets[name]) for code in codes]
        runs.append((name, None, vctrl, list(codes), windows))
    for temperature in temperatures:
        for name, vctrl, target in (("end_preset", preset_vctrl, preset_vreg), ("end_high", vctrl_for_vreg(targets["high"]), targets["high"])):
            codes = LINE_CODES[name]
            windows = [line_window(preset_delays[code], preset_vreg, target, margin=1.6) for code in codes]
            runs.append((f"{name}_{temperature:g}", temperature, vctrl, list(codes), windows))
    return runs


def polynomial_shape(x, a1, a2):
    x = np.asarray(x, float)
    return a1 * x + a2 * x * x


def fit_line(points, reference, codes=CODE_LEVELS, rounds=20):
    """Fit the line's delay to points (code, vreg, temperature, delay) at the reference temperature and ends.

    Every code must have a point at the reference temperature. Returns the model's line parameters and the
    rms fit error in percent."""
    points = [(int(code), float(vreg), float(temperature), float(delay)) for code, vreg, temperature, delay in points]
    if any(not (math.isfinite(delay) and delay > 0 and vreg > 0) for _, vreg, _, delay in points):
        raise MeasurementError("every line point needs a finite positive delay and supply")
    here = [point for point in points if abs(point[2] - reference) < 0.01]
    missing = sorted(set(range(codes)) - {point[0] for point in here})
    if missing:
        raise MeasurementError(f"no line delay at {reference:g} C for codes {missing}")
    vref = float(np.median([point[1] for point in here]))
    code = np.array([point[0] for point in here])
    x = np.log(np.array([point[1] for point in here]) / vref)
    y = np.log(np.array([point[3] for point in here]))
    if np.ptp(x) < 0.1:
        raise MeasurementError("the line points at the reference temperature span too little supply")

    # alternate: delays and shape with the scales held, then each scale with the shape held
    scale = np.ones(codes)
    swept = sorted({c for c in range(codes) if np.ptp(x[code == c]) > 0.05})
    if len(swept) < 2:
        raise MeasurementError("the line needs two or more codes measured at several supplies")
    for _ in range(rounds):
        columns = np.zeros((len(y), codes + 2))
        columns[np.arange(len(y)), code] = 1
        columns[:, codes] = scale[code] * x
        columns[:, codes + 1] = scale[code] * x * x
        solution, *_ = np.linalg.lstsq(columns, y, rcond=None)
        log_delay, a1, a2 = solution[:codes], solution[codes], solution[codes + 1]
        shape = polynomial_shape(x, a1, a2)
        for c in swept:
            mine = code == c
            scale[c] = float(np.sum(shape[mine] * (y[mine] - log_delay[c])) / np.sum(shape[mine] ** 2))
        norm = float(np.mean(scale[swept]))
        scale[swept] /= norm
        scale[[c for c in range(codes) if c not in swept]] = np.interp(
            [c for c in range(codes) if c not in swept], swept, scale[swept])
    residual = y - (log_delay[code] + scale[code] * polynomial_shape(x, a1, a2))

    # temperature ends: offset and sensitivity gain against the reference
    ends = {reference: (0.0, 1.0)}
    errors = list(residual)
    for temperature in sorted({point[2] for point in points} - {reference}):
        there = [point for point in points if abs(point[2] - temperature) < 0.01]
        codes_there = np.array([point[0] for point in there])
        x_there = np.log(np.array([point[1] for point in there]) / vref)
        drive = scale[codes_there] * polynomial_shape(x_there, a1, a2)
        y_there = np.log(np.array([point[3] for point in there])) - log_delay[codes_there]
        if np.ptp(drive) < 0.02:
            raise MeasurementError(f"the line points at {temperature:g} C span too little supply")
        gain, offset = np.polyfit(drive, y_there, 1)
        ends[temperature] = (float(offset), float(gain))
        errors += list(y_there - (offset + gain * drive))
    every_x = np.log(np.array([point[1] for point in points]) / vref)
    return {"vref": vref, "delays": np.exp(log_delay), "scales": scale, "a1": float(a1), "a2": float(a2),
            "xlow": float(every_x.min()), "xhigh": float(every_x.max()), "ends": ends,
            "rms_pct": float(100 * np.sqrt(np.mean(np.square(errors))))}


def line_delay(fit, code, vreg, temperature):
    """The fitted model's tap 8 delay, as the Verilog-A computes it."""
    temperatures = sorted(fit["ends"])
    offset = float(np.interp(temperature, temperatures, [fit["ends"][t][0] for t in temperatures]))
    gain = float(np.interp(temperature, temperatures, [fit["ends"][t][1] for t in temperatures]))
    x = math.log(max(vreg, 0.05) / fit["vref"])
    edge = min(max(x, fit["xlow"]), fit["xhigh"])
    slope = fit["a1"] + 2 * fit["a2"] * edge
    shape = float(polynomial_shape(edge, fit["a1"], fit["a2"])) + slope * (x - edge)
    return float(fit["delays"][code] * math.exp(offset + fit["scales"][code] * gain * shape))


# MODEL DECK

def tables(fit_line_result, regulator, pump, capacitances, temperatures, fref):
    """The three .model cards for one rate, from the fits. temperatures: the fits' temperatures, rising."""
    points = (list(temperatures) + [temperatures[-1]] * 3)[:3]
    if len(temperatures) == 2:  # the corner sits at one end: repeat the end it sits on
        points = [temperatures[0], temperatures[0], temperatures[1]]
    names = "abc"
    cards = {}

    line_parameters = {f"d{c}": fit_line_result["delays"][c] for c in range(CODE_LEVELS)}
    line_parameters |= {f"s{c}": fit_line_result["scales"][c] for c in range(CODE_LEVELS)}
    line_parameters |= {name: fit_line_result[name] for name in ("vref", "a1", "a2", "xlow", "xhigh")}
    for letter, temperature in zip(names, points):
        offset, gain = fit_line_result["ends"][temperature]
        line_parameters |= {f"t{letter}": temperature, f"o{letter}": offset, f"k{letter}": gain}
    cards["line"] = line_parameters

    share = (fref - RATES[0]) / (RATES[1] - RATES[0])
    regulator_parameters = {"u0": float(REGULATOR_GRID[0]), "du": float(REGULATOR_GRID[1] - REGULATOR_GRID[0]),
                            "pole": float(np.mean([regulator[temperature]["pole"] for temperature in temperatures]))}
    for letter, temperature in zip(names, points):
        curves = regulator[temperature]["curves"]
        curve = (1 - share) * curves["vreg_low"] + share * curves["vreg_high"]
        regulator_parameters |= {f"r{letter}{k}": float(level) for k, level in enumerate(curve)}
        regulator_parameters[f"t{letter}"] = temperature
    cards["regulator"] = regulator_parameters

    pump_parameters = {f"cl{c}": capacitances[c] for c in range(CODE_LEVELS)}
    pump_parameters |= {"vi": LOCKED_VREG, "vq": PUMP_HOLD}
    for letter, temperature in zip(names, points):
        fit = pump[temperature]
        pump_parameters |= {f"t{letter}": temperature, f"i0{letter}": fit["i0"], f"i1{letter}": fit["i1"],
                            f"i2{letter}": fit["i2"], f"q0{letter}": fit["q0"], f"q1{letter}": fit["q1"]}
    cards["pump"] = pump_parameters
    return cards


def card(name, module, parameters):
    words = [f"{key}={number:.9g}" for key, number in parameters.items()]
    lines = [f".model {name} {module}"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def logic_lines(vdd, start, lock_cycles, library=LOGIC_LIBRARY):
    """The control logic through d_cosim: lclk, rst_n and the sampler nets in, code, preset and pump_on out."""
    levels = loop.control_inputs(start, lock_cycles=lock_cycles)
    analog = [name for name, level in zip(loop.INPUTS, levels) if level is None and name != "lclk"]
    vector = [loop.digital(name) if level is None else ("d_high" if level else "d_low") for name, level in zip(loop.INPUTS, levels)]
    driven = ["code[3]", "code[2]", "code[1]", "code[0]", "preset", "pump_on", "lock", "cal_fail", "searching", "monitor_flag"]
    return [f"vhigh logic_high 0 {vdd:.4g}", "vlow logic_low 0 0",
            "alclk_run [lclk_run] [d_lclk_run] to_digital", "alclk [d_lclk d_lclk_run] d_lclk lclk_ring",
            f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
            f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=20p t_fall=20p",
            f".model control d_cosim simulation=\"{library}\" delay=10p",
            f"ainputs [{' '.join(loop.net(n) for n in analog)} logic_high logic_low] "
            f"[{' '.join(loop.digital(n) for n in analog)} d_high d_low] to_digital",
            f"acontrol [{' '.join(vector)}] [{' '.join(loop.digital(n) for n in loop.OUTPUTS)}] control",
            f"aoutputs [{' '.join(loop.digital(n) for n in driven)}] [{' '.join(loop.net(n) for n in driven)}] to_analog"]


class Run:
    """One model transient: the rate, the start, the temperature and reference phase against time, and what
    is kept. Times in seconds, temperatures in C, phase shifts in seconds."""

    def __init__(self, name, fref, start_code=0, vctrl=None, temperature=((0.0, 25.0),), shift=((0.0, 0.0),),
                 stop=2e-6, lock_cycles=64, window=5e-12, sample=1e-9, preset_level=None, step=None):
        self.name, self.fref, self.start_code, self.vctrl = name, fref, start_code, vctrl
        self.temperature, self.shift, self.stop = list(temperature), list(shift), stop
        self.lock_cycles, self.window, self.sample, self.preset_level = lock_cycles, window, sample, preset_level
        self.step = 4 / fref if step is None else step  # maximum time step


RELEASE = 5e-9
LCLK_RUN = RELEASE / 2 + 10e-12  # lclk rises at this time plus whole lclk periods
PROBES = ["err", "tau", "vctrl", "vreg", "temp", "lock", "cal_fail", "code_value", "pump_on", "preset", "rail_low", "rail_high"]


def model_deck(run, cards, vdd, preset, osdi=OSDI, library=LOGIC_LIBRARY):
    level, ohms, farads = preset
    if run.preset_level is not None:
        level = run.preset_level
    period = 1 / run.fref
    start_vctrl = level if run.vctrl is None else run.vctrl
    line_card = dict(cards["line"], window=run.window, vhigh=vdd, vth=vdd / 2)
    pump_card = dict(cards["pump"], vhigh=vdd, vth=vdd / 2, low_level=LOW_SHARE * vdd, high_level=HIGH_SHARE * vdd,
                     rpreset=1e3)
    codes = "code3 code2 code1 code0"
    lines = [f"* ulutaps model, {run.name}", ".control", *[f"pre_osdi {osdi / name}" for name in ("ulutaps_line.osdi", "ulutaps_regulator.osdi", "ulutaps_pump.osdi")],
             ".endc",
             card("line_model", "ulutaps_line", line_card), card("regulator_model", "ulutaps_regulator", cards["regulator"]),
             card("pump_model", "ulutaps_pump", pump_card),
             "", "* INPUTS: temperature in C, period and reference phase shift in ns",
             f"vtemp temp 0 {pwl(run.temperature)}", f"vperiod period 0 {period * 1e9:.9g}",
             f"vshift shift 0 {pwl([(time, shift * 1e9) for time, shift in run.shift])}",
             "", "* LOOP",
             f"nline {codes} vreg temp period shift tau err late guard0 guard1 guard2 guard3 mon_early mon_late line_model",
             "nregulator vctrl vreg temp regulator_model",
             f"npump vctrl mid {codes} preset pump_on vreg temp period err rail_low rail_high pump_model",
             "* the ladder's mid tap as its Thevenin source",
             f"vladder ladder 0 {level:.6g}", f"rladder ladder mid {ohms:.6g}", f"cladder mid 0 {farads:.6g}",
             f".ic v(vctrl)={start_vctrl:.6g} v(mid)={level:.6g} v(vreg)=0.4",
             "", "* CONTROL LOGIC, lclk the reference divided by 8",
             "* lclk is a digital nand fed back through half an lclk period. An analog pulse put four breakpoints",
             "* in every lclk cycle, and the step that restarts from a tenth after each made most of a run's points.",
             f"vlclk_run lclk_run 0 pwl(0 0 {LCLK_RUN - 1e-12:.6g} 0 {LCLK_RUN:.6g} {vdd:.4g})",
             f".model lclk_ring d_nand rise_delay={4 * period:.9g} fall_delay={4 * period:.9g} input_load=0",
             "vlost ref_lost 0 0",
             f"vrst rst_n 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {vdd:.4g})",
             *logic_lines(vdd, run.start_code, run.lock_cycles, library),
             f"bcode code_value 0 v = (8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd:.4g}",
             "", "* trtol back at ngspice's usual 7 (XSPICE lowers it to 1). Once the loop had settled, roundoff in the",
             "* filter's charge failed the time step test at 1, and with no lclk breakpoints left to restart the",
             "* step it stayed near 15 ps for the rest of the run.",
             ".options method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15 xtrtol=7",
             f".tran {run.sample:.6g} {run.stop:.9g} 0 {run.step:.6g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"linearize {' '.join(PROBES)}", f"wrdata model.txt {' '.join(PROBES)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ANALYSIS OF MODEL RUNS

def high(values, vdd):
    return np.asarray(values, float) > vdd / 2


def ends_at_one_period(wave, period, vdd, tolerance=0.125):
    """Whether the run ends locked, without cal_fail, with tap 8 within tolerance periods of one period."""
    error = float(wave["err"][-1]) * 1e-9
    locked = bool(high(wave["lock"], vdd)[-1]) and not bool(high(wave["cal_fail"], vdd)[-1])
    return locked and abs(error) < tolerance * period


def lock_drops(time, lock, vdd, after):
    """Falls of the lock flag after a time."""
    time, flag = np.asarray(time, float), high(lock, vdd)
    falls = np.nonzero(flag[:-1] & ~flag[1:])[0]
    return int(np.sum(time[falls + 1] > after))


def peak_error(time, error, opened, closed):
    """Largest magnitude of the error between two times, with its sign."""
    time, error = np.asarray(time, float), np.asarray(error, float)
    inside = (time >= opened) & (time <= closed)
    if inside.sum() < 2:
        raise MeasurementError("no points in the window for a peak error")
    index = int(np.argmax(np.abs(error[inside])))
    return float(error[inside][index])


def decay_rate(time, error, start, baseline, upper=0.5, lower=0.05):
    """Exponential decay rate (1/s) of error towards baseline after start, fitted where the deviation has
    fallen from upper to lower of its largest value after start."""
    time, error = np.asarray(time, float), np.asarray(error, float)
    after = time >= start
    deviation = error[after] - baseline
    moment = time[after]
    if len(deviation) < 10:
        raise MeasurementError("too few points after the step to fit a decay")
    peak = int(np.argmax(np.abs(deviation)))
    size = abs(deviation[peak])
    if not size > 0:
        raise MeasurementError("the error does not move after the step")
    tail = np.arange(len(deviation)) >= peak
    sign = np.sign(deviation[peak])
    chosen = tail & (sign * deviation <= upper * size) & (sign * deviation >= lower * size)
    below = np.nonzero(tail & (sign * deviation < lower * size))[0]
    if len(below):
        chosen &= np.arange(len(deviation)) < below[0]
    if chosen.sum() < 5:
        raise MeasurementError("too few points on the decay to fit it")
    slope, _ = np.polyfit(moment[chosen], np.log(sign * deviation[chosen]), 1)
    if slope >= 0:
        raise MeasurementError("the error after the step does not decay")
    return float(-slope)


def held_codes(delays_at_preset, band=line.BAND_GHZ, margin=0.01):
    """For each code that the search holds somewhere in the band, the ends of that part of the band in Hz.

    The search holds the first code whose delay at the preset reaches the period, so code c holds periods from
    D(c-1) to D(c). The ends sit a margin inside, so that the search is not left on a boundary."""
    delays = np.asarray(delays_at_preset, float)
    if len(delays) < 2 or np.any(~np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasurementError("held codes need a finite positive delay for every code")
    low_band, high_band = band[0] * 1e9, band[1] * 1e9
    ranges = {}
    for code in range(1, len(delays)):  # code 0 reads late with no early before it, so it is never held
        slowest, fastest = 1 / delays[code], 1 / delays[code - 1]
        low, top = max(low_band, slowest * (1 + margin)), min(high_band, fastest * (1 - margin))
        if low < top:
            ranges[code] = (low, top)
    return ranges


def boundaries(delays_at_preset, band=line.BAND_GHZ, margin=0.005):
    """References either side of each code boundary in band: just above it the code is held at the preset,
    just below it the next code is held a whole step from the preset, at the end of its analog range."""
    found = []
    for delay in np.asarray(delays_at_preset, float):
        for side in (1 + margin, 1 - margin):
            if band[0] * 1e9 <= side / delay <= band[1] * 1e9:
                found.append(float(side / delay))
    return sorted(found)


# FITTING AT THE CORNER

def first_step(corner_name, temperature, name):
    """The maximum step a fit's line run starts at."""
    for place, degrees, prefix in SHORT_STEP_RUNS:
        if corner_name == place and abs(temperature - degrees) < 0.01 and name.startswith(prefix):
            return line.STEP
    return LINE_STEP


def line_run(corner, name, temperature, vctrl, codes, windows):
    """line.simulate at a temperature; the delays and supplies of each window, checked for the temperature."""
    place = corner if temperature is None else AtTemperature(corner, temperature)
    here = header_parameters(corner)["temp"] if temperature is None else temperature
    step = first_step(corner.name, here, name)
    try:
        delays, supplies = line.simulate(place, name, vctrl, codes, windows, step)
    except MeasurementError as error:
        # A run that stops with 'timestep too small' is taken again at the line bench's 2 ps, which costs
        # about twice as much (model-fit-line-step).
        if "timestep too small" not in str(error).lower() or step <= line.STEP:
            raise
        delays, supplies = line.simulate(place, name, vctrl, codes, windows)
    if temperature is not None:
        check_temperature((place.folder / f"line_{name}" / "line.log").read_text(), temperature, f"line {name}")
    return delays, supplies


def fit(corner, report, ends=True):
    """Measure the blocks at this corner and fit the model; returns the fits.

    Without ends, the blocks are measured at the corner's own temperature only, which is all that a run
    at a fixed temperature needs and takes about half the transistor runs."""
    scales = header_parameters(corner)
    here = scales["temp"]
    temperatures = sorted({here, *TEMPERATURES}) if ends else [here]
    ends = [temperature for temperature in temperatures if temperature != here]
    preset = preset_source(corner, scales)
    capacitances = filter_capacitance(corner.netlist.read_text(), scales["cap_scale"], corner.wire_scale)

    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        preset_run = pool.submit(line_run, corner, "model_preset", None, preset[0], list(range(CODE_LEVELS)), line.WINDOWS)
        levels = {temperature: pool.submit(preset_level, corner, temperature) for temperature in ends}
        regulators = {temperature: pool.submit(measure_regulator, corner, scales, temperature, preset[0]) for temperature in temperatures}
        pumps = {temperature: pool.submit(measure_pump, corner, temperature) for temperature in temperatures}
        regulator = {temperature: future.result() for temperature, future in regulators.items()}
        curve = regulator[here]["curves"]["vreg_high"]
        top = float(curve.max())
        preset_delays, preset_supplies = preset_run.result()
        if any(math.isinf(delay) for delay in preset_delays):
            raise MeasurementError(f"the line missed an edge at the preset: {preset_delays}")
        plan = line_plan(preset_delays, float(np.median(preset_supplies)), lambda vreg: vctrl_for(REGULATOR_GRID, curve, vreg),
                         preset[0], ends, top)
        others = [pool.submit(line_run, corner, f"model_{name}", temperature, vctrl, codes, windows)
                  for name, temperature, vctrl, codes, windows in plan]
        pump = {temperature: future.result() for temperature, future in pumps.items()}
        preset_levels = {here: preset[0], **{temperature: future.result() for temperature, future in levels.items()}}
        points = [(code, vreg, here, delay) for code, (delay, vreg) in enumerate(zip(preset_delays, preset_supplies))]
        for (name, temperature, _, codes, _), future in zip(plan, others):
            delays, supplies = future.result()
            points += [(code, vreg, here if temperature is None else temperature, delay)
                       for code, delay, vreg in zip(codes, delays, supplies) if math.isfinite(delay)]

    line_fit = fit_line(points, here)
    cpu = sum(result["cpu"] for result in regulator.values()) + sum(result["cpu"] for result in pump.values())

    # FITTED PARAMETERS
    report("fit_line_rms_pct", line_fit["rms_pct"])
    report("fit_line_vref", line_fit["vref"])
    report("fit_line_a1", line_fit["a1"])
    report("fit_line_a2", line_fit["a2"])
    for code in range(CODE_LEVELS):
        report(f"fit_line_d{code}_ps", line_fit["delays"][code] * 1e12)
    for code in range(CODE_LEVELS):
        report(f"fit_line_s{code}", line_fit["scales"][code])
    for temperature, (offset, gain) in sorted(line_fit["ends"].items()):
        report(f"fit_line_offset_{temperature:g}c", offset)
        report(f"fit_line_gain_{temperature:g}c", gain)
    for temperature in temperatures:
        curves = regulator[temperature]["curves"]
        report(f"fit_regulator_gain_{temperature:g}c", regulator_gain(REGULATOR_GRID, curves["vreg_high"], preset[0]))
        report(f"fit_regulator_pole_ps_{temperature:g}c", regulator[temperature]["pole"] * 1e12)
        report(f"fit_regulator_top_2g5_{temperature:g}c", float(curves["vreg_low"].max()))
        report(f"fit_regulator_top_4g_{temperature:g}c", float(curves["vreg_high"].max()))
        report(f"fit_regulator_preset_vreg_{temperature:g}c", float(np.interp(preset[0], REGULATOR_GRID, curves["vreg_high"])))
        report(f"fit_pump_ua_{temperature:g}c", pump[temperature]["i0"] * 1e6)
        report(f"fit_pump_ua_per_v_{temperature:g}c", pump[temperature]["i1"] * 1e6)
        report(f"fit_pump_offset_fc_{temperature:g}c", pump[temperature]["q0"] * 1e15)
    for code in range(CODE_LEVELS):
        report(f"fit_filter_c{code}_ff", capacitances[code] * 1e15)
    report("fit_preset_vctrl", preset[0])
    for temperature in ends:
        report(f"fit_preset_vctrl_{temperature:g}c", preset_levels[temperature])
    return {"line": line_fit, "regulator": regulator, "pump": pump, "capacitances": capacitances, "preset": preset,
            "preset_levels": preset_levels,
            "temperatures": temperatures, "here": here, "block_cpu": cpu}


# MODEL RUNS

def preset_delays(fits, fref, temperature):
    """The model's tap 8 delay of every code with vctrl at the preset."""
    vreg = float(np.interp(fits["preset"][0], REGULATOR_GRID, rate_curve(fits, fits["here"], fref)))
    return [line_delay(fits["line"], code, vreg, temperature) for code in range(CODE_LEVELS)]


def start_code(fits, fref):
    """One code below the first that the fitted line reads late at the preset, next to where the search stops."""
    period = 1 / fref
    late = [code for code, delay in enumerate(preset_delays(fits, fref, fits["here"])) if delay >= period]
    if not late:
        raise MeasurementError(f"no code of the fitted line reaches {period * 1e12:.0f} ps at the preset")
    return max(late[0] - 1, 0)


def simulate(corner, fits, run):
    cards = tables(fits["line"], fits["regulator"], fits["pump"], fits["capacitances"], fits["temperatures"], run.fref)
    folder = corner.folder / "model" / run.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model.sp"
    deck.write_text(model_deck(run, cards, corner.vdd, fits["preset"]))
    _, cpu = timed_run(deck, folder / "model.log", minutes=30)
    LEDGER.add(f"model_{run.name.split('_')[0]}", cpu)
    return read(folder / "model.txt"), cpu


def search_stop(fref, lock_cycles=64):
    """Two full passes of the search, the lock count and a margin, from reset."""
    return RELEASE + (2 * 16 * 7 + lock_cycles + 40) * 8 / fref


def cold_starts(fits, vdd):
    """(name, fref, start code, vctrl, temperature) of every cold start.

    Starts run at the corner's own temperature only. The corners place the temperature ends (ss at 125 C,
    ff at -40 C), and the ramps of the drift runs cover a code held through the range."""
    here = fits["here"]
    rates = sorted({*RATES, *boundaries(preset_delays(fits, sum(RATES) / 2, here))})
    level = preset_at(fits, here)
    starts = []
    for fref in rates:
        for code in (0, 5, 10, 15):
            for tap, vctrl in (("low", LOW_SHARE * vdd), ("preset", level), ("high", HIGH_SHARE * vdd)):
                starts.append((f"start_{fref / 1e9:.4f}g_{here:g}c_code{code}_{tap}", fref, code, vctrl, here))
    return starts


def preset_at(fits, temperature):
    """The preset level at a fitted temperature; the corner's own where no other was measured."""
    return fits.get("preset_levels", {}).get(temperature, fits["preset"][0])


def one_period(corner, fits, pool, report):
    futures = []
    for name, fref, code, vctrl, temperature in cold_starts(fits, corner.vdd):
        run = Run(name, fref, start_code=code, vctrl=vctrl, temperature=[(0.0, temperature)], stop=search_stop(fref),
                  sample=2e-9, preset_level=preset_at(fits, temperature))
        futures.append((run, pool.submit(simulate, corner, fits, run)))
    wrong, cpu = 0, 0.0
    for run, future in futures:
        wave, seconds = future.result()
        cpu += seconds
        if not ends_at_one_period(wave, 1 / run.fref, corner.vdd):
            wrong += 1
            code = int(round(float(wave["code_value"][-1])))
            print(f"not locked at one period: {run.name}, code {code}, error {wave['err'][-1] * 1e3:.1f} ps, "
                  f"lock {wave['lock'][-1] > corner.vdd / 2}, cal_fail {wave['cal_fail'][-1] > corner.vdd / 2}", flush=True)
    report("cold_starts", len(futures))
    report("wrong_period_locks", wrong)
    return cpu


BANDWIDTH_STEP = 5e-12


def bandwidth(corner, fits, pool, report):
    here = fits["here"]
    ranges = held_codes(preset_delays(fits, sum(RATES) / 2, here))
    futures = []
    for code, ends in ranges.items():
        for side, fref in zip(("low", "high"), ends):
            period = 1 / fref
            # Two codes below, so the search sees an early reading first; the step waits for a whole
            # failed pass and a restart, which a start on a boundary can take.
            step_at = search_stop(fref, lock_cycles=8)
            shift = [(0.0, 0.0), (step_at, 0.0), (step_at + 1e-12, -BANDWIDTH_STEP), (step_at + period, -BANDWIDTH_STEP),
                     (step_at + period + 1e-12, 0.0)]
            # The decay lasts a few periods, so the step is a quarter period: at 3.73 GHz and tt the ratio
            # was 0.0665 at a quarter and 0.0664 at a sixteenth of a period, and 0.0692 at four periods.
            run = Run(f"bandwidth_code{code}_{side}", fref, start_code=max(code - 2, 0), temperature=[(0.0, here)], shift=shift,
                      stop=step_at + 400e-9, lock_cycles=8, sample=period / 8, step=period / 4)
            futures.append((run, code, step_at, pool.submit(simulate, corner, fits, run)))
    ratios, unlocked, cpu = [], 0, 0.0
    for run, code, step_at, future in futures:
        wave, seconds = future.result()
        cpu += seconds
        period = 1 / run.fref
        time, error = wave["time"], wave["err"] * 1e-9
        held = int(round(float(np.interp(step_at, time, wave["code_value"]))))
        if not high(wave["lock"], corner.vdd)[np.searchsorted(time, step_at)]:
            print(f"{run.name}: not locked when the step came (code {held}), so no bandwidth there", flush=True)
            unlocked += 1
            continue
        if held != code:
            print(f"{run.name}: the search held code {held}, not {code}", flush=True)
        before = (time > step_at - 20 * period) & (time < step_at)
        rate = decay_rate(time, error, step_at + 2 * period, float(np.mean(error[before])))
        ratio = rate / (2 * math.pi * run.fref)
        ratios.append(ratio)
        report(f"bw_ratio_{run.name}", ratio)
        report(f"bw_fref_ghz_{run.name}", run.fref / 1e9)
    report("bw_unlocked_ends", unlocked)
    if not ratios:
        raise MeasurementError("no run locked for a phase step, so there is no bandwidth to measure")
    report("bw_ratio_min", min(ratios))
    report("bw_ratio_max", max(ratios))
    return cpu


RAMP_RATE = 1e6  # C a second
SETTLE_BEFORE_RAMP = 2e-6
# Held at the far end after the ramp. A code that falls just short of one period there leaves a small error
# that the pump integrates until vctrl reaches the rail flag, about a microsecond later, so a ramp that ends
# at the far end would end before the lock drops.
HOLD_AFTER_RAMP = 10e-6


def rate_curve(fits, temperature, fref):
    """vreg against REGULATOR_GRID at a temperature, with the line's load taken at the rate as the model does."""
    curves = fits["regulator"][temperature]["curves"]
    share = min(max((fref - RATES[0]) / (RATES[1] - RATES[0]), 0), 1)
    return (1 - share) * curves["vreg_low"] + share * curves["vreg_high"]


def lock_supply(fit, code, period, temperature, grid=np.linspace(0.2, 0.8, 601)):
    """The vreg at which the fitted line's code is one period long, or None outside 0.2 to 0.8 V."""
    delays = np.array([line_delay(fit, code, vreg, temperature) for vreg in grid])
    if not delays[-1] <= period <= delays[0]:
        return None
    return float(np.interp(period, delays[::-1], grid[::-1]))


def rail_margin(fits, fref, vdd):
    """Least distance in V of vctrl from a rail threshold through the drift runs at a rate.

    Each way, the code is the one the search holds at the starting end's preset, and vctrl is the one that
    holds that code at one period at each fitted temperature. A supply that the regulator cannot give counts
    as -1 V. None where the search holds no code at a starting end."""
    period = 1 / fref
    worst = math.inf
    for first in TEMPERATURES:
        vreg = float(np.interp(preset_at(fits, first), REGULATOR_GRID, rate_curve(fits, first, fref)))
        late = [code for code in range(CODE_LEVELS) if line_delay(fits["line"], code, vreg, first) >= period]
        if not late:
            return None
        for temperature in fits["temperatures"]:
            needed = lock_supply(fits["line"], late[0], period, temperature)
            curve = np.maximum.accumulate(rate_curve(fits, temperature, fref))
            if needed is None or not curve[0] <= needed <= curve[-1]:
                worst = min(worst, -1.0)
                continue
            vctrl = vctrl_for(REGULATOR_GRID, curve, needed)
            worst = min(worst, vctrl - LOW_SHARE * vdd, HIGH_SHARE * vdd - vctrl)
    return worst


def drift_rates(fits, vdd):
    """Both rate ends, and of the fastest references of the held codes the one whose vctrl comes nearest a
    rail through the ramps: there the pump current is least (low side) or the rail flag ends tracking (high
    side). Returns the rates and each candidate's margin {fref: V}."""
    ranges = held_codes(preset_delays(fits, sum(RATES) / 2, fits["here"]))
    candidates = [fastest for fastest in sorted(ends[1] for ends in ranges.values())
                  if all(abs(fastest / rate - 1) > 0.02 for rate in RATES)]
    margins = {fref: rail_margin(fits, fref, vdd) for fref in candidates}
    known = {fref: margin for fref, margin in margins.items() if margin is not None}
    rates = list(RATES)
    if known:
        rates.append(min(known, key=known.get))
    return rates, margins


def drift_runs(fits, vdd):
    """Lock at one temperature end and ramp once to the other, each way, at the rates of drift_rates. A run
    there and back would repeat on its return the other run's way with another held code."""
    low, top = TEMPERATURES
    rates, _ = drift_rates(fits, vdd)
    ramp = (top - low) / RAMP_RATE
    runs = []
    for fref in rates:
        for first, second in ((low, top), (top, low)):
            profile = [(0.0, first), (SETTLE_BEFORE_RAMP, first), (SETTLE_BEFORE_RAMP + ramp, second)]
            runs.append(Run(f"drift_{fref / 1e9:.4f}g_from_{first:g}c", fref, temperature=profile,
                            stop=SETTLE_BEFORE_RAMP + ramp + HOLD_AFTER_RAMP, sample=2e-9,
                            preset_level=preset_at(fits, first)))
    return runs


def drift(corner, fits, pool, report):
    rates, margins = drift_rates(fits, corner.vdd)
    for fref, margin in margins.items():
        report(f"drift_rail_margin_v_{fref / 1e9:.4f}g", math.nan if margin is None else margin)
    futures = [(run, pool.submit(simulate, corner, fits, run)) for run in drift_runs(fits, corner.vdd)]
    worst, drops, cpu, simulated = 0.0, 0, 0.0, 0.0
    for run, future in futures:
        wave, seconds = future.result()
        cpu += seconds
        simulated += run.stop
        time = wave["time"]
        locked_at_start = bool(high(wave["lock"], corner.vdd)[np.searchsorted(time, SETTLE_BEFORE_RAMP)])
        count = lock_drops(time, wave["lock"], corner.vdd, SETTLE_BEFORE_RAMP) + (0 if locked_at_start else 1)
        error = peak_error(time, wave["err"] * 1e-9, SETTLE_BEFORE_RAMP, run.stop)
        report(f"drift_error_ps_{run.name}", error * 1e12)
        report(f"drift_drops_{run.name}", count)
        worst = max(worst, abs(error))
        drops += count
    report("drift_error_ps", worst * 1e12)
    report("drift_lock_drops", drops)
    return cpu, simulated


def measure(corner, report):
    """Fit the model at this corner and report its figures."""
    run_figures(corner, fit(corner, report), report)


def run_figures(corner, fits, report):
    """The model's runs at this corner and the figures they give."""
    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        one_period_cpu = one_period(corner, fits, pool, report)
        bandwidth_cpu = bandwidth(corner, fits, pool, report)
        drift_cpu, drift_simulated = drift(corner, fits, pool, report)
    report("model_cpu_one_period_s", one_period_cpu)
    report("model_cpu_bandwidth_s", bandwidth_cpu)
    report("model_cpu_drift_s", drift_cpu)
    report("model_cpu_s_per_ns", drift_cpu / (drift_simulated * 1e9))
