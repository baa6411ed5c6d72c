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

So the pump, with pump_on low, still takes charge from vctrl once the detector starts to pulse, or while its own bias starts up. We have not told these two apart. The preset holds vctrl only through the ladder's mid tap, about 8.6 kohm with 1 pF on it, so vctrl returns with a time constant near 11 ns and needs several search steps to settle. The line-only run that picks the start code has no pump and drives vctrl through 200 ohm, so it does not see the sag.

## Fix

None yet. The pump must move no charge while pump_on is low, and a preset source of low impedance, which the revised plan asks for anyway (a level that does not follow vdd), would hold vctrl through the start. Until then the ss rows of lock and static_error stay open.

## Runs

`signoff sim signoff/ulutaps.toml loop --corner ss --at fref=4e9` after the start-code fix (start code 8), and the CI run of `signoff run` for tt (start code 10). The table comes from that tt deck cut to 6 ns with behavioural blocks included first, run with `ngspice -b` outside the benches.
