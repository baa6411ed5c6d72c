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
C {asap7/pfet.sym} 0 -200 0 0 {name=NA1[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vreg}
T {main pair 2 units of 1 fin: the drive left at code 15; 3 fins put code 15 at ff under 420 ps, 2 fins alone make the top step 1.36} 90 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NA2[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 250 -300 0 0 {name=NA3[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -330 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 270 -270 0 0 {name=l10 lab=trim_p_outp}
C {lab_pin.sym} 230 -300 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 270 -300 0 0 {name=l12 lab=vreg}
C {asap7/pfet.sym} 250 -160 0 0 {name=NA4[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -190 0 0 {name=l13 lab=trim_p_outp}
C {lab_pin.sym} 270 -130 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 230 -160 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 270 -160 0 0 {name=l16 lab=vreg}
C {asap7/nfet.sym} 250 0 0 0 {name=NA5[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 270 30 0 0 {name=l18 lab=trim_n_outp}
C {lab_pin.sym} 230 0 0 0 {name=l19 lab=vreg}
C {lab_pin.sym} 270 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 250 140 0 0 {name=NA6[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 110 0 0 {name=l21 lab=trim_n_outp}
C {lab_pin.sym} 270 170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 230 140 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 270 140 0 0 {name=l24 lab=vss}
T {always-on stacked pair of 2 units of 1 fin (enables tied on): about a fin more, which offsets the cross-coupled pair's drag on code 15, so the top step stays near 1.26} 340 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 530 -300 0 0 {name=NA7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 550 -330 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 550 -270 0 0 {name=l26 lab=bank_p0_outp}
C {lab_pin.sym} 510 -300 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 550 -300 0 0 {name=l28 lab=vreg}
C {asap7/pfet.sym} 530 -160 0 0 {name=NA8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 550 -190 0 0 {name=l29 lab=bank_p0_outp}
C {lab_pin.sym} 550 -130 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 510 -160 0 0 {name=l31 lab=off[0]}
C {lab_pin.sym} 550 -160 0 0 {name=l32 lab=vreg}
C {asap7/nfet.sym} 530 0 0 0 {name=NA9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 550 -30 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 550 30 0 0 {name=l34 lab=bank_n0_outp}
C {lab_pin.sym} 510 0 0 0 {name=l35 lab=on[0]}
C {lab_pin.sym} 550 0 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 530 140 0 0 {name=NA10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 550 110 0 0 {name=l37 lab=bank_n0_outp}
C {lab_pin.sym} 550 170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 510 140 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 550 140 0 0 {name=l40 lab=vss}
T {bank 0: 1 fin input, the unit u; stacked banks drive about half as hard a fin, so u/main is about 0.2 and D(15)/D(0) about 4; every bank is an array of these units} 620 -310 0 0 0.2 0.2 {}
T {enable at the output, a 2-fin unit beside each input unit: more drive from each bank's input gate load, and an off bank leaves only its drain on the node} 620 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 810 -300 0 0 {name=NA11[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 -330 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 830 -270 0 0 {name=l42 lab=bank_p1_outp}
C {lab_pin.sym} 790 -300 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 830 -300 0 0 {name=l44 lab=vreg}
C {asap7/pfet.sym} 810 -160 0 0 {name=NA12[1:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 830 -190 0 0 {name=l45 lab=bank_p1_outp}
C {lab_pin.sym} 830 -130 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 790 -160 0 0 {name=l47 lab=off[1]}
C {lab_pin.sym} 830 -160 0 0 {name=l48 lab=vreg}
C {asap7/nfet.sym} 810 0 0 0 {name=NA13[1:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 830 -30 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 830 30 0 0 {name=l50 lab=bank_n1_outp}
C {lab_pin.sym} 790 0 0 0 {name=l51 lab=on[1]}
C {lab_pin.sym} 830 0 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 810 140 0 0 {name=NA14[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 110 0 0 {name=l53 lab=bank_n1_outp}
C {lab_pin.sym} 830 170 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 790 140 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 830 140 0 0 {name=l56 lab=vss}
T {bank 1: 2 units, binary} 900 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1090 -300 0 0 {name=NA15[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1110 -330 0 0 {name=l57 lab=vreg}
C {lab_pin.sym} 1110 -270 0 0 {name=l58 lab=bank_p2_outp}
C {lab_pin.sym} 1070 -300 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 1110 -300 0 0 {name=l60 lab=vreg}
C {asap7/pfet.sym} 1090 -160 0 0 {name=NA16[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1110 -190 0 0 {name=l61 lab=bank_p2_outp}
C {lab_pin.sym} 1110 -130 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1070 -160 0 0 {name=l63 lab=off[2]}
C {lab_pin.sym} 1110 -160 0 0 {name=l64 lab=vreg}
C {asap7/nfet.sym} 1090 0 0 0 {name=NA17[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1110 -30 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1110 30 0 0 {name=l66 lab=bank_n2_outp}
C {lab_pin.sym} 1070 0 0 0 {name=l67 lab=on[2]}
C {lab_pin.sym} 1110 0 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 1090 140 0 0 {name=NA18[3:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1110 110 0 0 {name=l69 lab=bank_n2_outp}
C {lab_pin.sym} 1110 170 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1070 140 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 1110 140 0 0 {name=l72 lab=vss}
T {bank 2: 4 units, binary} 1180 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1370 -300 0 0 {name=NA19[7:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1390 -330 0 0 {name=l73 lab=vreg}
C {lab_pin.sym} 1390 -270 0 0 {name=l74 lab=bank_p3_outp}
C {lab_pin.sym} 1350 -300 0 0 {name=l75 lab=inn}
C {lab_pin.sym} 1390 -300 0 0 {name=l76 lab=vreg}
C {asap7/pfet.sym} 1370 -160 0 0 {name=NA20[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1390 -190 0 0 {name=l77 lab=bank_p3_outp}
C {lab_pin.sym} 1390 -130 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1350 -160 0 0 {name=l79 lab=off[3]}
C {lab_pin.sym} 1390 -160 0 0 {name=l80 lab=vreg}
C {asap7/nfet.sym} 1370 0 0 0 {name=NA21[7:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1390 -30 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1390 30 0 0 {name=l82 lab=bank_n3_outp}
C {lab_pin.sym} 1350 0 0 0 {name=l83 lab=on[3]}
C {lab_pin.sym} 1390 0 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 1370 140 0 0 {name=NA22[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1390 110 0 0 {name=l85 lab=bank_n3_outp}
C {lab_pin.sym} 1390 170 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1350 140 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 1390 140 0 0 {name=l88 lab=vss}
T {bank 3: 8 units, binary} 1460 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 300 0 0 {name=CA1 value="\{4f*cap_scale\}" m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1400 330 0 0 {name=l90 lab=vss}
T {4 fF load: code 0 about 200 ps at ss and code 15 about 490 ps at ff at their presets (limits 238 and 420); cap_scale tracks the filter's ideal capacitors} 1430 290 0 0 0.2 0.2 {}
C {capa.sym} 1700 300 0 0 {name=CA2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1700 330 0 0 {name=l92 lab=vss}
T {wire load} 1730 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 -200 0 0 {name=NB1[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -230 0 0 {name=l93 lab=vreg}
C {lab_pin.sym} 3020 -170 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 2980 -200 0 0 {name=l95 lab=inp}
C {lab_pin.sym} 3020 -200 0 0 {name=l96 lab=vreg}
C {asap7/nfet.sym} 3000 0 0 0 {name=NB2[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 3020 30 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 3020 0 0 0 {name=l100 lab=vss}
C {asap7/pfet.sym} 3250 -300 0 0 {name=NB3[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 -330 0 0 {name=l101 lab=vreg}
C {lab_pin.sym} 3270 -270 0 0 {name=l102 lab=trim_p_outn}
C {lab_pin.sym} 3230 -300 0 0 {name=l103 lab=inp}
C {lab_pin.sym} 3270 -300 0 0 {name=l104 lab=vreg}
C {asap7/pfet.sym} 3250 -160 0 0 {name=NB4[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 -190 0 0 {name=l105 lab=trim_p_outn}
C {lab_pin.sym} 3270 -130 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 3230 -160 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3270 -160 0 0 {name=l108 lab=vreg}
C {asap7/nfet.sym} 3250 0 0 0 {name=NB5[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 -30 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 3270 30 0 0 {name=l110 lab=trim_n_outn}
C {lab_pin.sym} 3230 0 0 0 {name=l111 lab=vreg}
C {lab_pin.sym} 3270 0 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 3250 140 0 0 {name=NB6[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 110 0 0 {name=l113 lab=trim_n_outn}
C {lab_pin.sym} 3270 170 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3230 140 0 0 {name=l115 lab=inp}
C {lab_pin.sym} 3270 140 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 3530 -300 0 0 {name=NB7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3550 -330 0 0 {name=l117 lab=vreg}
C {lab_pin.sym} 3550 -270 0 0 {name=l118 lab=bank_p0_outn}
C {lab_pin.sym} 3510 -300 0 0 {name=l119 lab=inp}
C {lab_pin.sym} 3550 -300 0 0 {name=l120 lab=vreg}
C {asap7/pfet.sym} 3530 -160 0 0 {name=NB8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3550 -190 0 0 {name=l121 lab=bank_p0_outn}
C {lab_pin.sym} 3550 -130 0 0 {name=l122 lab=outn}
C {lab_pin.sym} 3510 -160 0 0 {name=l123 lab=off[0]}
C {lab_pin.sym} 3550 -160 0 0 {name=l124 lab=vreg}
C {asap7/nfet.sym} 3530 0 0 0 {name=NB9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3550 -30 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 3550 30 0 0 {name=l126 lab=bank_n0_outn}
C {lab_pin.sym} 3510 0 0 0 {name=l127 lab=on[0]}
C {lab_pin.sym} 3550 0 0 0 {name=l128 lab=vss}
C {asap7/nfet.sym} 3530 140 0 0 {name=NB10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3550 110 0 0 {name=l129 lab=bank_n0_outn}
C {lab_pin.sym} 3550 170 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 3510 140 0 0 {name=l131 lab=inp}
C {lab_pin.sym} 3550 140 0 0 {name=l132 lab=vss}
C {asap7/pfet.sym} 3810 -300 0 0 {name=NB11[1:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3830 -330 0 0 {name=l133 lab=vreg}
C {lab_pin.sym} 3830 -270 0 0 {name=l134 lab=bank_p1_outn}
C {lab_pin.sym} 3790 -300 0 0 {name=l135 lab=inp}
C {lab_pin.sym} 3830 -300 0 0 {name=l136 lab=vreg}
C {asap7/pfet.sym} 3810 -160 0 0 {name=NB12[1:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3830 -190 0 0 {name=l137 lab=bank_p1_outn}
C {lab_pin.sym} 3830 -130 0 0 {name=l138 lab=outn}
C {lab_pin.sym} 3790 -160 0 0 {name=l139 lab=off[1]}
C {lab_pin.sym} 3830 -160 0 0 {name=l140 lab=vreg}
C {asap7/nfet.sym} 3810 0 0 0 {name=NB13[1:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3830 -30 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 3830 30 0 0 {name=l142 lab=bank_n1_outn}
C {lab_pin.sym} 3790 0 0 0 {name=l143 lab=on[1]}
C {lab_pin.sym} 3830 0 0 0 {name=l144 lab=vss}
C {asap7/nfet.sym} 3810 140 0 0 {name=NB14[1:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3830 110 0 0 {name=l145 lab=bank_n1_outn}
C {lab_pin.sym} 3830 170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 3790 140 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 3830 140 0 0 {name=l148 lab=vss}
C {asap7/pfet.sym} 4090 -300 0 0 {name=NB15[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4110 -330 0 0 {name=l149 lab=vreg}
C {lab_pin.sym} 4110 -270 0 0 {name=l150 lab=bank_p2_outn}
C {lab_pin.sym} 4070 -300 0 0 {name=l151 lab=inp}
C {lab_pin.sym} 4110 -300 0 0 {name=l152 lab=vreg}
C {asap7/pfet.sym} 4090 -160 0 0 {name=NB16[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4110 -190 0 0 {name=l153 lab=bank_p2_outn}
C {lab_pin.sym} 4110 -130 0 0 {name=l154 lab=outn}
C {lab_pin.sym} 4070 -160 0 0 {name=l155 lab=off[2]}
C {lab_pin.sym} 4110 -160 0 0 {name=l156 lab=vreg}
C {asap7/nfet.sym} 4090 0 0 0 {name=NB17[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4110 -30 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 4110 30 0 0 {name=l158 lab=bank_n2_outn}
C {lab_pin.sym} 4070 0 0 0 {name=l159 lab=on[2]}
C {lab_pin.sym} 4110 0 0 0 {name=l160 lab=vss}
C {asap7/nfet.sym} 4090 140 0 0 {name=NB18[3:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4110 110 0 0 {name=l161 lab=bank_n2_outn}
C {lab_pin.sym} 4110 170 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 4070 140 0 0 {name=l163 lab=inp}
C {lab_pin.sym} 4110 140 0 0 {name=l164 lab=vss}
C {asap7/pfet.sym} 4370 -300 0 0 {name=NB19[7:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4390 -330 0 0 {name=l165 lab=vreg}
C {lab_pin.sym} 4390 -270 0 0 {name=l166 lab=bank_p3_outn}
C {lab_pin.sym} 4350 -300 0 0 {name=l167 lab=inp}
C {lab_pin.sym} 4390 -300 0 0 {name=l168 lab=vreg}
C {asap7/pfet.sym} 4370 -160 0 0 {name=NB20[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4390 -190 0 0 {name=l169 lab=bank_p3_outn}
C {lab_pin.sym} 4390 -130 0 0 {name=l170 lab=outn}
C {lab_pin.sym} 4350 -160 0 0 {name=l171 lab=off[3]}
C {lab_pin.sym} 4390 -160 0 0 {name=l172 lab=vreg}
C {asap7/nfet.sym} 4370 0 0 0 {name=NB21[7:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4390 -30 0 0 {name=l173 lab=outn}
C {lab_pin.sym} 4390 30 0 0 {name=l174 lab=bank_n3_outn}
C {lab_pin.sym} 4350 0 0 0 {name=l175 lab=on[3]}
C {lab_pin.sym} 4390 0 0 0 {name=l176 lab=vss}
C {asap7/nfet.sym} 4370 140 0 0 {name=NB22[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4390 110 0 0 {name=l177 lab=bank_n3_outn}
C {lab_pin.sym} 4390 170 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 4350 140 0 0 {name=l179 lab=inp}
C {lab_pin.sym} 4390 140 0 0 {name=l180 lab=vss}
C {capa.sym} 4400 300 0 0 {name=CB1 value="\{4f*cap_scale\}" m=1}
C {lab_pin.sym} 4400 270 0 0 {name=l181 lab=outn}
C {lab_pin.sym} 4400 330 0 0 {name=l182 lab=vss}
C {capa.sym} 4700 300 0 0 {name=CB2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 4700 270 0 0 {name=l183 lab=outn}
C {lab_pin.sym} 4700 330 0 0 {name=l184 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=NX1[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l185 lab=vreg}
C {lab_pin.sym} 20 630 0 0 {name=l186 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l187 lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=l188 lab=vreg}
C {asap7/nfet.sym} 0 800 0 0 {name=NX2[5:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l189 lab=outn}
C {lab_pin.sym} 20 830 0 0 {name=l190 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l191 lab=outp}
C {lab_pin.sym} 20 800 0 0 {name=l192 lab=vss}
C {asap7/pfet.sym} 400 600 0 0 {name=NX3[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l193 lab=vreg}
C {lab_pin.sym} 420 630 0 0 {name=l194 lab=outp}
C {lab_pin.sym} 380 600 0 0 {name=l195 lab=outn}
C {lab_pin.sym} 420 600 0 0 {name=l196 lab=vreg}
C {asap7/nfet.sym} 400 800 0 0 {name=NX4[5:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 420 830 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l199 lab=outn}
C {lab_pin.sym} 420 800 0 0 {name=l200 lab=vss}
T {cross-coupled pair of 1-fin units, pmos 4 lvt and nmos 6 rvt: a skew between the sides decays to about half a stage at tt, where 1 fin left 0.85; the pmos half is lvt because at ff, -40 C and vreg 0.25 V an rvt pmos gave the slow pull-up side no lift, and the nmos half stays rvt, since there it fights that pull-up} 90 590 0 0 0.2 0.2 {}
