# Reference buffer skew

## Crossing moved with vreg

Symptom: the first buffer had one pair of vreg inverters driven straight from vdd-level signals (an inverter for one side, an always-on pass gate for the other). At vreg 0.55 V the inp/inn skew was under 0.2 ps, but at 0.45 V it was +14.6 ps on the rising edge and -15.1 ps on the falling edge, the pair crossed at 38 % of vreg and inp had a 45 % duty cycle. At 0.62 V the skew was about 6 ps the other way. The three corners gave the same picture.

Cause: the NMOS of a vreg inverter with a vdd-level input sees the full vdd on its gate, while the PMOS sees only vreg. The ratio of fall to rise strength therefore follows vreg, and sizing can balance it at one vreg only.

Fix: a converter pair (3:2 fins) brings the signals down to vreg with a weak cross-coupled PMOS pair, and a second pair of inverters with vreg-level inputs drives the line, as a delay stage does. Both devices of the drivers now see vreg on their gates. With two delay stages at code 0 as the load, the skew is within ±0.7 ps at tt over vreg 0.45 to 0.62 V and at ss and ff at 0.55 V, and within ±3.9 ps at ss and 0.45 V.

Shown by: `signoff sim signoff/ulutaps.toml reference_buffer --corner tt --at vline=0.45` (and ss, ff) on the single-stage schematic.

## Driver ratio

The crossing is sensitive to a single fin in the drivers. With the delay-stage load, 4:2 (PMOS:NMOS) fins gave ±8.6 ps at tt and ±11 ps at ss, 5:3 gave ±4 ps, and 4:3 gives ±0.5 ps. The converter ratio matters as much: with the 6 fF load used before the delay stage was drawn, 3:2 against 2:1 brought the worst skew over the corners from 2.7 to 1.2 ps. Any change to the delay stage's input devices should be followed by a rerun of this bench at the three corners.

## Stage 0 left tap 0 with twice a tap's skew

Symptom: with the 6-unit cross-coupled pair in the delay stage and the crossing level shifters, a tap's tap_p rising edge settles about 4.0 ps after its tap_n falling edge, but tap 0 came out at 7.6 ps, and the crossings of tap 0 and tap 1 were 2.06 ps further apart than T/8. Spacing 0→1 was the worst systematic error (1.87 ps) and carried the largest sigma (note Spacing: systematic error alternating from phase to phase).

Cause: the buffer's last pair (4:3 fins, 1-fin cross-coupled pair) drove stage 0 and the monitor's four stage inputs with 44 ps edges and a crossing skew of −0.8 ps. A stage's own input has 27 ps rising and 20 ps falling edges, with the falling side 4 ps ahead, because its strong pair holds the rising side until the falling one has gone. A stage maps an input skew s to about 5.45 ps − 0.35 s, so stage 0 needs a stage's own 4 ps at its input to give tap 0 a tap's own skew. Faster edges alone (8:6 fins, 2-fin pair) brought tap 0 to tap 1 from 2.06 to 1.15 ps but left tap 0 at 7.65 ps.

Fix: the last pair is 7:7 fins of 1-fin units with a 4-unit cross-coupled pair, so it has a stage's own balance of fins and holds inp and inn together as a stage does. Every unit draws its own mismatch. In the spacing bench's lock deck at tt and 4 GHz (schematic, mismatch off):

| Last pair | Input skew | Tap 0 skew | Tap 0 to tap 1, crossings less T/8 | Worst spacing error |
|---|---|---|---|---|
| 4:3, pair 1 fin (earlier) | −0.82 ps | 7.56 ps | +2.06 ps | 1.87 ps (0→1) |
| 8:6, pair 2 fins | −1.23 ps | 7.65 ps | +1.15 ps | 1.68 ps (0→1) |
| 7:7, pair 4 fins (drawn) | +4.03 ps | 4.20 ps | +0.52 ps | 1.26 ps (0→1) |

The reference buffer bench at tt (vline 0.55 V, two stages at code 0 as the load) gives a skew of +1.79 ps rising and −1.87 ps falling, 10 to 12 ps edges and a crossing at 45 % of vline. At ss the skew is +2.54 and −2.71 ps and at ff +1.26 and −1.27 ps, inside the ±4 ps of the crossing rows, with the crossing at 45 % of vline at both. The bench's load still counts one stage input for the monitor, which now has four.

Shown by: `build/scratch/buffer/run.py` on the nominal_lock0 deck of the scratch spacing run at tt and 4 GHz, each buffer given as a subcircuit ahead of the cells; `signoff sim signoff/ulutaps.toml reference_buffer --corner tt` (and ss, ff).
