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

## Fix (not done)

The interpolator must resolve the line's own taps at ss and 4 GHz from vreg 0.46 V up. Its pull-down into mix can be made stronger (the units' NMOS stacks are 1 fin against 2 fins of PMOS), or Cmix smaller, in each case with the steps at ff and 2.5 GHz checked again, since R9 already leaves little margin there. Separately, the preset should put vreg at the bottom of the lock band with the line running at the rate, not with the line bench's single edges.

## Runs

```
signoff sim signoff/ulutaps.toml interp --corner ss --at fref=4e9
```

It found the held code and stopped in the lock run. The three 3 ns decks above were run with `ngspice -b` on that run's header and cells (vctrl 0.2525, 0.262 and 0.274 V).
