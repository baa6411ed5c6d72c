# Monitor stage at the crossings: the window moves with passives and temperature

## Symptom

The monitor rows of the crossings hold each offset of the early and late clocks from the tap 0 clock within 8.6 to 11.4 ps (the design review, R16). With the replicas of commit f2653cd (capacitor loads of 1.8 fF and 12.5 fF, code 11 held, vreg 0.55 V) every offset misses at every crossing:

| Corner | Early lead, rise / fall | Late lag, rise / fall | Stage delay | Late lag over stage delay |
|---|---|---|---|---|
| ss_cold | 19.7 / 18.4 ps | 23.9 / 25.0 ps | 41.7 ps | 0.59 |
| ff_hot_low | 13.9 / 12.8 ps | 6.7 / 7.5 ps | 26.5 ps | 0.27 |
| ss_passives_low | 18.3 / 17.1 ps | 12.3 / 13.8 ps | 37.1 ps | 0.35 |
| ff_passives_high | 14.7 / 13.7 ps | 15.7 / 15.7 ps | 29.1 ps | 0.54 |

With the replicas of commit 4cb227d (delay_stage instances, the bench trimming vreg until the stage delay is T/8), ss_cold held code 4 at vreg 0.507 V and gave leads of 7.3 and 6.5 ps and lags of 8.3 and 8.3 ps, all below the window. The run of that cell at the other three crossings was stopped when the cell changed again (commit 2b61b9f), and the last cell was not run at the crossings.

## Cause

For the cell of f2653cd the late lag, as a share of the stage delay, follows cap_scale and temperature. At the signoff corners it was 0.40 (ss, 125 °C, passives +20 %) and 0.36 (ff, −40 °C, passives −20 %). Passives +20 % at ff and −40 °C raise it to 0.54, and −40 °C at ss raises it to 0.59, while passives −20 % at ss and 125 °C lower it to 0.35. The late replica is loaded by a 12.5 fF capacitor that scales with cap_scale, while tap 0 carries mostly gate capacitance that does not, which is the case of R16. The late lag alone spreads from 0.27 to 0.59 of a stage delay at the crossings, 8.4 to 18.4 ps at the 31.25 ps of lock, several times the 2.8 ps window, so no single trim of that cell holds at every corner.

The later cells load each replica with a dummy stage input and the same mix of loads as tap 0 (R16). The one crossing run of 4cb227d shows the window much closer to its place, with the offsets 0.3 to 2.1 ps short of 8.6 ps at ss_cold.

## Fix

None in this note, since the cell changed twice during the crossing runs. The crossing rows stand as they are, and the rows of the record come from commit f2653cd until the crossings are run on the last cell (`make crossings CROSSINGS_BENCHES=monitor_stage` after a whole run, about 15 minutes a corner).

## Runs

`make crossings` on an export of commit f2653cd; `signoff run` of the configuration cut to monitor_stage on commit 5b6db97 (with the cell of 4cb227d), stopped after ss_cold; the same on commit 3e300a7 (with the cell of 2b61b9f), stopped before its first corner ended.
