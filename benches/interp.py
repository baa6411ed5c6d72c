#!/usr/bin/env python3
import resource
import sys

from ulutaps import interp
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

try:
    interp.measure(Corner(), figure)
except MeasurementError as error:
    print(f"interp bench failed: {error}", file=sys.stderr)
    sys.exit(1)

usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
figure("bench_cpu_s", sum(use.ru_utime + use.ru_stime for use in usage))
