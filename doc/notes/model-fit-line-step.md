# Model fit: the line runs' maximum step

## Symptom

With a 5 ps maximum step in place of 2 ps, the fit's preset run at tt (every code at the preset, single edges under the line's own loads) stopped 4.31 ns in, in the first window after power-up, with `doAnalyses: TRAN:  Timestep too small; time = 4.3075e-09, timestep = 6.25e-24: trouble with node "vctrl"`. Known here already gives a line deck at 5 ps as aborting.

## Cause

Not traced. vctrl is driven by a source through 200 ohms into the regulator's input, and the stop comes at the first reference edge after power-up.

## Fix

A 4 ps step runs through at tt and ss. At tt the preset run took 393 s of CPU against 889 s at 2 ps, with 6,228 time points against 12,242, since the maximum step sets the number of points in these decks. Against the 2 ps run, every code's tap 0 to tap 8 delay is 0.20 to 0.50 ps longer (0.03 % at code 15 to 0.30 % at code 0), and the window's mean vreg is 0.03 mV lower to 1.2 mV higher. The fitted D(code) moved by -0.1 to +0.6 %, within the fit's rms error of 0.88 %, and the tt figures stayed where they were.

At ss the same step broke one_period. The fitted code 0 at the preset and a 4 GHz load (vreg 0.454 V, 125 °C) came to 250.8 ps, so it reads late at 4 GHz, the search steps on through the aliases to code 11 at about two periods, and 9 of the 12 cold starts at 4.0 GHz ended in cal_fail (2 in the CI run, with 2 ps). Code 0's margin against a 4 GHz period at ss is thinner than the step's error, which is the search_low row's open item.

The fit's line runs therefore kept 2 ps at first. line.deck_body and line.simulate take the step as an argument, and a run at a step above 2 ps that stops with "timestep too small" is taken again at 2 ps. Since the preset cell went to 13 fins, code 0 at ss has about 20 ps of margin at 4 GHz, and the fit runs at 4 ps (LINE_STEP).

## Runs that stop at 4 ps every time

At ff the 4 ps attempts stopped and every fit run went through only at 2 ps. A stopped deck is not kept in the memo, so each bench that calls the fit at ff (model, loop, spacing and interp, at each rate) paid for the four stops again. The time points that each stored run wrote give its step (about 260 a ns at 4 ps and 510 at 2 ps). In the memo of the CI check run, both stored versions of every ff run at -40 °C (preset, low, high, floor) ran at 2 ps, while the ff end runs at 125 °C ran at 4 ps. At tt the end run at the high supply and -40 °C ran at 2 ps in both versions, and the one at the preset and -40 °C at 4 ps. At ss every run, the -40 °C ends included, ran at 4 ps.

These runs now start at 2 ps (SHORT_STEP_RUNS in ulutaps/model.py): every fit run at ff's own -40 °C, and the tt end run at the high supply and -40 °C, where the line is fastest. The decks that finally run are the same as before, so no figure moves. At tt the model bench's bench_cpu_s had included about 130 s for the stopped attempt beyond the runs its ledger counts. A run elsewhere that stops is still taken again at 2 ps.

## Runs

- The fit alone (`model.fit` at tt with both temperature ends, through a script on the header and netlist that `signoff sim` writes), once with the 2 ps step, once with 5 ps (stopped in line_model_preset) and once with 4 ps. The delays above compare the 2 ps and 4 ps preset runs' line.txt through `line.window_delays`. Schematic.
- `rm -rf build/memo-model-ss && ULUTAPS_MEMO=$PWD/build/memo-model-ss ULUTAPS_RUNS=2 signoff sim signoff/ulutaps.toml model --corner ss` with the 4 ps step: wrong_period_locks 9 of 216, all at 4.0 GHz. Schematic for the fit, model for the starts.
- The steps of the stored runs: the row count of each line.txt in the CI check run's memo over its stop time. Schematic.
- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml model --corner tt` on that memo: bench_cpu_s 341 against 156 s of ngspice runs in its ledger, and then the fit at tt and ff through a script that fails any run missing from the memo, with the new rule: every line run found. Schematic.
