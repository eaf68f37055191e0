v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ib1 dir=inout pinnumber=1}
L 4 -60 -10 -80 -10 {}
T {ib1} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ib2 dir=inout pinnumber=2}
L 4 -60 10 -80 10 {}
T {ib2} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout pinnumber=3}
L 4 60 -10 80 -10 {}
T {vdd} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout pinnumber=4}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.15 0.15 {}
T {@symname} -40 35 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
