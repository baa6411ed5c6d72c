# Preset: vctrl settles within two lclk cycles

## Symptom

After a restart the search takes its first reading two lclk cycles after the code changes, 4 ns at 4 GHz, and the filter is switched onto the preset at the same edge. On the preset bench at ss, with the filter at code 0 and vctrl left at a rail flag's threshold, vctrl took 36.7 ns (from 0.1 vdd) and 35.6 ns (from 0.9 vdd) to come within 1 mV of the level. At the first reading it was still 29.5 mV and 18.1 mV off, which puts vreg 43 mV and 25 mV off. The whole transistor loop at ss showed the same slow path as a dip of 8 mV under the preset that took about 60 ns to recover (the design review, R27).

## Cause

Three resistances in series with the filter's charge. The resistances come from single-device operating points at ss (10 mV across a device at 0.25 V), the rest are estimates from them, and the variants below confirm each step.
- The preset switch was an sram transmission gate of 6 + 6 fins. At vctrl 0.25 V its PMOS half hardly conducts (188 kohm a fin) and the NMOS half has 41 kohm a fin, so the gate had about 6 kohm. An slvt NMOS fin has 9.9 kohm and an slvt PMOS fin 31 kohm there.
- At code 0 the base capacitor (292 fF at ss) hangs behind the four 2-fin clear switches in series, an estimated 20 kohm.
- The cell's 1 pF hold capacitor shared its charge with the filter at once, and that charge then came back through the cell's 2.4 kohm output, an estimated time constant of 3.6 ns from a sharing error of about 37 mV.

## Fix

- The preset switch is an slvt transmission gate of 8 + 8 fins, about 0.9 kohm at the preset (ss). Off, its gate sits 0.25 V or more beyond both ends, so it leaks under 10 pA a fin.
- A second transmission gate of the same size joins the base capacitor (chain0) to the level during preset, so the clear switches only equalise the chain.
- The preset cell runs at twice its current (6.5 kohm into 16 slvt fins, the same 4.1 uA a fin, so the same level) and has no hold capacitor. Its output resistance is 1.18 kohm at ss.

| Variant at ss | Settle from 0.1 / 0.9 vdd | Error at the first reading |
|---|---|---|
| Before | 36.7 / 35.6 ns | 29.5 / 18.1 mV |
| slvt switch 24 + 24 | 26.5 / 25.8 ns | 13.6 / 4.8 mV |
| and a base switch 8 + 8 | 14.4 / 11.1 ns | 16.8 / 7.0 mV |
| and the hold capacitor cut to 0.1 pF | 6.7 / 5.6 ns | 8.3 / 3.6 mV |
| and the cell at twice its current (24 + 24 switch) | 3.8 / 3.3 ns | 0.76 / 0.40 mV |
| as above, the cell at 1.5 times its current | 4.8 / 4.1 ns | 2.3 / 1.1 mV |
| chosen: 8 + 8 switch, base switch 8 + 8, cell at twice its current | 3.3 / 2.8 ns | 0.34 / 0.01 mV |

With the chosen cells the preset bench gives:

| Corner | Level (mV) | vreg (V) | Output (kohm) | Cell (uA) | Settle from 0.1 / 0.9 vdd (ns) | vreg within 2 mV (ns) |
|---|---|---|---|---|---|---|
| tt | 264.2 | 0.484 | 0.83 | 67.0 | 2.07 / 1.80 | 2.07 / 2.84 |
| ss | 248.6 | 0.472 | 1.18 | 53.4 | 3.33 / 2.79 | 3.40 / 2.99 |
| ff | 274.0 | 0.500 | 0.58 | 88.6 | 1.24 / 1.07 | 1.19 / 2.14 |

The level and its move with vdd are unchanged. The cell now draws 47 uW at tt instead of 23 uW, which takes the ladder, bias and detector line of the power budget from 37 uW to about 60 uW against its 50 uW. The power row still has room (1.44 mW against 3 mW at tt).

The loop filter bench now takes each preset from its own preset cell, as the product does, instead of a rail ladder's mid tap. At ss it moves as follows (the first column on the old switch and the ladder, the second on the new switch and the ladder, the third on the new switch and the cell):

| Figure | Before | New switch | New switch and cell |
|---|---|---|---|
| preset_settle_ns (code 15 from 0.1 V, to 2 mV) | 55.2 | 50.2 | 2.76 |
| release_step0_mv | 0.021 | 0.287 | 0.287 |
| release_step15_mv | -0.003 | 0.044 | 0.044 |
| code_step_peak_mv | 30.3 | 23.0 | 30.1 |
| code_step_left_mv (4 ns after the step) | 0.97 | 0.66 | 0.043 |
| hold_drift_mv (100 ns) | 0.17 | 0.27 | 0.27 |
| fit_error_pct | 21.9 | 21.9 | 21.9 |

The release step at code 0 grows to 0.29 mV of vctrl, about 0.5 mV of vreg, because the slvt halves inject more charge than the sram ones and match less well. A code step under preset now leaves 0.04 mV after two lclk cycles instead of 0.97 mV. The bench prints the cell's level (preset_level_mv) in place of the ladder's share of vdd.

## Runs

- `signoff sim signoff/ulutaps.toml preset_reference --corner ss` before the change (figures settle_from_low_ns, settle_from_high_ns, reading_error_from_low_mv, reading_error_from_high_mv), and at tt, ss and ff after it. Schematic, 16 s of CPU a corner.
- The variants are that bench's ss deck with the cells edited by hand and run with `ngspice -b` (build/supply/scratch), schematic. The device figures come from a deck of single devices at the ss models run the same way (build/supply/devices).
- `signoff sim signoff/ulutaps.toml loop_filter --corner ss` on the old cells, on the new switch with the ladder, and on the new switch with the cell, 205 s, 244 s and about 240 s of CPU.
- The first reading's time comes from the search step in the control logic (two synchroniser cycles and two settling cycles before the first counted sample), not from a run.
