# Monitor bench: no step above 2 ps at tt and 1.25 ps at ff

## Symptom

Most of a seed run's time points sit at the maximum step (83 % of the steps are 2 ps on seed 1 at tt), so a larger step would cut its cost almost in proportion. It does not run. On seed 1 at tt and 4 GHz (merged replicas, schematic) every variant below stopped with "Timestep too small", trouble with node ref_in or xbuffer.n_4_1, mostly at 0.381 ns, which is the first cycle's early monitor clock edge with phase 0 rising some 17 ps after it.

| Change to the seed deck | Result |
|---|---|
| 4 ps maximum step | stops at 0.381 ns |
| 4 ps, gear integration | stops at 0.381 ns |
| 4 ps, itl4=40, xmu=0.4 or gmin=1e-10 | each stops at 0.381 ns |
| 4 ps, 5 fF on ref_in | stops at 0.381 ns |
| 4 ps, reference source with tanh edges and no breakpoints | stops at 0.382 ns |
| 4 ps, 200 ohm source in place of 50 ohm | runs past 0.6 ns, stops at 0.996 ns in the whole deck |
| 4 ps, no kit buffer (the source on the reference cell through 200 ohm) | stops at 0.381 ns, node ref |
| 3 ps maximum step | stops at 2.50 ns |

At ff the seed deck stops the same way with 2 ps (0.358 and 0.372 ns), and runs at 1.6 ps.

## Cause

The stop follows the early monitor sampler. On the tt deck cut to 0.45 ns at 4 ps, removing that sampler alone lets the run through, while removing the late monitor sampler, the guard samplers, or the late and receiver samplers on clock_ls does not. The early sampler has already decided when phase 0 rises, and its input pair then pulls its drain node down within one step, which is what stopped the loop bench's guard sampler at ff (loop-ff-timestep). The node that ngspice names is only where the iteration gave up.

## Fix

Not done. The sampler cell stays as it is, and the bench keeps 2 ps at tt and ss and takes 1.6 ps at ff, with a retry at 1.25 ps for a run that stops. A larger step with a retry would pay for the failed run at every seed, since ngspice goes on through the remaining stops of the search after each abort.

## Runs

Copies of the bench's decks for seed 1 at tt and ff (`signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9`, then the same at ff), with the replicas merged by netlist.merge_instances and only the line named changed, run with `ngspice -b` on the start-up file that signoff writes. The cut decks end at 0.45 to 0.6 ns and run the transient without the search.
