#!/usr/bin/env python3
"""Monitor bench: flag onset of the monitor samplers over the mismatch seeds, with the line held at lock."""

import sys

from ulutaps import monitor
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

try:
    monitor.measure(Corner(), figure)
except MeasurementError as error:
    print(f"monitor bench failed: {error}", file=sys.stderr)
    sys.exit(1)
