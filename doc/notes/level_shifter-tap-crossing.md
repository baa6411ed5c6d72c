# Level shifter: phases at the tap crossing

## Design

Each side of the shifter is a ratioed inverter on vdd driven by one tap. Six 1-fin slvt NMOS units pull the drain node down when the tap rises, and nine 1-fin rvt PMOS units pull it up when the tap falls, since their gates swing to ground against a vdd source. A latch of two inverters (three 1-fin units a device) ties drain_p and drain_n together, and each drain drives a balanced output inverter of three units each way. The rising edge of out therefore comes from tap_p rising and tap_n falling together, so it follows the tap pair's crossing rather than one single-ended edge (the design review, R18).

The rvt pull-up sees a gate at vreg and a source at vdd while its tap is high, so it is nearly off (|Vgs| from 0.11 V at ff and vreg 0.62 V to 0.22 V at ss and 0.45 V), and the ratioed side settles close to ground.

## Symptom

The spacing bench found the phases alternately early and late by up to 5.2 ps with no mismatch, while the tap_p/tap_n crossings of the same taps were within 0.7 ps of T/8 (note Spacing: systematic error alternating from phase to phase).

## Cause

The earlier cell (a cross-coupled PMOS pair over a 16-unit NMOS input pair, with self-feedback switches) answered only a rising input. Out rose on tap_p rising and fell on tap_n rising, so each phase carried the rise/fall skew of its single-ended tap_p edge.

We drove the cell with 40 ps ramps and moved one input's edge by 5 ps at a time. The weights below are the shift of out's edge over the shift of one input's edge (tt, vreg 0.55 V, schematic):

| Cell | out rising: tap_p rising | out rising: tap_n falling | out falling: tap_p falling | out falling: tap_n rising |
|---|---|---|---|---|
| self-feedback (earlier) | 0.99 | −0.01 | 0.14 | 0.98 |
| 16-fin slvt PMOS pull-down from each drain, gated by the other tap | 0.80 | 0.15 | 0.33 | 0.69 |
| ratioed inverters and latch, 4 : 6 fins, latch 2 | 0.59 | 0.38 | 0.60 | 0.36 |

## Fix

The ratioed inverters with a latch. A PMOS pull-down from each drain helped little because its source falls with the drain, and it needed 32 fins against 4 NMOS fins to weigh the two taps alike, about twice the old input load. The drawn cell loads each tap with 15 fins (the earlier one with 17) and weighs the two edges of a rising output as follows:

| Corner, vreg | Rising input | Falling input | Delay from the crossing |
|---|---|---|---|
| tt, 0.50 V | 0.56 | 0.41 | 16.7 ps |
| ss, 0.50 V | 0.62 | 0.34 | 19.8 ps |
| ff, 0.55 V | 0.53 | 0.45 | 13.3 ps |

A phase then moves by the difference of the two weights times half its tap's skew, 0.1 to 0.3 of it against all of it before. A latch of 2 fins let the rising input weigh up to 0.69. Arrays of 4 NMOS and 6 PMOS fins gave the same weights as 6 and 9, and the larger ones were taken for their matching. The cell draws about 75 µA from vdd at 4 GHz in this test, against 82 µA for the earlier cell.

The ratioed sides rise more slowly than they fall, so with a balanced output inverter the cell shortened out's high time. The output inverters are 3 NMOS and 5 PMOS units, whose higher threshold centres the duty error that the cell adds (level_shifter bench, tt, schematic):

| Output inverter | vreg 0.45 V | 0.55 V | 0.62 V | 0.40 V (floor copy) |
|---|---|---|---|---|
| 3 n : 3 p | −5.08 ps | −2.22 ps | −1.16 ps | −7.80 ps |
| 2 n : 4 p | −1.18 ps | +1.52 ps | +2.58 ps | −3.63 ps |
| 3 n : 5 p (drawn) | −2.83 ps | −0.03 ps | +1.07 ps | −5.41 ps |

The spread of about 3.9 ps over vreg comes from the ratioed sides and no threshold removes it. Within the lock band (0.50 to 0.60 V) the drawn cell stays within about ±1 ps, but the crossing rows hold ±2 ps at 0.45 V as well, which it misses by 0.8 ps at tt. At ss the drawn cell gives −2.19, +0.63 and +1.99 ps at 0.45, 0.55 and 0.62 V, and at ff −3.64, −0.46 and +0.57 ps. Only falling phase edges carry this error, and the spacing rows use rising ones.

The interpolator's output and the monitor's replicas use the same cell on complementary vreg inputs, so they take the change without any edit.

## Runs

- `build/scratch/shifter/gen2.py` writes the test deck: three copies of the cell on 40 ps ramps through 1 kΩ and 3 fF, with one input edge of a copy moved by 5 ps. Each line above is one `ngspice -b` run of it at the corner and vreg named, the sizes set through its environment (KIND, RN, RP, RPM, RL).
- `signoff sim signoff/ulutaps.toml level_shifter --corner tt` for the duty errors below.
- The same at ss and ff. Not run: the level_shifter bench at the four crossings, and the interp and monitor benches on the new cell.
