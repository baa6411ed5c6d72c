v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
L 4 -100 0 -80 0 {}
T {in[3:0]} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {select[3:0]} -75 14 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vreg} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in[3:0] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=select[3:0] dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vreg dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {@symname} -75 95 0 0 0.2 0.2 {}
T {@name} -75 -25 0 0 0.2 0.2 {}
