#!/usr/bin/env python3
import sys

from ulutaps import interp
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

failed = False
try:
    interp.measure(Corner(), figure)
except MeasurementError as error:
    print(f"interp bench failed: {error}", file=sys.stderr)
    failed = True

figure("bench_cpu_s", interp.cpu_seconds())
sys.exit(1 if failed else 0)
