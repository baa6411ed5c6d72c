"""Running ngspice from a bench, with its log checked for failures that still exit 0."""

import os
import re
import subprocess
from pathlib import Path

from . import memo
from .waveform import MeasurementError

# ngspice goes on, or exits 0, after each of these. A pause that a deck's own stop requested is not one.
FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|doanalyses:(?!\s*pause requested\s*$)|"
    r"run simulation\(s\) aborted|unknown subckt|unable to find definition|"
    r"could not find a valid modelname|no such vector|too (few|many) parameters|"
    r"is not a valid .* line|cannot open|no simulations run",
    re.IGNORECASE | re.MULTILINE)


def check_log(text, name="ngspice"):
    """Raise if the log shows an error, an abort, a failed measure or no analysis."""
    if not text.strip():
        raise MeasurementError(f"{name}: the log is empty")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise MeasurementError(f"{name}: {failures[0][:200]}")
    failed = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", text, re.IGNORECASE | re.MULTILINE)
    if failed:
        raise MeasurementError(f"{name}: the measure {failed[0]} found nothing")
    if not re.search(r"Doing analysis at TEMP|Total analysis time", text):
        raise MeasurementError(f"{name}: no analysis ran")


def run(deck, log, minutes=60):
    """Run a deck in batch mode, one thread, and check its log. Returns the log's text. A deck run before
    in this build with the same inputs is not run again (ulutaps.memo)."""
    return memo.cached(deck, log, lambda: (_run(deck, log, minutes), None))[0]


def _run(deck, log, minutes):
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck.name}: ngspice did not finish in {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, deck.name)
    if done.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    return text


def measures(text):
    """{name: value} of the '.meas' results in a log."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.MULTILINE):
        found[name.lower()] = float(value)
    return found
