# iclk stops at ss and 4 GHz

## Symptom

At ss and 4 GHz the search holds code 2 (257 ps at the preset), and the line locks near vctrl 0.252 V and vreg 0.470 V. There iclk makes a few edges after power-up and then stays high, so the interp bench stops in its lock run and the rows interp_step and interp_forward get no figure at ss and 4 GHz.

The bench's deck, run for 3 ns with code 2 held, shows the same at every level we tried:

| vreg | Interpolator code | mix | out | mix high time | iclk edges after 2 ns |
|---|---|---|---|---|---|
| 0.470 V | 0 | 0.15 to 0.45 V | 0.41 to 0.47 V | 178 ps | none |
| 0.485 V | 4 | 0.17 to 0.45 V | 0.37 to 0.49 V | | none |
| 0.505 V | 4 | 0.18 to 0.46 V | 0.27 to 0.51 V | 165 ps | none |

The taps swing fully and are high for 133 to 140 ps of the 250 ps period. The mux outputs swing from 0.01 to 0.46 V and are high for about 108 ps.

## Cause

The mixing node does not finish its fall. It is pulled down only while the taps are low, which the line's duty cycle and the inverting muxes leave at about 108 ps, and it crosses half of vreg at about 4 V/ns either way, with 12 fF on it. It turns back up at 0.15 to 0.18 V. The regenerating inverter then swings outb only up to 0.24 to 0.26 V, out stays within 0.1 to 0.2 V of vreg, and the level shifter holds iclk high.

The interpolator was sized to work down to vreg 0.50 V at ss and 4 GHz (interpolator-slow-corner), with emulated taps of 50 % duty cycle. Two things take the bench's case outside that:
- The line's taps are high for 53 to 56 % of the period, which shortens the window in which mix falls.
- The line locks below 0.50 V. With the line running at 4 GHz the preset gives vreg 0.465 V at ss (the preset cell's own bench, with a 1 kohm load, gives 0.472 V, and the line bench with single edges 0.502 V), and code 2 needs only 5 mV more. The same holds less strongly at tt, where the preset gives 0.484 V with the line running.

## Fix

Cmix was cut from 12 fF to 8 fF. A stronger pull-down was tried first. We ran the interpolator bench at ss, 4 GHz and vreg 0.47 V with its emulated taps high for 55 % of the period (`--at tap_high=0.55`), which is the line's case:

| Cell | Largest step | Smallest step | INL | Boundary moves | mix 20 to 80 % (w = 0, w = 4) |
|---|---|---|---|---|---|
| 12 fF, 1-fin unit NMOS | 1.32 LSB | 0.42 LSB | 1.11 LSB | 0.20, 0.11 LSB | 2.8 spacings, never reaches 80 % |
| 12 fF, 2-fin unit NMOS | 1.52 LSB | 0.23 LSB | 1.56 LSB | 0.04, 0.03 LSB | never reaches 80 % |
| 8 fF, 1-fin unit NMOS | 1.15 LSB | 0.67 LSB | 0.53 LSB | 0.05, 0.03 LSB | 1.9, 2.0 to 2.1 spacings |

The stronger pull-down fought the units still on the late phase and bowed the rising steps, while the smaller node settled on both edges. The R9 check at ff, 2.5 GHz and vreg 0.6 V (the top of the lock band, taps high for 55 %) gave steps of 0.40 to 1.77 LSB and an INL of 1.64 LSB with 8 fF, against 0.42 to 1.66 LSB and 1.57 LSB with 12 fF at 0.62 V (interpolator-mixing-edge), so the largest step there rose by about 0.1 LSB. On the interp bench at ff and 2.5 GHz, where the line locks at vreg 0.546 V, the 8 fF cell gives steps of 0.54 to 1.56 LSB and an INL of 0.83 LSB.

On the interp bench at ss and 4 GHz iclk now runs at the lock point (vreg 0.462 V), but the steps miss their rows because the node still does not settle there (interp-ss-duty-steps). The preset should still put vreg at the bottom of the lock band with the line running at the rate, not with the line bench's single edges.

## Runs

```
signoff sim signoff/ulutaps.toml interp --corner ss --at fref=4e9
signoff sim signoff/ulutaps.toml interpolator --corner ss --at vreg=0.47 --at tap_high=0.55
signoff sim signoff/ulutaps.toml interpolator --corner ff --at fref=2.5e9 --at vreg=0.6 --at tap_high=0.55
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ss --at fref=4e9
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ff --at fref=2.5e9
```

The first, on the 12 fF cell, found the held code and stopped in the lock run. The cell variants on the interpolator bench were run with the built netlist edited, the 8 fF cell then from the schematic. All figures are from the schematic. The three 3 ns decks above were run with `ngspice -b` on that run's header and cells (vctrl 0.2525, 0.262 and 0.274 V).
