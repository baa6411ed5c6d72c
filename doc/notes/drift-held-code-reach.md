# Drift: a code held from -40 °C could not reach one period at 125 °C at ff

## Symptom

The lock flag must not drop while temperature drifts, with the code held. The drift hold bench (make drift, ulutaps/drift_hold.py) runs the line on its regulator with the product level's loads on the phases and on vreg (late, guard and monitor samplers, dummy gates, the interpolator at code 0), vctrl held by a source, at each process corner, at 0.665 and 0.735 V and at -40 and 125 °C. It reads the delay at the detector's inputs with the reference at each code's boundary period, finds the codes the search holds in band at each end, and runs each at the other end at the references just inside its boundaries: the fast side at vctrl 5 mV under the 0.9 vdd rail tap, the slow side 25 mV under the preset.

On the previous preset cell at ff, code 15 was held from -40 °C for references just above code 14's delay and could not be brought back to one period at 125 °C:

| Supply | Code 14 at the -40 °C preset | Code 15 at 125 °C, vctrl at the high rail level | vreg there | Margin |
|---|---|---|---|---|
| 0.735 V | 345.0 ps (vreg 0.520 V) | 358.6 ps | 0.726 V | -13.5 ps |
| 0.665 V | 370.0 ps (vreg 0.498 V) | 379.1 ps | 0.657 V | -9.0 ps |

Every reference from about 2.79 to 2.90 GHz at 0.735 V (2.64 to 2.70 GHz at 0.665 V) that locks at -40 °C would run vctrl into the high rail flag on its way to 125 °C, which the logic takes as a failure.

## Cause

The search holds the first code that reads late at the preset, and the preset sits at the bottom of the lock window, so the loop can only raise vreg from there to the regulator's top. That span must cover both the step into the held code and the held code's slowdown from -40 to 125 °C. The previous preset leaned the wrong way: its diode runs below its zero-temperature-coefficient density, so its level rose at cold (at ff 276 mV at -40 °C against 251 mV at 125 °C, at 0.665 V), and the code held at cold was chosen at a higher vreg than the one at 125 °C. At ff the held codes are the top ones, whose steps are the largest (1.25 into code 15), so the span ran out there first.

The model's drift rows did not see it. Its line at each temperature end was fitted at the preset and at 0.65 V and carried along its tangent above that, and the single-edge line runs of its fit took each window's mean vreg, which at ff read up to 5 % above the vreg the edges flew on, so the fitted line at -40 °C came out about 7 % slower than the line at the rate.

## Fix

The preset cell now leans with temperature (preset-temperature-lean.md): a triode lvt load beside the diode takes more current at cold, so vreg at the preset is about 25 mV lower at -40 °C and within 2 mV of the previous cell at 125 °C. Each code is then held at cold at a lower vreg, and keeps the headroom for the drift. At 125 °C the level is unchanged, so code 0 at ss keeps its margin to search_low.

The drift hold bench on the new cell (schematic):

| Corner | Supply | From | Held codes | Least fast margin (code) | Least slow margin (code) |
|---|---|---|---|---|---|
| tt | 0.665 V | -40 °C | 7 to 13 | 75.9 ps (8) | 35.1 ps (7) |
| tt | 0.735 V | -40 °C | 9 to 13 | 72.9 ps (13) | 10.9 ps (12) |
| tt | 0.665 V | 125 °C | 7 to 13 | 99.2 ps (8) | 83.3 ps (7) |
| tt | 0.735 V | 125 °C | 9 to 14 | 94.7 ps (10) | 82.5 ps (9) |
| ss | 0.665 V | -40 °C | 3 to 11 | 69.8 ps (4) | 6.6 ps (4) |
| ss | 0.735 V | -40 °C | 5 to 11 | 72.8 ps (6) | 0.3 ps (6) |
| ss | 0.665 V | 125 °C | 3 to 10 | 104.3 ps (3) | 69.1 ps (3) |
| ss | 0.735 V | 125 °C | 5 to 11 | 104.7 ps (6) | 64.4 ps (5) |
| ff | 0.665 V | -40 °C | 10 to 14 | 58.3 ps (14) | 8.6 ps (14) |
| ff | 0.735 V | -40 °C | 11 to 15 | 21.3 ps (15) | 5.0 ps (13) |
| ff | 0.665 V | 125 °C | 11 to 14 | 90.9 ps (12) | 92.5 ps (11) |
| ff | 0.735 V | 125 °C | 12 to 15 | 61.7 ps (15) | 84.4 ps (12) |

The fast margin is the true reach: the code's shortest period in band less its delay at the high rail level. The slow margin is a bound, read 25 mV under the preset, where the loop could take vctrl down to the low rail flag. Going from -40 to 125 °C, the slow side is now the smaller one, because the code held at cold is held at a lower vreg than the 125 °C preset. Every code reaches one period at the other end, so row drift_codes is met at every corner (least margin 0.3 ps at ss, a bound). At ff, code 15 from -40 °C now has 21.3 ps in hand at 0.735 V, against -13.5 ps before. The cell also brings code_steps and lock_supply at ff inside their limits (0.923 and 0.564 V in the CI run of 2454019).

## The model

The model's fit now runs its high line points at the regulator's top less 15 mV at every temperature, the single-edge runs take vreg's mean over each edge's flight, and each drift run holds the far end for 10 µs after its ramp. On the previous cell at ff (run on a branch of commit 0177714 with these changes) the fit's 125 °C offset became 0.116 against 0.020, and the model's static reach check (drift_rail_margin_v) puts the reference of 2.84 GHz out of reach (-1). Its ramp from -40 °C at that rate still held lock: code 15 ended at vreg 0.721 V, the regulator table's top, with a 2.1 ps error that stayed flat through the hold, where the transistors miss by about 6 ps at that rate. The model's line at 125 °C and the top is about 1.2 % faster than the transistors' (354.3 ps at 0.721 V against 358.6 ps at 0.726 V), which leaves code 15 about 2 ps long, and the pump's fitted locked-cycle charge balances an error of that size, so vctrl stops short of the rail flag. The model therefore does not show the drop, and its drift rows are not evidence for this case. The fit on the chip's loads at the rate (model-fit-chip-loads in signoff/pending) is the next step towards closing the gap.

## Runs

- Before the fix: `DRIFT_ALL_CODES=1 ULUTAPS_RUNS=4 signoff sim signoff/ulutaps.toml drift_hold --corner ff` (the bench was then listed in the signoff configuration), the bench as first written (three settling cycles a segment, every code measured) on the previous cell, before commit 0177714. Its four preset sweeps cost 1,430 to 1,652 CPU-s each at 2 ps. Its cold end's far runs were stopped, so the direction from 125 °C was not run on the previous cell.
- After the fix: `make drift` on commit 2454019 (doc/drift.md), on a machine shared with a CI run. It reused the decks of two earlier runs of the same bench that were stopped, through the memo, so its bench_cpu_s (3,041, 1,739 and 1,753 CPU-s at tt, ss and ff) counts only the decks it ran itself. Each preset sweep took 245 to 730 CPU-s and each far-end run 217 to 1,296 CPU-s, so a corner costs about 4,000 to 6,000 CPU-s.
- Model: `signoff sim signoff/ulutaps.toml model --corner ff` on commit 0177714 with the fit and drift changes picked onto it, in a work tree that has since been removed.
