# Charge pump: charge kick when pump_on rises

## Symptom

In the transistor loop started in lock at tt and 4 GHz, tap 8 moved about 11 ps early in the first cycles after pump_on rose, although the loop was in lock. vctrl fell by 2 to 3 mV a cycle for about three reference cycles, and the loop then pulled it back.

## Cause

While pump_on was low, the bias was cut and pb pulled to vdd, so the up source, both mirrors and the dummy node's amplifier stopped, and the clamps held all four steering switches open. The idle path (usrc, dsrc and the 100 fF dummy node) then floated, and from power-up it sat well below vctrl. When pump_on rose, the sources and the amplifier had to start first. Until the amplifier had brought the dummy node up to vctrl, each switch transition shared charge between the low idle path and vctrl, and the down side won, so the pump pushed net down charge into vctrl for several cycles.

## Fix

The bias, the mirrors and the amplifier now run whatever pump_on is. While it is low, only the output switches are held open. The two idle switches are clamped on, so the up and down currents flow into the dummy node exactly as between pulses in lock, and the amplifier holds that node at vctrl. When pump_on rises, the pass gates take over gates that are already at the levels the detector gives them at lock, so nothing changes but the pulses that reach vctrl.

- Non (the bias cut), Npoff (pb to vdd) and Nnoff (nb discharge) are removed, with the wire load on the bias source.
- Nclamp_upd is now an NMOS from gate_upd to vss and Nclamp_dnd a PMOS from gate_dnd to vdd, both 2 fins.
- The pump_off inverter now drives only the pass gates and the clamps.

The pump now draws its full current while it is off, 53 uW at tt instead of 0.08 uW. The output switches stay clamped, so vctrl still sees no pump charge during the search.

The bench has a turn-on case. A pump starts from power-up with pump_on low and the detector pulsing at 4 GHz with 40 ps reset pulses on both outputs, vctrl held at 0.30 V. pump_on rises at 8.125 ns between two pulses, and the charge into vctrl over the next 3 ns (twelve cycles) is printed as `turn_on_q_fc`, with `turn_on_error_ps` giving it in ps of pump current. The same pump's charge over the 3 ns before turn-on is `turn_on_before_q_fc`.

| Corner | Pump | Charge in 3 ns after turn-on | As pump current time | Off, reset pulses, 10 ns | Locked error at 0.25 / 0.30 / 0.35 V |
|---|---|---|---|---|---|
| tt | before | -1.83 fC | -72.7 ps | -0.135 fC | 1.33 / 0.33 / -0.59 ps |
| tt | after | +0.070 fC | +3.4 ps | -0.159 fC | 1.34 / 0.30 / -0.61 ps |
| ss | after | -0.062 fC | -3.8 ps | -0.478 fC | 1.16 / -0.06 / -1.08 ps |
| ff | after | +0.214 fC | +8.1 ps | -0.037 fC | 1.31 / 0.30 / -0.68 ps |

After the fix the charge over the twelve cycles after turn-on is close to what twelve locked cycles give at the pump's own static error (0.30 ps a cycle at tt, 3.6 ps in twelve), against a kick of 73 ps before. Beyond the locked cycles, about 3 ps is left at ss and 4.5 ps at ff. The off-state charge is the same with and without pulses and flows during the supply ramp, as before the fix.

The "after" rows come from the pump with its final current (20.2 uA at tt, see loop-gain.md). The same fix gave +0.106 fC at tt with the full-size core (27 uA once the bias cut had gone) and +0.066 fC with a core of 15.6 uA.

The same runs give the pump's static figures at its final current. The core is scaled by 0.75 from the 25 uA pump at the same current density, so its match is within 0.1 to 0.2 % of the earlier one and the loss at the range ends within 0.7 %. Removing the bias cut's series device raised the current by 7 %.

| Corner | Up / down | Mismatch at 0.25 / 0.30 / 0.35 V | Worst at 0.1 V | Worst at 0.55 V | Power, on and off |
|---|---|---|---|---|---|
| tt | 20.2 / 20.2 uA | +1.8 / 0.0 / -1.8 % | -12.3 % (down) | -7.7 % (up) | 53 uW |
| ss | 16.1 / 16.1 uA | +1.8 / 0.0 / -1.6 % | -17.6 % (down) | -17.3 % (up) | 39 uW |
| ff | 26.4 / 26.3 uA | +2.3 / +0.4 / -1.7 % | -9.8 % (down) | -7.0 % (up) | 74 uW |

## Runs

`signoff sim signoff/ulutaps.toml charge_pump --corner tt --out build/h8_gain/before_tt` on the previous pump with the new bench gives the "before" row. `signoff sim signoff/ulutaps.toml charge_pump --corner CORNER --out build/h8_gain/CORNER` for tt, ss and ff gives the "after" rows (figures `turn_on_q_fc`, `turn_on_error_ps`, `off_reset_q_fc`, `locked_error_*_ps`, `power_off_uw`).
