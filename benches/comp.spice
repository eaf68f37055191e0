comp: comparator decision at 10 mV overdrive, driven from the second integrator after a 0.5 V step

* supplies, the comparator on its own source
vsupply vdd 0 {vdd}
vcomp vdd_comp 0 {vdd}

* references, bias and clocks as in the modulator
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n
xladder vrefp vrefn vcmo vcmi 0 refladder
xbias ib1 ib2 vdd 0 bias
.param tper=62.5n
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* first integrator output of cycle k, set in the middle of ph2 of the cycle before
* y2 starts at +0.1 V and alternates with y1 = 0 until cycle 5 parks it near -0.49 V,
* then cycle 6 steps it by +0.5 V to +10 mV; step5 and step6 are tuned below
.param step5=-0.38 step6=0.2
.func input(k) {k == 5 ? step5 : (k == 6 ? step6 : 0)}
by1p y1p_raw 0 v = 0.8 + 0.5*input(floor((time + 15n)/tper) + 1)
by1n y1n_raw 0 v = 0.8 - 0.5*input(floor((time + 15n)/tper) + 1)
ry1p_edge y1p_raw y1p_src 50
ry1n_edge y1n_raw y1n_src 50
cy1p_edge y1p_src 0 20p
cy1n_edge y1n_src 0 20p
ry1p y1p_src y1p 500
ry1n y1n_src y1n 500

* second integrator with the resonator's side of the first as its load
xint2 y1p y1n vrefp vrefn y2p y2n vcmo vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2
xload vcmo vcmo vrefp vrefn y2n y2p vcmo vcmo vcmi vcmi vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1_net

* comparator and dac select, clocked as sdm clocks them, closing the loop of the second integrator
xcmp y2p y2n ph2db dout qb vdd_comp 0 comparator
xdac dout qb ph2d ph2db selp selpb seln selnb vdd 0 dacsel
cdout dout 0 50f

* known start, y2 at +0.1 V and the latch at +1
.ic v(xint2.vgp)=0.9 v(xint2.vgn)=0.9 v(y2p)=0.85 v(y2n)=0.75 v(dout)={vdd} v(qb)=0

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

.csparam tper={tper}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(clk) v(ph1) v(ph2) v(ph2db) v(dout) v(qb) v(y2p) v(y2n) i(vcomp)

* ph2 of cycle k ends at fall k + 1, since ph2 is high in the operating point
let step5 = -0.38
let step6 = 0.2
let target5 = -0.49
let target6 = 0.01
let pass = 0
let tuned = 0
while pass lt 4
  tran 50p 500n 0 50p
  let y2 = v(y2p) - v(y2n)
  let lend5 = -10
  let lend6 = -10
  meas tran ph2end5 when v(ph2)=$&vhalf fall=6
  meas tran ph2end6 when v(ph2)=$&vhalf fall=7
  meas tran lend5 find y2 at=$&ph2end5
  meas tran lend6 find y2 at=$&ph2end6
  if lend5 lt -5 or lend6 lt -5
    echo "error: no level of y2 at the end of ph2"
    quit 1
  end
  print lend5 lend6
  if abs(lend6 - target6) lt 0.5e-3 and abs(lend5 - target5) lt 10e-3
    let tuned = 1
    break
  end

  * y2 moves by about half of y1, so each miss is taken back twice over
  let step6 = step6 + 2*(target6 - lend6) - 2*(target5 - lend5)
  let step5 = step5 + 2*(target5 - lend5)
  alterparam step5 = $&step5
  alterparam step6 = $&step6
  reset
  let pass = pass + 1
end
if tuned eq 0
  echo "error: y2 did not reach 10 mV at the end of the measured ph2"
  quit 1
end
let overdrive_mv = lend6*1e3
let step_v = lend6 - lend5
print overdrive_mv step_v
if abs(step_v - 0.5) gt 0.05
  echo "error: the measured ph2 did not step y2 by 0.5 V"
  quit 1
end

* the measured decision, from the comparator clock to the later of q and qb
let tfrom = ph2end6 - 1e-9
let tclk = -1
let tq = -1
let tqb = -1
meas tran tclk when v(ph2db)=$&vhalf rise=1 td=$&tfrom
meas tran tq when v(dout)=$&vhalf rise=1 td=$&tclk
meas tran tqb when v(qb)=$&vhalf fall=1 td=$&tclk
if tclk lt 0
  echo "error: no comparator clock after the measured ph2"
  quit 1
end

* y2 1 ns after the clock, printed whether or not the decision comes
let t1ns = tclk + 1e-9
let l1ns = -10
meas tran l1ns find y2 at=$&t1ns
let y2_shift_1ns_mv = (l1ns - lend6)*1e3
print y2_shift_1ns_mv
if tq lt tclk or tqb lt tclk
  echo "error: no +1 decision on the measured +10 mV"
  quit 1
end
let tdecide = max(tq, tqb)
if tdecide gt tclk + 25e-9
  echo "error: decision after the end of the evaluation"
  quit 1
end
let decide_ns = (tdecide - tclk)*1e9

* y2 from the end of ph2 to the decision
let ldecide = -10
meas tran ldecide find y2 at=$&tdecide
let y2_shift_mv = abs(ldecide - lend6)*1e3

* decisions read late in ph2 of cycles 2 to 8: -1 +1 -1 +1 -1 +1 -1
let cycle = 2
let fail = 0
while cycle le 8
  let tread = (cycle - 1)*tper + 50e-9
  let lev = -10
  meas tran lev find v(dout) at=$&tread
  let want = (cycle - 2*floor(cycle/2)) gt 0.5
  if lev lt -1
    echo "error: no decision in cycle $&cycle"
    let fail = 1
  else
    if (lev gt vhalf) ne want
      echo "error: wrong decision in cycle $&cycle, dout = $&lev"
      let fail = 1
    end
  end
  let cycle = cycle + 1
end
if fail gt 0
  quit 1
end

* comparator supply current over the measured period
let iavg = 1
let tperiod = tclk + tper
meas tran iavg avg i(vcomp) from=$&tclk to=$&tperiod
if iavg ge 0
  echo "error: no supply current average"
  quit 1
end
let idd_ua = -iavg*1e6

print decide_ns y2_shift_mv idd_ua
rusage all
quit 0
.endc
.end
