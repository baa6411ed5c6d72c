# Model: loop bandwidth above the window at tt

## Symptom

The model bench at tt gives bw_ratio_max = 0.134 and bw_ratio_min = 0.061, against the specification's window of 0.02 to 0.05. Every held code in band is above 0.05. The ratio falls with the code, from 0.134 at code 8 (4.0 GHz) to 0.061 at code 13 (2.5 to 2.63 GHz).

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

The filter weights were fitted to the line's D(code) before the stage banks were resized, so D/CL now spreads 2.2:1 between codes 8 and 13 instead of the 1.5 planned.

## Fix

Not made in this change. The pump current should come down by about 2.7 times (or the filter's capacitors go up by as much, at the same weights) so that the highest code in band sits near 0.045. With the same spread the lowest would then be about 0.023. The filter weights should then be refitted to the resized line's D(code), which the model bench prints as fit_line_d0_ps to fit_line_d15_ps, to win back margin at both ends. The regulator's pole must stay below a quarter of a loop time constant at the highest code, or the loop rings again.

## Runs

- `signoff sim signoff/ulutaps.toml model --corner tt --out build/h4_model/tt` (the figures above).
- The same pipeline on the first line (stage banks of 2, 3, 6 and 12 fins, preset at vreg 0.56 V) gave 0.050 to 0.097.
