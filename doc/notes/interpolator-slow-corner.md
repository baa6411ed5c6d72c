# Interpolator losing its swing at ss and 4 GHz

## Symptom

Three sizings failed at ss and 4 GHz, where the mux and mixing edges are slowest against a half period of 125 ps.
- Muxes of 1-fin tri-states and a 10 fF node, vreg 0.6 V: the mux output swung only between 0.03 and 0.50 V, `mix` between 0.16 and 0.58 V, and `out` made runt pulses (it fell only to 0.45 V). The bench found no `mix` edge and printed steps of −192 LSB.
- 1-fin unit PMOS enable, mux PMOS at 2 fins, mux NMOS at 1 fin and an 8 fF node, vreg 0.55 V: `mix` reached only 0.46 V of 0.55 V, and at w = 4, where its edge is longest, it never crossed 80%.
- The same mux with 2-fin unit PMOS enables and a 9 fF node, vreg 0.5 V: `mix` no longer reached 80% with all units on one phase, and from w = 5 the output came more than a period after phase 0. At vreg 0.52 V the same cell worked.

## Cause

The mux output and `mix` are two slow edges in series on vreg. At ss, 125 °C and 0.665 V supply the weak mux stacks and the unit pull-up could not finish either transition within half a period. The preset puts vreg near 0.52 V at ss, and the line locks at or a little above it, so the cell must work down to about 0.5 V.

## Fix

- Mux stacks at 2 fins (NMOS) and 3 fins (PMOS).
- Unit PMOS enable at 2 fins, which makes `mix` rise about as fast as it falls.
- Node at 12 fF, the largest that still settles at ss, 4 GHz, vreg 0.5 V (14 fF moved the output by 0.14 LSB at the sector boundaries there). It was later cut to 8 fF, because the line's own taps, high for 55 % of the period, and its lock below 0.5 V left too little time for the fall (see the note on iclk at ss).

The final cell at ss, 4 GHz, vreg 0.5 V gives steps of 0.69 to 1.15 LSB, an INL of 0.53 LSB and boundary moves of 0.06 LSB. The stronger mux costs linearity at ff; see the note on the mixing edge.

## Runs

```
signoff sim signoff/ulutaps.toml interpolator --corner ss
signoff sim signoff/ulutaps.toml interpolator --corner ss --at vreg=0.55
signoff sim signoff/ulutaps.toml interpolator --corner ss --at vreg=0.5
```

Each failed with the sizing listed above; the last is also the final cell's check.
