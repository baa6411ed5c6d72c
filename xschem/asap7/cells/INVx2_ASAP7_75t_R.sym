v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist INVx2_ASAP7_75t_R"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
T {VSS} 55 -24 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 55 -4 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
T {A} -55 -24 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
T {Y} 55 16 0 1 0.2 0.2 {}
T {INVx2_ASAP7_75t_R} -55 -50 0 0 0.25 0.25 {}
T {@name} -55 35 0 0 0.2 0.2 {}
