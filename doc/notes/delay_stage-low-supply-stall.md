# Delay stage: the line stops below vreg 0.32 V at ff

## Symptom

In the CI run of commit 769e451 the line bench stopped at ff with "segment 0 (code 0): tap 0 never rose". Its second transient holds vctrl at the low rail (0.1 of vdd) first, where the regulator gives vreg 0.26 V at ff and −40 °C. There tap 0 moved only between 0 and 0.13 V for 1.7 ns, then stayed near half of vreg. Every line row at ff therefore has no figure in that run. The spacing bench's run at ff and 4 GHz stopped in its regulator sweep at the low end as well ("the regulator sweep must rise with vctrl at every step").

The waveform of that run (line_rails_top) shows how tap 0 was lost. After power-up tap_p0 sat near 0.19 V until 0.9 ns and reached 0 only at 1.3 ns, while tap_p8 stayed near 0.15 V for the whole 2.7 ns of the low-rail segment. The single reference edge rises at 1.235 ns and is high for 0.74 ns. Tap_p0 began to rise at 1.8 ns and peaked at 0.128 V at 2.4 ns, just under the 0.130 V it is measured at, before the falling reference edge reached it.

## Cause

At ff, −40 °C and vreg near 0.25 V every device of the stage is deep in subthreshold, and the PMOS pull-up is far weaker than the NMOS pull-down. The bank enables make this worse, because the NMOS enables are driven from vdd while the PMOS enables see only vreg. A stage's falling output is therefore three to four times faster than its rising one, and the edge alternates between the two halves from stage to stage. The line is slow there with or without the cross-coupled pair. The 6-unit rvt pair is not what holds the outputs, but it does nothing to help the slow side, because an rvt PMOS at 0.25 V and −40 °C conducts almost nothing.

Scratch decks drive the reference buffer and four stages from a fixed vreg, with 2.5 fF on every tap (schematic, ff). At code 15 and 0.25 GHz, with 2 ns for each edge, stage 0 behaves as follows:

| Pair | Falling output | Rising output | Rising side at the end of the half period | Stage 1 |
|---|---|---|---|---|
| 6 rvt units a device (before) | 370 ps | 1,428 ps | 0.147 V | no edge |
| no pair | 338 ps | 1,345 ps | 0.154 V | no edge |
| 1 rvt unit a device | 344 ps | 1,359 ps | 0.153 V | no edge |
| 6 lvt units a device | 809 ps | 1,494 ps | 0.167 V | no edge |

Removing the pair speeds the stage by only 6 %, so the pair is not the cause. An all-lvt pair makes the falling side slower, because its NMOS half now fights the weak pull-up.

With the reference at 0.125 GHz, stage by stage from stage 0 after the 5 ns edge, code 15 gives:

| Pair | Stage 0 | Stage 1 | Stage 2 |
|---|---|---|---|
| 6 rvt units (before) | 776 ps | 2,668 ps | no edge within 4 ns |
| 4 lvt units (pmos and nmos) | 857 ps | 2,036 ps | no edge |
| 3 lvt pmos units, 6 rvt nmos units | 818 ps | 2,043 ps | no edge |
| 4 lvt pmos units, 6 rvt nmos units (drawn) | 841 ps | 1,955 ps | 1,778 ps |

## Fix

The pair's PMOS half is now four 1-fin lvt units a device and its NMOS half stays six 1-fin rvt units. When one output falls, the lvt PMOS lifts the slow rising side, while the rvt NMOS half stays weak at low supply, where it would oppose that pull-up. At tt the two halves together hold the sides as the 6-unit rvt pair did.

At ff and vreg 0.25 V the drawn stage passes both codes (schematic, scratch decks):

- Code 0 at 0.25 GHz: every stage output swings from 0 to 0.25 V, with stage delays of 311, 745, 475 and 658 ps against 309, 868, 402 and 834 ps before. The four stages take 2.19 ns against 2.41 ns.
- Code 15 at 0.125 GHz: the outputs of stages 0 and 1 swing fully, and the edge reaches the output of stage 2 (stage delays 841, 1,955 and 1,778 ps). Before the change it went no further than stage 1's output.

At tt the stage keeps its figures (schematic):

| Figure | 6 rvt units | 4 lvt pmos, 6 rvt nmos | Source |
|---|---|---|---|
| D(0) at vreg 0.55 V | 20.39 ps | 20.16 ps | delay stage bench |
| D(15) at vreg 0.55 V | 81.34 ps | 80.04 ps | delay stage bench |
| D(15)/D(0) (row delay_stage_span, 3.6 to 4.3) | 3.989 | 3.969 | delay stage bench |
| stage current at 4 GHz | 63.7 µA | 63.3 µA | delay stage bench |
| D(14) at vreg 0.50 V | 74.4 ps | 73.5 ps | scratch, four stages at 1 GHz |
| D(15) at vreg 0.50 V | 93.8 ps | 92.8 ps | scratch, as D(14) |
| top step D(15)/D(14) | 1.260 | 1.263 | scratch, as D(14) |

The decay of a deviation is measured as in the design review, R18. A +15 mV delvtrand step is placed on NA1 of stage 4, in a line of ten stages at tt, code 8, vreg 0.506 V and 4 GHz. The change of the tap_p/tap_n skew from one tap to the next, from tap 5 on, is:

| Pair | Tap 5 | Tap 6 | Tap 7 | Tap 8 | Tap 9 | Ratios per stage |
|---|---|---|---|---|---|---|
| 6 rvt units (before) | −0.566 ps | +0.297 ps | −0.113 ps | +0.040 ps | −0.013 ps | 0.52, 0.38, 0.35, 0.33 |
| 4 lvt pmos, 6 rvt nmos (drawn) | −0.526 ps | +0.274 ps | −0.103 ps | +0.036 ps | −0.013 ps | 0.52, 0.38, 0.35, 0.36 |
| 4 lvt units | −0.515 ps | +0.252 ps | −0.087 ps | +0.027 ps | −0.008 ps | 0.49, 0.35, 0.31, 0.30 |
| 3 lvt pmos, 6 rvt nmos | −0.545 ps | +0.321 ps | −0.133 ps | +0.054 ps | −0.021 ps | 0.59, 0.41, 0.41, 0.39 |

The drawn pair loses a deviation as fast as the old one, so about a fifth of it is left two stages on. The delay shift that remains is −0.44 to −0.45 ps on every variant, and this is the step's true effect on the line delay. The all-lvt pair of four units decays faster, but its top step is 1.277 (D(14) 74.4 ps, D(15) 95.0 ps). That uses up the margin to 0.95 of the tuning ff gives code 15 (delay_stage-cross-coupled-pair), so it was not drawn.

## Line bench at ff (not fixed)

The line bench at ff on the drawn stage (schematic) no longer stops at the low-rail segment. It stops at the range figures instead, with "bounded ranges need a low-rail bound beyond every shortest delay". Its waveform at the low rail is almost the same as in the CI run. Tap_p0 settles to 0 at 1.3 ns, begins to rise at 1.8 ns and peaks at 0.131 V at 2.4 ns, just over the 0.130 V crossing. Tap_p8 stays near 0.15 V from power-up to the end of the segment. Code 0 therefore never reaches tap 8, and the bound left (segment end less the tap 0 crossing, about 0.3 ns) is shorter than code 15 at the high rail.

The stall at the low rail comes mainly from the bench's timing at ff, not from the stage. At vreg 0.26 V and −40 °C the reference buffer takes about 0.3 ns and each stage 0.3 to 0.9 ns at code 0. The single edge is high for 0.74 ns, and it arrives 1.2 ns after power-up, while the line is still leaving the level it powered up at. The low-rail segment needs a longer power-up and a longer edge at ff (a window of several ns, as the single-edge form's 4 ns). That is a change to the line bench and has not been made.

The spacing rows at tt and ff have not been rerun on the drawn stage, and neither have the line rows at tt. The delay stage bench at ff gives D(0) 14.89 ps, D(15) 53.37 ps and a span of 3.584 (3.59 before), still just under the 3.6 of delay_stage_span, which is unchanged.

## Runs

- Scratch decks (schematic, the signoff start-up file, `num_threads=1`): `build/scratch/stall/gen.py CORNER VREG CODE --freq F --tstop T --cells NETLIST --name NAME`. Each writes the reference buffer and four stages at a fixed vreg, with the reference through 50 ohm and a two-inverter driver, `tran 1p T 0 2p uic`, and 2.5 fF on every tap. `edges.py NAME VREG 4 EDGE_NS` prints the delays stage by stage and `show.py` prints the swings. The variants were the drawn netlist with the NX units edited (`v_orig`, `v_nopair`, `v_pair1`, `v_lvtpair`, `v_lvt3`, `v_lvt4`, `v_p3l`, `v_p4l`). Each ff run cost 40 to 85 CPU-s.
  - `gen.py ff 0.25 15 --freq 0.25e9 --tstop 6.9 --from-ns 1` (first table), `gen.py ff 0.25 15 --freq 0.125e9 --tstop 9.9 --from-ns 1` (second table), `gen.py ff 0.25 0 --freq 0.25e9 --tstop 6.9 --from-ns 1` (code 0), `gen.py tt 0.5 14` and `15` with `--freq 1e9 --tstop 4.9` (top step, stages 2 and 3, rising and falling edges averaged).
- `build/scratch/stall/decay.py --tag TAG --cells NETLIST` runs the ten-stage line twice (nominal, and with `delvtrand=0.015` on the NA1 units of stage 4) at tt, code 8, vreg 0.506 V and 4 GHz for 4 ns, and prints the deviation of every tap from 2.5 ns on. Each pair of runs cost about 250 CPU-s.
- `signoff sim signoff/ulutaps.toml delay_stage --corner tt` on the stage before the change (163 CPU-s) and on the drawn stage (133 CPU-s).
- The CI run of commit 769e451 (`.ci/run` in a fresh clone), line bench at ff, folder line_rails_top, for the waveform under Symptom.
- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner ff` on the drawn stage, with an empty memo: line_preset 518.6 CPU-s, line_rails_top 794.7 CPU-s, 1,317 CPU-s in all. It exited 1 before printing figures, so it printed no bench_cpu_s.
- `signoff sim signoff/ulutaps.toml delay_stage --corner ff` on the drawn stage (109 CPU-s).
- A copy of that run's line_rails_top deck cut to the low rail (code 0, vctrl 0.0735 V, one reference edge at 3 ns held high for 2.5 ns, 7 ns in all) was stopped by its 900 s time limit before it wrote a waveform, so the longer power-up and edge are not yet shown to pass.
- A scratch deck with a 2 GHz reference at ff and vreg 0.26 V, code 0, reproduced the stall (stage 0 settled with both outputs low). At 0.5 GHz the same deck switched with or without the pair.
