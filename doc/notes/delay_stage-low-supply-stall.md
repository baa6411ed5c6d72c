# Delay stage: the line stops below vreg 0.32 V at ff

## Symptom

In the CI run of commit 769e451 the line bench stopped at ff with "segment 0 (code 0): tap 0 never rose". Its second transient holds vctrl at the low rail (0.1 of vdd) first, where the regulator gives vreg 0.26 V at ff and −40 °C. There tap 0 moved only between 0 and 0.13 V for 1.7 ns, then stayed near half of vreg. Every line row at ff therefore has no figure in that run. The spacing bench's run at ff and 4 GHz stopped in its regulator sweep at the low end as well ("the regulator sweep must rise with vctrl at every step").

## Cause (partly found)

A scratch deck on the same run's ff header and cells (schematic) drives the reference buffer and four delay stages with all banks on (code 0, the fastest) from a fixed vreg, with a 2 GHz reference through 50 ohm and a kit buffer:

| vreg | Buffer output inp | Stage 0 output | Stage 3 output |
|---|---|---|---|
| 0.26 V | 0 to 0.266 V | 0 to 0.026 V | 0 to 0.258 V (not switching with the reference) |
| 0.30 V | 0 to 0.314 V | 0 to 0.293 V | 0.246 to 0.308 V |
| 0.35 V | 0 to 0.368 V | 0 to 0.357 V | 0 to 0.358 V |

The buffer still swings fully at 0.26 V, but the stages do not pass the edge below about 0.32 V. The stage now has a cross-coupled pair of six rvt units a device against lvt drive (delay_stage-cross-coupled-pair), where the earlier stage had one fin, and the earlier line ran at the low rail (range_low 0.44 GHz on its line bench). Cold, near threshold, the pair's hold on the outputs outlasts the drive's pull. We have not yet separated the pair's share from the stacked always-on pair's.

The lock band is vreg 0.50 to 0.60 V, so locking is not affected, but the range rows hold the line from 10 to 90 % of vdd on vctrl, and a rail restart passes through the low rail.

## Fix (not done)

An lvt pair, or a pair switched with the banks so that it scales with the drive, should keep the stage switching at the low rail. The line rows at ff must then be run again, together with the spacing rows that the stronger pair was drawn for.

## Runs

- The CI run of commit 769e451 (`.ci/run` in a fresh clone), line bench at ff, folder line_rails_top.
- Scratch decks of the table: the CI run's ff header.spice and cells.spice, `reference_buffer` and four `delay_stage` instances with on = vdd and off = 0, a fixed vreg, `tran 1p 4n 0 2p uic`, the swings measured from 2 to 4 ns, each run with `ngspice -b` and the signoff start-up file.
