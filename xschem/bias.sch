v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {l=2 for the output compliance at 1.62 V} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=ib1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {twice the core branch, 10 uA} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=ib2}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {twice the core branch, 10 uA} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 420 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=vss}
T {unit device} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=source}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {four units, so gm = 1/R1} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 460 0 0 {name=R1 W=1 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=source}
C {lab_pin.sym} 20 490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 0 460 0 0 {name=l27 lab=vss}
T {about 20k sets 5 uA in each core branch} 80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l29 lab=pullup}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l31 lab=vdd}
T {two long devices in series keep the pull-up near 0.3 uA} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l32 lab=pullup}
C {lab_pin.sym} 820 430 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l36 lab=kick}
C {lab_pin.sym} 820 580 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 780 550 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 820 550 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l40 lab=pbias}
C {lab_pin.sym} 1220 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 1220 400 0 1 {name=l43 lab=vss}
T {M9 pulls pbias down while nbias is low, and M8 turns it off once the core runs} 1100 520 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1600 30 0 0 {name=l45 lab=vss}
C {capa.sym} 1720 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1720 -30 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1720 30 0 0 {name=l47 lab=vss}
C {capa.sym} 1840 0 0 0 {name=Cw3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1840 -30 0 0 {name=l48 lab=ib1}
C {lab_pin.sym} 1840 30 0 0 {name=l49 lab=vss}
C {capa.sym} 1960 0 0 0 {name=Cw4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 -30 0 0 {name=l50 lab=ib2}
C {lab_pin.sym} 1960 30 0 0 {name=l51 lab=vss}
T {wire load estimate, removed once drawn} 1580 60 0 0 0.2 0.2 {}
C {iopin.sym} -400 200 0 0 {name=p52 lab=ib1}
C {iopin.sym} -400 240 0 0 {name=p53 lab=ib2}
C {iopin.sym} -400 280 0 0 {name=p54 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p55 lab=vss}
