# Line bench: the line on the chip's own supply

## Symptom

The line bench ran single reference edges into a line whose only loads on vreg were its own stages, the monitor stage and the muxes. In the chip the line runs at the rate and the interpolator also draws from vreg, so the regulator gives less supply there than on the bench at the same vctrl. At ss the whole transistor loop saw 26 mV less, enough for the search to start late (the design review, R27). search_low and search_high were judged on the bench's higher supply.

## Cause

The bench's load on the regulator was a single edge every 0.9 to 3 ns, and the interpolator was missing.

## Fix

The line bench now runs a deck (ulutaps.line, `rate_deck_body`) that copies the product level's `xphases`, `xregulator` and `cwire_vreg` lines and its whole INTERPOLATOR section, as written in the product level, into the deck. A port change there reaches the bench with no edit. Only a new net that leaves those blocks needs a load in `NET_LOADS`. The interpolator takes a mid code (tap 0 and tap 1, half the weights each).

The reference runs at the rate through the whole transient and the code steps from one window to the next. Three things matter in this deck:

- The reference must stay periodic. A segment is a whole number of periods and the next one starts on the same grid. One skipped reference edge raised vreg by 25 mV (0.507 against 0.476 V, tt, preset, 4 GHz), which the code measured next would have read as a faster line.
- A line longer than about 1.8 periods loses edges. At tt and 4 GHz codes 13 to 15 (453 to 693 ps) dropped edges at taps 1 and 8, so those codes run at 2.5 GHz, and a code guessed longer than 1.9 periods of 2.5 GHz runs slower still (code 15 at 2.38 GHz at tt), which is on the safe side for search_high.
- The launch of each window is paired with its tap 8 edge by eight times its tap 1 delay. Pairing edges by count from power-up failed as soon as an edge was lost.

Short codes run at 4 GHz and long ones at 2.5 GHz. The last 4 GHz code is measured again at 2.5 GHz (the bridge), and the lock table moves every code's preset supply along a straight line in the rate between those two supplies, with each code's own power law, before it picks the held code at each reference.

## Figures

Schematic, tt, preset vctrl 0.2642 V, from the line bench's preset runs (`signoff sim signoff/ulutaps.toml line --corner tt --at fref=4e9`, before and after this change).

| Code | Single edge, line loads only | At the rate, chip loads |
|---|---|---|
| 0 | 171.4 ps, vreg 0.4875 V | 181.6 ps at 4 GHz, vreg 0.4779 V |
| 10 | 303.7 ps, vreg 0.4902 V | 313.3 ps at 4 GHz (0.4823 V), 314.4 ps at 2.5 GHz (0.4836 V) |
| 15 | 684.9 ps, vreg 0.4956 V | 692.5 ps at 2.38 GHz, vreg 0.4864 V |

At tt the chip's loads take 7 to 10 mV from vreg at the preset.

The rows at tt on the new bench (preset sweep from `signoff sim ... line --corner tt --at fref=4e9`, rails and top from the present form of the rails run):

| Row | Before | After | Why it moved |
|---|---|---|---|
| range_low | 0.44 GHz | 1.07 GHz | a bound from code 0 at the low rail on one 1.5 ns edge (933 ps), where vreg is still 0.29 V, against every code's own longest |
| range_high | 10.3 GHz | 10.28 GHz | |
| range_coverage | 100 % | 100 % | |
| code_overlap | 94.5 % | 86.8 % | each code's longest is taken as code 0's at the low rail |
| search_low | 171 ps | 181.6 ps | the chip's loads at 4 GHz |
| search_high | 685 ps | 692.5 ps | the chip's loads, at 2.38 GHz |
| code_steps | 0.825 | 0.792 | new preset delays; the held codes are 8 to 13 |
| lock_supply | 0.535 V | 0.526 V | as code_steps |

The before column takes search_low and search_high from the single-edge bench's preset run on the present cells, and the other rows from the README (CI run of d691be1). Every row stays met at tt. The rate itself moves vreg by about 1 mV between 4 and 2.5 GHz (bridge code 10), so most of the drop comes from the interpolator and from running at the rate at all. search_low moves from 171 to 182 ps and stays within its 238 ps.

## Not done

- ss and ff were not run on the new deck. At ss code 15 is guessed near 0.93 ns and runs at 1.85 GHz. Whether it keeps its edges at 2.5 GHz in the chip was not checked.
- The model's fit still runs single-edge line decks under the line's own loads. The fit on this deck, with the regulator's tables moved by the difference that the chip's load makes at the preset vctrl, is on branch h-line-chip-fit, because the logic bench stopped on it (logic-bench-fit-on-chip-loads). The start-code searches of the loop and monitor benches also still use the single-edge deck.
