v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_R"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
T {VSS} 55 -34 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
T {VDD} 55 -14 0 1 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
T {CLK} -55 -34 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D dir=in}
T {D} -55 -14 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RESETN dir=in}
T {RESETN} -55 6 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SETN dir=in}
T {SETN} -55 26 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=QN dir=out}
T {QN} 55 6 0 1 0.2 0.2 {}
T {DFFASRHQNx1_ASAP7_75t_R} -55 -70 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
