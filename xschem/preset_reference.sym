v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 -70 100 70 100 {}
L 4 -70 -20 -70 100 {}
L 4 70 -20 70 100 {}
L 4 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -4 0 1 0.2 0.2 {}
L 4 90 20 70 20 {}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
T {vss} 65 16 0 1 0.2 0.2 {}
L 4 90 40 70 40 {}
B 5 87.5 37.5 92.5 42.5 {name=level dir=out}
T {level} 65 36 0 1 0.2 0.2 {}
T {preset_reference} -65 -40 0 0 0.25 0.25 {}
T {@name} -65 105 0 0 0.2 0.2 {}
