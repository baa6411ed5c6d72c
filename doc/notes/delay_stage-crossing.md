# Delay stage at the crossings: span just past 4.3 at ss_cold

## Symptom

The delay stage bench (vreg 0.55 V, stage loaded by the next stage and the tap loads) gives this span of stage delay from code 0 to code 15 with the banks of commit c3299bd:

| Corner | Code 0 | Code 15 | D(15)/D(0) |
|---|---|---|---|
| ss_cold | 25.4 ps | 109.6 ps | 4.32 |
| ff_hot_low | 15.2 ps | 57.7 ps | 3.80 |
| ss_passives_low | 21.6 ps | 88.0 ps | 4.08 |
| ff_passives_high | 17.9 ps | 70.9 ps | 3.96 |

The row delay_stage_span holds the span within 3.6 to 4.3. ss_cold is just past the top. With the banks before that commit (2, 3, 6 and 12 fins on a 2-fin main inverter) the span was 6.2 to 6.8 at all four crossings, as the architecture's Revision 2 found at the three signoff corners.

## Cause

The span grows toward the slow and cold end: ss against ff adds about 0.3 at either passive scale, and ss_cold (−40 °C, passives +20 %) adds another 0.24 over ss_passives_low (125 °C, passives −20 %). The bench holds vreg at 0.55 V, where ss at −40 °C leaves the devices the least overdrive of any corner, so code 15 (the main pair and the always-on stacked pair alone) slows more than code 0 with every bank on. We did not separate the shares of temperature, passives and the stacked devices within the cell.

The row is a stand-in. What the span threatens is the step rule, each step into a held code at most 0.95 of that code's tuning from the preset to vreg 0.60 V, which the line bench checks as the row code_steps at the signoff corners. That bench was not run at the crossings (about an hour a corner), so whether the top steps at ss_cold break the rule is not known.

## Fix

None. The stage is not ours to change. The step table of the line bench at ss_cold would settle it.

## Runs

`make crossings` on an export of commit f2653cd (old banks), and the configuration cut to the changed benches on commit 93da3f8 (`make crossings CROSSINGS_BENCHES=...`).
