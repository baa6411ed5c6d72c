* Behavioural pump: 25 uA at vreg 0.55 V, following (vreg - 0.2 V) squared
.subckt charge_pump up upb dn dnb vctrl vreg pump_on vdd vss
bpump vss vctrl i = (v(pump_on) > v(vdd) / 2 ? 1 : 0) * 25u * pow(max(v(vreg) - 0.2, 0) / 0.35, 2)
+ * ((v(up) > v(vdd) / 2 ? 1 : 0) - (v(dn) > v(vdd) / 2 ? 1 : 0))
.ends charge_pump
