"""Netlist passes for simulation: merging parallel unit devices, and counting devices."""

import re
from collections import OrderedDict

from .waveform import MeasurementError

DEVICE = re.compile(r"^[Nn]\S*\s")


def logical_lines(text):
    """Lines with continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge_parallel(text):
    """Replace identical transistors in parallel by one with m = their count.

    Two devices merge when they sit in the same subcircuit with the same terminals, model and parameters;
    only their names differ. Without mismatch this is exact, since ngspice's m multiplies a device's
    currents and charges. Devices that already carry m are left alone. Returns (text, devices removed)."""
    out, groups, removed = [], None, 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            groups = OrderedDict()
            out.append(line)
            continue
        if head.startswith(".ends") and groups is not None:
            for key, (first, count) in groups.items():
                out.append(first if count == 1 else f"{first} m={count}")
                removed += count - 1
            groups = None
            out.append(line)
            continue
        if groups is not None and DEVICE.match(line) and not any(word.lower().startswith("m=") for word in words):
            key = " ".join(word.lower() for word in words[1:])
            if key in groups:
                groups[key] = (groups[key][0], groups[key][1] + 1)
            else:
                groups[key] = (line, 1)
            continue
        out.append(line)
    if groups is not None:
        raise MeasurementError("a .subckt has no .ends")
    return "\n".join(out), removed


def merge_drawn(text):
    """Replace drawn transistors in parallel by one with m = their count and the mean of their DELVTRAND.

    Devices merge as in merge_parallel, their DELVTRAND aside. The mean carries the units' own draws to
    first order, since each unit's current moves with its threshold shift by the same slope; what it drops
    is second order in the 15 mV sigma. A subcircuit with no draws at all (a definition that mismatch left
    unused) is kept as it is. Returns (text, devices removed)."""
    out, body, removed = [], None, 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            body = [line]
            continue
        if body is None:
            out.append(line)
            continue
        if not head.startswith(".ends"):
            body.append(line)
            continue
        body.append(line)
        merged, count = _merge_drawn_body(body)
        out += merged
        removed += count
        body = None
    if body is not None:
        raise MeasurementError("a .subckt has no .ends")
    return "\n".join(out), removed


def _merge_drawn_body(body):
    devices = [line for line in body if DEVICE.match(line)]
    if not any("delvtrand=" in line.lower() for line in devices):
        return body, 0
    groups, out = OrderedDict(), [body[0]]
    for line in body[1:-1]:
        words = line.split()
        if not DEVICE.match(line):
            out.append(line)
            continue
        drawn = [word for word in words if word.lower().startswith("delvtrand=")]
        if len(drawn) != 1 or any(word.lower().startswith("m=") for word in words):
            raise MeasurementError(f"{words[0]} carries {len(drawn)} DELVTRAND values or an m, not one draw")
        try:
            draw = float(drawn[0].split("=", 1)[1])
        except ValueError:
            raise MeasurementError(f"{words[0]} has an unreadable {drawn[0]}") from None
        kept = [word for word in words if not word.lower().startswith("delvtrand=")]
        key = " ".join(word.lower() for word in kept[1:])
        if key in groups:
            groups[key][1].append(draw)
        else:
            groups[key] = (" ".join(kept), [draw])
    removed = 0
    for first, draws in groups.values():
        if len(draws) == 1:
            out.append(f"{first} delvtrand={draws[0]:.6e}")
        else:
            out.append(f"{first} m={len(draws)} delvtrand={sum(draws) / len(draws):.6e}")
            removed += len(draws) - 1
    out.append(body[-1])
    return out, removed


def device_count(text, top):
    """Transistors under one instance of subcircuit top, counting m as that many devices.

    As in ngspice, a subcircuit defined twice keeps its first definition."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            current = None if name in subcircuits else subcircuits.setdefault(name, [])
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "nmx":
            current.append(words)

    def count(name, path=()):
        if name not in subcircuits:
            raise MeasurementError(f"no subcircuit {name} to count")
        if name in path:
            raise MeasurementError(f"subcircuit {name} contains itself")
        total = 0
        for words in subcircuits[name]:
            multiplier = next((int(float(word[2:])) for word in words if word.lower().startswith("m=")), 1)
            if words[0][0].lower() in "nm":
                total += multiplier
            else:
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                total += multiplier * count(cell, path + (name,))
        return total

    return count(top.lower())
