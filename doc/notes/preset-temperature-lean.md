# Preset level: lower at cold, unchanged at 125 °C

## Symptom

The search holds the first code that reads late at the preset, and from there the analog loop can only raise vreg up to the regulator's top (0.725 V at vdd 0.735 V, 0.656 V at 0.665 V). A code held at −40 °C must still reach one period at 125 °C. At ff the drift hold bench (drift-held-code-reach.md) found that code 15, held from −40 °C for references just above code 14's 345.0 ps (0.735 V) and 370.0 ps (0.665 V), still took 358.6 and 379.1 ps at 125 °C with vctrl at the high rail flag.

## Cause

The preset level does not lean with temperature in the direction the line needs. A lower preset at cold makes each code slower there, so the code held at cold is one that reaches the period at a lower vreg and keeps room for the drift. About 25 mV less vreg at −40 °C lengthens each code's delay at the preset by about 8 %.

The diode of the previous cell sits below, not above, its zero-temperature-coefficient density. At a fixed current an slvt diode has a flat Vgs near 16 µA a fin (tt), and at the cell's 5 µA a fin its Vgs falls about 28 mV from −40 to 125 °C. The flavours behave alike at the same density, so no choice of flavour at 0.27 V gives a rising level. A diode at a density high enough to lean up sits near 0.35 to 0.40 V and would need a divider, which costs more current than the cell has for the same output resistance.

## Fix

The diode's current is made to rise with temperature. N2, an lvt NMOS of 2 fins with its gate at vdd, sits in triode from the level to vss and takes about 73 µA at −40 °C and 61 µA at 125 °C (tt). R1 drops to 3.9 kohm and N1 to 10 fins, so the current left to N1 rises from 37 to 52 µA over the range and the level leans up by about 15 mV against the previous cell. At 125 °C the level is the previous cell's within 1.6 mV.

| Device | Previous | New |
|---|---|---|
| R1 | 6.5 kohm × res_scale | 3.9 kohm × res_scale |
| N1 | nmos_slvt, 13 fins | nmos_slvt, 10 fins |
| N2 | none | nmos_lvt, 2 fins, gate at vdd |

The level and vreg at the preset, through the regulator into 1 kohm (DC runs of the schematic cell, vreg change against the previous cell in the last column):

| Process | Temp (°C) | vdd (V) | Previous vctrl (mV) | Previous vreg (mV) | New vctrl (mV) | New vreg (mV) | Change (mV) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 0.665 | 280.3 | 503.9 | 265.3 | 476.9 | −27.0 |
| tt | −40 | 0.735 | 289.2 | 525.4 | 274.0 | 498.1 | −27.2 |
| tt | 25 | 0.665 | 271.1 | 492.6 | 261.8 | 475.9 | −16.7 |
| tt | 25 | 0.700 | 276.1 | 505.1 | 266.5 | 488.0 | −17.0 |
| tt | 25 | 0.735 | 281.0 | 517.9 | 271.4 | 501.2 | −16.6 |
| tt | 125 | 0.665 | 253.5 | 485.7 | 253.2 | 485.3 | −0.4 |
| tt | 125 | 0.735 | 264.6 | 534.5 | 264.3 | 534.2 | −0.3 |
| ss | −40 | 0.665 | 288.0 | 516.5 | 273.4 | 490.2 | −26.3 |
| ss | −40 | 0.735 | 297.1 | 537.6 | 281.8 | 510.3 | −27.4 |
| ss | 25 | 0.665 | 279.6 | 505.4 | 270.4 | 488.9 | −16.4 |
| ss | 25 | 0.700 | 284.6 | 517.6 | 275.0 | 500.4 | −17.2 |
| ss | 25 | 0.735 | 289.6 | 530.0 | 279.8 | 512.8 | −17.2 |
| ss | 125 | 0.665 | 262.0 | 492.5 | 261.4 | 491.6 | −1.0 |
| ss | 125 | 0.735 | 273.3 | 535.3 | 272.3 | 534.1 | −1.3 |
| ff | −40 | 0.665 | 276.2 | 497.7 | 262.2 | 472.5 | −25.2 |
| ff | −40 | 0.735 | 285.1 | 519.8 | 271.4 | 495.4 | −24.4 |
| ff | 25 | 0.665 | 267.3 | 487.6 | 259.1 | 473.1 | −14.6 |
| ff | 25 | 0.700 | 272.3 | 500.5 | 264.0 | 486.1 | −14.5 |
| ff | 25 | 0.735 | 277.1 | 513.8 | 269.2 | 500.1 | −13.7 |
| ff | 125 | 0.665 | 250.6 | 487.0 | 251.8 | 488.7 | +1.7 |
| ff | 125 | 0.735 | 261.8 | 540.0 | 263.3 | 541.6 | +1.6 |

Over the three supplies (0.70 V included) the change lies within −27.5 to −24.4 mV at −40 °C and −1.3 to +1.7 mV at 125 °C. At ss and 125 °C vreg falls at most 1.3 mV, inside the 3 mV that code 0 can give up against search_low.

The preset_reference bench at each signoff corner (schematic):

| Corner | Cell | Level (mV) | vreg (V) | Share of vdd's move | Output (kohm) | Cell (µA) | Settle from 0.1 / 0.9 vdd (ns) |
|---|---|---|---|---|---|---|---|
| tt | previous | 276.1 | 0.505 | 0.141 | 0.92 | 65.2 | 2.25 / 1.95 |
| tt | new | 266.5 | 0.488 | 0.138 | 0.95 | 111.2 | 2.21 / 1.96 |
| ss | previous | 262.0 | 0.493 | 0.166 | 1.30 | 51.7 | 3.62 / 3.06 |
| ss | new | 261.4 | 0.492 | 0.153 | 1.27 | 86.2 | 3.46 / 2.98 |
| ff | previous | 285.1 | 0.520 | 0.124 | 0.65 | 86.5 | 1.34 / 1.18 |
| ff | new | 271.4 | 0.495 | 0.138 | 0.69 | 148.6 | 1.35 / 1.21 |

Costs and open points:
- Most of N2's current does little for the output resistance, so the cell draws 111 µA at tt (78 µW) against 65 µA before. The power row still has room, but the ladder, bias and detector line of the budget grows by about 32 µW.
- At ff (−40 °C) the level moves 0.138 of vdd's change against 0.124 before, and the filter settles 0.03 ns later from 0.9 vdd. At tt and ss both are as before or better.
- A cell of 103 µA (4.2 kohm, 8 fins) meets the temperature targets too, but has 1.11 kohm out at tt and the filter settles 0.16 to 0.27 ns later at every corner. We kept the larger current.
- The line and loop benches were not run with this cell, so the lock codes at cold and their reach at 125 °C are not yet measured.

## Runs

- DC runs of each cell into the regulator loaded with 1 kohm (`ngspice -b`, .dc over temperature and vdd), on the tt, ss and ff models with res_scale 1.0, 1.2 and 0.8 (build/hp/scratch, sweep.py and grid*.py). The device figures come from diodes fed at about 65 µA and triode devices at 0.27 V with the gate at 0.70 V, run the same way.
- `signoff sim signoff/ulutaps.toml preset_reference --corner tt --out build/hp/new_tt`, and the same for ss and ff, on the new cell; build/hp/base_* hold the same runs on the previous cell.
