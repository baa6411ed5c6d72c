# Interpolator

The interpolator mixes the outputs of the two phase muxes. Each of its eight units holds two tri-state inverters on vreg, one fed by `even` and one by `odd`, and `weight[i]` enables exactly one of them, so unit i is driven by `odd` when `weight[i]` is 1. All sixteen tri-states drive one mixing node `mix`, which carries an explicit 8 fF capacitor. A regenerating inverter on vreg turns `mix` into `outb`, and a second inverter makes `out`. `mix` has the polarity of the taps, so `out` is in phase with them and `outb` is inverted. Both go to the level shifter.

| Port | Direction | Function |
|---|---|---|
| even, odd | in | mux outputs, vreg swing |
| weight[7:0] | in | thermometer count of units on `odd`, vdd swing, static in use |
| out, outb | out | interpolated clock and its complement, vreg swing |
| vreg, vdd, vss | supply | the units run on vreg, the weight complements on vdd |

xschem writes the bus ports most significant bit first, and breaks the line:

```
.subckt interpolator even odd weight[7] weight[6] weight[5] weight[4] weight[3] weight[2] weight[1] weight[0] out outb vreg vdd
+ vss
```

The pin order comes from `interpolator.sym`; without the symbol xschem would take the order of the pin instances in the schematic.

## Sizing

| Devices | Size | Reason |
|---|---|---|
| unit PMOS input and enable | 2 fins each | with the 1-fin NMOS pair, `mix` rises and falls within 20% of each other |
| unit NMOS input and enable | 1 fin each | smallest load on the mux outputs |
| Cmix | 8 fF × cap_scale | `mix` finishes its fall at ss, 4 GHz, from vreg 0.47 V on taps high for 55 % of the period; 12 fF did not (see the note on iclk at ss) |
| regenerating inverter | 2 fins each | 0.2 fF on `mix` |
| output inverter | 3 fins each | 14 ps edges on `out` (20 ps on `outb`) at tt |
| weight complement inverters | 1 fin each, on vdd | static |

The inputs of every tri-state sit next to the rails and the enables next to `mix`, so a disabled unit shows its input no swing. The cell holds 84 transistors: 64 in the units, 16 in the weight complements and 4 in the two output inverters. `out` follows `outb` by one inverter delay, so the level shifter sees its two inputs slightly skewed.

## Testbench

`benches/interpolator.sp` drives two phase muxes from eight emulated taps and loads `out` and `outb` with 1.5 fF each plus wire, which stands in for the level shifter until that cell exists. Each tap comes from its own pulse source, delayed by a multiple of an eighth of the period, through a kit inverter and a vreg stage with a line-like load, so the spacing is exact at every corner and the tap edges are 13 to 50 ps. vreg is 0.6 V at 4 GHz and 0.47 V at 2.5 GHz, the values at which the same stage, chained, has a delay of one spacing at tt. `--at vreg=` moves it. Each tap is high for half the period unless `--at tap_high=` sets another share (the line's own taps are high for 53 to 57 %).

The controls step the code through sector 0 (even on phase 0, odd on phase 1, w = 0 to 8), switch the even mux to phase 2 with every unit on odd, step through sector 1 (units moving to phase 2), switch the odd mux to phase 3 with every unit on even, and take one more step. Each setting holds for three cycles and is measured in the middle one. The bench prints the output position for each w of sector 0, the largest and smallest one-code step over all 17 steps (both boundaries included) for rising and falling edges, the endpoint INL of both sectors, the move at each boundary, and the 20 to 80% edge of `mix` over the spacing with all units on one phase (w = 0) and with half on each (w = 4).

## Results

Bench defaults (vreg 0.6 V at 4 GHz, 0.47 V at 2.5 GHz). Steps and INL in LSB (spacing/8), worst of rising and falling edges; the ratio is the `mix` edge over the spacing at w = 0, rising and falling.

| Corner | Rate | Largest step | Smallest step | INL | Boundary moves | Mix edge ratio | Tap edge |
|---|---|---|---|---|---|---|---|
| tt | 4 GHz | 1.13 | 0.78 | 0.42 | 0.001, 0.001 | 1.07, 1.27 | 22.2 ps |
| tt | 2.5 GHz | 1.14 | 0.81 | 0.39 | 0.002, 0.002 | 1.03, 0.96 | 32.5 ps |
| ss | 4 GHz | 1.10 | 0.75 | 0.39 | 0.004, 0.008 | 1.81, 2.13 | 36.8 ps |
| ss | 2.5 GHz | 1.06 | 0.88 | 0.20 | 0.002, 0.002 | 1.58, 1.57 | 50.3 ps |
| ff | 4 GHz | 1.26 | 0.66 | 0.78 | 0.000, 0.000 | 0.66, 0.77 | 13.5 ps |
| ff | 2.5 GHz | 1.29 | 0.67 | 0.81 | 0.002, 0.000 | 0.66, 0.60 | 20.5 ps |

Rising output position from phase 0, w = 0 to 8 of sector 0, in ps:

| Corner | Rate | Positions |
|---|---|---|
| tt | 4 GHz | 95.8 100.0 104.3 108.5 112.7 116.6 120.4 123.9 127.2 |
| tt | 2.5 GHz | 155.9 163.0 170.1 176.9 183.4 189.6 195.5 201.0 206.1 |
| ss | 4 GHz | 134.6 138.5 142.5 146.5 150.5 154.6 158.5 162.4 166.2 |
| ss | 2.5 GHz | 210.7 217.3 223.9 230.5 237.0 243.3 249.5 255.4 260.9 |
| ff | 4 GHz | 64.3 68.5 73.2 77.9 82.2 86.2 89.7 92.9 95.7 |
| ff | 2.5 GHz | 108.1 116.2 124.2 131.6 138.2 144.1 149.4 154.1 158.3 |

With wire loads doubled (`--at wire_scale=2`) at tt the largest step is 1.09 LSB at 4 GHz and 1.10 at 2.5 GHz, and the ratio rises to 1.17 to 1.37 and 1.06 to 1.13.

The selects that change the unweighted side move the output by at most 0.008 LSB at the bench defaults and 0.06 LSB at ss, 4 GHz, vreg 0.5 V. The mixing edge misses its window of 1 to 1.5 spacings at ss and ff; see the note on the mixing edge.

A run takes about 2 minutes at 4 GHz and 3.5 minutes at 2.5 GHz.
