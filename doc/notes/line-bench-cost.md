# Line, model and logic benches: where the CPU goes

## Cost of a line deck

Every line deck holds the product level's phase generator (line, reference buffer, monitor stage, muxes, nine level shifters and their kit buffers). Its CPU grows with the simulated time at the 2 ps maximum step, and with how much of that time the line switches and how low its supply is.

| Deck (tt, schematic) | Simulated | CPU | CPU a ns |
|---|---|---|---|
| single edges, line loads only, every code at 0.9 vdd (old `line_high`) | 25.5 ns | about 780 s | about 31 s |
| single edges, line loads only, every code at the preset (old `line_preset`) | 25.5 ns | about 990 s | about 39 s |
| chip loads at the rate, codes 0, 5, 10, 15 at the preset, Sparse solver | 4.15 ns | 239 s | 57 s |
| the same deck with KLU | 4.15 ns | 187 s | 45 s |
| chip loads at the rate, every code at the preset (`line_preset`) | 13.4 ns | 600 s | 45 s |
| chip loads, code 0 at the low rail on one edge, six held codes at the top supply and code 0 at the high rail (`line_rails_top`) | 8.2 ns | 1296 s | 158 s |
| the same with every code at the high rail (`line_rails_top`, present form, run alone from a script) | 17.0 ns | 1240 s | 73 s |

The two old figures were read from the process table on a machine running eight to nine processes, to about ±30 s, since that bench was stopped after them. The others are the benches' own figures (`cpu_*_s`) or the ledger of the script. The two `line_rails_top` runs show how far the machine's load moves these figures: twice the simulated time cost less CPU on a quieter machine. The part at the low rail is still the dearest, but we have not traced where its time goes.

## Line bench

| | Before (single edges) | After (chip loads at the rate) |
|---|---|---|
| transients | 6, each from a 3 ns power-up | 2, each from a 1.2 ns power-up |
| simulated | 136 to 146 ns (the last run's windows follow code 0's delay at the low rail) | 30.4 ns |
| CPU at tt | about 4,200 to 5,700 s, from the two decks above and the simulated time | about 1,840 s (600 s preset sweep, 1240 s rails and top, 1.4 s preset level) |

The before figure is an estimate from two measured decks. The after figure adds the preset sweep of `signoff sim signoff/ulutaps.toml line --corner tt --at fref=4e9` (commit 4714ef7, `bench_cpu_s` 1898 with the shorter rails run) to the present rails run, which was run from a script on the same corner's files. It is more than four times the plan's 400 s a corner.

## Line bench at a 4 ps step

The rate decks now run at a 4 ps maximum step (line-bench-timestep), and the windows of the rails run follow each level's own expected delay instead of the preset's. The preset sweep is unchanged. Measured with an empty memo as CI sees a first run (`rm -rf build/memo-line && ULUTAPS_MEMO=$PWD/build/memo-line ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner tt`, then ss), on this machine with seven to eight other ngspice runs beside it:

| Corner | Preset sweep | Rails run | bench_cpu_s | CI run of 769e451 |
|---|---|---|---|---|
| tt | 13.41 ns, 344 s | 16.29 ns, 456 s | 803 | 1,217 (13.41 ns, 467 s at 2 ps; 17.45 ns, 749 s) |
| ss | 15.95 ns, 359 s | 18.27 ns, 430 s | 792 | stopped after 2,223 (15.95 ns, 956 s at 1 ps after a stop at 2 ps; 20.45 ns, 1,267 s) |

At ff the bench still stops at the low rail (delay_stage-low-supply-stall). Both of its runs stopped at 4 ps and were taken again at 2 ps, at 525.7 s for the preset sweep (12.10 ns) and 876.3 s for the rails run (13.45 ns), besides at most about 90 s for each stopped run. ff now starts at 2 ps. Its top supply and high rail, read from the rails run past the stalled low rail, kept every edge in the new windows.

Both tt and ss stay above the 500 CPU-s a corner that the plan's Revision 3 allows this bench. At 4 ps a rate deck costs 22 to 28 s a simulated ns, and the time points are still spread almost evenly, 125 to 150 every 0.5 ns, through the quiet low-rail edge as through the 4 GHz codes. The simulated time is now set by the number of measured codes: sixteen at the preset, the held codes at the top supply (seven at tt, nine at ss), sixteen at the high rail, and one edge at the low rail. Each code at 4 GHz needs two periods, since the code must be held from the reference edge to tap 8 and a 4 GHz period only holds a line up to 130 ps. The bridge's three settling cycles, the two power-ups and the low rail's 1.5 ns make up the rest.

The row figures at tt against the CI run (2 ps):

| Row | CI run, 2 ps | 4 ps, new windows |
|---|---|---|
| range_low | 1.00492 GHz | 1.00472 GHz |
| range_high | 9.61123 GHz | 9.54053 GHz |
| range_coverage | 100 % | 100 % |
| code_overlap | 83.21 % | 83.06 % |
| search_low | 187.685 ps | 187.987 ps |
| search_high | 685.968 ps | 686.147 ps |
| code_steps | 0.8159 | 0.8176 |
| lock_supply | 0.5279 V | 0.5283 V |

range_high moves most, because code 0 at the high rail took 104.82 ps against 104.05 ps. Its window is the same as before, so we take the 0.77 ps to be the step's share on the high rail's faster edges, where the preset's codes moved by 0.18 to 0.35 ps. This was not checked on its own.

The remaining ways down that we see, none tried:

- The rails run powers up at the low rail and then steps vctrl to the top supply, which costs 1.2 ns of power-up, 1.5 ns of low rail and 0.75 ns of settling. The low rail only bounds range_low and the overlap, and at ss the preset delays already give the binding bound.
- The preset sweep measures every code, while the rows need code 0, code 15, the held codes and the code below each. Which codes are held is only known after the sweep.
- A longer step is not a way down. On the tt preset deck 5 ps cost 28 s a simulated ns up to its stop at 3.83 ns, against 24 s at 4 ps over the first 4.5 ns.

## Line bench after the CI run of 28e2f1c

In that run the bench took 808 CPU-s at tt (preset sweep 343 s, rails run 463 s), about 800 at ss and 1,292 at ff (551 and 739 s at 2 ps). At every corner the CPU follows the time points, 80 to 100 ms each in the CI run. A 1.5 ns piece of the tt preset sweep with `rusage all` shows why a point is dear: 4.4 Newton iterations a time point, and 85 % of the time in loading the devices (25 ms an iteration for about 1,650 transistors and the kit cells' parasitics, 8,895 equations). Looser tolerances hardly change the iterations (1,950 at the defaults, 1,905 with reltol 2e-3, 1,903 with vntol 1e-5 and abstol 1e-10, 1,854 with all three, over the same 444 time points). Saving only the five written vectors made no difference beyond the machine's spread (75.7 and 62.1 s against 74.0 and 69.7 s on 2 ns).

The simulated time at tt goes as follows:

| Run | Part | Simulated | Row figures it sets |
|---|---|---|---|
| preset sweep | power-up at code 0 and 4 GHz | 1.2 ns | |
| | codes 0 to 10 at 4 GHz, two periods each | 5.5 ns | search_low, held codes 9 and 10 and code 8 below them |
| | bridge: code 10 at 2.5 GHz, three settling periods | 2.0 ns | the lock table's rate shift |
| | codes 11 to 14 at 2.5 GHz, two periods each | 3.2 ns | held codes 11 to 13 |
| | code 15 at 2.38 GHz, three periods | 1.26 ns | search_high |
| rails run | power-up at the low rail | 1.2 ns | |
| | code 0 at the low rail, one edge | 1.7 ns (3.0 ns before) | range_low, the overlap's bound |
| | held codes 9 to 13 at the top supply, three settling periods | 3.25 ns | code_steps, lock_supply |
| | every code at the high rail, three settling periods | 8.5 ns | range_high, coverage, overlap |

Most of it is pinned by the row figures, because a figure depends on which launch is read and on how far vreg has settled when it is read:

- Code 0 at the preset is read 0.11 ns after the power-up, with vreg at 0.4985 V, 3.5 mV under where it settles. A power-up of another length moves search_low by up to 2 ps.
- Code 15 at the preset is read on the second of its three launches (630.1 ps). The first read 626.4 ps, so a window of two periods, which its delay would allow, moves search_high by 3.7 ps.
- After the bridge's change of rate vreg jumps by 12 mV and rings. The bridge sets the rate shift, which moves every held code's supply in the lock table.
- At 4 GHz a code must be held from the reference edge through tap 0 to tap 8, so every code longer than 130 ps takes two periods. Only a code change placed after the previous launch has left tap 8 and before the next one reaches tap 0 would shorten that. The reference-to-tap-0 latency at the high rail spreads over 61 to 79 ps at tt, 46 to 71 ps at ff and 84 to 120 ps at ss, so with the code settled 10 ps before tap 0 it would take about 1.5 ns off the high rail at tt, 0.75 ns at ff and nothing at ss. Not done.
- At ff lock_supply hangs on a tenth of a picosecond of code 14 at the preset (line-bench-ff-step), so the preset sweep there must not move at all.

What was changed:

- The low rail's window is 1.7 ns at tt and 0.8 ns at ss, where tap 8 rose 1.25 and 0.57 ns after the window opened. At ff tap 8 does not rise within 3 ns, and there the window sets the bound on the longest delay, so it stays.
- Nothing at ff. Both of its runs stop at 3 ps as well as at 4 ps, and 3 ps moves lock_supply there (line-bench-ff-step). The single edge at the low rail still falls half of the 3 ns window after it rises, so both ff decks are the CI run's, and every ff figure with them.

Measured on this machine (schematic, `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner CORNER`, with the memo seeded from the CI run's, so that the unchanged decks cost nothing):

| Corner | Run | Step | Simulated | Time points | CPU here | CI run of 28e2f1c |
|---|---|---|---|---|---|---|
| tt | preset sweep | 4 ps | 13.41 ns | 3,906 | unchanged deck | 343 s |
| tt | rails run | 4 ps | 14.65 ns | 4,323 | 434.0 s | 463 s (15.95 ns, 4,648 points) |
| ss | rails run | 4 ps | 16.92 ns | 5,012 | 465.3 s | 19.12 ns, 5,563 points |

This machine ran five to eight other ngspice processes meanwhile. At tt a time point of the rails run cost the same here as in the CI run (100 ms), so the bench comes to 777 CPU-s there (the CI run's 343 s for the unchanged preset sweep and 434.0 s). At ss the rails run cost 93 ms a point here, so the CI run's deck would have taken about 516 s, and the bench comes to about 750 CPU-s. ff stays at 1,292, so the three corners take about 2,820 CPU-s against the target of 1,200 (350 at tt). The change takes off about 80 CPU-s.

Every row figure at tt and ss is the same as from the CI run's decks to five digits (code_steps 0.883174 against 0.883175 at tt, 0.827433 against 0.827426 at ss). The figures that moved are those of the first held code at the top supply, which is read after the control voltage steps up from the low rail and now steps from an earlier point (tt: code 9 198.77 against 200.08 ps; ss: code 3 194.96 against 198.03 ps).

What would take more off, and what it would cost:

- The preset sweep's codes that no row reads (codes 1 to 7 at tt, 3.5 ns) and the high rail's codes whose overlap is not the least (bounded from their neighbours, since a slower code is never faster) could go, but every code's preset_codeN_ps and high_codeN_ps would go with them.
- At tt and ss the two runs could be one only if code 0 at the preset were read after another power-up, which moves search_low (above). The low rail must come first, since vctrl may only rise.
- At ff the low rail's 3 ns window holds no tap 8 edge, so range_low there (0.48 GHz) is only the bound that the window gives. A 1.5 ns window would give 1.7 GHz, still within the row's 2.5 GHz, and save about 1.5 ns at 2 ps.

## Model and logic benches

The model's fit at the corner's temperature and both ends ran eight single-edge line transients (about 70 ns of line at tt, about 2,200 to 2,700 s at the rates above), a transistor cost run of 3 ns at 1 ps steps, and the regulator, pump and preset runs. On branch h-line-chip-fit, which is not merged here because of the logic bench failure below (logic-bench-fit-on-chip-loads), it runs three transients on the chip's loads at the rate, 19.7 ns at the corner's temperature and 4.95 ns at each end, and a 1 ns cost run. The regulator runs take 7 to 14 s and the preset runs 2 s each, and each pump run takes 92 to 107 s, so the pump alone costs about 300 s in the model bench and 100 s in the logic bench. Its deck holds the pumps for 8 ns before the locked pulses, and a shorter hold is the next saving there.

On that branch the drift runs were also cut from both rate ends and every held code's fastest reference (up to about 14 runs of 332 µs at tt) to the rate ends and the held code that needs the most vreg at its fastest reference at 125 °C (at most 6 runs).

## Not measured

- The model and logic benches were not run to the end on this branch, so their totals and the cold starts' share are not known. The per-run CPU of every ngspice run is printed as it ends, in the bench's command.log.
- The fit's transient at 25 °C (tt) stopped with "Timestep too small; time = 1.565e-08 ... trouble with node ref_in" at 2 ps steps, at a code change in the preset sweep's part at 2.5 GHz and below, in the model bench and again in the logic bench. The line bench's own preset sweep, which differs only in not starting at the floor and low supplies, ran through. `sweep` now takes such a run again with 1 ps steps, which costs about 1.85 times as much. The cause has not been traced.
- Nothing was run at ss or ff.
