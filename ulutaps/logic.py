"""Icarus runs of the DLL logic and the figures read from what they print."""

import re
import shutil
import subprocess
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RTL_FILES = [
    "ulutaps_control.sv", "ulutaps_sync.sv", "ulutaps_reset_sync.sv", "ulutaps_word_sync.sv",
    "ulutaps_registers.sv", "ulutaps_logic.sv",
]
RESET_BENCH = ROOT / "benches" / "logic" / "ulutaps_logic_reset_tb.sv"
METASTABILITY = "ULUTAPS_METASTABILITY"    # synchronisers take a bit that moved just before the edge at random


def icarus(top, sources, folder, defines=(), may_fail=False, timeout=600):
    """Compile and run a testbench in Icarus with the macros in defines, and return what it printed.

    A testbench that exits non-zero raises MeasurementError unless may_fail is set."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise MeasurementError(f"missing sources: {', '.join(missing)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    steps = [
        ("iverilog", ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *(f"-D{name}" for name in defines), "-o", str(image),
                      "-s", top, *map(str, sources)]),
        ("vvp", ["vvp", "-n", str(image)]),
    ]
    for name, command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name} on {top} did not finish in {timeout} s") from None
        output = result.stdout + result.stderr
        if result.returncode != 0 and not (may_fail and name == "vvp"):
            raise MeasurementError(f"{name} on {top} exited with {result.returncode}:\n{output[-4000:]}")
    return output


def reset_unknowns(output):
    """The number of checks with an unknown output that the reset test printed."""
    counts = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    if len(counts) != 1:
        raise MeasurementError(f"the reset test printed {len(counts)} lines of reset_unknowns, not one:\n{output[-2000:]}")
    edges = re.findall(r"^checked (\d+) pclk and (\d+) lclk edges from reset$", output, re.M)
    if len(edges) != 1 or min(int(count) for count in edges[0]) == 0:
        raise MeasurementError(f"the reset test did not report the edges it checked:\n{output[-2000:]}")
    return int(counts[0])


def reset_test(folder, rtl=RTL):
    """Run the reset test of the whole logic in Icarus on the RTL in rtl."""
    sources = [Path(rtl) / name for name in RTL_FILES] + [RESET_BENCH]
    return reset_unknowns(icarus("ulutaps_logic_reset_tb", sources, folder))
