# Line bench: the rate decks' step at ff

## Symptom

At ff both rate decks stop at a 4 ps maximum step with "Timestep too small ... trouble with node ref_in", so they run at 2 ps, which makes ff the dearest corner of the line bench (1,292 CPU-s in the CI run of 28e2f1c against 808 at tt). The preset sweep at 4 ps stops at 0.539 ns, on the second reference edge of the power-up, after 15 s of CPU.

## Cause (not found)

As at tt with 5 ps (line-bench-timestep), the step is cut down to 5e-24 s, so Newton fails at every step size once the run has reached that point. We have not traced it further.

## A finer step around the stop

ngspice sets its maximum step once, when the transient starts, and has no option that changes it over part of a run. The only way we found to hold the step down over a window is a source whose breakpoints are that far apart. We tried it on the preset sweep at 4 ps, with a source into 1 kohm alone that has a breakpoint every 2 ps from 0 to 1.5 ns. It does not work, for two reasons:

- After every breakpoint ngspice restarts from a tenth of the distance to the next one, so inside the window it took 2,400 time points a ns (0.4 ps a step) against 540 at a plain 2 ps.
- The run went past 0.54 ns but stopped again at 2.003 ns, just past the window, at 4 ps.

It spent 479 s of CPU on 2 ns of the sweep, against 526 s for the whole 12.1 ns sweep at 2 ps in the CI run.

## 3 ps

The preset sweep runs through at 3 ps. On its first 3 ns, run one after the other on the same loaded machine, 3 ps took 1,157 time points and 128.4 s of CPU against 1,650 and 197.6 s at 2 ps, 35 % less. The whole sweep took 4,600 time points against 6,559.

It is not kept, for two reasons:

- Every delay at 3 ps is 0.15 to 0.34 ps longer than at 2 ps, and that is enough to move a row. At 2.9 GHz code 14 sits within 0.1 ps of the period after the rate shift, so at 3 ps the search holds code 14 there instead of code 15, and lock_supply falls from 0.606 V to 0.599 V, which would turn the missed row into a met one. Since a shorter step shortens the delays (line-bench-timestep), the 2 ps figure is the nearer one.
- The rails run stopped at 3 ps after about 4 minutes of CPU and went through at 2 ps, so 3 ps would have saved nothing on it.

We also ran the low rail alone at 2 ps and the top supply and high rail at 3 ps from a power-up of their own, since no held code's choice depends on them. The low rail gave the same tap 0 edge as before (2.1177 ns) and the same bound, but the second run stopped at 3 ps as well, after about 4 minutes of CPU, so the split was dropped.

The bench at ff therefore still starts at 2 ps. lock_supply at ff hangs on a tenth of a picosecond of code 14 at the preset, and any change to the ff decks that moves the delays by that much can move the row by several mV.

## Figures

`signoff sim signoff/ulutaps.toml line --corner ff` with the preset sweep at 3 ps and the rails run at 3 ps, then 2 ps (schematic, ff), against the CI run of 28e2f1c:

| Figure | CI run (2 ps) | preset sweep at 3 ps |
|---|---|---|
| preset_code0_ps (search_low) | 122.925 | 123.136 |
| preset_code15_ps (search_high) | 431.334 | 431.485 |
| step_to_tuning_max (code_steps) | 1.01534 | 1.01461 |
| lock_vreg_max_v (lock_supply) | 0.606147 V | 0.598961 V |
| held code at 2.9 GHz | 15 | 14 |
| cpu_line_preset_s | 551 | 412.1 |
| cpu_line_rails_top_s | 739 | 871.8 (the stopped run at 3 ps and the run at 2 ps) |

The run was made on this machine with five to eight other ngspice runs beside it, where a time point cost about 118 ms against 80 ms in the CI run, so its CPU compares with the CI run's only through the time points.

## Runs

- The CI run's ff deck `line_preset/line.sp` (from the memo), with `.tran 1p 1.21e-08 0 4e-12 uic`, run with `ngspice -b` and the start-up file that signoff writes.
- The same with `vfine fine 0 pwl(0 0 2e-12 0 ... 1.5e-09 0)` and `rfine fine 0 1k` added.
- The same at 3 ps, whole and cut to 3 ns, and cut to 3 ns at 2 ps.
- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner ff` on commit b9a4503 (ff first at 3 ps).
- The same with the rails run split as above (not committed), stopped by hand during its 2 ps retry.
