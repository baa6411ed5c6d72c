# Charge pump: mirrors as unit arrays

## Symptom

The review (R21) found every mirror device of the pump a single instance (Nup0 to 2 and Nref0 to 2 at 36 fins, Ndiode0 to 2 and Ndn0 to 2 at 21 fins). A threshold draw of 15 mV moves one device's current by 6.4 to 6.8 %, so the up/down mismatch has a sigma near 13 %. In the pump offset run (pump-offset.md) two of five seeds lost the dummy node at every corner and gave static offsets far beyond 20 ps.

## Cause

Mismatch is drawn per instance, whatever its fin count, so a single 36-fin device carries the whole 15 mV.

## Fix

Each of the twelve mirror devices is an array of 1-fin units with the same total: Nup0[35:0] to Nref2[35:0] and Ndiode0[20:0] to Ndn2[20:0], 342 devices in all. The stacks, the bias, the steering and the dummy node's buffer are unchanged. With no mismatch the arrays give the single devices' figures to five digits at tt:

| Figure | Single devices | Unit arrays |
|---|---|---|
| Up / down at 0.30 V | 20.225 / 20.229 uA | 20.225 / 20.229 uA |
| Mismatch at 0.25 / 0.30 / 0.35 V | +1.83 / −0.02 / −1.83 % | +1.83 / −0.02 / −1.83 % |
| Worst at 0.1 V / 0.55 V | −12.26 % (down) / −7.73 % (up) | −12.26 % (down) / −7.73 % (up) |
| Locked error at 0.25 / 0.30 / 0.35 V | 1.34 / 0.30 / −0.61 ps | 1.34 / 0.30 / −0.61 ps |
| Turn-on charge | +0.070 fC | +0.070 fC |
| Off, reset pulses, 10 ns | −0.158 fC | −0.158 fC |
| Power | 53 uW | 53 uW |

Over five seeds the worst static offset of the detector and pump at 4 GHz is now 7.2 ps (tt), 9.2 ps (ss) and 5.1 ps (ff). The dummy node's buffer is what remains, and it is not fixed here (pump-offset.md).

## Cost

The block bench holds eighteen pumps. Run through signoff with the arrays unmerged, each pump gains 330 devices, so the bench costs several times its 370 s at tt. Its cost was not measured that way. The figures above come from the same deck with the parallel units merged (ulutaps.netlist.merge_parallel), which is exact with no mismatch. The loop benches merge parallel units already, so their cost does not change.

## Runs

- Single devices: `signoff sim signoff/ulutaps.toml charge_pump --corner tt --out build/pump/cp_tt_before` (369 s of CPU).
- Unit arrays: the run.sp that signoff wrote for that run, with cells.spice replaced by the new charge_pump netlist and the same kit cells passed through merge_parallel, run with `ngspice -b run.sp` (387 s of CPU). The bench was not run at ss or ff on the arrays.
