# Reference buffer skew

## Crossing moved with vreg

Symptom: the first buffer had one pair of vreg inverters driven straight from vdd-level signals (an inverter for one side, an always-on pass gate for the other). At vreg 0.55 V the inp/inn skew was under 0.2 ps, but at 0.45 V it was +14.6 ps on the rising edge and -15.1 ps on the falling edge, the pair crossed at 38 % of vreg and inp had a 45 % duty cycle. At 0.62 V the skew was about 6 ps the other way. The three corners gave the same picture.

Cause: the NMOS of a vreg inverter with a vdd-level input sees the full vdd on its gate, while the PMOS sees only vreg. The ratio of fall to rise strength therefore follows vreg, and sizing can balance it at one vreg only.

Fix: a converter pair (3:2 fins) brings the signals down to vreg with a weak cross-coupled PMOS pair, and a second pair of inverters with vreg-level inputs drives the line, as a delay stage does. Both devices of the drivers now see vreg on their gates. With two delay stages at code 0 as the load, the skew is within ±0.7 ps at tt over vreg 0.45 to 0.62 V and at ss and ff at 0.55 V, and within ±3.9 ps at ss and 0.45 V.

Shown by: `signoff sim signoff/ulutaps.toml reference_buffer --corner tt --at vline=0.45` (and ss, ff) on the single-stage schematic.

## Driver ratio

The crossing is sensitive to a single fin in the drivers. With the delay-stage load, 4:2 (PMOS:NMOS) fins gave ±8.6 ps at tt and ±11 ps at ss, 5:3 gave ±4 ps, and 4:3 gives ±0.5 ps. The converter ratio matters as much: with the 6 fF load used before the delay stage was drawn, 3:2 against 2:1 brought the worst skew over the corners from 2.7 to 1.2 ps. Any change to the delay stage's input devices should be followed by a rerun of this bench at the three corners.
