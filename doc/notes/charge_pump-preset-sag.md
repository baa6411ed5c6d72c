# Charge pump: charge taken from vctrl while off

## Symptom

In the transistor loop at tt, vctrl sagged 23 mV under the preset within 3 ns of the reference reaching the detector, with pump_on low. A behavioural pump removed the sag (loop-preset-sag.md).

The bench now starts a pump from power-up with pump_on low, every internal node at 0 V and vctrl at 0.30 V on a weak preset (8.6 kohm, 1.5 pF). Quiet, the pump took 0.47 fC from vctrl in the first 10 ns. With the detector pulsing at 4 GHz from 1.5 ns it took 17 to 19 fC, whether the pulses were 40 ps reset pulses on both outputs or 140 ps on one of them.

## Cause

The off pump still steered. pump_on stopped the sources and the amplifier but not the switches, which follow up and dn directly. The idle path (usrc, dsrc and the 100 fF dummy node) floats while off, and from power-up it sits near 0 V. Each up or dn pulse closed an output switch and joined usrc or dsrc to vctrl, and at its end the idle switch passed that charge on to the dummy node. vctrl thus charged the dummy node, about 1 fC a pulse at first, until it reached vctrl, some 30 fC in all. The bias start-up accounts for only the quiet case's 0.47 fC.

In the loop deck at tt, with sense sources in the pump's vctrl connections (outside the benches), the pump took 7.6 fC in the first 3.5 ns, 2.1 fC through the up switch and 5.5 fC through the down switch, while the dummy node rose from 14 mV to 78 mV. Each pulse's 0.5 to 1.4 fC appears on vctrl as a 5 to 13 mV dip, because vctrl reaches the ladder's 1 pF and the filter's base capacitor only through switches.

A long preset need not clear this. The idle path floats while off and drifts with leakage, so the sag can return whenever the reference starts or restarts with the pump off.

## Fix

Each of the four steering switches takes its gate from the detector through a pass gate that conducts only while pump_on is high. While pump_on is low, a 2-fin clamp holds the gate at the switch's off level (vdd for the PMOS switches, vss for the NMOS ones). The detector's pulses then stop at the pass gates, and no switch on vctrl moves. The sources, the mirrors and the amplifier are unchanged, so the static currents and their match are the same to four digits.

The pass gates also change the switch edges, and with small pass gates the locked-case charge depends less on vctrl. 6 + 6 and 12 + 12 fins raised the locked error at 0.30 V (tt), and 3 + 3 fins everywhere left it at +0.21 ps at ss. The up side's pass gates are 4 + 4 fins and the down side's 3 + 3, which brings ss back near zero. The new devices leak a little, so off power rises by 0.01 to 0.04 uW.

| Corner | Charge in 10 ns, reset pulses | Quiet | Lowest vctrl, reset pulses | Locked error at 0.25 / 0.30 / 0.35 V | Off power |
|---|---|---|---|---|---|
| tt before | -17.2 fC | -0.47 fC | -7.9 mV | 1.70 / 0.41 / -0.84 ps | 0.062 uW |
| tt after | -0.13 fC | -0.13 fC | -0.19 mV | 1.33 / 0.33 / -0.59 ps | 0.079 uW |
| ss before | -18.6 fC | -0.89 fC | -8.5 mV | 1.92 / -0.02 / -1.59 ps | 0.169 uW |
| ss after | -0.35 fC | -0.33 fC | -0.41 mV | 1.11 / -0.06 / -1.02 ps | 0.208 uW |
| ff before | -15.7 fC | -0.31 fC | -7.2 mV | 1.89 / 0.75 / -0.71 ps | 0.054 uW |
| ff after | -0.020 fC | -0.024 fC | -0.12 mV | 1.34 / 0.26 / -0.71 ps | 0.065 uW |

The long up and long dn cases give the same charge as the reset case, before and after the fix. The charge left after the fix is the same with and without pulses. It flows during the supply ramp, before the clamps have a supply to hold the switch gates with. The up/down mismatch and the currents at vctrl 0.1 and 0.55 V are unchanged at every corner. The locked error falls at every corner and vctrl except ss at 0.30 V, where it moves from -0.02 to -0.06 ps. The same circuit gave +0.06 ps there in the deck without the off cases, so the change is within what this figure resolves.

q_off (an up pulse and a locked pair after the pump is turned off) falls from 0.031 to 0.012 fC at tt and from 0.038 to 0.011 fC at ff. At ss it rises from 0.029 to 0.039 fC, which is leakage at 125 C of about 20 nA into the pump's floating nodes and no longer charge sharing. The preset's 8.6 kohm turns that into a fraction of a millivolt.

A pump turned on with its dummy node still low shares up to 1 fC a pulse with vctrl until the amplifier has brought the dummy node to vctrl (about 100 fF at 12 uA, some 2.5 ns). That now happens once the loop is running, and the bench does not yet measure it.

## Runs

`signoff sim signoff/ulutaps.toml charge_pump --corner tt --out build/h5_pump/tt`, and the same for ss and ff, give the figures after the fix (off_reset_q_fc, off_quiet_q_fc, off_reset_low_mv, locked_error_*_ps, q_off_fc, power_off_uw). The tt figures before the fix come from the same command on the previous schematic. For ss and ff the decks of those runs were rerun with ngspice on the previous pump netlist.
