v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=level}
T {PRESET LEVEL: vctrl for vreg about 0.50 V through the regulator, not a share of vdd (R17). level = Vgs of a
high-threshold diode at a high current density minus Vgs of a low-threshold follower at a low one: the
thresholds track over process, and the density term grows with temperature, so the level leans up at ss
(hot, slow line) and down at ff (cold, fast line), against the line's spread} -200 -320 0 0 0.3 0.3 {}
C {res.sym} 0 -150 0 0 {name=R1 value="\{11k*res_scale\}" m=1}
T {11 kohm: 19 uA (4.8 uA a fin) at tt; 0.2 V across it, so the level moves 0.22 of vdd's change, half the ladder's 0.44} 30 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=gate}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_sram l=20n nfin=4}
T {4 fins sram, diode at 0.50 V: the highest threshold, at a density where its Vgs changes
little over corners (0.45 to 0.46 V at 3 uA a fin at tt, ss and ff)} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {asap7/nfet.sym} 600 -150 0 0 {name=N2 model=nmos_slvt l=20n nfin=16}
T {16 fins slvt follower at 1.7 uA a fin (weak inversion): about 1.2 kohm out, seven times below
the ladder's mid tap; its low density puts the temperature lean in the level: vreg 0.52 V at ss,
0.50 at tt, 0.49 at ff (slvt diode alone: 0.49, 0.50, 0.52, the wrong way)} 630 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l8 lab=level}
C {lab_pin.sym} 580 -150 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 620 -150 0 0 {name=l10 lab=vss}
C {res.sym} 600 50 0 0 {name=R2 value="\{10k*res_scale\}" m=1}
T {10 kohm: the follower's 27 uA; it scales with R1 under res_scale, so both densities move together} 630 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 20 0 0 {name=l11 lab=level}
C {lab_pin.sym} 600 80 0 0 {name=l12 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
T {1 pF holds the level when the loop filter is switched onto it and while the pump kicks it at the start} 1030 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=level}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
T {wire loads} 1530 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=level}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=vss}
