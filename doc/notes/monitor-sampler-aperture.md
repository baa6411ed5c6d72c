# Monitor: the flag window sits late by the samplers' aperture delay

The monitor bench holds the line at lock at 4 GHz and moves the loop's phase error (phase 0 against clock_ls at half supply, positive when tap 8 is late) slowly from +22 ps to −22 ps, at about 1 ps a reference cycle. Each cycle it reads what the two monitor samplers decided at their own clock edges. The late sampler should flag above +5 to 15 ps and the early sampler below −5 to −15 ps.

## Symptom

At tt the monitor flags at lock. With mismatch off, the early sampler reads phase 0 high (mon_early high, a flag) at every error below +2.2 ps and reads it low from +3.3 ps up. The late sampler never reads phase 0 low up to +23.6 ps, the top of the ramp. The flag is therefore raised at zero error, and a tap 8 that is 20 ps late is never flagged. ss and ff behave the same way.

| Run | Held code | Early clock | Late clock | Early sampler: clear / flags | Late sampler: clear / flags |
|---|---|---|---|---|---|
| tt, mismatch off | 8 | −10.0 ps | +10.6 ps | +3.3 / +2.2 ps | clear up to +23.6 ps |
| tt, seed 1 | 8 | | | +2.2 / +1.0 ps | clear up to +20.0 ps |
| tt, seed 2 | 8 | | | +6.1 / +4.9 ps | clear up to +25.3 ps |
| tt, seed 3 | 8 | | | +0.1 / −1.0 ps | clear up to +24.7 ps |
| ss, mismatch off | 4 | −11.0 ps | +9.8 ps | +7.9 / +6.8 ps | clear up to +23.7 ps |
| ff, mismatch off | 12 | −10.4 ps | +11.0 ps | −1.2 / −2.2 ps | +20.7 / +22.0 ps |

The clock columns give each monitor clock against clock_ls at lock, and the error columns the last error read clear and the first read as a flag, as the ramp runs from +22 ps down to −22 ps. Both rows fail at every corner before any mismatch. The smallest onset is 0 at tt and ss and at most 1.2 ps at ff (monitor_clear needs at least 5 ps), and the late onset lies above 20 ps (monitor_flag needs at most 15 ps). The three seeds move the early sampler's switching point from +2.8 ps to between −0.5 and +5.5 ps, a spread that three seeds cannot turn into a sigma but that is already wider than the 1.2 ps sigma of the plan's budget allows.

## Cause

The monitor stage places its clocks by their edges. At lock the early clock leads clock_ls by 10.0 ps and the late clock lags it by 10.6 ps at half supply, as the monitor stage bench designed them. A StrongARM sampler does not decide at its clock's half-supply crossing. It integrates its inputs while its tail turns on, so phase 0 still counts as high when it rises some picoseconds after the clock edge. In the loop that delay is about 13 ps at tt (the early sampler flips between +2.2 and +3.3 ps of error against a clock at −10 ps), about 18 ps at ss and about 9 ps at ff. The whole flag window is shifted late by it, at tt from about ±10 ps to about +3 to +23 ps.

A single sampler driven through INVx3 and INVx4 from 15 ps source edges shows the same effect on its own. It reads the data as high up to 6.4 ps after the clock's crossing and as low from 7.4 ps. The loop's edges are slower, because phase 0 carries three sampler inputs, a receiver sampler and 2 fF, so the delay there is larger.

The monitor stage bench and the crossing rows measure only the clock edges, so they could not show this.

## Fix

The monitor clocks are now placed by the onsets the samplers read. Each clock is taken one vdd gate after its shifter, where tap 0 has two, so both lead by about the samplers' decision delay and follow it over the corners. The design and its figures are in monitor_stage-decision-instants. The monitor bench itself was rebuilt on the monitor stage, its samplers and a driven tap 8 edge (monitor-bench-cost), so the figures above, which come from the whole phase generator, are not directly comparable with the new ones.

## Runs

The monitor bench's functions at 4 GHz (schematic), run from a script in the run folder on the cells that `signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9` writes and on headers for ss and ff written by hand in the same form. Each ran the search at the preset, the lock ramp through the regulator and the error ramp without mismatch on the merged cells. The lock points were vctrl 0.275, 0.276 and 0.287 V and vreg 0.498, 0.501 and 0.521 V at tt, ss and ff. At tt seeds 1, 2 and 3 also ran, on the unmerged cells with every transistor drawn. The single sampler ran as a hand deck with `ngspice -b` on the tt header.
