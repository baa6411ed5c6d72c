# Loop filter: switch size against leakage

## Symptom

lvt switches sized for an R*C of 12 ps need about 190 fins in all, and an lvt fin leaks 1.2 nA at ss (125 C) with 50 mV across it (single-device operating point). Once vctrl has moved from the voltage at which a bit turned off, the bottom plate of that capacitor follows vctrl and the off switch discharges it, so vctrl drifts by the leakage over the on capacitance (257 fF at code 0, ss). The estimate is 220 nA, or 85 mV in 100 ns, against the 1 mV allowed. We did not simulate this version.

## Cause

Bottom-plate switches see no voltage while vctrl stays where the code was set (during preset), so a static hold hides the leakage. The loop moves vctrl by up to 50 mV after the preset is released, and then every off switch leaks.

## Fix

sram switches, which leak 0.015 nA a fin at ss with 50 mV across them but need 10.2 kohm a fin. Their fins scale with the capacitor (about 2.8 fF a fin): R*C is 19 ps at tt, 34 ps at ss and 11 ps at ff, and vctrl drifts -0.02 mV (tt), -0.87 mV (ss) and -0.004 mV (ff) in 100 ns at code 0 after a 50 to 70 mV lift. More fins would bring ss below 30 ps but take the drift past 1 mV.

Shown by `signoff sim signoff/ulutaps.toml loop_filter --corner ss` (figure `hold_drift_mv`).

## Preset

With 2-fin sram devices the preset gate took 83 ns (tt) to bring vctrl from 0.1 V to within 2 mV of mid at code 15. At 6 fins it takes 62 ns (tt), 87 ns (ss) and 40 ns (ff), which is close to the ladder's own recovery: charge sharing with 643 fF pulls mid down by 80 mV, and the ladder's 8.6 kohm and 1 pF bring it back with a 15 ns time constant. The gate's release moves vctrl by less than 0.01 mV, since the NMOS and PMOS charges cancel.
