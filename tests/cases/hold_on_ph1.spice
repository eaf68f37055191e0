* a hold load switched on ph1, for the test of the switches onto y2
.subckt net outp outn vgp vgn vcmo ph1 ph1b ph1d ph1db ph2 ph2b vdd vss
XCi vgn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XS7 rp vgn ph2 ph2b vdd vss tgate
XCh outp hlp sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1
XS8 hlp vcmo ph1 ph1b vdd vss tgate
.ends
