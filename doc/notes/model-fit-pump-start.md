# Model fit: the pump's locked charge and the pulses' start

## Symptom

To save CPU, the pump fit's held pumps were cut from 8 ns to 3 ns before the locked pulses. The held currents had settled to within 0.3 % by 1 ns, and i0 and i1 moved by less than 0.2 %. The locked charge a cycle did move, though. With the 3 ns start, q0 went from 0.010 to -0.003 fC at -40 °C, from 0.007 to -0.010 fC at 25 °C and from -0.001 to -0.020 fC at 125 °C, and q1 from -0.41 to -0.54 fC/V at 25 °C. In the model the static error is about -q/Ich, so 0.02 fC against 20 µA is 1 ps. The model bench at tt gave drift_error_ps 1.22 with the 3 ns start, against 1.85 with the 8 ns start (and in the CI run).

## Cause

The locked pumps (up and down pulses from kit inverters, vctrl held by a source) have not settled at 3 ns, so the first cycles' charge differs. We have not found which of their nodes is slow.

## Fix

The locked pulses keep their 8 ns start (PULSE_START in ulutaps/model.py). The held pumps now run in a deck of their own that stops at 3 ns and is read from 1 to 2.9 ns, where their currents lie within 0.1 to 0.3 % of the 6 to 7.9 ns values at every corner and temperature (the CI check run's pump runs), and the locked pumps keep the 8 ns start in a second deck. The two decks took 37 to 41 s at tt against 70 to 75 s for the one deck, q0 kept its value to 0.0001 fC, drift_error_ps at tt went from 1.3933 to 1.3945, and the settling runs of the loop, spacing and interp benches held the same codes at every corner and rate end (model, on the new pump fits). The pump runs cost 40 to 42 s each at tt with the 3 ns start and 75 to 92 s with 8 ns. Whether 8 ns is itself settled has not been checked; a run with a 12 ns start would show it.

## Runs

- The fit alone at tt through a script on the header and netlist that `signoff sim` writes, with the 8 ns start (2 ps line step) and with the 3 ns start (4 ps line step); q0 and q1 above. Schematic.
- `ULUTAPS_MEMO=$PWD/build/memo-model ULUTAPS_RUNS=2 signoff sim signoff/ulutaps.toml model --corner tt` with the 3 ns start: drift_error_ps 1.22. Model.
- The drift runs on the 2 ps fit with the 8 ns start: drift_error_ps 1.85. Model.
