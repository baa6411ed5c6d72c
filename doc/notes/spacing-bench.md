# Spacing bench in CI

The spacing rows (spacing_4g, spacing_2g5) are measured on the phase generator at lock, on its own regulator, with the chip's loads on the line: the monitor stage, the phase muxes, and a receiver sampler with 1 fF of wire on every phase. The phases are read where the chip delivers them, on phase0 to phase7 after the level shifters and their buffers. Each launch's lock error comes from the detector inputs pd_ref and pd_fb. No node inside the phase generator or its cells is read, so the bench follows the delay stage, level shifter and reference buffer as they change. A line that is not one period long is caught twice: the middle phase (phase4) places each launch's own feedback edge, and the eight spacings of a cycle must add up to one period.

## Sequence

The bench runs once a rate. Every run after the first starts from a saved state, 20 ps before a reference edge, with every node clamped for the operating point.

| Step | Runs | Netlist | Length |
|---|---|---|---|
| Preset level | preset cell and regulator | merged | 2 s of CPU |
| Power-up at the preset | 1, at the code the search expects (7 at 4 GHz, 12 at 2.5 GHz) | merged | 2 ns of settling and three periods |
| Code search at the preset | one a code, from the power-up state | merged | first launch |
| Lock at the search's code | chained, until the lock error is within 1 ps and moves less than 0.3 ps between two launches | merged | two launches, ending on a whole period |
| Sensitivities | 2, at 5 ps either side of lock, from the state at lock | merged | first launch |
| Seeds | one each, a relock beyond 5 ps | unit by unit with the seed's draws | second launch (second and third for the first seed) |

The search's code is the first whose delay at the preset reaches a period, as in the line bench. The next code to run is interpolated between the measured codes, so two to four runs find it. The run at lock gives the systematic part, corrected to zero lock error with the measured sensitivities. Every seed then starts from the state at lock, with its regulator's nodes moved to that seed's own DC levels and its vctrl set for the nominal vreg, as the loop would set it.

Mismatch (15 mV sigma an instance) is drawn in every cell on the phases' path. The monitor stage and the samplers are only loads here, since their offsets act on their own outputs, so they are merged and draw none. They keep their node names, so the saved state sets them. A seed's deck has 1,799 transistors with their own draws and about 700 merged load devices, against 3,098 when every unit drew.

## Settings

| Variable | Default | Use |
|---|---|---|
| SPACING_SEEDS | 5 | seeds 1 to N, from 2 to 20; CI uses 5, the recorded sweep 20 |
| SPACING_WORKERS | 2 | ngspice runs at once, for the sensitivities and the seeds |

`SPACING_SEEDS=20 signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9` runs the 20-seed sweep with the same code. The pool's runs are outside the core that signoff counts for the bench, so SPACING_WORKERS should be set to the cores a run may take.

## Choices that set the cost

- A 2 ps maximum step moved the spacings of the nominal line at tt and 4 GHz by at most 0.09 ps against 1 ps, for 41 % less CPU (power-up to 4.03 ns: 226 s against 380 s).
- A run from a state measures the launch of its first reference edge when nothing but the regulator was moved, which the sensitivities' linearity check confirms (0.04 ps at tt and 4 GHz). A seed's first launch still follows edges that entered the line in the nominal state: seed 1's spacing 0 moved 0.5 ps from its first launch to its second. Seeds are therefore measured on their second launch.
- The power-up settles for 2 ns, not 3 ns. At tt and 4 GHz the lock error was within 2.5 ps of its final value at 1.5 ns and within 0.1 ps at 2.2 ns. The change from the power-up code to the search's code then made the line drift by about 1 ps a launch over the first lock run, which the chained lock runs wait out (three runs at tt and 4 GHz).
- The monitor stage is 511 of the 1,870 devices of the merged deck and the largest share of every run, but it loads the reference buffer's outputs, so it stays.

## Results at tt

Both rates were run with `SPACING_WORKERS=1 signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9` (and `fref=2.5e9`), five seeds, schematic. The 4 GHz run is on commit 7680014 and the 2.5 GHz run on commit 6b69fcd. The later commits change how the code search extrapolates, where the power-up starts and where a cycle's window opens, which at 4 GHz changes neither the runs made (codes 7 and 8) nor the edges taken. Commit 80c8af2, after both runs, measures the reference path again at the search's code for the short runs, which moves their end by up to 14 ps.

| Figure | 4 GHz | 2.5 GHz |
|---|---|---|
| Search's code (delay at the preset) | 8 (262.6 ps) | 13 (444.4 ps) |
| vctrl, vreg at lock | 0.2717 V, 0.496 V | 0.2820 V, 0.517 V |
| Systematic, worst spacing | 5.17 ps | 5.59 ps |
| Worst over seeds 1 to 5 (error_ps, row limit) | 11.68 ps (4 ps), seed 1, spacing 2 | 14.06 ps (6 ps), seed 1, spacing 2 |
| Random sigma of one spacing | 3.42 ps | 5.32 ps |
| Seeds relocked (beyond 5 ps) | 1 (seed 5, 10.5 ps) | 2 (seeds 4 and 5, 13.0 and 14.9 ps) |

The systematic spacings at 4 GHz are −3.11, +5.17, −4.19, +2.94, −2.35, +2.81, −2.12 and +0.82 ps (0→1 to 7→0), within 0.06 ps of the earlier bench's run at 1 ps steps (note Spacing: systematic error alternating from phase to phase). At 2.5 GHz they are −4.42, +5.59, −3.70, +2.32, −0.98, +2.10, −1.05 and +0.12 ps, within 0.15 ps. Seed 1's worst spacing, −11.68 ps on 2→3 at 4 GHz, agrees within 0.1 ps with the same seed in that bench, which ran every seed from a one-period lead over two periods, and at 2.5 GHz seed 1 gives 14.0 ps on 2→3 in both. The sensitivities' linearity was 0.04 ps (0.03 ps at 2.5 GHz), and seed 1's second and third launches agreed within the 0.3 ps allowed at both rates. Both rows stay open, for the causes in the systematic and random notes.

## Cost

| CPU (s) | 4 GHz | 2.5 GHz |
|---|---|---|
| Preset, power-up and code search (search_cpu_s) | 190 | 207 |
| Lock runs and sensitivities (nominal_cpu_s) | 253 | 235 |
| Five seeds with their regulator sweeps (seeds_cpu_s) | 452 | 549 |
| Whole bench (bench_cpu_s) | 895 | 992 |

A corner therefore costs about 1,890 CPU-s for both rates, against the 500 s the plan gives the bench. These figures come from a machine whose eight cores were all busy with other simulations. There a merged power-up of the phase generator (1,870 devices) cost 94 s a simulated ns at 1 ps steps, while the whole DLL (about 1,830 devices, 1 to 2 ps steps) is known to cost 38 s a ns on a free core, so the same bench may cost about 2.5 times less there. That is still above 500 s a corner. The runs ranked by their share at 4 GHz:
- The seeds (half the bench), each a 0.82 ns run of about 2,500 devices. A seed measured on its first launch would cost 30 % less, but that launch is 0.5 ps off.
- The power-up, about 180 s, and the lock runs. The change of code after the power-up makes the line drift, which takes a lock run to settle. At 2.5 GHz, from code 7 to 13 on commit 5f12a9a, the first lock run drifted by 14 ps a launch, the lock took four runs and the bench 1,370 CPU-s (figures within 0.1 ps of the table's). Powered up at code 12, it took two lock runs and 992 CPU-s.
- The monitor stage is in every run.

A code's delay read on the first launch after a change of code depends on the code before it, through the regulator's recovery: code 13 read 444.4 ps after code 7 and 452.6 ps after code 12 (tt, 2.5 GHz). A code whose delay at the preset lies within about 8 ps of a period can therefore be taken wrongly by the search.

We have not run the bench at ss or ff, with the pool of two that CI uses, or with 20 seeds. The delay stage's main and bank devices are to become unit arrays (the design review, R19), which adds devices to every seed's deck.
