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


# WHOLE LOGIC: REGISTERS, CROSSINGS AND SEQUENCER

import os
import sys

from ulutaps import logic
from ulutaps.waveform import MeasurementError

LOGIC_BENCH = ROOT / "benches" / "logic.py"
TOP_BENCH = ROOT / "benches" / "logic" / "ulutaps_logic_tb.sv"
LOGIC_COSIM = BUILD / "ulutaps_logic.so"
REPORT = "checked 1200 pclk and 3900 lclk edges from reset\n"


def test_logic_cosim_build(cosim_library):
    assert LOGIC_COSIM.is_file() and LOGIC_COSIM.stat().st_size > 0


def test_logic_testbench(tmp_path):
    output = logic.icarus("ulutaps_logic_tb", [*(logic.RTL / name for name in logic.RTL_FILES), TOP_BENCH], tmp_path,
                          defines=[logic.METASTABILITY])
    cases = re.findall(r"^case (\S+)\s+(PASS|FAIL):", output, re.M)
    assert len(cases) == 13, output
    assert all(verdict == "PASS" for _, verdict in cases), output
    assert re.search(r"^failures = 0$", output, re.M), output


def test_reset_test_clean(tmp_path):
    assert logic.reset_test(tmp_path) == 0


# A flip-flop that lost its reset must show, whether it holds a crossing word
# or a host field
@pytest.mark.parametrize("name, old, new", [
    ("ulutaps_word_sync.sv", "target_word <= RESET_WORD;", "target_word <= target_word;"),
    ("ulutaps_registers.sv", "lock_cycles    <= 8'd64;", "lock_cycles    <= lock_cycles;"),
])
def test_reset_test_finds_missing_reset(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    assert logic.reset_test(tmp_path / "run", rtl=rtl) > 0


def test_reset_test_fails_to_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "ulutaps_registers.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(MeasurementError, match="iverilog"):
        logic.reset_test(tmp_path / "run", rtl=rtl)


def test_reset_count_read():
    assert logic.reset_unknowns(REPORT + "reset_unknowns = 7\n") == 7
    assert logic.reset_unknowns(REPORT + "reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("output", [
    "",
    "reset_unknowns = 0\n",
    REPORT,
    REPORT + "reset_unknowns = none\n",
    REPORT + "reset_unknowns = -1\n",
    REPORT + "reset_unknowns = 0\nreset_unknowns = 0\n",
    "checked 0 pclk and 3900 lclk edges from reset\nreset_unknowns = 0\n",
])
def test_reset_count_garbled(output):
    with pytest.raises(MeasurementError):
        logic.reset_unknowns(output)


def bench(tmp_path, path, errors=False):
    environment = {"PATH": path, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, LOGIC_BENCH], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    return (result.returncode, result.stdout, result.stderr) if errors else (result.returncode, result.stdout)


# Outside signoff the reset test still runs, and the model part then fails for want of a corner.
def test_logic_bench_figure(tmp_path):
    code, output, errors = bench(tmp_path, os.environ["PATH"], errors=True)
    assert code != 0
    assert output == "reset_unknowns = 0\n"
    assert "through signoff" in errors


def test_logic_bench_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    code, output = bench(tmp_path, str(empty))
    assert code != 0
    assert "reset_unknowns" not in output


def test_logic_bench_garbled_simulation(tmp_path):
    need("iverilog")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'checked 1200 pclk and 3900 lclk edges from reset'\necho 'reset_unknowns = O'\n")
    fake.chmod(0o755)
    code, output = bench(tmp_path, str(tools))
    assert code != 0
    assert "reset_unknowns" not in output


def test_logic_testbench_finds_bitwise_icode(tmp_path):
    need("patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", ROOT / "tests" / "faults" / "logic_icode_bitwise.patch"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    output = logic.icarus("ulutaps_logic_tb", [*(tmp_path / "rtl" / name for name in logic.RTL_FILES), TOP_BENCH],
                          tmp_path / "run", defines=[logic.METASTABILITY], may_fail=True)
    failed = set(re.findall(r"^case (\S+)\s+FAIL", output, re.M))
    assert {"r10", "r13"} <= failed, output
    assert re.search(r"^failures = [1-9]", output, re.M), output
