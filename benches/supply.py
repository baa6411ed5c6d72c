#!/usr/bin/env python3
"""Supply bench: vreg at the preset under the line bench's loads, and with every other load the chip puts on vreg."""

import sys

from ulutaps import supply
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

try:
    supply.measure(Corner(), figure)
except MeasurementError as error:
    print(f"supply bench failed: {error}", file=sys.stderr)
    sys.exit(1)
