# Monitor stage: clocks placed by the samplers' decision instants

The monitor stage now places its two clocks so that the monitor samplers decide about 10 ps before and after the tap 0 clock (clock_ls), not so that the clock edges sit there. A StrongARM sampler decides some picoseconds after its clock's half-supply crossing (the design review, R22), so both clocks are advanced by a path on vdd whose delay follows that decision delay over the corners.

## Design

Each clock has a replica of stage 0 on vreg carrying the held code, the level shifter of a tap, and one INVx3 on vdd, driven from the shifter's inverted output. Tap 0 reaches clock_ls through the shifter and two gates (INVx3 and the INVx4 that drives five samplers and 2 fF). Dropping one of those gates advances each monitor clock by about the time a sampler needs to decide, and since both are vdd gates driving sampler clocks, the advance grows at ss and shrinks at ff as the decision delay does.

| Part | Early clock | Late clock |
|---|---|---|
| Line side | three delay_stage instances in parallel, so early leads tap 0 by tap 0's gate loads | one delay_stage with tap 0's loads, one more stage input and 1 fF scaled on each side |
| Shifter outputs | one INVx3 each (clock and dummy) | one INVx3 each, and two more INVx3 inputs on each |
| Clock net | one monitor sampler and 1 fF of wire | one monitor sampler and 1 fF of wire |

- Both clock nets carry the same inverter and load, so both samplers see the same clock edge and decide after the same delay. A sampler on a slower clock edge decides later, and a vdd load on the clock net itself moved the late onset by far more than its edge (see below).
- The window's width comes mostly from the line side, which holds at every corner because the line is locked to T/8 there.
- The two extra gate loads on the late shifter's outputs put a small part of the width on vdd. It grows at ss and shrinks at ff, and offsets the line side's share, which narrows at ss because the heavier late replica's slower edges make its shifter fire earlier at the slow corner.

The cell keeps the six delay_stage instances of the previous cell on vreg and has no dummy samplers, so its vdd load is lower than before.

On the present delay stage the two extra INVx3 inputs on each late shifter output put the late onset past 15 ps, and they are now one INVx2 input each (monitor-late-onset). The figures below are from the earlier stage and cell.

## Results

The monitor bench without mismatch, 4 GHz, held code and vreg found by the bench (schematic). The onset is the error at which a sampler starts to flag, between the last clear step and the first flagged one (1 ps steps).

| Corner | Held code | vreg | Early clock | Late clock | Early onset | Late onset | Centre | Width |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.521 V | −22.1 ps | −2.6 ps | 9.2 to 10.2 ps | 10.5 to 11.5 ps | +0.7 ps | 20.7 ps |
| ss | 6 | 0.506 V | −27.2 ps | −8.5 ps | 8.0 to 9.0 ps | 10.9 to 11.9 ps | +1.4 ps | 19.9 ps |
| ff | 12 | 0.518 V | −19.1 ps | +0.2 ps | 10.6 to 11.6 ps | 8.9 to 9.9 ps | −0.8 ps | 20.5 ps |

The clock columns give each monitor clock against clock_ls at half supply, and the centre is half the late onset less the early one, positive when the window sits late. The clocks lead by 19 to 27 ps, and the samplers' decision delays (8 to 9 ps at ff, 12 to 14 ps at tt, 19 to 20 ps at ss, the late one the longer) bring the window back to within 1.5 ps of lock at every corner, with its width within 0.8 ps of 20 ps.

## Mismatch

Over seeds 1 to 5 at tt the window moves far more than the plan's 1.2 ps sigma allows, almost all of it on the late side.

| Seed | Early clock | Late clock | Early onset | Late onset |
|---|---|---|---|---|
| 1 | −22.3 ps | −4.7 ps | 10.0 to 11.1 ps | 7.5 to 8.6 ps |
| 2 | −21.3 ps | −2.1 ps | 8.8 to 9.8 ps | 10.9 to 11.9 ps |
| 3 | −23.5 ps | −7.8 ps | 11.1 to 12.1 ps | 4.4 to 5.4 ps |
| 4 | −19.6 ps | +1.1 ps | 7.2 to 8.2 ps | 14.4 to 15.5 ps |
| 5 | −21.9 ps | −3.9 ps | 9.3 to 10.3 ps | 9.4 to 10.4 ps |

The onset sigma is 1.5 ps early and 3.7 ps late, so monitor_clear (4.4 ps against at least 5) and monitor_flag (15.5 ps against at most 15) both fail at tt. Both clocks move the same way in every seed, which points at the tap 0 path that they are measured against, but the late clock moves two to three times as far. The late replica's heavy load gives it the slowest edges of the three paths, so the threshold offsets of its stage and of its shifter's input pair turn into the largest time shifts.

Not done: the late side needs its lag with faster edges and less mismatch, for example several late replicas in parallel, each with its share of the load, so that their offsets average and their edges stay as fast as tap 0's. The early side, at 1.5 ps, also needs about a third less. The seed at ss moved the window 3.2 ps early and the seed at ff 1.7 ps late, each a single seed.

## Failures on the way

### Clocks taken two gates earlier lead by too much

Symptom: with each clock taken straight from its shifter output, the early clock led clock_ls by 30.3 ps and the late clock by 13.8 ps at tt, and the samplers decided 12.5 ps after them. The window then ran from −17.6 to −1.3 ps.

Cause: the two gates of the tap 0 path (INVx3, and INVx4 driving five samplers and 2 fF) take about 24.5 ps at tt, about twice the decision delay.

Fix: one gate after the shifter, as above.

### A vdd load on the late clock net moves its onset by more than its edge

Symptom: three INVx4 inputs on the late clock net, meant to add a vdd share to the window, moved the late clock by 2.4 ps at tt but the late onset by more than 3 ps, past 13 ps, and at ss past 14 ps.

Cause: the loads slow the clock's edge, and the sampler's tail turns on later on a slow edge, so the decision moves by more than the half-supply crossing.

Fix: the vdd share is taken on the shifter's outputs, ahead of the clock inverter, and the two clock nets are loaded alike.

### The window narrows at ss and widens at ff

Symptom: with the late side given two extra stage inputs and 2.6 fF, and no vdd share, the onsets were 9.0 and 11.7 ps at tt, 8.9 and 8.4 ps at ss, and 11.0 and 12.5 ps at ff. The centre stayed within 1.4 ps of lock, but the width ran from 17.2 ps (ss) to 23.5 ps (ff).

Cause: the late replica's heavy load gives it slower edges than tap 0, and its shifter fires earlier on them at ss (and later at ff) than tap 0's shifter does.

Fix: one extra stage input on the late side, the rest of the line-side lag as scaled capacitance, and two INVx3 inputs on each late shifter output. With 1.6 fF on each side the widths were 20.7, 21.0 and 21.5 ps at tt, ss and ff, with the window 1.3, 2.0 and −0.3 ps off centre, and the capacitance was lowered to 1 fF to move the late onset in by about 1.5 ps.

## Runs

The trial cells were run as prototype subcircuits ahead of the cells in the bench's own nominal deck (ulutaps/monitor.py, merged cells, no mismatch), from a script in the run folder on headers that `signoff sim` wrote, at code 8 and vreg 0.507 V (tt), code 3 and 0.501 V (ss) and code 11 and 0.502 V (ff), the lock points of the monitor stage bench's note. Those stage delays are a few percent short of T/8 with the present delay stage, so their figures place the window to within about 0.5 ps. The results table comes from the bench on the final cell:

```
MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
MONITOR_SEEDS=1 MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner ss --at fref=4e9
MONITOR_SEEDS=1 MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner ff --at fref=4e9
```
