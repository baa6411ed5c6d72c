# Charge pump: down current survived pump_on = 0

## Symptom

With pump_on low, an up pulse and a locked pair still moved -0.14 fC into vctrl at 0.30 V, and up to 0.35 fC at the range ends.

## Cause

pump_on stopped the bias and pulled pb to vdd, which turns off the up source and the feed of the down reference. The down reference is a diode with no current path left, so nb decayed only through its own subthreshold current, over microseconds, and the sink kept conducting.

## Fix

An inverter on vdd makes pump_off, which drives a 1-fin NMOS from nb to vss. Off, the pump now moves 0.03 to 0.045 fC for an up pulse plus a locked pair (charge sharing of the floating source nodes) and draws 0.06 uW (tt).

Shown by `signoff sim signoff/ulutaps.toml charge_pump --corner ff` (figures `q_off_fc`, `power_off_uw`).
