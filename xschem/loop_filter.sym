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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctrl dir=inout pinnumber=1}
T {vctrl} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=code[3:0] dir=in pinnumber=2}
T {code[3:0]} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=preset dir=in pinnumber=3}
T {preset} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=mid dir=in pinnumber=4}
T {mid} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout pinnumber=5}
T {vdd} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout pinnumber=6}
T {vss} -55 95 0 0 0.15 0.15 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
