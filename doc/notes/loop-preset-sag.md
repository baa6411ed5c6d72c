# Loop: vctrl sags under the preset while the search starts

## Symptom

At ss and 4 GHz the loop bench starts at code 8, one below code 9, the first code that the line-only run finds late at the preset (code 8 at 246 ps, code 9 at 280 ps). The search read code 8 late with no early reading before it, took it for an alias from below and stepped on through codes 9, 10 and 11. The run ended at code 12, still searching, with tap 8 112 ps early.

vctrl starts at the preset (0.291 V at ss), falls to 0.266 V by 3 ns and climbs back only slowly (0.278 V at 30 ns, 0.289 V at 75 ns). vreg follows at 0.494 V instead of 0.559 V, so the line is slower than at the preset. At tt the same sag is 23 mV (0.300 V to 0.277 V) and lasts about 35 ns, and there it changes no decision.

## Cause

The sag starts when the reference and lclk start (1.5 to 3 ns). We have not isolated which block pulls vctrl down then: the regulator's input pair, the pump's replica amplifier and the two rail comparators all sit on vctrl and begin to switch at that time. The preset holds vctrl only through the ladder's mid tap, about 8.6 kohm with 1 pF on it, so vctrl returns with a time constant near 11 ns and needs several search steps to settle. The line-only run that picks the start code drives vctrl through 200 ohm and does not see the sag.

## Fix

None yet. A preset source of low impedance, which the revised plan asks for anyway (a level that does not follow vdd), would hold vctrl through the start. Until then the ss rows of lock and static_error stay open.

## Runs

`signoff sim signoff/ulutaps.toml loop --corner ss --at fref=4e9` after the start-code fix (start code 8), and the CI run of `signoff run` for tt (start code 10).
