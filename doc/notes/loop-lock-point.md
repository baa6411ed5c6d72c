# Loop bench: the transistor run starts at its own lock point

## Symptom

The two-run form of the loop bench held the model's settled code and vctrl on the whole transistor deck for sixteen reference cycles. The model's lock vctrl missed the transistors' lock point by 27 to 89 ps of tap 8, and with a gain of about 0.21 a cycle the pull-in had not ended after sixteen cycles. At ss and 4 GHz the last three errors still spread 0.67 ps, so static_error had no figure there.

## Cause

There were two causes.

- The model's line and regulator fits leave its lock vctrl a few tens of mV from the transistors' own.
- A free vctrl does not keep the level that `.ic` gives it. In the held deck at tt and 4 GHz, started at 0.2727 V, vctrl stood at 0.2881 V 0.45 ns later while the supplies ramped, and drifted down to 0.2859 V by the time the pump started. Tap 8 was then 24 ps early, although the loop later settled at 0.2722 to 0.2727 V, 1 ps from lock. The same rise, about 15 mV, was seen at ss in the runs of loop-gain.md.

## Fix

The bench now finds the lock point of the held code on transistors before the held run, in the same bench run (ulutaps/lock_point.py):

- The deck is the interp bench's own: the phase generator on its regulator with the interpolator branch, which carry every load on vreg but the pump's bias, the reference and the receiver samplers as the loop sees them, with vctrl driven through 200 ohm.
- vctrl takes three levels in one transient: the model's lock vctrl plus 30 mV through the power-up (to 3.3 ns at 4 GHz), then the model's vctrl and the model's vctrl less 20 mV. Each later level holds for 1 ns and then four launches. The delay of each level is the mean of its last three launches, and the lock vctrl comes from a quadratic in the log of the delay through the usable levels (`lock_control`, which the interp bench used before it replayed recorded taps).
- A level is used only if its three launches agree within 3 ps and the line is shorter than 1.25 periods. At tt and 4 GHz the level 40 mV below the model's vctrl made the line 1.4 periods long (vreg 0.41 V), the launches were paired with the wrong tap 8 edges, and the level gave 266.6 ps where its launches ran 327 to 370 ps. The lock point from it was 0.2580 V, and the held run started 9.2 ps late. The step below is now the smaller one, because the delay grows fastest at low vreg.
- The maximum time step is 4 ps at tt and ss and 2 ps at ff, because the lock point is needed to a few ps only. At tt and 4 GHz, 4 ps made each level 0.3 to 0.4 ps longer than 2 ps and moved the lock point by 0.17 mV, for 202 s of CPU against 319 s (loop-bench-cost.md).
- The first level times its launches from 1.2 ns after the first reference edge, and ends a launch after them (2.55 ns at 4 GHz, 3.1 ns at 2.5 GHz). In the CI run's waveforms these launches agreed within 3 ps at every corner and rate.

The held run then starts with vctrl and the filter chain at that level, and a bench source holds vctrl there through 200 ohm until 20 ps before the pump starts. It then releases vctrl through a switch that opens fully, with no charge of its own, so the pump starts from the lock point.

| Level | vctrl | Delay of code 8 |
|---|---|---|
| 1 | 0.330 V | 178.6 ps |
| 2 | 0.290 V | 221.9 ps |
| 3 | 0.250 V | 299.5 ps |
| lock | 0.2727 V | 250 ps |

The table is the first form of the lock point run (1 ps steps, 0.8 ns of settling) at tt and 4 GHz. The interp bench found 0.2718 V for the same code (interp-bench.md). A secant through levels 2 and 3 alone gives 0.2741 V, 2.7 ps of tap 8 away, so we kept three levels. After each 40 mV step the delay rang for about 1 ns (231 ps at the second launch, 220.5 ps settled), which set the settling time.

## Results

| Corner, rate | Code | Model vctrl | Lock point | First error | Static error (spread) | Power | CPU: lock point, held run, bench |
|---|---|---|---|---|---|---|---|
| tt, 4 GHz | 7 | 0.2665 V | 0.2580 V | +9.2 ps | +0.52 ps (0.42 ps) | 1.418 mW | 385 s, 1314 s, 3386 s |
| ss, 4 GHz | 2 (by hand) | 0.262 V (by hand) | 0.2548 V | −2.6 ps | none (+4.1 ps, spread 0.65 ps) | 1.291 mW | 309 s, 844 s, no fit |

The tt run used levels 40 mV either side and no usability check, so its lock point was 4 to 5 mV low (above). The loop still settled within its 8 cycles in lock, from +9.2 ps to +0.35 ps, where the old start of 27 to 89 ps needed more than 16. The held run's vctrl settled at 0.2620 V.

At ss the levels gave 204.2, 240.1 and 268.7 ps at 0.292, 0.262 and 0.242 V, and the lock point 0.2548 V (the interp bench found about 0.252 V for code 2, interp-ss-mixing-swing.md). The held run started 2.6 ps early, so the start now sits within a few ps of lock at ss too. The error in lock did not settle, though. Over the eight cycles it went from −2.6 ps to +4.3 ps while vctrl fell by 3 mV and rose again, and the last three errors spread 0.65 ps, so static_error at ss still has no figure. After the step the error fell to −1.3 ps and stayed there for the last three cycles. The cause has not been found. The swing lasts about eight cycles each way, lclk's period at 4 GHz, so the lclk ripple of rail_flags-vctrl-kickback.md is one candidate and a slow, underdamped loop at ss the other. The step response at ss does not have the fitted loop's shape (fit rms 61 % of the 5.4 ps peak), so no bandwidth is quoted there.

## Runs

- tt, 4 GHz: `ULUTAPS_MODEL_RUNS=1 signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9 --out build/runs/loop_tt4` (schematic; the fit and settling run are the model's).
- ss, 4 GHz: `lock_point.find` and `in_lock.run` through a scratch configuration, with code 2 and 0.262 V given by hand in place of the model's fit and settling run (schematic, levels 30 mV above and 20 mV below, hold as committed). The whole loop bench has not been run at ss.

- The table and the vctrl rise come from the lock point and held run at code 8 from 0.29 V, run through a scratch configuration that called `lock_point.find` and `in_lock.run` at tt and 4 GHz (schematic), before the hold was added.

## The CI run of commit 769e451

The whole configuration ran once in a fresh clone (`.ci/run`), each loop bench run with its own fit, settling run, lock point and held run (schematic):

| Corner, rate | Held code | Locked | Last error (spread) | Static error | Power | BW/Fref from the step | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| tt, 4 GHz | 7 | 1 | −0.08 ps (0.69 ps) | none | 1.487 mW | none (overshoot 27 % against the fit's 16 %) | 2528 |
| tt, 2.5 GHz | 12 | 1 | +0.14 ps (0.43 ps) | 0.14 ps | 1.001 mW | 0.094 | 2742 |
| ss, 4 GHz | 1 | 0 | +4.73 ps (1.07 ps) | none | 1.390 mW | none (peak within the noise floor) | 2503 |
| ss, 2.5 GHz | 9 | stopped | | | | | |
| ff, 4 GHz | 11 | 1 | −1.64 ps (0.04 ps) | 1.64 ps | 1.679 mW | 0.161 | 2564 |
| ff, 2.5 GHz | 14 | 1 | −1.39 ps (0.32 ps) | 1.39 ps | 1.165 mW | 0.088 | 2755 |

- At ss and 4 GHz the error drifted from −3.7 to +4.7 ps over the cycles in lock, so the correction after the step could not be told from the drift and the run does not count as locked.
- At ss and 2.5 GHz only the level 30 mV above the model's settled vctrl (0.2545 V) was usable and the bench stopped. The other two were short enough (389 and 435 ps, where 1.25 periods is 500 ps) and bracketed the period, but their last three launches still drifted by 4.7 and 3.8 ps, over the 3 ps a level may spread. The regulator settles more slowly at ss (427 MHz closed loop, against 1293 MHz at tt), and at 2.5 GHz one settling time and four launches hold each level for 2.6 ns. A longer hold at ss, or levels placed from the transistors' own delays, would avoid this. Neither has been done.
- At tt and 4 GHz the last three errors spread 0.69 ps around −0.08 ps, which the 0.5 ps settling rule does not count as settled.

## Two levels

The lock point now holds two levels, the model's lock vctrl and 16 mV under it, with waits that follow the corner, and finds a lock point at ss and 2.5 GHz too (loop-lock-point-levels).
