v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -560 0 0 {name=p3 lab=early}
C {opin.sym} -700 -540 0 0 {name=p4 lab=late}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=off[3:0]}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=on[3:0]}
C {iopin.sym} -700 -480 0 0 {name=p7 lab=vreg}
C {iopin.sym} -700 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -440 0 0 {name=p9 lab=vss}
C {asap7/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=early_p}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vreg}
T {replica of a delay stage side: same devices, so the window follows the held code and vreg} 90 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=early_p}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 250 -300 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -330 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 270 -270 0 0 {name=l10 lab=bank_p0_early_p}
C {lab_pin.sym} 230 -300 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 270 -300 0 0 {name=l12 lab=vreg}
T {bank 0: 2 fins as in the line} 340 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 250 -160 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -190 0 0 {name=l13 lab=bank_p0_early_p}
C {lab_pin.sym} 270 -130 0 0 {name=l14 lab=early_p}
C {lab_pin.sym} 230 -160 0 0 {name=l15 lab=off[0]}
C {lab_pin.sym} 270 -160 0 0 {name=l16 lab=vreg}
C {asap7/nfet.sym} 250 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 -30 0 0 {name=l17 lab=early_p}
C {lab_pin.sym} 270 30 0 0 {name=l18 lab=bank_n0_early_p}
C {lab_pin.sym} 230 0 0 0 {name=l19 lab=on[0]}
C {lab_pin.sym} 270 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 250 140 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 110 0 0 {name=l21 lab=bank_n0_early_p}
C {lab_pin.sym} 270 170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 230 140 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 270 140 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 530 -300 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -330 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 550 -270 0 0 {name=l26 lab=bank_p1_early_p}
C {lab_pin.sym} 510 -300 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 550 -300 0 0 {name=l28 lab=vreg}
T {bank 1: 3 fins as in the line} 620 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 530 -160 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -190 0 0 {name=l29 lab=bank_p1_early_p}
C {lab_pin.sym} 550 -130 0 0 {name=l30 lab=early_p}
C {lab_pin.sym} 510 -160 0 0 {name=l31 lab=off[1]}
C {lab_pin.sym} 550 -160 0 0 {name=l32 lab=vreg}
C {asap7/nfet.sym} 530 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 -30 0 0 {name=l33 lab=early_p}
C {lab_pin.sym} 550 30 0 0 {name=l34 lab=bank_n1_early_p}
C {lab_pin.sym} 510 0 0 0 {name=l35 lab=on[1]}
C {lab_pin.sym} 550 0 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 530 140 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 110 0 0 {name=l37 lab=bank_n1_early_p}
C {lab_pin.sym} 550 170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 510 140 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 550 140 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 810 -300 0 0 {name=N11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -330 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 830 -270 0 0 {name=l42 lab=bank_p2_early_p}
C {lab_pin.sym} 790 -300 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 830 -300 0 0 {name=l44 lab=vreg}
T {bank 2: 6 fins as in the line} 900 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 810 -160 0 0 {name=N12 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -190 0 0 {name=l45 lab=bank_p2_early_p}
C {lab_pin.sym} 830 -130 0 0 {name=l46 lab=early_p}
C {lab_pin.sym} 790 -160 0 0 {name=l47 lab=off[2]}
C {lab_pin.sym} 830 -160 0 0 {name=l48 lab=vreg}
C {asap7/nfet.sym} 810 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 -30 0 0 {name=l49 lab=early_p}
C {lab_pin.sym} 830 30 0 0 {name=l50 lab=bank_n2_early_p}
C {lab_pin.sym} 790 0 0 0 {name=l51 lab=on[2]}
C {lab_pin.sym} 830 0 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 810 140 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 110 0 0 {name=l53 lab=bank_n2_early_p}
C {lab_pin.sym} 830 170 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 790 140 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 830 140 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 1090 -300 0 0 {name=N15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -330 0 0 {name=l57 lab=vreg}
C {lab_pin.sym} 1110 -270 0 0 {name=l58 lab=bank_p3_early_p}
C {lab_pin.sym} 1070 -300 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 1110 -300 0 0 {name=l60 lab=vreg}
T {bank 3: 12 fins as in the line} 1180 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1090 -160 0 0 {name=N16 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -190 0 0 {name=l61 lab=bank_p3_early_p}
C {lab_pin.sym} 1110 -130 0 0 {name=l62 lab=early_p}
C {lab_pin.sym} 1070 -160 0 0 {name=l63 lab=off[3]}
C {lab_pin.sym} 1110 -160 0 0 {name=l64 lab=vreg}
C {asap7/nfet.sym} 1090 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 -30 0 0 {name=l65 lab=early_p}
C {lab_pin.sym} 1110 30 0 0 {name=l66 lab=bank_n3_early_p}
C {lab_pin.sym} 1070 0 0 0 {name=l67 lab=on[3]}
C {lab_pin.sym} 1110 0 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 1090 140 0 0 {name=N18 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 110 0 0 {name=l69 lab=bank_n3_early_p}
C {lab_pin.sym} 1110 170 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1070 140 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 1110 140 0 0 {name=l72 lab=vss}
C {capa.sym} 1250 300 0 0 {name=C1 value="\{1.8f*cap_scale\}" m=1}
C {lab_pin.sym} 1250 270 0 0 {name=l73 lab=early_p}
C {lab_pin.sym} 1250 330 0 0 {name=l74 lab=vss}
T {1.8 fF: with only a shifter after it, the replica leads tap 0 by 0.32 of a stage delay (10 ps at 4 GHz)} 1280 290 0 0 0.2 0.2 {}
C {capa.sym} 1350 300 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 270 0 0 {name=l75 lab=early_p}
C {lab_pin.sym} 1350 330 0 0 {name=l76 lab=vss}
T {wire load} 1380 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -200 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -230 0 0 {name=l77 lab=vreg}
C {lab_pin.sym} 1420 -170 0 0 {name=l78 lab=early_n}
C {lab_pin.sym} 1380 -200 0 0 {name=l79 lab=inp}
C {lab_pin.sym} 1420 -200 0 0 {name=l80 lab=vreg}
C {asap7/nfet.sym} 1400 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l81 lab=early_n}
C {lab_pin.sym} 1420 30 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 1420 0 0 0 {name=l84 lab=vss}
C {asap7/pfet.sym} 1650 -300 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -330 0 0 {name=l85 lab=vreg}
C {lab_pin.sym} 1670 -270 0 0 {name=l86 lab=bank_p0_early_n}
C {lab_pin.sym} 1630 -300 0 0 {name=l87 lab=inp}
C {lab_pin.sym} 1670 -300 0 0 {name=l88 lab=vreg}
C {asap7/pfet.sym} 1650 -160 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -190 0 0 {name=l89 lab=bank_p0_early_n}
C {lab_pin.sym} 1670 -130 0 0 {name=l90 lab=early_n}
C {lab_pin.sym} 1630 -160 0 0 {name=l91 lab=off[0]}
C {lab_pin.sym} 1670 -160 0 0 {name=l92 lab=vreg}
C {asap7/nfet.sym} 1650 0 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 -30 0 0 {name=l93 lab=early_n}
C {lab_pin.sym} 1670 30 0 0 {name=l94 lab=bank_n0_early_n}
C {lab_pin.sym} 1630 0 0 0 {name=l95 lab=on[0]}
C {lab_pin.sym} 1670 0 0 0 {name=l96 lab=vss}
C {asap7/nfet.sym} 1650 140 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 110 0 0 {name=l97 lab=bank_n0_early_n}
C {lab_pin.sym} 1670 170 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1630 140 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 1670 140 0 0 {name=l100 lab=vss}
C {asap7/pfet.sym} 1930 -300 0 0 {name=N25 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -330 0 0 {name=l101 lab=vreg}
C {lab_pin.sym} 1950 -270 0 0 {name=l102 lab=bank_p1_early_n}
C {lab_pin.sym} 1910 -300 0 0 {name=l103 lab=inp}
C {lab_pin.sym} 1950 -300 0 0 {name=l104 lab=vreg}
C {asap7/pfet.sym} 1930 -160 0 0 {name=N26 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -190 0 0 {name=l105 lab=bank_p1_early_n}
C {lab_pin.sym} 1950 -130 0 0 {name=l106 lab=early_n}
C {lab_pin.sym} 1910 -160 0 0 {name=l107 lab=off[1]}
C {lab_pin.sym} 1950 -160 0 0 {name=l108 lab=vreg}
C {asap7/nfet.sym} 1930 0 0 0 {name=N27 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 -30 0 0 {name=l109 lab=early_n}
C {lab_pin.sym} 1950 30 0 0 {name=l110 lab=bank_n1_early_n}
C {lab_pin.sym} 1910 0 0 0 {name=l111 lab=on[1]}
C {lab_pin.sym} 1950 0 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 1930 140 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 110 0 0 {name=l113 lab=bank_n1_early_n}
C {lab_pin.sym} 1950 170 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1910 140 0 0 {name=l115 lab=inp}
C {lab_pin.sym} 1950 140 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 2210 -300 0 0 {name=N29 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -330 0 0 {name=l117 lab=vreg}
C {lab_pin.sym} 2230 -270 0 0 {name=l118 lab=bank_p2_early_n}
C {lab_pin.sym} 2190 -300 0 0 {name=l119 lab=inp}
C {lab_pin.sym} 2230 -300 0 0 {name=l120 lab=vreg}
C {asap7/pfet.sym} 2210 -160 0 0 {name=N30 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -190 0 0 {name=l121 lab=bank_p2_early_n}
C {lab_pin.sym} 2230 -130 0 0 {name=l122 lab=early_n}
C {lab_pin.sym} 2190 -160 0 0 {name=l123 lab=off[2]}
C {lab_pin.sym} 2230 -160 0 0 {name=l124 lab=vreg}
C {asap7/nfet.sym} 2210 0 0 0 {name=N31 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 -30 0 0 {name=l125 lab=early_n}
C {lab_pin.sym} 2230 30 0 0 {name=l126 lab=bank_n2_early_n}
C {lab_pin.sym} 2190 0 0 0 {name=l127 lab=on[2]}
C {lab_pin.sym} 2230 0 0 0 {name=l128 lab=vss}
C {asap7/nfet.sym} 2210 140 0 0 {name=N32 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 110 0 0 {name=l129 lab=bank_n2_early_n}
C {lab_pin.sym} 2230 170 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2190 140 0 0 {name=l131 lab=inp}
C {lab_pin.sym} 2230 140 0 0 {name=l132 lab=vss}
C {asap7/pfet.sym} 2490 -300 0 0 {name=N33 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -330 0 0 {name=l133 lab=vreg}
C {lab_pin.sym} 2510 -270 0 0 {name=l134 lab=bank_p3_early_n}
C {lab_pin.sym} 2470 -300 0 0 {name=l135 lab=inp}
C {lab_pin.sym} 2510 -300 0 0 {name=l136 lab=vreg}
C {asap7/pfet.sym} 2490 -160 0 0 {name=N34 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -190 0 0 {name=l137 lab=bank_p3_early_n}
C {lab_pin.sym} 2510 -130 0 0 {name=l138 lab=early_n}
C {lab_pin.sym} 2470 -160 0 0 {name=l139 lab=off[3]}
C {lab_pin.sym} 2510 -160 0 0 {name=l140 lab=vreg}
C {asap7/nfet.sym} 2490 0 0 0 {name=N35 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 -30 0 0 {name=l141 lab=early_n}
C {lab_pin.sym} 2510 30 0 0 {name=l142 lab=bank_n3_early_n}
C {lab_pin.sym} 2470 0 0 0 {name=l143 lab=on[3]}
C {lab_pin.sym} 2510 0 0 0 {name=l144 lab=vss}
C {asap7/nfet.sym} 2490 140 0 0 {name=N36 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 110 0 0 {name=l145 lab=bank_n3_early_n}
C {lab_pin.sym} 2510 170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2470 140 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 2510 140 0 0 {name=l148 lab=vss}
C {capa.sym} 2650 300 0 0 {name=C2 value="\{1.8f*cap_scale\}" m=1}
C {lab_pin.sym} 2650 270 0 0 {name=l149 lab=early_n}
C {lab_pin.sym} 2650 330 0 0 {name=l150 lab=vss}
C {capa.sym} 2750 300 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2750 270 0 0 {name=l151 lab=early_n}
C {lab_pin.sym} 2750 330 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 2900 -100 0 0 {name=N37 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2920 -130 0 0 {name=l153 lab=vreg}
C {lab_pin.sym} 2920 -70 0 0 {name=l154 lab=early_n}
C {lab_pin.sym} 2880 -100 0 0 {name=l155 lab=early_p}
C {lab_pin.sym} 2920 -100 0 0 {name=l156 lab=vreg}
C {asap7/nfet.sym} 2900 100 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2920 70 0 0 {name=l157 lab=early_n}
C {lab_pin.sym} 2920 130 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2880 100 0 0 {name=l159 lab=early_p}
C {lab_pin.sym} 2920 100 0 0 {name=l160 lab=vss}
C {asap7/pfet.sym} 3200 -100 0 0 {name=N39 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 -130 0 0 {name=l161 lab=vreg}
C {lab_pin.sym} 3220 -70 0 0 {name=l162 lab=early_p}
C {lab_pin.sym} 3180 -100 0 0 {name=l163 lab=early_n}
C {lab_pin.sym} 3220 -100 0 0 {name=l164 lab=vreg}
C {asap7/nfet.sym} 3200 100 0 0 {name=N40 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 70 0 0 {name=l165 lab=early_p}
C {lab_pin.sym} 3220 130 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 3180 100 0 0 {name=l167 lab=early_n}
C {lab_pin.sym} 3220 100 0 0 {name=l168 lab=vss}
C {level_shifter.sym} 3600 -100 0 0 {name=xearly_shift}
C {lab_pin.sym} 3510 -100 0 0 {name=l169 lab=early_p}
C {lab_pin.sym} 3510 -80 0 0 {name=l170 lab=early_n}
C {lab_pin.sym} 3690 -100 0 0 {name=l171 lab=early_shifted}
C {lab_pin.sym} 3690 -80 0 0 {name=l172 lab=early_shifted_b}
C {lab_pin.sym} 3690 -60 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 3690 -40 0 0 {name=l174 lab=vss}
T {the level shifter of a tap, so the clock path matches tap 0} 3750 -110 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 -200 0 0 {name=xearly_first}
C {lab_pin.sym} 4080 -220 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 4080 -200 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 3920 -220 0 0 {name=l177 lab=early_shifted}
C {lab_pin.sym} 4080 -180 0 0 {name=l178 lab=early_first}
T {first buffer of a tap} 4150 -210 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 0 0 0 {name=xearly_first_b}
C {lab_pin.sym} 4080 -20 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4080 0 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 3920 -20 0 0 {name=l181 lab=early_shifted_b}
C {lab_pin.sym} 4080 20 0 0 {name=l182 lab=early_first_b}
T {equal load on the shifter's other output} 4150 -10 0 0 0.2 0.2 {}
C {asap7/cells/INVx4_ASAP7_75t_R.sym} 4400 -200 0 0 {name=xearly_clock}
C {lab_pin.sym} 4480 -220 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4480 -200 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 4320 -220 0 0 {name=l185 lab=early_first}
C {lab_pin.sym} 4480 -180 0 0 {name=l186 lab=early}
T {the clock driver of a tap} 4550 -210 0 0 0.2 0.2 {}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4400 0 0 0 {name=xearly_dummy}
C {lab_pin.sym} 4480 -20 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 4480 0 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 4320 -20 0 0 {name=l189 lab=early_first}
C {lab_pin.sym} 4480 20 0 0 {name=l190 lab=early_dummy}
T {the detector branch's load on tap 0, here a dummy} 4550 -10 0 0 0.2 0.2 {}
C {capa.sym} 4800 300 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4800 270 0 0 {name=l191 lab=early_first}
C {lab_pin.sym} 4800 330 0 0 {name=l192 lab=vss}
T {wire loads} 4830 290 0 0 0.2 0.2 {}
C {capa.sym} 4900 300 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4900 270 0 0 {name=l193 lab=early_first_b}
C {lab_pin.sym} 4900 330 0 0 {name=l194 lab=vss}
C {capa.sym} 5000 300 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 5000 270 0 0 {name=l195 lab=early}
C {lab_pin.sym} 5000 330 0 0 {name=l196 lab=vss}
C {asap7/pfet.sym} 0 1200 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l197 lab=vreg}
C {lab_pin.sym} 20 1230 0 0 {name=l198 lab=late_p}
C {lab_pin.sym} -20 1200 0 0 {name=l199 lab=inn}
C {lab_pin.sym} 20 1200 0 0 {name=l200 lab=vreg}
C {asap7/nfet.sym} 0 1400 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l201 lab=late_p}
C {lab_pin.sym} 20 1430 0 0 {name=l202 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l203 lab=inn}
C {lab_pin.sym} 20 1400 0 0 {name=l204 lab=vss}
C {asap7/pfet.sym} 250 1100 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 1070 0 0 {name=l205 lab=vreg}
C {lab_pin.sym} 270 1130 0 0 {name=l206 lab=bank_p0_late_p}
C {lab_pin.sym} 230 1100 0 0 {name=l207 lab=inn}
C {lab_pin.sym} 270 1100 0 0 {name=l208 lab=vreg}
C {asap7/pfet.sym} 250 1240 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 1210 0 0 {name=l209 lab=bank_p0_late_p}
C {lab_pin.sym} 270 1270 0 0 {name=l210 lab=late_p}
C {lab_pin.sym} 230 1240 0 0 {name=l211 lab=off[0]}
C {lab_pin.sym} 270 1240 0 0 {name=l212 lab=vreg}
C {asap7/nfet.sym} 250 1400 0 0 {name=N45 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 1370 0 0 {name=l213 lab=late_p}
C {lab_pin.sym} 270 1430 0 0 {name=l214 lab=bank_n0_late_p}
C {lab_pin.sym} 230 1400 0 0 {name=l215 lab=on[0]}
C {lab_pin.sym} 270 1400 0 0 {name=l216 lab=vss}
C {asap7/nfet.sym} 250 1540 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 1510 0 0 {name=l217 lab=bank_n0_late_p}
C {lab_pin.sym} 270 1570 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 230 1540 0 0 {name=l219 lab=inn}
C {lab_pin.sym} 270 1540 0 0 {name=l220 lab=vss}
C {asap7/pfet.sym} 530 1100 0 0 {name=N47 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 1070 0 0 {name=l221 lab=vreg}
C {lab_pin.sym} 550 1130 0 0 {name=l222 lab=bank_p1_late_p}
C {lab_pin.sym} 510 1100 0 0 {name=l223 lab=inn}
C {lab_pin.sym} 550 1100 0 0 {name=l224 lab=vreg}
C {asap7/pfet.sym} 530 1240 0 0 {name=N48 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 1210 0 0 {name=l225 lab=bank_p1_late_p}
C {lab_pin.sym} 550 1270 0 0 {name=l226 lab=late_p}
C {lab_pin.sym} 510 1240 0 0 {name=l227 lab=off[1]}
C {lab_pin.sym} 550 1240 0 0 {name=l228 lab=vreg}
C {asap7/nfet.sym} 530 1400 0 0 {name=N49 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 1370 0 0 {name=l229 lab=late_p}
C {lab_pin.sym} 550 1430 0 0 {name=l230 lab=bank_n1_late_p}
C {lab_pin.sym} 510 1400 0 0 {name=l231 lab=on[1]}
C {lab_pin.sym} 550 1400 0 0 {name=l232 lab=vss}
C {asap7/nfet.sym} 530 1540 0 0 {name=N50 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 550 1510 0 0 {name=l233 lab=bank_n1_late_p}
C {lab_pin.sym} 550 1570 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 510 1540 0 0 {name=l235 lab=inn}
C {lab_pin.sym} 550 1540 0 0 {name=l236 lab=vss}
C {asap7/pfet.sym} 810 1100 0 0 {name=N51 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 1070 0 0 {name=l237 lab=vreg}
C {lab_pin.sym} 830 1130 0 0 {name=l238 lab=bank_p2_late_p}
C {lab_pin.sym} 790 1100 0 0 {name=l239 lab=inn}
C {lab_pin.sym} 830 1100 0 0 {name=l240 lab=vreg}
C {asap7/pfet.sym} 810 1240 0 0 {name=N52 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 1210 0 0 {name=l241 lab=bank_p2_late_p}
C {lab_pin.sym} 830 1270 0 0 {name=l242 lab=late_p}
C {lab_pin.sym} 790 1240 0 0 {name=l243 lab=off[2]}
C {lab_pin.sym} 830 1240 0 0 {name=l244 lab=vreg}
C {asap7/nfet.sym} 810 1400 0 0 {name=N53 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 1370 0 0 {name=l245 lab=late_p}
C {lab_pin.sym} 830 1430 0 0 {name=l246 lab=bank_n2_late_p}
C {lab_pin.sym} 790 1400 0 0 {name=l247 lab=on[2]}
C {lab_pin.sym} 830 1400 0 0 {name=l248 lab=vss}
C {asap7/nfet.sym} 810 1540 0 0 {name=N54 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 830 1510 0 0 {name=l249 lab=bank_n2_late_p}
C {lab_pin.sym} 830 1570 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 790 1540 0 0 {name=l251 lab=inn}
C {lab_pin.sym} 830 1540 0 0 {name=l252 lab=vss}
C {asap7/pfet.sym} 1090 1100 0 0 {name=N55 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 1070 0 0 {name=l253 lab=vreg}
C {lab_pin.sym} 1110 1130 0 0 {name=l254 lab=bank_p3_late_p}
C {lab_pin.sym} 1070 1100 0 0 {name=l255 lab=inn}
C {lab_pin.sym} 1110 1100 0 0 {name=l256 lab=vreg}
C {asap7/pfet.sym} 1090 1240 0 0 {name=N56 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 1210 0 0 {name=l257 lab=bank_p3_late_p}
C {lab_pin.sym} 1110 1270 0 0 {name=l258 lab=late_p}
C {lab_pin.sym} 1070 1240 0 0 {name=l259 lab=off[3]}
C {lab_pin.sym} 1110 1240 0 0 {name=l260 lab=vreg}
C {asap7/nfet.sym} 1090 1400 0 0 {name=N57 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 1370 0 0 {name=l261 lab=late_p}
C {lab_pin.sym} 1110 1430 0 0 {name=l262 lab=bank_n3_late_p}
C {lab_pin.sym} 1070 1400 0 0 {name=l263 lab=on[3]}
C {lab_pin.sym} 1110 1400 0 0 {name=l264 lab=vss}
C {asap7/nfet.sym} 1090 1540 0 0 {name=N58 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1110 1510 0 0 {name=l265 lab=bank_n3_late_p}
C {lab_pin.sym} 1110 1570 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1070 1540 0 0 {name=l267 lab=inn}
C {lab_pin.sym} 1110 1540 0 0 {name=l268 lab=vss}
C {capa.sym} 1250 1700 0 0 {name=C5 value="\{12.5f*cap_scale\}" m=1}
C {lab_pin.sym} 1250 1670 0 0 {name=l269 lab=late_p}
C {lab_pin.sym} 1250 1730 0 0 {name=l270 lab=vss}
T {12.5 fF: the replica lags tap 0 by 0.32 of a stage delay (10 ps at 4 GHz)} 1280 1690 0 0 0.2 0.2 {}
C {capa.sym} 1350 1700 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 1670 0 0 {name=l271 lab=late_p}
C {lab_pin.sym} 1350 1730 0 0 {name=l272 lab=vss}
C {asap7/pfet.sym} 1400 1200 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1170 0 0 {name=l273 lab=vreg}
C {lab_pin.sym} 1420 1230 0 0 {name=l274 lab=late_n}
C {lab_pin.sym} 1380 1200 0 0 {name=l275 lab=inp}
C {lab_pin.sym} 1420 1200 0 0 {name=l276 lab=vreg}
C {asap7/nfet.sym} 1400 1400 0 0 {name=N60 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1370 0 0 {name=l277 lab=late_n}
C {lab_pin.sym} 1420 1430 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l279 lab=inp}
C {lab_pin.sym} 1420 1400 0 0 {name=l280 lab=vss}
C {asap7/pfet.sym} 1650 1100 0 0 {name=N61 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 1070 0 0 {name=l281 lab=vreg}
C {lab_pin.sym} 1670 1130 0 0 {name=l282 lab=bank_p0_late_n}
C {lab_pin.sym} 1630 1100 0 0 {name=l283 lab=inp}
C {lab_pin.sym} 1670 1100 0 0 {name=l284 lab=vreg}
C {asap7/pfet.sym} 1650 1240 0 0 {name=N62 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 1210 0 0 {name=l285 lab=bank_p0_late_n}
C {lab_pin.sym} 1670 1270 0 0 {name=l286 lab=late_n}
C {lab_pin.sym} 1630 1240 0 0 {name=l287 lab=off[0]}
C {lab_pin.sym} 1670 1240 0 0 {name=l288 lab=vreg}
C {asap7/nfet.sym} 1650 1400 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 1370 0 0 {name=l289 lab=late_n}
C {lab_pin.sym} 1670 1430 0 0 {name=l290 lab=bank_n0_late_n}
C {lab_pin.sym} 1630 1400 0 0 {name=l291 lab=on[0]}
C {lab_pin.sym} 1670 1400 0 0 {name=l292 lab=vss}
C {asap7/nfet.sym} 1650 1540 0 0 {name=N64 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 1510 0 0 {name=l293 lab=bank_n0_late_n}
C {lab_pin.sym} 1670 1570 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1630 1540 0 0 {name=l295 lab=inp}
C {lab_pin.sym} 1670 1540 0 0 {name=l296 lab=vss}
C {asap7/pfet.sym} 1930 1100 0 0 {name=N65 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 1070 0 0 {name=l297 lab=vreg}
C {lab_pin.sym} 1950 1130 0 0 {name=l298 lab=bank_p1_late_n}
C {lab_pin.sym} 1910 1100 0 0 {name=l299 lab=inp}
C {lab_pin.sym} 1950 1100 0 0 {name=l300 lab=vreg}
C {asap7/pfet.sym} 1930 1240 0 0 {name=N66 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 1210 0 0 {name=l301 lab=bank_p1_late_n}
C {lab_pin.sym} 1950 1270 0 0 {name=l302 lab=late_n}
C {lab_pin.sym} 1910 1240 0 0 {name=l303 lab=off[1]}
C {lab_pin.sym} 1950 1240 0 0 {name=l304 lab=vreg}
C {asap7/nfet.sym} 1930 1400 0 0 {name=N67 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 1370 0 0 {name=l305 lab=late_n}
C {lab_pin.sym} 1950 1430 0 0 {name=l306 lab=bank_n1_late_n}
C {lab_pin.sym} 1910 1400 0 0 {name=l307 lab=on[1]}
C {lab_pin.sym} 1950 1400 0 0 {name=l308 lab=vss}
C {asap7/nfet.sym} 1930 1540 0 0 {name=N68 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1950 1510 0 0 {name=l309 lab=bank_n1_late_n}
C {lab_pin.sym} 1950 1570 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 1910 1540 0 0 {name=l311 lab=inp}
C {lab_pin.sym} 1950 1540 0 0 {name=l312 lab=vss}
C {asap7/pfet.sym} 2210 1100 0 0 {name=N69 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 1070 0 0 {name=l313 lab=vreg}
C {lab_pin.sym} 2230 1130 0 0 {name=l314 lab=bank_p2_late_n}
C {lab_pin.sym} 2190 1100 0 0 {name=l315 lab=inp}
C {lab_pin.sym} 2230 1100 0 0 {name=l316 lab=vreg}
C {asap7/pfet.sym} 2210 1240 0 0 {name=N70 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 1210 0 0 {name=l317 lab=bank_p2_late_n}
C {lab_pin.sym} 2230 1270 0 0 {name=l318 lab=late_n}
C {lab_pin.sym} 2190 1240 0 0 {name=l319 lab=off[2]}
C {lab_pin.sym} 2230 1240 0 0 {name=l320 lab=vreg}
C {asap7/nfet.sym} 2210 1400 0 0 {name=N71 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 1370 0 0 {name=l321 lab=late_n}
C {lab_pin.sym} 2230 1430 0 0 {name=l322 lab=bank_n2_late_n}
C {lab_pin.sym} 2190 1400 0 0 {name=l323 lab=on[2]}
C {lab_pin.sym} 2230 1400 0 0 {name=l324 lab=vss}
C {asap7/nfet.sym} 2210 1540 0 0 {name=N72 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2230 1510 0 0 {name=l325 lab=bank_n2_late_n}
C {lab_pin.sym} 2230 1570 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 2190 1540 0 0 {name=l327 lab=inp}
C {lab_pin.sym} 2230 1540 0 0 {name=l328 lab=vss}
C {asap7/pfet.sym} 2490 1100 0 0 {name=N73 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 1070 0 0 {name=l329 lab=vreg}
C {lab_pin.sym} 2510 1130 0 0 {name=l330 lab=bank_p3_late_n}
C {lab_pin.sym} 2470 1100 0 0 {name=l331 lab=inp}
C {lab_pin.sym} 2510 1100 0 0 {name=l332 lab=vreg}
C {asap7/pfet.sym} 2490 1240 0 0 {name=N74 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 1210 0 0 {name=l333 lab=bank_p3_late_n}
C {lab_pin.sym} 2510 1270 0 0 {name=l334 lab=late_n}
C {lab_pin.sym} 2470 1240 0 0 {name=l335 lab=off[3]}
C {lab_pin.sym} 2510 1240 0 0 {name=l336 lab=vreg}
C {asap7/nfet.sym} 2490 1400 0 0 {name=N75 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 1370 0 0 {name=l337 lab=late_n}
C {lab_pin.sym} 2510 1430 0 0 {name=l338 lab=bank_n3_late_n}
C {lab_pin.sym} 2470 1400 0 0 {name=l339 lab=on[3]}
C {lab_pin.sym} 2510 1400 0 0 {name=l340 lab=vss}
C {asap7/nfet.sym} 2490 1540 0 0 {name=N76 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2510 1510 0 0 {name=l341 lab=bank_n3_late_n}
C {lab_pin.sym} 2510 1570 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 2470 1540 0 0 {name=l343 lab=inp}
C {lab_pin.sym} 2510 1540 0 0 {name=l344 lab=vss}
C {capa.sym} 2650 1700 0 0 {name=C6 value="\{12.5f*cap_scale\}" m=1}
C {lab_pin.sym} 2650 1670 0 0 {name=l345 lab=late_n}
C {lab_pin.sym} 2650 1730 0 0 {name=l346 lab=vss}
C {capa.sym} 2750 1700 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2750 1670 0 0 {name=l347 lab=late_n}
C {lab_pin.sym} 2750 1730 0 0 {name=l348 lab=vss}
C {asap7/pfet.sym} 2900 1300 0 0 {name=N77 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2920 1270 0 0 {name=l349 lab=vreg}
C {lab_pin.sym} 2920 1330 0 0 {name=l350 lab=late_n}
C {lab_pin.sym} 2880 1300 0 0 {name=l351 lab=late_p}
C {lab_pin.sym} 2920 1300 0 0 {name=l352 lab=vreg}
C {asap7/nfet.sym} 2900 1500 0 0 {name=N78 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2920 1470 0 0 {name=l353 lab=late_n}
C {lab_pin.sym} 2920 1530 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 2880 1500 0 0 {name=l355 lab=late_p}
C {lab_pin.sym} 2920 1500 0 0 {name=l356 lab=vss}
C {asap7/pfet.sym} 3200 1300 0 0 {name=N79 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1270 0 0 {name=l357 lab=vreg}
C {lab_pin.sym} 3220 1330 0 0 {name=l358 lab=late_p}
C {lab_pin.sym} 3180 1300 0 0 {name=l359 lab=late_n}
C {lab_pin.sym} 3220 1300 0 0 {name=l360 lab=vreg}
C {asap7/nfet.sym} 3200 1500 0 0 {name=N80 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1470 0 0 {name=l361 lab=late_p}
C {lab_pin.sym} 3220 1530 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 3180 1500 0 0 {name=l363 lab=late_n}
C {lab_pin.sym} 3220 1500 0 0 {name=l364 lab=vss}
C {level_shifter.sym} 3600 1300 0 0 {name=xlate_shift}
C {lab_pin.sym} 3510 1300 0 0 {name=l365 lab=late_p}
C {lab_pin.sym} 3510 1320 0 0 {name=l366 lab=late_n}
C {lab_pin.sym} 3690 1300 0 0 {name=l367 lab=late_shifted}
C {lab_pin.sym} 3690 1320 0 0 {name=l368 lab=late_shifted_b}
C {lab_pin.sym} 3690 1340 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 3690 1360 0 0 {name=l370 lab=vss}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 1200 0 0 {name=xlate_first}
C {lab_pin.sym} 4080 1180 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 4080 1200 0 0 {name=l372 lab=vdd}
C {lab_pin.sym} 3920 1180 0 0 {name=l373 lab=late_shifted}
C {lab_pin.sym} 4080 1220 0 0 {name=l374 lab=late_first}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4000 1400 0 0 {name=xlate_first_b}
C {lab_pin.sym} 4080 1380 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 4080 1400 0 0 {name=l376 lab=vdd}
C {lab_pin.sym} 3920 1380 0 0 {name=l377 lab=late_shifted_b}
C {lab_pin.sym} 4080 1420 0 0 {name=l378 lab=late_first_b}
C {asap7/cells/INVx4_ASAP7_75t_R.sym} 4400 1200 0 0 {name=xlate_clock}
C {lab_pin.sym} 4480 1180 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 4480 1200 0 0 {name=l380 lab=vdd}
C {lab_pin.sym} 4320 1180 0 0 {name=l381 lab=late_first}
C {lab_pin.sym} 4480 1220 0 0 {name=l382 lab=late}
C {asap7/cells/INVx3_ASAP7_75t_R.sym} 4400 1400 0 0 {name=xlate_dummy}
C {lab_pin.sym} 4480 1380 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 4480 1400 0 0 {name=l384 lab=vdd}
C {lab_pin.sym} 4320 1380 0 0 {name=l385 lab=late_first}
C {lab_pin.sym} 4480 1420 0 0 {name=l386 lab=late_dummy}
C {capa.sym} 4800 1700 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4800 1670 0 0 {name=l387 lab=late_first}
C {lab_pin.sym} 4800 1730 0 0 {name=l388 lab=vss}
C {capa.sym} 4900 1700 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4900 1670 0 0 {name=l389 lab=late_first_b}
C {lab_pin.sym} 4900 1730 0 0 {name=l390 lab=vss}
C {capa.sym} 5000 1700 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 5000 1670 0 0 {name=l391 lab=late}
C {lab_pin.sym} 5000 1730 0 0 {name=l392 lab=vss}
