# Phase mux

The phase mux is a one-hot 4:1 selector of four tri-state inverters on vreg sharing one output. `select[k]` enables input k, and an inverter on vdd makes its complement for the PMOS enable. The output is the selected tap inverted. Two muxes feed the interpolator: the even one takes phases 0, 2, 4 and 6 on `in[0]` to `in[3]`, the odd one phases 1, 3, 5 and 7.

| Port | Direction | Function |
|---|---|---|
| in[3:0] | in | line taps, vreg swing |
| select[3:0] | in | one-hot, vdd swing, static in use |
| out | out | selected tap inverted, vreg swing |
| vreg, vdd, vss | supply | tri-states on vreg, select complements on vdd |

xschem writes the bus ports most significant bit first:

```
.subckt phase_mux in[3] in[2] in[1] in[0] select[3] select[2] select[1] select[0] out vreg vdd vss
```

The pin order comes from `phase_mux.sym`; without the symbol xschem would take the order of the pin instances in the schematic.

## Sizing

| Devices | Size | Reason |
|---|---|---|
| PMOS input and enable | 3 fins each | out rises in 23 ps at tt, 4 GHz, vreg 0.6 V, and completes its swing at ss, 4 GHz, vreg 0.5 V |
| NMOS input and enable | 2 fins each | out falls in 21 ps at tt; 1-fin stacks lost the swing at ss |
| select complement inverters | 1 fin each, on vdd | static |

The inputs sit next to the rails and the enables next to `out`, so an unselected input sees no swing from `out`. The cell holds 24 transistors.

## Testbench

`benches/phase_mux.sp` drives the even mux from four emulated taps (the same taps as the interpolator bench) with a zero-volt source in series with `in[0]` to carry its current, and loads it with the interpolator with every unit on the even side, its heaviest load. The odd mux completes the interpolator. The select steps through the four inputs, three cycles each. The bench prints the delay from each selected tap to `out`, the 20 to 80% edges of `out`, and the charge drawn by `in[0]` over each of its edges when it is selected and when inputs 1, 2 and 3 are, as a capacitance.

## Results

| Corner | Rate | vreg | Delay, tap rising | Delay, tap falling | out fall, rise | Tap load selected | Tap load unselected |
|---|---|---|---|---|---|---|---|
| tt | 4 GHz | 0.6 V | 21.7 ps | 25.8 ps | 21.4, 22.7 ps | 0.266 fF | 0.217 fF |
| tt | 2.5 GHz | 0.47 V | 32.8 ps | 41.7 ps | 25.6, 31.4 ps | 0.236 fF | 0.188 fF |
| ss | 4 GHz | 0.6 V | 30.3 ps | 31.4 ps | 31.5, 33.3 ps | 0.246 fF | 0.200 fF |
| ss | 2.5 GHz | 0.47 V | 43.8 ps | 46.7 ps | 38.3, 44.4 ps | 0.228 fF | 0.180 fF |
| ff | 4 GHz | 0.6 V | 15.7 ps | 20.3 ps | 15.7, 16.7 ps | 0.299 fF | 0.246 fF |
| ff | 2.5 GHz | 0.47 V | 23.7 ps | 33.8 ps | 17.8, 23.4 ps | 0.254 fF | 0.204 fF |

The four inputs give the same delay within 0.02 ps. With wire loads doubled at tt and 4 GHz the delays are 24.8 and 29.1 ps and the edges 23.9 and 25.6 ps. A run takes under two minutes.

The tap load changes by 46 to 53 aF with the selection; see the note on the tap load.
