v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 1 {name=p1 lab=ref}
C {ipin.sym} -300 -260 0 1 {name=p2 lab=fb}
C {opin.sym} -300 -240 0 0 {name=p3 lab=up}
C {opin.sym} -300 -220 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -200 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -180 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 -140 0 1 {name=p8 lab=vss}
C {asap7/cells/DFFASRHQNx1_ASAP7_75t_R.sym} 0 0 0 0 {name=Xref}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 -10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -30 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -80 -10 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -80 10 0 0 {name=l5 lab=resetn}
C {lab_pin.sym} -80 30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 80 10 0 1 {name=l7 lab=qn_ref}
T {kit reset flop, x1 as named; D and SETN tied high} -60 70 0 0 0.2 0.2 {}
C {asap7/cells/DFFASRHQNx1_ASAP7_75t_R.sym} 620 0 0 0 {name=Xfb}
C {lab_pin.sym} 700 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 700 -10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 540 -10 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 10 0 0 {name=l12 lab=resetn}
C {lab_pin.sym} 540 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 700 10 0 1 {name=l14 lab=qn_fb}
T {kit reset flop, x1 as named; D and SETN tied high} 560 70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l15 lab=both}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=qn_ref}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l18 lab=vss}
T {1 fin; split stacks give both QN the same load} 1410 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l19 lab=both}
C {lab_pin.sym} 1840 0 0 0 {name=l20 lab=qn_fb}
C {lab_pin.sym} 1880 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1880 0 0 1 {name=l22 lab=vss}
T {1 fin; split stacks give both QN the same load} 2030 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 170 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 140 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 170 0 0 {name=l24 lab=qn_ref}
C {lab_pin.sym} 20 200 0 1 {name=l25 lab=stack1}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
T {1 fin; split stacks give both QN the same load} 170 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 170 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 140 0 1 {name=l27 lab=stack1}
C {lab_pin.sym} 600 170 0 0 {name=l28 lab=qn_fb}
C {lab_pin.sym} 640 200 0 1 {name=l29 lab=both}
C {lab_pin.sym} 640 170 0 1 {name=l30 lab=vdd}
T {1 fin; split stacks give both QN the same load} 790 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 170 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 140 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 170 0 0 {name=l32 lab=qn_fb}
C {lab_pin.sym} 1260 200 0 1 {name=l33 lab=stack2}
C {lab_pin.sym} 1260 170 0 1 {name=l34 lab=vdd}
T {1 fin; split stacks give both QN the same load} 1410 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 170 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 140 0 1 {name=l35 lab=stack2}
C {lab_pin.sym} 1840 170 0 0 {name=l36 lab=qn_ref}
C {lab_pin.sym} 1880 200 0 1 {name=l37 lab=both}
C {lab_pin.sym} 1880 170 0 1 {name=l38 lab=vdd}
T {1 fin; split stacks give both QN the same load} 2030 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 340 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 310 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l40 lab=both}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=resetn}
C {lab_pin.sym} 20 340 0 1 {name=l42 lab=vdd}
T {3 fins; both RESETN pins, about 20 ps after the second QN falls} 170 320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 340 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 640 310 0 1 {name=l43 lab=resetn}
C {lab_pin.sym} 600 340 0 0 {name=l44 lab=both}
C {lab_pin.sym} 640 370 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l46 lab=vss}
T {3 fins; both RESETN pins, about 20 ps after the second QN falls} 790 320 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 340 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 310 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 340 0 0 {name=l48 lab=resetn}
C {lab_pin.sym} 1260 370 0 1 {name=l49 lab=hold1}
C {lab_pin.sym} 1260 340 0 1 {name=l50 lab=vdd}
T {1 fin; six stages set the output pulse width} 1410 320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 340 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 310 0 1 {name=l51 lab=hold1}
C {lab_pin.sym} 1840 340 0 0 {name=l52 lab=resetn}
C {lab_pin.sym} 1880 370 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1880 340 0 1 {name=l54 lab=vss}
T {1 fin; six stages set the output pulse width} 2030 320 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 510 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 480 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 510 0 0 {name=l56 lab=hold1}
C {lab_pin.sym} 20 540 0 1 {name=l57 lab=hold2}
C {lab_pin.sym} 20 510 0 1 {name=l58 lab=vdd}
T {1 fin; six stages set the output pulse width} 170 490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 510 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 480 0 1 {name=l59 lab=hold2}
C {lab_pin.sym} 600 510 0 0 {name=l60 lab=hold1}
C {lab_pin.sym} 640 540 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 640 510 0 1 {name=l62 lab=vss}
T {1 fin; six stages set the output pulse width} 790 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 510 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 480 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 510 0 0 {name=l64 lab=hold2}
C {lab_pin.sym} 1260 540 0 1 {name=l65 lab=hold3}
C {lab_pin.sym} 1260 510 0 1 {name=l66 lab=vdd}
T {1 fin; six stages set the output pulse width} 1410 490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 510 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 480 0 1 {name=l67 lab=hold3}
C {lab_pin.sym} 1840 510 0 0 {name=l68 lab=hold2}
C {lab_pin.sym} 1880 540 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1880 510 0 1 {name=l70 lab=vss}
T {1 fin; six stages set the output pulse width} 2030 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 680 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 650 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l72 lab=hold3}
C {lab_pin.sym} 20 710 0 1 {name=l73 lab=hold4}
C {lab_pin.sym} 20 680 0 1 {name=l74 lab=vdd}
T {1 fin; six stages set the output pulse width} 170 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 680 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 650 0 1 {name=l75 lab=hold4}
C {lab_pin.sym} 600 680 0 0 {name=l76 lab=hold3}
C {lab_pin.sym} 640 710 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 640 680 0 1 {name=l78 lab=vss}
T {1 fin; six stages set the output pulse width} 790 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 680 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 650 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 680 0 0 {name=l80 lab=hold4}
C {lab_pin.sym} 1260 710 0 1 {name=l81 lab=hold5}
C {lab_pin.sym} 1260 680 0 1 {name=l82 lab=vdd}
T {1 fin; six stages set the output pulse width} 1410 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 680 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 650 0 1 {name=l83 lab=hold5}
C {lab_pin.sym} 1840 680 0 0 {name=l84 lab=hold4}
C {lab_pin.sym} 1880 710 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1880 680 0 1 {name=l86 lab=vss}
T {1 fin; six stages set the output pulse width} 2030 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 850 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 820 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l88 lab=hold5}
C {lab_pin.sym} 20 880 0 1 {name=l89 lab=hold}
C {lab_pin.sym} 20 850 0 1 {name=l90 lab=vdd}
T {1 fin; six stages set the output pulse width} 170 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 850 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 820 0 1 {name=l91 lab=hold}
C {lab_pin.sym} 600 850 0 0 {name=l92 lab=hold5}
C {lab_pin.sym} 640 880 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 640 850 0 1 {name=l94 lab=vss}
T {1 fin; six stages set the output pulse width} 790 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 850 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 820 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 850 0 0 {name=l96 lab=qn_ref}
C {lab_pin.sym} 1260 880 0 1 {name=l97 lab=q_ref}
C {lab_pin.sym} 1260 850 0 1 {name=l98 lab=vdd}
T {2 fins; QN drives only this and the NOR} 1410 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 850 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 820 0 1 {name=l99 lab=q_ref}
C {lab_pin.sym} 1840 850 0 0 {name=l100 lab=qn_ref}
C {lab_pin.sym} 1880 880 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1880 850 0 1 {name=l102 lab=vss}
T {2 fins; QN drives only this and the NOR} 2030 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1020 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 990 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -20 1020 0 0 {name=l104 lab=q_ref}
C {lab_pin.sym} 20 1050 0 1 {name=l105 lab=off_ref}
C {lab_pin.sym} 20 1020 0 1 {name=l106 lab=vdd}
T {2 fins; NAND ends the pulse on hold} 170 1000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 1020 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 990 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 600 1020 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 640 1050 0 1 {name=l109 lab=off_ref}
C {lab_pin.sym} 640 1020 0 1 {name=l110 lab=vdd}
T {2 fins; NAND ends the pulse on hold} 790 1000 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 1020 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 990 0 1 {name=l111 lab=off_ref}
C {lab_pin.sym} 1220 1020 0 0 {name=l112 lab=q_ref}
C {lab_pin.sym} 1260 1050 0 1 {name=l113 lab=gate_ref}
C {lab_pin.sym} 1260 1020 0 1 {name=l114 lab=vss}
T {2 fins; NAND ends the pulse on hold} 1410 1000 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 1020 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 990 0 1 {name=l115 lab=gate_ref}
C {lab_pin.sym} 1840 1020 0 0 {name=l116 lab=hold}
C {lab_pin.sym} 1880 1050 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1880 1020 0 1 {name=l118 lab=vss}
T {2 fins; NAND ends the pulse on hold} 2030 1000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1190 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1160 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1190 0 0 {name=l120 lab=off_ref}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=on_ref}
C {lab_pin.sym} 20 1190 0 1 {name=l122 lab=vdd}
T {2 fins; matches the pass gate beside it} 170 1170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1190 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 1160 0 1 {name=l123 lab=on_ref}
C {lab_pin.sym} 600 1190 0 0 {name=l124 lab=off_ref}
C {lab_pin.sym} 640 1220 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 640 1190 0 1 {name=l126 lab=vss}
T {2 fins; matches the pass gate beside it} 790 1170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 1190 0 0 {name=N29 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 1160 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1220 1190 0 0 {name=l128 lab=on_ref}
C {lab_pin.sym} 1260 1220 0 1 {name=l129 lab=upb}
C {lab_pin.sym} 1260 1190 0 1 {name=l130 lab=vdd}
T {3 fins; sharp edges into the pump switch} 1410 1170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 1190 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1880 1160 0 1 {name=l131 lab=upb}
C {lab_pin.sym} 1840 1190 0 0 {name=l132 lab=on_ref}
C {lab_pin.sym} 1880 1220 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1880 1190 0 1 {name=l134 lab=vss}
T {3 fins; sharp edges into the pump switch} 2030 1170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1360 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1330 0 1 {name=l135 lab=pass_ref}
C {lab_pin.sym} -20 1360 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 20 1390 0 1 {name=l137 lab=off_ref}
C {lab_pin.sym} 20 1360 0 1 {name=l138 lab=vss}
T {2+2 fins; one inverter delay} 170 1340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 1360 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 1330 0 1 {name=l139 lab=off_ref}
C {lab_pin.sym} 600 1360 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 640 1390 0 1 {name=l141 lab=pass_ref}
C {lab_pin.sym} 640 1360 0 1 {name=l142 lab=vdd}
T {2+2 fins; one inverter delay} 790 1340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 1360 0 0 {name=N33 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 1330 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1220 1360 0 0 {name=l144 lab=pass_ref}
C {lab_pin.sym} 1260 1390 0 1 {name=l145 lab=up}
C {lab_pin.sym} 1260 1360 0 1 {name=l146 lab=vdd}
T {3 fins; sharp edges into the pump switch} 1410 1340 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 1360 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1880 1330 0 1 {name=l147 lab=up}
C {lab_pin.sym} 1840 1360 0 0 {name=l148 lab=pass_ref}
C {lab_pin.sym} 1880 1390 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1880 1360 0 1 {name=l150 lab=vss}
T {3 fins; sharp edges into the pump switch} 2030 1340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1530 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1500 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} -20 1530 0 0 {name=l152 lab=qn_fb}
C {lab_pin.sym} 20 1560 0 1 {name=l153 lab=q_fb}
C {lab_pin.sym} 20 1530 0 1 {name=l154 lab=vdd}
T {2 fins; QN drives only this and the NOR} 170 1510 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1530 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 1500 0 1 {name=l155 lab=q_fb}
C {lab_pin.sym} 600 1530 0 0 {name=l156 lab=qn_fb}
C {lab_pin.sym} 640 1560 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 640 1530 0 1 {name=l158 lab=vss}
T {2 fins; QN drives only this and the NOR} 790 1510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 1530 0 0 {name=N37 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 1500 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1220 1530 0 0 {name=l160 lab=q_fb}
C {lab_pin.sym} 1260 1560 0 1 {name=l161 lab=off_fb}
C {lab_pin.sym} 1260 1530 0 1 {name=l162 lab=vdd}
T {2 fins; NAND ends the pulse on hold} 1410 1510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 1530 0 0 {name=N38 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 1500 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1840 1530 0 0 {name=l164 lab=hold}
C {lab_pin.sym} 1880 1560 0 1 {name=l165 lab=off_fb}
C {lab_pin.sym} 1880 1530 0 1 {name=l166 lab=vdd}
T {2 fins; NAND ends the pulse on hold} 2030 1510 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1700 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1670 0 1 {name=l167 lab=off_fb}
C {lab_pin.sym} -20 1700 0 0 {name=l168 lab=q_fb}
C {lab_pin.sym} 20 1730 0 1 {name=l169 lab=gate_fb}
C {lab_pin.sym} 20 1700 0 1 {name=l170 lab=vss}
T {2 fins; NAND ends the pulse on hold} 170 1680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1700 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 1670 0 1 {name=l171 lab=gate_fb}
C {lab_pin.sym} 600 1700 0 0 {name=l172 lab=hold}
C {lab_pin.sym} 640 1730 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 640 1700 0 1 {name=l174 lab=vss}
T {2 fins; NAND ends the pulse on hold} 790 1680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 1700 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 1670 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 1700 0 0 {name=l176 lab=off_fb}
C {lab_pin.sym} 1260 1730 0 1 {name=l177 lab=on_fb}
C {lab_pin.sym} 1260 1700 0 1 {name=l178 lab=vdd}
T {2 fins; matches the pass gate beside it} 1410 1680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 1700 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 1670 0 1 {name=l179 lab=on_fb}
C {lab_pin.sym} 1840 1700 0 0 {name=l180 lab=off_fb}
C {lab_pin.sym} 1880 1730 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1880 1700 0 1 {name=l182 lab=vss}
T {2 fins; matches the pass gate beside it} 2030 1680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1870 0 0 {name=N43 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1840 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} -20 1870 0 0 {name=l184 lab=on_fb}
C {lab_pin.sym} 20 1900 0 1 {name=l185 lab=dnb}
C {lab_pin.sym} 20 1870 0 1 {name=l186 lab=vdd}
T {3 fins; sharp edges into the pump switch} 170 1850 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 1870 0 0 {name=N44 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 640 1840 0 1 {name=l187 lab=dnb}
C {lab_pin.sym} 600 1870 0 0 {name=l188 lab=on_fb}
C {lab_pin.sym} 640 1900 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 640 1870 0 1 {name=l190 lab=vss}
T {3 fins; sharp edges into the pump switch} 790 1850 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 1870 0 0 {name=N45 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 1840 0 1 {name=l191 lab=pass_fb}
C {lab_pin.sym} 1220 1870 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1260 1900 0 1 {name=l193 lab=off_fb}
C {lab_pin.sym} 1260 1870 0 1 {name=l194 lab=vss}
T {2+2 fins; one inverter delay} 1410 1850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 1870 0 0 {name=N46 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 1840 0 1 {name=l195 lab=off_fb}
C {lab_pin.sym} 1840 1870 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1880 1900 0 1 {name=l197 lab=pass_fb}
C {lab_pin.sym} 1880 1870 0 1 {name=l198 lab=vdd}
T {2+2 fins; one inverter delay} 2030 1850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2040 0 0 {name=N47 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2010 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} -20 2040 0 0 {name=l200 lab=pass_fb}
C {lab_pin.sym} 20 2070 0 1 {name=l201 lab=dn}
C {lab_pin.sym} 20 2040 0 1 {name=l202 lab=vdd}
T {3 fins; sharp edges into the pump switch} 170 2020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 2040 0 0 {name=N48 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 640 2010 0 1 {name=l203 lab=dn}
C {lab_pin.sym} 600 2040 0 0 {name=l204 lab=pass_fb}
C {lab_pin.sym} 640 2070 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 640 2040 0 1 {name=l206 lab=vss}
T {3 fins; sharp edges into the pump switch} 790 2020 0 0 0.2 0.2 {}
C {capa.sym} 1240 2040 0 0 {name=CW1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2010 0 0 {name=l207 lab=qn_ref}
C {lab_pin.sym} 1240 2070 0 0 {name=l208 lab=vss}
C {capa.sym} 1860 2040 0 0 {name=CW2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2010 0 0 {name=l209 lab=qn_fb}
C {lab_pin.sym} 1860 2070 0 0 {name=l210 lab=vss}
C {capa.sym} 0 2210 0 0 {name=CW3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2180 0 0 {name=l211 lab=both}
C {lab_pin.sym} 0 2240 0 0 {name=l212 lab=vss}
C {capa.sym} 620 2210 0 0 {name=CW4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2180 0 0 {name=l213 lab=stack1}
C {lab_pin.sym} 620 2240 0 0 {name=l214 lab=vss}
C {capa.sym} 1240 2210 0 0 {name=CW5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2180 0 0 {name=l215 lab=stack2}
C {lab_pin.sym} 1240 2240 0 0 {name=l216 lab=vss}
C {capa.sym} 1860 2210 0 0 {name=CW6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2180 0 0 {name=l217 lab=resetn}
C {lab_pin.sym} 1860 2240 0 0 {name=l218 lab=vss}
C {capa.sym} 0 2380 0 0 {name=CW7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2350 0 0 {name=l219 lab=hold1}
C {lab_pin.sym} 0 2410 0 0 {name=l220 lab=vss}
C {capa.sym} 620 2380 0 0 {name=CW8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2350 0 0 {name=l221 lab=hold2}
C {lab_pin.sym} 620 2410 0 0 {name=l222 lab=vss}
C {capa.sym} 1240 2380 0 0 {name=CW9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2350 0 0 {name=l223 lab=hold3}
C {lab_pin.sym} 1240 2410 0 0 {name=l224 lab=vss}
C {capa.sym} 1860 2380 0 0 {name=CW10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2350 0 0 {name=l225 lab=hold4}
C {lab_pin.sym} 1860 2410 0 0 {name=l226 lab=vss}
C {capa.sym} 0 2550 0 0 {name=CW11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2520 0 0 {name=l227 lab=hold5}
C {lab_pin.sym} 0 2580 0 0 {name=l228 lab=vss}
C {capa.sym} 620 2550 0 0 {name=CW12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2520 0 0 {name=l229 lab=hold}
C {lab_pin.sym} 620 2580 0 0 {name=l230 lab=vss}
C {capa.sym} 1240 2550 0 0 {name=CW13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2520 0 0 {name=l231 lab=q_ref}
C {lab_pin.sym} 1240 2580 0 0 {name=l232 lab=vss}
C {capa.sym} 1860 2550 0 0 {name=CW14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2520 0 0 {name=l233 lab=off_ref}
C {lab_pin.sym} 1860 2580 0 0 {name=l234 lab=vss}
C {capa.sym} 0 2720 0 0 {name=CW15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2690 0 0 {name=l235 lab=gate_ref}
C {lab_pin.sym} 0 2750 0 0 {name=l236 lab=vss}
C {capa.sym} 620 2720 0 0 {name=CW16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2690 0 0 {name=l237 lab=on_ref}
C {lab_pin.sym} 620 2750 0 0 {name=l238 lab=vss}
C {capa.sym} 1240 2720 0 0 {name=CW17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2690 0 0 {name=l239 lab=pass_ref}
C {lab_pin.sym} 1240 2750 0 0 {name=l240 lab=vss}
C {capa.sym} 1860 2720 0 0 {name=CW18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2690 0 0 {name=l241 lab=q_fb}
C {lab_pin.sym} 1860 2750 0 0 {name=l242 lab=vss}
C {capa.sym} 0 2890 0 0 {name=CW19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 2860 0 0 {name=l243 lab=off_fb}
C {lab_pin.sym} 0 2920 0 0 {name=l244 lab=vss}
C {capa.sym} 620 2890 0 0 {name=CW20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 2860 0 0 {name=l245 lab=gate_fb}
C {lab_pin.sym} 620 2920 0 0 {name=l246 lab=vss}
C {capa.sym} 1240 2890 0 0 {name=CW21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 2860 0 0 {name=l247 lab=on_fb}
C {lab_pin.sym} 1240 2920 0 0 {name=l248 lab=vss}
C {capa.sym} 1860 2890 0 0 {name=CW22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 2860 0 0 {name=l249 lab=pass_fb}
C {lab_pin.sym} 1860 2920 0 0 {name=l250 lab=vss}
C {capa.sym} 0 3060 0 0 {name=CW23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 3030 0 0 {name=l251 lab=up}
C {lab_pin.sym} 0 3090 0 0 {name=l252 lab=vss}
C {capa.sym} 620 3060 0 0 {name=CW24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 620 3030 0 0 {name=l253 lab=upb}
C {lab_pin.sym} 620 3090 0 0 {name=l254 lab=vss}
C {capa.sym} 1240 3060 0 0 {name=CW25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1240 3030 0 0 {name=l255 lab=dn}
C {lab_pin.sym} 1240 3090 0 0 {name=l256 lab=vss}
C {capa.sym} 1860 3060 0 0 {name=CW26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1860 3030 0 0 {name=l257 lab=dnb}
C {lab_pin.sym} 1860 3090 0 0 {name=l258 lab=vss}
T {wire loads} 1890 3050 0 0 0.2 0.2 {}
