v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=on dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=onb dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
T {a} -55 -47 0 0 0.15 0.15 {}
T {b} 45 -47 0 0 0.15 0.15 {}
T {on} -55 -7 0 0 0.15 0.15 {}
T {onb} -55 13 0 0 0.15 0.15 {}
T {vdd} 30 -7 0 0 0.15 0.15 {}
T {vss} 30 13 0 0 0.15 0.15 {}
