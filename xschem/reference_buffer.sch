v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 1 {name=p1 lab=ref}
C {opin.sym} -300 -260 0 0 {name=p2 lab=ref_vdd}
C {opin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {opin.sym} -300 -220 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -180 0 1 {name=p6 lab=vreg}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins; refb, one gate delay behind ref} 170 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {2 fins; refb, one gate delay behind ref} 790 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=refd}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=ref}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=vss}
T {2+1 fins; refd matches refb within 0.5 ps} 1410 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 1840 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1880 30 0 1 {name=l15 lab=refd}
C {lab_pin.sym} 1880 0 0 1 {name=l16 lab=vdd}
T {2+1 fins; refd matches refb within 0.5 ps} 2030 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 140 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 110 0 1 {name=l17 lab=vreg}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=refd}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=midp}
C {lab_pin.sym} 20 140 0 1 {name=l20 lab=vreg}
T {3:2 so midp and midn cross mid-swing at every corner} 170 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 140 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 110 0 1 {name=l21 lab=midp}
C {lab_pin.sym} 600 140 0 0 {name=l22 lab=refd}
C {lab_pin.sym} 640 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 140 0 1 {name=l24 lab=vss}
T {3:2 so midp and midn cross mid-swing at every corner} 790 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 140 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 110 0 1 {name=l25 lab=vreg}
C {lab_pin.sym} 1220 140 0 0 {name=l26 lab=refb}
C {lab_pin.sym} 1260 170 0 1 {name=l27 lab=midn}
C {lab_pin.sym} 1260 140 0 1 {name=l28 lab=vreg}
T {3:2 so midp and midn cross mid-swing at every corner} 1410 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 140 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 110 0 1 {name=l29 lab=midn}
C {lab_pin.sym} 1840 140 0 0 {name=l30 lab=refb}
C {lab_pin.sym} 1880 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1880 140 0 1 {name=l32 lab=vss}
T {3:2 so midp and midn cross mid-swing at every corner} 2030 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 280 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=vreg}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=midn}
C {lab_pin.sym} 20 310 0 1 {name=l35 lab=midp}
C {lab_pin.sym} 20 280 0 1 {name=l36 lab=vreg}
T {1 fin; lifts the slow rising side} 170 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 280 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 250 0 1 {name=l37 lab=vreg}
C {lab_pin.sym} 600 280 0 0 {name=l38 lab=midp}
C {lab_pin.sym} 640 310 0 1 {name=l39 lab=midn}
C {lab_pin.sym} 640 280 0 1 {name=l40 lab=vreg}
T {1 fin; lifts the slow rising side} 790 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 280 0 0 {name=N11[6:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 250 0 1 {name=l41 lab=vreg}
C {lab_pin.sym} 1220 280 0 0 {name=l42 lab=midp}
C {lab_pin.sym} 1260 310 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 1260 280 0 1 {name=l44 lab=vreg}
T {7 units each way, equal fins as in a stage: stage 0 sees 25 ps edges and a 4 ps skew like a tap's own; 4:3 left tap 0 with 7.6 ps of skew} 1410 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 280 0 0 {name=N12[6:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 250 0 1 {name=l45 lab=inp}
C {lab_pin.sym} 1840 280 0 0 {name=l46 lab=midp}
C {lab_pin.sym} 1880 310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1880 280 0 1 {name=l48 lab=vss}
T {same as N11} 2030 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 420 0 0 {name=N13[6:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l49 lab=vreg}
C {lab_pin.sym} -20 420 0 0 {name=l50 lab=midn}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 20 420 0 1 {name=l52 lab=vreg}
T {same as N11} 170 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 420 0 0 {name=N14[6:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 390 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 600 420 0 0 {name=l54 lab=midn}
C {lab_pin.sym} 640 450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 420 0 1 {name=l56 lab=vss}
T {same as N11} 790 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 420 0 0 {name=N15[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 390 0 1 {name=l57 lab=vreg}
C {lab_pin.sym} 1220 420 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1260 450 0 1 {name=l59 lab=inp}
C {lab_pin.sym} 1260 420 0 1 {name=l60 lab=vreg}
T {4 units of 1 fin: holds inp and inn together as a stage's pair does, so the falling side leads by a stage's own skew} 1410 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 420 0 0 {name=N16[3:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 390 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 1840 420 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1880 450 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1880 420 0 1 {name=l64 lab=vss}
T {same as N15} 2030 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=N17[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=vreg}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 20 590 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 20 560 0 1 {name=l68 lab=vreg}
T {same as N15} 170 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 560 0 0 {name=N18[3:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 530 0 1 {name=l69 lab=inn}
C {lab_pin.sym} 600 560 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 640 590 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l72 lab=vss}
T {same as N15} 790 540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 560 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 560 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 1260 590 0 1 {name=l75 lab=ref_vddb}
C {lab_pin.sym} 1260 560 0 1 {name=l76 lab=vdd}
T {1 fin; light extra load on ref} 1410 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 560 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 530 0 1 {name=l77 lab=ref_vddb}
C {lab_pin.sym} 1840 560 0 0 {name=l78 lab=ref}
C {lab_pin.sym} 1880 590 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1880 560 0 1 {name=l80 lab=vss}
T {1 fin; light extra load on ref} 2030 540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=ref_vddb}
C {lab_pin.sym} 20 730 0 1 {name=l83 lab=ref_vdd}
C {lab_pin.sym} 20 700 0 1 {name=l84 lab=vdd}
T {2 fins; divider and detector clocks} 170 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 700 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 670 0 1 {name=l85 lab=ref_vdd}
C {lab_pin.sym} 600 700 0 0 {name=l86 lab=ref_vddb}
C {lab_pin.sym} 640 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 640 700 0 1 {name=l88 lab=vss}
T {2 fins; divider and detector clocks} 790 680 0 0 0.2 0.2 {}
C {capa.sym} 1240 700 0 0 {name=CW1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 670 0 0 {name=l89 lab=refb}
C {lab_pin.sym} 1240 730 0 0 {name=l90 lab=vss}
C {capa.sym} 1860 700 0 0 {name=CW2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 670 0 0 {name=l91 lab=refd}
C {lab_pin.sym} 1860 730 0 0 {name=l92 lab=vss}
C {capa.sym} 0 840 0 0 {name=CW3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 810 0 0 {name=l93 lab=midp}
C {lab_pin.sym} 0 870 0 0 {name=l94 lab=vss}
C {capa.sym} 620 840 0 0 {name=CW4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 810 0 0 {name=l95 lab=midn}
C {lab_pin.sym} 620 870 0 0 {name=l96 lab=vss}
C {capa.sym} 1240 840 0 0 {name=CW5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 810 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 1240 870 0 0 {name=l98 lab=vss}
C {capa.sym} 1860 840 0 0 {name=CW6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 810 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 1860 870 0 0 {name=l100 lab=vss}
C {capa.sym} 0 980 0 0 {name=CW7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 950 0 0 {name=l101 lab=ref_vddb}
C {lab_pin.sym} 0 1010 0 0 {name=l102 lab=vss}
C {capa.sym} 620 980 0 0 {name=CW8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 950 0 0 {name=l103 lab=ref_vdd}
C {lab_pin.sym} 620 1010 0 0 {name=l104 lab=vss}
T {wire loads} 650 970 0 0 0.2 0.2 {}
