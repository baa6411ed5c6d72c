"""Waveforms written by ngspice, and the edge and phase measurements made on them."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or log that cannot give the figure asked for."""


# READING

def read(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns {name: array}, with the scale under "time"."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: the waveform holds {max(len(lines) - 1, 0)} points, too few to measure")
    names = [name.strip("\"").lower() for name in lines[0].split()]
    if len(set(names)) != len(names) or not names:
        raise MeasurementError(f"{path}: the header line does not name each column once")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number: {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: the waveform holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice can write a time point twice, at a breakpoint or at the end: keep the later copy
    data = data[np.append(steps > 0, True)]
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["time"] = columns.pop(names[0])
    return columns


# EDGES

def crossings(time, values, level, direction):
    """Times where values cross level, rising or falling, by linear interpolation between points."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction is rise or fall, not {direction!r}")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("crossings need two equal one-dimensional arrays of two points or more")
    above = values > level
    if direction == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def period(edges):
    """Mean period of a train of edges of one direction."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasurementError("a period needs two edges or more")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def delays(start_edges, end_edges, longest):
    """For each start edge, the time to the first end edge after it, if that comes within longest.

    Edges of a line keep their order, so each start edge is paired with the first later end edge that
    no earlier start edge has taken. A start edge with no end edge in time gives nan."""
    start_edges, end_edges = np.asarray(start_edges, float), np.asarray(end_edges, float)
    found, next_end = [], 0
    for edge in start_edges:
        while next_end < len(end_edges) and end_edges[next_end] <= edge:
            next_end += 1
        if next_end < len(end_edges) and end_edges[next_end] - edge <= longest:
            found.append(end_edges[next_end] - edge)
            next_end += 1
        else:
            found.append(math.nan)
    return np.array(found)


def phase_error(reference_edges, feedback_edges, period_s):
    """Error of each reference edge: the nearest feedback edge minus the reference edge, wrapped into half a period.

    Positive means the feedback comes late."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    if len(reference_edges) == 0 or len(feedback_edges) == 0:
        raise MeasurementError("a phase error needs edges on both signals")
    if not period_s > 0:
        raise MeasurementError(f"a phase error needs a positive period, not {period_s}")
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1)
    if len(feedback_edges) == 1:
        nearest = np.full(len(reference_edges), feedback_edges[0])
    else:
        before, after = feedback_edges[index - 1], feedback_edges[index]
        nearest = np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before)
    error = nearest - reference_edges
    return (error + period_s / 2) % period_s - period_s / 2


# WORST CASES

def worst(values, sense):
    """The worst of several figures: the largest for a figure with a maximum, the smallest for one with a minimum."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasurementError("a value to take the worst of is not a number")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense is max or min, not {sense!r}")


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasurementError("no finite values to take the largest magnitude of")
    return max(values, key=abs)
