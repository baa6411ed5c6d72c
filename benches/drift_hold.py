#!/usr/bin/env python3
"""Drift hold bench: each code the search holds at one temperature end reaches one period at the other."""

import os
import sys

from ulutaps import drift_hold
from ulutaps.bench import Corner, figure
from ulutaps.runs import LEDGER, process_cpu_seconds
from ulutaps.waveform import MeasurementError

try:
    drift_hold.measure(Corner(), figure, every=os.environ.get("DRIFT_ALL_CODES") == "1")
except MeasurementError as error:
    print(f"drift hold bench failed: {error}", file=sys.stderr)
    sys.exit(1)

LEDGER.report(figure)
figure("bench_cpu_s", process_cpu_seconds())
