v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 1 {name=p1 lab=vctrl}
C {opin.sym} -400 -280 0 0 {name=p2 lab=vreg}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=vss}
T {OTA BIAS} -200 -230 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -100 -150 0 0 {name=Nbias model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -80 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -150 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -120 0 1 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reference for the tail, 13 uA at tt} 10 -160 0 0 0.2 0.2 {}
C {res.sym} -100 0 0 0 {name=Rb value="\{25k*res_scale\}" m=1}
C {lab_pin.sym} -100 -30 0 1 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {13 uA through Nbias (10 to 17 uA over corners)} 70 -10 0 0 0.2 0.2 {}
T {FIVE-TRANSISTOR OTA} 400 -230 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 500 -150 0 0 {name=Ntail model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 -120 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -150 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {4x Nbias, 35 uA; still 110 mV across it at vctrl 0.34 V (ss)} 610 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 0 0 0 {name=Nfb[3:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 30 0 1 {name=l13 sig_type=std_logic lab=dio}
C {lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {4 units of 3 fins a side, 1.5 uA a fin; units average the
offset to about 11 mV} 610 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 150 0 0 {name=Nin[3:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 120 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 150 0 0 {name=l16 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 180 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 150 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {lvt, not slvt: at this density lvt still leaves 110 mV of
tail headroom at ss, and its higher Vsg lifts the output
ceiling at low vctrl} 610 140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 300 0 0 {name=Nmd[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 270 0 1 {name=l19 sig_type=std_logic lab=dio}
C {lab_pin.sym} 480 300 0 0 {name=l20 sig_type=std_logic lab=dio}
C {lab_pin.sym} 520 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {4 units of 2 fins: diode at 0.29 V, near the pass gate
voltage, so the systematic offset stays small} 610 290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 450 0 0 {name=Nmo[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 420 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 450 0 0 {name=l24 sig_type=std_logic lab=dio}
C {lab_pin.sym} 520 480 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matches Nmd} 610 440 0 0 0.2 0.2 {}
T {PASS DEVICE AND FEEDBACK} 1500 -230 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1600 -150 0 0 {name=Npass model=pmos_sram l=20n nfin=1000}
C {lab_pin.sym} 1620 -180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -150 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 -120 0 1 {name=l29 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1620 -150 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {1000 fins: 30 mV dropout at 1.9 mA (ss). sram leaks least at
the highest gate voltage the OTA reaches, which sets the
vreg floor at low vctrl} 1710 -160 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R1 value="\{16k*res_scale\}" m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l31 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1600 30 0 1 {name=l32 sig_type=std_logic lab=fb}
T {R1/R2 = 0.8, so vreg = 1.8 vctrl; 15 uA at vreg 0.54 V} 1770 -10 0 0 0.2 0.2 {}
C {res.sym} 1600 150 0 0 {name=R2 value="\{20k*res_scale\}" m=1}
C {lab_pin.sym} 1600 120 0 1 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1600 180 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1600 300 0 0 {name=Cc value="\{12f*cap_scale\}" m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1600 330 0 1 {name=l36 sig_type=std_logic lab=vreg}
T {Miller capacitor: 49 deg phase margin at ff with 430 MHz
closed-loop bandwidth at ss} 1770 290 0 0 0.2 0.2 {}
C {capa.sym} 1600 450 0 0 {name=Cdec value="\{1.5p*cap_scale\}" m=1}
C {lab_pin.sym} 1600 420 0 1 {name=l37 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1600 480 0 1 {name=l38 sig_type=std_logic lab=vss}
T {1.5 pF: 48 mV ripple (tt) under the 4 GHz load bank; more
would pull the output pole below crossover at ff} 1770 440 0 0 0.2 0.2 {}
T {WIRE LOADS} -200 600 0 0 0.3 0.3 {}
C {capa.sym} -100 700 0 0 {name=Cw1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -100 670 0 1 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 730 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 100 700 0 0 {name=Cw2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 100 670 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 730 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 300 700 0 0 {name=Cw3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 670 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 300 730 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 500 700 0 0 {name=Cw4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 500 670 0 1 {name=l45 sig_type=std_logic lab=dio}
C {lab_pin.sym} 500 730 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 700 700 0 0 {name=Cw5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 700 670 0 1 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 700 730 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 900 700 0 0 {name=Cw6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 670 0 1 {name=l49 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 900 730 0 1 {name=l50 sig_type=std_logic lab=vss}
T {0.15 fF on each driven net} -100 760 0 0 0.2 0.2 {}
