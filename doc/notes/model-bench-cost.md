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
