# Charge pump: up/down match against headroom

## Symptom

Single mirror devices gave 4.8 % (tt) to 5.6 % (ff) of up/down mismatch between vctrl 0.25 V and 0.35 V. Stacks of three with small switches matched to 2 % but lost 25 % to 30 % of the down current at vctrl 0.1 V and of the up current at vctrl 0.55 V at ss.

## Cause

At these current densities the FinFET output conductance is set by DIBL: one device changes its current about 4.5 %/100 mV of drain voltage, and up and down move in opposite directions with vctrl. Stacking lowers that, but each stack needs more drain voltage before it saturates, and at 125 C (kT/q = 34 mV) the margin at the rails is small. The 4-fin steering switches took another 30 mV from the down side at vctrl 0.1 V.

## Fix

- Three-device stacks (lvt) for the up source, its copy feeding the down reference, the down diode and the down sink.
- Low current density: 48 fins a device for the PMOS stacks, 28 for the NMOS stacks, which puts nb at 0.28 to 0.32 V over corners, where the down reference matches the sink exactly.
- 16-fin steering switches, slvt on the up side where vctrl leaves only 0.3 V of gate drive.

| Corner | Mismatch at 0.25 / 0.30 / 0.35 V | Worst current at 0.1 V | Worst current at 0.55 V |
|---|---|---|---|
| tt | +1.7 / -0.1 / -2.0 % | -11.7 % (down) | -7.7 % (up) |
| ss | +1.8 / 0.0 / -1.6 % | -16.9 % (down) | -16.6 % (up) |
| ff | +2.2 / +0.2 / -1.9 % | -9.3 % (down) | -7.1 % (up) |

Shown by `signoff sim signoff/ulutaps.toml charge_pump --corner ss`.

These are systematic figures. The mirrors were single instances, so a mismatch run with 15 mV per instance gave a random up/down error near 13 % sigma. They are now unit arrays of 1-fin devices (charge_pump-unit-arrays.md).
