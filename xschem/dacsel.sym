v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=q dir=in pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=qb dir=in pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=ph2d dir=in pinnumber=3}
B 5 -102.5 57.5 -97.5 62.5 {name=ph2db dir=in pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=selp dir=out pinnumber=5}
B 5 97.5 17.5 102.5 22.5 {name=selpb dir=out pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=seln dir=out pinnumber=7}
B 5 97.5 57.5 102.5 62.5 {name=selnb dir=out pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout pinnumber=9}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout pinnumber=10}
B 4 -80 -20 80 120 {}
L 4 -100 0 -80 0 {}
T {q} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {qb} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {ph2d} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {ph2db} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {selp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {selpb} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {seln} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {selnb} 75 54 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {vdd} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.2 0.2 {}
T {@symname} -30 130 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
