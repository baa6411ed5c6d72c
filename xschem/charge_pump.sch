v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 1 {name=p1 lab=up}
C {ipin.sym} -500 -380 0 1 {name=p2 lab=upb}
C {ipin.sym} -500 -360 0 1 {name=p3 lab=dn}
C {ipin.sym} -500 -340 0 1 {name=p4 lab=dnb}
C {iopin.sym} -500 -320 0 1 {name=p5 lab=vctrl}
C {ipin.sym} -500 -300 0 1 {name=p6 lab=vreg}
C {ipin.sym} -500 -280 0 1 {name=p7 lab=pump_on}
C {iopin.sym} -500 -260 0 1 {name=p8 lab=vdd}
C {iopin.sym} -500 -240 0 1 {name=p9 lab=vss}
T {BIAS FROM VREG} -300 -180 0 0 0.3 0.3 {}
C {asap7/nfet.sym} -200 -50 0 0 {name=Nbias model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 -80 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -220 -50 0 0 {name=l2 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -180 -20 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -50 0 1 {name=l4 sig_type=std_logic lab=vss}
T {the line's device with its gate on vreg, so the pump current
follows (vreg - VT)^2. It runs while pump_on is low as well, so
the idle path is settled when the pump starts} -90 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -200 250 0 0 {name=Npd model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} -180 220 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 250 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} -180 280 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} -180 250 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MIRROR RATIO. 14 fins against the 36-fin stacks give 20 uA up
and down at vreg 0.55 V (tt), set for a loop gain near 0.2 a cycle
at tt and 4 GHz on the held transistor loop. The current is set by
scaling the core, so every device keeps the density of the first
25 uA pump and the match with it} -90 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -200 550 0 0 {name=Ninv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 520 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 550 0 0 {name=l18 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} -180 580 0 1 {name=l19 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} -180 550 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {inverter for pump_off, minimum size: it only drives the pass
gates and clamps, which settle while the pump changes state} -90 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -200 700 0 0 {name=Ninv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 670 0 1 {name=l21 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} -220 700 0 0 {name=l22 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} -180 730 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {UP SOURCE AND DOWN REFERENCE} 700 -180 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 800 -50 0 0 {name=Nup0[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -80 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -50 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -20 0 1 {name=l31 sig_type=std_logic lab=up1}
C {lab_pin.sym} 820 -50 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {three in series cut the drain-voltage dependence of one
device by 2.4, for up/down matching within 2.2 % over vctrl
0.25 to 0.35 V; 36 fins keep it saturated up to vctrl 0.55 V.
Every mirror device is 36 (PMOS) or 21 (NMOS) units of 1 fin,
because each instance draws its own threshold offset and a
single 36-fin device gave about 13 % up/down sigma} 910 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 100 0 0 {name=Nup1[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=up1}
C {lab_pin.sym} 780 100 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 130 0 1 {name=l35 sig_type=std_logic lab=up2}
C {lab_pin.sym} 820 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 250 0 0 {name=Nup2[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 220 0 1 {name=l37 sig_type=std_logic lab=up2}
C {lab_pin.sym} 780 250 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 280 0 1 {name=l39 sig_type=std_logic lab=usrc}
C {lab_pin.sym} 820 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 450 0 0 {name=Nref0[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 420 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 450 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 480 0 1 {name=l43 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 820 450 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {copy of the up source feeding the down reference, so both
mirrors see the same drain voltage at vctrl = nb} 910 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 600 0 0 {name=Nref1[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l45 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 630 0 1 {name=l47 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 820 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 750 0 0 {name=Nref2[35:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 720 0 1 {name=l49 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 780 750 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 780 0 1 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 750 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {DOWN SINK} 1700 -180 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 1800 -50 0 0 {name=Ndiode0[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -80 0 1 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 -50 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 -20 0 1 {name=l55 sig_type=std_logic lab=dio1}
C {lab_pin.sym} 1820 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
T {21 fins put nb near 0.30 V (0.28 to 0.32 V over corners),
the centre of the lock band, where up and down match best} 1910 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 100 0 0 {name=Ndiode1[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 70 0 1 {name=l57 sig_type=std_logic lab=dio1}
C {lab_pin.sym} 1780 100 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 130 0 1 {name=l59 sig_type=std_logic lab=dio2}
C {lab_pin.sym} 1820 100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1800 250 0 0 {name=Ndiode2[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 220 0 1 {name=l61 sig_type=std_logic lab=dio2}
C {lab_pin.sym} 1780 250 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 280 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1800 450 0 0 {name=Ndn0[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 420 0 1 {name=l65 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 1780 450 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 480 0 1 {name=l67 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1820 450 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches the diode stack; saturated down to vctrl 0.1 V} 1910 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 600 0 0 {name=Ndn1[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 1 {name=l69 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1780 600 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 630 0 1 {name=l71 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1820 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1800 750 0 0 {name=Ndn2[20:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 720 0 1 {name=l73 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1780 750 0 0 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 780 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {STEERING} 2700 -180 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2800 -50 0 0 {name=Nsw_up model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2820 -80 0 1 {name=l77 sig_type=std_logic lab=usrc}
C {lab_pin.sym} 2780 -50 0 0 {name=l78 sig_type=std_logic lab=gate_up}
C {lab_pin.sym} 2820 -20 0 1 {name=l79 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2820 -50 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {slvt, 12 fins: only 0.3 V of gate drive at vctrl 0.3 V;
drops about 30 mV at the pump current} 2910 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 100 0 0 {name=Nsw_upd model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2820 70 0 1 {name=l81 sig_type=std_logic lab=usrc}
C {lab_pin.sym} 2780 100 0 0 {name=l82 sig_type=std_logic lab=gate_upd}
C {lab_pin.sym} 2820 130 0 1 {name=l83 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2820 100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {matches Nsw_up, so usrc stays put when the current changes
path} 2910 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 250 0 0 {name=Nsw_dn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2820 220 0 1 {name=l85 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2780 250 0 0 {name=l86 sig_type=std_logic lab=gate_dn}
C {lab_pin.sym} 2820 280 0 1 {name=l87 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 2820 250 0 1 {name=l88 sig_type=std_logic lab=vss}
T {12 fins keep the sink saturated at vctrl 0.1 V} 2910 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 400 0 0 {name=Nsw_dnd model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2820 370 0 1 {name=l89 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2780 400 0 0 {name=l90 sig_type=std_logic lab=gate_dnd}
C {lab_pin.sym} 2820 430 0 1 {name=l91 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 2820 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches Nsw_dn} 2910 390 0 0 0.2 0.2 {}
T {DUMMY NODE BUFFER} 2700 530 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2800 650 0 0 {name=Namp_tail model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2820 620 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 650 0 0 {name=l94 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2820 680 0 1 {name=l95 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 2820 650 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {about half the pump current, enough to absorb the idle up/down
difference with a few mV of error} 2910 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 800 0 0 {name=Namp_in model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 770 0 1 {name=l97 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 2780 800 0 0 {name=l98 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2820 830 0 1 {name=l99 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 2820 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {slvt pair: follows vctrl from 0.25 V to 0.45 V} 2910 790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 950 0 0 {name=Namp_fb model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 920 0 1 {name=l101 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 2780 950 0 0 {name=l102 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2820 980 0 1 {name=l103 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2820 950 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {unity-gain feedback from dummy} 2910 940 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 1100 0 0 {name=Namp_md model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 1070 0 1 {name=l105 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 2780 1100 0 0 {name=l106 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 2820 1130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {rvt puts the diode near 0.3 V, level with the output, so the
systematic offset is a few mV} 2910 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 1250 0 0 {name=Namp_mo model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 1220 0 1 {name=l109 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2780 1250 0 0 {name=l110 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 2820 1280 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1250 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 2820 1400 0 0 {name=Cdummy value="\{100f*cap_scale\}" m=1}
C {lab_pin.sym} 2820 1370 0 1 {name=l113 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2820 1430 0 1 {name=l114 sig_type=std_logic lab=vss}
T {holds dummy within 8 mV while one current is away for a 40
ps pulse} 2990 1390 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1150 0 0 0.3 0.3 {}
C {capa.sym} -200 1250 0 0 {name=Cw1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -200 1220 0 1 {name=l115 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -200 1280 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 0 1250 0 0 {name=Cw2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1220 0 1 {name=l117 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 1280 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 400 1250 0 0 {name=Cw4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 1220 0 1 {name=l121 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 400 1280 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 600 1250 0 0 {name=Cw5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1220 0 1 {name=l123 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 1280 0 1 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 800 1250 0 0 {name=Cw6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 1220 0 1 {name=l125 sig_type=std_logic lab=up1}
C {lab_pin.sym} 800 1280 0 1 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1250 0 0 {name=Cw7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 1220 0 1 {name=l127 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1000 1280 0 1 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1250 0 0 {name=Cw8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1220 0 1 {name=l129 sig_type=std_logic lab=usrc}
C {lab_pin.sym} 1200 1280 0 1 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1250 0 0 {name=Cw9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1220 0 1 {name=l131 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 1400 1280 0 1 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} -200 1400 0 0 {name=Cw10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -200 1370 0 1 {name=l133 sig_type=std_logic lab=ref2}
C {lab_pin.sym} -200 1430 0 1 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l135 sig_type=std_logic lab=dio1}
C {lab_pin.sym} 0 1430 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 200 1400 0 0 {name=Cw12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l137 sig_type=std_logic lab=dio2}
C {lab_pin.sym} 200 1430 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 400 1400 0 0 {name=Cw13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l139 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 400 1430 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l141 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 600 1430 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 800 1400 0 0 {name=Cw15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l143 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 800 1430 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1400 0 0 {name=Cw16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l145 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1000 1430 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1400 0 0 {name=Cw17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l147 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 1200 1430 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1400 0 0 {name=Cw18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l149 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1400 1430 0 1 {name=l150 sig_type=std_logic lab=vss}
T {0.15 fF on each driven net} -200 1560 0 0 0.2 0.2 {}
T {SWITCH GATES, IDLE WHEN OFF} 3700 -180 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 3800 -50 0 0 {name=Npass_up_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3820 -80 0 1 {name=l151 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3780 -50 0 0 {name=l152 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 -20 0 1 {name=l153 sig_type=std_logic lab=gate_up}
C {lab_pin.sym} 3820 -50 0 1 {name=l154 sig_type=std_logic lab=vss}
T {4 fins with its partner: passes the detector output to the
switch gate while pump_on is high. Small pass gates lowered the
locked charge's change with vctrl (6 + 6 and 12 + 12 fins raised
it at 0.30 V); up one fin larger than down centres it at 0.30 V} 3910 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 100 0 0 {name=Npass_up_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3820 70 0 1 {name=l155 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3780 100 0 0 {name=l156 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 130 0 1 {name=l157 sig_type=std_logic lab=gate_up}
C {lab_pin.sym} 3820 100 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {4 fins, the pair's high side} 3910 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 250 0 0 {name=Nclamp_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 220 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 250 0 0 {name=l160 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 280 0 1 {name=l161 sig_type=std_logic lab=gate_up}
C {lab_pin.sym} 3820 250 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {2 fins hold the switch off at vdd against the open pass
gate while pump_on is low} 3910 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 400 0 0 {name=Npass_upd_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3820 370 0 1 {name=l163 sig_type=std_logic lab=up}
C {lab_pin.sym} 3780 400 0 0 {name=l164 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 430 0 1 {name=l165 sig_type=std_logic lab=gate_upd}
C {lab_pin.sym} 3820 400 0 1 {name=l166 sig_type=std_logic lab=vss}
T {as Npass_up_n} 3910 390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 550 0 0 {name=Npass_upd_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3820 520 0 1 {name=l167 sig_type=std_logic lab=up}
C {lab_pin.sym} 3780 550 0 0 {name=l168 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 580 0 1 {name=l169 sig_type=std_logic lab=gate_upd}
C {lab_pin.sym} 3820 550 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {as Npass_up_p} 3910 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 700 0 0 {name=Nclamp_upd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 670 0 1 {name=l171 sig_type=std_logic lab=gate_upd}
C {lab_pin.sym} 3780 700 0 0 {name=l172 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 730 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 700 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2 fins hold the idle switch on while pump_on is low, so the
up current keeps flowing into the dummy node as between pulses
and pump_on can rise with nothing to settle} 3910 690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 850 0 0 {name=Npass_dn_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3820 820 0 1 {name=l175 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3780 850 0 0 {name=l176 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 880 0 1 {name=l177 sig_type=std_logic lab=gate_dn}
C {lab_pin.sym} 3820 850 0 1 {name=l178 sig_type=std_logic lab=vss}
T {3 fins, one fewer than the up side's (see Npass_up_n)} 3910 840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 1000 0 0 {name=Npass_dn_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3820 970 0 1 {name=l179 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3780 1000 0 0 {name=l180 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 1030 0 1 {name=l181 sig_type=std_logic lab=gate_dn}
C {lab_pin.sym} 3820 1000 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {3 fins, the pair's high side} 3910 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 1150 0 0 {name=Nclamp_dn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 1120 0 1 {name=l183 sig_type=std_logic lab=gate_dn}
C {lab_pin.sym} 3780 1150 0 0 {name=l184 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 1180 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1150 0 1 {name=l186 sig_type=std_logic lab=vss}
T {2 fins hold the switch off at vss against the open pass
gate while pump_on is low} 3910 1140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 1300 0 0 {name=Npass_dnd_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3820 1270 0 1 {name=l187 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3780 1300 0 0 {name=l188 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 1330 0 1 {name=l189 sig_type=std_logic lab=gate_dnd}
C {lab_pin.sym} 3820 1300 0 1 {name=l190 sig_type=std_logic lab=vss}
T {as Npass_dn_n} 3910 1290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 1450 0 0 {name=Npass_dnd_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3820 1420 0 1 {name=l191 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3780 1450 0 0 {name=l192 sig_type=std_logic lab=pump_off}
C {lab_pin.sym} 3820 1480 0 1 {name=l193 sig_type=std_logic lab=gate_dnd}
C {lab_pin.sym} 3820 1450 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {as Npass_dn_p} 3910 1440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 1600 0 0 {name=Nclamp_dnd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 1570 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 1600 0 0 {name=l196 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3820 1630 0 1 {name=l197 sig_type=std_logic lab=gate_dnd}
C {lab_pin.sym} 3820 1600 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {as Nclamp_upd, for the down current} 3910 1590 0 0 0.2 0.2 {}
C {capa.sym} 1600 1250 0 0 {name=Cw19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 1220 0 1 {name=l199 sig_type=std_logic lab=gate_up}
C {lab_pin.sym} 1600 1280 0 1 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1250 0 0 {name=Cw20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 1220 0 1 {name=l201 sig_type=std_logic lab=gate_upd}
C {lab_pin.sym} 1800 1280 0 1 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1250 0 0 {name=Cw21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2000 1220 0 1 {name=l203 sig_type=std_logic lab=gate_dn}
C {lab_pin.sym} 2000 1280 0 1 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1250 0 0 {name=Cw22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2200 1220 0 1 {name=l205 sig_type=std_logic lab=gate_dnd}
C {lab_pin.sym} 2200 1280 0 1 {name=l206 sig_type=std_logic lab=vss}
