# Level shifter at the crossings: the floor copy stops the bench at ss_cold

## Symptom

At ss_cold (ss, 0.665 V, −40 °C, passives +20 %) the level_shifter bench gives no value, so the three duty rows of the crossings have no value at any corner. signoff voids the run because measures of the copy at vreg 0.40 V (the floor copy) found nothing, and it keeps no value of a row once one of its runs is void.

The copies inside the lock band work in that run. Their duty error added by the shifter, from the run's log:

| Copy | vreg | Stage delay | Own duty error |
|---|---|---|---|
| low | 0.45 V | 40.0 ps | 0.006 ps |
| mid | 0.55 V | 30.1 ps | 0.609 ps |
| high | 0.62 V | 27.2 ps | 0.703 ps |

At the other three crossings every copy, the floor included, stays within ±1.7 ps.

## Cause

The floor copy's input is a tap of delay stages at code 9 on vreg 0.40 V. At ss and −40 °C that is close to the threshold of the stage's devices, and the tap no longer swings through half of vreg within the measured cycles at 4 GHz (`in_rise`, `in_next`, `stage_out`, `in_edge_rise` and `in_edge_fall` of the floor copy find no crossing). The shifter is not the cause. With the delay stage of commit f2653cd the floor tap still crossed half of vreg, with a stage delay of 238 ps, but missed its 20 and 80 % points in the window, and the shifter's output fell 230 ps after its input.

vreg 0.40 V is below the lock band (0.50 to 0.60 V) and below the preset (about 0.50 V), so the line never runs there in lock or in the search. It can be reached only for a moment, for example while vctrl sags under the preset.

## Fix

None in the cell. The floor copy belongs to the bench, which we did not change. Until it prints its figures so that a dead floor copy no longer voids the band copies at this corner, the duty rows stay unmet at every crossing in the record.

## Runs

`make crossings` on an export of commit f2653cd, and the configuration cut to the changed benches on commit 93da3f8 (`make crossings CROSSINGS_BENCHES=...`), corner ss_cold. The table comes from the log of the void run of 93da3f8, build/crossings_cut/spec/level_shifter/ss_cold/run.log.
