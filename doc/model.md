# Behavioural loop model

The model is the DLL reduced to its phase error, in ngspice. Three Verilog-A modules (va/) hold the line, the regulator, and the charge pump with the loop filter. They are compiled by OpenVAF (`make model`, into build/model/) and use continuous-time constructs only. The control logic is the RTL itself, run by Verilator through d_cosim from build/logic/ulutaps_control.so. The model bench (benches/model.py, ulutaps/model.py) measures the blocks at its corner through the transistor netlists, fits the model's parameters, and then runs the cold starts, temperature ramps and phase steps that the rows one_period, drift_error, drift_lock, bandwidth_low and bandwidth_high are judged on.

## Equations

The line's tap 8 delay is

    tau = D(code) · exp(o(T) + s(code) · k(T) · P(x)),   x = ln(vreg / vref),   P(x) = a1·x + a2·x²

D(code) is the delay of each code at vref, the median supply of the preset run, at the corner's temperature. P is the common supply dependence, carried on along its tangent outside the supplies that were measured, and s(code) scales it for each code, since the banks change the line's sensitivity. o(T) and k(T) are an offset and a sensitivity gain at each temperature end, with o = 0 and k = 1 at the corner's own temperature, and are interpolated linearly in temperature.

The detector's error is e = tau − T + p, positive when tap 8 is late. T comes in as a voltage (ns), and p is the reference phase input: a reference phase step of Δ at t0 reaches the detector as p = −Δ for one period from t0, written as a PWL source by the script.

The regulator gives vreg from a table of vreg against vctrl (0 to 0.7 V in 25 mV steps) at each measured temperature, interpolated linearly in vctrl and in temperature, behind one pole. The table includes the floor at low vctrl and the dropout at the top, so a drifting loop runs out of supply where the circuit does.

The pump and filter integrate

    CL(code) · dvctrl/dt = pump_on · (Ich(vreg, T) · e_w / T + q(vctrl, T) / T)

where e_w is e wrapped into ±T/2, so that a line near two periods is pulled to two periods as the detector would pull it. Ich = i0 + i1·(vreg − 0.55) + i2·(vreg − 0.55)² is the average of the up and down currents with the pump held on, and q = q0 + q1·(vctrl − 0.3) is the charge that one locked cycle (equal up and down pulses from kit inverters) leaves on vctrl. While `preset` is high a switch of 1 kΩ ties vctrl to the preset cell, modelled as its level (the line bench's preset run, repeated at each temperature end, since the cell's level moves with temperature) behind the 11 kΩ·res_scale that feeds its diode, with its 1 pF·cap_scale. That resistance is an upper bound, so the model's preset settles more slowly than the circuit's. While `pump_on` is low the pump carries no current.

CL(code) is computed from the loop filter's netlist: every node but vctrl floats, each switch gated by code[k] shorts its terminals when bit k is set, and the capacitance seen at vctrl follows from the capacitor network.

## Logic inputs

The samplers are read from each tap's wrapped phase at the reference edge. Tap k reads the reference at −k·tau/8 modulo T and is high in the first half period, so

| Input | Reads | Meaning |
|---|---|---|
| late | tap 8 low | tap 8's edge after the reference edge |
| guard[0..3] | taps 2, 3, 5, 6 | 0, 0, 1, 1 between 0.8T and 1.33T |
| mon_early | tap 8 high at −w | e below −w |
| mon_late | tap 8 high at +w | e below +w |
| rail_low, rail_high | vctrl below 0.1·vdd, above 0.9·vdd | |

The monitor is clear for mon_early = 0 and mon_late = 1, that is for |e| < w. The window w is 5 ps until the monitor bench gives the lowest onset at each corner. lclk, the reference divided by 8, is a digital nand fed back on itself through half an lclk period, so its edges are events and put no breakpoints in the analog solution (model-runs-lclk-breakpoints). The deck runs trap with ngspice's usual trtol of 7, and a maximum step of four periods, or a quarter period in the bandwidth runs. The logic's hookup lives in one function (`logic_lines`), so the logic bench can swap in the top with its registers.

## Fitting

Every fit runs at the bench's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the temperature overridden after the header for the ends (−40 and 125 °C), and each run's log checked for the temperature it ran at.

| Block | Runs | Parameters |
|---|---|---|
| Line | line bench decks (ulutaps.line.simulate) through the regulator: every code at the preset; five codes at vreg 0.45 V and at the regulator's top less 15 mV; two at 0.33 V; four at the preset and two at the top less 15 mV at each temperature end | D(code), s(code), vref, a1, a2, o(T), k(T) |
| Regulator | the cell under the regulator bench's line load at 2.5 and 4 GHz, vctrl walked over the table's grid, and a 10 mV step at the preset | vreg tables at each temperature (load interpolated to the run's rate), pole from the area of the step response |
| Pump | the cell with up or down held on at vreg 0.40 to 0.70 V, read from 1 to 2.9 ns; in a second deck, eight locked cycles at vctrl 0.25, 0.30 and 0.35 V after 8 ns | i0, i1, i2, q0, q1 at each temperature |
| Filter | the netlist | CL(code) |

The line runs take a 4 ps maximum step, which lengthens each code's delay by 0.2 to 0.5 ps against 2 ps. The runs at ff's own -40 °C and the tt run at the high supply and -40 °C stop at 4 ps, so they start at 2 ps (model-fit-line-step). The pump decks use KLU, and the line runs keep the default solver (model-fit-line-solver).

## Runs

| Figure | Runs |
|---|---|
| wrong_period_locks | cold starts from start codes 0, 5, 10 and 15 with vctrl at the ladder's low, mid and high taps, at 2.5 and 4.0 GHz and 0.5 % either side of every code boundary in band, at the corner's own temperature; a start counts unless it ends with lock high, no cal_fail and |e| under T/8 |
| drift_error_ps, drift_lock_drops | lock at one temperature end, then one ramp to the other at 1 °C/µs and 10 µs held there, from each end, at both rate ends and at one more rate (below); monitor window 5 ps. A run that is not locked when its ramp starts counts as a drop. The hold lets a code that falls just short of one period at the far end run vctrl into the rail flag, which takes about a microsecond |
| bw_ratio_min, bw_ratio_max | a 5 ps reference phase step at both ends of each held code's part of the band, 1 % inside it, from a start two codes below and after the time of a whole failed search and restart (an end that is not locked by then is counted in bw_unlocked_ends); the decay rate of e is fitted between 50 % and 5 % of its peak, where the slowest mode dominates, and divided by 2π·fref |

The corners place the temperature ends (ss runs at 125 °C and ff at −40 °C), so the cold starts run at each corner's own temperature, and the ramps carry a held code through the whole range.

A drift run that went there and back would repeat, on its return, the way of the run from the other end, only with the other end's held code, so each run ramps once. The third rate is taken from the fastest references of the held codes (those more than 2 % from a rate end). For each, we find the code that the search holds at each end's preset, the vreg that holds it at one period at every fitted temperature, and the vctrl that gives that vreg. The rate whose vctrl comes nearest a rail threshold (0.1 or 0.9 of vdd) is run. Near the low rail the pump's current, and with it the loop gain, is least, and at the high rail the rail flag ends tracking. Each candidate's margin is printed as drift_rail_margin_v_*.

## Fitted parameters at tt

From `signoff sim signoff/ulutaps.toml model --corner tt` on the resized line with the preset cell (preset vctrl 0.272 V, vreg 0.49 V). The line model fits every measured delay to 0.74 % rms.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D at 0.503 V (ps) | 153 | 171 | 170 | 181 | 189 | 199 | 211 | 227 | 242 | 262 | 287 | 318 | 363 | 421 | 515 | 654 |
| s | 1.07 | 1.02 | 0.98 | 0.98 | 0.99 | 1.00 | 1.01 | 1.02 | 1.01 | 1.00 | 0.99 | 0.97 | 0.98 | 0.98 | 0.98 | 0.98 |
| CL (fF) | 51 | 56 | 58 | 65 | 66 | 74 | 77 | 90 | 85 | 101 | 107 | 132 | 135 | 180 | 199 | 311 |

| Parameter | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| Line offset o, gain k (a1 = −2.07, a2 = 1.66) | −0.034, 1.11 | 0, 1 | 0.003, 0.85 |
| Regulator gain at the preset | 1.79 | 1.78 | 1.63 |
| Regulator pole (ps) | 135 | 164 | 221 |
| Regulator top, 2.5 / 4 GHz load (V) | 0.691 / 0.685 | 0.689 / 0.683 | 0.687 / 0.680 |
| Pump current at vreg 0.55 V (µA) and slope (µA/V) | 25.2, 95 | 25.2, 90 | 26.0, 85 |
| Pump charge a locked cycle at vctrl 0.3 V (fC) | 0.013 | 0.009 | 0.000 |

Note that CL(code) is not monotonic at code 8, where bit 3 alone shorts the smallest capacitor of the chain.
