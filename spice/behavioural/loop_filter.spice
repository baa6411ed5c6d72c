* Behavioural filter: ideal switched capacitors and preset switch
.subckt loop_filter vctrl code[3] code[2] code[1] code[0] preset mid vdd vss
.model filter_switch sw vt=0.35 vh=0.01 ron=100 roff=1e12
cbase vctrl vss {250f*cap_scale}
s0 vctrl bottom0 code[0] vss filter_switch
c0 bottom0 vss {40f*cap_scale}
s1 vctrl bottom1 code[1] vss filter_switch
c1 bottom1 vss {80f*cap_scale}
s2 vctrl bottom2 code[2] vss filter_switch
c2 bottom2 vss {160f*cap_scale}
s3 vctrl bottom3 code[3] vss filter_switch
c3 bottom3 vss {320f*cap_scale}
spreset vctrl mid preset vss filter_switch
.ends loop_filter
