v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vctrl}
C {ipin.sym} -400 -280 0 1 {name=p2 lab=code[3:0]}
C {ipin.sym} -400 -260 0 1 {name=p3 lab=preset}
C {ipin.sym} -400 -240 0 1 {name=p4 lab=mid}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=vss}
T {CAPACITOR VALUES} 0 -360 0 0 0.3 0.3 {}
T {1/CL = 1/base plus 1/bit k for every low code bit. Fitted at tt to the line's tap 0
to tap 8 delay, switch capacitance included; every value is scaled by cap_scale.} 0 -325 0 0 0.2 0.2 {}
C {code_shown.sym} 0 -260 0 0 {name=s1 only_toplevel=false value=".param filter_base=310.3f filter_bit0=548.3f filter_bit1=422.8f filter_bit2=229.2f filter_bit3=126.4f"}
T {SERIES CHAIN} 0 -130 0 0 0.3 0.3 {}
T {CODE SWITCHES} 900 -130 0 0 0.3 0.3 {}
T {PRESET CLEAR} 3100 -130 0 0 0.3 0.3 {}
C {capa.sym} 100 0 0 0 {name=C3 value="\{filter_bit3*cap_scale\}" m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=chain3}
T {bit 3, the largest elastance step} 160 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=Nsw3_n model=nmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1020 -30 0 1 {name=l3 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 30 0 1 {name=l4 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 980 0 0 0 {name=l5 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1020 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {36 fins, same R*C as bit 0} 1110 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1900 0 0 0 {name=Nsw3_p model=pmos_slvt l=20n nfin=41}
C {lab_pin.sym} 1920 -30 0 1 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1920 30 0 1 {name=l8 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 1880 0 0 0 {name=l9 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1920 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {41 fins, 1.14 x the NMOS} 2010 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 -50 0 0 {name=Ninv3_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 -80 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -20 0 1 {name=l12 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 2580 -50 0 0 {name=l13 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2620 -50 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {2 fins: inverse code for the PMOS halves,
edge within the code driver's} 2710 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 50 0 0 {name=Ninv3_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 20 0 1 {name=l15 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 2620 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 50 0 0 {name=l17 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2620 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3200 0 0 0 {name=Nclear3_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 -30 0 1 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3220 30 0 1 {name=l20 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 3180 0 0 0 {name=l21 sig_type=std_logic lab=preset}
C {lab_pin.sym} 3220 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {2 fins: short each chain capacitor during
preset, so a code change moves no charge and
every release starts from the same state} 3310 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3900 0 0 0 {name=Nclear3_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 -30 0 1 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3920 30 0 1 {name=l24 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 3880 0 0 0 {name=l25 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 3920 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {2 fins, matches the NMOS clear so their
charge cancels at release} 4010 -10 0 0 0.2 0.2 {}
C {capa.sym} 100 200 0 0 {name=C2 value="\{filter_bit2*cap_scale\}" m=1}
C {lab_pin.sym} 100 170 0 1 {name=l27 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 100 230 0 1 {name=l28 sig_type=std_logic lab=chain2}
T {bit 2} 160 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 200 0 0 {name=Nsw2_n model=nmos_slvt l=20n nfin=66}
C {lab_pin.sym} 1020 170 0 1 {name=l29 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 1020 230 0 1 {name=l30 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 980 200 0 0 {name=l31 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1020 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {66 fins, same R*C as bit 0} 1110 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1900 200 0 0 {name=Nsw2_p model=pmos_slvt l=20n nfin=75}
C {lab_pin.sym} 1920 170 0 1 {name=l33 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 1920 230 0 1 {name=l34 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1880 200 0 0 {name=l35 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1920 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {75 fins, 1.14 x the NMOS} 2010 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 150 0 0 {name=Ninv2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 180 0 1 {name=l38 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 2580 150 0 0 {name=l39 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 2620 150 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2600 250 0 0 {name=Ninv2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 220 0 1 {name=l41 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 2620 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 250 0 0 {name=l43 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 2620 250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3200 200 0 0 {name=Nclear2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 170 0 1 {name=l45 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 3220 230 0 1 {name=l46 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 3180 200 0 0 {name=l47 sig_type=std_logic lab=preset}
C {lab_pin.sym} 3220 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 200 0 0 {name=Nclear2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 170 0 1 {name=l49 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 3920 230 0 1 {name=l50 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 3880 200 0 0 {name=l51 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 3920 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {capa.sym} 100 400 0 0 {name=C1 value="\{filter_bit1*cap_scale\}" m=1}
C {lab_pin.sym} 100 370 0 1 {name=l53 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 100 430 0 1 {name=l54 sig_type=std_logic lab=chain1}
T {bit 1} 160 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 400 0 0 {name=Nsw1_n model=nmos_slvt l=20n nfin=124}
C {lab_pin.sym} 1020 370 0 1 {name=l55 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1020 430 0 1 {name=l56 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 980 400 0 0 {name=l57 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1020 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {124 fins, same R*C as bit 0} 1110 390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1900 400 0 0 {name=Nsw1_p model=pmos_slvt l=20n nfin=141}
C {lab_pin.sym} 1920 370 0 1 {name=l59 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1920 430 0 1 {name=l60 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1880 400 0 0 {name=l61 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1920 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {141 fins, 1.14 x the NMOS} 2010 390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 350 0 0 {name=Ninv1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 320 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 380 0 1 {name=l64 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 2580 350 0 0 {name=l65 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 2620 350 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2600 450 0 0 {name=Ninv1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 420 0 1 {name=l67 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 2620 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 450 0 0 {name=l69 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 2620 450 0 1 {name=l70 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3200 400 0 0 {name=Nclear1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 370 0 1 {name=l71 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 3220 430 0 1 {name=l72 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 3180 400 0 0 {name=l73 sig_type=std_logic lab=preset}
C {lab_pin.sym} 3220 400 0 1 {name=l74 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 400 0 0 {name=Nclear1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 370 0 1 {name=l75 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 3920 430 0 1 {name=l76 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 3880 400 0 0 {name=l77 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 3920 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {capa.sym} 100 600 0 0 {name=C0 value="\{filter_bit0*cap_scale\}" m=1}
C {lab_pin.sym} 100 570 0 1 {name=l79 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 100 630 0 1 {name=l80 sig_type=std_logic lab=chain0}
T {bit 0, the smallest step} 160 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 600 0 0 {name=Nsw0_n model=nmos_slvt l=20n nfin=165}
C {lab_pin.sym} 1020 570 0 1 {name=l81 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1020 630 0 1 {name=l82 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 980 600 0 0 {name=l83 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 1020 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {165 fins with the PMOS half: R*C 18 ps (tt) and 32 ps (ss)
at vctrl 0.333 V. slvt: the chain sits near vctrl, so an off
switch has about -0.3 V of Vgs and leaks little} 1110 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1900 600 0 0 {name=Nsw0_p model=pmos_slvt l=20n nfin=188}
C {lab_pin.sym} 1920 570 0 1 {name=l85 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1920 630 0 1 {name=l86 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 1880 600 0 0 {name=l87 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1920 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {188 fins, 1.14 x the NMOS: it takes back the gate charge
the NMOS gives when the code changes, so a search step
under preset leaves vctrl where it was} 2010 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 550 0 0 {name=Ninv0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 520 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 580 0 1 {name=l90 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 2580 550 0 0 {name=l91 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 2620 550 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2600 650 0 0 {name=Ninv0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 620 0 1 {name=l93 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 2620 680 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 650 0 0 {name=l95 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 2620 650 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3200 600 0 0 {name=Nclear0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 570 0 1 {name=l97 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 3220 630 0 1 {name=l98 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 3180 600 0 0 {name=l99 sig_type=std_logic lab=preset}
C {lab_pin.sym} 3220 600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 600 0 0 {name=Nclear0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 570 0 1 {name=l101 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 3920 630 0 1 {name=l102 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 3880 600 0 0 {name=l103 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 3920 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {capa.sym} 100 800 0 0 {name=Cbase value="\{filter_base*cap_scale\}" m=1}
C {lab_pin.sym} 100 770 0 1 {name=l105 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 100 830 0 1 {name=l106 sig_type=std_logic lab=vss}
T {CL at code 15. At the bottom of the chain it holds the preset
voltage, so every switch above it sits near vctrl} 160 790 0 0 0.2 0.2 {}
T {PRESET SWITCH} 0 980 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 100 1100 0 0 {name=Npre_n model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 120 1070 0 1 {name=l107 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 1130 0 1 {name=l108 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 1100 0 0 {name=l109 sig_type=std_logic lab=preset}
C {lab_pin.sym} 120 1100 0 1 {name=l110 sig_type=std_logic lab=vss}
T {transmission gate: 6 + 6 fins settle CL onto the ladder in
about as long as the ladder's own recovery} 210 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1250 0 0 {name=Npre_p model=pmos_sram l=20n nfin=6}
C {lab_pin.sym} 120 1220 0 1 {name=l111 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 1280 0 1 {name=l112 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 1250 0 0 {name=l113 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 120 1250 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {matches Npre_n so their charge injection cancels at release;
sram keeps the off leakage far below the 1 mV per 100 ns budget} 210 1240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 1100 0 0 {name=Ninv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1070 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1130 0 1 {name=l116 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1380 1100 0 0 {name=l117 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1420 1100 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {inverter for the complement, minimum size: it drives
the two 6-fin gates and the clear PMOS gates} 1510 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 1250 0 0 {name=Ninv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1220 0 1 {name=l119 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1420 1280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1250 0 0 {name=l121 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1420 1250 0 1 {name=l122 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 1380 0 0 0.3 0.3 {}
C {capa.sym} 100 1480 0 0 {name=Cw1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 100 1450 0 1 {name=l123 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 1510 0 1 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 300 1480 0 0 {name=Cw2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 1450 0 1 {name=l125 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 300 1510 0 1 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 500 1480 0 0 {name=Cw3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 500 1450 0 1 {name=l127 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 500 1510 0 1 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 700 1480 0 0 {name=Cw4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 700 1450 0 1 {name=l129 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 700 1510 0 1 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 900 1480 0 0 {name=Cw5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 1450 0 1 {name=l131 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 900 1510 0 1 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 1100 1480 0 0 {name=Cw6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1450 0 1 {name=l133 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1100 1510 0 1 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 1300 1480 0 0 {name=Cw7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1300 1450 0 1 {name=l135 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1300 1510 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1480 0 0 {name=Cw8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1450 0 1 {name=l137 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1500 1510 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1700 1480 0 0 {name=Cw9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1700 1450 0 1 {name=l139 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1700 1510 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1900 1480 0 0 {name=Cw10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1900 1450 0 1 {name=l141 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1900 1510 0 1 {name=l142 sig_type=std_logic lab=vss}
T {0.15 fF on each driven net} 100 1540 0 0 0.2 0.2 {}
