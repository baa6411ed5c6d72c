# Regulator: no regulation below vctrl 0.15 V

## Symptom

With the 4 GHz inverter bank on vreg, vreg stops following 1.8 x vctrl below about vctrl 0.15 V and settles on a floor instead of 0.13 V at vctrl 0.07 V.

| Corner | vreg at vctrl 0.07 V | vreg at vctrl 0 V |
|---|---|---|
| tt | 0.259 V | 0.249 V |
| ss | 0.307 V | 0.296 V |
| ff | 0.246 V | 0.237 V |

Shown by `signoff sim signoff/ulutaps.toml regulator --corner tt` (figure `vreg_007`).

## Cause

The OTA output can rise no higher than its tail node, which sits at vctrl plus the Vsg of the input device carrying the whole tail current, about 0.40 V at vctrl 0.07 V. The pass device then still has 0.30 V of Vsg. At low vreg the bank draws little (its PMOS devices are nearly off), so even sram leakage through 1000 fins holds vreg up. A pass device small enough to turn off there would miss the dropout figure by a factor of ten.

## What we tried

- An sram pass device instead of rvt lowered the floor from about 0.27 V to 0.25 V (tt). Kept.
- An lvt input pair instead of slvt raises the OTA's output ceiling by its larger Vsg, and still leaves 110 mV across the tail at vctrl 0.34 V (ss). Kept.
- An sram NMOS from vreg to vss driven by the pass gate (a bleed) lowered the floor to 0.17 V (tt) but burned up to 270 uA at the low end and 27 uA at the lock point (ss). Dropped.
- An extra tail device with its gate on vctrl collapsed the OTA above vctrl 0.45 V, where vreg fell to 0.2 V. Dropped.
- An extra tail device with its gate on vreg formed a positive loop: at ff, vreg latched near 0 V for any vctrl below 0.15 V. Dropped.

## Status

The figure is missed and reported with its value. Between vctrl 0.20 V and the dropout the gain stays within 2 % of 1.8 at every corner, which covers the lock band (vreg 0.5 to 0.6 V). Regulating to 0.13 V needs a gate drive for the pass device above vctrl + Vsg, for example a second stage, which a five-transistor OTA does not have.
