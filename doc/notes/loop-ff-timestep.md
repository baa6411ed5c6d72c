# Loop bench at ff: transient stops in a guard sampler

## Symptom

At ff (0.735 V, −40 °C) the loop bench stops before reset is released, with `Timestep too small; time = 1.667e-09, timestep = 2.5e-24: cause unrecorded` at 4 GHz, and the same at 1.711 ns at 2.5 GHz. The same deck runs at tt and ss.

## What was tried

Each variant below is the ff loop deck cut to 2.2 ns and run with `ngspice -b` on the header that signoff wrote.

| Change | Result |
|---|---|
| none | stops at 1.667 ns |
| method=gear, maxord=2 | stops at 1.667 ns |
| trtol=1, itl4=50, reltol=5e-4, gmin=1e-11, abstol=1e-10 with vntol=1e-5 | each stops at 1.667 ns |
| xmu=0.4 | stops at 2.195 ns |
| adc_bridge thresholds 0.3 and 0.43 V, or 10 ps bridge delays | stops at 1.667 ns |
| logic replaced by fixed levels | stops at 1.667 to 1.713 ns, "trouble with node ref_in" |
| 1 fF on ref_in | stops at 1.667 ns |
| behavioural samplers everywhere | runs to 2.2 ns |
| behavioural samplers for the four guard samplers only | runs to 2.2 ns |
| maximum step 1 ps in place of 2 ps | runs to 2.2 ns, at 1.85 times the CPU time |

## Cause

The failure sits in the guard samplers. At 1.66 ns clock_ls is high and phases 2 and 3 rise during evaluation, for the first time after power-up. The input pair of guard sampler 1 then pulls its drain node (input_p) from 0.66 V to below ground within one step while the latch has already decided, and ngspice cuts the step to 2.5e-24 s without converging. With steps of at most 1 ps on the way there it does converge. tt and ss pass the same moment. We have not found whether the cause is the device model near zero drain-source voltage or the latch itself.

## Fix

The held transistor run of the loop bench (ulutaps/in_lock.py) and the agree bench now take a 1 ps maximum step at every corner, which the plan asks for in timing benches anyway. The two-run form at ff stopped the same way in CI with 2 ps, at 0.52 ns (4 GHz) and 1.03 ns (2.5 GHz), this time with "trouble with node ref_in". With 1 ps the same ff deck at 4 GHz (taken from that CI run, run with `ngspice -b`) ran to its end: one period on every cycle, a correction of the right sign from -56.7 ps to -1.9 ps in sixteen cycles, g = 0.21 per cycle, 1.64 mW, in 13.5 minutes on the loaded machine. The whole loop (bench loop_whole, outside CI) still takes 2 ps. The held run now takes 1.25 ps at ff and 1 ps at tt and ss. The kit notes (Known here, Cost of simulation) give 1.25 ps as getting past the same point on the held loop at ff and 4 GHz for 16 % less CPU than 1 ps, with edges within 0.06 ps. We have not run the held loop at ff in its present form.
