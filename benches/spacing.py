#!/usr/bin/env python3
"""Spacing bench: phase spacing of the locked line over the mismatch seeds, and with mismatch off."""

import sys

from ulutaps import spacing
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

try:
    spacing.measure(Corner(), figure)
except MeasurementError as error:
    print(f"spacing bench failed: {error}", file=sys.stderr)
    sys.exit(1)
