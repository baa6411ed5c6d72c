# Rail flags at the crossings: no operating point at ff_passives_high

## Symptom

At ff_passives_high (ff, 0.735 V, −40 °C, passives +20 %) the rail_flags bench stops before its transient: dynamic gmin, true gmin and source stepping all fail, the transient operating point fails with "timestep too small" and ngspice names node ladder_high. No figure is printed, and signoff then keeps no value of the rail_flags row at any corner. At the other three crossings both flags rise and clear inside their windows:

| Corner | rail_low on / off (share of vdd) | rail_high on / off (share of vdd) | rail_flags |
|---|---|---|---|
| ss_cold | 0.0998 / 0.1025 | 0.9028 / 0.9010 | 1 |
| ff_hot_low | 0.0998 / 0.1025 | 0.9028 / 0.9010 | 1 |
| ss_passives_low | 0.0998 / 0.1025 | 0.9028 / 0.8980 | 1 |
| ff_passives_high, ramped copy | 0.0974 / 0.1006 | 0.9030 / 0.8990 | 1 |

## Cause

The bench starts from a DC operating point, where most of our benches ramp their supplies and start with uic. With the kit buffer on lclk, both samplers' floating latch nodes and the ladder's 100 fF taps, the Newton iteration does not converge at this corner, although it does at ff with the passives 20 % low. This is the kind of failure that the interpolator bench met at ff (see the note Operating point at ff and −40 °C), not a fault of the comparators or the ladder.

## Fix

Not applied to the bench. A copy of the deck that signoff wrote for this corner, with vdd ramped from zero in 200 ps, the transient started with uic and the supply read at the end of the run instead of at time zero, runs through and gives rail_low on and off at 0.0974 and 0.1006 of vdd, rail_high on and off at 0.9030 and 0.8990 of vdd, no false flag and rail_flags = 1. Its kickback figures are not valid, since they are taken against the taps' values at time zero. The same ramped start in the bench itself would close this case.

## Runs

`make crossings` on an export of commit f2653cd (the rail_flags bench and its cells are the same at the last commit run). The ramped copy was run with `ngspice -b` in build/h6_crossings/rail_flags_ffph on the deck that signoff wrote.
