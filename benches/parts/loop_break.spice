* differential break between the virtual grounds (vgp, vgn) and the amplifier's gates (gp, gn)
* series voltage and shunt current injection, each half +-0.5 of the control node's voltage
.subckt loop_break vgp vgn gp gn inv ini

* p side: return sensor, series source, forward sensor
vrp vgp rp 0
ezp fp rp inv 0 0.5
vfp fp gp 0
gzp 0 rp ini 0 0.5

* n side
vrn vgn rn 0
ezn fn rn inv 0 -0.5
vfn fn gn 0
gzn 0 rn ini 0 -0.5
.ends
