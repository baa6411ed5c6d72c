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
T {CAPACITOR VALUES} 0 -330 0 0 0.3 0.3 {}
T {Refit these to the measured line delay D(code); every value
is scaled by cap_scale below.} 0 -295 0 0 0.2 0.2 {}
C {code_shown.sym} 0 -240 0 0 {name=s1 only_toplevel=false value=".param filter_base=211.6f filter_bit0=27.5f filter_bit1=61.2f filter_bit2=113.0f filter_bit3=230.1f"}
T {BASE AND SWITCHED CAPACITORS} 0 -130 0 0 0.3 0.3 {}
C {capa.sym} 100 0 0 0 {name=Cbase value="\{filter_base*cap_scale\}" m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {code 0 load; with the bits below, CL(code) follows 11250
fF/(45 - 2 code) within 14 %} 270 -10 0 0 0.2 0.2 {}
C {capa.sym} 100 200 0 0 {name=C0 value="\{filter_bit0*cap_scale\}" m=1}
C {lab_pin.sym} 100 170 0 1 {name=l3 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 230 0 1 {name=l4 sig_type=std_logic lab=bottom0}
T {bit 0, the smallest step} 270 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 350 0 0 {name=Nsw0 model=nmos_sram l=20n nfin=10}
C {lab_pin.sym} 100 320 0 1 {name=l5 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 60 350 0 0 {name=l6 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 100 380 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 350 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 fins, same R*C as Nsw3} 190 340 0 0 0.2 0.2 {}
C {capa.sym} 750 200 0 0 {name=C1 value="\{filter_bit1*cap_scale\}" m=1}
C {lab_pin.sym} 750 170 0 1 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 750 230 0 1 {name=l10 sig_type=std_logic lab=bottom1}
T {bit 1} 920 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 730 350 0 0 {name=Nsw1 model=nmos_sram l=20n nfin=22}
C {lab_pin.sym} 750 320 0 1 {name=l11 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 710 350 0 0 {name=l12 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 750 380 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 350 0 1 {name=l14 sig_type=std_logic lab=vss}
T {22 fins, same R*C as Nsw3} 840 340 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=C2 value="\{filter_bit2*cap_scale\}" m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1400 230 0 1 {name=l16 sig_type=std_logic lab=bottom2}
T {bit 2} 1570 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1380 350 0 0 {name=Nsw2 model=nmos_sram l=20n nfin=40}
C {lab_pin.sym} 1400 320 0 1 {name=l17 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1360 350 0 0 {name=l18 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1400 380 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 350 0 1 {name=l20 sig_type=std_logic lab=vss}
T {40 fins, same R*C as Nsw3} 1490 340 0 0 0.2 0.2 {}
C {capa.sym} 2050 200 0 0 {name=C3 value="\{filter_bit3*cap_scale\}" m=1}
C {lab_pin.sym} 2050 170 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2050 230 0 1 {name=l22 sig_type=std_logic lab=bottom3}
T {bit 3: the minimax fit makes bit 3 about twice bit 2, not a
binary weight} 2220 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2030 350 0 0 {name=Nsw3 model=nmos_sram l=20n nfin=82}
C {lab_pin.sym} 2050 320 0 1 {name=l23 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 2010 350 0 0 {name=l24 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2050 380 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 350 0 1 {name=l26 sig_type=std_logic lab=vss}
T {82 fins, about 2.8 fF a fin: R*C 19 ps (tt), 34 ps (ss);
sram leaks least, which holds vctrl while the bit is off} 2140 340 0 0 0.2 0.2 {}
T {PRESET SWITCH} 0 480 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 100 600 0 0 {name=Npre_n model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 120 570 0 1 {name=l27 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 600 0 0 {name=l28 sig_type=std_logic lab=preset}
C {lab_pin.sym} 120 630 0 1 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {transmission gate: 2 + 2 fins settle CL onto the ladder in a
few ns, while the ladder's own time constant is 15 ns} 210 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 750 0 0 {name=Npre_p model=pmos_sram l=20n nfin=6}
C {lab_pin.sym} 120 720 0 1 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 750 0 0 {name=l32 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 120 780 0 1 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 750 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {matches Npre_n so their charge injection cancels at release;
sram keeps the off leakage far below the 1 mV per 100 ns
budget} 210 740 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 600 0 0 {name=Ninv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l36 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1420 630 0 1 {name=l37 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1420 600 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {inverter for the complement, minimum size: it only drives
two 2-fin gates} 1510 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 750 0 0 {name=Ninv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 720 0 1 {name=l39 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1380 750 0 0 {name=l40 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1420 780 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 750 0 1 {name=l42 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 880 0 0 0.3 0.3 {}
C {capa.sym} 100 980 0 0 {name=Cw1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 100 950 0 1 {name=l43 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 1010 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 300 980 0 0 {name=Cw2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 950 0 1 {name=l45 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 300 1010 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 500 980 0 0 {name=Cw3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 500 950 0 1 {name=l47 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 500 1010 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 700 980 0 0 {name=Cw4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 700 950 0 1 {name=l49 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 700 1010 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 900 980 0 0 {name=Cw5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 950 0 1 {name=l51 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 900 1010 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1100 980 0 0 {name=Cw6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1100 950 0 1 {name=l53 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1100 1010 0 1 {name=l54 sig_type=std_logic lab=vss}
T {0.15 fF on each driven net} 100 1040 0 0 0.2 0.2 {}
