v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=low}
C {opin.sym} -200 -140 0 0 {name=p4 lab=mid}
C {opin.sym} -200 -120 0 0 {name=p5 lab=high}
C {res.sym} 0 -150 0 0 {name=R1 value="\{3.5k*res_scale\}" m=1}
T {top 10% of a 35 kohm ladder, 20 uA} 30 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=high}
C {res.sym} 0 -60 0 0 {name=R2 value="\{16.2k*res_scale\}" m=1}
T {preset at 0.437 vdd, so vreg sits near 0.55 V with a gain of 1.8} 30 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -90 0 0 {name=l3 lab=high}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=mid}
C {res.sym} 0 30 0 0 {name=R3 value="\{11.8k*res_scale\}" m=1}
C {lab_pin.sym} 0 0 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=low}
C {res.sym} 0 120 0 0 {name=R4 value="\{3.5k*res_scale\}" m=1}
T {bottom 10%} 30 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 90 0 0 {name=l7 lab=low}
C {lab_pin.sym} 0 150 0 0 {name=l8 lab=vss}
C {capa.sym} 200 -30 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
T {holds the preset when the loop filter is switched onto it} 230 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=vss}
C {capa.sym} 300 -30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 -60 0 0 {name=l11 lab=high}
C {lab_pin.sym} 300 0 0 0 {name=l12 lab=vss}
C {capa.sym} 400 -30 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 -60 0 0 {name=l13 lab=low}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=vss}
C {capa.sym} 500 -30 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
T {wire loads} 530 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -60 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {capa.sym} 600 -30 0 0 {name=C5 value="\{100f*cap_scale\}" m=1}
T {100 fF on each rail tap: the comparators' kickback otherwise moves both thresholds 0.04 vdd inward} 630 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -60 0 0 {name=l17 lab=low}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=vss}
C {capa.sym} 700 -30 0 0 {name=C6 value="\{100f*cap_scale\}" m=1}
C {lab_pin.sym} 700 -60 0 0 {name=l19 lab=high}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=vss}
