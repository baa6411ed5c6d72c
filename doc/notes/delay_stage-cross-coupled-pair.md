# Delay stage: cross-coupled pair and unit arrays

## Design

Per side, the stage is a main inverter of two 1-fin units, an always-on stacked pair of two units, and four binary banks whose input devices are 1-fin units and whose enable devices are 2-fin units, one beside each input unit. The cross-coupled pair between outp and outn has four 1-fin lvt units a PMOS device and six 1-fin rvt units an NMOS device. Every device on a switching edge is a unit instance, so mismatch is drawn unit by unit, as the design review (R19) asked.

| Device | Units | Fins a unit | Reason |
|---|---|---|---|
| NA1, NA2 (and NB) main inverter | 2 | 1 | the drive left at code 15 |
| NA3 to NA6 always-on stacked pair | 2 | 1 | about a fin more drive, which takes back the top step the stronger pair adds |
| NA7, NA10 bank 0 inputs | 1 | 1 | the unit of the banks |
| NA8, NA9 bank 0 enables | 1 | 2 | twice the input's fins |
| banks 1 to 3 | 2, 4, 8 | 1 input, 2 enable | binary |
| NX1, NX3 cross-coupled pair, PMOS (lvt) | 4 | 1 | lifts the slow rising side at ff and vreg 0.25 V (delay_stage-low-supply-stall) |
| NX2, NX4 cross-coupled pair, NMOS (rvt) | 6 | 1 | with the PMOS half, a skew between the sides decays to about half a stage |
| CA1, CB1 load | | | 4 fF, unchanged |

## Symptom

With a 1-fin pair, a rise/fall skew between tap_p and tap_n lost only 15 % a stage, so the skew from the reference buffer and from each stage's mismatch rang down the line (notes Spacing: systematic error alternating from phase to phase, and Spacing: random part from the delay stages).

The review's 6-fin pair (R18) damps the skew, but drawn on the stage as it was, it slowed code 15 far more than code 0, because at code 15 only the main inverter and the always-on pair fight the pair. With three stages in a row at vreg 0.50 V and tt (schematic):

| Stage | D(0) | D(8) | D(13) | D(14) | D(15) | D(15)/D(0) | D(15)/D(14) |
|---|---|---|---|---|---|---|---|
| 1-fin pair (earlier) | 24.6 ps | 36.6 ps | 63.0 ps | 75.8 ps | 96.7 ps | 3.93 | 1.276 |
| 6-fin pair | 25.4 ps | 38.9 ps | 70.5 ps | 86.9 ps | 116.1 ps | 4.57 | 1.336 |
| 6-fin pair, 3-fin main | 24.1 ps | 35.0 ps | 56.7 ps | 66.3 ps | 80.6 ps | 3.35 | 1.217 |
| 6-fin pair, always-on pair doubled (drawn) | 24.8 ps | 36.9 ps | 62.6 ps | 74.6 ps | 94.0 ps | 3.79 | 1.259 |

## Cause and fix

A top step of 1.336 is past the tuning that ff gives code 15 (1.344, of which the step rule allows 0.95), so the code_steps row would fail there. A 3-fin main inverter brings the top step to 1.217 but leaves code 15 about 17 % faster, and code 15 at ff was 490 ps against the 420 ps of search_high, so that row would fail instead. Doubling the always-on stacked pair adds about a fin of drive at every code. Every step D(c)/D(c−1) of the drawn stage is then at or below the earlier stage's, D(0) is 0.8 % slower and D(15) 3 % faster, and the delays at the codes held in band (8 to 13 at tt) are within 1 % of the earlier stage's, so the lock vreg should hardly move. The scratch spacing run at tt and 4 GHz held code 8 and locked at vreg 0.506 V (0.496 V before), and its run of the line at the preset gave 168 ps at code 0 and 397 ps at code 12, about 4 % slower than the earlier line, partly from the heavier stage input. The line bench has not been rerun on it, so search_low, search_high, code_steps, lock_supply, range and overlap are not yet confirmed.

## Corners

The delay stage bench (vreg 0.55 V) gives D(15)/D(0) of 3.99 at tt, 4.41 at ss (27.7 and 121.9 ps) and 3.59 at ff (15.1 and 54.2 ps). The pair is rvt against lvt drive, so it weighs more at ss and less at ff, and the span now leaves the 3.6 to 4.3 of the crossing row delay_stage_span at ss and sits on its lower end at ff. An lvt pair, or a pair switched with the banks so that it scales with the drive at every code, would narrow this. The PMOS half has since been made lvt for the low supply at ff (delay_stage-low-supply-stall), which gives 3.97 at tt. The span at ss and ff has not been rerun on it.

## Runs

- `build/scratch/codes/gen.py CORNER VREG CELLS` writes a deck like the delay stage bench's (three stages at vreg from a source, the code stepped from 0 to 15 one nanosecond at a time), run with `ngspice -b`, and `build/scratch/codes/show.py` prints the delays and steps. The cells were the netlist of each variant with its parallel units merged.
- `signoff sim signoff/ulutaps.toml delay_stage --corner tt` (and ss, ff) on the drawn stage (vreg 0.55 V): D(0) 20.4 ps, D(15) 81.3 ps, ratio 3.99 (row delay_stage_span 3.6 to 4.3), and 63.7 µA at 4 GHz against 55.5 µA, the pair's crossover current.
- The same on the 6-fin stage before the always-on pair was doubled: D(0) 20.9 ps, D(15) 102.5 ps, ratio 4.90, against 20.0 ps, 80.4 ps and 4.03 on the earlier stage (vreg 0.55 V).
