# Regulator: vreg under the chip's own loads

## Symptom

In the whole transistor loop at ss and 4 GHz the regulator gave 0.4642 V at vctrl 0.2483 V, 26 mV under the line bench's vreg at the same vctrl, so the start code read 31 ps late and the search walked past lock (the design review, R27). The monitor stage, the muxes and the interpolator also draw from vreg in the chip, and the line runs at the rate there.

## Measurements

We held vctrl at the preset (0.2485 V at ss), code 3 and a 4 GHz reference, and measured vreg over the last 16 cycles of a short transient with each load in turn. All figures are from the schematic at ss.

| Loads on vreg | vreg (V) | Drawn from the regulator (mA) | Run |
|---|---|---|---|
| line, reference buffer and muxes, without the monitor stage | 0.4729 | 0.448 | phase_generator copied without xmonitor |
| the same with the monitor stage, as on the line bench | 0.4653 | 0.669 | supply bench, line_alone |
| the same with the interpolator, as in the chip | 0.4648 | 0.667 + 0.024 | supply bench, chip_loads |
| the line bench at the preset, one edge a window | 0.502 | | line bench (preset-level.md) |
| the whole loop, vctrl 0.2483 V | 0.4642 | | loop_whole (R27) |

The muxes and the interpolator draw 24 uA and move vreg by 0.6 mV. The monitor stage draws 0.22 mA, since it holds six delay stages (three in parallel for the early clock and three on the late side), and moves vreg by 7.5 mV. The line bench carries the monitor stage and the muxes, so neither explains R27. The chip at the rate agrees with the whole loop's figure within 1 mV.

## Cause

The gap is the line's own draw. At the rate the line takes 0.67 mA, while the line bench launches one edge a window and draws a small fraction of that. The regulator's output at a fixed vctrl falls as its load rises, and most steeply at light load: 34 ohm around 0.5 mA at ss (7.5 mV for the monitor's 0.22 mA), against 8 ohm around 1.6 mA (4 mV for the bank bench's 0.5 mA step at vctrl 0.32 V). The pass device runs near weak inversion at light load, so each decade of current needs about the same gate swing, and a five-transistor OTA of 20 nm devices has too little gain to hide it. At no load the pass device's leakage at 125 °C holds vreg near 0.59 V whatever vctrl is (preset-level.md).

## Monitor stage supply

The monitor stage stays on vreg, inside the regulator's loop. It is a replica of stage 0 and its window must sit within 2 ps of lock, so it needs the line's own supply. It draws a fixed share of the line's current at every code, rate and corner, and the line bench carries it, so its 7.5 mV is part of the line's operating point and not a difference between the bench and the chip.

We tried the other way, a replica pass device for the monitor stage driven from the regulator's gate (19 units of 25 fins against 40 for the line, by their currents at ss). On the block bench at ss with average loads, vreg_monitor sat 7.2 mV above vreg, the closed-loop bandwidth fell from 427 to 353 MHz and the settling time to 1 mV rose from 2.07 to 2.58 ns, because the replica's gate loads the OTA. An open-loop replica follows vreg only as well as the two pass devices and the two loads match, which 15 mV of mismatch a unit would spread further. That attempt was not kept.

## Fix

None is needed in the regulator for the other loads, and the cell is unchanged (closed-loop bandwidth 1293, 427 and 2308 MHz and phase margin 60, 80 and 49 deg at tt, ss and ff). The block bench (benches/regulator.sp) now runs a third regulator at vctrl 0.25 V under the line's average draw, adds the monitor stage at 10 ns and the interpolator at 18 ns, and prints the step that each gives.

| Corner | vreg, line only (V) | monitor_shift_mv | interpolator_shift_mv |
|---|---|---|---|
| tt | 0.4604 | 2.26 | 0.21 |
| ss | 0.4751 | 7.21 | 0.61 |
| ff | 0.4588 | 1.34 | 0.12 |

The supply bench (benches/supply.py) runs the real blocks at 4 GHz with vctrl at the preset, first under the line bench's loads (line, reference buffer, monitor stage and muxes) and then with the interpolator added. The shift stays far inside the 3 mV allowed.

| Corner | Preset vctrl (V) | vreg, line bench's loads (V) | vreg, chip's loads (V) | vreg_shift_mv | Line (mA) | Interpolator (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.2643 | 0.4824 | 0.4821 | 0.33 | 0.664 | 0.041 | 689 |
| ss | 0.2486 | 0.4655 | 0.4649 | 0.58 | 0.670 | 0.024 | 603 |
| ff | 0.2741 | 0.4989 | 0.4986 | 0.34 | 0.681 | 0.066 | 749 |

Not done, and needed to close R27:
- The line bench should take its preset vreg with the line running at the rate. Its single edges leave the regulator near no load, where vreg sits 26 to 37 mV high at ss, so search_low, the start code and the model's fit are judged on a supply the chip never gives.
- The preset level was set against that figure (gain 2.02 at ss, 1.85 at tt). With the line at the rate, vreg at the preset is 0.482, 0.465 and 0.499 V at tt, ss and ff (the line bench gave 0.490, 0.502 and 0.499 V), so the lean that the cell builds in against the regulator's lift at ss now works the wrong way there. The preset cell's level must be re-set once the line bench runs at the rate.

## Runs

- `signoff sim signoff/ulutaps.toml supply --corner CORNER --at fref=4e9` (benches/supply.py) at tt, ss and ff, schematic, 2 ps steps and 28 cycles a run (figures vreg_line_alone_v, vreg_chip_v, vreg_shift_mv). The first table comes from an earlier version of it with 1 ps steps and 40 cycles (1471 s of CPU), which agreed within 0.15 mV. The row without the monitor stage comes from the same deck with a copy of phase_generator that omits xmonitor, run outside the configuration.
- `signoff sim signoff/ulutaps.toml regulator --corner CORNER` at tt, ss and ff, about 150 s of CPU each. The replica attempt was run the same way at ss on a scratch version of the cell.
