#!/usr/bin/env python3
"""Loop bench: the transistor loop from a preset start to lock, whole or in the two runs the specification allows."""

import argparse
import sys

from ulutaps import loop, two_run
from ulutaps.bench import Corner, figure
from ulutaps.runs import LEDGER
from ulutaps.waveform import MeasurementError

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--form", choices=["whole", "two-run"], default="whole",
                    help="whole: one transistor run to lock; two-run: the model settles, then the transistors run in lock")
parser.add_argument("--behavioural", default="", help="blocks taken from spice/behavioural, with commas between (whole form)")
parser.add_argument("--seed", type=int, help="two-run form: also run the transistors at this mismatch seed and report "
                                             "the larger static error")
parser.add_argument("--mismatch-seeds", type=int, default=0,
                    help="two-run form: find the seed of largest detector and pump offset among 1 to N, run the "
                         "transistors at it and report the larger static error")
parser.add_argument("--mismatch-fref", type=float,
                    help="two-run form: run the mismatch seed at this reference rate only (default: every rate)")
arguments = parser.parse_args()
blocks = [name for name in arguments.behavioural.split(",") if name]

try:
    if arguments.form == "two-run":
        if blocks:
            raise MeasurementError("the two-run form takes no behavioural blocks")
        two_run.measure(Corner(), figure, seed=arguments.seed, mismatch_seeds=arguments.mismatch_seeds,
                        mismatch_fref=arguments.mismatch_fref)
    else:
        if arguments.seed is not None or arguments.mismatch_seeds or arguments.mismatch_fref is not None:
            raise MeasurementError("the whole form takes no mismatch seed")
        loop.measure(Corner(), figure, behavioural=blocks)
except MeasurementError as error:
    print(f"loop bench failed: {error}", file=sys.stderr)
    sys.exit(1)
LEDGER.report(figure)
figure("bench_cpu_s", two_run.bench_cpu_seconds())
