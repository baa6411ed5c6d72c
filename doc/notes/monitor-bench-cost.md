# Monitor bench: CPU time past its share of CI

The monitor bench simulates the monitor stage, its two samplers and tap 0 with its clock branch, and drives tap 8 at vreg level from the bench, one edge a reference cycle. Tap 8 reaches phase 0 through its own shifter and buffers with phase 0's loads, so each cycle can hold its own phase error. The plan gives it 150 CPU-s a corner with five seeds at 4 GHz.

## Symptom

The earlier bench stepped a fixed ladder of errors, 1 ps apart, and cost 1,201 CPU-s at tt with five seeds on the cells of that time. After the first fix below, the CI run of 28e2f1c still took 518, 447 and 843 CPU-s at tt, ss and ff, of which the five seed runs were 1,379 and the nominal and calibration runs 316. A seed run cost about 70 CPU-s at tt and 100 to 140 at ff.

## Cause

- A seed deck held 856 transistors for 13 reference cycles (3.72 ns at 4 GHz). 83 % of its steps sit at the 2 ps maximum, it takes 3.7 Newton iterations a time point, and the model evaluation is 87 % of the CPU (ngspice rusage on seed 1 at tt). The cost is therefore transistors times cycles, at a step the deck cannot raise (monitor-bench-timestep).
- 144 of the 856 transistors are the monitor stage's parallel replicas: three early delay_stage instances on the same nets, and the late replica's two load stages, whose outputs go nowhere. Another 46 are the second guard sampler of each pair, which sees the same inputs as the first.
- The seeds took six cycles a sign with 4 ps first moves, although every seed's onset lay within 2.3 ps of the nominal one.
- At ff the step was 1.25 ps, and the line head runs took 2 ps (1.25 ps at ff) although they hold no sampler.

## Fix

The first pass, which is still in place:

- The onset is searched within the run. The deck stops 0.8 of a period after each drive edge, where the drive is flat, reads the sampler of that cycle's sign and sets the next cycle's error through a shift voltage that moves a behavioural drive source. Each sign starts at its centre, moves by its first step until its reading changes, then by half the last move.
- The seed decks merge the units in parallel of every drawn cell into one device with the mean of the units' own draws (netlist.merge_drawn). Over seeds 1 to 5 at tt this moved nine of ten onset brackets by 0.07 ps or less against unit draws, and the row figures by 0.03 and 0.06 ps.
- A sampler probed within a fraction of a ps of its onset takes up to 100 ps to decide, so its output is read 0.9 of a period after its clock edge.

The second pass:

- netlist.merge_instances merges instances of one cell that see the same nets, apart from nets that only they touch, into one instance of a merged copy with m summed and the draws averaged by m. Without mismatch this is exact. With mismatch it carries the draws to first order, as merge_drawn does for units. It takes the deck from 856 to 666 transistors.
- The seeds start at the nominal onsets with 2 ps moves and five cycles a sign. That closes on an onset within 0.25 ps up to 2 ps from the centre and within 0.5 ps up to 4 ps. A coarser bracket only lowers onset_min_ps and raises onset_max_ps. A seed run now takes 11 cycles (3.22 ns at tt).
- At ff the monitor decks take 1.6 ps, and the line head runs take 4 ps (2 ps at ff). A run stopped by "timestep too small" is run again at the next step (2 ps, or 1.25 ps at ff). No run needed it at any corner.
- Each deck saves only the vectors it reads.

Tried and not kept: probing from the first cycle, without the settle cycle. The search moves on the commanded error, and at ss the first cycle's measured error sat 0.6 ps lower than the later cycles' at the same command (0.10 ps at tt, 0.15 ps at ff). At ss three of the five late brackets then came out 0.77 to 1.06 ps wide. The row figures stayed within 0.01 ps, but only because no row's seed had its bracket end on the first cycle.

Steps checked on the decks of this bench (schematic):

| Change | Effect |
|---|---|
| head at 4 ps against 2 ps, tt, code 9, vreg 0.5188 V | stage delay 31.195 against 31.151 ps, 2.9 against 6.5 s |
| head at 2 ps against 1.25 ps, ff, code 12, vreg 0.5246 V | stage delay 31.272 against 31.262 ps, 5.5 against 12.3 s |
| seed 1 at ff, 1.6 ps against 1.25 ps, same deck | the first three cycles' errors (same commands) +0.04 to +0.07 ps |
| nominal run at ff, 1.6 ps against 1.25 ps, same search | late clock −0.11 ps, early clock −0.03 ps; brackets (14.42, 14.89] against (14.31, 14.86] ps late, (9.77, 10.02] against (9.81, 10.06] ps early |

## Results

Each run with an empty memo and MONITOR_POOL=1, at 4 GHz over seeds 1 to 5 (schematic). CPU figures come from the shared machine, where the load of other runs changes the CPU of one deck by up to about 1.5 times, so the two tt rows marked back to back were run one after the other. The before row repeats the CI run's figures exactly.

| Run | onset_min_ps | onset_max_ps | bench_cpu_s | lock | calibration and nominal | seeds |
|---|---|---|---|---|---|---|
| CI run of 28e2f1c, tt | 8.06 | 20.13 | 518 | | | |
| CI run of 28e2f1c, ss | 7.00 | 26.13 | 447 | | | |
| CI run of 28e2f1c, ff | 9.29 | 15.86 | 843 | | | |
| tt, before (c69e0ca), back to back | 8.06 | 20.13 | 540 | 24 | 91 | 420 |
| tt, after, back to back (seeds without settle cycle) | 8.06 | 20.11 | 372 | 23 | 70 | 273 |
| tt, after | 8.06 | 20.11 | 345 | 27 | 66 | 246 |
| ss, after | 7.00 | 26.13 | 333 | 21 | 53 | 253 |
| ff, after | 9.23 | 15.76 | 489 | 30 | 93 | 360 |

The three "after" rows are the committed bench. At tt every seed bracket lies within 0.06 ps of the CI run's, and at ff within 0.17 ps, most of it the 1.6 ps step. The row figures moved by at most 0.10 ps at every corner. The seeds' 2 ps moves leave wider brackets where a seed lies 2 ps or more from the nominal centre, which happens at ss, where the nominal late bracket is 2 ps wide: seed 3's late bracket is 22.12 to 23.18 ps and seed 4's early one 10.87 to 11.38 ps. That moves onset_late_min_ps at ss by −0.55 ps, onset_early_max_ps by +0.26 ps and the late sigma by +0.11 ps against the CI run. These figures are not rows, and a wider bracket only widens the window that the rows read. No run needed a retry at a smaller step, no sampler flagged on the wrong sign, and no reading reversed beyond an onset.

The bench costs about 1,170 CPU-s over the three corners against 1,808 in the CI run, still about 2.6 times the plan's 150 CPU-s a corner. What is left is about 50 to 70 CPU-s a seed run (666 transistors, 11 cycles at 2 ps) and 55 to 95 for the calibration and nominal runs. Neither a larger step (monitor-bench-timestep) nor fewer transistors without dropping a load or a drawn device is available.

monitor_clear is met at every corner and monitor_flag only at ff, because the late onset lies past 15 ps at tt and ss before any mismatch (monitor-late-onset).

## Runs

```
ULUTAPS_MEMO=/tmp/memo MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
ULUTAPS_MEMO=/tmp/memo MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner ff --at fref=4e9
```

each with the memo folder emptied first, and the same at ss. The row "before" is the same command on a copy of commit c69e0ca. The step trials ran as copies of the bench's decks with `ngspice -b` and the run folder's start-up file, and the rusage figures come from `rusage all` added to a copy of the seed 1 deck.
