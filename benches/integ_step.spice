integ_step: first integrator settling on a 0.5 V differential step, with a long ph2

* supply and references through the bench impedance
vsupply vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n
xladder vrefp vrefn vcmo vcmi 0 refladder
xbias ib1 ib2 vdd 0 bias

* clock: 24 normal cycles, so the cmfb and the virtual grounds settle, then ph1 sampling the step and a ph2 of 100 ns
* keep 24 cycles, because vcmi still recovers from the start-up there, and with 20 settle_ns at tt reads 0.1 ns longer
.param tper=62.5n tfirst=100n
.param tstep={tfirst + 24*tper}
.param tlong_rise={tstep + tper/2}
.param tlong_fall={tlong_rise + 100n}
vclk clk_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tper/2 - 1n} {tper} 24)
vclk_late clk_late 0 pwl(0 0 {tstep} 0 {tstep + 1n} {vdd} {tlong_rise} {vdd} {tlong_rise + 1n} 0
+ {tlong_fall} 0 {tlong_fall + 1n} {vdd} {tlong_fall + tper/2} {vdd} {tlong_fall + tper/2 + 1n} 0)
bclk clk_sum 0 v = v(clk_src) + v(clk_late)
rclk clk_sum clk 50
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* decision held at -1, so each cycle feeds back +0.4 V differential
vq q_src 0 0
vqb qb_src 0 {vdd}
rq q_src q 50
rqb qb_src qb 50
xdac q qb ph2d ph2db selp selpb seln selnb vdd 0 dacsel

* input: -0.8 V differential cancels the feedback, then +0.2 V adds 0.5 V a cycle
vinp inp_src 0 pwl(0 0.4 {tstep - 20n} 0.4 {tstep - 19n} 0.9)
vinn inn_src 0 pwl(0 1.2 {tstep - 20n} 1.2 {tstep - 19n} 0.7)
rinp inp_src inp 500
rinn inn_src inn 500

* first integrator, the second as its load, resonator input at the common mode
xint1 inp inn vrefp vrefn vcmo vcmo y1p y1n vcmo vcmi ib1
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1
xint2 y1p y1n vrefp vrefn y2p y2n vcmo vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2
cy2p y2p 0 20f
cy2n y2n 0 20f

* the virtual grounds are floating nodes, so the run starts them at vcmi
.ic v(xint1.vgp)=0.9 v(xint1.vgn)=0.9 v(xint2.vgp)=0.9 v(xint2.vgn)=0.9

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

.csparam tstep={tstep}
.csparam tlong_fall={tlong_fall}
.csparam tper={tper}
.csparam half={vdd/2}

* KLU takes a quarter off this deck at tt, with every derived parameter within its noise
.option klu

.control
set num_threads=1
save v(y1p) v(y1n) v(ph2) v(ph1) v(vcmo) v(vcmi) v(xint1.vgp) v(xint1.vgn)
let tstop = tlong_fall + 45e-9
* keep the step limit at 0.1 ns, because at 0.15 ns settle_ns at ss_cold reads 25.02 ns against 24.93 ns
tran 0.1n $&tstop 0 0.1n

* levels at rest, just before the step cycle
let trest = tstep - 2n
let cm_out = (v(y1p) + v(y1n))/2
let cm_vg = (v(xint1.vgp) + v(xint1.vgn))/2
let diff_out = v(y1p) - v(y1n)
meas tran out_cm find cm_out at=$&trest
meas tran vg_cm find cm_vg at=$&trest
meas tran out_diff find diff_out at=$&trest
meas tran vcmo_level find v(vcmo) at=$&trest
meas tran vcmi_level find v(vcmi) at=$&trest
print out_cm vg_cm out_diff vcmo_level vcmi_level
let fail = 0
if abs(out_cm - vcmo_level) > 0.05
  echo "error: output common mode off target"
  let fail = 1
end
if abs(vg_cm - vcmi_level) > 0.05
  echo "error: virtual-ground common mode off target"
  let fail = 1
end
if abs(out_diff) > 0.05
  echo "error: differential output off target before the step"
  let fail = 1
end

* edges of the long ph2 and of the next ph1
meas tran ph2_rise when v(ph2)=$&half rise=25
meas tran ph2_fall when v(ph2)=$&half fall=26
meas tran ph1_fall when v(ph1)=$&half fall=26
print ph2_rise ph2_fall ph1_fall
if ph2_fall < tlong_fall
  echo "error: the long ph2 was not found"
  let fail = 1
end
if fail > 0
  quit 1
end

* waveform of the measured cycle for the settling script
echo $&ph2_rise $&ph2_fall $&ph1_fall > edges.txt
linearize v(y1p) v(y1n)
let out = v(y1p) - v(y1n)
wrdata step.txt out
rusage all
quit 0
.endc
.end
