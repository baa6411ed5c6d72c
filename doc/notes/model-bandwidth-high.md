# Model: loop bandwidth above the window at tt

## Symptom

The model bench at tt gives bw_ratio_max = 0.134 and bw_ratio_min = 0.061, against the specification's window of 0.02 to 0.05. Every held code in band is above 0.05. The ratio falls with the code, from 0.134 at code 8 (4.0 GHz) to 0.061 at code 13 (2.5 to 2.63 GHz). At ss it is 0.073 to 0.132.

| Code | fref (GHz) | BW / fref |
|---|---|---|
| 8 | 3.98 to 4.00 | 0.133 to 0.134 |
| 9 | 3.68 to 3.94 | 0.100 to 0.111 |
| 10 | 3.36 to 3.64 | 0.099 to 0.103 |
| 11 | 3.03 to 3.33 | 0.074 to 0.081 |
| 12 | 2.65 to 3.00 | 0.077 to 0.091 |
| 13 | 2.50 to 2.63 | 0.061 to 0.065 |

## Cause

The loop gain per cycle is g = Ich·G·(tau·S/vreg)/CL. At code 8 and 4 GHz the fitted blocks give Ich = 20 µA at vreg 0.49 V, G = 1.78, S = 2.07 at the new preset (the line is steeper at vreg 0.50 V than at 0.56 V, where the first loop locked), and CL = 85 fF, so g is about 0.42, twice the planned 0.20.

With g that high the regulator's pole (an equivalent 164 ps at tt) is no longer far from the loop. The product of the loop's rate g·fref and the pole is 0.28, above the 0.25 at which the two poles meet, so the step response rings and decays at about 1/(2·164 ps). This doubles the figure against g/2π alone and is why the top codes are furthest out.

D/CL itself spreads only 1.21 over the codes in band (2.83 ns/pF at code 8 to 2.34 at code 13), so the filter's weights still follow the resized line. The 2.2:1 spread of the figure comes from the pole: the higher the rate, the larger g·fref against the pole, and the more the ringing lifts the decay rate.

## Fix

The charge pump has since been resized for 15.6 µA at tt (a loop gain near 0.2 a cycle) and the filter's weights refitted over the codes in band at three corners, so the figures above are from the cells before that, and the model bench must be run again on the new ones. Halving the pump current (about 10 µA at the preset) brings the tt model inside the window: the same bandwidth runs with the fitted pump currents halved give 0.028 (code 13, 2.61 GHz) to 0.040 (code 10, 3.38 GHz). The spread closes from 2.2:1 to 1.46:1 because the pole's lift shrinks as g falls. Code 8, held only from 3.98 to 4.0 GHz, fell outside these runs (their ends sit 1 % inside each code's range), and it was the highest before, so it must be checked first on the new pump. The slow and fast corners still have to be run on the new pump. The regulator's pole must stay below a quarter of a loop time constant at the highest code and rate, or the loop rings again. The model bench prints every code's figure (bw_ratio_bandwidth_code*), so the new pump current can be checked against it directly.

## Runs

- `signoff sim signoff/ulutaps.toml model --corner tt --out build/h4_model/tt` (the figures above).
- The same fits replayed from that run's files with the pump's i0, i1 and i2 halved at every temperature, bandwidth runs only (figures above for the fix).
- ss: the fits of `signoff sim signoff/ulutaps.toml model --corner ss --out build/h4_model/ss` replayed from its files, bandwidth runs of the current bench (0.073 to 0.132).
- The same pipeline on the first line (stage banks of 2, 3, 6 and 12 fins, preset at vreg 0.56 V) gave 0.050 to 0.097.
