# Phase detector: up/down path skew on the pump's load

The detector's own up/down path skew is the delay from ref to up less the delay from fb to dn at zero skew, both rising edges at half supply. The falling edges of upb and dnb are timed the same way. Together with the reset overlap it sets the detector's share of the static error, so its nominal value is held under 1 ps.

## Load

The bench loaded up, upb, dn and dnb with 1.5 fF each. The pump's pass gates are 4 + 4 fins on the up side and 3 + 3 on the down side, so equal capacitors hid any skew that the unequal load gives. The bench now loads the detector with a charge pump (vctrl held at 0.30 V, vreg 0.50 V, pump on) on its own supply, so the detector's current is still measured alone. It prints `path_skew_ps` and `path_skew_b_ps`.

## Results

Schematic, 4 GHz, no mismatch.

| Corner | Load | path_skew_ps | path_skew_b_ps | width_mismatch_ps | up / dn width (ps) | slope, ±5 ps |
|---|---|---|---|---|---|---|
| tt | 1.5 fF each | −0.05 | | +0.05 | 43.9 / 43.9 | |
| tt | pump | +0.50 | −0.005 | −0.51 | 44.2 / 44.7 | 1.02 |
| ss | pump | +0.77 | +0.16 | −0.61 | 66.1 / 66.7 | 1.05 |
| ff | pump | +0.49 | −0.05 | −0.65 | 30.7 / 31.4 | 1.03 |

The skew is under 1 ps at every corner. Up starts later than dn by 0.5 to 0.8 ps on the pump's heavier up-side gates, and both end on the common hold edge, so up is that much shorter. Over mismatch the detector, its flip-flops and its drivers moved seed 4's static offset by 1.4 ps at tt (pump-offset.md).

## Runs

`signoff sim signoff/ulutaps.toml phase_detector --corner CORNER --out build/pump/pd_CORNER_after` for tt, ss and ff (53 s of CPU at tt, 45 s at ss and 44 s at ff), and `--out build/pump/pd_tt_before` on the bench with 1.5 fF loads (25 s).
