v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=chain1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R2 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l4 lab=chain1}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=chain2}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R3 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=chain2}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=vcmi}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l10 lab=vcmi}
C {lab_pin.sym} 0 330 0 1 {name=l11 lab=vcmo}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l13 lab=vcmo}
C {lab_pin.sym} 0 430 0 1 {name=l14 lab=chain3}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R6 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l16 lab=chain3}
C {lab_pin.sym} 0 530 0 1 {name=l17 lab=chain4}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R7 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l19 lab=chain4}
C {lab_pin.sym} 0 630 0 1 {name=l20 lab=chain5}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R8 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l22 lab=chain5}
C {lab_pin.sym} 0 730 0 1 {name=l23 lab=vrefn}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=vss}
T {eight equal 25k sections, so the taps follow the ratio and not the absolute value} -260 -80 0 0 0.2 0.2 {}
T {200k in all for about 4 uA from 0.8 V} -260 -55 0 0 0.2 0.2 {}
T {vcmi on the 0.9 V tap, so the ota pair and tail keep 50 mV at ss_cold} -260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l25 lab=vcmi}
C {lab_pin.sym} 250 30 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l27 lab=vcmo}
C {lab_pin.sym} 400 30 0 0 {name=l28 lab=vss}
T {5 pF, so a 1.5 pF kick moves the tap by under a quarter of its step} 220 60 0 0 0.2 0.2 {}
C {capa.sym} 250 200 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 170 0 0 {name=l29 lab=vcmi}
C {lab_pin.sym} 250 230 0 0 {name=l30 lab=vss}
C {capa.sym} 400 200 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 170 0 0 {name=l31 lab=vcmo}
C {lab_pin.sym} 400 230 0 0 {name=l32 lab=vss}
T {wire load estimate, removed once drawn} 220 260 0 0 0.2 0.2 {}
C {iopin.sym} -400 200 0 0 {name=p33 lab=vrefp}
C {iopin.sym} -400 240 0 0 {name=p34 lab=vrefn}
C {iopin.sym} -400 280 0 0 {name=p35 lab=vcmo}
C {iopin.sym} -400 320 0 0 {name=p36 lab=vcmi}
C {iopin.sym} -400 360 0 0 {name=p37 lab=vss}
