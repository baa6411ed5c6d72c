v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=off[3:0]}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=on[3:0]}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vreg}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 -200 0 0 {name=NA1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vreg}
T {main pair 2 fins: the weakest drive, so code 15 reaches 440 ps at ff} 90 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NA2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 250 -300 0 0 {name=NA3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -330 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 270 -270 0 0 {name=l10 lab=bank_p0_outp}
C {lab_pin.sym} 230 -300 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 270 -300 0 0 {name=l12 lab=vreg}
T {bank 0: 2 fins, weights 2 3 6 12 give D(15)/D(0) near 6.6} 340 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 250 -160 0 0 {name=NA4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -190 0 0 {name=l13 lab=bank_p0_outp}
C {lab_pin.sym} 270 -130 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 230 -160 0 0 {name=l15 lab=off[0]}
C {lab_pin.sym} 270 -160 0 0 {name=l16 lab=vreg}
T {enable at the output, so an off bank leaves only its drain on the node} 340 -170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 250 0 0 0 {name=NA5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 270 30 0 0 {name=l18 lab=bank_n0_outp}
C {lab_pin.sym} 230 0 0 0 {name=l19 lab=on[0]}
C {lab_pin.sym} 270 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 250 140 0 0 {name=NA6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 110 0 0 {name=l21 lab=bank_n0_outp}
C {lab_pin.sym} 270 170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 230 140 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 270 140 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 530 -300 0 0 {name=NA7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -330 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 550 -270 0 0 {name=l26 lab=bank_p1_outp}
C {lab_pin.sym} 510 -300 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 550 -300 0 0 {name=l28 lab=vreg}
T {bank 1: 3 fins} 620 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 530 -160 0 0 {name=NA8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -190 0 0 {name=l29 lab=bank_p1_outp}
C {lab_pin.sym} 550 -130 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 510 -160 0 0 {name=l31 lab=off[1]}
C {lab_pin.sym} 550 -160 0 0 {name=l32 lab=vreg}
C {asap7/nfet.sym} 530 0 0 0 {name=NA9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -30 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 550 30 0 0 {name=l34 lab=bank_n1_outp}
C {lab_pin.sym} 510 0 0 0 {name=l35 lab=on[1]}
C {lab_pin.sym} 550 0 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 530 140 0 0 {name=NA10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 110 0 0 {name=l37 lab=bank_n1_outp}
C {lab_pin.sym} 550 170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 510 140 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 550 140 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 810 -300 0 0 {name=NA11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -330 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 830 -270 0 0 {name=l42 lab=bank_p2_outp}
C {lab_pin.sym} 790 -300 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 830 -300 0 0 {name=l44 lab=vreg}
T {bank 2: 6 fins} 900 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 810 -160 0 0 {name=NA12 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -190 0 0 {name=l45 lab=bank_p2_outp}
C {lab_pin.sym} 830 -130 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 790 -160 0 0 {name=l47 lab=off[2]}
C {lab_pin.sym} 830 -160 0 0 {name=l48 lab=vreg}
C {asap7/nfet.sym} 810 0 0 0 {name=NA13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -30 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 830 30 0 0 {name=l50 lab=bank_n2_outp}
C {lab_pin.sym} 790 0 0 0 {name=l51 lab=on[2]}
C {lab_pin.sym} 830 0 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 810 140 0 0 {name=NA14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 110 0 0 {name=l53 lab=bank_n2_outp}
C {lab_pin.sym} 830 170 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 790 140 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 830 140 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 1090 -300 0 0 {name=NA15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -330 0 0 {name=l57 lab=vreg}
C {lab_pin.sym} 1110 -270 0 0 {name=l58 lab=bank_p3_outp}
C {lab_pin.sym} 1070 -300 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 1110 -300 0 0 {name=l60 lab=vreg}
T {bank 3: 12 fins} 1180 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1090 -160 0 0 {name=NA16 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -190 0 0 {name=l61 lab=bank_p3_outp}
C {lab_pin.sym} 1110 -130 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1070 -160 0 0 {name=l63 lab=off[3]}
C {lab_pin.sym} 1110 -160 0 0 {name=l64 lab=vreg}
C {asap7/nfet.sym} 1090 0 0 0 {name=NA17 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -30 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1110 30 0 0 {name=l66 lab=bank_n3_outp}
C {lab_pin.sym} 1070 0 0 0 {name=l67 lab=on[3]}
C {lab_pin.sym} 1110 0 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 1090 140 0 0 {name=NA18 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 110 0 0 {name=l69 lab=bank_n3_outp}
C {lab_pin.sym} 1110 170 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1070 140 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 1110 140 0 0 {name=l72 lab=vss}
C {capa.sym} 1150 300 0 0 {name=C1 value="\{4f*cap_scale\}" m=1}
C {lab_pin.sym} 1150 270 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1150 330 0 0 {name=l74 lab=vss}
T {4 fF load: sets code 0 at 183 ps at ss, under the 227 ps search limit} 1180 290 0 0 0.2 0.2 {}
C {capa.sym} 1250 300 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1250 270 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1250 330 0 0 {name=l76 lab=vss}
T {wire load} 1280 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -200 0 0 {name=NB1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -230 0 0 {name=l77 lab=vreg}
C {lab_pin.sym} 1420 -170 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1380 -200 0 0 {name=l79 lab=inp}
C {lab_pin.sym} 1420 -200 0 0 {name=l80 lab=vreg}
C {asap7/nfet.sym} 1400 0 0 0 {name=NB2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1420 30 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 1420 0 0 0 {name=l84 lab=vss}
C {asap7/pfet.sym} 1650 -300 0 0 {name=NB3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -330 0 0 {name=l85 lab=vreg}
C {lab_pin.sym} 1670 -270 0 0 {name=l86 lab=bank_p0_outn}
C {lab_pin.sym} 1630 -300 0 0 {name=l87 lab=inp}
C {lab_pin.sym} 1670 -300 0 0 {name=l88 lab=vreg}
C {asap7/pfet.sym} 1650 -160 0 0 {name=NB4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -190 0 0 {name=l89 lab=bank_p0_outn}
C {lab_pin.sym} 1670 -130 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 1630 -160 0 0 {name=l91 lab=off[0]}
C {lab_pin.sym} 1670 -160 0 0 {name=l92 lab=vreg}
C {asap7/nfet.sym} 1650 0 0 0 {name=NB5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -30 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1670 30 0 0 {name=l94 lab=bank_n0_outn}
C {lab_pin.sym} 1630 0 0 0 {name=l95 lab=on[0]}
C {lab_pin.sym} 1670 0 0 0 {name=l96 lab=vss}
C {asap7/nfet.sym} 1650 140 0 0 {name=NB6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 110 0 0 {name=l97 lab=bank_n0_outn}
C {lab_pin.sym} 1670 170 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1630 140 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 1670 140 0 0 {name=l100 lab=vss}
C {asap7/pfet.sym} 1930 -300 0 0 {name=NB7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -330 0 0 {name=l101 lab=vreg}
C {lab_pin.sym} 1950 -270 0 0 {name=l102 lab=bank_p1_outn}
C {lab_pin.sym} 1910 -300 0 0 {name=l103 lab=inp}
C {lab_pin.sym} 1950 -300 0 0 {name=l104 lab=vreg}
C {asap7/pfet.sym} 1930 -160 0 0 {name=NB8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -190 0 0 {name=l105 lab=bank_p1_outn}
C {lab_pin.sym} 1950 -130 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 1910 -160 0 0 {name=l107 lab=off[1]}
C {lab_pin.sym} 1950 -160 0 0 {name=l108 lab=vreg}
C {asap7/nfet.sym} 1930 0 0 0 {name=NB9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -30 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 1950 30 0 0 {name=l110 lab=bank_n1_outn}
C {lab_pin.sym} 1910 0 0 0 {name=l111 lab=on[1]}
C {lab_pin.sym} 1950 0 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 1930 140 0 0 {name=NB10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 110 0 0 {name=l113 lab=bank_n1_outn}
C {lab_pin.sym} 1950 170 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1910 140 0 0 {name=l115 lab=inp}
C {lab_pin.sym} 1950 140 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 2210 -300 0 0 {name=NB11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -330 0 0 {name=l117 lab=vreg}
C {lab_pin.sym} 2230 -270 0 0 {name=l118 lab=bank_p2_outn}
C {lab_pin.sym} 2190 -300 0 0 {name=l119 lab=inp}
C {lab_pin.sym} 2230 -300 0 0 {name=l120 lab=vreg}
C {asap7/pfet.sym} 2210 -160 0 0 {name=NB12 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -190 0 0 {name=l121 lab=bank_p2_outn}
C {lab_pin.sym} 2230 -130 0 0 {name=l122 lab=outn}
C {lab_pin.sym} 2190 -160 0 0 {name=l123 lab=off[2]}
C {lab_pin.sym} 2230 -160 0 0 {name=l124 lab=vreg}
C {asap7/nfet.sym} 2210 0 0 0 {name=NB13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -30 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 2230 30 0 0 {name=l126 lab=bank_n2_outn}
C {lab_pin.sym} 2190 0 0 0 {name=l127 lab=on[2]}
C {lab_pin.sym} 2230 0 0 0 {name=l128 lab=vss}
C {asap7/nfet.sym} 2210 140 0 0 {name=NB14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 110 0 0 {name=l129 lab=bank_n2_outn}
C {lab_pin.sym} 2230 170 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2190 140 0 0 {name=l131 lab=inp}
C {lab_pin.sym} 2230 140 0 0 {name=l132 lab=vss}
C {asap7/pfet.sym} 2490 -300 0 0 {name=NB15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -330 0 0 {name=l133 lab=vreg}
C {lab_pin.sym} 2510 -270 0 0 {name=l134 lab=bank_p3_outn}
C {lab_pin.sym} 2470 -300 0 0 {name=l135 lab=inp}
C {lab_pin.sym} 2510 -300 0 0 {name=l136 lab=vreg}
C {asap7/pfet.sym} 2490 -160 0 0 {name=NB16 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -190 0 0 {name=l137 lab=bank_p3_outn}
C {lab_pin.sym} 2510 -130 0 0 {name=l138 lab=outn}
C {lab_pin.sym} 2470 -160 0 0 {name=l139 lab=off[3]}
C {lab_pin.sym} 2510 -160 0 0 {name=l140 lab=vreg}
C {asap7/nfet.sym} 2490 0 0 0 {name=NB17 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -30 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 2510 30 0 0 {name=l142 lab=bank_n3_outn}
C {lab_pin.sym} 2470 0 0 0 {name=l143 lab=on[3]}
C {lab_pin.sym} 2510 0 0 0 {name=l144 lab=vss}
C {asap7/nfet.sym} 2490 140 0 0 {name=NB18 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 110 0 0 {name=l145 lab=bank_n3_outn}
C {lab_pin.sym} 2510 170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2470 140 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 2510 140 0 0 {name=l148 lab=vss}
C {capa.sym} 2550 300 0 0 {name=C2 value="\{4f*cap_scale\}" m=1}
C {lab_pin.sym} 2550 270 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 2550 330 0 0 {name=l150 lab=vss}
C {capa.sym} 2650 300 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2650 270 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 2650 330 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=NX1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l153 lab=vreg}
C {lab_pin.sym} 20 630 0 0 {name=l154 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=l156 lab=vreg}
T {weak cross-coupled pair: 1 fin rvt, a third of the main drive, keeps the sides together} 90 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NX2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 20 830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l159 lab=outp}
C {lab_pin.sym} 20 800 0 0 {name=l160 lab=vss}
C {asap7/pfet.sym} 400 600 0 0 {name=NX3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l161 lab=vreg}
C {lab_pin.sym} 420 630 0 0 {name=l162 lab=outp}
C {lab_pin.sym} 380 600 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 420 600 0 0 {name=l164 lab=vreg}
C {asap7/nfet.sym} 400 800 0 0 {name=NX4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 420 830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l167 lab=outn}
C {lab_pin.sym} 420 800 0 0 {name=l168 lab=vss}
