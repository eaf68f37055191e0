v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrefp dir=inout pinnumber=1}
L 4 -60 -20 -80 -20 {}
T {vrefp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefn dir=inout pinnumber=2}
L 4 -60 0 -80 0 {}
T {vrefn} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcmo dir=inout pinnumber=3}
L 4 60 -20 80 -20 {}
T {vcmo} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcmi dir=inout pinnumber=4}
L 4 60 0 80 0 {}
T {vcmi} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout pinnumber=5}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
