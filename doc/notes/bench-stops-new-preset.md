# Bench stops on the preset cell that leans with temperature

## Symptom

The first CI run on the new preset cell (commit 2454019) and the runs after it stopped four benches short of their figures. None of the stops was a row missed. Each was a bench that could not finish a run at a corner whose lock code or lock point had moved:

| Bench, corner and rate | Stop |
|---|---|
| loop, spacing and interp at ff, 2.5 GHz | the lock point deck stopped at 3 ps, 0.4 ns into its power-up, with "timestep too small" on vctrl |
| spacing at ss, 4 GHz | the first seed's second and third launches differed by 0.33 ps, against the 0.3 ps that counts as settled |
| loop at ff, 4 GHz | the pump offset deck of seed 2 at code 11 found no operating point (every node nan) |
| loop at ff, 4 GHz | the lock point of seed 4 put its first level 12.6 ps long, and its second level ran past the end of the deck |

## Cause

The new cell moves the lock codes and lock points at every corner (ff now holds code 11 at 4 GHz and code 15 at 2.5 GHz), so each deck met new numbers. The time step and the operating point are numerical knife edges: a 1 mV change of the start vctrl, or a 100 Mohm node shunt in place of 1 Gohm, lets the pump offset deck through. Seed 4 at ff moves the lock point so far from the nominal one that the two levels no longer bracket it.

## Fix

Each bench retries instead of stopping, and no limit or settling bound changed:

- The lock point runs again at 2 ps and then 1.25 ps after "timestep too small", through the shared stepped_run that the line, monitor and drift hold benches use.
- If the first spacing seed's last two launches disagree, the seed runs one launch longer, and its last two must then agree within the same 0.3 ps.
- A pump offset seed whose operating point fails runs again with rshunt 1e8. That leaks about 3 nA from vctrl, under an attocoulomb a cycle against the femtocoulombs measured.
- Where only one lock point level is usable, both levels move 16 mV towards the lock and the deck runs again.

## Runs

The CI runs of 2454019, 0dc79fb, f899a07 and 55d91bc, each in a fresh clone that took the previous run's memo (README, Results). The run of 55d91bc gave every bench's figures.
