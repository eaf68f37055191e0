* node C of the n half missing
.subckt ota inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b vdd vss
X0 ca inp tail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
Cw0 ca vss 20f
Cw3 outp vss 5e-14
Cw4 outn vss
+ 52f
Cw5 inp vss 10f
Cw6 inn vss 1e-14
Cw7 dp vss 5f
Cw8 dn vss 5f
Cw9 topp vss 3f
Cw10 topn vss 3f
Cw11 botp vss 2f
Cw12 botn vss 2f
.ends ota
.subckt other a b
Cw0 ca vss 100f
.ends other
