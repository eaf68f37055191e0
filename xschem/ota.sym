v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=vcmo dir=in pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=inout pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=ph1 dir=in pinnumber=7}
B 5 -102.5 97.5 -97.5 102.5 {name=ph1b dir=in pinnumber=8}
B 5 -102.5 117.5 -97.5 122.5 {name=ph2 dir=in pinnumber=9}
B 5 -102.5 137.5 -97.5 142.5 {name=ph2b dir=in pinnumber=10}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout pinnumber=11}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout pinnumber=12}
B 4 -80 -20 80 200 {}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vcmo} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {ib} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {ph1} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {ph1b} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {ph2} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {ph2b} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 210 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
