v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in pinnumber=1}
T {up} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=upb dir=in pinnumber=2}
T {upb} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dn dir=in pinnumber=3}
T {dn} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dnb dir=in pinnumber=4}
T {dnb} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vctrl dir=inout pinnumber=5}
T {vctrl} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vreg dir=in pinnumber=6}
T {vreg} -55 95 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=pump_on dir=in pinnumber=7}
T {pump_on} -55 115 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vdd dir=inout pinnumber=8}
T {vdd} -55 135 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vss dir=inout pinnumber=9}
T {vss} -55 155 0 0 0.15 0.15 {}
T {@symname} -55 185 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
