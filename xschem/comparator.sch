v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -70 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -10 0 0 {name=p3 lab=clk}
C {opin.sym} -400 20 0 0 {name=p4 lab=q}
C {opin.sym} -400 50 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 110 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 630 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}
T {half the pair width, so the tail node falls within the clock edge} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=dip}
C {lab_pin.sym} 20 430 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=vss}
T {16 um at minimum length for gm at 0.8 V and ss_cold, offset sigma about 6 mV against 20 mV allowed, kickback about 3 mV differential} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M3 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=din}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=latp}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=dip}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=latn}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {1 um keeps the latch nodes light, so regeneration is fast} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=latn}
C {lab_pin.sym} 620 230 0 1 {name=l18 lab=din}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=latp}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=latp}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=latn}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {1 um, only restores the winning side to vdd} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=latn}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=latp}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l30 lab=latp}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
T {minimum practical width, resets each node in well under 1 ns of the 28 ns low phase} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l34 lab=latn}
C {lab_pin.sym} 1180 200 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l38 lab=dip}
C {lab_pin.sym} 1180 400 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l42 lab=din}
C {lab_pin.sym} 1180 600 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l46 lab=midp}
C {lab_pin.sym} 1780 0 0 0 {name=l47 lab=latp}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vdd}
T {small input load on the latch, threshold near mid-supply so the dip of the losing side does not trip it} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l49 lab=midp}
C {lab_pin.sym} 1820 130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l51 lab=latp}
C {lab_pin.sym} 1820 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 330 0 1 {name=l54 lab=setb}
C {lab_pin.sym} 1780 300 0 0 {name=l55 lab=midp}
C {lab_pin.sym} 1820 300 0 1 {name=l56 lab=vdd}
T {fanout of about 3 into the nand input} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l57 lab=setb}
C {lab_pin.sym} 1820 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l59 lab=midp}
C {lab_pin.sym} 1820 400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l62 lab=midn}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=latn}
C {lab_pin.sym} 2420 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l65 lab=midn}
C {lab_pin.sym} 2420 130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l67 lab=latn}
C {lab_pin.sym} 2420 100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2420 330 0 1 {name=l70 lab=resetb}
C {lab_pin.sym} 2380 300 0 0 {name=l71 lab=midn}
C {lab_pin.sym} 2420 300 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l73 lab=resetb}
C {lab_pin.sym} 2420 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l75 lab=midn}
C {lab_pin.sym} 2420 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l78 lab=q}
C {lab_pin.sym} 2980 0 0 0 {name=l79 lab=setb}
C {lab_pin.sym} 3020 0 0 1 {name=l80 lab=vdd}
T {4 um pull-up drives dout (50 fF) and the dac select input} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 230 0 1 {name=l82 lab=q}
C {lab_pin.sym} 2980 200 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 3020 200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l85 lab=q}
C {lab_pin.sym} 3020 430 0 1 {name=l86 lab=nq}
C {lab_pin.sym} 2980 400 0 0 {name=l87 lab=setb}
C {lab_pin.sym} 3020 400 0 1 {name=l88 lab=vss}
T {3 um in series for a fall close to the rise} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l89 lab=nq}
C {lab_pin.sym} 3020 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2980 600 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 3020 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=l94 lab=qb}
C {lab_pin.sym} 3580 0 0 0 {name=l95 lab=resetb}
C {lab_pin.sym} 3620 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3620 230 0 1 {name=l98 lab=qb}
C {lab_pin.sym} 3580 200 0 0 {name=l99 lab=q}
C {lab_pin.sym} 3620 200 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 3620 430 0 1 {name=l102 lab=nqb}
C {lab_pin.sym} 3580 400 0 0 {name=l103 lab=resetb}
C {lab_pin.sym} 3620 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l105 lab=nqb}
C {lab_pin.sym} 3620 630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3580 600 0 0 {name=l107 lab=q}
C {lab_pin.sym} 3620 600 0 1 {name=l108 lab=vss}
C {capa.sym} 4200 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 -30 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 4200 30 0 0 {name=l110 lab=vss}
C {capa.sym} 4320 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 -30 0 0 {name=l111 lab=dip}
C {lab_pin.sym} 4320 30 0 0 {name=l112 lab=vss}
C {capa.sym} 4440 0 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4440 -30 0 0 {name=l113 lab=din}
C {lab_pin.sym} 4440 30 0 0 {name=l114 lab=vss}
C {capa.sym} 4560 0 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4560 -30 0 0 {name=l115 lab=latp}
C {lab_pin.sym} 4560 30 0 0 {name=l116 lab=vss}
C {capa.sym} 4680 0 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4680 -30 0 0 {name=l117 lab=latn}
C {lab_pin.sym} 4680 30 0 0 {name=l118 lab=vss}
C {capa.sym} 4800 0 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4800 -30 0 0 {name=l119 lab=setb}
C {lab_pin.sym} 4800 30 0 0 {name=l120 lab=vss}
C {capa.sym} 4920 0 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4920 -30 0 0 {name=l121 lab=resetb}
C {lab_pin.sym} 4920 30 0 0 {name=l122 lab=vss}
C {capa.sym} 5040 0 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5040 -30 0 0 {name=l123 lab=q}
C {lab_pin.sym} 5040 30 0 0 {name=l124 lab=vss}
C {capa.sym} 5160 0 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5160 -30 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 5160 30 0 0 {name=l126 lab=vss}
T {wire load estimate, removed once drawn} 4200 60 0 0 0.2 0.2 {}
