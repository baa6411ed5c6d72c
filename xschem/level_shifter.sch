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
T {ratioed vdd inverter on each tap, both sides latched together, so each output edge follows the crossing of inp and inn} -400 -460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Npull_down_p[5:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 units of 1 fin: answers the rising tap; against 9 PMOS units the rising and falling inputs weigh 0.53 to 0.66 and 0.30 to 0.45 over the corners} 130 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 150 0 0 {name=Npull_up_p[8:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=drain_p}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {9 units of 1 fin rvt: answers the falling tap with its gate swinging to 0; rvt leaks little with the gate at vreg} 130 130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 300 0 0 {name=Npull_down_n[5:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {same as Npull_down_p} 130 280 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 450 0 0 {name=Npull_up_n[8:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=drain_n}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
T {same as Npull_up_p} 130 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nlatch_p_n[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=drain_n}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {latch of 3 units of 1 fin: holds the sides together so each edge takes both inputs; 2 fins let the rising input weigh up to 0.69} 130 580 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 750 0 0 {name=Nlatch_p_p[2:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=drain_n}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=drain_p}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
T {same as Nlatch_p_n} 130 730 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=Nlatch_n_n[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=drain_n}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=drain_p}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {same as Nlatch_p_n} 130 880 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1050 0 0 {name=Nlatch_n_p[2:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1020 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=drain_p}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=drain_n}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=vdd}
T {same as Nlatch_p_n} 130 1030 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=Nout_n[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=drain_p}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=vss}
T {3 n : 5 p units: the ratioed sides rise later than they fall, and this threshold puts the duty error the cell adds at 0.0 ps at vreg 0.55 V (tt); 3 : 3 gave -2.2 ps; drives an INVx3 phase buffer} 130 1180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1350 0 0 {name=Nout_p[4:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1320 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l38 lab=drain_p}
C {lab_pin.sym} 20 1380 0 1 {name=l39 lab=out}
C {lab_pin.sym} 20 1350 0 1 {name=l40 lab=vdd}
T {same as Nout_n} 130 1330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1500 0 0 {name=Noutb_n[2:0] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l41 lab=outb}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=drain_n}
C {lab_pin.sym} 20 1530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l44 lab=vss}
T {same as Nout_n} 130 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1650 0 0 {name=Noutb_p[4:0] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1620 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l46 lab=drain_n}
C {lab_pin.sym} 20 1680 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 20 1650 0 1 {name=l48 lab=vdd}
T {same as Nout_n} 130 1630 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l49 lab=drain_p}
C {lab_pin.sym} 800 30 0 1 {name=l50 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l51 lab=drain_n}
C {lab_pin.sym} 900 30 0 1 {name=l52 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1000 30 0 1 {name=l54 lab=vss}
C {capa.sym} 1100 0 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l55 lab=outb}
C {lab_pin.sym} 1100 30 0 1 {name=l56 lab=vss}
T {wire loads} 1230 -10 0 0 0.2 0.2 {}
