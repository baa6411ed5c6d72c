#!/usr/bin/env python3
"""Line bench: range, coverage and code overlap of the delay line through the regulator."""

import sys

from ulutaps import line
from ulutaps.bench import Corner, figure
from ulutaps.runs import LEDGER, process_cpu_seconds
from ulutaps.waveform import MeasurementError

# --single-edges runs the first form of the bench, under the line's own loads, for comparison
measure = line.measure_single_edges if "--single-edges" in sys.argv[1:] else line.measure

try:
    measure(Corner(), figure)
except MeasurementError as error:
    print(f"line bench failed: {error}", file=sys.stderr)
    sys.exit(1)

LEDGER.report(figure)
figure("bench_cpu_s", process_cpu_seconds())
