v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 1 {name=p1 lab=clk}
C {opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -220 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin; still divides at 8 GHz at ss} 170 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {1 fin; clock gate, 4 per stage load the clock} 790 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=vss}
T {1 fin; first stage precharges x when the clock is low} 1410 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 140 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=y1}
C {lab_pin.sym} 20 140 0 1 {name=l16 lab=vdd}
T {1 fin; precharges y, the second dynamic node} 170 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 140 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 110 0 1 {name=l17 lab=y1}
C {lab_pin.sym} 600 140 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 640 170 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 640 140 0 1 {name=l20 lab=vss}
T {1 fin; evaluates y from x on the rising edge} 790 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 140 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 110 0 1 {name=l21 lab=b1}
C {lab_pin.sym} 1220 140 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1260 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1260 140 0 1 {name=l24 lab=vss}
T {1 fin; foot of the y evaluation} 1410 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 280 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=q1}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vdd}
T {1 fin; q rises when y falls} 170 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 280 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 250 0 1 {name=l29 lab=q1}
C {lab_pin.sym} 600 280 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 640 310 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 640 280 0 1 {name=l32 lab=vss}
T {1 fin; clocked pull-down of q} 790 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 280 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 250 0 1 {name=l33 lab=c1}
C {lab_pin.sym} 1220 280 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 1260 310 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1260 280 0 1 {name=l36 lab=vss}
T {1 fin; q falls when y stays high} 1410 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 420 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 20 450 0 1 {name=l39 lab=a2}
C {lab_pin.sym} 20 420 0 1 {name=l40 lab=vdd}
T {1 fin, as in stage 1} 170 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 420 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 390 0 1 {name=l41 lab=a2}
C {lab_pin.sym} 600 420 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 640 450 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 640 420 0 1 {name=l44 lab=vdd}
T {1 fin, as in stage 1} 790 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 420 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 390 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1220 420 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 1260 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1260 420 0 1 {name=l48 lab=vss}
T {1 fin, as in stage 1} 1410 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 20 590 0 1 {name=l51 lab=y2}
C {lab_pin.sym} 20 560 0 1 {name=l52 lab=vdd}
T {1 fin, as in stage 1} 170 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 560 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 530 0 1 {name=l53 lab=y2}
C {lab_pin.sym} 600 560 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 640 590 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 640 560 0 1 {name=l56 lab=vss}
T {1 fin, as in stage 1} 790 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 560 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 530 0 1 {name=l57 lab=b2}
C {lab_pin.sym} 1220 560 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1260 590 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1260 560 0 1 {name=l60 lab=vss}
T {1 fin, as in stage 1} 1410 540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l62 lab=y2}
C {lab_pin.sym} 20 730 0 1 {name=l63 lab=q2}
C {lab_pin.sym} 20 700 0 1 {name=l64 lab=vdd}
T {1 fin, as in stage 1} 170 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 700 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 670 0 1 {name=l65 lab=q2}
C {lab_pin.sym} 600 700 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 640 730 0 1 {name=l67 lab=c2}
C {lab_pin.sym} 640 700 0 1 {name=l68 lab=vss}
T {1 fin, as in stage 1} 790 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 700 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 670 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 1220 700 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 1260 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1260 700 0 1 {name=l72 lab=vss}
T {1 fin, as in stage 1} 1410 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 840 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l74 lab=q3}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=a3}
C {lab_pin.sym} 20 840 0 1 {name=l76 lab=vdd}
T {1 fin, as in stage 1} 170 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 840 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 810 0 1 {name=l77 lab=a3}
C {lab_pin.sym} 600 840 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 640 870 0 1 {name=l79 lab=x3}
C {lab_pin.sym} 640 840 0 1 {name=l80 lab=vdd}
T {1 fin, as in stage 1} 790 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 840 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 810 0 1 {name=l81 lab=x3}
C {lab_pin.sym} 1220 840 0 0 {name=l82 lab=q3}
C {lab_pin.sym} 1260 870 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1260 840 0 1 {name=l84 lab=vss}
T {1 fin, as in stage 1} 1410 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 980 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 950 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 980 0 0 {name=l86 lab=q2}
C {lab_pin.sym} 20 1010 0 1 {name=l87 lab=y3}
C {lab_pin.sym} 20 980 0 1 {name=l88 lab=vdd}
T {1 fin, as in stage 1} 170 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 980 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 950 0 1 {name=l89 lab=y3}
C {lab_pin.sym} 600 980 0 0 {name=l90 lab=x3}
C {lab_pin.sym} 640 1010 0 1 {name=l91 lab=b3}
C {lab_pin.sym} 640 980 0 1 {name=l92 lab=vss}
T {1 fin, as in stage 1} 790 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 980 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 950 0 1 {name=l93 lab=b3}
C {lab_pin.sym} 1220 980 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 1260 1010 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1260 980 0 1 {name=l96 lab=vss}
T {1 fin, as in stage 1} 1410 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1090 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l98 lab=y3}
C {lab_pin.sym} 20 1150 0 1 {name=l99 lab=q3}
C {lab_pin.sym} 20 1120 0 1 {name=l100 lab=vdd}
T {1 fin, as in stage 1} 170 1100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1120 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 1090 0 1 {name=l101 lab=q3}
C {lab_pin.sym} 600 1120 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 640 1150 0 1 {name=l103 lab=c3}
C {lab_pin.sym} 640 1120 0 1 {name=l104 lab=vss}
T {1 fin, as in stage 1} 790 1100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 1120 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1090 0 1 {name=l105 lab=c3}
C {lab_pin.sym} 1220 1120 0 0 {name=l106 lab=y3}
C {lab_pin.sym} 1260 1150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1260 1120 0 1 {name=l108 lab=vss}
T {1 fin, as in stage 1} 1410 1100 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1260 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1230 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1260 0 0 {name=l110 lab=q3}
C {lab_pin.sym} 20 1290 0 1 {name=l111 lab=outb}
C {lab_pin.sym} 20 1260 0 1 {name=l112 lab=vdd}
T {1 fin; light load on the dynamic q3} 170 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1260 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 1230 0 1 {name=l113 lab=outb}
C {lab_pin.sym} 600 1260 0 0 {name=l114 lab=q3}
C {lab_pin.sym} 640 1290 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 640 1260 0 1 {name=l116 lab=vss}
T {1 fin; light load on the dynamic q3} 790 1240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 1260 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 1230 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1220 1260 0 0 {name=l118 lab=outb}
C {lab_pin.sym} 1260 1290 0 1 {name=l119 lab=out}
C {lab_pin.sym} 1260 1260 0 1 {name=l120 lab=vdd}
T {2 fins; two sampler clocks and wire} 1410 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l121 lab=out}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=outb}
C {lab_pin.sym} 20 1430 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l124 lab=vss}
T {2 fins; two sampler clocks and wire} 170 1380 0 0 0.2 0.2 {}
C {capa.sym} 620 1400 0 0 {name=CW1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 1370 0 0 {name=l125 lab=a1}
C {lab_pin.sym} 620 1430 0 0 {name=l126 lab=vss}
C {capa.sym} 1240 1400 0 0 {name=CW2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 1370 0 0 {name=l127 lab=x1}
C {lab_pin.sym} 1240 1430 0 0 {name=l128 lab=vss}
C {capa.sym} 0 1540 0 0 {name=CW3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l129 lab=y1}
C {lab_pin.sym} 0 1570 0 0 {name=l130 lab=vss}
C {capa.sym} 620 1540 0 0 {name=CW4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 1510 0 0 {name=l131 lab=b1}
C {lab_pin.sym} 620 1570 0 0 {name=l132 lab=vss}
C {capa.sym} 1240 1540 0 0 {name=CW5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 1510 0 0 {name=l133 lab=c1}
C {lab_pin.sym} 1240 1570 0 0 {name=l134 lab=vss}
C {capa.sym} 0 1680 0 0 {name=CW6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l135 lab=q1}
C {lab_pin.sym} 0 1710 0 0 {name=l136 lab=vss}
C {capa.sym} 620 1680 0 0 {name=CW7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 1650 0 0 {name=l137 lab=a2}
C {lab_pin.sym} 620 1710 0 0 {name=l138 lab=vss}
C {capa.sym} 1240 1680 0 0 {name=CW8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 1650 0 0 {name=l139 lab=x2}
C {lab_pin.sym} 1240 1710 0 0 {name=l140 lab=vss}
C {capa.sym} 0 1820 0 0 {name=CW9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l141 lab=y2}
C {lab_pin.sym} 0 1850 0 0 {name=l142 lab=vss}
C {capa.sym} 620 1820 0 0 {name=CW10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 1790 0 0 {name=l143 lab=b2}
C {lab_pin.sym} 620 1850 0 0 {name=l144 lab=vss}
C {capa.sym} 1240 1820 0 0 {name=CW11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 1790 0 0 {name=l145 lab=c2}
C {lab_pin.sym} 1240 1850 0 0 {name=l146 lab=vss}
C {capa.sym} 0 1960 0 0 {name=CW12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l147 lab=q2}
C {lab_pin.sym} 0 1990 0 0 {name=l148 lab=vss}
C {capa.sym} 620 1960 0 0 {name=CW13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 1930 0 0 {name=l149 lab=a3}
C {lab_pin.sym} 620 1990 0 0 {name=l150 lab=vss}
C {capa.sym} 1240 1960 0 0 {name=CW14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 1930 0 0 {name=l151 lab=x3}
C {lab_pin.sym} 1240 1990 0 0 {name=l152 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CW15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l153 lab=y3}
C {lab_pin.sym} 0 2130 0 0 {name=l154 lab=vss}
C {capa.sym} 620 2100 0 0 {name=CW16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2070 0 0 {name=l155 lab=b3}
C {lab_pin.sym} 620 2130 0 0 {name=l156 lab=vss}
C {capa.sym} 1240 2100 0 0 {name=CW17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2070 0 0 {name=l157 lab=c3}
C {lab_pin.sym} 1240 2130 0 0 {name=l158 lab=vss}
C {capa.sym} 0 2240 0 0 {name=CW18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l159 lab=q3}
C {lab_pin.sym} 0 2270 0 0 {name=l160 lab=vss}
C {capa.sym} 620 2240 0 0 {name=CW19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2210 0 0 {name=l161 lab=outb}
C {lab_pin.sym} 620 2270 0 0 {name=l162 lab=vss}
C {capa.sym} 1240 2240 0 0 {name=CW20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2210 0 0 {name=l163 lab=out}
C {lab_pin.sym} 1240 2270 0 0 {name=l164 lab=vss}
T {wire loads} 1270 2230 0 0 0.2 0.2 {}
