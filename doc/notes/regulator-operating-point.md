# Regulator bench: operating point lost behind the kit buffers

## Symptom

The first AC analysis gave a closed-loop gain of 1e-8 and no bandwidth: every measure on it failed.

## Cause

With the Sparse solver, neither gmin nor source stepping converged on the operating point of the deck with the BUFx4 cells (their extracted networks carry ohm-level resistors). ngspice then fell back to its transient operating point, which uses the sources' values at time zero. Our supplies ramp from 0 V there, so the AC ran around an unpowered circuit without any error.

## Fix

`.options klu` and `.nodeset` guesses on the bank, the buffer inputs, vreg and the pass gates. The operating point now converges directly, with the supplies at their DC values. The transients still start from a supply ramp with `uic`, which needs no operating point.

Shown by `signoff sim signoff/ulutaps.toml regulator --corner tt`; the log must not contain "Transient op started".
