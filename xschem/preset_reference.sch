v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=level}
T {PRESET LEVEL: vctrl for vreg about 0.49 V through the regulator at tt, ss and ff, from a diode, not a share of vdd
(R17). The level leans with temperature, about 25 mV of vreg lower at -40 C than a bare diode, so that a code
held at the cold preset still reaches one period after the line slows at 125 C. At 125 C it stays put,
where code 0 at ss must keep search_low} -200 -320 0 0 0.3 0.3 {}
C {res.sym} 0 -150 0 0 {name=R1 value="\{3.9k*res_scale\}" m=1}
T {3.9 kohm: 111 uA at tt, 43 of them into N1 and 68 into N2. The 0.43 V across it keeps the level's move
at about 0.14 of vdd's change, and N2 takes more as vdd rises} 30 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=level}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=10}
T {10 fins slvt, diode: 0.267 V at tt, 4.3 uA a fin. That is below its zero-temperature-coefficient density
(about 16 uA a fin), so at a fixed current its Vgs falls about 28 mV from -40 to 125 C. About 0.95 kohm out
at tt and 1.27 at ss, so the filter settles on the level within two lclk cycles at 4 GHz} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=level}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=level}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {asap7/nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {2 fins lvt, gate at vdd: a triode load of about 4 kohm that takes 73 uA at -40 C and 61 uA at 125 C (tt).
The current it leaves to N1 therefore rises with temperature, which lowers the level about 14 mV at -40 C
and holds it at 125 C} 30 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=level}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {No hold capacitor: with 1 pF here the filter took 14 ns to settle at ss (cell at half this
current), because the charge it shares must come back through the cell's output} 300 -10 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
T {wire load} 530 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=level}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vss}
