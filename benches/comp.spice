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
* then cycle 6 steps it by +0.5 V to its measured level, all mirrored for a negative
* level; step5 and step6 are tuned below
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

* known start, y2 at +0.1 V and the latch at +1, both mirrored for a negative case
.param sense=1
.ic v(xint2.vgp)=0.9 v(xint2.vgn)=0.9 v(y2p)={0.8 + 0.05*sense} v(y2n)={0.8 - 0.05*sense}
+ v(dout)={vdd*(1 + sense)/2} v(qb)={vdd*(1 - sense)/2}

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

.csparam tper={tper}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(clk) v(ph1) v(ph1d) v(ph2) v(ph2db) v(dout) v(qb) v(y2p) v(y2n) i(vcomp)

* three cases, each a 0.5 V step of y2 in the measured ph2 against the decision before it
* 10 mV for the decision time, then +0.1 and -0.1 mV for the window before ph1 loads y2
let targets5 = vector(3)
let targets6 = vector(3)
let tolerances = vector(3)
let targets5[0] = -0.49
let targets6[0] = 0.01
let tolerances[0] = 0.5e-3
let targets5[1] = -0.4999
let targets6[1] = 0.0001
let tolerances[1] = 70e-6
let targets5[2] = 0.4999
let targets6[2] = -0.0001
let tolerances[2] = 70e-6
let shifts = vector(3)
let margins = vector(3)
let decides = vector(3)
let overdrives = vector(3)
let currents = vector(2)
* the tuned steps live in vectors made before the first tran, because a plain let
* inside the loop makes a new vector in each tran's plot
let steps = vector(2)
let steps[0] = -0.38
let steps[1] = 0.2

let case = 0
while case lt 3
  let target5 = targets5[case]
  let target6 = targets6[case]
  * each case starts from the steps of the case before, mirrored where the sign changes
  let sense = 2*(target6 gt 0) - 1
  if case gt 0
    let flip = sense*(2*(targets6[case - 1] gt 0) - 1)
    if flip gt 0
      let steps[0] = steps[0] + 2*(target5 - targets5[case - 1])
      let steps[1] = steps[1] + 2*(target6 - targets6[case - 1]) - 2*(target5 - targets5[case - 1])
    else
      let steps[0] = -steps[0]
      let steps[1] = -steps[1]
    end
  end
  let step5 = steps[0]
  let step6 = steps[1]
  alterparam sense = $&sense
  alterparam step5 = $&step5
  alterparam step6 = $&step6
  reset

  * ph2 of cycle k ends at fall k + 1, since ph2 is high in the operating point
  let pass = 0
  let tuned = 0
  while pass lt 8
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
    if abs(lend6 - target6) lt tolerances[case] and abs(lend5 - target5) lt 10e-3
      let tuned = 1
      break
    end

    * y2 moves by about half of y1, so the first miss is taken back twice over and
    * later ones with less, because at ff_cold y2 at the end of ph2 jumps by about
    * 0.12 mV between neighbouring steps, which a full correction of 0.1 mV straddles
    let gain = 2 - (pass gt 0) - 0.5*(pass gt 1)
    let steps[1] = steps[1] + gain*(target6 - lend6) - gain*(target5 - lend5)
    let steps[0] = steps[0] + gain*(target5 - lend5)
    let step5 = steps[0]
    let step6 = steps[1]
    alterparam step5 = $&step5
    alterparam step6 = $&step6
    reset
    let pass = pass + 1
  end
  if tuned eq 0
    echo "error: y2 did not reach its level at the end of the measured ph2"
    quit 1
  end
  let step_v = abs(lend6 - lend5)
  if abs(step_v - 0.5) gt 0.05
    echo "error: the measured ph2 did not step y2 by 0.5 V"
    quit 1
  end
  let overdrives[case] = lend6*1e3

  * from the comparator clock to the later of q and qb, in the direction of y2
  let tfrom = ph2end6 - 1e-9
  let tclk = -1
  let tq = -1
  let tqb = -1
  let tload = -1
  meas tran tclk when v(ph2db)=$&vhalf rise=1 td=$&tfrom
  if tclk lt 0
    echo "error: no comparator clock after the measured ph2"
    quit 1
  end
  if target6 gt 0
    meas tran tq when v(dout)=$&vhalf rise=1 td=$&tclk
    meas tran tqb when v(qb)=$&vhalf fall=1 td=$&tclk
  else
    meas tran tq when v(dout)=$&vhalf fall=1 td=$&tclk
    meas tran tqb when v(qb)=$&vhalf rise=1 td=$&tclk
  end
  if tq lt tclk or tqb lt tclk
    echo "error: the comparator did not follow y2 at the end of the measured ph2"
    quit 1
  end
  let tdecide = max(tq, tqb)
  if tdecide gt tclk + 25e-9
    echo "error: decision after the end of the evaluation"
    quit 1
  end
  let decides[case] = (tdecide - tclk)*1e9

  * y2 from the end of ph2 to the decision, and the time left before ph1d switches
  * the resonator's Cg onto y2, the first switch that loads it (integ2's hold load
  * follows on hold, a gate delay after ph1d)
  let ldecide = -10
  meas tran ldecide find y2 at=$&tdecide
  let shifts[case] = abs(ldecide - lend6)*1e3
  meas tran tload when v(ph1d)=$&vhalf rise=1 td=$&tclk
  if tload lt tclk
    echo "error: no ph1d after the comparator clock"
    quit 1
  end
  let margins[case] = (tload - tdecide)*1e9

  * decisions read late in ph2 of cycles 2 to 8, alternating up to the measured one
  let cycle = 2
  let fail = 0
  while cycle le 8
    let tread = (cycle - 1)*tper + 50e-9
    let lev = -10
    meas tran lev find v(dout) at=$&tread
    let want = (cycle - 2*floor(cycle/2)) gt 0.5
    if target6 lt 0
      let want = 1 - want
    end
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

  * comparator supply current over the measured period, 10 mV case
  if case eq 0
    let iavg = 1
    let tperiod = tclk + tper
    meas tran iavg avg i(vcomp) from=$&tclk to=$&tperiod
    if iavg ge 0
      echo "error: no supply current average"
      quit 1
    end
    let currents[0] = -iavg*1e6
  end
  let case = case + 1
end

let overdrive_mv = overdrives[0]
let idd_ua = currents[0]
let decide_ns = decides[0]
let y2_shift_10mv_mv = shifts[0]
let overdrive_p_mv = overdrives[1]
let overdrive_n_mv = overdrives[2]
let decide_p_ns = decides[1]
let decide_n_ns = decides[2]
let y2_shift_p_mv = shifts[1]
let y2_shift_n_mv = shifts[2]
let margin_p_ns = margins[1]
let margin_n_ns = margins[2]
let y2_shift_mv = max(y2_shift_p_mv, y2_shift_n_mv)
let window_margin_ns = min(margin_p_ns, margin_n_ns)
print overdrive_mv decide_ns y2_shift_10mv_mv idd_ua
print overdrive_p_mv overdrive_n_mv decide_p_ns decide_n_ns
print y2_shift_p_mv y2_shift_n_mv margin_p_ns margin_n_ns
print y2_shift_mv window_margin_ns
rusage all
quit 0
.endc
.end
