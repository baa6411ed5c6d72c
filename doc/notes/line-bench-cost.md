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

## Model and logic benches

The model's fit at the corner's temperature and both ends ran eight single-edge line transients (about 70 ns of line at tt, about 2,200 to 2,700 s at the rates above), a transistor cost run of 3 ns at 1 ps steps, and the regulator, pump and preset runs. On branch h-line-chip-fit, which is not merged here because of the logic bench failure below (logic-bench-fit-on-chip-loads), it runs three transients on the chip's loads at the rate, 19.7 ns at the corner's temperature and 4.95 ns at each end, and a 1 ns cost run. The regulator runs take 7 to 14 s and the preset runs 2 s each, and each pump run takes 92 to 107 s, so the pump alone costs about 300 s in the model bench and 100 s in the logic bench. Its deck holds the pumps for 8 ns before the locked pulses, and a shorter hold is the next saving there.

On that branch the drift runs were also cut from both rate ends and every held code's fastest reference (up to about 14 runs of 332 µs at tt) to the rate ends and the held code that needs the most vreg at its fastest reference at 125 °C (at most 6 runs).

## Not measured

- The model and logic benches were not run to the end on this branch, so their totals and the cold starts' share are not known. The per-run CPU of every ngspice run is printed as it ends, in the bench's command.log.
- The fit's transient at 25 °C (tt) stopped with "Timestep too small; time = 1.565e-08 ... trouble with node ref_in" at 2 ps steps, at a code change in the preset sweep's part at 2.5 GHz and below, in the model bench and again in the logic bench. The line bench's own preset sweep, which differs only in not starting at the floor and low supplies, ran through. `sweep` now takes such a run again with 1 ps steps, which costs about 1.85 times as much. The cause has not been traced.
- Nothing was run at ss or ff.
