* second-order single-bit modulator

.subckt sdm vdd vss clk inp inn vrefp vrefn dout

* references, bias and clocks
Xref vrefp vrefn vcmo vcmi vss refladder
Xbias ib1 ib2 vdd vss bias
Xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss clockgen

Xloop inp inn vrefp vrefn y1p y1n y2p y2n vcmo vcmi ib1 ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss loopfilter

* quantizer and feedback select
* clocked by ph2db, the comparator decides once every ph2 switch is open and before ph1d
* switches Cg onto y2; at ph2's own edge its kick stayed in the held y2
Xcmp y2p y2n ph2db dout qb vdd vss comparator
Xdac dout qb ph2d ph2db selp selpb seln selnb vdd vss dacsel
.ends

* both integrators, apart so that integ_coef measures the loop as wired here
.subckt loopfilter inp inn vrefp vrefn y1p y1n y2p y2n vcmo vcmi ib1 ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss

* resonator crosswise, resp from y2n and resn from y2p, so that x1 loses g x2
Xint1 inp inn vrefp vrefn y2n y2p y1p y1n vcmo vcmi ib1
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss integ1
Xint2 y1p y1n vrefp vrefn y2p y2n vcmo vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd vss integ2
.ends
