# Interp bench

The interp bench steps the interpolator through all 64 codes on the line held at its own lock point and times the rising edge of iclk against tap 0 for each code. It serves the rows interp_step and interp_forward and the stretch row interp_inl, at the corner and the rate (2.5 or 4.0 GHz) that signoff gives.

## Deck

Every run of the bench uses the same deck, which is the line as the loop sees it with the pump and filter replaced by a held control voltage. It contains:
- the reference from a source with 15 ps edges through 50 ohm and a kit buffer, running at the rate from the start;
- the phase generator (line, monitor stage, tap level shifters and both phase muxes) on its regulator, with vctrl driven through 200 ohm;
- the interpolator, its level shifter and its buffers, copied at run time from the INTERPOLATOR section of the product level, so the bench follows that level;
- a receiver sampler and 1 fF on every phase and on iclk, and the line bench's capacitors on the detector, sampler clock and divider nets.

The supplies ramp from zero and the transient runs with `uic`, trap and a 1 ps maximum step, with KLU. vreg rings for about 2.5 ns after power-up, so nothing is measured in the first 3 ns.

## Lock point

The held code is found as the search finds it. Codes 0 to 7 and 8 to 15 run in two transients at once, at the preset control voltage, each code for 2.25 periods. The first launch at least a quarter period after each change is followed to tap 8, and the held code is the first whose delay reaches the period. The reference runs at the rate throughout, because the line's own current sets vreg. At tt the preset gives 0.485 V with the line running.

A second transient holds that code at three control voltages in turn. Each comes from the code's delay at the preset, a delay sensitivity to vreg of 2.4, 1.9 or 1.4, and the regulator's slope from the preset cell's run. The line gave 1.8 to 2.0 at tt, so the three bracket the lock. A quadratic in log delay through the two bracketing levels and the nearest other point then gives the lock voltage. The code step runs measure the line's delay at every launch, and the bench stops if its mean is more than 0.1 LSB from one period.

## Code steps

The selects and weights come from the control logic itself. `benches/logic/ulutaps_decode_tb.sv` steps `ulutaps_control` through codes 0 to 63 and back to 0 in Icarus, and the bench drives the printed levels through 200 ohm. The codes run in order in two transients at once, 0 to 32 and 32 to 63 and on to 0, so the wrap from 63 to 0 is a code change like the others.

Each code is held for two periods. Its controls change an eighth of a period after the expected edge of the previous code, and its second rising edge is measured (iclk at vdd/2, tap 0 at vreg/2). The first edge after a change follows a falling edge made under the old code. At tt and 4 GHz it stood up to 0.17 ps (0.04 LSB) from the settled edge, while the second and third edges agreed within 0.01 ps. The expected edges come from where tap 0 and the code 0 edge sat at the end of the first level of the lock run. A code whose measured edge misses its last period stops the bench.

| Figure | Meaning |
|---|---|
| code, vctrl_v | held code and lock control voltage |
| preset_codeN_ps | delay of code N at the preset, for every code that arrived within its window |
| lock_error_ps, lock_spread_ps | mean and spread of tap 8 less tap 0 less one period in the code step runs |
| position_codeN_ps | rising iclk edge after the last tap 0 edge |
| max_step_lsb, max_step_code | largest move for a one-code increase (LSB = T/64) and the code it starts from |
| min_step_lsb, min_step_code | smallest move for a one-code increase and the code it starts from |
| inl_lsb, inl_code | largest deviation of the positions from code × LSB, after the mean offset over the 64 codes is removed |
| turns | sum of the 64 steps over 64 LSB, 1 for a clock that goes once round |
| split_mismatch_lsb | difference of code 32 between the two code step runs |
| bench_cpu_s | CPU time of the bench with all its simulations |

## Results

All figures are from the schematic (transistor netlists with estimated wire loads).

| Corner | Rate | Code | vctrl | Lock error | Largest step | Smallest step | INL | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 4.0 GHz | 8 | 0.2718 V | 0.09 ps | 1.26 LSB (9 to 10) | 0.82 LSB (23 to 24) | 0.97 LSB (code 8) | 3101 s |
| tt | 2.5 GHz | 13 | 0.2823 V | −0.10 ps | 1.28 LSB (9 to 10) | 0.73 LSB (7 to 8) | 0.87 LSB (code 8) | 4720 s |

The INL is set mostly by unequal tap spacing (see the note on sector widths).

## Cost

The bench costs far more than the 15 CPU minutes a run that CI can afford. At tt and 2.5 GHz the run took 4720 s of CPU and 42 minutes on the loaded machine, against the bench's 60-minute limit. The deck costs about 45 to 55 s of CPU a simulated ns (about 2000 transistors after merging, 85 % of the time in device evaluation), and a 2.5 GHz run simulates about 83 ns:

| Transients | Simulated | Share |
|---|---|---|
| two search runs | 2 × 10.2 ns | 25 % |
| lock levels | 6.0 ns | 7 % |
| two code step runs | 2 × 29.4 ns | 68 % |

Measuring the first edge after each change would halve the code step runs, at the 0.04 LSB error above. Leaving the monitor stage out of the bench's phase generator would take 22 % off every transient, since it loads only the reference buffer and vreg.
