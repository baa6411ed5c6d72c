# Rail flags

rail_low and rail_high tell the control logic that vctrl has reached the bottom or the top of its range. The rail ladder divides vdd into taps at 0.1 vdd (low), the middle and 0.9 vdd (high). On every rising lclk edge (500 MHz at a 4 GHz reference) sampler_pmos compares the low tap with vctrl and the NMOS sampler compares vctrl with the high tap, so rail_low is asserted below 0.1 vdd and rail_high above 0.9 vdd. The rail_flags testbench walks vctrl past both taps at 2 mV per cycle and accepts thresholds within 0.05 to 0.15 vdd and 0.85 to 0.95 vdd.

## Kickback on the ladder taps moves both thresholds inward

Symptom: both flags rise and clear at every corner, but rail_flags is 0 at tt and ff because the thresholds sit too close to the middle of the range.

| Corner | rail_low on / off (share of vdd) | rail_high on / off (share of vdd) | rail_flags |
|---|---|---|---|
| tt, 25 °C | 0.149 / 0.151 | 0.843 / 0.838 | 0 |
| ss, 125 °C | 0.139 / 0.142 | 0.858 / 0.853 | 1 |
| ff, −40 °C | 0.157 / 0.170 | 0.840 / 0.806 | 0 |

The two ff clearing points fall on the fast part of the walk and are bounds only. rail_low clears between 0.16 and 0.17 vdd and rail_high between 0.806 and 0.840 vdd.

Cause: the low and high taps are driven by about 2.7 and 2.9 kohm, because the 1 pF on the middle tap holds it during a kick, and they carry only 0.15 fF of wiring. When lclk rises, the drains of the 16 input units swing and their gate-drain capacitance pulls the tap toward mid-supply. The low tap is kicked up by 93 mV and the high tap down by 107 mV at tt (118 and 147 mV at ff). The tap recovers in about 100 ps, but the comparator decides while it is still displaced. vctrl sits on at least 50.8 fF of loop filter capacitance and moves by only 5 to 10 mV, so each comparator sees its reference shifted toward the middle and its threshold moves inward by 0.04 vdd or more.

The offset comes from the difference between the two sources. An earlier version of the testbench drove vctrl through 1 kohm with no filter capacitance, so vctrl was kicked almost as hard as the taps, and it read 0.129 to 0.143 vdd and 0.855 to 0.870 vdd, passing at every corner. With ideal 0.1 and 0.9 vdd sources behind 1 kohm in place of the ladder, the same deck read 0.104 to 0.108 vdd and 0.899 to 0.900 vdd at ff.

Fix: rail_ladder now carries 100 fF from each of the low and high taps to vss, as the middle tap carries its 1 pF. The kick on the taps fell to 3 to 4 mV and the testbench gives:

| Corner | rail_low on / off (share of vdd) | rail_high on / off (share of vdd) | rail_flags |
|---|---|---|---|
| tt | 0.100 / 0.103 | 0.903 / 0.900 | 1 |
| ss | 0.100 / 0.102 | 0.903 / 0.901 | 1 |
| ff | 0.100 / 0.103 | 0.903 / 0.899 | 1 |

The case stays as the project's row rail_flags, at every corner.

Shown by: `signoff sim signoff/ulutaps.toml rail_flags --corner tt`, and the same with `--corner ss` and `--corner ff`, before the fix (first table) and after it (this table). The earlier testbench without filter capacitance and the run with ideal taps were made with `ngspice -b` on copies of the deck and signoff's header, which are not kept.
