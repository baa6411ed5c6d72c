# Line bench: code 15 at the high rail at ss

## Symptom

In the CI run of commit 769e451 the line bench stopped at ss with "a code missed its window at the high rail". Codes 0 to 14 at the high rail took 154 to 523 ps of tap 8 (schematic), and code 15 gave no edge. With this stop the bench printed none of its figures at ss, so every line row has no value there.

## Cause

The bench's second transient runs every code at the high rail at 4 GHz, and its edge pairing holds only for a line shorter than about 1.8 periods (line-chip-supply). At ss code 15 at the high rail is near 660 ps by the step from code 14, 2.6 periods at 4 GHz, so its launches cannot be paired with their tap 8 edges. At tt and ff every code at the high rail is shorter than 1.8 periods at 4 GHz.

## Fix

Each code at the high rail now gets a window from its own expected delay, taken as 0.75 of its delay at the preset (the runs measured 0.55 to 0.69 at tt, ss and ff). A code guessed longer than 400 ps runs at the fastest reference, in 10 ps steps of period, that holds it within 1.9 periods, so the load stays as close to 4 GHz as the line allows. The control voltage still rises from part to part.

At ss this puts codes 13, 14 and 15 at 3.85, 3.33 and 2.63 GHz, and every code kept its edges (schematic, `signoff sim` at ss below):

| Code at the high rail | 12 | 13 | 14 | 15 |
|---|---|---|---|---|
| Reference | 4 GHz | 3.85 GHz | 3.33 GHz | 2.63 GHz |
| Tap 8 delay | 365.6 ps | 427.2 ps | 519.6 ps | 674.3 ps |

At tt only code 15 moves, to 3.57 GHz (457.8 ps, against 456.5 ps at 4 GHz in the CI run).

## A second stop behind the first: the low rail's bound at ss

With code 15 measured, the range figures would still have stopped at ss. They take code 0 at the low rail (one edge) as a lower bound on every code's longest delay, and at ss that edge took only 393.2 ps, with vreg at 0.370 V against 0.289 V at tt. We take this to be the pass device's leakage at 125 °C with almost no line load, which is why the preset level's runs load the regulator with 1 kohm. That is shorter than codes 13 to 15 at the high rail. Each code's own delay at the preset lies inside its range, so the bench now bounds each code's longest by the larger of the two. At tt code 0 at the low rail (995 ps) is longer than every preset delay, so nothing moves there.

At ss range_low now comes from code 15 at the preset (961.9 ps, 1.04 GHz), and the least overlap is that of codes 14 and 15, (759.0 − 674.3) / (759.0 − 519.6) = 35.4 %. Both are bounds on the side of their rows.

## Figures at ss

| Row | ss (schematic) | Limit |
|---|---|---|
| range_low | 1.04 GHz | ≤ 2.5 GHz |
| range_high | 6.48 GHz | ≥ 4.0 GHz |
| range_coverage | 100 % | 100 % |
| code_overlap | 35.4 % | ≥ 20 % |
| search_low | 248.9 ps | ≤ 238 ps (missed) |
| search_high | 961.9 ps | ≥ 420 ps |
| code_steps | 0.759 | ≤ 0.95 |
| lock_supply | 0.491 V | ≤ 0.60 V |

search_low is missed because code 0 at the preset needs 248.9 ps at 4 GHz on the chip's loads (vreg 0.463 V), which is the preset level's fault (preset-at-rate in signoff/pending), not the bench's.

## Runs

- The CI run of commit 769e451 (`.ci/run` in a fresh clone), line bench at ss, folder line_rails_top.
- `rm -rf build/memo-line && ULUTAPS_MEMO=$PWD/build/memo-line ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner ss`, folders line_preset and line_rails_top (4 ps steps, bench_cpu_s 792).

## On the stage with lvt units in its pair

In the CI run of 28e2f1c (fresh clone, schematic) code 15 at ss missed its high-rail window again: the window is sized at 0.75 of the code's preset delay, and with the redrawn pair and the 13-fin preset the longest codes at the high rail no longer fit that share. A code that misses its window at the high rail is now run once more, alone, in a window and at a reference sized from its whole preset delay, which bounds its high-rail delay from above (ulutaps/line.py, high_again). It costs a second short transient only where a code missed.
