# Spacing bench in CI

The spacing rows (spacing_4g, spacing_2g5) are measured on the phase generator at lock, on its own regulator, with the chip's loads on the line: the monitor stage, the phase muxes, and a receiver sampler with 1 fF of wire on every phase. The phases are read where the chip delivers them, on phase0 to phase7 after the level shifters and their buffers. Each launch's lock error comes from the detector inputs pd_ref and pd_fb. No node inside the phase generator or its cells is read, so the bench follows the delay stage, level shifter and reference buffer as they change. A line that is not one period long is caught twice: the middle phase (phase4) places each launch's own feedback edge, and the eight spacings of a cycle must add up to one period.

## Sequence

The line is locked at the code the loop holds, found by the same calls as the loop bench's two runs: the model fitted at the corner's own temperature settles from its preset start, and the line on its regulator runs at three vctrl levels about the model's vctrl (the lock point). These decks are the loop bench's own, so in a build that runs both benches the memo runs them once, and the spacing bench pays only for its own runs. The bench therefore needs the loop bench's cells in its configuration, since the fit runs the pump and the filter.

| Step | Runs | Netlist | Length |
|---|---|---|---|
| Held code and lock point | the loop bench's fit, settling run and lock point | as the loop bench | shared |
| Power-up at the lock point's vctrl, at 4 ps (2 ps at ff) | 1 | merged | 2 ns of settling and two launches whose windows close |
| Lock, after a 4 ps power-up or one off lock | chained, until the lock error is within 1 ps and moves less than 0.3 ps between two launches | merged | two launches, ending on a whole period |
| Sensitivities | 2, at 5 ps either side of lock, from the state at lock | merged | first launch |
| Seeds | one each, a relock beyond 5 ps | the seed's draws, each group of units in parallel on its mean draw, the regulator unit by unit | second launch (second and third for the first seed) |

Every run after the power-up starts from a saved state, 20 ps before a reference edge, with every node clamped for the operating point except those inside the kit cells' parasitic networks, which the operating point sets (note Spacing bench: cost of its own runs). A window closes 1.2 periods after its launch reaches the detector, because spacing 0 ends on phase1 of the next launch. The run at lock gives the systematic part, corrected to zero lock error with the measured sensitivities. Every seed then starts from the state at lock, with its regulator's nodes moved to that seed's own DC levels and its vctrl set for the nominal vreg, as the loop would set it.

Mismatch (15 mV sigma an instance) is drawn in every cell on the phases' path. The monitor stage and the samplers are only loads here, since their offsets act on their own outputs, so they are merged and draw none. They keep their node names, so the saved state sets them.

## Settings

| Variable | Default | Use |
|---|---|---|
| SPACING_SEEDS | 5 | seeds 1 to N, from 2 to 20; CI uses 5, the recorded sweep 20 |
| SPACING_WORKERS | 2 | ngspice runs at once, for the sensitivities and the seeds |
| ULUTAPS_RUNS | 2 | ngspice runs at once in the model's fit |

The pool's runs are outside the core that signoff counts for the bench, so SPACING_WORKERS should be set to the cores a run may take.

## Time step

Every run whose waveform gives a figure takes a 2 ps maximum step. The power-up, which only settles the line, takes 4 ps at tt and ss and is always followed by a lock run at 2 ps, while at ff 4 ps stops it at ref_in (note Spacing bench: cost of its own runs). Earlier a 2 ps step moved the spacings of the nominal line at tt and 4 GHz by at most 0.09 ps against 1 ps. Longer steps were tried on the whole bench at tt and 4 GHz (schematic), each against the 2 ps run of the same commit:
- 5 ps stopped the power-up at 2.41 ns with "Timestep too small ... trouble with node ref_in", as a line deck at 5 ps did before.
- 4 ps ran the power-up in 96 s against 159 s and the sensitivity runs in 21 s against 31 s, but moved the systematic spacings by up to 0.39 ps (spacing 1 from +0.26 to +0.61 ps, spacing 5 from +0.27 to +0.65 ps) and spacing 5's sensitivity to the lock error from 0.114 to 0.021. The sensitivities then missed the run at lock by 0.31 ps, past the 0.3 ps that the bench allows, and the bench stopped. The shift grows about as the square of the step (0.09 ps from 1 to 2 ps, 0.39 ps from 2 to 4 ps), so 3 ps would move the spacings by about 0.15 ps. It has not been run.

The power-up's lock error by launch at 4 ps was −24.1, +2.4, +7.2, +2.7, −0.1, 0.0, +0.7, +0.8 and +0.8 ps at 0.67 to 2.68 ns. It settles only after 2.2 ns, so the settling stays at 2 ns.

## Results

The tt runs were `rm -rf build/memo-spacing && ULUTAPS_MEMO=$PWD/build/memo-spacing SPACING_WORKERS=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml spacing --corner tt --at fref=4e9`, then the same without the `rm -rf` at fref=2.5e9, so the 2.5 GHz run took the fit from the memo and ran its own lock point. The ss run is in the note Spacing at ss (seed 1 still drifting). All are five seeds on the schematic. At tt and 4 GHz the power-up at the lock point was 0.42 ps off lock with its last two launches 0.04 ps apart, so no lock run was needed. At 2.5 GHz its last two launches were 0.40 ps apart and one lock run followed at the same vctrl. At ss the power-up drifted to −3.21 ps and two lock runs followed.

| Figure | tt, 4 GHz | tt, 2.5 GHz | ss, 4 GHz | CI run of 769e451, tt 4 / 2.5 GHz |
|---|---|---|---|---|
| Held code (settling run, model) | 7 | 12 | 1 | |
| vctrl of the lock point, at lock | 0.2676 V, 0.2676 V | 0.2639 V, 0.2639 V | 0.2557 V, 0.2536 V | |
| Worst over seeds 1 to 5 (error_ps) | 2.98 ps, seed 1, spacing 0 | 3.71 ps, seed 1, spacing 0 | stopped at seed 1 | 2.99 / 3.78 ps |
| Systematic, worst spacing (systematic_ps) | 1.19 ps | 1.49 ps | 1.44 ps | 1.24 ps / |
| Random sigma of one spacing (sigma_ps) | 0.96 ps | 1.67 ps | | 0.96 / 1.69 ps |
| Largest seed lock error (lock_error_max_ps) | 1.88 ps | 7.58 ps (2 seeds relocked) | | |

## Cost

The bench's own runs cost 560 CPU-s at tt and 4 GHz (five seeds) and 1,106 CPU-s at ff and 2.5 GHz (seven seed runs) in the CI run of 28e2f1c. With the changes of the note Spacing bench: cost of its own runs they cost 390 CPU-s at tt and 4 GHz (126 s power-up and lock run, 51 s sensitivities, 212 s seeds) and 696 CPU-s at ff and 2.5 GHz, on a busier machine. That note gives the causes, the runs and what was tried.
