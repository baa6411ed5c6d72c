#!/usr/bin/env python3
import sys

from ulutaps import interp
from ulutaps.bench import Corner, figure
from ulutaps.runs import LEDGER, process_cpu_seconds
from ulutaps.waveform import MeasurementError

failed = False
try:
    interp.measure(Corner(), figure)
except MeasurementError as error:
    print(f"interp bench failed: {error}", file=sys.stderr)
    failed = True

# CPU BY PART
# Every part but the replay is a run of the loop bench too, which the build's memo makes once.
total = process_cpu_seconds()
LEDGER.report(figure)
figure("own_cpu_s", total - sum(seconds for part, seconds in LEDGER.parts.items() if part != "replay"))
figure("bench_cpu_s", total)
sys.exit(1 if failed else 0)
