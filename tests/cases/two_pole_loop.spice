two-pole integrator loop with a known phase margin

.param gm=0.75e-3 ro=500e3 ci=1e-12 cvg=1.3e-12 cgate=0.25e-12 cload=0.8e-12 fpole=300e6

* injection controls: series voltage, shunt current
vinv inv 0 dc 0 ac 1
vini ini 0 dc 0 ac 0

* amplifier: a unity-gain pole at node c, then gm and ro at the outputs, crossed as in integ1
.subckt stage inv ini op on
xbreak vgp vgn gp gn inv ini loop_break
cgp gp 0 {cgate}
cgn gn 0 {cgate}
gcp 0 cp gp 0 1e-3
gcn 0 cn gn 0 1e-3
rcp cp 0 1e3
rcn cn 0 1e3
ccp cp 0 {1/(6.283185307179586*1e3*fpole)}
ccn cn 0 {1/(6.283185307179586*1e3*fpole)}
gop 0 op cp cn {gm/2}
gon 0 on cn cp {gm/2}
rop op 0 {ro}
ron on 0 {ro}
clp op 0 {cload}
cln on 0 {cload}
cip vgn op {ci}
cin vgp on {ci}
cvgp vgp 0 {cvg}
cvgn vgn 0 {cvg}
.ends

* the loop, and a copy with its outputs grounded for the driving-point ratio
xloop inv ini op on stage
xgrounded inv ini opg ong stage
cgop opg 0 1
cgon ong 0 1

.include ../../benches/parts/loop_break.spice

* the virtual grounds float in DC
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 10k 5g
let vret = v(xloop.xbreak.rp) - v(xloop.xbreak.rn)
let vfwd = v(xloop.xbreak.fp) - v(xloop.xbreak.fn)
wrdata loop_v.txt vret vfwd

alter @vinv[acmag]=0
alter @vini[acmag]=1
ac dec 40 10k 5g
let iret = i(v.xloop.xbreak.vrp) - i(v.xloop.xbreak.vrn)
let ifwd = i(v.xloop.xbreak.vfp) - i(v.xloop.xbreak.vfn)
let closed = v(xloop.xbreak.rp) - v(xloop.xbreak.rn)
let grounded = v(xgrounded.xbreak.rp) - v(xgrounded.xbreak.rn)
wrdata loop_i.txt iret ifwd closed grounded
quit 0
.endc
.end
