# Regulator: closed-loop bandwidth against phase margin over corners

## Symptom

The first sizing (rvt pass device of 400 fins, 4-fin pair, 6 uA tail, 1 pF) gave 199 MHz of closed-loop bandwidth at ss and 51 deg of phase margin at ff, so raising the OTA current to meet 400 MHz at ss left ff unstable.

## Cause

The gain of the pass stage into its load runs from 1.3 at ss to 10 at ff. At ss, vreg 0.54 V leaves only 125 mV across the pass device, which is then close to triode, while at ff it is saturated. The OTA's gm also spreads 2.7 : 1 (bias from a resistor, 125 C against -40 C). The loop's crossover follows the product, about 6 : 1.

## Fix

- Pass device of 1000 sram fins, so that ss keeps more gain near dropout.
- Input pair of 12 lvt fins a side at 1.5 uA a fin, tail 35 uA, which doubles gm at ss.
- NMOS mirror of 8 fins, whose diode voltage (0.29 V) sits next to the pass gate voltage and keeps the systematic offset small.
- Miller capacitor of 12 fF from the pass gate to vreg, and 1.5 pF of decoupling.

| Corner | Bandwidth | Phase margin | Peaking |
|---|---|---|---|
| tt | 1293 MHz | 60 deg | |
| ss | 427 MHz | 80 deg | |
| ff | 2308 MHz | 49 deg | 1.7 dB |

Cc scales with cap_scale, which moves it the wrong way for this spread (smaller at ff). The margins (ss 7 % over 400 MHz, ff 4 deg over 45 deg) are therefore thin.

Shown by `signoff sim signoff/ulutaps.toml regulator --corner ff` (figures `bw_mhz`, `pm_deg`).
