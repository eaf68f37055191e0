mod_dc: whole modulator from a supply ramp, 32 warm-up and 256 measured cycles

* supply ramp and references through the bench impedance
vsupply vdd 0 pwl(0 0 1u {vdd})
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n

* clock held low until 3 us
vclk clk_src 0 pulse(0 {vdd} 3u 1n 1n 30.25n 62.5n)
rclk clk_src clk 50

* dc input, x = (inp - inn) / 0.8 V
vinp inp_src 0 {0.8 + 0.4*xin}
vinn inn_src 0 {0.8 - 0.4*xin}
rinp inp_src inp 500
rinn inn_src inn 500

xdut vdd 0 clk inp inn vrefp vrefn dout sdm
cdout dout 0 50f

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sdm.spice

* device bypass skips the model evaluation of devices whose terminals did not move,
* 16% less CPU at tt with the weighted mean within 0.05% of full scale of a run without it
.option bypass=1

* KLU factors and solves the matrix in about half the time of the default solver, and the
* weighted means stay within 0.05% of full scale of a run without it (doc/derivation.rst)
.option klu

.control
set num_threads=1
save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vcmo) v(xdut.vcmi) v(xdut.ph2)
+ i(vsupply) i(vrefp_src) i(vrefn_src)
tran 1n 21.05u

* levels at the start of the measured cycles, end of ph2
let start = 3e-6 + 32*62.5e-9 - 2e-9
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2
meas tran y1_cm find cm1 at=$&start
meas tran y2_cm find cm2 at=$&start
meas tran vcmo_level find v(xdut.vcmo) at=$&start
meas tran vcmi_level find v(xdut.vcmi) at=$&start
print y1_cm y2_cm vcmo_level vcmi_level

* common mode of each integrator against vcmo, read at every end of ph2 by mod_dc.tcl
* the mean over the measured cycles is printed beside it
let tfrom = 3e-6 + 32*62.5e-9
let tto = 3e-6 + 288*62.5e-9
let cm1_off = cm1 - v(xdut.vcmo)
let cm2_off = cm2 - v(xdut.vcmo)
let y1_cm_mean = 1
let y2_cm_mean = 1
meas tran y1_cm_mean avg cm1_off from=$&tfrom to=$&tto
meas tran y2_cm_mean avg cm2_off from=$&tfrom to=$&tto
print y1_cm_mean y2_cm_mean
set wr_singlescale
wrdata common_mode.txt cm1_off cm2_off v(xdut.ph2)

* one decision a cycle, read late in ph2
* lev starts far below any level, so a failed measure cannot pass for a decision
let levels = vector(288)
let cycle = 0
while cycle < 288
  let tread = 3e-6 + cycle*62.5e-9 + 50e-9
  let lev = -10
  meas tran lev find v(dout) at=$&tread
  if lev < -1
    echo "error: no decision in cycle" $&cycle
    quit 1
  end
  let levels[cycle] = lev
  let cycle = cycle + 1
end
echo $&levels > decisions.txt

* source currents over the measured cycles, positive when delivered
meas tran idd avg i(vsupply) from=$&tfrom to=$&tto
meas tran irefp avg i(vrefp_src) from=$&tfrom to=$&tto
meas tran irefn avg i(vrefn_src) from=$&tfrom to=$&tto
let idd_ua = -idd*1e6
let irefp_ua = -irefp*1e6
let irefn_ua = -irefn*1e6
print idd_ua irefp_ua irefn_ua
echo $&idd_ua $&irefp_ua $&irefn_ua > currents.txt
rusage all
quit 0
.endc
.end
