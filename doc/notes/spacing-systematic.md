# Spacing: systematic error alternating from phase to phase

## Symptom

With mismatch off, the spacing bench at tt and 4 GHz locks the line at code 8, vctrl 0.2718 V and vreg 0.496 V (lock error −0.04 ps) and finds these spacing errors against T/8 on the phases' rising edges (schematic):

| Spacing | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| Error (ps) | −3.05 | +5.18 | −4.21 | +2.94 | −2.35 | +2.81 | −2.10 | +0.76 |

At 2.5 GHz the line locks at code 13, vctrl 0.2823 V and vreg 0.518 V, and the errors are −4.57, +5.62, −3.68, +2.33, −0.97, +2.08, −1.07 and +0.08 ps in the same order. At ss and 4 GHz (code 4, vreg 0.499 V) they are +0.03, +3.24, −2.89, +1.69, −2.21, +1.83, −1.59 and −0.07 ps. At ff and 4 GHz (code 12, vreg 0.519 V) they are −3.72, +4.86, −3.56, +2.43, −1.31, +2.14, −1.41 and +0.57 ps.

The sign alternates and the size falls along the line. The plan allots 1 ps to the systematic part, and the worst figure is 5.2 ps. The whole transistor loop at tt and 4 GHz gave the same pattern, up to 5.0 ps (signoff/pending). The whole ulutaps deck (with the chip's own samplers and dummy inputs on the phases) gave the same spacings within 0.3 ps at vctrl 0.267 V, so the loads outside the phase generator are not the cause.

## Cause

The phases follow the single-ended rising edge of tap_p, and in this line that edge alternates early and late against the tap_p/tap_n crossing. We re-ran the bench's mismatch-off deck at lock with every tap probed (levels at vreg/2):

| Tap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tap_p rising less tap_n falling (ps) | 7.65 | −3.57 | 6.10 | −2.09 | 4.63 | −1.11 | 3.87 | −0.24 | 2.95 |

A stage's rising output is slower than its falling one (20 to 80 % at tap 4: 30.2 ps rising, 21.0 ps falling), and the rising edge of tap_p comes alternately from the p and the n half of the previous stages. The skew therefore obeys skew(k) = 2.93 ps − 0.845 skew(k−1) within 0.2 ps. It settles at 1.6 ps, and the weak cross-coupled pair (1-fin rvt against a 2-fin main inverter and its banks) removes only 15 % of any deviation a stage. Stage 0 is driven by the reference buffer, whose edges are slower (43 to 47 ps) although its own skew is only −1.0 ps, and it leaves tap 0 with 7.65 ps instead of 1.6 ps. That deviation rings down the line.

The level shifters then switch on the rising input of their NMOS pair, so each phase keeps its tap_p edge. The paths from tap k to its phase agree within 0.4 ps (36.0 to 36.4 ps, tap 8 35.6 ps), and each single-ended tap spacing plus its path difference gives the phase spacing above within 0.05 ps. Measured at the midpoint of the tap_p and tap_n edges, the same taps are spaced within ±0.7 ps of T/8, apart from tap 0 to tap 1 (+1.8 ps, where stage 1 sees stage 0's output edges).

The random part takes the same path. Over the seeds the spacing errors alternate in the same way and reach ±14 ps (seed 6), since mismatch in stage 0, in the buffer's drivers and in each stage's rise and fall shifts the skew, and the line does not damp it.

## Fix

Two of the three changes named here are drawn (notes Level shifter: phases at the tap crossing, and Delay stage: cross-coupled pair and unit arrays):
- Each level shifter is a ratioed inverter on each tap with a latch between the sides, so a phase's rising edge weighs tap_p rising and tap_n falling about 0.56 : 0.41 instead of 1 : 0.
- The delay stage's cross-coupled pair is six 1-fin units a device, and the always-on stacked pair is doubled so that the top code step stays at 1.26.

With mismatch off, a scratch copy of the spacing bench (one ngspice process, three seeds) at tt and 4 GHz locks at code 8, vctrl 0.2778 V and vreg 0.506 V (0.496 V before), and gives (schematic):

| Spacing | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| Error (ps) | +1.87 | +0.06 | −0.40 | −0.59 | +0.13 | +0.17 | −0.28 | −0.96 |

The alternation is gone, and the worst systematic error is 1.87 ps against 5.2 ps, still above the 1 ps allotted. We re-ran its lock deck with every tap probed:

| Tap | in | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| tap_p rising less tap_n falling (ps) | −0.82 | 7.56 | 3.00 | 4.40 | 3.89 | 3.68 | 4.20 | 3.92 | 4.07 | 3.62 |

A skew now settles within two stages (about −0.35 of a deviation is left after a stage), but stage 0 still leaves tap 0 with 7.6 ps against 4.0 ps, and tap 0 to tap 1 at the crossings is 2.06 ps long. With the reference buffer's last pair redrawn so that stage 0 sees a stage's own edges (note Reference buffer skew, section Stage 0 left tap 0 with twice a tap's skew), the same deck gives:

| Spacing | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| Error (ps) | +1.26 | +0.26 | −0.42 | −0.47 | +0.24 | +0.26 | −0.26 | −0.87 |

The worst is 1.26 ps against the 1 ps allotted. Tap 0 to tap 1 is still 0.52 ps long at the crossings and stage 8 is about 0.5 ps short, and we have not found why. Halving the 6 fF dummy load on stage 9 moved spacing 7→0 by less than 0.01 ps, so that load is not the cause. These figures come from the lock deck with the corrected lock error (−0.65 ps) taken out by the bench's slopes, not from a new run of the bench, and the seeds were not rerun on the new buffer.

## Runs

- `signoff sim build/scratch/stage.toml stage_spacing --corner tt --at fref=4e9` with STAGE_SEEDS="1 2 3": a scratch configuration whose one bench runs the spacing bench's own measure with one worker and three seeds, on commit 73bf351's cells (2,674 CPU-s).
- Its nominal_lock0 deck re-run with every tap probed (`build/scratch/buffer/run.py`), for the skew table.

- `signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9`, the same at 2.5 GHz, and at ss and ff at 4 GHz (their mismatch-off runs).
- The lock0 deck of that run with every tap_p, tap_n, shifter output and the line input written out, re-run with `ngspice -b`, for the skew table and the edge rates.
- The same re-run deck with NX1 to NX4 at 3 and 6 fins in the delay stage's definition (scratch copies, run with `ngspice -b`).
- A deck like the bench's with the whole ulutaps level in place of the phase generator and the pump held off, at vctrl 0.267 V, against the bench's deck at the same vctrl, for the comparison of loads.
