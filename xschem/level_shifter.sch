v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 1 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 1 {name=p2 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {opin.sym} -400 -340 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 -320 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 1 {name=p6 lab=vss}
T {cross-coupled shifter, vreg taps to vdd swing; the pull-up of each side is switched off once its output has settled} -400 -460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ninput_p[15:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 units of 1 fin: one unit's 15 mV offset averages to 3.8 mV, input about 1 fF; slvt pulls down from vreg 0.45 V at ss} 130 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 150 0 0 {name=Ninput_n[15:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=drain_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {same as Ninput_p} 130 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=Ncross_p[15:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=stack_p}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=drain_n}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=drain_p}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {16 units of 1 fin, matched like the input pair; lvt for a fast rise once the other side falls} 130 280 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 450 0 0 {name=Ncross_n[15:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=stack_n}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=drain_p}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=drain_n}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
T {same as Ncross_p} 130 430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=Nswitch_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=feedback_p}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=stack_p}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vdd}
T {8 fins: off while drain_p is high, so the input pair pulls down without contention; 4 fins slowed the rising drain node by 2 ps} 130 580 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 750 0 0 {name=Nswitch_n model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=feedback_n}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=stack_n}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
T {same as Nswitch_p} 130 730 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=Nfeedback_p_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=feedback_p}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=out}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {minimum inverter: two gate delays after drain_p settles, out turns its switch off} 130 880 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1000 0 0 {name=Nfeedback_p_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l30 lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l31 lab=feedback_p}
C {lab_pin.sym} 20 1000 0 1 {name=l32 lab=vdd}
T {same as Nfeedback_p_n} 130 980 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1150 0 0 {name=Nfeedback_n_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1120 0 1 {name=l33 lab=feedback_n}
C {lab_pin.sym} -20 1150 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 20 1180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l36 lab=vss}
T {same as the feedback_p inverter} 130 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1250 0 0 {name=Nfeedback_n_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 20 1280 0 1 {name=l39 lab=feedback_n}
C {lab_pin.sym} 20 1250 0 1 {name=l40 lab=vdd}
T {same as Nfeedback_p_n} 130 1230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=Nkeep_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=drain_p}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=vdd}
T {1 fin rvt: holds drain_p high while its switch is off; nearly off with its gate at vreg, so it leaks under 1 uA} 130 1380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1550 0 0 {name=Nkeep_n model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1520 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1550 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 20 1580 0 1 {name=l47 lab=drain_n}
C {lab_pin.sym} 20 1550 0 1 {name=l48 lab=vdd}
T {same as Nkeep_p} 130 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1700 0 0 {name=Nout_n[2:0] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1670 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 1700 0 0 {name=l50 lab=drain_p}
C {lab_pin.sym} 20 1730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l52 lab=vss}
T {9 n : 3 p fins: the low threshold makes up the 5 ps lag of the rising drain node, so out keeps its duty cycle within 1.2 ps from vreg 0.45 to 0.62 V} 130 1680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=Nout_p[2:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l54 lab=drain_p}
C {lab_pin.sym} 20 1830 0 1 {name=l55 lab=out}
C {lab_pin.sym} 20 1800 0 1 {name=l56 lab=vdd}
T {3 units: one PMOS set 0.3 ps of rise delay per 15 mV, three bring it to 0.17 ps; drives an INVx3 phase buffer} 130 1780 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1950 0 0 {name=Noutb_n[2:0] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1920 0 1 {name=l57 lab=outb}
C {lab_pin.sym} -20 1950 0 0 {name=l58 lab=drain_n}
C {lab_pin.sym} 20 1980 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l60 lab=vss}
T {same as Nout_n} 130 1930 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2050 0 0 {name=Noutb_p[2:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2020 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 2050 0 0 {name=l62 lab=drain_n}
C {lab_pin.sym} 20 2080 0 1 {name=l63 lab=outb}
C {lab_pin.sym} 20 2050 0 1 {name=l64 lab=vdd}
T {same as Nout_p} 130 2030 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l65 lab=drain_p}
C {lab_pin.sym} 800 30 0 1 {name=l66 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l67 lab=drain_n}
C {lab_pin.sym} 900 30 0 1 {name=l68 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l69 lab=stack_p}
C {lab_pin.sym} 1000 30 0 1 {name=l70 lab=vss}
C {capa.sym} 1100 0 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l71 lab=stack_n}
C {lab_pin.sym} 1100 30 0 1 {name=l72 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l73 lab=feedback_p}
C {lab_pin.sym} 1200 30 0 1 {name=l74 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l75 lab=feedback_n}
C {lab_pin.sym} 1300 30 0 1 {name=l76 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1400 30 0 1 {name=l78 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l79 lab=outb}
C {lab_pin.sym} 1500 30 0 1 {name=l80 lab=vss}
T {wire loads} 1530 -10 0 0 0.2 0.2 {}
