# Loop bench: the held run's cost and the static error over the mismatch run

## Symptom

In the CI run of 28e2f1c the held transistor run (ulutaps/in_lock.py) cost 3,526 CPU-s over five corner and rate points: 452 s at tt and 4 GHz, 558 s at tt and 2.5 GHz, 424 s at ss and 4 GHz, and 882 to 1,208 s at ff, where it takes a 1.25 ps step. The plan allows about 250 s a point. The static error was judged on the nominal loop only, because the mismatch run was thought too costly for CI.

## Cause

The held run costs about 55 CPU-s a simulated ns at 2 ps and 120 to 140 s at 1.25 ps, and nearly every accepted step is the maximum step. The first 1.5 ns, the power-up, cost 116 s at tt and 4 GHz, about 77 s a ns. The run's 8.3 ns (10.3 ns at 2.5 GHz) were 3 ns to the pump's start, eight cycles in lock and thirteen periods for the step's response.

## Changes

- The step's response is eight cycles in place of twelve. Cut to eight on the CI run's five waveforms, BW/Fref moved from 0.151 to 0.155 (tt, 4 GHz), 0.039 to 0.038 (tt, 2.5 GHz), 0.091 (ff, 4 GHz) and 0.050 to 0.051 (ff, 2.5 GHz), every shape check still passed, and locked stayed 1 at every point. The run is now 7.3 ns at 4 GHz and 8.7 ns at 2.5 GHz, and everything up to the step is the same deck as before.
- The detector and pump offset decks (ulutaps/pump_offset.py) take 2 ps in place of 1 ps and go through the memo (pump-offset).
- signoff/ulutaps.toml gives the loop bench `--mismatch-seeds 5 --mismatch-fref 4e9`. At 4 GHz, the rate of the static_error row, it runs the pump offset decks of seeds 1 to 5, then the lock point and a held run at the seed of largest offset, and static_error_ps is the larger of the two runs' errors. The seed's held run ends where the step would start, since it serves the static error only (5.05 ns at 4 GHz).
- A seed's held deck draws the DLL's devices under the names they have in the lock point's and the pump offset's decks (ulutaps/mismatch.py, `top`). Before, the held deck drew every device under xdut, so the seed's lock point and offset were those of another sample: seed 4's held run at tt and 4 GHz started 32.8 ps from its own lock point and its last three errors spread 3.9 ps around −12.0 ps. With the same names, 4,464 of the lock point deck's 4,626 devices and 530 of the pump offset deck's 554 draw exactly what they draw in the held deck; the rest belong to those benches' own drivers and the interpolator branch.

## What was tried and not kept

| Change | Run | Result |
|---|---|---|
| 4 ps maximum step at tt | the CI run's tt deck at 4 GHz | stops at 0.49 ns, "timestep too small" at xbuffer.n_y_1 |
| 4 ps with 30 ps reference edges, with 2 fF on ref_in, or with gear | the same, cut to 1.5 ns | stops at 0.49 to 0.51 ns |
| 3 ps at tt | the same, cut to 1.5 ns | stops at 1.22 ns at ref_in, after 83 s, no cheaper a ns than 2 ps |
| 2 ps at ff with a shunt capacitor or a capacitor on ref_in | loop-ff-timestep | stops at 0.47 to 1.28 ns |
| pump started at 2.5 ns in place of 3 ns, with the eight-cycle response | tt, 4 GHz | 474 s for 6.8 ns, but the last three errors before the step spread 0.84 ps around +0.24 ps, against 0.50 ps, and BW/Fref came out 0.012 against 0.151, the fit taking the unsettled baseline for a slow return; power 1.5037 mW against 1.5012 mW |
| .save of the read nodes only | the tt deck cut to 1.5 ns | 116.0 s against 114.8 s, no change |
| held start moved by the detector and pump's own offset (−1.77 ps at tt), pump at 2.5 ns | tt, 4 GHz | last three errors before the step spread 0.64 ps around +0.09 ps, against 0.84 ps around +0.24 ps from the lock point with the pump at 2.5 ns, and 0.50 ps around −0.40 ps at 3 ns |
| pump enabled 0.5 ns before vctrl is released | the run above | the same errors within 0.2 ps, spread 0.70 ps |

The moved start was meant to begin the loop at its own equilibrium. The runs from the moved start and from the lock point, both with the pump at 2.5 ns, differ only in their start (−2.25 ps and −0.47 ps at the first edge after release). Their difference decays without overshoot, to 0.73 of the start after two cycles, 0.29 after four and 0.04 after seven, so a start error alone would be gone by the window. What is left is a swing common to both runs, from −0.47 ps up to +0.92 ps and back to −0.17 ps from the lock point, which the release sets off. The first pump pulses after release moved vctrl by −0.58 mV (moved start), several times what the error at the detector gives with the offset deck's charge slope (0.017 fC a ps into about 0.12 pF), and holding vctrl while the pump ran for two cycles changed the errors by 0.2 ps at most, so the pump's own start is not the cause. Where the held loop would settle is not known. The CI run's step response ended at −1.65 ps, with vctrl still being fed from the filter's chain.

## Results

Schematic, signoff sim at tt and 4 GHz on 0bc9b0c with the CI check run's memo, so the fit, the settling run and the nominal lock point cost 0 s. The machine was shared with seven other engineers' runs, and the CI deck's steps now cost about 15 % more CPU each than in the CI run.

| Figure | CI run of 28e2f1c | 0bc9b0c |
|---|---|---|
| held run, simulated time and steps | 8.3 ns, 4,530 | 7.3 ns, 3,986 |
| held run CPU | 452.3 s | 458.8 s |
| last error in lock, spread of the last three | −0.400 ps, 0.5001 ps | −0.400 ps, 0.5001 ps |
| power_mw | 1.50117 | 1.50117 |
| BW/Fref | 0.1512 | 0.1547 |
| pump offsets, seeds 1 to 5 | not run | 124 s, worst seed 4 at −6.76 ps |
| seed 4 lock point (ulutaps/lock_point.py) | not run | 503.6 s |
| seed 4 held run, in lock only | not run | 717.5 s, 5.05 ns, 2,762 steps, 5,753 devices |
| seed 4 errors in lock, first to last | | +0.23, −0.09, −0.92, −1.94, −2.96, −3.70, −4.31, −4.73 ps |
| static_error_ps | none (unsettled) | none (both unsettled) |
| bench_cpu_s | | 1,188 s |

At ff and 4 GHz the held run alone (code 12 and lock point 0.2885 V from the CI check run's memo, no seed) took 827.1 s for 7.3 ns and 6,285 steps at 1.25 ps, against 882.5 s and 7,133 steps in the memo's run of the CI check, with the same static error (−1.623 ps, spread 0.061 ps), locked 1, the same power (1.7084 mW) and BW/Fref 0.0908.

The seed's held run now starts at its own lock point (+0.23 ps) and heads for the seed's offset, but still moves 0.4 ps a cycle at the end of the window. Since a start error alone died away within seven cycles on the nominal loop, starting the seed's run moved by its offset less the nominal one is the next step; it has not been run.

## Runs

- The CI run's figures are from build/memo of that run, read with ulutaps.in_lock.analyse (schematic).
- `ULUTAPS_RUNS=1 ULUTAPS_PUMP_RUNS=1 signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9`, with the memo of the CI check run, on 0bc9b0c (the results) and on the trials' code (the moved start and the pump at 2.5 ns), schematic. The seed's lock point and the pump offsets were taken from the memo of the first of these runs, whose CPU is given.
- The step and start trials: `ngspice -b` on copies of the held decks that the runs above wrote, with only the change in the table (build/exp, schematic).
- The ff check: ulutaps.in_lock.run at code 12 and 0.288533 V on the cells and header that `signoff sim signoff/ulutaps.toml loop --corner ff --at fref=4e9` wrote on c69e0ca, run from a script (build/exp/held_ff.py) so that the fit's 4 ps attempts at ff, which the memo does not keep, were not repeated (schematic).
