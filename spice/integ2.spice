* second integrator, x2 += 0.5 (x1 - d)

.subckt integ2 inp inn vrefp vrefn outp outn vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss

* amplifier, whose inn drives outp inverted, so p-side charge lands on vgn
Xota vgp vgn outp outn vcmo ib ph1 ph1b ph2 ph2b vdd vss ota
Xnet inp inn vrefp vrefn outp outn vgp vgn vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss integ2_net
.ends

* capacitors and switches, apart so that a bench can load a stage with the next one
.subckt integ2_net inp inn vrefp vrefn outp outn vgp vgn vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss

* p side, one right plate for input and feedback
* top plates face the virtual ground
XCsp rp lsp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCfp rp lfp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCi1p vgn outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCi2p vgn outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

XS1p inp lsp ph1d ph1db vdd vss tgate
XS2p lsp vcmo ph2d ph2db vdd vss tgate
XS3p lfp vcmo ph1d ph1db vdd vss tgate
XS4p lfp vrefp selp selpb vdd vss tgate
XS5p lfp vrefn seln selnb vdd vss tgate
XS6p rp vcmi ph1 ph1b vdd vss tgate
XS7p rp vgn ph2 ph2b vdd vss tgate

* hold load, so the amplifier keeps its margin in ph1
* It is switched on hold, which closes after ph1d rises and opens as ph1 falls, because
* on ph1 it loads y2 before the comparator has resolved at ss_cold, and on ph1d its
* later opening kicks vcmo too close to ph2 for integ1 to settle.
XChp outp hlp sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1
XS8p hlp vcmo hold holdb vdd vss tgate

* n side, references crossed
XCsn rn lsn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCfn rn lfn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCi1n vgp outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCi2n vgp outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

XS1n inn lsn ph1d ph1db vdd vss tgate
XS2n lsn vcmo ph2d ph2db vdd vss tgate
XS3n lfn vcmo ph1d ph1db vdd vss tgate
XS4n lfn vrefn selp selpb vdd vss tgate
XS5n lfn vrefp seln selnb vdd vss tgate
XS6n rn vcmi ph1 ph1b vdd vss tgate
XS7n rn vgp ph2 ph2b vdd vss tgate

XChn outn hln sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1
XS8n hln vcmo hold holdb vdd vss tgate

* hold phase, ph1 and ph1d, drives both hold-load switches
* Both complements come from one gate each, so their opening edges follow ph1 and ph1b
* together. The nMOS are 0.18 um long, because at 0.15 um the kit's model stalls
* Newton in deep triode below -20 C.
* holdb, nand of ph1 and ph1d
* opens both pMOS switches as ph1 falls, sized for their 0.34 pF
XMh1 holdb ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* only keeps holdb high until ph1d rises
XMh2 holdb ph1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair, slow on purpose, because a late close is harmless
XMh3 holdb ph1d holdn vss sky130_fd_pr__nfet_01v8 L=0.18 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMh4 holdn ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* hold, nor of ph1b and ph1db
* series pair, slow on purpose, because a late close is harmless
XMh5 holdp ph1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMh6 hold ph1db holdp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* opens both nMOS switches as ph1b rises, sized for their 0.15 pF
XMh7 hold ph1b vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* only keeps hold low until ph1db falls
XMh8 hold ph1db vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates, removed once drawn
Cw1 rp vss 20f
Cw2 rn vss 20f
Cw3 vgp vss 10f
Cw4 vgn vss 10f
Cw5 outp vss 20f
Cw6 outn vss 20f
.ends
