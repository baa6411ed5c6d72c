# Monitor bench: CPU time past its share of CI

The monitor bench simulates the monitor stage, its two samplers and tap 0 with its clock branch, and drives tap 8 at vreg level from the bench, one edge a reference cycle. Tap 8 reaches phase 0 through its own shifter and buffers with phase 0's loads, so each cycle can hold its own phase error. The bench runs these steps at its corner:

| Step | Deck | Cycles | Cells |
|---|---|---|---|
| held code and lock vreg | head of the line (stages 0 to 2 with their tap loads), bisection over codes at vreg 0.50 V, then secant steps on vreg to T/8 within 0.1 ps | 5 a run, 5 to 7 runs | merged |
| latency of the tap 8 drive | monitor deck at zero error | 5 | merged |
| onsets without mismatch | monitor deck, 5 to 15 ps of either sign, 1 ps steps | 25 | merged |
| onsets over the seeds | monitor deck, 5 steps of 1 ps either side of the nominal onset, each sign | 25 a seed | tap 0 path, monitor stage and samplers drawn, loads merged |

The first three cycles of every run are held at zero error, because the first reference edges through the buffer come early while the supplies settle. The signs alternate from one cycle to the next. A sampler's decision is read 0.9 of a period after its clock edge, where its output latch still holds it.

## Symptom

The bench does not fit the 150 CPU-s a corner of the verification plan.

| Corner | Seeds | bench_cpu_s |
|---|---|---|
| tt | 1 to 5 | 1201 s |
| ss | 1 | 444 s |
| ff | 1 | 805 s |

From the run times of each deck, a seed takes about 190 s at tt and ss and about 350 s at ff, and the lock, calibration and nominal runs take the rest. Five seeds would therefore take about 1200 s at ss and 2200 s at ff, about 4600 s for the three corners, and twenty seeds about 3.5 times as much. A first version, with three steps either side of the nominal onset (17 cycles a seed), missed seed 1's late onset at tt, which lay below its first step, so the steps were widened to five either side.

## Cause

- A seed deck holds 848 drawn transistors, 288 of them in the six delay stages of the monitor stage and 168 in its two level shifters. With ASAP7's BSIM-CMG models a time point costs about 40 ms of CPU at that size, and a cycle at 2 ps steps is about 170 points.
- Each sign needs its own cycle, since phase 0 has one rising edge a cycle and both samplers read it.
- At ff the step must be 1.25 ps, since 2 ps stops near power-up with "timestep too small", which costs about 60 % more there.

## Fix

Not done within the plan's figure. Shorter runs would need either fewer drawn devices in the monitor stage, or a copy of phase 0 for each sampler so that both signs share a cycle, each copy with the loads of phase 0. Five seeds at ±5 steps are what the bench runs now, and `MONITOR_SEEDS=20` runs seeds 1 to 20.

## Runs

```
MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
MONITOR_SEEDS=1 MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner ss --at fref=4e9
MONITOR_SEEDS=1 MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner ff --at fref=4e9
```

The bench's own bench_cpu_s gives the totals, and the seed times come from the run times of the decks, each ngspice run at close to 100 % of one core. The first version's tt run was stopped in its second seed.
