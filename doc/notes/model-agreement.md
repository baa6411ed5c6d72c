# Model against transistors on a reference phase step

## Symptom

The agree bench compares the held transistor loop with the model after a reference phase step of a tenth of a period, each about its own baseline, cycle by cycle. At tt the largest difference is 101 % of the model's largest excursion at 2.5 GHz and 113 % at 4 GHz, against the specification's 20 %.

| Cycle after the step | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| transistors, 2.5 GHz (ps) | -0.2 | 14.7 | 15.7 | 8.5 | 3.9 | 1.3 |
| model, 2.5 GHz (ps) | 10.5 | 8.7 | 5.9 | 4.0 | 2.6 | 1.8 |
| transistors, 4 GHz (ps) | -0.8 | 4.2 | 10.4 | 8.8 | 4.8 | 1.2 |
| model, 4 GHz (ps) | 6.2 | 6.0 | 4.4 | 2.8 | 1.7 | 1.0 |

The transistor loop answers one to two cycles later than the model and its peak is about 1.5 times higher.

## Cause

- The model has no latency. Its pump integrates the error as it arises, and its line takes the delay of the present vreg. In the circuit the detector acts once a cycle, after the edge, and an edge's delay averages vreg over its flight through the line, about a period.
- The regulator is fitted as one pole (161 ps, the area of its step response at tt), but its step response is underdamped: 50 % at 190 ps, a 12 % overshoot at 500 ps, settled by 1 ns, which is a damping of about 0.56 at 1.16 GHz. Locked at 4 GHz, a 4.5 mV fall of vctrl after the step took vreg down by about 12 mV over two cycles, 1.5 times the regulator's static gain of 1.78, so the line's switching load peaks the response more than the fit's resistive load does.
- The held transistor loop also carried a ripple with lclk's period, about 4 ps peak to peak, from the rail comparators' kickback (rail_flags-vctrl-kickback). With the comparators behind an RC the difference at 4 GHz fell from 151 % to 113 %; the 2.5 GHz run above still had the ripple.

## Attempts

1. Two first-order lags of half a period each on the line's delay (a latency of one period in all) brought the difference to 52 % at 2.5 GHz and 52 % at 4 GHz (82 % before the RC), and the model's response then peaks at the second and third cycle as the transistors do. The same change made the model take about 25 times as many time points at 4 GHz (232 000 in 150 ns against about 9 000), which the 432 cold starts of the model bench cannot afford, and a lag of 0 gave "timestep too small" at the start, so the change was taken out again. The cause of the extra points has not been found.

The row stays open. The next attempt is a second-order regulator, fitted from a step under the line's own switching load at the held code, with the latency, and the agree bench run at three corners.

## Bench since

The agree bench now runs each rate end as the loop bench's held run does (loop-lock-point.md, loop-bandwidth.md). The transistors start at their own lock point for the model's code, with vctrl held there until the pump starts, so the twelve cycles that the pull-in from the model's vctrl needed before the step are down to the 5 or 8 cycles in lock. The two rate ends run one after the other, and 12 cycles after the step are compared where 16 were. The bench has not been run in this form, and the figures above come from the earlier one.

## Runs

- `signoff sim signoff/ulutaps.toml agree --corner tt --out build/me/agree_tt2` gave the fits (it then failed on a model library rebuilt during the run); the model and transistor responses above come from that run's fits replayed by a script under build/me, with the transistor decks of the agree bench (1 ps steps), on the cells of commit d910f87, the 4 GHz figures with the rail comparators behind their RC.
- The regulator step is the fit's own run (temp_25/regulator) in the same folder.
