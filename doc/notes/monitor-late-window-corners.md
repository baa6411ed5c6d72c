# Monitor: late onset under 5 ps at ff once the held code moved

## Symptom

With the preset cell that leans with temperature, vreg at the preset under the chip's loads at 4 GHz is about 0.494 V at ff, so the search holds code 11 there (it held code 12 near vreg 0.524 V on the previous cell). Over mismatch seeds 1 to 20 at that code the late sampler of seed 8 flagged a held error between 4.92 and 5.19 ps, under the 5 ps of monitor_clear (make monitor on ebb9ad2). Without mismatch the late onset at ff was 6.11 to 6.37 ps.

The CI configuration's five seeds did not show it. The monitor bench then looked for its held code at a fixed vreg of 0.50 V, which at ff picked code 12 and trimmed vreg to about 0.525 V, the previous cell's point.

## Cause

The late clock is set by the late replica of stage 0 on vreg and by what follows it on vdd. Two parts of its lag against clock_ls move between the corners and the codes held there:

- The INVx2 input on each late shifter output was the vdd share of the window. It added 4.5 ps at ff, 5.4 ps at tt and 7.0 ps at ss (nominal runs with and without it, table below), so it alone spread the late onset by 2.5 ps over the corners.
- The rest moves with the held code and vreg. On the kept cell at ff the late onset is 7.62 to 7.89 ps at code 11 and vreg 0.497 V, and 9.07 to 9.36 ps at code 12 and vreg 0.524 V.

Without the INVx2 loads the late onset was 1.6 to 2.1 ps at ff, 3.3 to 3.8 ps at tt and 4.9 to 5.4 ps at ss. The line side (one stage input and 1 fF more than tap 0) was too short to carry the window.

## Fix

The late shifter's outputs carry only the late clock inverter and its dummy, as on the early side. The late replica carries a second dummy stage input (xlate_extra2) and 2 fF in place of 1 fF on each output (C5, C6). The line side is held to T/8 by the loop at every corner, so a lag made of stage inputs is nearly the same in ps at tt, ss and ff at 4 GHz, while a lag made of scaled capacitors grows with cap_scale at ss.

Nominal late onsets at the codes held at 4 GHz (monitor bench runs without mismatch, schematic; tt code 8 at 0.4961 V, ss code 3 at 0.4828 V, ff code 11 at 0.4974 V):

| Late replica and shifter | tt | ss | ff |
|---|---|---|---|
| one INVx2 on each shifter output, 1 stage input and 1 fF more than tap 0 (before) | 8.80 to 9.08 ps | 11.87 to 12.11 ps | 6.11 to 6.37 ps |
| no INVx2, 1 stage input, 1 fF | 3.26 to 3.79 ps | 4.85 to 5.40 ps | 1.57 to 2.06 ps |
| no INVx2, 1 stage input, 3 fF | 8.28 to 8.55 ps | 10.64 to 10.91 ps | not run |
| no INVx2, 2 stage inputs, 2 fF (kept) | 9.38 to 9.63 ps | 10.91 to 11.18 ps | 7.62 to 7.89 ps |
| as kept, 2.5 fF | not run | 12.23 to 12.47 ps | 8.36 to 8.59 ps |
| as kept, with a second dummy multiplexer input | not run | 11.46 to 11.72 ps | 8.13 to 8.36 ps |
| no INVx2, 3 stage inputs, 3 fF | 14.04 to 14.53 ps | 15.54 to 15.80 ps | not run |

The second multiplexer input was also run over twenty seeds: the late onset lay within 7.47 to 12.12, 8.73 to 14.18 and 6.59 to 10.28 ps at tt, ss and ff. That leaves 0.82 ps to monitor_flag at ss, where the late sigma is largest, so the variant without it was kept, which shares the room between the two ends.

The early side is unchanged. Its onset without mismatch is 8.69 to 8.92, 7.56 to 7.81 and 9.80 to 10.05 ps at tt, ss and ff.

## Results

make monitor (seeds 1 to 20, 4 GHz, schematic, doc/monitor.md), before and after the change:

| Corner | Held code | Late onset, before | Early onset, before | Late onset, after | Early onset, after | Late and early sigma, after |
|---|---|---|---|---|---|---|
| tt | 8 | 6.34 to 11.00 ps | 7.68 to 11.65 ps | 6.98 to 11.67 ps | 7.61 to 11.57 ps | 1.07 and 0.86 ps |
| ss | 3 | 9.14 to 14.73 ps | 5.15 to 11.28 ps | 8.22 to 13.61 ps | 5.43 to 11.07 ps | 1.53 and 1.23 ps |
| ff | 11 | 4.92 to 8.25 ps | 8.63 to 11.59 ps | 6.10 to 9.77 ps | 8.62 to 11.57 ps | 0.81 and 0.71 ps |

monitor_clear_20_seeds and monitor_flag_20_seeds are now met at every corner. The smallest room is at ss, 0.43 ps above monitor_clear on the early side (seed 9, on the early replica, which this change did not touch) and 1.39 ps under monitor_flag on the late side. The late sigma at ss, 1.53 ps, is over the plan's 1.2 ps (monitor-sigma in signoff/pending). After the change no sampler flagged on the wrong sign and no reading reversed at any corner.

The monitor stage now draws 279 µA from vreg at tt and 4 GHz against 231 µA (monitor_stage bench, schematic). Under the chip's loads at 4 GHz this lowers vreg at the preset by 0.08, 0.70 and 0.27 mV at tt, ss and ff (the line's preset sweep in the monitor bench), and the held codes stay 8, 3 and 11. make drift on c69668f still meets drift_codes at every corner, with least margins of 0.84, 0.09 and 7.18 ps at tt, ss and ff (doc/drift.md). The tt and ss figures are read at the 125 °C preset, where code 13 (tt) and code 8 (ss), held from −40 °C at 0.735 V, already reach the longest period they are held for, so the bench takes that reading as a lower bound on the slow side and runs nothing under the preset. The last run before the change (commit 2454019) gave 10.9 ps (tt, code 12) and 0.3 ps (ss, code 6); its per-code readings were not kept, so which of its figures were preset readings is not known.

## Runs

```
make monitor                       # ebb9ad2 before the change, 8677186 after (its decks are those of c69668f)
signoff sim signoff/ulutaps.toml monitor --corner ff --at fref=4e9
signoff sim signoff/ulutaps.toml monitor_stage --corner tt --at fref=4e9
```

The variants in the first table were run with the monitor bench's own functions (calibration, nominal search and seeds) on a copy of the cell netlist with the monitor stage replaced, at the held code and vreg that the bench had found.
