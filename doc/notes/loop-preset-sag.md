# Loop: vctrl sags under the preset while the search starts

## Symptom

At ss and 4 GHz the loop bench starts at code 8, one below code 9, the first code that the line-only run finds late at the preset (code 8 at 246 ps, code 9 at 280 ps). The search read code 8 late with no early reading before it, took it for an alias from below and stepped on through codes 9, 10 and 11. The run ended at code 12, still searching, with tap 8 112 ps early.

vctrl starts at the preset (0.291 V at ss), falls to 0.266 V by 3 ns and climbs back only slowly (0.278 V at 30 ns, 0.289 V at 75 ns). vreg follows at 0.494 V instead of 0.559 V, so the line is slower than at the preset. At tt the same sag is 23 mV (0.300 V to 0.277 V) and lasts about 35 ns, and there it changes no decision.

## Cause

The sag starts when the reference reaches the detector (1.5 to 3 ns) and comes from the charge pump. On the tt deck cut to 6 ns, with one block at a time taken from its behavioural model and the rest on transistors, vctrl at 3 ns was:

| Block replaced | vctrl at 3 ns |
|---|---|
| none | 0.2774 V |
| regulator | 0.2764 V |
| samplers | 0.2772 V |
| charge pump | 0.2985 V |

With pump_on low the pump's sources and amplifier were off, but its steering switches still followed up and dn. Each pulse joined vctrl to the pump's floating idle path (usrc, dsrc and the 100 fF dummy node), which starts near 0 V, and so charged that path from vctrl. The bias start-up is not the cause (charge_pump-preset-sag.md). Sense sources in the pump's vctrl connections on the same deck showed 7.6 fC taken in the first 3.5 ns while the dummy node rose from 14 to 78 mV. During the preset, vctrl reaches the ladder's 1 pF and the filter's base capacitor only through switches, so each pulse's 0.5 to 1.4 fC pulls vctrl down by 5 to 13 mV before it spreads. The ladder's mid tap, about 8.6 kohm with 1 pF on it, then restores vctrl with a time constant near 11 ns, which needs several search steps. The line-only run that picks the start code has no pump and drives vctrl through 200 ohm, so it does not see the sag.

## Fix

The pump's four steering switches now take their gates through pass gates that conduct only while pump_on is high, with clamps that hold them open while it is low (charge_pump-preset-sag.md). From power-up with pump_on low and the detector pulsing at 4 GHz, the pump bench moves 0.13 fC (tt), 0.35 fC (ss) and 0.020 fC (ff) out of vctrl in the first 10 ns, against 17.2, 18.6 and 15.7 fC before, and the same with or without pulses. The loop bench has not yet been rerun with the new pump. A stiffer preset level, which the revised plan asks for anyway (a level that does not follow vdd), would also hold vctrl against what remains. Until the loop runs again the ss rows of lock and static_error stay open.

## Runs

`signoff sim signoff/ulutaps.toml loop --corner ss --at fref=4e9` after the start-code fix (start code 8), and the CI run of `signoff run` for tt (start code 10). The table comes from that tt deck cut to 6 ns with behavioural blocks included first, run with `ngspice -b` outside the benches. The pump's charge comes from that deck cut to 3.5 ns with 0 V sources in series with the pump's connections to vctrl. The pump figures after the fix come from `signoff sim signoff/ulutaps.toml charge_pump` at each corner.
