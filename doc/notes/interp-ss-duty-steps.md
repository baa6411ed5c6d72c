# Interpolator steps at ss and 4 GHz follow the taps' high time

## Symptom

With the 8 fF mixing capacitor iclk runs at ss and 4 GHz, but the interp bench gives a largest step of 2.77 LSB (code 12 to 13), a smallest step of −0.53 LSB (code 2 to 3) and an INL of 4.22 LSB. The line holds code 1 there and locks at vctrl 0.2468 V and vreg 0.462 V. The sectors alternate in width, while the taps' spacings do not:

| Sector | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Width, LSB | 2.96 | 15.28 | 1.32 | 14.08 | 2.52 | 13.25 | 2.83 | 11.77 |
| Tap spacing, LSB | 7.78 | 9.07 | 7.07 | 8.59 | 7.12 | 8.64 | 7.39 | 8.34 |

Sector s runs from phase s to phase s + 1, so the even sectors go from the even mux to the odd mux. Within the even sectors the output moves backwards for a few codes.

## Cause

The path through the odd mux is about 19 ps faster than the path through the even mux. Code 0 (phase 0 from tap 8, even mux) puts iclk 164.5 ps after its tap, and code 8 (phase 1 from tap 1, odd mux) 145.7 ps after its own. At tt and 4 GHz the two paths agreed within 0.2 ps (interp-sector-widths). The two muxes are the same cell with the same loads, so the difference comes from the taps. The recorded taps are high for 53.6 to 55.0 % of the period on the even taps and 56.1 to 56.6 % on the odd ones. The mixing node is pulled down only while its taps are low, and at vreg 0.462 V it still does not finish that fall, so a tap that is low for about 5 ps less leaves `mix` higher and the next rising edge crosses sooner. The mix edge on the interpolator bench at ss, 4 GHz and vreg 0.47 V was 1.9 to 2.1 spacings (20 to 80 %), which leaves no time to settle in a low phase of about 110 ps.

## Fix (not done)

The interpolator must settle `mix` within the taps' low time at ss, 4 GHz and vreg 0.46 V, without making the edge shorter still at ff and 2.5 GHz, where the largest step is already 1.77 LSB on the interpolator bench at vreg 0.6 V and 1.56 LSB on the interp bench. A fixed node cannot do both (interpolator-mixing-edge). Switching part of the mixing capacitance, and of the unit drive, with the held code would. The line's taps alternating in high time by about 2 % also feed this, and the same alternation sets the tap spacings (spacing-systematic).

## Runs

```
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ss --at fref=4e9
```

All figures are from the schematic. The high times were taken from the recorded period of that run's last lock trial. The run took 746 s of CPU (search 282 s, lock 177 s, replay 286 s).
