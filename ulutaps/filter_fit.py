"""Loop filter weights fitted so that the line's delay over CL stays flat over the codes that lock in band."""

import argparse
import re
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

BAND_MHZ = (2500, 4000)
BITS = 4
# The weights' scale is free in the fit. It is set so that CL at tt's code for 4 GHz keeps the value the
# pump current was measured with (code 9, 100.5 fF), and the pump then sets the gain.
ANCHOR_CODE = 9
ANCHOR_FF = 100.5
# Switch fins per fF of their capacitor, bit 0's 165 NMOS fins on 548.3 fF (R*C 18 ps at tt)
SWITCH_FINS_PER_FF = 165 / 548.3
PMOS_TO_NMOS = 1.14


def read_line(path):
    """Delays at the preset (ps, by code) and the codes that lock in band, from a line bench's figures."""
    figures = {}
    for text in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", text.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    delays = {}
    for code in range(1 << BITS):
        name = f"preset_code{code}_ps"
        if name not in figures:
            raise MeasurementError(f"{path}: no {name}")
        delays[code] = figures[name]
    codes = set()
    for name, value in figures.items():
        match = re.fullmatch(r"ref(\d+)_code", name)
        if match and BAND_MHZ[0] <= int(match.group(1)) <= BAND_MHZ[1]:
            codes.add(int(value))
    if not codes:
        raise MeasurementError(f"{path}: no reference in {BAND_MHZ[0]} to {BAND_MHZ[1]} MHz has a code")
    return delays, sorted(codes)


def capacitance(weights, code):
    """CL in the weights' unit: 1/CL = 1/base plus 1/bit k for every low code bit."""
    base, *bits = weights
    elastance = 1 / base + sum(1 / bits[k] for k in range(BITS) if not code >> k & 1)
    return 1 / elastance


def spread(weights, corners):
    """Worst ratio of largest to smallest D/CL over one corner's codes in band.

    Each corner is taken on its own, because the delay at the preset carries the corner's device current,
    which the pump current carries as well."""
    worst = 1.0
    for delays, codes in corners:
        ratios = [delays[code] / capacitance(weights, code) for code in codes]
        worst = max(worst, max(ratios) / min(ratios))
    return worst


def minimise(cost, start, steps=4000, size=0.3):
    """Nelder-Mead simplex on cost, from start, for a fixed number of steps."""
    count = len(start)
    simplex = [np.asarray(start, float)] + [np.asarray(start, float) + size * np.eye(count)[k] for k in range(count)]
    values = [cost(point) for point in simplex]
    for _ in range(steps):
        order = np.argsort(values)
        simplex, values = [simplex[k] for k in order], [values[k] for k in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex[1:]]
                values = [values[0]] + [cost(point) for point in simplex[1:]]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit(corners, start=(310.3, 548.3, 422.8, 229.2, 126.4)):
    """Weights (base, bit 0 to 3, fF) with the smallest spread, scaled to the anchor."""
    cost = lambda logs: spread(np.exp(logs), corners)
    logs, _ = minimise(cost, np.log(start))
    for size in (0.2, 0.05):
        logs, _ = minimise(cost, logs, size=size)
    weights = np.exp(logs)
    weights *= ANCHOR_FF / capacitance(weights, ANCHOR_CODE)
    return weights


def switch_fins(weights):
    """NMOS and PMOS fins of each bit's switch, in proportion to its capacitor."""
    return [(round(SWITCH_FINS_PER_FF * c), round(PMOS_TO_NMOS * round(SWITCH_FINS_PER_FF * c))) for c in weights[1:]]


def parameter_line(weights):
    names = ["filter_base", *[f"filter_bit{k}" for k in range(BITS)]]
    return ".param " + " ".join(f"{name}={value:.1f}f" for name, value in zip(names, weights))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="+", help="corner=path of a line bench's command.log")
    arguments = parser.parse_args(argv)
    names, corners = [], []
    for item in arguments.figures:
        name, _, path = item.partition("=")
        names.append(name)
        corners.append(read_line(path))
    weights = fit(corners)
    print(parameter_line(weights))
    print("switch fins (NMOS, PMOS), bit 0 to 3:", switch_fins(weights))
    print(f"worst D/CL spread in a corner: {spread(weights, corners):.3f}")
    for name, (delays, codes) in zip(names, corners):
        ratios = {code: delays[code] / capacitance(weights, code) for code in codes}
        middle = np.sqrt(max(ratios.values()) * min(ratios.values()))
        cells = " ".join(f"{code}:{ratio / middle:.3f}" for code, ratio in ratios.items())
        print(f"{name} D/CL about its centre, codes {codes[0]} to {codes[-1]}: {cells}")


if __name__ == "__main__":
    main()
