# Logic bench references out of range

Symptom: the logic bench's cases cal_fail_2g and cal_fail_5g, which expect cal_fail, end locked. At 2.0 GHz the search holds code 14 and lock rises at 874 ns, and at 5.0 GHz it holds code 5 and lock rises at 356 ns.

Cause: the line fitted at tt reaches from about 1.45 to 6.3 GHz with vctrl at the preset (code 0 about 160 ps, code 15 about 680 ps, the preset at vreg 0.49 V). Both references lie inside that range, so a code reads late after an early one with the guard passing, and the logic does what the search rules require. An earlier fit with the preset at vreg 0.55 V reached from about 1.4 to 9 GHz and held code 9 at 5.0 GHz. The cases were set when the logic testbench's line formula covered a narrower range.

Fix: none in the logic. The two cases stay in the bench and are listed in signoff/pending as logic-miss-cal_fail_2g and logic-miss-cal_fail_5g. The cases cal_fail_slow and cal_fail_fast take their references from the fitted line (0.9/D(15) and 1.1/D(0) at the preset, 1.33 and 6.83 GHz at tt), where no code holds and cal_fail is set after two passes.

Runs: `signoff sim signoff/ulutaps.toml logic --out build/h7_logicbench/run` at tt on the model fitted to the schematic blocks.
