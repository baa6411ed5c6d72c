v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=even}
C {ipin.sym} -500 -380 0 0 {name=p2 lab=odd}
C {ipin.sym} -500 -360 0 0 {name=p3 lab=weight[7:0]}
C {opin.sym} -500 -340 0 1 {name=p4 lab=out}
C {opin.sym} -500 -320 0 1 {name=p5 lab=outb}
C {iopin.sym} -500 -300 0 1 {name=p6 lab=vreg}
C {iopin.sym} -500 -280 0 1 {name=p7 lab=vdd}
C {iopin.sym} -500 -260 0 1 {name=p8 lab=vss}
T {Eight tri-state units a side share mix. Unit i
takes odd when weight[i] is 1 and even when it
is 0. mix has the polarity of the taps, outb is
inverted and out is in phase with the taps.
Weights are vdd level and static in use.} -500 -500 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=Nodd_input_p[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=odd_upper[7:0]}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=odd}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vreg}
T {odd units: 2-fin PMOS input and enable over a
1-fin NMOS pair, so mix rises and falls within
20% of each other (1.07 and 1.27 spacings at tt,
4 GHz, vreg 0.6 V). Inputs sit next to the
rails, so a disabled unit shows its input no
swing} 90 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -50 0 0 {name=Nodd_enable_p[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=odd_upper[7:0]}
C {lab_pin.sym} 20 -20 0 1 {name=l6 lab=mix}
C {lab_pin.sym} -20 -50 0 0 {name=l7 lab=weight_b[7:0]}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=vreg}
C {asap7/nfet.sym} 0 50 0 0 {name=Nodd_enable_n[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=mix}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=odd_lower[7:0]}
C {lab_pin.sym} -20 50 0 0 {name=l11 lab=weight[7:0]}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 0 150 0 0 {name=Nodd_input_n[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=odd_lower[7:0]}
C {lab_pin.sym} 20 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=odd}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 700 -150 0 0 {name=Neven_input_p[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -180 0 1 {name=l17 lab=vreg}
C {lab_pin.sym} 720 -120 0 1 {name=l18 lab=even_upper[7:0]}
C {lab_pin.sym} 680 -150 0 0 {name=l19 lab=even}
C {lab_pin.sym} 720 -150 0 1 {name=l20 lab=vreg}
T {even units: the same unit, enabled by the weight
complement} 790 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -50 0 0 {name=Neven_enable_p[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -80 0 1 {name=l21 lab=even_upper[7:0]}
C {lab_pin.sym} 720 -20 0 1 {name=l22 lab=mix}
C {lab_pin.sym} 680 -50 0 0 {name=l23 lab=weight[7:0]}
C {lab_pin.sym} 720 -50 0 1 {name=l24 lab=vreg}
C {asap7/nfet.sym} 700 50 0 0 {name=Neven_enable_n[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 20 0 1 {name=l25 lab=mix}
C {lab_pin.sym} 720 80 0 1 {name=l26 lab=even_lower[7:0]}
C {lab_pin.sym} 680 50 0 0 {name=l27 lab=weight_b[7:0]}
C {lab_pin.sym} 720 50 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 700 150 0 0 {name=Neven_input_n[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 120 0 1 {name=l29 lab=even_lower[7:0]}
C {lab_pin.sym} 720 180 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 680 150 0 0 {name=l31 lab=even}
C {lab_pin.sym} 720 150 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Nweight_p[7:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=weight_b[7:0]}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=weight[7:0]}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {static weight complement on vdd, one fin each} 90 290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Nweight_n[7:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=weight_b[7:0]}
C {lab_pin.sym} 20 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=weight[7:0]}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
C {capa.sym} 1400 0 0 0 {name=Cmix value="\{8f*cap_scale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l41 lab=mix}
C {lab_pin.sym} 1400 30 0 0 {name=l42 lab=vss}
T {8 fF lets mix finish its fall at ss, 4 GHz,
from vreg 0.47 V on taps high for 55 % of the
period, where 12 fF left it short of 80 %. At
ff, 2.5 GHz, vreg 0.6 V the largest step is
1.77 LSB} 1430 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 200 0 0 {name=Nregen_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 1 {name=l43 lab=vreg}
C {lab_pin.sym} 1420 230 0 1 {name=l44 lab=outb}
C {lab_pin.sym} 1380 200 0 0 {name=l45 lab=mix}
C {lab_pin.sym} 1420 200 0 1 {name=l46 lab=vreg}
T {2 fins each: 0.2 fF on mix against 12 fF} 1490 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nregen_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 270 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 1420 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l49 lab=mix}
C {lab_pin.sym} 1420 300 0 1 {name=l50 lab=vss}
C {asap7/pfet.sym} 1400 450 0 0 {name=Ndrive_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 420 0 1 {name=l51 lab=vreg}
C {lab_pin.sym} 1420 480 0 1 {name=l52 lab=out}
C {lab_pin.sym} 1380 450 0 0 {name=l53 lab=outb}
C {lab_pin.sym} 1420 450 0 1 {name=l54 lab=vreg}
T {3 fins each: out drives the level shifter input
with 14 ps edges (outb 20 ps) at tt, 4 GHz, vreg
0.6 V} 1490 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 550 0 0 {name=Ndrive_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 520 0 1 {name=l55 lab=out}
C {lab_pin.sym} 1420 580 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1380 550 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 1420 550 0 1 {name=l58 lab=vss}
C {capa.sym} 2100 0 0 0 {name=Cwire_mix value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l59 lab=mix}
C {lab_pin.sym} 2100 30 0 0 {name=l60 lab=vss}
C {capa.sym} 2200 0 0 0 {name=Cwire_outb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l61 lab=outb}
C {lab_pin.sym} 2200 30 0 0 {name=l62 lab=vss}
C {capa.sym} 2300 0 0 0 {name=Cwire_out value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l63 lab=out}
C {lab_pin.sym} 2300 30 0 0 {name=l64 lab=vss}
C {capa.sym} 2400 0 0 0 {name=Cwire_weight_b[7:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l65 lab=weight_b[7:0]}
C {lab_pin.sym} 2400 30 0 0 {name=l66 lab=vss}
C {capa.sym} 2500 0 0 0 {name=Cwire_odd_upper[7:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l67 lab=odd_upper[7:0]}
C {lab_pin.sym} 2500 30 0 0 {name=l68 lab=vss}
C {capa.sym} 2600 0 0 0 {name=Cwire_odd_lower[7:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l69 lab=odd_lower[7:0]}
C {lab_pin.sym} 2600 30 0 0 {name=l70 lab=vss}
C {capa.sym} 2700 0 0 0 {name=Cwire_even_upper[7:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l71 lab=even_upper[7:0]}
C {lab_pin.sym} 2700 30 0 0 {name=l72 lab=vss}
C {capa.sym} 2800 0 0 0 {name=Cwire_even_lower[7:0] value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l73 lab=even_lower[7:0]}
C {lab_pin.sym} 2800 30 0 0 {name=l74 lab=vss}
T {wire loads} 2830 -10 0 0 0.2 0.2 {}
