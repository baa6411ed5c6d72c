"""Plots for the README and the datasheet, drawn from the waveforms that the benches leave."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .loop import held_code, tap_edges
from .waveform import MeasurementError, phase_error, read


def find_one(folder, name):
    """The one file of this name under folder, so a stale second run cannot be plotted by mistake."""
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} files named {name}, where one was expected")
    return found[0]


def lock_series(wave, period, vdd):
    """Per reference cycle: edge time and phase error (tap 8 against tap 0), and the code and lock levels."""
    reference, feedback = tap_edges(wave, vdd)
    # Only cycles where both taps toggle; the first reference edges reach tap 8 a period later.
    reference = reference[reference > feedback[0] - period / 2] if len(feedback) else reference
    error = phase_error(reference, feedback, period)
    return {"edges": reference, "error": error, "code": held_code(wave, vdd), "lock": wave["lock_seen"] > vdd / 2}


def plot_lock(wave_path, period, vdd, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read(wave_path)
    series = lock_series(wave, period, vdd)
    time_ns = wave["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True, dpi=100)

    axes[0].plot(series["edges"] * 1e9, series["error"] * 1e12, ".-", markersize=2, linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("tap 8 - tap 0 - T (ps)")
    limit = max(5.0, float(np.percentile(np.abs(series["error"]), 95)) * 1e12 * 1.2)
    axes[0].set_ylim(-limit, limit)

    axes[1].plot(time_ns, wave["vctrl"], label="vctrl", linewidth=0.8)
    axes[1].plot(time_ns, wave["xdut.vreg"], label="vreg", linewidth=0.8)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)

    axes[2].plot(time_ns, series["code"], label="code", linewidth=0.8)
    axes[2].plot(time_ns, series["lock"] * 15.0, label="lock (15 = high)", linewidth=0.8)
    axes[2].plot(time_ns, (wave["pump_on"] > vdd / 2) * 14.0, label="pump_on (14 = high)", linewidth=0.8, linestyle="--")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="lower right", fontsize=8)

    figure.suptitle(f"Transistor loop at {1e-9 / period:.2f} GHz (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    lock = commands.add_parser("lock", help="lock transient of a loop bench run")
    lock.add_argument("folder", help="a signoff sim folder of the loop bench, or loop.txt itself")
    lock.add_argument("output")
    lock.add_argument("--fref", type=float, default=4e9)
    lock.add_argument("--vdd", type=float, default=0.7)
    options = parser.parse_args(arguments)
    try:
        source = Path(options.folder)
        wave_path = source if source.is_file() else find_one(source, "loop.txt")
        plot_lock(wave_path, 1 / options.fref, options.vdd, options.output)
    except MeasurementError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
