# Operating point at ff and −40 °C

## Symptom

The interpolator bench (two muxes, the interpolator, eight emulated taps and sixteen kit inverters) stopped before the transient at ff: "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping. Every node ended at a huge value or nan. The same deck ran at tt and ss. KLU in place of Sparse, or an rshunt of 1e11 ohm, converged at vreg 0.55 V, but each failed again at 0.6 V on its own.

Each cell alone (one mux or the interpolator with ideal sources) found its operating point at ff.

## Cause

Not fully found. The tri-states leave floating stack nodes in DC, which at −40 °C are tied only by the leakage of off FinFETs, and the kit inverters bring many low-value parasitic resistors. The failure moved with the solver and the supply level, which points to a badly conditioned matrix rather than a circuit with no solution.

## Fix

Both benches ramp vdd and vreg from zero in 20 ps and run the transient with `uic`, so no operating point is needed; the first measured cycle is two periods later. The line and the loop decks will contain the same tri-states (the delay stage banks and these cells), so they are likely to meet the same failure at ff; ramped supplies with `uic` are a working remedy.

## Runs

```
signoff sim signoff/ulutaps.toml interpolator --corner ff
```

It failed before the change and runs after it.
