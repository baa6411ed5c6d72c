# Loop bench: where the CPU goes

## Cost

Beyond the model's fit, which the memo shares with the model and logic benches, a run of the loop bench at one corner and rate is two transistor decks: the lock point (ulutaps/lock_point.py, the interp bench's deck at three vctrl levels) and the held run (ulutaps/in_lock.py, the whole DLL with the code held and a phase step). In the CI run of 769e451 they cost 280 to 380 s and 810 to 1,050 s, for 2,500 to 2,760 s a rate with the fit.

Both now go through the memo, so the interp and agree benches take the lock point of the same corner, period, code and vctrl from the loop bench's run, and the agree bench its held run.

| Change | Deck | Measured on | CPU before | CPU after | Effect on the figures |
|---|---|---|---|---|---|
| maximum step 1 ps to 2 ps (tt, ss) | held run | the CI run's tt deck at 4 GHz, 8.3 ns | 894 s | 583 s | every error within 0.1 ps, power 1.487 to 1.492 mW, same overshoot |
| KLU in place of the default solver | held run | as above, at 2 ps | 583 s | 494 s | errors equal to 0.01 ps |
| maximum step 2 ps to 4 ps (tt, ss) | lock point | the CI run's tt deck at 4 GHz, 7.3 ns | 319 s | 202 s | levels 0.3 to 0.4 ps longer, lock point +0.17 mV |
| first level from 1.2 ns after the first edge | lock point | 7.3 to 6.55 ns (4 GHz), 8.7 to 8.3 ns (2.5 GHz) | | | launches within 3 ps in the CI run's waveforms |

The first three rows are `ngspice -b` runs of copies of the CI run's decks, with only the `.tran` line or the solver changed, on this machine with six to eight other runs going. At ff the held run keeps 1.25 ps (loop-ff-timestep), and the CI run's ff deck at 1.25 ps with KLU ran past both points where 2 ps had stopped (2 ns in 173 s).

## What was kept

- The pump starts at 3 ns. Started at 2.5 ns, the held run at tt and 4 GHz cost 460 s, about 30 s less, but its errors in lock swung from −0.30 to +1.41 ps and back to 0.00 ps (1.71 ps, against 0.96 ps from 3 ns), and the last three spread 1.08 ps against 0.64 ps. The response after the step was the same within 0.4 ps.
- Twelve cycles after the step. Cut to eight or ten, the step fit on the CI run's tt waveform at 4 GHz lost the ringing it is checked against and gave BW/Fref from 0.0006 to 0.16, and at ss and 4 GHz the last errors came within a quarter step of the unsettled baseline, which would have turned locked from 0 to 1 there without any change in the loop.
- Eight cycles in lock at 4 GHz (five at 2.5 GHz), because at tt the loop's static error is still moving after them (loop-static-error-spread). Fewer cycles would put the last three errors on the top of that swing and call it settled.
- Three lock levels. Two levels 50 mV apart put the lock point 3 mV (about 4.5 ps of tap 8) from the three-level figure at tt and 4 GHz.

## Results

| Corner, rate | Lock point | Held run | Beyond the fit | CI run of 769e451 |
|---|---|---|---|---|
| tt, 4 GHz | 198.8 s | 495.8 s | 694.6 s | 319 + 894 = 1,213 s |
| tt, 2.5 GHz | 239.4 s | 561.2 s | 800.6 s | 344 + 1,048 = 1,392 s |
| ss, 4 GHz | 161.6 s | 424.1 s | 585.7 s | 280 + 812 = 1,092 s |

The rows' figures stayed within 0.1 ps and 0.002 mW of the CI run's at 1 ps (schematic, CI figures in parentheses):

| Corner, rate | locked | Last error in lock (spread) | static_error | power | BW/Fref |
|---|---|---|---|---|---|
| tt, 4 GHz | 1 (1 in CI) | −0.17 ps (0.65 ps), −0.08 ps (0.69 ps) in CI | none (none) | 1.492 mW (1.487 mW) | none, overshoot 27.2 % against the fit's 15.7 % (27.4 % against 15.6 %) |
| tt, 2.5 GHz | 1 (1 in CI) | +0.05 ps (0.48 ps), +0.14 ps (0.43 ps) in CI | 0.05 ps (0.14 ps) | 0.999 mW (1.001 mW) | 0.094 (0.094) |
| ss, 4 GHz | 0 (0 in CI) | +4.67 ps (1.15 ps), +4.73 ps (1.07 ps) in CI | none (none) | 1.391 mW (1.390 mW) | none (none) |

The lock points moved by +0.18, +0.08 and +0.19 mV against the CI run's at 2 ps, for the same held codes.

None of these reaches the 450 s a rate that the plan's Revision 3 gives the bench. The held run at 2 ps costs about 60 s a simulated ns, and its 7.8 to 9.9 ns are set by the power-up, the eight cycles in lock and the twelve after the step. A held run that starts from a saved state, or a lock point found inside the held run, would be needed to go further.

## Runs

- Figures: `ULUTAPS_MEMO=$PWD/build/memo-loop ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9`, and the same at tt and 2.5 GHz and at ss and 4 GHz (schematic, `--out build/runs/NAME`). The memo already held each corner's fit from an earlier run of the bench, so the fit's parts read 0 s. At tt the lock points come from a first run of each rate, and the held runs from a second run that took the lock point from the memo (the first tt 4 GHz run started the pump at 2.5 ns, the first 2.5 GHz run was stopped after its lock point for the same change).
