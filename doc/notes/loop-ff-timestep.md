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

## The held run at 2 ps

At tt and 4 GHz the held run of the CI run of 769e451, rerun with a 2 ps maximum step in place of 1 ps, gave every error within 0.1 ps of the 1 ps run (last error −0.13 against −0.08 ps, spread 0.64 against 0.69 ps, overshoot 27.4 % in both, power 1.492 against 1.487 mW) for 583 s of CPU against 894 s, and 494 s with KLU, whose errors matched the default solver's to 0.01 ps. The held run now takes 2 ps and KLU at tt and ss.

The same check at ff failed. The ff deck of that CI run, cut to 2.4 ns and run at 2 ps, stopped at 0.467 ns with "timestep too small", trouble with node xbuffer.n_y_1 (the default solver) or ref_in (KLU). That is the reference's first falling edge reaching the kit buffer, whose extracted cell has nodes of a few aF behind a few ohms. The reference comes from a source with 15 ps edges through 50 ohm, and we did not try slower edges or a larger source resistance for lack of time, so ff keeps 1.25 ps.

We tried once more with the held run's ff deck at 4 GHz (code 12, the CI run's lock point 0.2885 V), cut to 2.5 ns and run at 2 ps. It stops every time with "timestep too small" and trouble with node ref_in, which is the kit buffer's input behind the 50 ohm source:

| Change at 2 ps | Stops at |
|---|---|
| none | 0.469 ns |
| 1 fF or 20 fF from ref_in to ground | 0.497 ns |
| cshunt=1e-18 (1 aF on every node) | 1.283 ns |
| cshunt=1e-17 | 0.985 ns |
| cshunt=1e-18 and 1 fF on ref_in | 0.497 ns |

A capacitor on ref_in does not help, so the stiff RC of the 50 ohm source is not the cause. The same deck at tt stops at 4 ps (0.49 ns, xbuffer.n_y_1; with 30 ps edges 0.509 ns, ref_in) and at 3 ps (1.22 ns, ref_in), while the lock point's deck, with the same source and buffer on vdd, runs at 4 ps at tt. ff keeps 1.25 ps.

- `ngspice -b in_lock.sp` on copies of that run's tt and ff decks with only the `.tran` line and the solver changed, with the start-up file that signoff writes (schematic).
- The 2 ps attempts: `ngspice -b` on the in_lock deck that `signoff sim signoff/ulutaps.toml loop --corner ff --at fref=4e9` wrote on commit c69e0ca, with only the `.tran` line and the change in the table, and the tt deck of the same commit at 3 and 4 ps (build/exp, schematic).
