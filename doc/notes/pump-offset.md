# Pump offset: the detector and pump over mismatch seeds

## Measurement

ulutaps/pump_offset.py runs the detector and the pump without the line. Reference and feedback edges (15 ps) pass 200 ohm and two kit INVx3 each, as tap 0 and tap 8 reach the detector through their shifters' first inverters and the detector's drivers, with 1 fF of wire on pd_ref and pd_fb. The pump drives the loop filter held at a code with the preset released, and the regulator on vctrl (1 kohm for the line's draw) sets the pump's bias. The run starts from an operating point with vctrl and the filter chain at a level near lock (the preset level by default), and vctrl is free from then on.

After one cycle at zero skew the feedback runs 12 ps early, on time and 12 ps late, one cycle each. The charge into vctrl is integrated over each cycle, from a quarter period before the reference edge at the detector. The static phase offset is the skew at which that charge is zero, found on the straight line between the two skews that bracket it. The zero-skew point is kept because the slope changes there from the down current to the up current. A positive offset means the loop settles with the feedback late.

Every transistor instance, kit cells included, gets its own threshold draw from ulutaps/mismatch.py (15 mV). `worst_seed(corner, seeds, code, vctrl)` returns the seed of largest offset magnitude, its offset and every seed's offset. It is meant for the loop bench, which passes its settled code and vctrl. The number of ngspice runs at once is taken from ULUTAPS_PUMP_RUNS (default 2).

## Results at 4 GHz

Schematic, code 7, vctrl at the preset level (0.264 V tt, 0.249 V ss, 0.274 V ff). Offsets in ps.

| Corner | Pump | No mismatch | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Worst |
|---|---|---|---|---|---|---|---|---|
| tt | single mirrors | −1.60 | −10.68 | −0.14 | beyond −22 (−66) | +4.47 | beyond −22 (−140) | seed 5 |
| tt | unit arrays | −1.60 | +2.27 | −2.10 | −3.39 | −7.20 | −5.84 | −7.20 (seed 4) |
| ss | single mirrors | −2.14 | −13.77 | +0.07 | beyond −22 (−50) | +3.33 | beyond −22 (−159) | seed 5 |
| ss | unit arrays | −2.14 | +2.22 | −3.28 | −2.62 | −9.20 | −6.95 | −9.20 (seed 4) |
| ff | single mirrors | −0.85 | −8.24 | −0.11 | beyond −22 (−69) | +5.58 | beyond −22 (−146) | seed 5 |
| ff | unit arrays | −0.85 | +2.12 | −1.47 | −2.94 | −5.10 | −4.18 | −5.10 (seed 4) |

Figures in parentheses are straight-line extrapolations, which the measurement refuses more than 10 ps past the outer skews, since the detector is linear only to about 20 ps.

- With single mirrors, seeds 3 and 5 lose the dummy node. Their idle up/down difference exceeds what the dummy node's buffer can sink, so the dummy node rises to 0.58 V (seed 3, tt) while vctrl is at 0.27 V. Every switch transition then shares usrc and dsrc with vctrl, and vctrl climbs 13 to 61 mV within four cycles.
- With unit arrays no seed loses the dummy node, and vctrl moves by at most 5 mV over a run. Every seed is now measured, but the worst seed is still 7.2 ps (tt), 9.2 ps (ss) and 5.1 ps (ff) from zero, against a budget of 3 ps at 3.4 sigma for the whole static error. The budget is not met.

## What is left

We re-ran seed 4 at tt (unit arrays) with the draws kept in one group of devices only, every other draw set to 0:

| Draws kept in | Offset (ps) | Change from no mismatch (ps) |
|---|---|---|
| every device | −7.20 | −5.60 |
| the pump | −8.64 | −7.04 |
| the detector, its flip-flops and the four drivers | −0.23 | +1.37 |
| the pump's mirror arrays | −6.73 | −5.13 |
| the dummy node's buffer (Namp_*) | −2.87 | −1.27 |
| the four steering switches | −2.06 | −0.46 |

The mirror arrays still move the offset by 5 ps, about four times what their up/down current mismatch (near 2.5 %) gives over the 44 ps reset overlap. Most of it comes through the dummy node. The idle difference between the up and down currents flows into the buffer's output, whose gain is low with its 2-fin devices in weak inversion, so the dummy node sits some tens of millivolts off vctrl, and each switch transition shares about 2 fF of usrc or dsrc with vctrl at that offset. The buffer's own offset adds about 1.3 ps.

The next step (not done) is a dummy-node buffer with more gain and unit-array input pair and mirror, so that its output follows vctrl within a few millivolts for any seed. The detector's own share (1.4 ps for seed 4) is within its budget.

## Cost

A seed costs about 42 s of CPU at tt with unit arrays (16 s with single mirrors), because each run keeps every one of the 342 mirror units: 5 seeds took 209 s at tt, 179 s at ss and 184 s at ff, against about 150 s a corner. The nominal run merges parallel units and costs 12 to 20 s.

The runs now take a 2 ps maximum step in place of 1 ps. At tt and 4 GHz, on the loop bench's held code 8 and settled vctrl 0.2775 V, that moved every offset by 0.19 ps or less and kept seed 4 as the worst, for 158 s of CPU over seed 0 and seeds 1 to 5 against 260 s (schematic):

| Step | Seed 0 | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | CPU, six runs |
|---|---|---|---|---|---|---|---|
| 1 ps | −1.60 | +2.34 | −1.81 | −2.98 | −6.66 | −5.47 | 260 s |
| 2 ps | −1.77 | +2.30 | −1.92 | −3.16 | −6.76 | −5.65 | 158 s |

The loop bench runs seeds 1 to 5 itself at 4 GHz (ulutaps/two_run.py) and runs its lock point and held loop again at the worst of them. The held deck draws the DLL's detector, pump, filter and regulator under the same names as this deck, so the seed it runs is the seed chosen here (loop-held-run-cost).

## Runs

- `signoff sim CONFIG pump_offset --corner CORNER --at fref=4e9` with ULUTAPS_PUMP_RUNS=1, for tt, ss and ff, on the single-mirror pump and on the unit arrays. CONFIG is a configuration holding ulutaps.toml's library and one command bench, `PYTHONPATH=. python3 benches/pump_offset.py`, on the cells regulator, phase_detector, charge_pump, loop_filter, preset_reference and INVx3_ASAP7_75t_R. It is not in signoff/ulutaps.toml.
- Where a seed was refused, its offset in parentheses was computed from that run's own waveform with the same cycle charges. Seed 5 at tt on the single mirrors ran as a deck of its own with `ngspice -b`, drawn by ulutaps/mismatch.py from the same cells.
- Seed 4's deck at tt, re-run with `ngspice -b` with delvtrand removed from every device outside the group named.
- The step comparison: ulutaps.pump_offset.offsets on seeds 0 to 5 at code 8 and 0.27752 V, with STEP at 1 ps and at 2 ps, on the cells and header of `signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9`, ULUTAPS_PUMP_RUNS=1 and the memo off.
