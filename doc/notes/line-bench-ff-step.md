# Line bench: the rate decks' step at ff

## Symptom

At ff both rate decks stop at a 4 ps maximum step with "Timestep too small ... trouble with node ref_in", so they ran at 2 ps, which made ff the dearest corner of the line bench (1,292 CPU-s in the CI run of 28e2f1c against 808 at tt). The preset sweep at 4 ps stops at 0.539 ns, on the second reference edge of the power-up, after 15 s of CPU.

## Cause (not found)

As at tt with 5 ps (line-bench-timestep), the step is cut down to 5e-24 s, so Newton fails at every step size once the run has reached that point. We have not traced it further.

## A finer step around the stop

ngspice sets its maximum step once, when the transient starts, and has no option that changes it over part of a run. The only way we found to hold the step down over a window is a source whose breakpoints are that far apart. We tried it on the preset sweep at 4 ps, with a source into 1 kohm alone that has a breakpoint every 2 ps from 0 to 1.5 ns. It does not work, for two reasons:

- After every breakpoint ngspice restarts from a tenth of the distance to the next one, so inside the window it took 2,400 time points a ns (0.4 ps a step) against 540 at a plain 2 ps.
- The run went past 0.54 ns but stopped again at 2.003 ns, just past the window, at 4 ps.

It spent 479 s of CPU on 2 ns of the sweep, against 526 s for the whole 12.1 ns sweep at 2 ps in the CI run.

## Fix

ff starts at 3 ps, and the ladder after a stop is now 4, 3, 2 and 1 ps at every corner. The preset sweep ran through at 3 ps (schematic, ff):

| Run | Maximum step | Time points | CPU |
|---|---|---|---|
| preset sweep, first 3 ns | 2 ps | 1,650 | 197.6 s |
| preset sweep, first 3 ns | 3 ps | 1,157 | 128.4 s |
| whole preset sweep (12.1 ns) | 2 ps (CI run of 28e2f1c) | 6,559 | 525.7 s |
| whole preset sweep (12.1 ns) | 3 ps | 4,600 | 540.8 s |

The two 3 ns runs were made one after the other on the same loaded machine, so they compare: 3 ps costs 35 % less CPU than 2 ps. The whole sweep at 3 ps ran on this machine with five to eight other ngspice runs beside it, where a time point cost 118 ms against 80 ms in the CI run, so only its time points compare with the CI run's. Every launch at 3 ps lies within +0.15 to +0.34 ps of the 2 ps run (code 0 at the preset +0.25 ps, code 15 +0.16 ps).

## Runs

- The CI run's ff deck `line_preset/line.sp` (from the memo), with `.tran 1p 1.21e-08 0 4e-12 uic`, run with `ngspice -b` and the start-up file that signoff writes.
- The same with `vfine fine 0 pwl(0 0 2e-12 0 ... 1.5e-09 0)` and `rfine fine 0 1k` added.
- The same at 3 ps, whole and cut to 3 ns, and cut to 3 ns at 2 ps.
