# PMOS-input sampler

rail_low compares vctrl with the ladder's low tap at 0.1 vdd, so both inputs sit near 0.07 V. sampler_pmos is the sampler with its StrongARM turned over: a 16-unit PMOS input pair under a PMOS tail, NMOS reset devices, and inverters into a NAND set-reset latch. The lower input steers more current, so out_n rises when inp is above inn, and the clock is inverted inside the cell so that it still evaluates on the rising edge.

## The NMOS sampler cannot resolve near vss

Symptom: the sampler cell run in the sampler_pmos bench (500 MHz, ±20 mV steps, then ±2 mV ramps) gave:

| Common mode | tt, 25 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| 0.02 V | q never changed | 20 mV resolved after 0.81 to 0.85 ns, ramps never flipped q | q never changed |
| 0.07 V | 20 mV resolved after 0.92 to 0.95 ns, ramps never flipped q | 0.25 to 0.28 ns | q never changed |
| 0.2 V | 49 to 69 ps | 53 to 82 ps | 48 to 62 ps |

The 1 ns limit is the high half of a 500 MHz clock, and at 0.07 V the tt decision came within 50 ps of it, only for the full 20 mV.

Cause: with both gates at 0.02 to 0.07 V the slvt input units are far below threshold, so the tail discharges the pair's drains by subthreshold current alone. The decision then depends on leakage, which falls by orders of magnitude from 125 °C to −40 °C, and a few mV never outgrow the latch's own imbalance before the clock falls.

Fix: sampler_pmos. Its input units see the full supply less the input as gate drive, and 20 mV resolves within 100 ps from 0 to 0.3 V common mode at every corner (98 ps at ss with both inputs at 0 V).

Shown by: the sampler_pmos bench with `sampler_pmos` changed to `sampler` in its sampler_load subcircuit, run by hand with `ngspice -b run.sp` on signoff's header for tt, ss and ff (decks under build/work/sampling/nmos_low, nmos_low_ss and nmos_low_ff).

## Runs that never ended

Symptom: `signoff sim signoff/ulutaps.toml sampler_pmos --corner tt` stopped at its 30-minute limit. A 0.3 ns piece of the same deck took 4 minutes, with steps of a few femtoseconds from 140 ps on, that is from the first decision.

Cause: after a decision the 32 input units stay fully on (about 0.6 V of gate drive) with no drain current for the rest of the 1 ns high half. Each carries a gate tunnelling current of a few tenths of a pA, and with the default absolute current tolerance of 1 pA the device current test keeps failing, so ngspice cuts the step again and again. With the pair drawn as two 16-fin devices the same deck ran 25 times faster, and so did the 16-unit version with abstol raised to 10 pA. gmin and rshunt made no difference.

Fix: the bench sets `.options abstol=1e-11`, and a tt run takes minutes. The unit array is kept, since mismatch is drawn per instance. Any deck that holds this cell and runs for many lclk cycles (the loop bench) needs the same option or will slow down in the same way.

Shown by: the 0.3 ns piece with two of the four samplers, run with default options (25 s, 805 steps), with abstol=1e-11 (1.5 s, 319 steps) and with the input pair collapsed to two devices (0.9 s, 315 steps).
