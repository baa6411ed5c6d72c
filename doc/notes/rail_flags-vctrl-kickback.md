# Rail comparators: kickback on vctrl

## Symptom

Held in lock at tt and 4 GHz, the transistor loop's phase error kept a ripple of about 4 ps peak to peak with a period of eight reference cycles, so its last three errors never lay within 0.5 ps of each other and the loop bench gave no static error. vctrl, averaged over each cycle, stepped up by about 0.95 mV once every eight cycles and down by about 0.9 mV four cycles later, and the loop followed each step.

## Cause

The two rail comparators (sampler and sampler_pmos) read vctrl directly and are clocked by lclk, the reference divided by eight. Their input pairs kick charge into vctrl when they evaluate and again when they reset, about 85 aC each way, and vctrl holds only the filter's 50 to 250 fF. The two kicks cancel over an lclk period, but the loop sees each one for four cycles.

## Fix

The comparators read vctrl through 100 kohm with 100 fF to vss at their inputs (spice/ulutaps.spice), a 10 ns RC. Most of each kick now lands on the 100 fF and the opposite kick takes it back before much of it reaches the filter. The held transistor deck starts the comparators' input node at vctrl with the filter chain. The rail flags lag vctrl by about 10 ns more, which the logic does not mind, since a rail flag acts over many lclk cycles.

## Runs

The agree bench's transistor deck at tt and 4 GHz, code 7, started at the model's vctrl 0.2665 V, 1 ps steps, run from a script under build/me with the cells of commit d910f87:

| | Before | With the RC |
|---|---|---|
| vctrl cycle means, cycles 24 to 42 | 262.5 to 264.1 mV, steps every 4 cycles | 263.6 to 264.1 mV, smooth |
| last three errors before the step | -0.6, -2.1 and -2.1 ps (spread 1.5 ps) | -2.7, -2.7 and -2.6 ps (spread 0.1 ps) |

The rail_flags bench drives the ladder and comparators on their own and does not contain the RC, so its thresholds are unchanged. The local node is kicked by a few mV at each decision, which moves the thresholds by about 1 % of vdd, inside the row's 5 % margin, but this has not been run in the loop.
