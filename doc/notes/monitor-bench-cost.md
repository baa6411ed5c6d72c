# Monitor bench: CPU time past its share of CI

The monitor bench simulates the monitor stage, its two samplers and tap 0 with its clock branch, and drives tap 8 at vreg level from the bench, one edge a reference cycle. Tap 8 reaches phase 0 through its own shifter and buffers with phase 0's loads, so each cycle can hold its own phase error. The plan gives it 150 CPU-s a corner with five seeds at 4 GHz.

## Symptom

The earlier bench stepped a fixed ladder of errors, 1 ps apart, and cost 1,201 CPU-s at tt with five seeds on the cells of that time. On the present cells (delay stage with unit arrays) its seed deck holds 1,906 drawn devices and runs at about 55 CPU-s a simulated ns, so the same ladder would now cost an estimated 2,000 CPU-s at tt. Its nominal ladder also stopped at 15 ps, below the present late onset (monitor-late-onset), so the bench failed at tt.

## Cause

- A simulated ns of the seed deck costs 1,906 devices times about 575 time points, and 88 % of the CPU is the loading of the BSIM-CMG devices, not the matrix. KLU saves 13 % against the default solver.
- The ladder spent 25 cycles a seed, most of them far from either onset, and 3 settle cycles a run. Each cycle tests one sign only, because phase 0 has one rising edge a cycle and both samplers read it.
- The monitor stage alone is 1,196 of the seed deck's devices, most of them unit devices of its six delay stages.

## Fix

Three changes bring the bench to 424 CPU-s at tt, 426 at ss and 848 at ff, where the step is 1.25 ps. That is still three to six times the plan's figure, so the bench stays in make sweeps and out of CI.

- The onset is searched within the run. The deck stops 0.8 of a period after each drive edge, where the drive is flat, reads the sampler of that cycle's sign and sets the next cycle's error through a shift voltage that moves a behavioural drive source. Each sign starts at its centre and moves by 4 ps until its reading changes, then by half the last move. Six cycles a sign bracket the onset within 0.25 ps when it lies within 4 ps of the centre, and within 0.5 ps up to 8 ps away. The nominal run starts at 10 ps and the seeds at the nominal onsets.
- One settle cycle. The first reference edge through the buffer comes 0.1 ps earlier than the later ones, and the second already repeats the third within 0.01 ps, so the line head runs three cycles and the monitor runs one settle cycle.
- The seed decks merge the units in parallel of every drawn cell into one device with the mean of the units' own draws (netlist.merge_drawn). The draws are unchanged, and the mean carries them to first order. The seed deck shrinks from 1,906 to 856 devices, as many as the nominal deck.

A sampler probed within a fraction of a ps of its onset takes up to 100 ps to decide, so its output is still read 0.9 of a period after its clock edge, and each run ends half a period after its last drive edge.

### Merged draws against unit draws

Both at tt, 4 GHz, seeds 1 to 5, on the same lock point, latency and nominal run (schematic). The figures are each onset's (clear, flag] bracket.

| Seed | Late, unit draws | Late, merged | Early, unit draws | Early, merged |
|---|---|---|---|---|
| 1 | 18.60 to 18.91 ps | 18.62 to 18.93 ps | 9.50 to 9.79 ps | 9.48 to 9.77 ps |
| 2 | 19.57 to 19.84 ps | 19.63 to 19.90 ps | 8.64 to 8.88 ps | 8.58 to 8.82 ps |
| 3 | 16.94 to 17.20 ps | 16.94 to 17.20 ps | 9.58 to 9.82 ps | 9.58 to 9.82 ps |
| 4 | 17.95 to 18.22 ps | 17.96 to 18.23 ps | 11.33 to 11.58 ps | 11.03 to 11.32 ps |
| 5 | 17.53 to 17.80 ps | 17.55 to 17.82 ps | 8.22 to 8.45 ps | 8.19 to 8.42 ps |

Nine of the ten brackets move by 0.07 ps or less. Seed 4's early brackets are adjacent rather than overlapping, so that onset moved by between 0.01 and 0.55 ps. The row figures moved from 8.22 to 8.19 ps (onset_min_ps) and from 19.84 to 19.90 ps (onset_max_ps). A seed run took 141 to 175 CPU-s with unit draws and 58 to 70 CPU-s merged.

### Tried and not used

- A 4 ps maximum step aborts the seed deck with "timestep too small" at ref_in, between the 50 ohm source and the reference's kit buffer, at several reference edges (seed 3 at tt, 171 CPU-s before it gave up). On the line head alone 4 ps ran 33 % faster and moved the stage delay by 0.05 ps. The step stays at 2 ps (1.25 ps at ff).
- Slower reference source edges (30 ps instead of 15 ps) did not help. At tt and 4 ps seed 5's deck still stopped four times at ref_in (197 CPU-s). At ff and 2 ps a 1.2 ns cut of the nominal deck ran, but the whole bench then stopped in its calibration run with "timestep too small" inside the kit buffer (xbuffer.n_4_1). With 15 ps edges the ff nominal deck at 2 ps stops at ref_in, so ff stays at 1.25 ps.
- A 3 ps step cut the seed deck's Newton iterations by 20 % and its time points by 27 % against 2 ps over the first ns. Its effect on the onsets was not checked, so it is not used.

## Runs

Each with an empty memo, ULUTAPS_MEMO=$PWD/build/memo-monitor, MONITOR_POOL=1 and ULUTAPS_RUNS=1:

```
signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
signoff sim signoff/ulutaps.toml monitor --corner ss --at fref=4e9
signoff sim signoff/ulutaps.toml monitor --corner ff --at fref=4e9
```

| Corner | Draws | bench_cpu_s | Line head | Calibration and nominal | Seeds |
|---|---|---|---|---|---|
| tt | units | 914 s | 30 s | 90 s | 789 s |
| tt | merged | 424 s | 20 s | 68 s | 332 s |
| ss | merged | 426 s | 24 s | 89 s | 309 s |
| ff | merged | 848 s | 44 s | 150 s | 650 s |

The unit-draw row is the same command on the bench with unit_draws set in monitor_deck. The 4 ps and 3 ps trials ran as copies of the bench's decks with `ngspice -b` and the run folder's start-up file.

## Results

Over seeds 1 to 5 at 4 GHz, merged draws (schematic). Nominal is the run without mismatch, as (clear, flag] brackets.

| Corner | Nominal late | Nominal early | onset_min_ps | onset_max_ps | Sigma late | Sigma early |
|---|---|---|---|---|---|---|
| tt | 17.91 to 19.00 ps | 8.77 to 9.02 ps | 8.19 ps | 19.90 ps | 1.04 ps | 1.11 ps |
| ss | 23.91 to 25.94 ps | 7.72 to 7.97 ps | 6.87 ps | 25.76 ps | 1.35 ps | 1.62 ps |
| ff | 12.86 to 13.13 ps | 9.79 to 10.02 ps | 8.87 ps | 14.43 ps | 0.79 ps | 0.95 ps |

monitor_clear is met at every corner and monitor_flag only at ff, because the late onset lies past 15 ps at tt and ss before any mismatch (monitor-late-onset). No sampler flagged on the wrong sign, and no reading reversed beyond an onset.
