# Interp bench

The interp bench steps the muxes, the interpolator and its level shifter through all 64 codes and the wrap from 63 to 0, on taps recorded from the held transistor loop in lock. It serves the rows interp_step and interp_forward and the stretch row interp_inl, at the corner and the rate (2.5 or 4.0 GHz) that signoff gives. The taps come from the loop bench's own runs, so in a build where both benches run, the memo makes those runs once and the interp bench pays only for its replay, on a deck of about 200 transistors.

## Taps at lock

The bench makes the same calls as the loop bench's two-run form, up to the held loop:
- the model fit at the corner's own temperature (`model.fit` without the ends), the start code and the model's settling run, which give the held code and the model's lock vctrl;
- the lock point of that code on transistors (the deck of `lock_point.find`);
- the held loop with its phase step (the deck of `in_lock.run`), which starts at that lock point and runs the whole transistor DLL with the pump on for at least four cycles before the step.

Each deck is built by the loop bench's own functions and run through the memo, so the two benches write the same deck text. The held loop's deck writes taps 0 to 8 and iclk besides its own probes. If the settling run ends unlocked or the line in the held loop is not one period long, the bench stops.

The record is the last period before the step, ending as the stepped reference edge leaves its source, so nothing in it has seen the step. It holds taps 0 to 8 and vreg of the loop as it tracks, the pump's kick on vctrl and the regulator's ripple included, with the drift over the period taken out so that it repeats without a jump. The position of iclk at code 0 in the held loop (the real interpolator on the real taps) is taken over the two periods before the step.

## Replay

The recorded taps 1 to 8 drive the two muxes through 200 ohm each, connected as in the phase generator, and the recorded vreg drives the muxes and the interpolator branch through 10 ohm. The interpolator branch (interpolator, level shifter and buffers) is copied at run time from the INTERPOLATOR section of the product level. iclk carries a receiver sampler and 1 fF. The selects and weights come from the control logic itself: `benches/logic/ulutaps_decode_tb.sv` steps `ulutaps_control` through codes 0 to 63 and back to 0 in Icarus, and the bench drives the printed levels through 200 ohm.

Each recorded waveform is replayed as a Fourier series in a behavioural source, with the fewest harmonics (in steps of 8) that stay within 1 mV of the record. PWL sources make every point a breakpoint, and the replay then took steps of about 0.1 ps.

The codes run in one transient after three periods of warm-up. Each code holds for one period, its controls change an eighth of a period after the previous code's expected edge, and its rising edge is measured (iclk at vdd/2, tap 0 at vreg/2 in the record). The schedule starts from the held loop's iclk position. The maximum time step is 2 ps. `ULUTAPS_INTERP_RUNS` splits the codes into that many transients run at once (1 unless set), each with its own warm-up.

| Figure | Meaning |
|---|---|
| code, vctrl_v | held code and the transistors' lock vctrl |
| lock_error_ps, lock_spread_ps | the held loop's mean error over its last three cycles before the step, and their spread |
| vreg_v, tapN_ps | mean vreg of the record, and each tap's rising edge after tap 0 |
| position_held_ps | iclk's rising edge after tap 0 at code 0 in the held loop |
| position_codeN_ps | iclk's rising edge after tap 0 for each code in the replay |
| held_offset_lsb | code 0 in the replay less code 0 in the held loop |
| max_step_lsb, max_step_code | largest move for a one-code increase (LSB = T/64) and the code it starts from |
| min_step_lsb, min_step_code | smallest move for a one-code increase and the code it starts from |
| inl_lsb, inl_code | largest deviation of the positions from code × LSB, after the mean offset over the 64 codes is removed |
| turns | sum of the 64 steps over 64 LSB, 1 for a clock that goes once round |
| split_mismatch_lsb | with more than one replay run, the largest difference of a code measured at the end of one run and the start of the next |
| cpu_PART_s, cpu_PART_runs | CPU and number of ngspice runs of each part; replay is the bench's own, every other part is a run of the loop bench too |
| own_cpu_s, bench_cpu_s | CPU of the bench without and with those shared parts |

## Checks of the method

We compared the new record with the line search and lock trials that the bench used before, and the one-period replay with the two-period replay at a 1 ps step that the bench used before. All figures are from the schematic.

| Run | Taps | Replay | Largest step | Smallest step | INL | Replay CPU |
|---|---|---|---|---|---|---|
| CI run of 769e451, tt, 4 GHz | line search | 2 periods, 1 ps | 1.07 LSB | 0.86 LSB | 0.29 LSB | 229 s |
| A, tt, 4 GHz | held loop, code 7 | 2 periods, 1 ps | 1.069 LSB (49) | 0.872 LSB (63) | 0.275 LSB | 174 s |
| B, tt, 4 GHz | held loop, code 7 | 1 period, 1 ps | 1.075 LSB (49) | 0.876 LSB (63) | 0.292 LSB | 74 s |
| C, tt, 4 GHz | held loop, code 7 | 1 period, 2 ps | 1.071 LSB (33) | 0.866 LSB (63) | 0.291 LSB | 45 s |
| CI run of 769e451, tt, 2.5 GHz | line search | 2 periods, 1 ps | 1.20 LSB | 0.73 LSB | 0.52 LSB | |
| D, tt, 2.5 GHz | held loop, code 12 | 2 periods, 1 ps | 1.202 LSB (17) | 0.732 LSB (31) | 0.451 LSB (48) | 262 s |
| E, tt, 2.5 GHz | held loop, code 12 | 1 period, 2 ps | 1.206 LSB (17) | 0.731 LSB (31) | 0.447 LSB (48) | 77 s |

- The record from the held loop moved the steps by at most 0.015 LSB against the line search's record at both rates, and the INL by 0.015 LSB at 4 GHz and −0.07 LSB at 2.5 GHz. The held code differs: the model's settling run holds code 7 and code 12, where the bench's own search held code 8 and code 13 in its earlier runs. The tap spacings differ with the code, and the INL follows the sector widths (interp-sector-widths).
- At 4 GHz one period a code moved each position by 0 to +0.04 LSB against two periods. The difference grows by about 0.005 LSB a code through each sector and returns to zero one code after each sector boundary, so the one-period edge is not fully settled after a weight change. Every step moved by at most 0.04 LSB.
- At 4 GHz a 2 ps step moved every position by +0.03 to +0.05 LSB against 1 ps, nearly all of it common to every code, and every step by at most 0.01 LSB.
- At 2.5 GHz both changes together (E against D) moved every position by +0.02 to +0.03 LSB and every step by at most 0.01 LSB.
- The replay's code 0 stood 0.03 to 0.08 LSB from code 0 in the held loop.

On the same taps the bench's figures are therefore within 0.05 LSB of the former replay's.

## Results

| Corner, rate | Code | vctrl | vreg | Lock error (spread) | Largest step | Smallest step | INL | Replay CPU | Shared CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 4.0 GHz | 7 | 0.2676 V | 0.488 V | −0.08 ps (0.69 ps) | 1.071 LSB (33) | 0.866 LSB (63) | 0.291 LSB (code 0) | 45 s | 2,982 s |
| tt, 2.5 GHz | 12 | 0.2639 V | 0.484 V | +0.14 ps (0.43 ps) | 1.206 LSB (17) | 0.731 LSB (31) | 0.447 LSB (code 48) | 77 s | 1,411 s and the model fit |

ss and ff have not been run on this form of the bench.

## Cost

At tt and 4 GHz on an empty memo the shared parts took 2,982 s of CPU: the model fit 1,637 s (its line runs 1,545 s), the settling run 1 s, the lock point 353 s and the held loop 991 s (8.3 ns of the whole DLL at 1 ps). At 2.5 GHz the model fit came from the memo, and the lock point took 370 s and the held loop 1,039 s (10.3 ns). They are the loop bench's runs at the same corner and rate, and the model fit is also the model and logic benches' and is the same deck at both rates. The bench's own CPU (own_cpu_s) is the replay and about 2 s of Python: 46 s at 4 GHz and 78 s at 2.5 GHz.

The sharing needs every shared deck to run through `runs.timed_run`. Where the loop bench runs the lock point or the held loop without the memo, the interp bench pays them once more.

## Runs

```
rm -rf build/memo-interp && ULUTAPS_MEMO=$PWD/build/memo-interp ULUTAPS_INTERP_RUNS=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner tt --at fref=4e9
ULUTAPS_MEMO=$PWD/build/memo-interp ULUTAPS_INTERP_RUNS=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner tt --at fref=4e9
ULUTAPS_MEMO=$PWD/build/memo-interp ULUTAPS_INTERP_RUNS=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml interp --corner tt --at fref=2.5e9
```

The first line is run A, and the third is run E. Runs B, C and D repeated the second or third line with the replay's period count and step changed, and took every shared deck from the memo. The pool was held at one run, because the machine is shared. CPU seconds do not depend on it.
