# Model bench: CPU against the plan's 1,100 s a corner

## Symptom

In the CI run of 769e451 the model bench took 6,725 (tt), 7,262 (ss) and 4,831 (ff) CPU-s, against the plan's 1,100 s a corner (the plan, Revision 3, Verification cost). At tt about 1,980 s went to the fit, 293 s to a transistor run that gave only the speed ratio, and 4,183 s to the model's own runs (990 s of cold starts, 3,174 s of drift ramps, 19 s of phase steps).

## Cause

- The cold starts ran at the corner's temperature and at both ends (432 at tt).
- Each drift run went from one end to the other and back, at both rate ends and at the fastest reference of every held code (14 runs of 332 µs at tt).
- Each model run costs about 27 time points an lclk cycle. The lclk source is a pulse with 20 ps edges, and each of its four breakpoints a cycle cuts the step to 2 ps, from which it doubles back to the maximum.
- The fit's line runs take 2 ps steps, and in these decks the maximum step sets the number of time points.

## Fix

- The cold starts run at the corner's own temperature only. The corners place the ends (ss at 125 °C, ff at −40 °C).
- Each drift run ramps once, from one end to the other. The return leg repeated the other run's way. The rates are both rate ends and the held code's fastest reference whose vctrl comes nearest a rail (doc/model.md, Runs). At tt every candidate's vctrl sits nearest the low rail, 0.176 to 0.182 V above it, and 2.74 GHz is run.
- The transistor cost run and its three figures (transistor_cpu_s_per_ns, transistor_cpu_same_time_s, speed_ratio) are gone. No row reads them.

| Part, tt, CPU-s | CI run | Now | Tried: 4 ps line runs, 3 ns pump start, sine lclk |
|---|---|---|---|
| line, preset run | 702 | 889 | 398 |
| line, high, low and floor runs | 574 | 688 | 383 |
| line, both ends | 110 to 231 a run, four runs | 851 | 436 |
| pump, three temperatures | 225 | 258 | 124 |
| regulator and preset level | 30 | 34 | 30 |
| transistor cost run | 293 | 0 | 0 |
| cold starts | 990 (432 runs) | 296 (144 runs) | 79 |
| drift | 3,174 (14 runs) | 871 (6 runs) | 215 |
| phase steps | 19 | 23 | 7 |
| total | 6,725 (bench_cpu_s) | about 3,910 (sum of the runs) | 1,688 (bench_cpu_s) |

This machine was shared with other runs while these ran, and the 2 ps preset run took 889 s here against 702 s in the CI run. The figures of the present form at tt are wrong_period_locks 0 of 144, bw_ratio_min 0.0526 and bw_ratio_max 0.0854, drift_error_ps 1.85 and drift_lock_drops 0, against 0, 0.053, 0.085, 1.85 and 0 in the CI run.

## Tried and not kept

- Line runs at 4 ps halve their cost, but fail cold starts at ss (model-fit-line-step). At 5 ps the preset run stops.
- A 3 ns start of the pump's pulses moved the locked charge and drift_error (model-fit-pump-start).
- lclk as a sine through the bridge's mid threshold, rising through it where the pulse's edge does, with the maximum step one reference period, has no breakpoints. On a drift deck at tt (4 GHz, from 125 °C, first 20 µs) the error, vctrl, vreg, lock and code agree with the pulse's run to 5e-11 of their units after 2 µs, for 5.1 s of CPU against 12.8 to 17.5 s, and the six drift runs on one fit gave the same drift_error_ps to six digits with either source. At ss, though, one phase step run (bandwidth_code1_high, 4 GHz, on the 4 ps fit, where the search ends in cal_fail) had run for over 200 s of CPU when it was stopped, against 40 s with the pulse. Since a model run that stalls at ss is still open (model-cold-start-stall), the pulse is kept.

The bench still takes about 3.6 times the plan's 1,100 s at tt, and most of what remains is the fit's transistor runs. Its line runs take about 2,400 s, and the three nanoseconds of power-up in each of the eight decks are about a third of their simulated time. The part at the corner's temperature (about 1,700 s) is shared with the loop and logic benches through the build's memo. Not tried yet: fewer codes in the end runs (only the codes that the drift runs hold), one deck a temperature end with vctrl stepped, and a shorter power-up.

## Runs

- The fit alone at tt (2 ps line runs, 8 ns pump start), through a script on the header and netlist that `signoff sim` writes, then the bench's cold starts, phase steps and drift runs on it in the present form: the "Now" column and its figures. Schematic for the fit, model for the runs. The bench was not run whole in this form with an empty memo.
- `rm -rf build/memo-model && ULUTAPS_MEMO=$PWD/build/memo-model ULUTAPS_RUNS=2 signoff sim signoff/ulutaps.toml model --corner tt` with all three tried changes: the last column, with wrong_period_locks 0, bw_ratio 0.0528 to 0.0852, drift_error_ps 1.22 (the pump start's shift).
- The same at ss (`... --corner ss`), stopped in its phase step runs: wrong_period_locks 9 of 216.
- The pulse and sine lclk on the 2 ps fit: the drift runs of the present form with each source, and the drift deck above cut to 20 µs; the ss phase step deck rerun with the pulse. Model.
- `signoff sim signoff/ulutaps.toml logic` on the 4 ps fit and again on the present form: failed_cases 2, unlisted_failures 0 both times. The second took every fit deck from the memo that the model's fit with both ends had filled, so fit(ends=False) still builds the same decks.

## Second pass: the runs' clock, the fit's stops and the pumps

The CI run of 28e2f1c still gave the fit and the model bench's own runs about 2,300 CPU-s at tt. Each drift run cost 70 to 120 s, all of it in the lclk pulse's breakpoints (model-runs-lclk-breakpoints). The fit's 4 ps line runs at ff's -40 °C, and the tt end run at the high supply and -40 °C, stopped every time before their 2 ps runs, and a stopped deck is not kept in the memo, so each bench that called the fit at ff repeated the stops (model-fit-line-step). The pump deck held fourteen static pumps through the locked pulses' 8 ns start (model-fit-pump-start).

- lclk in the model deck is an event-driven ring, trtol is 7, and the bandwidth runs take a quarter-period step.
- The fit's line runs that stop at 4 ps start at 2 ps. These are the same decks as before.
- The held pumps run in a 3 ns deck of their own, and the locked pulses in a second deck on KLU.
- The line runs keep the default solver, since KLU stalled one of them (model-fit-line-solver).

| Part, CPU-s | tt before | tt now | ff before | ff now |
|---|---|---|---|---|
| line runs at the corner's temperature (preset, low, high, floor) | 861 | 861 | 1,279 and the four stopped 4 ps attempts | 1,279 |
| line end runs | 468 and one stopped attempt (about 130) | 468 | 220 | 220 |
| pump | 213 (three decks) | 98 (six decks) | 146 | 79 |
| regulator and preset level | about 27 | about 27 | about 17 | about 17 |
| cold starts | about 200 | 53 to 84 | about 200 | 28 |
| bandwidth | about 28 | 12 | about 28 | 8 |
| drift | 517 | 49 to 58 | about 540 | 46 |
| sum | about 2,440 | about 1,600 | about 2,430 and the stops | about 1,680 |

The line runs' figures are those of the CI check run, whose memo these runs took them from, and the other parts were run here on a machine with every core busy, where the same deck took up to 25 % more CPU than in that run. The model's figures against the code before this pass, on the same fit:

| Figure | tt before | tt now | ff before | ff now |
|---|---|---|---|---|
| drift_error_ps | 1.3933 | 1.3945 | 0.9149 | 0.9145 |
| drift_lock_drops | 0 | 0 | 0 | 0 |
| wrong_period_locks | 0 of 132 | 0 of 132 | 0 of 96 | 0 of 96 |
| bw_ratio_min | 0.04260 | 0.04232 | 0.04693 | 0.04673 |
| bw_ratio_max | 0.06793 | 0.06642 | 0.07397 | 0.07191 |

At ss (192 cold starts) the same run gave drift_error_ps 1.9836 against 1.9827, bw_ratio_min 0.03716 against 0.03744, bw_ratio_max 0.05958 against 0.06088, and no wrong-period lock or lock drop, for 60 s of pump runs, 58 s of cold starts, 20 s of bandwidth and 52 s of drift. The bandwidth figures moved because the pulse's runs had a step error (model-runs-lclk-breakpoints). At ff bw_ratio_max moved by 0.0021. The logic bench around the new fit at tt gave failed_cases 3 and unlisted_failures 0, the three listed misses. The settling runs of the loop, spacing and interp benches hold the same code at every corner and rate end, with vctrl unchanged to six digits at tt and ff and 1 µV lower at ss.

At about 1,600 (tt), 1,290 (ss) and 1,680 (ff) the fit and the model bench's runs come to about 4,600 CPU-s over three corners, against 2,700. The fit's line runs are now about 85 % of it, 3,000 of which are the four runs at the corners' own temperatures that every caller shares. Their ways down are not tried: windows sized to each code's delay in the preset run (its code 15 waits 3.0 ns for an edge at 0.9 to 1.3 ns), a power-up shorter than 3 ns (vreg is still drifting at 3 ns, so the first window moves), one deck for the low, high and floor levels with vctrl stepped, and 3 ps at ff. Each changes the fit that the loop, spacing and interp benches start from. Fewer end codes were tried on the stored runs and not kept: with codes 7 and 13 at both levels, or 11 at the preset and 13 at the high supply, drift_error moved by 0.1 to 0.3 ps at ss or ff, against a tolerance of 0.2 ps.

## Runs of the second pass

- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml model --corner tt`, `... --corner ff` and `... --corner ss` on the memo of the CI check run: the "now" columns. Schematic for the fit, model for the runs.
- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml logic` on the same memo: failed_cases 3, unlisted_failures 0. Model.
- The code before this pass (c69e0ca) on the same memo, through a script on the bench's header and netlist, for the "before" figures, and the end-code subsets through the same script with the other end codes' delays dropped from the stored runs. Model.
- The settling runs through a script that calls `model.fit` and `two_run.settle` at each corner and rate end, on the new pump fits. Model.
