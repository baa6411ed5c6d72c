v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in[3:0]}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=select[3:0]}
C {opin.sym} -400 -260 0 1 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=vreg}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=vss}
T {One-hot 4:1 mux of tri-state inverters on vreg.
out is the selected tap inverted. select and its
complement are vdd level and static in use.} -400 -400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=Ninput_p[3:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=upper[3:0]}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=in[3:0]}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vreg}
T {3-fin PMOS input and enable: out rises in 23 ps
at tt, 4 GHz, vreg 0.6 V, and completes its
swing at ss, 4 GHz, vreg 0.5 V. Inputs sit next
to the rails, so an unselected input sees no
swing from out} 90 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -50 0 0 {name=Nenable_p[3:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=upper[3:0]}
C {lab_pin.sym} 20 -20 0 1 {name=l6 lab=out}
C {lab_pin.sym} -20 -50 0 0 {name=l7 lab=select_b[3:0]}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=vreg}
C {asap7/nfet.sym} 0 50 0 0 {name=Nenable_n[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=out}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=lower[3:0]}
C {lab_pin.sym} -20 50 0 0 {name=l11 lab=select[3:0]}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=vss}
T {2-fin NMOS pair: out falls in 21 ps at tt. The
tap load is 0.22 fF unselected and 0.27 fF
selected at tt; weaker stacks lost the swing at
ss} 90 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 150 0 0 {name=Ninput_n[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=lower[3:0]}
C {lab_pin.sym} 20 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=in[3:0]}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Nselect_p[3:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=select_b[3:0]}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=select[3:0]}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {static select complement on vdd, one fin each} 90 290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Nselect_n[3:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=select_b[3:0]}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=select[3:0]}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {capa.sym} 500 0 0 0 {name=Cout value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=vss}
C {capa.sym} 600 0 0 0 {name=Cupper[3:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=upper[3:0]}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=vss}
C {capa.sym} 700 0 0 0 {name=Clower[3:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=lower[3:0]}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=vss}
C {capa.sym} 800 0 0 0 {name=Cselect[3:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=select_b[3:0]}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=vss}
T {wire loads} 830 -10 0 0 0.2 0.2 {}
