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
* on ph1d it would give the comparator 0.7 ns more, but its later opening kicks vcmo
* closer to ph2 and integ1 then settles in 25.04 ns at ss_cold, so it stays on ph1
XChp outp hlp sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1
XS8p hlp vcmo ph1 ph1b vdd vss tgate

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
XS8n hln vcmo ph1 ph1b vdd vss tgate

* wire load estimates, removed once drawn
Cw1 rp vss 20f
Cw2 rn vss 20f
Cw3 vgp vss 10f
Cw4 vgn vss 10f
Cw5 outp vss 20f
Cw6 outn vss 20f
.ends
