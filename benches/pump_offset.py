#!/usr/bin/env python3
"""Pump offset bench: static phase offset of the detector and pump, with mismatch off and over mismatch seeds."""

import argparse
import sys

from ulutaps import pump_offset
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--seeds", type=int, default=5, help="mismatch seeds 1 to N")
parser.add_argument("--code", type=int, default=pump_offset.DEFAULT_CODE, help="held code of the filter")
parser.add_argument("--vctrl", type=float, default=None, help="control voltage near lock (default: the preset level)")
arguments = parser.parse_args()

try:
    nominal = pump_offset.offsets(Corner(), [0], arguments.code, arguments.vctrl, figure)[0]
    figure("nominal_offset_ps", nominal)
    seed, offset, _ = pump_offset.worst_seed(Corner(), range(1, arguments.seeds + 1), arguments.code,
                                             arguments.vctrl, figure)
    figure("worst_seed", seed)
    figure("worst_offset_ps", offset)
    figure("bench_cpu_s", pump_offset.cpu_seconds())
except MeasurementError as error:
    print(f"pump offset bench failed: {error}", file=sys.stderr)
    sys.exit(1)
