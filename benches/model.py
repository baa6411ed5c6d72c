#!/usr/bin/env python3
"""Model bench: the behavioural loop fitted to the blocks at the corner, with cold starts, drift and bandwidth."""

import sys

from ulutaps import model
from ulutaps.bench import Corner, figure
from ulutaps.runs import LEDGER, process_cpu_seconds
from ulutaps.waveform import MeasurementError

try:
    model.measure(Corner(), figure)
except MeasurementError as error:
    print(f"model bench failed: {error}", file=sys.stderr)
    sys.exit(1)

LEDGER.report(figure)
figure("bench_cpu_s", process_cpu_seconds())
