# Model runs: lclk breakpoints and the time step

## Symptom

The model bench's six drift runs took about 520 CPU-s a corner in the CI run of 28e2f1c, although the model is behavioural. A drift run at 2.66 GHz and tt wrote 1,520,237 time points over its 167 µs, about 27 an lclk cycle, and one ran for 70 to 120 s.

## Cause

lclk was an analog pulse with 20 ps edges, read by an adc_bridge. Each of its four corners a cycle is a breakpoint, and after a breakpoint ngspice restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint. After the end of a 20 ps edge the step fell below 1 ps and took about ten doublings to reach the maximum of four reference periods, so the clock alone set the number of time points.

With lclk moved off the analog side (below), a second cause showed. Once a start had settled into lock, a few runs took 15 ps steps for the rest of the run: the internal unknown that OpenVAF makes for the filter's `ddt` carried roundoff of one bit in vctrl over the step, and XSPICE lowers trtol from 7 to 1, which made that roundoff fail the truncation test. Before, the pulse's breakpoints restarted the step anyway. At tt and 3.71 GHz one start took 24 s, against 1.1 s with the pulse. Gear integration did not help every run (one start at 2.70 GHz still took 25 s).

## Fix

- lclk is an XSPICE `d_nand` fed back on itself, with a rise and fall delay of four reference periods, enabled by a step at the time the pulse first rose, so it keeps the pulse's phase. Its edges are events, which place time points but do not restart the step.
- The model deck sets `xtrtol=7`, ngspice's usual trtol.
- The bandwidth runs take a maximum step of a quarter period, since their decay lasts a few periods. At 3.73 GHz and tt (bandwidth_code9_low) the ratio was 0.0692 at four periods, 0.0665 at a quarter, 0.06644 at an eighth and 0.06642 at a sixteenth of a period. The pulse's runs had given 0.0679, so part of the earlier figure was step error.

At tt the six drift runs give the same drift_error_ps_* figures to six digits, every cold start still ends at one period, and the settling runs of the loop, spacing and interp benches end at the same code and vctrl to eleven digits at every corner and both rate ends.

| Model bench at tt, CPU-s | Pulse (CI run of 28e2f1c) | Ring, trtol 7 |
|---|---|---|
| drift, six runs | 517 | 58 |
| cold starts, 132 runs | about 200 | 53 |
| bandwidth, ten runs | about 28 | 12 |
| bw_ratio_min, bw_ratio_max | 0.0426, 0.0679 | 0.0424, 0.0665 |
| drift_error_ps, drift_lock_drops, wrong_period_locks | 1.393, 0, 0 | 1.393, 0, 0 |

## Runs

All model, on the fit of the CI check run's memo at tt.

- `ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml model --corner tt` before and after the change.
- The drift deck drift_4.0000g_from_-40c cut to 20 µs with the pulse, a sine lclk and the ring: 26.3, 9.7 and 1.5 s of CPU, and err within 0.013 ps of the pulse's run after 2 µs for the ring.
- The cold starts start_3.7135g_25c_code5_preset and start_2.6979g_25c_code0_high, and the ff settling run at 4 GHz, rerun with `ngspice -b` with trap, gear, trap with xtrtol=7, and reltol 1e-4, and with every vector written to find the unknown that failed the test.
- bandwidth_code9_low rerun at maximum steps of 4, 2, 1, 1/2, 1/4, 1/8 and 1/16 of a period, its ratio found as the bench finds it.
