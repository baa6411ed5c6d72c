"""ngspice runs with their own CPU seconds, a pool size from the environment, and a ledger of CPU by part."""

import os
import resource
import subprocess
import sys
import threading
from collections import defaultdict
from pathlib import Path

from . import memo, ngspice
from .waveform import MeasurementError

RUNS_VARIABLE = "ULUTAPS_RUNS"
RUNS_AT_ONCE = 2


def runs_at_once(environment=None, largest=8, variable=RUNS_VARIABLE, default=RUNS_AT_ONCE):
    """ngspice processes a bench may keep going at once, from the environment variable named."""
    environment = os.environ if environment is None else environment
    text = environment.get(variable, str(default))
    if not text.isdigit() or not 1 <= int(text) <= largest:
        raise MeasurementError(f"{variable} must be a whole number from 1 to {largest}, not {text!r}")
    return int(text)


def timed_run(deck, log, minutes=60):
    """Run a deck as ngspice.run does; returns the log's text and the CPU seconds of this ngspice alone.

    A deck run before in this build with the same inputs (ulutaps.memo) is not run again: its outputs are
    copied into the deck's folder and the CPU returned is 0, since none was spent."""
    return memo.cached(deck, log, lambda: _run(deck, log, minutes))


def stepped_run(deck, write, steps, minutes):
    """Write the deck for each step in turn with write(step) and run it, until a run is not stopped by
    "timestep too small". Returns the CPU seconds of the run that went through."""
    for number, step in enumerate(steps):
        deck.write_text(write(step))
        try:
            _, cpu = timed_run(deck, deck.with_suffix(".log"), minutes=minutes)
            return cpu
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or number == len(steps) - 1:
                raise
            print(f"{deck.parent.name}: stopped at a {step * 1e12:g} ps step, run again at "
                  f"{steps[number + 1] * 1e12:g} ps", file=sys.stderr, flush=True)


def _run(deck, log, minutes):
    """Run a deck as ngspice.run does; returns the log's text and the CPU seconds of this ngspice alone."""
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=environment)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    timer = threading.Timer(minutes * 60, process.kill)
    timer.start()
    try:
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    log.write_text(text)
    if process.returncode < 0:
        raise MeasurementError(f"{deck.name}: ngspice was stopped after {minutes} minutes; see {log}")
    ngspice.check_log(text, deck.name)
    if process.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {process.returncode}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


class Ledger:
    """CPU seconds of the runs, added up by part from any thread."""

    def __init__(self):
        self.parts = defaultdict(float)
        self.counts = defaultdict(int)
        self.lock = threading.Lock()

    def add(self, part, seconds):
        with self.lock:
            self.parts[part] += seconds
            self.counts[part] += 1
        print(f"ngspice run of {part}: {seconds:.1f} s of CPU", file=sys.stderr, flush=True)

    def report(self, report, prefix="cpu"):
        for part in sorted(self.parts):
            report(f"{prefix}_{part}_s", self.parts[part])
            report(f"{prefix}_{part}_runs", self.counts[part])


def process_cpu_seconds():
    """CPU of this process and every child it has waited for, as bench_cpu_s."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


LEDGER = Ledger()
