* Behavioural interpolator: the mix of the two phases by weight, regenerated on vreg
.subckt interpolator even odd weight[7] weight[6] weight[5] weight[4] weight[3] weight[2] weight[1] weight[0] out outb vreg vdd vss
bmix mix vss v = ((8 - (v(weight[0]) + v(weight[1]) + v(weight[2]) + v(weight[3]) + v(weight[4]) + v(weight[5]) + v(weight[6]) + v(weight[7])) / v(vdd)) * v(even)
+ + ((v(weight[0]) + v(weight[1]) + v(weight[2]) + v(weight[3]) + v(weight[4]) + v(weight[5]) + v(weight[6]) + v(weight[7])) / v(vdd)) * v(odd)) / 8
bout out vss v = 0.5 * v(vreg) * (1 - tanh(40 * (v(mix) - v(vreg) / 2)))
boutb outb vss v = v(vreg) - v(out)
.ends interpolator
