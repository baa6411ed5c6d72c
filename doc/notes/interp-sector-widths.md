# Interpolator INL set by unequal tap spacing

## Symptom

At tt the interp bench gives an INL of 0.97 LSB at 4 GHz and 0.97 LSB at 2.5 GHz, against the stretch row's 1 LSB, both at code 8. The steps within a sector are even, but whole sectors differ in width. Sector s runs from phase s to phase s + 1, and its width is the sum of its eight steps:

| Rate | Sector 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 4 GHz | 6.95 | 9.49 | 6.87 | 8.93 | 7.37 | 8.75 | 7.37 | 8.29 |
| 2.5 GHz | 6.97 | 8.65 | 7.68 | 8.42 | 7.86 | 8.29 | 8.06 | 8.09 |

Widths are in LSB, 8 for an ideal sector. At 4 GHz the steps are 0.82 to 0.89 LSB in the even sectors and 0.96 to 1.26 LSB in the odd ones. The largest and smallest steps still meet interp_step and interp_forward with margin.

## Cause

The widths follow the taps, not the interpolator. In the 4 GHz run the even path (code 0, all units on phase 0 from tap 8) and the odd path (code 8, all units on phase 1 from tap 1) both place iclk 148.6 ps after their own tap, within 0.2 ps of each other. Tap 1, however, rises only 27.4 ps after tap 0 against a spacing of 31.25 ps, while it falls 38.4 ps after it. The line's rising edges therefore alternate in spacing by about ±4 ps at 4 GHz, and by up to ±6 ps at 2.5 GHz, with the largest error at the start of the line and a smaller one further down. The delay stage drives each output from the opposite input, so a rising edge on tap_p k comes from a pull-up in stage k and a pull-down in stage k − 1, and any difference between the two sides at the line's input, or between rise and fall in a stage, shows up with alternating sign. This is the systematic spacing that the whole loop showed on the phases (up to 5 ps, against 1 ps in the spacing budget).

## Fix (not done)

The interpolator needs no change. The fix belongs to the line, where the spacing rows need it anyway: the skew between tap_p 0 and tap_n 0 and the rise-to-fall balance of the stage must come down to about 1 ps. With equal sectors the INL would be set by the bow within a sector, about 0.3 LSB at tt and 2.5 GHz.

## Runs

```
signoff sim signoff/ulutaps.toml interp --corner tt --at fref=4e9
signoff sim signoff/ulutaps.toml interp --corner tt --at fref=2.5e9
```

The 2.5 GHz widths come from a run whose line ran 1.2 ps off lock, which moved sectors 0 and 7 by up to 0.2 LSB.
