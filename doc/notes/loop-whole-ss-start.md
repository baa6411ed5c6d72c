# Whole loop at ss and 4 GHz from its preset start

## Symptom

The whole transistor loop from its preset start at ss and 4 GHz (bench loop_whole) did not lock on the cells of the design review's R27: its start code 3, taken from single-edge line runs, read 31 ps late in the chip, the search stepped up through codes 4 to 7 with every reading late, and the pump was never enabled in 76 ns.

## Cause

Two things put the start on the late side. The preset cell gave vreg 0.463 V at ss with the line at the rate on the chip's loads, where code 0 alone took 248.6 ps (preset-level). And the start code came from single-edge line runs, whose nearly unloaded regulator gave the line about 26 mV more than the chip does.

## Fix

The preset cell's diode went from 16 fins to 13 (code 0 at ss 228.8 ps at the preset, preset-level), and the whole loop takes its start code from the line bench's own preset sweep on the chip's loads at the rate (ulutaps/loop.py, start_code): one code below the first that reads late.

With both, at commit c806a45 (schematic, the delay stage before its pair's pmos half became lvt), the run starts at code 2 with vctrl at the preset, holds code 4, raises lock at 69.7 ns and ends locked with no cal_fail. Over its last cycles the static error is -0.91 ps (spread 0.33 ps), power 1.437 mW, vreg 0.511 V, and the worst phase spacing 1.63 ps with no mismatch. The run cost 6,641 CPU-s (5,030 s the loop deck, the rest the line bench's preset sweep), on a machine with seven other ngspice runs.

tt and ff were not run from the preset start on these cells, nor ss on the later delay stage, so the sweep of the whole loop at every corner stays open (sweeps-record).

## Runs

`ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml loop_whole --corner ss --at fref=4e9` at commit c806a45 (build/loop_whole_ss.log).
