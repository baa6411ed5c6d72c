# Phase detector reset and pulse widths

## Kit flip-flops missing from the netlist

Symptom: in the first run up and dn never pulsed. The internal QN nodes sat at 0.30 V and RESETN stayed low.

Cause: xschem wrote an empty `.subckt DFFASRHQNx1_ASAP7_75t_R` for the kit symbol (type subcircuit with no schematic behind it), and signoff took that definition instead of the kit's, so the flip-flops were open circuits.

Fix: the kit symbol carries `spice_primitive=true`, so xschem writes only the instance line and signoff fetches the cell from the kit netlist. Every kit symbol under xschem/asap7/cells needs the same attribute.

Shown by: `signoff sim signoff/ulutaps.toml phase_detector --corner tt`, and the empty subcircuit at the end of build/xschem/phase_detector.spice.

## Blind time at ss

Symptom: with up and dn taken from QN and the reset built as a NOR of the two QN followed by three inverters, the detector worked at tt (87 ps pulses) but at ss and 4 GHz the reset was released 235 ps after the reference edge, 15 ps before the next one. The up-minus-dn width then followed the skew with a slope of 0.16 between -5 and +5 ps, close to a dead zone, and 0.42 over ±20 ps.

Cause: the kit flip-flop is slow at ss (clock to QN 76 ps, RESETN to QN 72 ps in the circuit), and the reset path counted its gate delays twice, once on assertion and once on release. A flip-flop clocked within a few picoseconds of the release of its reset has a clock-to-QN delay that depends on that spacing.

Fix: RESETN is driven by the symmetric NOR and one 3-fin inverter only, which asserts it about 20 ps after the second QN falls (19 ps tt, 28 ps ss, 14 ps ff) and releases it two gates after the first QN rises. The blind time is now 147 ps at tt and 209 ps at ss.

## Width not linear in skew

Symptom: even with a fast reset, the up-minus-dn width grew faster than the skew: slope 1.39 between ±5 ps at tt and 1.53 at ss, with the ±20 ps points compressed at ss.

Cause: the kit flip-flop's RESETN-to-QN delay depends on how long ago it was clocked. Alone at tt with 0.4 fF on QN and a sharp reset edge it measured 51.6 ps when reset 60 ps after the clock edge, 57.0 ps at 80 ps, 59.3 ps at 100 ps and 61.2 ps at 200 ps, and 46 ps once the clock had gone low. With the pulses ended by each flip-flop's own QN, the early flip-flop's pulse ends later than the late one's, by an amount that depends on the skew.

Fix: both pulses are ended by one common signal. A copy of RESETN delayed by six 1-fin inverters (hold) gates each state in a NAND, so up and dn fall on the same edge whatever the flip-flops do afterwards. The six stages also keep hold low until both flip-flops have cleared, so neither output glitches when RESETN is released.

With four stages the pulses were 38 ps wide at tt and the 2-fin output stages did not settle within a pulse, so the next edge depended on the last one: slope 1.18 at tt and 1.23 at ss. With 1-fin output inverters it was 1.36. Six stages and 3-fin outputs give 44 ps pulses at tt (66 ps ss, 31 ps ff) and slopes of 1.02, 1.05 and 1.04 between ±5 ps, 1.01 to 1.04 over ±20 ps.

Shown by: `signoff sim signoff/ulutaps.toml phase_detector --corner tt` and `--corner ss` on each version; the flip-flop timing by a deck of one DFFASRHQNx1_ASAP7_75t_R with a PWL on RESETN under build/work/clocking.
