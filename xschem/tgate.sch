v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40/0.15 as ten 4 um fingers (3 to 5 um model bin),
carries most of the current up to 0.8 V at ss_cold,
and its short gate makes width here cheaper than pmos width} -60 60 0 0 0.2 0.2 {}
T {48/0.35 as twelve 4 um fingers at the lvt minimum length,
alone above 0.95 V at ss_cold, and with the nmos holds
the worst case near 0.89 V to about 490 ohm} 160 90 0 0 0.2 0.2 {}
T {wire load estimate, removed once drawn} 400 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=on}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.35 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p11 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=p12 lab=onb}
C {lab_pin.sym} 220 30 0 1 {name=p13 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=p14 lab=vdd}
C {capa.sym} 400 0 0 0 {name=Cwa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -30 0 0 {name=p15 lab=a}
C {lab_pin.sym} 400 30 0 0 {name=p16 lab=vss}
C {capa.sym} 500 0 0 0 {name=Cwb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -30 0 0 {name=p17 lab=b}
C {lab_pin.sym} 500 30 0 0 {name=p18 lab=vss}
