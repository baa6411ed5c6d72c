* Behavioural pump: 25 uA at vreg 0.55 V, following (vreg - 0.2 V) squared
.subckt charge_pump up upb dn dnb vctrl vreg pump_on vdd vss
* Smooth switching keeps the time step from collapsing at each pulse edge
bpump vss vctrl i = 0.5 * (1 + tanh(20 * (v(pump_on) - 0.35))) * 25u * pow(max(v(vreg) - 0.2, 0) / 0.35, 2)
+ * 0.5 * (tanh(20 * (v(up) - 0.35)) - tanh(20 * (v(dn) - 0.35)))
.ends charge_pump
