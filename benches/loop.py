#!/usr/bin/env python3
"""Loop bench: the transistor loop from a preset code and control voltage to lock."""

import argparse
import sys

from ulutaps import loop
from ulutaps.bench import Corner, figure
from ulutaps.waveform import MeasurementError

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--behavioural", default="", help="blocks taken from spice/behavioural, with commas between")
arguments = parser.parse_args()
blocks = [name for name in arguments.behavioural.split(",") if name]

try:
    loop.measure(Corner(), figure, behavioural=blocks)
except MeasurementError as error:
    print(f"loop bench failed: {error}", file=sys.stderr)
    sys.exit(1)
