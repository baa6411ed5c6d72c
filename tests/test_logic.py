import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / "ulutaps_control.sv"]
BENCH = ROOT / "benches" / "logic" / "ulutaps_control_tb.sv"
SMOKE = ROOT / "benches" / "logic" / "smoke.sp"
COSIM = BUILD / "ulutaps_control.so"

SMOKE_MEASURES = [
    "start_code", "t_code3", "t_code15", "t_restart", "t_code15_again",
    "t_cal_fail", "t_search_end", "t_held_ok", "even_select", "odd_select",
    "odd_units", "step_ns", "restart_ns", "cal_fail_ns",
]


def listed_misses():
    """Logic bench cases that signoff/pending lists as known misses, under keys logic-miss-CASE."""
    pending = ROOT / "signoff" / "pending"
    if not pending.is_file():
        pytest.fail("signoff/pending is missing")
    return {match for match in re.findall(r"^logic-miss-(\S+)\s+\S", pending.read_text(), re.M)}


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def run(command, timeout=600):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} did not finish in {timeout} s")
    return result, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cosim_library():
    for tool in ("make", "ngspice", "verilator", "g++"):
        need(tool)
    result, output = run(["make", "logic"])
    if result.returncode != 0:
        pytest.fail(f"make logic failed ({result.returncode}):\n{output[-4000:]}")
    if not COSIM.is_file() or COSIM.stat().st_size == 0:
        pytest.fail(f"make logic left no {COSIM.relative_to(ROOT)}")
    return COSIM


def test_cosim_build(cosim_library):
    assert cosim_library.stat().st_size > 0


def test_icarus_bench():
    need("iverilog")
    need("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "ulutaps_control_tb.vvp"
    result, output = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                          "-s", "ulutaps_control_tb", *RTL, BENCH])
    assert result.returncode == 0, f"iverilog failed:\n{output}"

    result, output = run(["vvp", "-n", image])
    cases = re.findall(r"^case \S+\s+(PASS|FAIL):.*$", output, re.M)
    failed = [line for line in output.splitlines() if re.match(r"^case \S+\s+FAIL", line)]
    summary = re.search(r"^failures = (\d+)$", output, re.M)
    assert output.strip(), "the logic bench printed nothing"
    assert cases, f"the logic bench reported no cases:\n{output}"
    assert summary, f"the logic bench ended without a failure count:\n{output}"
    listed = listed_misses()
    unlisted = [line for line in failed if line.split()[1] not in listed]
    assert not unlisted, "logic bench cases failed that signoff/pending does not list:\n" + "\n".join(unlisted)
    assert int(summary.group(1)) == len(failed), output
    assert (result.returncode != 0) == bool(failed), f"vvp exited with {result.returncode}:\n{output}"


def test_cosim_smoke(cosim_library):
    need("ngspice")
    result, output = run(["ngspice", "-b", SMOKE])
    assert output.strip(), "the smoke deck printed nothing"
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output[-4000:]}"
    failed = [line.strip() for line in output.splitlines() if "failed" in line]
    assert not failed, "smoke deck measures failed:\n" + "\n".join(failed)

    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M))
    missing = [name for name in SMOKE_MEASURES if name not in values]
    assert not missing, f"smoke deck did not print {', '.join(missing)}:\n{output[-4000:]}"
    for name in SMOKE_MEASURES:
        try:
            float(values[name])
        except ValueError:
            pytest.fail(f"smoke measure {name} = {values[name]}")
