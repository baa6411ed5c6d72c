# Spacing: random part from the delay stages

## Symptom

Over seeds 1 to 20 at tt and 4 GHz the spacing bench finds a worst spacing error of 15.0 ps (seed 6, phase1 to phase2) against 4 ps, and a random sigma of one spacing of 4.16 ps against the 0.9 ps the plan allots (schematic). Each spacing's own sigma over the seeds falls along the line:

| Spacing | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| Sigma (ps) | 5.22 | 4.75 | 4.68 | 4.86 | 4.10 | 3.70 | 3.11 | 3.08 |

At 2.5 GHz (code 13) the worst error is 14.0 ps (seed 1, phase2 to phase3) against 6 ps, and the sigma 4.80 ps against 1.5 ps, with the spacings' own sigmas from 3.68 to 5.92 ps. At 4 GHz the worst error is 19.7 ps at ss (seed 6, phase5 to phase6) and 10.7 ps at ff (seed 1, phase2 to phase3), with sigmas of 5.47 and 3.14 ps.

Within a seed the random part alternates in sign from spacing to spacing, as the systematic part does (note Spacing: systematic error alternating from phase to phase).

## Cause

The random part comes mostly from the delay stages. We re-ran seed 1 with its draws kept in one kind of cell only, the regulator's draws always kept so that its vctrl still holds the line near lock. The random part is the corrected spacing error less the mismatch-off one:

| Draws kept in | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| every cell | −1.51 | +3.15 | −7.57 | +6.70 | −5.42 | +4.79 | −4.77 | +4.54 |
| delay stages | +0.47 | +0.93 | −5.90 | +4.88 | −4.00 | +3.19 | −4.05 | +4.49 |
| level shifters | −0.54 | +0.63 | −0.05 | −0.06 | −0.15 | +0.43 | +0.69 | −0.93 |

Mismatch in a stage changes its balance of rising and falling delay, and so the skew between tap_p and tap_n behind it. The weak cross-coupled pair removes only 15 % of a skew a stage, so each stage's random skew rings down the line, and the phases, which follow the single-ended tap_p edge, take it. The level shifters' unit arrays keep their own share below 1 ps, as the review (R8) intended. The rest (up to 1.9 ps, also alternating) lies in the reference buffer and the kit inverters, which we did not separate.

## Fix

The fixes named in the systematic note are drawn: level shifters that weigh both taps, a cross-coupled pair of six 1-fin units, and the stage's main and bank devices as unit arrays, each drawing its own offset. Over seeds 1 to 3 at tt and 4 GHz (scratch copy of the bench, schematic) the worst error is 3.60 ps (seed 1, phase0 to phase1) and the random sigma of one spacing 0.99 ps, against 15.0 ps and 4.16 ps over 20 seeds before:

| Spacing | 0→1 | 1→2 | 2→3 | 3→4 | 4→5 | 5→6 | 6→7 | 7→0 |
|---|---|---|---|---|---|---|---|---|
| Sigma over 3 seeds (ps) | 1.11 | 0.73 | 0.45 | 0.19 | 0.16 | 1.41 | 1.05 | 1.38 |

Three seeds only bound the sigma loosely. With the systematic 1.87 ps and the bench's 3.4 sigma, 20 seeds would give about 5.2 ps, so spacing_4g stays open until the 20-seed run. The sigma is still above the 0.9 ps allotted.

## Runs

- `signoff sim build/scratch/stage.toml stage_spacing --corner tt --at fref=4e9` with STAGE_SEEDS="1 2 3" (note Spacing: systematic error alternating from phase to phase), seeds 1 to 3 in 782 CPU-s.

- `signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9`, the same at 2.5 GHz, and at ss and ff at 4 GHz, for the figures.
- Seed 1's deck from a run of the same bench code at tt and 4 GHz, re-run with `ngspice -b` with delvtrand set to 0 in every subcircuit copy except the delay stages (or the level shifters) and the regulator, then measured with the bench's own correction and slopes.
