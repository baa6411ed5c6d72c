# Model fit: KLU on the line runs

## Symptom

With `.options klu` in the fit's line decks, the tt end run at -40 °C and the high supply (line_model_end_high_-40, 4.8 ns at 2 ps) had used 19 minutes of CPU without finishing when it was stopped. With the default solver it takes 137 to 145 s. The same change had taken the tt floor run from 105.4 to 86.5 s of CPU, with every tap 0 and tap 8 edge within 0.001 ps.

## Cause

Not traced. This run is the one at tt that also stops at a 4 ps step (model-fit-line-step), and the line is fastest there.

## Fix

The fit's line runs keep the default solver. The pump decks, which are small and ran through on KLU at every temperature at tt, keep it.

## Runs

- `rm -rf build/memo-new && ULUTAPS_MEMO=$PWD/build/memo-new ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml model --corner tt` with KLU in the line decks, stopped by hand in line_model_end_high_-40. Before that the other fit runs took 448 s (preset), 159 s (low), 152 s (high), 90 s (floor) and 139 s (end preset at -40 °C) on a machine that had every core busy, about as much as the default solver in the CI check run. Schematic.
- The CI check run's line_model_floor deck at tt run with `ngspice -b` on each solver, one after the other on the same loaded machine: 105.4 and 86.5 s. Schematic.
