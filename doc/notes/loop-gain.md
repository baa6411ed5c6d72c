# Loop: gain per cycle from the transistor loop

## Symptom

The design review's first estimate in row R13 (pump current, KDL and CL from runs and the netlist) put the loop gain per cycle at 0.068 at tt and 4 GHz, a third of the 0.2 the architecture asks for. The last whole transistor loop at tt before the line and filter changes showed the opposite, g = 0.43 at 4 GHz (BW/Fref 0.069) and 0.23 at 2.5 GHz, so the pump was too strong and the gain fell by almost two over the band.

## Cause

The estimate took KDL from the line alone. In the loop, vctrl drives the line through the regulator's gain of about 1.7, and the held loop's KDL at tt is about 1.5 ps of tap 8 per mV of vctrl at 4 GHz and 2.4 ps/mV at 2.5 GHz. The fall over the band came from CL, whose weights no longer matched the resized line (loop_filter-weights.md).

## Fix

- The pump current is set from the measured loop, 20.2 uA at tt (25.2 uA before). The pump's core is scaled by 0.75 at equal current density, so its match is that of the 25 uA pump. Most held loop runs below set the current with the diode load on a half-size core instead.
- The filter weights are fitted to the line's delays over the codes in band (loop_filter-weights.md).

## Measurement

The held loop of ulutaps/in_lock.py, in the form it had for these runs, ran the whole transistor loop with the code held and every node of the filter chain started at one vctrl, for sixteen reference cycles after the pump is enabled. The start vctrl is set away from the lock point by enough to give 20 to 35 ps of error at the first edge at tt. Its `gain_per_cycle` was `ulutaps.loop.loop_gain` fitted to the errors about a settled error, which comes from a least-squares fit of a geometric decay plus a constant, since sixteen cycles at g = 0.15 still hold 7 % of the start error. The held loop now starts at its own lock point and takes its gain from a reference phase step (loop-bandwidth.md).

The pull-in is not quite first order. The first two errors are nearly equal, because a change of vctrl reaches tap 8 only a cycle later, and the decay in the middle of the pull-in is faster (about 0.72 a cycle at 4 GHz) than the fitted g. The fit over all cycles counts that delay in, as the loop bench's own pull-in fit does.

| Run | Pump | Filter | Rate | First error | g | BW/Fref |
|---|---|---|---|---|---|---|
| tt4g_pump | 27.0 uA, turn-on fixed | before | 4 GHz, code 9 | -32.0 ps | 0.40 | 0.064 |
| tt25g_pump | 27.0 uA, turn-on fixed | before | 2.5 GHz, code 13 | -51.1 ps | 0.21 | 0.034 |
| tt4g_npd28 | 14.0 uA | before | 4 GHz, code 9 | -23.0 ps | 0.17 | 0.027 |
| tt4g_final | 15.6 uA | fitted | 4 GHz, code 9 | -28.4 ps | 0.158 | 0.025 |
| tt25g_final | 15.6 uA | fitted | 2.5 GHz, code 13 | -34.9 ps | 0.142 | 0.023 |
| tt4g_npd10 | 18.5 uA | fitted | 4 GHz, code 9 | -26.5 ps | 0.184 | 0.029 |
| ss4g_npd10 | 18.5 uA (tt) | fitted | 4 GHz, code 4, ss | +9.3 ps | 0.126 | 0.020 |
| tt4g_final36 | 20.2 uA, final | fitted | 4 GHz, code 9 | -25.7 ps | 0.23 | 0.037 |
| tt25g_final36 | 20.2 uA, final | fitted | 2.5 GHz, code 13 | -28.4 ps | 0.18 | 0.029 |
| ss4g_final36 | 20.2 uA (tt), final | fitted | 4 GHz, code 4, ss | -11.8 ps | 0.29 | 0.046 |

All rows but the two ss rows are tt. At tt, g at 2.5 GHz is 0.53 of g at 4 GHz with the previous filter and 0.90 with the fitted one.

With the final pump (20.2 uA at tt) the held loop at tt and 4 GHz gives g = 0.23 (BW/Fref 0.037), 15 % above the aim and inside the window. The 9 % more current than tt4g_npd10 predicted 0.20, so the fit scatters by about 0.02 between runs (the pull-in of tt4g_final36 pauses near -3.7 ps for four cycles). At tt and 2.5 GHz the final pump gives 0.18 (BW/Fref 0.029). The two ss runs disagree (0.13 from +9 ps, 0.29 from -12 ps): vctrl drifted 15 mV up before the pump was enabled, so neither started the 15 to 25 ps from lock that the fit needs, and the gain at ss is not settled by them. A core scaled by 0.67 instead of 0.75 would bring tt at 4 GHz to about 0.20.

The regulator's closed-loop bandwidth (1293 MHz at tt, 427 MHz at ss, 2308 MHz at ff from its bench, regulator-loop-spread.md) is about nine times the loop's 146 MHz at tt and 4 GHz (g = 0.23) and at least 2.3 times the 184 MHz of the higher ss figure, which would miss the factor of three if it holds. At ff it stays three times faster for a loop gain up to 1.2. The regulator bench was not rerun, since the regulator did not change.

## Runs

The held loop runs of build/h8_gain/gain, one folder each as named in the table, made by build/h8_gain/gain/run.py with a header written as signoff writes it for the corner, and the cells of the loop bench run in build/me/two_run_tt with charge_pump and loop_filter taken from build/xschem at the time of each run. The pump's currents come from `signoff sim signoff/ulutaps.toml charge_pump --corner tt`. The held loop at ff (code 12) stopped at 0.53 ns with a time step too small at node ref_in, the failure of loop-ff-timestep.md, and was not rerun with a 1 ps step for lack of time. The ss gain needs a run started further from lock before the regulator margin can be judged.
