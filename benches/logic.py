#!/usr/bin/env python3
"""Logic bench: the whole logic in Icarus, from a reset with every register unknown."""

import os
import sys
from pathlib import Path

from ulutaps.bench import figure
from ulutaps.logic import reset_test
from ulutaps.waveform import MeasurementError

folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")

try:
    unknowns = reset_test(folder)
except MeasurementError as error:
    print(f"logic bench failed: {error}", file=sys.stderr)
    sys.exit(1)

figure("reset_unknowns", unknowns)
