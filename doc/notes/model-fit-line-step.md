# Model fit: the line runs' maximum step

## Symptom

With a 5 ps maximum step in place of 2 ps, the fit's preset run at tt (every code at the preset, single edges under the line's own loads) stopped 4.31 ns in, in the first window after power-up, with `doAnalyses: TRAN:  Timestep too small; time = 4.3075e-09, timestep = 6.25e-24: trouble with node "vctrl"`. Known here already gives a line deck at 5 ps as aborting.

## Cause

Not traced. vctrl is driven by a source through 200 ohms into the regulator's input, and the stop comes at the first reference edge after power-up.

## Fix

The fit's line runs take a 4 ps maximum step (LINE_STEP in ulutaps/model.py). A run that still stops with "timestep too small" is taken again at the line bench's 2 ps. The line bench's own decks keep 2 ps.

At tt the 4 ps preset run took 393 s of CPU against 889 s at 2 ps, with 6,228 time points against 12,242, since the maximum step sets the number of points in these decks. Against the 2 ps run, every code's tap 0 to tap 8 delay is 0.20 to 0.50 ps longer (0.03 % at code 15 to 0.30 % at code 0), and the window's mean vreg is 0.03 mV lower to 1.2 mV higher. The fit's rms error at 2 ps is 0.88 %, so these shifts are within it. They move the code boundaries, and with them the rates of the cold starts and of the bandwidth runs, by at most 0.3 %.

## Runs

- The fit alone (`model.fit` at tt with both temperature ends, through a script on the header and netlist that `signoff sim` writes), once with the 2 ps step and once with 5 ps; the 5 ps run stopped in line_model_preset. Schematic.
- The same with 4 ps; the delays above compare the two preset runs' line.txt through `line.window_delays`. Schematic.
