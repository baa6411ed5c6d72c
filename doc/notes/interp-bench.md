# Interp bench

The interp bench steps the muxes, the interpolator and its level shifter through all 64 codes and the wrap from 63 to 0, on taps recorded from the line at its own lock point. It serves the rows interp_step and interp_forward and the stretch row interp_inl, at the corner and the rate (2.5 or 4.0 GHz) that signoff gives. The line is simulated only for as long as finding its lock point takes, and the 64 codes run on a deck of about 200 transistors.

## Line runs

The line runs use the phase generator level as it stands, taken from spice/phase_generator.spice at run time, with its detector and sampler branches left out. Those branches and the samplers on the phases hang on the shifters' first buffers on vdd, so nothing of them reaches the taps. Everything that loads a tap stays in: the next stage, the tap's level shifter and its first buffers, and the phase muxes (selected, unselected and dummy). The deck also contains:
- the reference from a source with 15 ps edges through 50 ohm and a kit buffer, at the rate throughout;
- the regulator, with vctrl driven through 200 ohm;
- the held code and the selects of interpolator code 0, each through 200 ohm.

The runs use trap with 2 ps steps, as the line bench does. The same line at 1 ps with both branches gave delays within 0.1 ps of it at tt and 4 GHz.

The search is run as the logic runs it, by halving:
- A run from power-up at the preset vctrl holds code 8 and reads it on the first launch after 3 ns, since vreg rings for about 2.5 ns after power-up. Its state is saved 20 ps before a reference edge.
- Each further code starts from that state, is read on its second launch, and is early or late as its tap 8 edge comes within a period or not. The halving finds the first late code in four readings. Code 0 is read only when code 1 is late.

The first launch after a code change stood up to 5 ps from the second, so the second is read.

The lock control voltage comes from trial runs at the held code. Each starts from the previous saved state with the regulator's nodes moved by their DC shift between the two vctrl values, from a DC sweep of the regulator alone.
- The first trial takes vreg from the held code's delay at the preset and D ~ vreg^-1.9. It runs 2.5 ns longer than the others, because the change from code 8 to the held code moves the line's draw on the regulator. At ss and 4 GHz vreg still swung by 7 mV over the first nanosecond, and four trials of four periods each did not converge.
- The second trial comes from the first one's error, the same power law and the slope of the regulator sweep.
- Later trials, four periods each, come from the secant through the last two.

The trials stop at the first whose last launch is within 0.1 LSB of one period and has moved by less than 0.1 LSB from the launch before it. The last period of that trial is recorded for taps 0 to 8 and vreg, with the drift over the period taken out so that it repeats without a jump.

## Replay

The recorded taps 1 to 8 drive the two muxes through 200 ohm each, connected as in the phase generator, and the recorded vreg drives the muxes and the interpolator branch through 10 ohm. The interpolator branch (interpolator, level shifter and buffers) is copied at run time from the INTERPOLATOR section of the product level. iclk carries a receiver sampler and 1 fF. The selects and weights come from the control logic itself: `benches/logic/ulutaps_decode_tb.sv` steps `ulutaps_control` through codes 0 to 63 and back to 0 in Icarus, and the bench drives the printed levels through 200 ohm.

Each recorded waveform is replayed as a Fourier series in a behavioural source, with the fewest harmonics (in steps of 8) that stay within 1 mV of the record. It rises with the supplies over 0.2 ns and then repeats. PWL sources were tried first, but every PWL point is a breakpoint, so the replay took steps of about 0.1 ps and cost over 18 s of CPU a simulated ns at tt. The series moved the code 0 edge by 0.05 ps against the PWL replay.

A short run at code 0 gives the position of iclk, and the codes then run in two transients, 0 to 32 and 32 to 63 and on to 0. Each code holds for two periods, its controls change an eighth of a period after the expected edge of the previous code, and its second rising edge is measured (iclk at vdd/2, tap 0 at vreg/2 in the record). The two transients run in a pool whose size `ULUTAPS_INTERP_RUNS` sets (2 unless set, at most 8).

| Figure | Meaning |
|---|---|
| preset_codeN_ps, preset_codeN_late | delay of each code read by the search at the preset vctrl, and whether it reached the period |
| code, preset_vctrl_v, preset_vreg_v | held code, preset vctrl and the line's vreg there |
| trialN_vctrl_v, trialN_error_ps, trialN_drift_ps | each trial's vctrl, its last launch less one period, and the change from the launch before |
| vctrl_v, lock_error_ps, lock_drift_ps | vctrl of the recorded trial, its error, and the change between its last two launches |
| vreg_v, tapN_ps | mean vreg of the record, and each tap's rising edge after tap 0 |
| position_probe_ps, position_codeN_ps | rising iclk edge after the last tap 0 edge, at code 0 alone and for each code in the steps |
| max_step_lsb, max_step_code | largest move for a one-code increase (LSB = T/64) and the code it starts from |
| min_step_lsb, min_step_code | smallest move for a one-code increase and the code it starts from |
| inl_lsb, inl_code | largest deviation of the positions from code × LSB, after the mean offset over the 64 codes is removed |
| turns | sum of the 64 steps over 64 LSB, 1 for a clock that goes once round |
| split_mismatch_lsb | difference of code 32 between the two step runs |
| search_cpu_s, lock_cpu_s, replay_cpu_s, bench_cpu_s | CPU of the search, the lock trials, the replay and the whole bench |

## Results

All figures are from the schematic (transistor netlists with estimated wire loads). The tt row at 12 fF was taken before the mixing capacitor was cut to 8 fF.

| Corner | Rate | Cmix | Code | vctrl | vreg | Lock error | Largest step | Smallest step | INL | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.0 GHz | 12 fF | 8 | 0.2716 V | 0.496 V | 0.34 ps | 1.26 LSB (9 to 10) | 0.82 LSB (23 to 24) | 0.95 LSB (code 8) | 479 s |
| tt | 4.0 GHz | 8 fF | 8 | 0.2716 V | 0.496 V | 0.22 ps | 1.25 LSB (9 to 10) | 0.83 LSB (7 to 8) | 0.86 LSB (code 8) | 509 s |
| tt | 2.5 GHz | 8 fF | 13 | 0.2821 V | 0.517 V | −0.13 ps | 1.32 LSB (9 to 10) | 0.69 LSB (7 to 8) | 0.88 LSB (code 8) | 620 s |
| ss | 4.0 GHz | 8 fF | 1 | 0.2468 V | 0.462 V | −0.22 ps | 2.77 LSB (12 to 13) | −0.53 LSB (2 to 3) | 4.22 LSB (code 16) | 746 s |
| ff | 4.0 GHz | 8 fF | 12 | 0.2852 V | 0.520 V | 0.03 ps | 1.32 LSB (10 to 11) | 0.75 LSB (7 to 8) | 0.98 LSB (code 8) | 509 s |
| ff | 2.5 GHz | 8 fF | 15 | 0.2991 V | 0.546 V | −0.43 ps | 1.56 LSB (10 to 11) | 0.54 LSB (47 to 48) | 0.83 LSB (code 9) | 757 s |

The tt figures at 12 fF agree with those of the earlier form of the bench, which simulated the whole phase generator through every code (1.26, 0.82 and 0.97 LSB at 3101 s). The steps at ss miss both rows because the mixing node does not settle there (interp-ss-duty-steps). ss at 2.5 GHz has not been run on this form of the bench.

## Cost

| Run | Search | Lock | Replay | Bench |
|---|---|---|---|---|
| tt, 4.0 GHz, 12 fF | 202 s | 72 s | 205 s | 479 s |
| tt, 4.0 GHz, 8 fF | 192 s | 154 s | 162 s | 509 s |
| tt, 2.5 GHz, 8 fF | 205 s | 155 s | 260 s | 620 s |
| ss, 4.0 GHz, 8 fF | 282 s | 177 s | 286 s | 746 s |
| ff, 4.0 GHz, 8 fF | 193 s | 163 s | 152 s | 509 s |
| ff, 2.5 GHz, 8 fF | 314 s | 185 s | 257 s | 757 s |

The line deck costs about 32 s of CPU a simulated ns and the replay about 6 s. The power-up run, 4 ns of the line, takes about 130 s of each search. A corner at both rates therefore costs about 1,100 to 1,500 s (tt 1,129 s, ff 1,266 s), four to five times the plan's 300 s. The first lock trial's 2.5 ns of settling takes about 80 s more. Starting the power-up run with the regulator at its DC state might shorten the warm-up, which has not been tried.

## Runs

```
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner tt --at fref=4e9
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner tt --at fref=2.5e9
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ss --at fref=4e9
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ff --at fref=2.5e9
ULUTAPS_INTERP_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner ff --at fref=4e9
```

The pool was held at one run, because the machine is shared. CPU seconds do not depend on it.
