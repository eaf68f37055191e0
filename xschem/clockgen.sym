v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=ph1 dir=out pinnumber=2}
B 5 97.5 17.5 102.5 22.5 {name=ph1b dir=out pinnumber=3}
B 5 97.5 37.5 102.5 42.5 {name=ph1d dir=out pinnumber=4}
B 5 97.5 57.5 102.5 62.5 {name=ph1db dir=out pinnumber=5}
B 5 97.5 77.5 102.5 82.5 {name=ph2 dir=out pinnumber=6}
B 5 97.5 97.5 102.5 102.5 {name=ph2b dir=out pinnumber=7}
B 5 97.5 117.5 102.5 122.5 {name=ph2d dir=out pinnumber=8}
B 5 97.5 137.5 102.5 142.5 {name=ph2db dir=out pinnumber=9}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout pinnumber=10}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout pinnumber=11}
B 4 -80 -20 80 160 {}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ph1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {ph1b} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {ph1d} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {ph1db} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {ph2} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {ph2b} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {ph2d} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {ph2db} 75 134 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {@symname} -30 170 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
