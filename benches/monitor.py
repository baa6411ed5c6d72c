#!/usr/bin/env python3
"""Monitor bench: flag onsets of the two monitor samplers on the monitor stage and a driven tap 8 edge."""

import sys

from ulutaps import monitor
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

try:
    seeds, pool = monitor.settings()
    monitor.measure(Corner(), figure, seeds, pool)
except MeasurementError as error:
    print(f"monitor bench failed: {error}", file=sys.stderr)
    sys.exit(1)
