v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=clk}
C {ipin.sym} -400 -380 0 1 {name=p2 lab=inp}
C {ipin.sym} -400 -360 0 1 {name=p3 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {opin.sym} -400 -320 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 1 {name=p7 lab=vss}
T {StrongARM latch with a PMOS input pair for inputs near vss; q is 1 when inp is above inn at the rising clock edge} -400 -460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nclock_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 n : 2 p fins: drives the tail and four reset gates, so the clock sees 0.18 fF} 130 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 100 0 0 {name=Nclock_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {same as Nclock_n} 130 80 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 250 0 0 {name=Ntail model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vdd}
T {2 fins: 20 mV resolves well inside 1 ns at ss with inputs at 0.3 V} 130 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=Ninput_p[15:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=input_p}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
T {16 units of 1 fin: one unit's 15 mV offset averages to 3.8 mV; conducts with both gates at vss} 130 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 550 0 0 {name=Ninput_n[15:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 520 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 550 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 20 580 0 1 {name=l19 lab=input_n}
C {lab_pin.sym} 20 550 0 1 {name=l20 lab=vdd}
T {same as Ninput_p} 130 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=Nlatch_p_p[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=input_p}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=out_p}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=vdd}
T {4 units of 1 fin: with the pair fully on, one 2-fin latch PMOS moved the offset by 12 mV per 15 mV of its own} 130 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Nlatch_p_n[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=input_n}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vdd}
T {same as Nlatch_p_p} 130 780 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 950 0 0 {name=Nlatch_n_p model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 920 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} -20 950 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 20 980 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l32 lab=vss}
T {2 fins: regeneration well inside the clock's high half; 15 mV here moves the offset by under 4 mV} 130 930 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1050 0 0 {name=Nlatch_n_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1020 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} -20 1050 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 20 1080 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l36 lab=vss}
T {same as Nlatch_n_p} 130 1030 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=Nreset_out_p model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} -20 1200 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l40 lab=vss}
T {1 fin: the outputs return to vss in the low half of a 500 MHz clock} 130 1180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=Nreset_out_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} -20 1300 0 0 {name=l42 lab=clk_b}
C {lab_pin.sym} 20 1330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l44 lab=vss}
T {same as Nreset_out_p} 130 1280 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1450 0 0 {name=Nreset_input_p model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1420 0 1 {name=l45 lab=input_p}
C {lab_pin.sym} -20 1450 0 0 {name=l46 lab=clk_b}
C {lab_pin.sym} 20 1480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1450 0 1 {name=l48 lab=vss}
T {1 fin: clears the pair's drains so no decision is remembered} 130 1430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1550 0 0 {name=Nreset_input_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1520 0 1 {name=l49 lab=input_n}
C {lab_pin.sym} -20 1550 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 20 1580 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l52 lab=vss}
T {same as Nreset_input_p} 130 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1700 0 0 {name=Nbuffer_n_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1670 0 1 {name=l53 lab=set_b}
C {lab_pin.sym} -20 1700 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 20 1730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l56 lab=vss}
T {minimum inverters: equal loads on out_p and out_n whatever the state of q} 130 1680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=Nbuffer_n_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 20 1830 0 1 {name=l59 lab=set_b}
C {lab_pin.sym} 20 1800 0 1 {name=l60 lab=vdd}
T {same as Nbuffer_n_n} 130 1780 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1950 0 0 {name=Nbuffer_p_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1920 0 1 {name=l61 lab=reset_b}
C {lab_pin.sym} -20 1950 0 0 {name=l62 lab=out_p}
C {lab_pin.sym} 20 1980 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l64 lab=vss}
T {same as Nbuffer_n_n} 130 1930 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2050 0 0 {name=Nbuffer_p_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2020 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 2050 0 0 {name=l66 lab=out_p}
C {lab_pin.sym} 20 2080 0 1 {name=l67 lab=reset_b}
C {lab_pin.sym} 20 2050 0 1 {name=l68 lab=vdd}
T {same as Nbuffer_n_n} 130 2030 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=Nq_p_a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l70 lab=set_b}
C {lab_pin.sym} 20 2230 0 1 {name=l71 lab=q}
C {lab_pin.sym} 20 2200 0 1 {name=l72 lab=vdd}
T {NAND gates of own devices hold q and qb through reset; minimum sizes, as 1 ns is allowed} 130 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2300 0 0 {name=Nq_p_b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 2330 0 1 {name=l75 lab=q}
C {lab_pin.sym} 20 2300 0 1 {name=l76 lab=vdd}
T {same as Nq_p_a} 130 2280 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2450 0 0 {name=Nq_n_a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2420 0 1 {name=l77 lab=q}
C {lab_pin.sym} -20 2450 0 0 {name=l78 lab=set_b}
C {lab_pin.sym} 20 2480 0 1 {name=l79 lab=q_stack}
C {lab_pin.sym} 20 2450 0 1 {name=l80 lab=vss}
T {2 fins in the stack} 130 2430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2550 0 0 {name=Nq_n_b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2520 0 1 {name=l81 lab=q_stack}
C {lab_pin.sym} -20 2550 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 20 2580 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 2550 0 1 {name=l84 lab=vss}
T {same as Nq_n_a} 130 2530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2700 0 0 {name=Nqb_p_a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l86 lab=reset_b}
C {lab_pin.sym} 20 2730 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 20 2700 0 1 {name=l88 lab=vdd}
T {same as Nq_p_a} 130 2680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2800 0 0 {name=Nqb_p_b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l90 lab=q}
C {lab_pin.sym} 20 2830 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 20 2800 0 1 {name=l92 lab=vdd}
T {same as Nq_p_a} 130 2780 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2950 0 0 {name=Nqb_n_a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2920 0 1 {name=l93 lab=qb}
C {lab_pin.sym} -20 2950 0 0 {name=l94 lab=reset_b}
C {lab_pin.sym} 20 2980 0 1 {name=l95 lab=qb_stack}
C {lab_pin.sym} 20 2950 0 1 {name=l96 lab=vss}
T {same as Nq_n_a} 130 2930 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3050 0 0 {name=Nqb_n_b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3020 0 1 {name=l97 lab=qb_stack}
C {lab_pin.sym} -20 3050 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 3080 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 3050 0 1 {name=l100 lab=vss}
T {same as Nq_n_a} 130 3030 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l101 lab=clk_b}
C {lab_pin.sym} 800 30 0 1 {name=l102 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 900 30 0 1 {name=l104 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l105 lab=input_p}
C {lab_pin.sym} 1000 30 0 1 {name=l106 lab=vss}
C {capa.sym} 1100 0 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l107 lab=input_n}
C {lab_pin.sym} 1100 30 0 1 {name=l108 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l109 lab=out_p}
C {lab_pin.sym} 1200 30 0 1 {name=l110 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l111 lab=out_n}
C {lab_pin.sym} 1300 30 0 1 {name=l112 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l113 lab=set_b}
C {lab_pin.sym} 1400 30 0 1 {name=l114 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l115 lab=reset_b}
C {lab_pin.sym} 1500 30 0 1 {name=l116 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l117 lab=q_stack}
C {lab_pin.sym} 1600 30 0 1 {name=l118 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l119 lab=qb_stack}
C {lab_pin.sym} 1700 30 0 1 {name=l120 lab=vss}
C {capa.sym} 1800 0 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l121 lab=q}
C {lab_pin.sym} 1800 30 0 1 {name=l122 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l123 lab=qb}
C {lab_pin.sym} 1900 30 0 1 {name=l124 lab=vss}
T {wire loads} 1930 -10 0 0 0.2 0.2 {}
