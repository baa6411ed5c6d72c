# Spacing bench: cost of its own runs

## Symptom

In the CI run of 28e2f1c the spacing bench's own runs (power-up, lock runs, sensitivities and seeds, leaving out the shared fit and lock point) took about 3,920 CPU-s over the five corner-rate configurations that ran, against the plan's 500 a corner for both rates:

| CPU (s), CI run of 28e2f1c | tt, 4 GHz | tt, 2.5 GHz | ss, 4 GHz | ff, 4 GHz | ff, 2.5 GHz |
|---|---|---|---|---|---|---|---|
| Power-up | 130 | 166 | 129 | 173 | 213 |
| Lock runs | | | 101 (2) | | |
| Sensitivities (above and below) | 57 | 67 | 58 | 84 | 93 |
| Seeds (runs) | 372 (5) | 668 (7) | 359 (5) | 452 (5) | 799 (7) |

ss at 2.5 GHz stopped in the loop bench's lock point before any of these runs. After the changes below the same five configurations took 2,624 CPU-s on a busier machine (Results), still five times the plan's figure.

## Cause

- Every run after the power-up starts from a saved state, with each of its 5,400 nodes clamped by `.ic` for the operating point. ngspice clears the matrix row of every clamped node with a search over all nodes, so this operating point took 9 s of CPU (merged deck) and 19 s (seed deck) in three Newton iterations, whatever the length of the run, and three times that while the machine was at its busiest. A 40 ps cut of seed 2's deck took 25 s, of which 6 s was the transient.
- A seed deck holds every unit of every array as its own device: 3,329 devices against 1,707 in the merged nominal deck.
- At 2.5 GHz two of the five seeds end 5.6 to 8.1 ps off lock, past the 5 ps up to which the lock correction is trusted, so each runs again at a corrected vctrl (seven seed runs). The seeds' lines run slow on average at the nominal vreg, by +1.3 ps at tt and 4 GHz and +3.2 ps at tt and 2.5 GHz, and the spread grows with the line's delay.
- Every run takes a 2 ps step, and a seed runs two launches (three for seed 1), since a seed's first launch reads spacing 0 higher than its second (below).

## Fix

- The nodes inside the kit cells' extracted parasitic networks (3,070 of the 5,400, under the instances `x_PM_*`) are left to the operating point, and every deck takes KLU. With both, the 40 ps cut of the sensitivity deck took 5.2 s against 11.7 s run just before it, and the operating point placed the nodes left out within 29 uV of their saved levels. Seed 2's whole deck at tt and 4 GHz gave the same lock error and spacings to 0.001 ps.
- A seed's units in parallel run as one device with the mean of their own draws (netlist.merge_drawn, as in the monitor bench). The draws themselves are unchanged. The regulator keeps every unit, since its offset is a difference of currents, where the mean's second-order error is as large as its first-order term (note Mismatch runs: units in parallel kept apart), and its own DC sweep, which sets the seed's vctrl, draws the same units. Seed 2's deck at tt and 4 GHz ran in 41 s against 94 s with every unit (both with the two changes above), with its corrected spacings within 0.06 ps. Run back to back, the CI run's seed 2 deck took 85 s and the present one 33 s, and the CI run's sensitivity deck 35 s against 29 s.
- At tt and ss the power-up, which only settles the line, takes a 4 ps step, and one lock run at 2 ps from its state always follows. The figures come from the 2 ps runs only. A power-up that stops at 4 ps runs again at 2 ps. At ff the power-up keeps 2 ps, since line decks stop at 4 ps there (note Line bench: the rate decks' maximum step). The 4 ps power-up costs about 60 % of the 2 ps one.

## Results

The runs were made with the memo of a CI check run of the present code hard-linked into a folder of their own, so the shared fit and lock point came from it and every spacing deck ran. tt and ss at 4 GHz are on commit dacb062, tt at 2.5 GHz and ff at 4 GHz on f642c0a, and ff at 2.5 GHz on b89cba0, with the same decks at ff. The machine ran seven to eight other ngspice runs at the same time, which moved the CPU of one deck by up to 70 % from one run to the next (seed 2's merged deck took 41 s alone and 71 s inside a bench run), so the CPU figures compare only roughly with the CI run's.

| Figure (schematic) | tt, 4 GHz, CI | tt, 4 GHz, now | ss, 4 GHz, CI | ss, 4 GHz, now | ff, 2.5 GHz, CI | ff, 2.5 GHz, now | tt, 2.5 GHz, CI | tt, 2.5 GHz, now | ff, 4 GHz, CI | ff, 4 GHz, now |
|---|---|---|---|---|---|---|---|---|---|---|
| error_ps | 2.901 | 2.893 | 3.567 | 3.568 | 5.623 | 5.577 | 4.110 | 4.089 | 2.307 | 2.293 |
| systematic_ps | 1.135 | 1.144 | 1.385 | 1.392 | 1.087 | 1.087 | 1.274 | 1.325 | 0.934 | 0.934 |
| sigma_ps | 0.916 | 0.911 | 1.066 | 1.059 | 2.383 | 2.369 | 1.741 | 1.727 | 1.007 | 1.001 |
| linearity_ps | 0.113 | 0.121 | 0.010 | 0.010 | 0.077 | 0.077 | 0.088 | 0.039 | 0.080 | 0.080 |
| Largest move of a seed's spacing |  | 0.06 ps |  | 0.06 ps |  | 0.14 ps (seed 1, spacing 6) |  | 0.09 ps |  | 0.04 ps |
| Power-up and lock runs, CPU (s) | 130 | 87 + 40 | 129 + 101 | 82 + 104 | 213 | 176 | 166 | 112 + 63 | 173 | 149 |
| Sensitivities, CPU (s) | 57 | 51 | 58 | 62 | 93 | 79 | 67 | 72 | 84 | 55 |
| Seeds, CPU (s) (runs) | 372 (5) | 212 (5) | 359 (5) | 186 (5) | 799 (7) | 441 (7) | 668 (7) | 426 (7) | 452 (5) | 228 (5) |
| Own runs, CPU (s) | 560 | 390 | 647 | 433 | 1,106 | 696 | 900 | 672 | 709 | 433 |

The merged draws move each seed's lock error by up to 0.23 ps (ff, 2.5 GHz), which the correction then takes out. The 4 ps power-up ran at tt and ss, and its lock errors by launch were within 0.4 ps of the 2 ps power-up's at ss (−2.05 to −3.01 ps against −2.18 to −3.08 ps). At tt and 4 GHz it ended 0.37 ps off lock, so the one lock run it always takes was the only one, and at ss the two lock runs of the CI run remained. At tt and 2.5 GHz the CI run's 2 ps power-up was still moving by 0.25 ps a launch when it was read, and the lock run now gives systematic_ps 0.05 ps higher, so there the 4 ps power-up and its lock run cost about what the 2 ps power-up did.

## Tried and not used

- Seeds measured on their first launch only, a third of a seed run less. At tt and 4 GHz spacing 0 of the first launch read 0.06 to 0.16 ps above the second launch's in every seed, and 0.36 ps for seed 1 at ss and 4 GHz, which is the worst seed there. Seed 1 sets error_ps at every corner, so the bench still measures the second launch.
- Fewer relocks at 2.5 GHz. At ff and 2.5 GHz the correction of seeds 4 and 5 from 8.1 ps off lock came within 0.17 ps of their relocked runs on spacings 1 to 7 but 0.35 ps off on spacing 0. A correction with the curvature that the two sensitivity runs show moved those spacings by less than 0.2 ps and did not close the gap. The relocked runs themselves drift by 0.2 to 0.5 ps of lock error from one launch to the next, so neither run is clearly the better one, and the 5 ps limit stays.
- A 4 ps power-up at ff. The CI run's power-up deck at ff and 2.5 GHz, run at 4 ps with KLU, stopped at 0.789 ns with "Timestep too small ... trouble with node ref_in" after 45 s of CPU, where the reference's edges from the 50 ohm source reach the kit buffer, as in the held loop (note Loop bench at ff: transient stops in a guard sampler), so ff keeps 2 ps. At 3 ps the same deck ran through in 157 s of CPU, against 176 s for the 2 ps power-up in the ff bench run, which leaves too little to pay for the lock run at 2 ps that a coarse power-up needs (about 58 s at 2.5 GHz).

## Runs

- `rm -rf build/memo-h1 && cp -al build/memo build/memo-h1 && ULUTAPS_MEMO=$PWD/build/memo-h1 SPACING_WORKERS=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9` (commit b89cba0), and the same with build/memo-h2 at `--corner ff --at fref=2.5e9`.
- The same on commit dacb062 with build/memo-h3 at `--corner tt --at fref=4e9` and build/memo-h4 at `--corner ss --at fref=4e9`, and on f642c0a with build/memo-h5 at `--corner tt --at fref=2.5e9` and build/memo-h6 at `--corner ff --at fref=4e9`.
- The CI run's seed 2 and sensitivity decks at tt and 4 GHz, cut to 40 ps or whole, run with `ngspice -b` in build/scratch with the solver, the clamped nodes or the merged draws changed, for the operating point and per-deck figures.
- The CI run's power-up deck at ff and 2.5 GHz with the step set to 4 ps or 3 ps and KLU, run with `ngspice -b` in build/scratch.
- The CI run's seed 4 and 5 runs and their relocked runs at tt and ff, 2.5 GHz, read again with the bench's own measure and slopes for the relock comparison.
