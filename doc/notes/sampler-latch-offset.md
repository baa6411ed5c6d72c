# Sampler offset

## The latch NMOS set the offset, not the input pair

Symptom: over 20 seeds at 15 mV per instance, with the input pair as 16 units and each latch NMOS a single 2-fin device, 7 of the 20 samplers at 0.6 V common mode did not flip anywhere on a ±16 mV ramp, and several read a 20 mV step the wrong way. The 16-unit pair alone should give an offset sigma near 5 mV.

Cause: at 0.6 V common mode the input pair drives its drains down to the tail within a few picoseconds and goes into triode, so its gain is spent before the latch regenerates. From then on the latch NMOS, whose sources are those drains, decide. A 15 mV step on one latch NMOS moved the offset by 12 mV, against 0.8 mV for one input unit and under 1 mV for a latch PMOS, a precharge device or an output buffer.

Fix: each latch NMOS is four 1-fin units. One unit now moves the offset by 3.2 mV per 15 mV. The offset sigma over 20 seeds is 10.8 mV at 0.6 V common mode and 6.5 mV at 0.35 V, and the up and down ramps agree to within one 3.2 mV ramp step. An lvt input pair cut the latch's share only to 2.0 mV per unit, so the pair stays slvt, which has twice the drive of lvt at 0.35 V. More units would lower it further, at two devices per unit in each of the 16 samplers.

For the uses in the loop this is small. The late, guard and monitor samplers compare a phase buffer's outputs, whose difference slews at about 100 mV/ps through the crossing, so 10 mV is 0.1 ps of sampling time. rail_high compares vctrl with a tap at 0.9 vdd, where 3 sigma is 32 mV, or 5% of vdd.

Shown by: a script under build/work/sampling that adds `delvtrand` (normal, 15 mV) to every instance of the sampler in the tt deck of the sampler bench, with the ramp widened to ±16 mV (then ±32 mV) and only one common mode kept, for seeds 1 to 20; and one that steps a single instance by 15 mV.
