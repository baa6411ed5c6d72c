# Logic bench on the fit with the chip's loads

## Symptom

With the model fitted on the line transients that carry the chip's vreg loads at the rate, the logic bench stopped at case cal_fail_fast with "the run stopped at 592.0 ns". The model run wrote 1138 rows and ended with "ngspice-45 done" and no error, short of the case's stop time. The cases before it ran in 0.1 to 0.3 s each. cal_fail_2g and cal_fail_5g failed as before (listed misses). reset_unknowns was 0.

## Cause

Not found. The fit itself was sound (line rms 0.14 %). It differs from the earlier fit in its line points and in regulator tables moved onto the chip's load at the preset.

## Fix

Not done. The model bench and the logic bench keep the fit on single-edge line runs, and the fit on the chip's loads stays on branch h-line-chip-fit until this stop is understood.

## Runs

- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml logic` on commit 4714ef7 (branch h-line-chip-fit, tt); the failing deck is build/signoff/ulutaps.sim.logic/spec/logic/tt/cases/cal_fail_fast/logic.sp.
- The fit's transient at 25 °C first stopped with 'timestep too small' at 2 ps and was taken again at 1 ps (1305 s of CPU), so the fit alone cost about 2,100 s of this bench.
