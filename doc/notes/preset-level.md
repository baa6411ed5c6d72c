# Preset level: from a share of vdd to a cell that does not follow it

## Symptom

The preset was the rail ladder's mid tap, 15.3/35 of vdd, through the loop filter's preset switch. The line bench put vreg at the preset at 0.563 V (tt), 0.559 V (ss) and 0.580 V (ff): near the middle of the lock window, not at its bottom (0.50 V), so a held code could be asked to slow the line, which the analog loop can only do by lowering vreg below the preset. A tap at 0.437 of vdd moves vctrl by 0.437 of any change in vdd, about ±23 mV of vreg over vdd ±5 %, and the review (R17) found that a preset that follows vdd widens the spread of the line's delay over the corners' own supplies, so that coverage needed D(15)/D(0) of 4.3 and a top step beyond the analog range. The tap is also a poor source: about 8.6 kohm with 1 pF, which let vctrl sag 23 to 25 mV for about 30 ns when the search started (loop-preset-sag.md).

## Cause

A resistor ladder gives a fixed share of vdd at a high resistance. Nothing in it knows where the line needs vreg.

## Fix

A new leaf cell, preset_reference (ports vdd, vss, level), feeds the filter's mid port through net preset_level in spice/ulutaps.spice. The rail ladder is unchanged: its low and high taps still set the rail thresholds (row rail_flags), and its mid tap is now unused.

- R1, 13 kohm from vdd, into N1, an nmos_slvt diode of 8 fins: 0.264 V at tt, 33 µA, 4.1 µA a fin. That is just above the diode's zero-temperature-coefficient density (about 3 µA a fin, where its Vgs is 0.244 V at tt, ss and ff alike), so at a fixed current process and temperature move it little. About 0.44 V across R1 makes the level move 0.13 of a change in vdd, against the ladder tap's 0.437.
- The resistor's +20 % and vdd's −5 % at ss cut the diode's current, so the level falls at ss (248.6 mV) and rises at ff (274.0 mV). That is wanted here: with the line's light load the regulator's gain at the preset is 2.02 at ss, about 1.85 at tt and 1.82 at ff (line bench: mean vreg over vctrl), so the two cancel and vreg at the preset sits within 0.490 to 0.502 V at all three corners.
- C1, 1 pF on the level, holds it when the filter is switched onto it and against the pump's kick at the start. The output resistance is 1/gm of 8 fins in parallel with R1.

The cell has since been doubled (6.5 kohm into 16 fins) and C1 removed, so that the filter settles on the level before the search's first reading (preset-settling.md). The level is the same; the output resistance and current in the table below are those of the first cell.

| Corner | vctrl (mV) | vreg, cell bench (V) | vreg, line bench at the preset (V) | vctrl for vdd −5 % / +5 % (mV) | vreg for vdd −5 % / +5 % (mV) | Output (kohm) | Supply (µA) |
|---|---|---|---|---|---|---|---|
| tt | 264.3 | 0.484 | 0.490 | −4.5 / +4.4 | −7.9 / +7.7 | 1.66 | 33.5 |
| ss | 248.6 | 0.472 | 0.502 | −5.1 / +4.9 | −7.6 / +7.5 | 2.37 | 26.7 |
| ff | 274.1 | 0.500 | 0.499 | −4.1 / +4.0 | −7.3 / +7.1 | 1.16 | 44.3 |

The cell bench loads each regulator with 1 kohm for the line's draw (unloaded, the pass device's leakage at 125 °C holds vreg near 0.59 V whatever vctrl is). The line draws less in the line bench, so the regulator lifts vreg more at ss there; the line bench's figure (mean vreg over the preset run's windows, with the line switching) is the one the rows use.

Designs tried (DC runs of the cell into a regulator loaded with 1 kohm, build/h1_line/attempts.md; vreg ss / tt / ff):

| Cell | vreg (V) | Outcome |
|---|---|---|
| slvt diode, 8 fins, from 11 kohm | 0.488 / 0.501 / 0.516 | first choice; the 1 kohm load made ss look low, so it was set aside |
| lvt diode, 8 fins, from 36 kohm (1.2 µA a fin) | 0.472 / 0.500 / 0.525 | below its zero-temperature-coefficient density: the widest spread, the R17 direction |
| slvt diode, 2 fins, from 7 kohm, with an 8k/20k divider | 0.507 / 0.507 / 0.517 | 5.7 kohm out |
| rvt diode (2 fins, 12 kohm) less an slvt follower (24 fins, 12 kohm) | 0.535 / 0.500 / 0.485 | leans too far up at ss |
| sram diode (4 fins, 11 kohm) less an slvt follower (16 fins, 10 kohm) | 0.518 / 0.498 / 0.493 | run in the line bench: vreg 0.503 V at tt, but 0.539 V at ss, where the tuning up to 0.60 V fell to 1.14 to 1.19 and step/tuning reached 0.991 (code 12) |
| slvt diode, 8 fins, from 13 kohm (chosen) | 0.472 / 0.484 / 0.500 | line bench: 0.502 / 0.490 / 0.499 |

Costs and open points:
- The cell draws 33.5 µA at tt (23 µW). With the ladder's 14 µW that is 37 µW of the budget's 0.05 mW for ladder, bias and detector.
- The loop bench was not run with the new cell, so the sag at the start (loop-preset-sag.md) is not yet measured. At 1.2 to 2.4 kohm with 1 pF the level returns with a time constant of 1 to 3 ns instead of about 11 ns, but the pump's charge while it is off is a separate fault.
- The preset is not flat in the cell's own output: it leans on the regulator's behaviour at each corner's temperature and load. At the crossings (slow and cold, fast and hot) the regulator's lift and the diode's fall no longer come together; the crossings bench should check search_low, search_high and the two new rows there.

## Runs

- `signoff sim signoff/ulutaps.toml preset_reference --corner tt --out build/h1_line/preset3_tt`, and the same for ss and ff (build/h1_line/preset3_*.log). The slvt diode from 11 kohm is in build/h1_line/preset_*, the sram-follower cell in build/h1_line/preset2_*.
- The line bench at each corner measures the preset from a short run of the cell into a regulator (ulutaps/line.py, preset_levels) and drives the line's regulator at that vctrl: `signoff sim signoff/ulutaps.toml line --corner CORNER --out build/h1_line/CORNER`.

## With the line at the rate: 16 fins to 13

The line bench on the chip's loads at the rate (CI run of 769e451, schematic) put vreg at the preset at 0.463 V at ss, where the regulator no longer lifts it as the light single-edge load did, and code 0 took 248.5 ps against search_low's 238 ps. Code 15 at ff took 471.2 ps against search_high's 420 ps. The level therefore had to rise at ss by more than the ff margin allows it to rise there, and we kept the cell's form and raised the current density a fin:

| Diode (6.5 kohm) | vctrl tt / ss / ff (mV) | ss code 0 at the preset, 4 GHz (ps) | ff code 15 at the preset, 2.5 GHz (ps) |
|---|---|---|---|
| 16 fins (before) | 264.2 / 248.6 / 274.0 | 248.6 | 471.1 |
| 14 fins | 271.8 / 257.1 / 281.0 | not run | not run |
| 13 fins (chosen) | 276.1 / 262.0 / 285.1 | 228.8 | 438.6 |
| 12 fins | 281.0 / 267.4 / 289.6 | not run | not run |

Fewer fins tilt the level slightly towards ss (more positive temperature coefficient above the zero-temperature-coefficient density), but only by about 3 mV between 16 and 12 fins, so the two margins stay near 4 % each. The output resistance at ss is 1.3 kohm (2 µA load step) and the filter settles on the level 3.6 ns after the switch at ss.

Runs: the preset deck of the line bench (ulutaps/line.py, preset_deck_body) with the trial cell ahead of the CI run's ss, tt and ff cells, and two-segment line decks on the chip's loads at the rate (line.preset_segments for code 0 at ss and code 15 at ff, line.rate_deck_body) at the old and new levels, both on the CI run's corner headers (build/preset); `signoff sim signoff/ulutaps.toml preset_reference --corner ss` for the output resistance and settling.

The cell has since changed again, to a level that leans with temperature (preset-temperature-lean.md).
