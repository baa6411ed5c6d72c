#!/usr/bin/env python3
"""Agree bench: the fitted model against the transistor loop on a reference phase step at each rate end."""

import sys

from ulutaps import agree
from ulutaps.bench import Corner, figure
from ulutaps.two_run import bench_cpu_seconds
from ulutaps.waveform import MeasurementError

try:
    agree.measure(Corner(), figure)
except MeasurementError as error:
    print(f"agree bench failed: {error}", file=sys.stderr)
    sys.exit(1)
figure("bench_cpu_s", bench_cpu_seconds())
