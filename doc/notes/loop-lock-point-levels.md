# Loop bench: the lock point in two levels

## Symptom

The lock point (ulutaps/lock_point.py) held vctrl at three levels in one transient: the model's lock vctrl plus 30 mV through the power-up, then the model's vctrl and 20 mV under it, each later level for 1 ns and four launches. It ran 6.55 ns at 4 GHz and 8.3 ns at 2.5 GHz, at 4 ps steps and 2 ps at ff, and cost 192 to 363 CPU-s a configuration in the check run (400 to 725 in the cold CI run). At ss and 2.5 GHz none of its levels settled within 3 ps, so the loop bench stopped there, and the spacing and interp benches, which start from the same lock point, gave no figure either.

## Cause

- Every corner waited the same 1 ns after a step of vctrl, although the regulator closes its loop at 427 MHz at ss, 1293 MHz at tt and 2308 MHz at ff. At ss and 2.5 GHz the last three launches of the first level spread 3.1 ps, and those of the two later levels 4.7 and 4.3 ps, falling as vreg crept back after each step.
- At tt and ff every level had settled well before its launches were timed, and the third level served only the curvature of a 50 mV bracket.

## Fix

- Two levels: the model's lock vctrl through the power-up, then 16 mV under it. On the present fit the transistors' lock point sits 2.4 to 14.0 mV under the model's vctrl at every corner and rate, so the two levels bracket it. A straight line in log(delay) between them comes within 0.21 mV of the quadratic through the three levels of the check run's waveforms.
- The waits follow the corner (table below). At ss and the model's vctrl, vreg rose to 0.531 V after the power-up, fell to 0.497 V at 2.0 ns and settled at 0.501 V near 2.8 ns (2.5 GHz). After the step down it undershot and crept back, and the launches came within 1 ps about 1.6 ns after the step.
- ff runs at 3 ps with a 150 ps edge on vctrl. With the 50 ps edge, 3 ps stopped at 2.80 ns, during the step, with "Timestep too small ... trouble with node vctrl". 4 ps was not tried at ff, since it stops the line's decks there (line-bench-timestep).
- Only the five vectors that the analysis and wrdata read are saved.

| Corner | Power-up after the first reference edge | Settling after the step | Largest step | vctrl edge |
|---|---|---|---|---|
| tt | 1.2 ns | 1.0 ns | 4 ps | 50 ps |
| ss | 2.0 ns | 1.6 ns | 4 ps | 50 ps |
| ff | 0.75 ns | 0.6 ns | 3 ps | 150 ps |

## Results

The lock points below come from the schematic. The check run's figures are the three-level form's, read from its memo (its deck's log and CPU, and the loop bench's lock_vctrl on its waveforms). CPU seconds on this machine move by about a third with its load (two decks at ss and 2.5 GHz of 7.1 ns and 1,998 time points each, differing only in their waits, took 265.9 s and 207.6 s), so the time points are the better measure of the change.

| Corner, rate | Code | Model vctrl | Delays of the two levels | Lock point | Check run's | Simulated | Time points | CPU | Check run: simulated, points, CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 4 GHz | 8 | 0.2775 V | 246.07, 276.69 ps | 0.27536 V | 0.27514 V | 4.55 ns | 1,353 | 189.8 s | 6.55 ns, 1,949, 203.2 s |
| tt, 2.5 GHz | 13 | 0.2863 V | 391.86, 433.81 ps | 0.28304 V | 0.28283 V | 5.7 ns | 1,606 | 171.1 s | 8.3 ns, 2,337, 226.8 s |
| ss, 4 GHz | 3 | 0.2719 V | 244.16, 266.70 ps | 0.26763 V | 0.26865 V | 5.9 ns | 1,754 | 203.0 s | 6.55 ns, 1,949, 192.2 s |
| ss, 2.5 GHz | 10 | 0.2678 V | 392.52, 426.08 ps | 0.26408 V | none | 7.1 ns | 1,998 | 207.6 s | 8.3 ns, 2,337, 215.9 s |
| ff, 4 GHz | 12 | 0.3011 V | 231.50, 255.34 ps | 0.28857 V | 0.28853 V | 3.65 ns | 1,404 | 141.3 s | 6.55 ns, 3,569, 293.7 s |
| ff, 2.5 GHz | 15 | 0.3127 V | 374.22, 404.06 ps | 0.29879 V | 0.29869 V | 4.9 ns | 1,797 | 198.7 s | 8.3 ns, 4,365, 362.7 s |

- The six configurations take 9,912 time points against 14,506, and 1,111.5 CPU-s on this machine. At the check run's CPU a point they would cost 141 to 185 s each.
- Run one after the other with the memo off, at tt and 4 GHz, the three-level deck took 237.7 s and gave 0.27514 V, the check run's figure, and the two-level deck took 144.0 s (39 % less). At ss and 4 GHz the same pair took 185.5 s (0.26865 V) and 168.3 s (9 % less), since at ss the waits take most of what the third level saved.
- At tt and ff the lock point moved by +0.04 to +0.22 mV. Both forms read the model's vctrl within 0.24 ps of each other, and the rest is the straight line against the quadratic.
- At ss and 4 GHz the lock point is 1.02 mV lower. The check run read 245.60 ps at the model's vctrl from launches still falling by 0.5 to 1 ps a launch (246.62, 245.62, 244.56 and 244.10 ps from 3.67 to 4.42 ns), 1 ns after the step from the level above. The power-up level at the same vctrl settled at 244.11, 243.97 and 244.04 ps, so the check run's figure was high by about 1 mV.
- At tt and 2.5 GHz the first level's launches still rang after the power-up (392.32, 390.59 and 392.67 ps, then 392.79 ps), which put its delay 0.8 ps low and the lock point about 0.3 mV high.
- At ss and 2.5 GHz a power-up of 1.6 ns left the first level's launches spreading 4.3 ps (396.35, 393.53 and 392.06 ps), and the level was not used. With 2.4 ns the lock point was 0.26392 V (248.0 s, 7.5 ns), and with 2.0 ns it is 0.26408 V.
- At ff, with 3 ps, the delay at the model's vctrl was 0.24 ps (2.5 GHz) and 0.08 ps (4 GHz) shorter than the check run's at 2 ps.

The held run of the loop bench (ulutaps/in_lock.py, unchanged) started from these lock points:

| Corner, rate | locked | First error in lock | Last error (spread of the last three) | static_error | Check run |
|---|---|---|---|---|---|
| tt, 4 GHz | 1 | −0.92 ps | −0.42 ps (0.53 ps) | none | 1; −0.56 ps; −0.40 ps (0.50 ps); none |
| ss, 4 GHz | 1 | −2.14 ps | +3.15 ps (0.61 ps) | none | 1; −3.55 ps; +2.89 ps (0.93 ps); none |
| ss, 2.5 GHz | 1 | −1.20 ps | +0.94 ps (1.47 ps) | none | stopped at the lock point |

At ss and 4 GHz the lower lock point started the held run 1.4 ps nearer lock than the check run did. At ss and 2.5 GHz the start was 1.2 ps from lock, but the errors rose to +1.58 ps over the five cycles in lock while vctrl fell from 264.1 to 262.9 mV after its release. It is the same drift as at ss and 4 GHz (loop-static-error-spread), so static_error still has no figure at ss. The step's response peaked at 9.3 ps and was back at −0.97 ps twelve cycles later.

The interp bench, which takes the same lock point and held run, now gives figures at ss and 2.5 GHz too: interp_step 1.14 LSB, interp_forward 0.80 LSB and interp_inl 0.36 LSB (bench_cpu_s 109.4, its replays alone, since the memo held the loop bench's runs).

## Runs

- Lock points: `lock_point.find` through a scratch script that sets the variables signoff sets (corner header, cells, start-up file) and passes the held code and the model's vctrl from the loop bench's figures, so that the fit and the settling run are not run again. The script's decks are the bench's own, and the loop bench took the tt, 4 GHz lock point from the memo.
- Held runs: `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9`, and the same with `--corner ss --at fref=2.5e9` and with `--corner ss --at fref=4e9` (bench_cpu_s 531.8, 850.8 and 568.7, held runs 529.9, 640.6 and 566.4 s).
- Interp: `ULUTAPS_RUNS=1 ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ss --at fref=2.5e9`.
- Check run's figures: the same loop bench commands on the memo of the check run, before the change.
- Side by side: the scratch script with `ULUTAPS_MEMO=off`, once on the previous lock_point.py and once on the present one.
