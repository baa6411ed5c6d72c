v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 1 {name=p1 lab=ref}
C {opin.sym} -300 -260 0 0 {name=p2 lab=lost}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -220 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin; three gate delays set the charge pulse} 170 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {1 fin; three gate delays set the charge pulse} 790 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=delay1}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=vdd}
T {1 fin; three gate delays set the charge pulse} 1410 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l13 lab=delay1}
C {lab_pin.sym} 1840 0 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 1880 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1880 0 0 1 {name=l16 lab=vss}
T {1 fin; three gate delays set the charge pulse} 2030 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 140 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=delay1}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=delay2}
C {lab_pin.sym} 20 140 0 1 {name=l20 lab=vdd}
T {1 fin; three gate delays set the charge pulse} 170 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 140 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 110 0 1 {name=l21 lab=delay2}
C {lab_pin.sym} 600 140 0 0 {name=l22 lab=delay1}
C {lab_pin.sym} 640 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 140 0 1 {name=l24 lab=vss}
T {1 fin; three gate delays set the charge pulse} 790 120 0 0 0.2 0.2 {}
C {capa.sym} 1240 140 0 0 {name=C1 value="\{1f*cap_scale\}" m=1}
C {lab_pin.sym} 1240 110 0 0 {name=l25 lab=delay1}
C {lab_pin.sym} 1240 170 0 0 {name=l26 lab=vss}
T {1 fF stretches the pulse to about 30 ps} 1270 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 140 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1840 140 0 0 {name=l28 lab=ref}
C {lab_pin.sym} 1880 170 0 1 {name=l29 lab=pulse}
C {lab_pin.sym} 1880 140 0 1 {name=l30 lab=vdd}
T {1 fin; low only just after a rising edge of ref} 2030 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 280 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l32 lab=delay2}
C {lab_pin.sym} 20 310 0 1 {name=l33 lab=pulse}
C {lab_pin.sym} 20 280 0 1 {name=l34 lab=vdd}
T {1 fin; low only just after a rising edge of ref} 170 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 280 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 250 0 1 {name=l35 lab=pulse}
C {lab_pin.sym} 600 280 0 0 {name=l36 lab=ref}
C {lab_pin.sym} 640 310 0 1 {name=l37 lab=stack}
C {lab_pin.sym} 640 280 0 1 {name=l38 lab=vss}
T {2 fins in series; low only just after a rising edge of ref} 790 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 280 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 250 0 1 {name=l39 lab=stack}
C {lab_pin.sym} 1220 280 0 0 {name=l40 lab=delay2}
C {lab_pin.sym} 1260 310 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1260 280 0 1 {name=l42 lab=vss}
T {2 fins in series; low only just after a rising edge of ref} 1410 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 280 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 250 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1840 280 0 0 {name=l44 lab=pulse}
C {lab_pin.sym} 1880 310 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 1880 280 0 1 {name=l46 lab=vdd}
T {2 fins; one pulse refills hold to near vdd} 2030 260 0 0 0.2 0.2 {}
C {capa.sym} 0 420 0 0 {name=C2 value="\{10f*cap_scale\}" m=1}
C {lab_pin.sym} 0 390 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 0 450 0 0 {name=l48 lab=vss}
T {10 fF, well above the device load on hold} 30 410 0 0 0.2 0.2 {}
C {res.sym} 620 420 0 0 {name=R1 value="\{720k*res_scale\}" m=1}
C {lab_pin.sym} 620 390 0 0 {name=l49 lab=hold}
C {lab_pin.sym} 620 450 0 0 {name=l50 lab=vss}
T {RC 7.2 ns; hold falls to the trip point about 5 ns after the last edge} 650 410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 420 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 390 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 420 0 0 {name=l52 lab=hold}
C {lab_pin.sym} 1260 450 0 1 {name=l53 lab=sense1}
C {lab_pin.sym} 1260 420 0 1 {name=l54 lab=vdd}
T {1 fin; trips near vdd/2 as hold decays} 1410 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 420 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 390 0 1 {name=l55 lab=sense1}
C {lab_pin.sym} 1840 420 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 1880 450 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1880 420 0 1 {name=l58 lab=vss}
T {1 fin; trips near vdd/2 as hold decays} 2030 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l60 lab=sense1}
C {lab_pin.sym} 20 590 0 1 {name=l61 lab=sense2}
C {lab_pin.sym} 20 560 0 1 {name=l62 lab=vdd}
T {1 fin; squares the slow edge} 170 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 560 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 530 0 1 {name=l63 lab=sense2}
C {lab_pin.sym} 600 560 0 0 {name=l64 lab=sense1}
C {lab_pin.sym} 640 590 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l66 lab=vss}
T {1 fin; squares the slow edge} 790 540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 560 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 560 0 0 {name=l68 lab=sense2}
C {lab_pin.sym} 1260 590 0 1 {name=l69 lab=lost}
C {lab_pin.sym} 1260 560 0 1 {name=l70 lab=vdd}
T {1 fin; drives a bridge and wire} 1410 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 560 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 530 0 1 {name=l71 lab=lost}
C {lab_pin.sym} 1840 560 0 0 {name=l72 lab=sense2}
C {lab_pin.sym} 1880 590 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1880 560 0 1 {name=l74 lab=vss}
T {1 fin; drives a bridge and wire} 2030 540 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CW1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l75 lab=refb}
C {lab_pin.sym} 0 730 0 0 {name=l76 lab=vss}
C {capa.sym} 620 700 0 0 {name=CW2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 670 0 0 {name=l77 lab=delay1}
C {lab_pin.sym} 620 730 0 0 {name=l78 lab=vss}
C {capa.sym} 1240 700 0 0 {name=CW3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 670 0 0 {name=l79 lab=delay2}
C {lab_pin.sym} 1240 730 0 0 {name=l80 lab=vss}
C {capa.sym} 1860 700 0 0 {name=CW4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 670 0 0 {name=l81 lab=pulse}
C {lab_pin.sym} 1860 730 0 0 {name=l82 lab=vss}
C {capa.sym} 0 840 0 0 {name=CW5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 810 0 0 {name=l83 lab=stack}
C {lab_pin.sym} 0 870 0 0 {name=l84 lab=vss}
C {capa.sym} 620 840 0 0 {name=CW6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 810 0 0 {name=l85 lab=hold}
C {lab_pin.sym} 620 870 0 0 {name=l86 lab=vss}
C {capa.sym} 1240 840 0 0 {name=CW7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 810 0 0 {name=l87 lab=sense1}
C {lab_pin.sym} 1240 870 0 0 {name=l88 lab=vss}
C {capa.sym} 1860 840 0 0 {name=CW8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 810 0 0 {name=l89 lab=sense2}
C {lab_pin.sym} 1860 870 0 0 {name=l90 lab=vss}
C {capa.sym} 0 980 0 0 {name=CW9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 950 0 0 {name=l91 lab=lost}
C {lab_pin.sym} 0 1010 0 0 {name=l92 lab=vss}
T {wire loads} 30 970 0 0 0.2 0.2 {}
