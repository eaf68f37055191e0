v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=q}
C {ipin.sym} -400 40 0 0 {name=p2 lab=qb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ph2d}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ph2db}
C {opin.sym} -400 160 0 0 {name=p5 lab=selp}
C {opin.sym} -400 200 0 0 {name=p6 lab=selpb}
C {opin.sym} -400 240 0 0 {name=p7 lab=seln}
C {opin.sym} -400 280 0 0 {name=p8 lab=selnb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph2d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {single pmos at 2.5x the unit} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {single pmos at 2.5x the unit} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ph2d}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {stacked pair at twice the unit, ph2d on top as the late input} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {stacked pair at twice the unit, ph2d on top as the late input} 2170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=sn_p}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {always on, matches the inverter beside it so the complements stay aligned} 70 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 680 160 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 720 190 0 1 {name=l23 lab=sn_p}
C {lab_pin.sym} 720 160 0 1 {name=l24 lab=vdd}
T {pmos half of the pass gate} 770 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 160 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 1420 190 0 1 {name=l27 lab=sn_i}
C {lab_pin.sym} 1420 160 0 1 {name=l28 lab=vdd}
T {2.5x the nmos, equal rise and fall} 1470 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M8 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l29 lab=sn_i}
C {lab_pin.sym} 2080 160 0 0 {name=l30 lab=sn}
C {lab_pin.sym} 2120 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l32 lab=vss}
T {matches the pass gate delay} 2170 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=sn_p}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=seln}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {2.5x the nmos, equal rise and fall} 70 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=seln}
C {lab_pin.sym} 680 320 0 0 {name=l38 lab=sn_p}
C {lab_pin.sym} 720 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l40 lab=vss}
T {drives the 0.2 pF of four switch gates} 770 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=M11 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l42 lab=sn_i}
C {lab_pin.sym} 1420 350 0 1 {name=l43 lab=selnb}
C {lab_pin.sym} 1420 320 0 1 {name=l44 lab=vdd}
T {2.5x the nmos, equal rise and fall} 1470 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=selnb}
C {lab_pin.sym} 2080 320 0 0 {name=l46 lab=sn_i}
C {lab_pin.sym} 2120 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l48 lab=vss}
T {drives the 0.2 pF of four switch gates} 2170 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=ph2d}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=sp}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {single pmos at 2.5x the unit} 70 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M14 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l54 lab=q}
C {lab_pin.sym} 720 510 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 720 480 0 1 {name=l56 lab=vdd}
T {single pmos at 2.5x the unit} 770 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1380 480 0 0 {name=l58 lab=ph2d}
C {lab_pin.sym} 1420 510 0 1 {name=l59 lab=xp}
C {lab_pin.sym} 1420 480 0 1 {name=l60 lab=vss}
T {stacked pair at twice the unit, ph2d on top as the late input} 1470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 2080 480 0 0 {name=l62 lab=q}
C {lab_pin.sym} 2120 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l64 lab=vss}
T {stacked pair at twice the unit, ph2d on top as the late input} 2170 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=sp_p}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {always on, matches the inverter beside it so the complements stay aligned} 70 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l69 lab=sp}
C {lab_pin.sym} 680 640 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 720 670 0 1 {name=l71 lab=sp_p}
C {lab_pin.sym} 720 640 0 1 {name=l72 lab=vdd}
T {pmos half of the pass gate} 770 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l74 lab=sp}
C {lab_pin.sym} 1420 670 0 1 {name=l75 lab=sp_i}
C {lab_pin.sym} 1420 640 0 1 {name=l76 lab=vdd}
T {2.5x the nmos, equal rise and fall} 1470 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=M20 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l77 lab=sp_i}
C {lab_pin.sym} 2080 640 0 0 {name=l78 lab=sp}
C {lab_pin.sym} 2120 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l80 lab=vss}
T {matches the pass gate delay} 2170 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=sp_p}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=selp}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {2.5x the nmos, equal rise and fall} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l85 lab=selp}
C {lab_pin.sym} 680 800 0 0 {name=l86 lab=sp_p}
C {lab_pin.sym} 720 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=vss}
T {drives the 0.2 pF of four switch gates} 770 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M23 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l90 lab=sp_i}
C {lab_pin.sym} 1420 830 0 1 {name=l91 lab=selpb}
C {lab_pin.sym} 1420 800 0 1 {name=l92 lab=vdd}
T {2.5x the nmos, equal rise and fall} 1470 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l93 lab=selpb}
C {lab_pin.sym} 2080 800 0 0 {name=l94 lab=sp_i}
C {lab_pin.sym} 2120 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l96 lab=vss}
T {drives the 0.2 pF of four switch gates} 2170 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1060 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1030 0 0 {name=l97 lab=sn}
C {lab_pin.sym} 0 1090 0 0 {name=l98 lab=vss}
C {capa.sym} 120 1060 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 1030 0 0 {name=l99 lab=sp}
C {lab_pin.sym} 120 1090 0 0 {name=l100 lab=vss}
T {wire load estimate, removed once drawn} -20 1120 0 0 0.2 0.2 {}
