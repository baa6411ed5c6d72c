# Interpolator bench timing

Two faults in early forms of the bench gave wrong figures, not a wrong circuit.

## Controls changed inside a measured edge

With two cycles per code and the controls changing a quarter period before each pair, the falling output of the measured cycle was still moving when the next code arrived. At tt and 4 GHz the falling edge showed a step of 0.21 LSB into w = 8 and a move of 0.94 LSB at the sector boundary, while the rising edge showed 0.001 LSB. Each code now holds for three cycles, its controls change a quarter period into the first, and the middle cycle is measured, so every measured edge is at least three quarters of a period from a control change.

## Output more than a period after phase 0

Timing every code from phase 0 failed at ss, where the output of the last codes of sector 1 arrives more than a period after phase 0; the measure caught the previous cycle's edge and printed a step of about −62 LSB. Each code is now timed from the earlier phase of its own sector and referred to phase 0 through the measured spacings.

## Runs

```
signoff sim signoff/ulutaps.toml interpolator --corner tt
signoff sim signoff/ulutaps.toml interpolator --corner ss --at vreg=0.52
```
