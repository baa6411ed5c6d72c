#!/usr/bin/env python3
"""Logic bench: the reset test of the whole logic in Icarus, then the whole logic around the model fitted at the corner."""

import os
import sys
from pathlib import Path

from ulutaps import logic_bench, model
from ulutaps.bench import ROOT, Corner, figure
from ulutaps.logic import reset_test
from ulutaps.runs import LEDGER, process_cpu_seconds
from ulutaps.waveform import MeasurementError

folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
pending = ROOT / "signoff" / "pending"

try:
    unknowns = reset_test(folder)
    figure("reset_unknowns", unknowns)

    corner = Corner()
    if not pending.is_file():
        raise MeasurementError(f"{pending} is missing")
    listed = logic_bench.listed_misses(pending.read_text())
    fits = model.fit(corner, lambda name, value: figure(f"model_{name}", value), ends=False)
    plan = logic_bench.Plan(fits, corner.vdd)
    failed, unlisted, model_cpu = 0, 0, 0.0
    for case in logic_bench.cases(plan):
        result, cpu = logic_bench.run(corner.folder / "cases", case, fits, corner.vdd)
        model_cpu += cpu
        verdict = logic_bench.judge(case, result)
        print(f"case {case.name}: {verdict}", flush=True)
        if verdict != "pass":
            failed += 1
            unlisted += case.name not in listed
except MeasurementError as error:
    print(f"logic bench failed: {error}", file=sys.stderr)
    sys.exit(1)

figure("failed_cases", failed)
figure("unlisted_failures", unlisted)
figure("cases_cpu_s", model_cpu)
LEDGER.report(figure)
figure("bench_cpu_s", process_cpu_seconds())
