"""What every command bench shares: the corner signoff gives it, and the deck around the cells."""

import os
import re
from pathlib import Path

from .netlist import merge_parallel
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / name for name in ("delay_line.spice", "phase_generator.spice", "ulutaps.spice")]


class Corner:
    """The corner of this run, from the variables signoff sets."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise MeasurementError(f"run this bench through signoff: {', '.join(missing)} not set")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.wire_scale = float(environment.get("SIGNOFF_WIRE_SCALE", "1"))
        self.fref = float(environment["SIGNOFF_FREF"]) if environment.get("SIGNOFF_FREF") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} does not exist")

    def merged_netlist(self):
        """The cells with their parallel unit devices merged, written beside the runs once."""
        path = self.folder / "cells_merged.spice"
        if not path.is_file():
            text, _ = merge_parallel(self.netlist.read_text())
            path.write_text(text + "\n")
        return path

    def corner_header(self):
        """The corner's header without the parameters of the row's operating point (fref and the like), which
        no deck reads (benches take them from the environment), so that a deck is the same run at every
        point of a row. Written beside the runs once."""
        path = self.folder / "corner.spice"
        if not path.is_file():
            lines = self.header.read_text().split("\n")
            point = {word.split("=")[0].lower() for word in lines[0].lstrip("* ").split()[1:] if "=" in word} if lines else set()
            kept = [line for line in lines
                    if not (line.lower().startswith(".param ") and line.split()[1].split("=")[0].lower() in point)]
            path.write_text("\n".join(kept))
        return path

    def deck(self, title, body, levels=LEVELS, behavioural=(), header=None):
        """A deck with the corner's models and the cells, the levels above them, and the body.

        No bench that uses it draws mismatch, so the cells' unit arrays are merged to save time. A block named
        in behavioural is taken from spice/behavioural: it comes first, because ngspice keeps a subcircuit's
        first definition. header, when given, stands in for the corner's own header."""
        includes = [f'.include "{ROOT / "spice" / "behavioural" / (name + ".spice")}"' for name in behavioural]
        includes += [f'.include "{header or self.corner_header()}"', f'.include "{self.merged_netlist()}"']
        includes += [f'.include "{path}"' for path in levels]
        return "\n".join([f"{title} at {self.name}", *includes, f".param wire_scale={self.wire_scale:g}", body, ".end", ""])


def figure(name, value):
    """Print a figure as signoff reads it, in the row's unit."""
    print(f"{name} = {value:.6g}", flush=True)


def vector_name(node):
    return f"v({node})"


def safe_name(text):
    return re.sub(r"[^\w.-]", "_", text)
