# Preset reference at the crossings: no run at ss_cold, vreg under 0.48 V at ff

## Symptom

With the cell of commit 93da3f8 the preset_reference bench stops at ss_cold (ss, 0.665 V, −40 °C, passives +20 %) 91 ps into the supply ramp, with "timestep too small" at node level, so signoff keeps no value of the preset rows at any corner. The other three runs, from their logs:

| Corner | Preset vctrl | vreg | Move over vdd ±5 %, share of vdd's | Output resistance |
|---|---|---|---|---|
| ff_hot_low | 237 mV | 0.469 V | 0.15 | 1.56 kohm |
| ss_passives_low | 276 mV | 0.513 V | 0.18 | 1.92 kohm |
| ff_passives_high | 255 mV | 0.467 V | 0.09 | 1.42 kohm |

At both ff crossings vreg is under the 0.48 V of the row preset_level, so the row would miss there even with the ss_cold run in place. The level does not follow vdd (the row preset_supply holds).

## Cause

Not found in the time of these runs. The abort comes during the 200 ps supply ramp with uic, before any figure, so it is a start-up convergence failure of the bench at −40 °C and ss rather than a wrong level. The low vreg at ff is the lean built into the cell (down at ff, against the line's fast corner), which at these crossings goes past 0.48 V.

## Fix

None in the cell. Whether 0.467 V at ff still meets search coverage and the step rule is for the line bench at those corners, which was not run.

## Runs

`make crossings CROSSINGS_BENCHES=...` on an export of commit 93da3f8; the table comes from build/crossings_cut/spec/preset_reference/CORNER/run.log.
