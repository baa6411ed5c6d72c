# Level shifter

These sections concern the self-feedback cell, which the ratioed cell of note Level shifter: phases at the tap crossing has replaced. They are kept for the sizes they explain.

The shifter is a cross-coupled PMOS pair over a 16-unit NMOS input pair, with one self-feedback switch per side in the spirit of the self-feedback level shifter of "Analog-digital dual-loop adaptive-bandwidth DLL", section 3.4. Each switch sits above its side's cross-coupled PMOS units and is turned off, two gate delays after that side has settled high, by an inverter on the side's output. The input pair then pulls a high node down against nothing but a 1-fin keeper, so there is no contention at any vreg, and the keeper holds the node while the switch is off.

## Out fell 12 ps late with input-gated series PMOS

Symptom: with a PMOS in series with each cross-coupled half, gated by that side's own input (the usual way to weaken the pull-up while the input pair fights it), and a balanced output inverter (2 n : 3 p fins), out rose 11.4 ps after inp but fell 24.7 ps after it. The duty cycle of out came out 12.5 ps long at 4 GHz, whatever vreg was (12.1 ps at 0.45 V, 12.7 ps at 0.62 V).

Cause: a drain node falls as soon as its input rises, but it rises only after the other side has fallen far enough to turn its cross-coupled PMOS on, and then through two PMOS in series. The rising node lags the falling one by 5 to 14 ps, so the inverter on it gives an early rise and a late fall. Averaging two output inverters, one on each drain node, did not help: where two equal drivers disagree, the later one decides, so both edges came out late.

Fix: the self-feedback switch replaces the input-gated series PMOS. It takes away the contention, and it no longer loads the input, so it can be 8 fins wide, which shortens the lag to about 5 ps. The rest is taken up by the threshold of the output inverter (9 n : 3 p fins), which crosses late on the falling drain edge and early on the rising one. Driven from two delay stages, out now keeps its duty cycle within 0.8 ps of the taps' differential one from vreg 0.45 to 0.62 V at tt and ff, and within 1.2 ps at ss (0.62 V is the worst). Because this threshold is on vdd, it does not move with vreg, whereas the lag of the input-gated version did.

Shown by: `signoff sim signoff/ulutaps.toml level_shifter --corner tt` on a netlist of the series version (4-fin series PMOS, 2 : 3 output inverter) put in place of the cell in the bench's own deck; the figures above are its duty_error_* and rise_*/fall_*.

## Output inverter mismatch

Symptom: over 20 seeds at 15 mV per instance, the rise delay at vreg 0.55 V had a sigma of 0.45 ps, as much as the 16-unit input pair alone would give with a single unit.

Cause: the output inverter was one PMOS of 3 fins and one NMOS of 9 fins. One 15 mV step on that PMOS moved the rise delay by 0.30 ps, against 0.05 ps for one input unit.

Fix: each output inverter is three units (1-fin PMOS, 3-fin NMOS). The rise delay sigma fell to 0.26 ps and the fall delay sigma from 0.34 to 0.24 ps, so one shifter adds about 0.37 ps to the sigma of a phase spacing.

Shown by: a script under build/work/sampling that adds `delvtrand` (normal, 15 mV) to every instance of the cell in the tt deck of the level_shifter bench, for seeds 1 to 20, and one that steps a single instance by 15 mV.

## Bench inputs

The shifter answers the rising input on each side, so its output edges follow the taps' crossings rather than inp alone. The line's taps rise more slowly than they fall (29 against 19 ps, 20 to 80%, at vreg 0.55 V and code 9), so inp alone shows a duty cycle 4.7 to 8.3 ps long at vreg 0.45 V while the crossings stay exactly half a period apart. The bench therefore prints the duty cycle of out beside those of inp and of the crossings, and the rise and fall delays measured from inp carry the taps' asymmetry. A first bench drove the tap pair with one inverter on one side and two on the other, as the delay stage's own bench does; that left the crossings 8 ps off half a period and hid the shifter's own error, so both sides now have two like inverters.

The kit's extracted cells made the DC operating point fail (gmin and source stepping both gave up) in several decks, so the benches start from `uic` and measure from the sixth cycle on.
