v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=level}
T {PRESET LEVEL: vctrl for vreg about 0.49 to 0.52 V through the regulator, from a diode at a fixed current
density, not a share of vdd (R17). With the line at the rate on the chip's loads the regulator no longer lifts
vreg at ss, so the level sits where code 0 at ss and code 15 at ff keep equal margins to search_low and search_high} -200 -320 0 0 0.3 0.3 {}
C {res.sym} 0 -150 0 0 {name=R1 value="\{6.5k*res_scale\}" m=1}
T {6.5 kohm: 65 uA at tt, 5.0 uA a fin; the 0.42 V across it makes the level move only 0.13 of vdd's change
(the ladder's mid tap: 0.44). The resistor's +20 % and vdd's -5 % cut the current at ss, so the level
falls there: 262 mV at ss, 276 at tt, 285 at ff} 30 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=level}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=13}
T {13 fins slvt, diode: 0.276 V at tt. 16 fins gave vreg 0.463 V at ss with the line at 4 GHz, where code 0
took 248.6 ps at the preset against search_low's 238; 13 fins give 228.8 ps there and code 15 at ff 438.6 ps
against search_high's 420. At 5 uA a fin it sits above its zero-temperature-coefficient density (3 uA), so
process and temperature move it little. About 1.3 kohm out at ss, so the filter still settles on the level
within two lclk cycles at 4 GHz} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=level}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=level}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
T {No hold capacitor: with 1 pF here the filter took 14 ns to settle at ss (cell at half this
current), because the charge it shares must come back through the cell's output} 300 -10 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
T {wire load} 530 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=level}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vss}
