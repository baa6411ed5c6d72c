# Loop filter: CL weights against the line's delay

## Symptom

The loop gain per cycle goes as D(code)/CL(code), where D is the line's delay at a fixed supply. With the weights of the previous schematic, D/CL over the codes that lock in 2.5 to 4.0 GHz spread 1.15 at tt, 1.21 at ss and 1.31 at ff (largest over smallest within a corner), against 1.5 for all of the code spread and every other term of the budget together.

## Cause

The weights had been fitted at tt to an earlier line. The resized banks changed D(code), and the codes used differ by corner: 9 to 13 at tt, 4 to 11 at ss and 12 to 15 at ff.

## Fix

ulutaps/filter_fit.py reads each corner's delays at the preset (`preset_code{c}_ps`) and the codes the search holds over the band (`ref{MHz}_code`), and fits the five capacitors for the smallest worst spread of D/CL within a corner. Each corner is taken on its own, because its delays carry the corner's device current, which the pump current carries as well. The scale is set so that CL at code 9 (tt, 4 GHz) keeps 100.5 fF, and the pump current then sets the gain (loop-gain.md). The code switches keep bit 0's R*C, with fins in proportion to their capacitor.

| Weight | Before | After |
|---|---|---|
| filter_base | 310.3 fF | 243.1 fF |
| filter_bit0 | 548.3 fF | 1063.1 fF |
| filter_bit1 | 422.8 fF | 541.4 fF |
| filter_bit2 | 229.2 fF | 250.7 fF |
| filter_bit3 | 126.4 fF | 138.5 fF |

| Code | CL before | CL after | D at tt | D at ss | D at ff |
|---|---|---|---|---|---|
| 0 | 50.8 fF | 55.2 fF | 151 ps | 216 ps | 131 ps |
| 4 | 65.3 fF | 70.8 fF | 192 ps | 254 ps (band) | 150 ps |
| 7 | 89.8 fF | 88.2 fF | 226 ps | 303 ps (band) | 175 ps |
| 9 | 100.5 fF | 100.5 fF | 263 ps (band) | 350 ps (band) | 203 ps |
| 11 | 131.8 fF | 123.4 fF | 320 ps (band) | 423 ps (band) | 246 ps |
| 12 | 134.9 fF | 144.9 fF | 363 ps (band) | 476 ps | 280 ps (band) |
| 13 | 179.0 fF | 167.8 fF | 422 ps (band) | 550 ps | 324 ps (band) |
| 15 | 310.3 fF | 243.1 fF | 652 ps | 832 ps | 490 ps (band) |

D/CL about its centre within each corner, after the fit:

| Corner | Codes | D/CL | Spread before | Spread after |
|---|---|---|---|---|
| tt | 9 to 13 | 1.022 1.017 1.012 0.979 0.982 | 1.149 | 1.044 |
| ss | 4 to 11 | 1.022 1.006 0.993 0.979 1.010 0.994 0.986 0.979 | 1.210 | 1.044 |
| ff | 12 to 15 | 0.979 0.979 0.993 1.022 | 1.313 | 1.044 |

The fit leaves out the switches' own capacitance and the change of D's shape with the supply between the preset and the lock point (each code's tuning to vreg 0.60 V varies by 1.32 to 1.40 over the codes at tt).

## Runs

The delays come from line runs on the committed delay stage. tt is `signoff sim signoff/ulutaps.toml line --corner tt` in build/h1_line/tt. ss is the preset run with the final preset cell in build/h1_line/ss_warm together with the top run of build/h1_line/ss_sram_follower, and ff the preset and top runs of build/h1_line/ff, both read with the line bench's own lock table (build/h8_gain/ss_figures.py). The preset level differs a little between these runs, since the preset cell changed meanwhile. `python3 -m ulutaps.filter_fit tt=... ss=... ff=...` gives the weights and the tables above.
