v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {ib diode, 9 uA from the bias cell} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=1 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vss}
T {tail 12.5x ib, 105 uA, raised with every branch below for the slew that settling at ss_cold needs} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 L=1 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=ca}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 700 100 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {pair, 53 uA each, widened with its current so that gm/Id and the offset per area hold} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4 L=1 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=cb}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 960 100 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 130 0 1 {name=l18 lab=ca}
C {lab_pin.sym} 1220 100 0 0 {name=l19 lab=ca}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vdd}
T {diode carries 30 uA, (1-k)I and the clamp current, its gm sets the node-C pole} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 130 0 1 {name=l22 lab=cb}
C {lab_pin.sym} 1480 100 0 0 {name=l23 lab=cb}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M7 L=2 W=10.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l26 lab=ca}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vdd}
T {shunt kI = 23 uA (k = 0.44, 5.0 dB of gain, lowered for the extracted node C), long for matching} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M8 L=2 W=10.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 330 0 1 {name=l30 lab=cb}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 480 300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M9 L=0.6 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 330 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 700 300 0 0 {name=l35 lab=ca}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
T {output, B = 1 by width, 22 uA, 0.6 um for output resistance} 660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M10 L=0.6 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 330 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 960 300 0 0 {name=l39 lab=cb}
C {lab_pin.sym} 1000 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=M11 L=0.5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 330 0 1 {name=l42 lab=dn}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=ca}
C {lab_pin.sym} 1260 300 0 1 {name=l44 lab=vdd}
T {cross mirror at half the diode current, 15 uA, so the cmfb keeps 7 uA} 1180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M12 L=0.5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l46 lab=dp}
C {lab_pin.sym} 1480 300 0 0 {name=l47 lab=cb}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M13 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 220 530 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l51 lab=dp}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=M14 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 480 530 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 440 500 0 0 {name=l55 lab=dp}
C {lab_pin.sym} 480 500 0 1 {name=l56 lab=vss}
T {class-AB pull-down, 15 uA, 10 um for saturation at 0.25 V output (ss_hot), a third wider than the current alone asks} 400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=M15 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 740 530 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l59 lab=dn}
C {lab_pin.sym} 740 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=M16 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1000 530 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 960 500 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 1000 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M17 L=2 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1260 530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 1260 500 0 1 {name=l68 lab=vss}
T {common-mode pull-down, 7 uA, 2.8 um in two fingers puts its gate 7 mV below the cmfb reference at tt, so that the charge injection leaves the output common mode near vcmo, long for gain} 1180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18 L=2 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1520 530 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M19 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l73 lab=pbias}
C {lab_pin.sym} 220 730 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l75 lab=ib}
C {lab_pin.sym} 220 700 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=M20 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 480 730 0 1 {name=l78 lab=pbias}
C {lab_pin.sym} 440 700 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} 480 700 0 1 {name=l80 lab=vdd}
T {shunt reference, 11 uA} 400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=M21 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 740 730 0 1 {name=l82 lab=cmref}
C {lab_pin.sym} 700 700 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 740 700 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=M22 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l85 lab=cmref}
C {lab_pin.sym} 1000 730 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 960 700 0 0 {name=l87 lab=cmref}
C {lab_pin.sym} 1000 700 0 1 {name=l88 lab=vss}
T {replica of the common-mode pull-down density, 11 uA} 920 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=M23 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 730 0 1 {name=l90 lab=clampref}
C {lab_pin.sym} 1220 700 0 0 {name=l91 lab=clampref}
C {lab_pin.sym} 1260 700 0 1 {name=l92 lab=vdd}
T {replica of node C, 14 uA} 1180 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M24 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l93 lab=clampref}
C {lab_pin.sym} 1520 730 0 1 {name=l94 lab=clampsrc}
C {lab_pin.sym} 1480 700 0 0 {name=l95 lab=clampref}
C {lab_pin.sym} 1520 700 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M25 L=1 W=12.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=clampsrc}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l99 lab=ib}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
T {clamp sink, 3.1x ib to stay above kI, 16 uA at rest} 140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=M26 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l101 lab=ca}
C {lab_pin.sym} 480 930 0 1 {name=l102 lab=clampsrc}
C {lab_pin.sym} 440 900 0 0 {name=l103 lab=ca}
C {lab_pin.sym} 480 900 0 1 {name=l104 lab=vss}
T {clamp at 1/4 of the replica density, 0.9 uA at rest, wide enough to stop node C near 1 V at ss_cold} 400 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M27 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l105 lab=cb}
C {lab_pin.sym} 740 930 0 1 {name=l106 lab=clampsrc}
C {lab_pin.sym} 700 900 0 0 {name=l107 lab=cb}
C {lab_pin.sym} 740 900 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cmfb switches, low threshold so that they conduct at 0.8 V at ss_cold} 920 945 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 870 0 1 {name=l109 lab=topp}
C {lab_pin.sym} 1000 930 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 960 900 0 0 {name=l111 lab=ph1}
C {lab_pin.sym} 1000 900 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 900 0 0 {name=M29 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 1260 930 0 1 {name=l114 lab=topp}
C {lab_pin.sym} 1220 900 0 0 {name=l115 lab=ph1b}
C {lab_pin.sym} 1260 900 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l117 lab=topp}
C {lab_pin.sym} 1520 930 0 1 {name=l118 lab=vcmo}
C {lab_pin.sym} 1480 900 0 0 {name=l119 lab=ph2}
C {lab_pin.sym} 1520 900 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M31 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l121 lab=vcmo}
C {lab_pin.sym} 220 1130 0 1 {name=l122 lab=topp}
C {lab_pin.sym} 180 1100 0 0 {name=l123 lab=ph2b}
C {lab_pin.sym} 220 1100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1100 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l125 lab=topn}
C {lab_pin.sym} 480 1130 0 1 {name=l126 lab=outn}
C {lab_pin.sym} 440 1100 0 0 {name=l127 lab=ph1}
C {lab_pin.sym} 480 1100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1100 0 0 {name=M33 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 740 1130 0 1 {name=l130 lab=topn}
C {lab_pin.sym} 700 1100 0 0 {name=l131 lab=ph1b}
C {lab_pin.sym} 740 1100 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1100 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l133 lab=topn}
C {lab_pin.sym} 1000 1130 0 1 {name=l134 lab=vcmo}
C {lab_pin.sym} 960 1100 0 0 {name=l135 lab=ph2}
C {lab_pin.sym} 1000 1100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1100 0 0 {name=M35 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l137 lab=vcmo}
C {lab_pin.sym} 1260 1130 0 1 {name=l138 lab=topn}
C {lab_pin.sym} 1220 1100 0 0 {name=l139 lab=ph2b}
C {lab_pin.sym} 1260 1100 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1100 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l141 lab=botp}
C {lab_pin.sym} 1520 1130 0 1 {name=l142 lab=cmfb}
C {lab_pin.sym} 1480 1100 0 0 {name=l143 lab=ph1}
C {lab_pin.sym} 1520 1100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l145 lab=botp}
C {lab_pin.sym} 220 1330 0 1 {name=l146 lab=cmref}
C {lab_pin.sym} 180 1300 0 0 {name=l147 lab=ph2}
C {lab_pin.sym} 220 1300 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1300 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1270 0 1 {name=l149 lab=botn}
C {lab_pin.sym} 480 1330 0 1 {name=l150 lab=cmfb}
C {lab_pin.sym} 440 1300 0 0 {name=l151 lab=ph1}
C {lab_pin.sym} 480 1300 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1300 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l153 lab=botn}
C {lab_pin.sym} 740 1330 0 1 {name=l154 lab=cmref}
C {lab_pin.sym} 700 1300 0 0 {name=l155 lab=ph2}
C {lab_pin.sym} 740 1300 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 200 1530 0 0 {name=l158 lab=cmfb}
T {sense Cb} 140 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1500 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 460 1530 0 0 {name=l160 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1500 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l161 lab=topp}
C {lab_pin.sym} 720 1530 0 0 {name=l162 lab=botp}
T {refresh Ca} 660 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l163 lab=topn}
C {lab_pin.sym} 980 1530 0 0 {name=l164 lab=botn}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {opin.sym} -200 180 0 0 {name=p3 lab=outp}
C {opin.sym} -200 220 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 260 0 0 {name=p5 lab=vcmo}
C {iopin.sym} -200 300 0 0 {name=p6 lab=ib}
C {ipin.sym} -200 340 0 0 {name=p7 lab=ph1}
C {ipin.sym} -200 380 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -200 420 0 0 {name=p9 lab=ph2}
C {ipin.sym} -200 460 0 0 {name=p10 lab=ph2b}
C {iopin.sym} -200 500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 540 0 0 {name=p12 lab=vss}
