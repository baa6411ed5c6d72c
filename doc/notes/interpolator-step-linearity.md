# Interpolator steps bowed on the rising edge

## Symptom

In the first sizing (1-fin units throughout, muxes of 2-fin tri-states, 8 fF node) the rising output stepped unevenly. At tt, 2.5 GHz and vreg 0.55 V the steps fell steadily from 1.50 LSB at w = 0 to 1 down to 0.59 LSB at w = 7 to 8, an INL of 1.08 LSB, while the falling edge stayed within 0.81 to 1.13 LSB. A 2-fin PMOS input alone gave 1.02 LSB, and with it a 16 fF node still left 0.67 LSB.

## Cause

Two things made the rising edge worse than the falling one:
- The unit's PMOS stack gave 9 uA into vreg/2 against 13 uA for the NMOS stack, so while the late units still hold `mix` low they win against the early ones for most of the phase spacing.
- The mux output fell faster than it rose, so the units saw sharp edges on exactly the transition that drives `mix` up.

The first units moved to the late phase therefore moved the output most. Slower mux edges help in general: with 1-fin muxes and the 16 fF node the INL fell from 0.67 to 0.47 LSB.

## Fix

- Unit PMOS input and enable at 2 fins each, which balances the pull-up and pull-down of `mix`.
- Mux PMOS stack one fin wider than its NMOS stack, so the mux rises and falls at similar rates.

The mux could not stay at 1 fin, since it then lost its swing at ss (see the note on the slow corner). With the final sizing the INL is 0.20 to 0.81 LSB at the bench defaults over all corners and both rates, and the rising and falling steps are alike.

## Runs

The bench at tt and 2.5 GHz with the sizings above. These runs used an earlier form of the bench, whose taps were a kit inverter and a 2-fin inverter each with the same exact spacing, so the figures differ a little from the present bench.

```
signoff sim signoff/ulutaps.toml interpolator --corner tt --at fref=2.5e9 --at vreg=0.55
```
