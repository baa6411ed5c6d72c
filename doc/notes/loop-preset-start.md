# Loop bench: search read a slow line after a cold preset

## Symptom

The first transistor loop at tt and 4 GHz never locked. The line-only run found start code 10 (code 10 at 214 ps and code 11 at 254 ps at the preset), but the search stepped on through codes 11, 12 and 13 and held code 14 when the run ended, still searching, with tap 8 70 ps early against two periods. vctrl started at the preset (0.302 V) and fell to 0.234 V within 4 ns, then climbed back to 0.304 V only by 70 ns. vreg followed at 0.43 to 0.52 V, so every code read late with no early reading before it, and the search treated each as an alias from below.

## Cause

The bench set vctrl and the ladder's mid tap to the preset with `.ic`, but the nodes of the filter's capacitor chain started at 0 V. With preset asserted, the clear switches short the chain capacitors and join the base capacitor (310 fF) to vctrl, so charge sharing pulled vctrl down by 70 mV. The ladder's mid tap recharges vctrl and its 1 pF hold capacitor through about 8.6 kohm, a time constant near 11 ns, which is longer than the first search steps. In the product the preset holds for microseconds after power-up, so this is a fault of the bench's start state and not of the circuit.

## Fix

The bench now starts every node of the filter chain at the preset with vctrl and the mid tap, which is the state a long preset leaves.

## Runs

`signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9` before the fix (47.8 minutes of CPU) and after it.
