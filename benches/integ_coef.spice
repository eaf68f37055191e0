integ_coef: a1, b1 and g with their signs, on both integrators as the modulator wires them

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

* clock from 100 ns
.param tfirst=100n tper=62.5n warmup=12 window=6
.param cycles={warmup + 9 + 2*window}
vclk clk_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* decision d(k) and input vin(k) of cycle k, with w the warm-up and n the window
* before 0: d = +1, so that no reference moves in the first ph2
* 0 to w - 1: d alternates from +1 and vin = 0.8 d, so both integrators stay near zero
* w to w + 2: (+1, 0.8), (+1, 0), (-1, 0) give a1 and b1
* next 3 + n: y2 parked high, then d alternates with vin = 0.8 d, so y1 moves by g y2 alone
* last 3 + n: y2 moved low, and the same again
.func parity(k) {k - 2*floor(k/2)}
.func decision(k) {(k < 0 || k == warmup + 1 || k == warmup + window + 7) ? 1 : ((k == warmup + 2 || k == warmup + 4) ? -1 : (parity(k) < 0.5 ? 1 : -1))}
.func input(k) {(k == warmup + 1 || k == warmup + 2) ? 0 : 0.8*decision(k)}

* q changes 10 ns into ph1, the input 20 ns before ph1, each with a 1 ns edge
bq q_raw 0 v = {vdd} * (decision(floor((time - tfirst - 10n)/tper)) > 0 ? 1 : 0)
bqb qb_raw 0 v = {vdd} - v(q_raw)
rq q_raw q 50
rqb qb_raw qb 50
cq q 0 20p
cqb qb 0 20p
xdac q qb ph2d ph2db selp selpb seln selnb vdd 0 dacsel
binp inp_raw 0 v = 0.8 + 0.5*input(floor((time - tfirst + 20n)/tper))
binn inn_raw 0 v = 0.8 - 0.5*input(floor((time - tfirst + 20n)/tper))
rinp_edge inp_raw inp_src 50
rinn_edge inn_raw inn_src 50
cinp_edge inp_src 0 20p
cinn_edge inn_src 0 20p
rinp inp_src inp 500
rinn inn_src inn 500

* both integrators, loaded by the comparator
xloop inp inn vrefp vrefn y1p y1n y2p y2n vcmo vcmi ib1 ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 loopfilter
xcmp y2p y2n ph2db dout doutb vdd 0 comparator
cdout dout 0 50f

* the virtual grounds are floating nodes, so the run starts them at vcmi
.ic v(xloop.xint1.vgp)=0.9 v(xloop.xint1.vgn)=0.9 v(xloop.xint2.vgp)=0.9 v(xloop.xint2.vgn)=0.9

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sdm.spice

.csparam tfirst={tfirst}
.csparam tper={tper}
.csparam warmup={warmup}
.csparam window={window}
.csparam cycles={cycles}

* KLU takes a quarter off this deck at tt, with every derived parameter within its noise
.option klu

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n) v(inp) v(inn) v(vrefp) v(vrefn) v(vcmo) v(vcmi)
+ v(xloop.xint1.vgp) v(xloop.xint1.vgn)
let tstop = tfirst + cycles*tper + 5e-9
* keep the step limit at 0.2 ns, because at 0.3 ns a1 and b2 at tt move beyond their spread at finer steps
tran 0.2n $&tstop 0 0.2n

* levels at rest after the warm-up
let trest = tfirst + warmup*tper - 2e-9
let cm_out = (v(y1p) + v(y1n))/2
let cm_vg = (v(xloop.xint1.vgp) + v(xloop.xint1.vgn))/2
meas tran out_cm find cm_out at=$&trest
meas tran vg_cm find cm_vg at=$&trest
meas tran vcmo_level find v(vcmo) at=$&trest
meas tran vcmi_level find v(vcmi) at=$&trest
print out_cm vg_cm vcmo_level vcmi_level
if abs(out_cm - vcmo_level) > 0.05
  echo "error: output common mode off target"
  quit 1
end
if abs(vg_cm - vcmi_level) > 0.05
  echo "error: virtual-ground common mode off target"
  quit 1
end

* per cycle: y1 and y2 at the end of ph2, vin and the references in ph1
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let vin = v(inp) - v(inn)
let vref = v(vrefp) - v(vrefn)
echo warmup $&warmup window $&window > samples.txt
echo "cycle y1 y2 vin vref" >> samples.txt
let cycle = 0
while cycle < cycles
  let tend = tfirst + (cycle + 1)*tper - 2e-9
  let tmid = tfirst + cycle*tper + 25e-9
  let y1_at = -100
  let y2_at = -100
  let vin_at = -100
  let vref_at = -100
  meas tran y1_at find y1 at=$&tend
  meas tran y2_at find y2 at=$&tend
  meas tran vin_at find vin at=$&tmid
  meas tran vref_at find vref at=$&tmid
  if y1_at < -99 | y2_at < -99 | vin_at < -99 | vref_at < -99
    echo "error: no sample in cycle" $&cycle
    quit 1
  end
  echo $&cycle $&y1_at $&y2_at $&vin_at $&vref_at >> samples.txt
  let cycle = cycle + 1
end
rusage all
quit 0
.endc
.end
