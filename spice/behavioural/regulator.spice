* Behavioural regulator: vreg = 1.8 vctrl through a 0.6 GHz pole, stopping 65 mV under vdd
.subckt regulator vctrl vreg vdd vss
btarget target vss v = min(1.8 * v(vctrl), v(vdd) - 0.065)
rpole target filtered 1k
cpole filtered vss 0.265p
efollow held vss filtered vss 1
rout held vreg 2
cdecouple vreg vss {1.5p*cap_scale}
.ends regulator
