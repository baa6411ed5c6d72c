"""Threshold mismatch: a DELVTRAND draw for every transistor instance of a deck, from a fixed seed."""

import hashlib
from collections import namedtuple

import numpy as np

from .netlist import logical_lines
from .waveform import MeasurementError

SIGMA_V = 0.015  # per instance, whatever its fin count
SEEDS = range(1, 21)

Mismatch = namedtuple("Mismatch", "text draws")

# The values are drawn here rather than by agauss in the netlist. ngspice 45 does draw agauss again for
# every expanded instance, but only the first .option seed counts and the corner's header already sets
# seed=1, so every seed would silently give the same draws.


def _is_transistor(words):
    return bool(words) and words[0][0] in "MmNn"


def _is_instance(words):
    return bool(words) and words[0][0] in "Xx"


def _cell_index(words):
    """Position of the subcircuit name on an instance line: the last word that is not a parameter."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise MeasurementError(f"the instance {words[0]} names no subcircuit")


def draw_value(seed, path):
    """The threshold shift of the device at path (ngspice's dotted name, lower case) for this seed.

    Each device has its own generator keyed by seed and path, so a draw does not move when devices are
    added elsewhere in the deck."""
    key = int.from_bytes(hashlib.sha256(path.encode()).digest()[:8], "little")
    return float(np.random.default_rng([seed, key]).normal(0.0, SIGMA_V))


def _parse(text):
    """(subcircuits {name: lines}, entries) of a netlist with continuations joined. entries keeps the
    text's order: a top-level line is a str, a subcircuit definition a list of its lines."""
    subcircuits, top, current, name = {}, [], None, None
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if in_control:
            top.append(line)
            in_control = head != ".endc"
            continue
        if head in (".include", ".inc", ".lib"):
            raise MeasurementError(f"mismatch needs the whole netlist in one text, not {line.strip()[:60]!r}")
        if head == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {name} has no .ends before .subckt {words[1:2]}")
            if len(words) < 2:
                raise MeasurementError("a .subckt line names no subcircuit")
            name, current = words[1].lower(), [line]
        elif head.startswith(".ends"):
            if current is None:
                raise MeasurementError(".ends without a .subckt")
            current.append(line)
            # ngspice keeps the first definition of a name
            subcircuits.setdefault(name, current)
            top.append(current)
            current = None
        elif current is not None:
            current.append(line)
        else:
            in_control = head == ".control"
            top.append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return subcircuits, top


def mismatched(text, seed, top=None):
    """Give every transistor instance in the expanded hierarchy of text its own DELVTRAND, drawn from seed.

    text is a netlist with every subcircuit definition and the top-level lines that instantiate them (the
    unmerged cells, the levels above and the bench body, with no .include). seed is one of SEEDS. A draw
    is normal with sigma SIGMA_V and depends only on the seed and the device's path, so each seed repeats
    exactly. Every instance of a subcircuit that holds transistors, at any depth, is given its own copy of
    that subcircuit with the values written in, and instance and node names are kept, so probes such as
    xphases.xline.tap_p8 still work. Returns Mismatch(text, draws), draws being {path: volts} keyed by
    ngspice's dotted device name in lower case (for example xbuffer.nm0).

    With top, the devices of the top-level instance of that name are drawn under their paths inside it, as
    if its contents stood at the top level. A bench that holds the whole DLL as xdut thus draws for each
    device what a block deck holding that block at the top level draws, so a seed is the same chip in both.

    Raises MeasurementError on a seed outside SEEDS, an unparsable or incomplete netlist, a transistor
    that carries m other than 1 (a merged array, which would share one draw) or already sets DELVTRAND,
    and a netlist in which no transistor is instantiated."""
    if not isinstance(seed, int) or seed not in SEEDS:
        raise MeasurementError(f"the mismatch seed must be an integer from {SEEDS[0]} to {SEEDS[-1]}, not {seed!r}")
    subcircuits, entries = _parse(text)
    holds = {}

    def holds_transistors(name, stack=()):
        if name not in subcircuits:
            raise MeasurementError(f"no subcircuit {name} is defined")
        if name in stack:
            raise MeasurementError(f"subcircuit {name} contains itself")
        if name not in holds:
            found = False
            for line in subcircuits[name][1:-1]:
                words = line.split()
                if _is_transistor(words):
                    found = True
                elif _is_instance(words):
                    found |= holds_transistors(words[_cell_index(words)].lower(), stack + (name,))
            holds[name] = found
        return holds[name]

    draws, copies = {}, []

    def transistor(words, path):
        if len(words) < 6:
            raise MeasurementError(f"transistor {path} has too few terminals or no model")
        kept = []
        for word in words:
            if word.startswith("$") or word.startswith(";"):
                break  # inline comment
            if word.lower().startswith("delvtrand="):
                raise MeasurementError(f"transistor {path} already sets delvtrand")
            if word.lower().startswith("m=") and float(word[2:]) != 1:
                raise MeasurementError(f"transistor {path} carries {word}: mismatch needs every unit as its own instance")
            kept.append(word)
        if path in draws:
            raise MeasurementError(f"two transistors are drawn as {path}")
        written = f"{draw_value(seed, path):.6e}"
        draws[path] = float(written)
        return " ".join(kept + [f"delvtrand={written}"])

    def instance(words, path, stack):
        index = _cell_index(words)
        name = words[index].lower()
        if not holds_transistors(name, stack):
            return " ".join(words)
        copy = f"{name}_mismatch{len(copies)}"
        copies.append(None)
        slot = len(copies) - 1
        header, *body, end = subcircuits[name]
        lines = [" ".join([".subckt", copy, *header.split()[2:]])]
        for line in body:
            inner = line.split()
            inner_path = ".".join(filter(None, [path, inner[0].lower() if inner else ""]))
            if _is_transistor(inner):
                lines.append(transistor(inner, inner_path))
            elif _is_instance(inner):
                lines.append(instance(inner, inner_path, stack + (name,)))
            else:
                lines.append(line)
        lines.append(f".ends {copy}")
        copies[slot] = "\n".join(lines)
        return " ".join(words[:index] + [copy] + words[index + 1:])

    out, end_at = [], None
    in_control = False
    for line in entries:
        if isinstance(line, list):
            out.extend(line)
            continue
        words = line.split()
        head = words[0].lower() if words else ""
        if in_control or head == ".control":
            out.append(line)
            in_control = head != ".endc"
        elif head == ".end":
            end_at = len(out)
            out.append(line)
        elif _is_transistor(words):
            out.append(transistor(words, words[0].lower()))
        elif _is_instance(words):
            out.append(instance(words, "" if top and words[0].lower() == top.lower() else words[0].lower(), ()))
        else:
            out.append(line)
    if not draws:
        raise MeasurementError("the netlist instantiates no transistor")
    # The original definitions stay where they were, unused where a copy took their place
    end_at = len(out) if end_at is None else end_at
    return Mismatch("\n".join([*out[:end_at], *copies, *out[end_at:]]) + "\n", draws)


def sample_sigma(draws):
    """Sample standard deviation of a set of draws, in volts."""
    values = np.asarray(list(draws.values()) if isinstance(draws, dict) else draws, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sample sigma needs two or more finite draws")
    return float(np.std(values, ddof=1))

