# Monitor bench: CPU time far past its share of CI

The monitor bench finds the held code and the lock point at its corner, then runs the error ramp once without mismatch and once for each of the 20 seeds. Each ramp holds the line at +22 ps of error for four cycles after power-up and takes it to −22 ps over 44 reference cycles at 1 ps a cycle, so every sign gets more than 20 cycles of slow ramp.

## Symptom

One run of the bench (one corner, 4 GHz) needs about 23 000 s of CPU, about 6.5 hours, against the 15 CPU-minutes that one bench run may take in CI. With two ngspice runs at once it takes well over 3 hours of wall time, past the 60 minutes the configuration gives the bench, so in CI it will be stopped before it prints its rows.

## Cause

The seeds cost almost all of it. A seed deck holds the phase generator with every load that reaches tap 0, tap 8 and the monitor clocks, with 3079 transistor instances unmerged, each with its own draw. At 1 ps steps it costs about 84 s of CPU a simulated ns, nearly all of it in device evaluation (KLU in place of the default solver saved 4 %).

| Part | Simulated | Cells | CPU at tt |
|---|---|---|---|
| search at the preset, 16 codes at 2 ps steps | 16.6 ns | merged, with the regulator | about 400 s |
| lock ramp through the regulator | 9.1 ns | merged | about 460 s |
| error ramp without mismatch | 12.6 ns | merged | 688 s |
| error ramp, each seed | 12.6 ns | unmerged, drawn | 1088 s |
| whole bench, 20 seeds (estimate) | | | about 23 300 s |

The search, lock and unmismatched ramp together took 1576 s of CPU at ss and 1892 s at ff.

The ramp cannot be much shorter. Forty cycles are the least that gives both signs 20 cycles of slow ramp, and the power-up needs four. The deck cannot be much smaller either, since everything in it loads tap 0, tap 8 or the monitor clocks, and the parts that do not (the detector, divider, interpolator and phases 1 to 7) are already left out.

## Fix

None in the bench, which measures what its rows ask for. A run that fits CI needs fewer seeds, or a faster ramp, and either one changes what the rows mean, so it is a choice for the verification plan.

## Runs

At tt the search and lock ramp ran as parts of the bench from a script in the run folder, timed by the wall clock on a machine running about six other processes. The ramp without mismatch was also timed by the wall clock, and seeds 2 and 3 ran two at once with 2176 s of CPU between them, from the script's own resource count. The figures at ss and ff are the bench's bench_cpu_s of a run without seeds.
