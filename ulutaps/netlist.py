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


# MERGING INSTANCES

COPY_SUFFIX = re.compile(r"_mismatch\d+$", re.IGNORECASE)
LEAF_ELEMENTS = "ncr"


def merge_instances(text):
    """Replace instances of one cell that see the same nets by one instance of a merged copy.

    Two instances group when they name the same cell (a mismatch copy counts as its cell), carry no
    parameters, and agree on every node except nodes that only they touch (an unloaded output), so that
    without mismatch they move together and merging is exact. The merged copy keeps the cell's lines with
    m summed over the group and, on drawn transistors, the m-weighted mean of the draws, which carries
    them to first order as merge_drawn does. Only cells of transistors, capacitors and resistors merge;
    others are left as they are. Returns (text, instances removed)."""
    lines = logical_lines(text)
    cells, scopes = _structure(lines)

    def body(name):
        start, end = cells[name]
        return lines[start + 1:end]

    def mergeable(name):
        return name in cells and all(not line.split() or line.split()[0][0].lower() in LEAF_ELEMENTS + "*"
                                     for line in body(name))

    groups_of = _instance_groups(lines, scopes, mergeable)
    added, replaced, removed = [], {}, 0
    for members in groups_of:
        first = lines[members[0]].split()
        names = [lines[index].split()[-1].lower() for index in members]
        merged = f"{names[0]}_merged{len(added)}"
        header = lines[cells[names[0]][0]].split()
        added.append("\n".join([" ".join([".subckt", merged, *header[2:]]),
                                *_merged_lines([body(name) for name in names]), f".ends {merged}"]))
        replaced[members[0]] = " ".join(first[:-1] + [merged])
        for index in members[1:]:
            replaced[index] = None
        removed += len(members) - 1
    if not added:
        return "\n".join(lines), 0
    out = [replaced.get(index, line) for index, line in enumerate(lines) if replaced.get(index, line) is not None]
    end = next((index for index, line in enumerate(out) if line.strip().lower() == ".end"), len(out))
    return "\n".join(out[:end] + added + out[end:]), removed


def _structure(lines):
    """Each cell's (first .subckt, its .ends) line indices, and the element lines of each subcircuit
    definition (keyed by its .subckt line) and of the top level (keyed by None), outside .control blocks."""
    cells, scopes, scope, current, control = {}, {None: []}, None, None, False
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control or not words or head.startswith("*"):
            continue
        elif head == ".subckt":
            current, scope = words[1].lower(), index
            cells.setdefault(current, [index, None])
            scopes[scope] = []
        elif head.startswith(".ends"):
            if current is not None and cells[current][1] is None:
                cells[current][1] = index
            current, scope = None, None
        elif not head.startswith("."):
            scopes[scope].append(index)
    return cells, scopes


def _instance_groups(lines, scopes, mergeable):
    """Indices of the instance lines to merge, group by group, within each subcircuit and at the top."""
    groups = []
    for scope, members in scopes.items():
        ports = {node.lower() for node in lines[scope].split()[2:]} if scope is not None else set()
        uses = {}
        for index in members:
            for node in _nodes(lines[index].split()):
                uses.setdefault(node.lower(), set()).add(index)
        keyed = {}
        for index in members:
            words = lines[index].split()
            if words[0][0].lower() != "x" or any("=" in word for word in words):
                continue
            cell = words[-1].lower()
            if not mergeable(cell):
                continue
            nodes = tuple("" if uses[node.lower()] == {index} and node.lower() not in ports else node.lower()
                          for node in words[1:-1])
            keyed.setdefault((COPY_SUFFIX.sub("", cell), nodes), []).append(index)
        groups += [found for found in keyed.values() if len(found) > 1]
    return groups


def _nodes(words):
    """The nodes of an element line, as far as they can be told from its words."""
    if words[0][0].lower() == "x":
        return [word for word in words[1:-1] if "=" not in word]
    if words[0][0].lower() == "n":
        return words[1:5]
    return words[1:3]


def _merged_lines(bodies):
    """One cell's lines from the aligned bodies of its copies: m summed, draws averaged by m."""
    if len({len(lines) for lines in bodies}) != 1:
        raise MeasurementError("copies of one cell differ in length and cannot merge")
    out = []
    for rows in zip(*bodies):
        split = [row.split() for row in rows]
        if not split[0] or split[0][0].startswith("*"):
            out.append(rows[0])
            continue
        plain = [[word for word in words if not word.lower().startswith(("m=", "delvtrand="))] for words in split]
        if any(words != plain[0] for words in plain[1:]):
            raise MeasurementError(f"copies of one cell differ at {split[0][0]} and cannot merge")
        counts = [_value(words, "m=", 1.0) for words in split]
        draws = [_value(words, "delvtrand=", None) for words in split]
        line = " ".join(plain[0] + [f"m={sum(counts):g}"])
        if any(draw is not None for draw in draws):
            if any(draw is None for draw in draws):
                raise MeasurementError(f"{split[0][0]} is drawn in some copies only")
            line += f" delvtrand={sum(c * d for c, d in zip(counts, draws)) / sum(counts):.6e}"
        out.append(line)
    return out


def _value(words, key, default):
    found = [word for word in words if word.lower().startswith(key)]
    if len(found) > 1:
        raise MeasurementError(f"{words[0]} sets {key[:-1]} twice")
    if not found:
        return default
    try:
        return float(found[0].split("=", 1)[1])
    except ValueError:
        raise MeasurementError(f"{words[0]} has an unreadable {found[0]}") from None
