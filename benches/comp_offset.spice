comp_offset: comparator input offset, with y2 from the second integrator tracking the threshold

* The comparator is placed first, so that a mismatch sample draws its devices before
* those of any other cell.
xcmp y2p y2n ph2db dout qb vdd_comp 0 comparator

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

* staircase that y2 follows, stepped against each decision
* steps of 3.2 mV reach +-22 mV, then three halvings end at 0.4 mV, so that the
* last levels read as -1 and +1 are at most 0.5 mV apart
.param coarse=7 cycles=16 window=6
* a parameter can reach the expression a little above its value (7 as 7 + 9e-16),
* so each bound on the cycle sits half a cycle below
.func ystep(k) {k < coarse - 0.5 ? 3.2e-3 : (k < coarse + 0.5 ? 1.6e-3 : (k < coarse + 1.5 ? 0.8e-3 : 0.4e-3))}
.func decision() {min(max((v(dout) - v(qb))/vdd, -1), 1)}

* each step is taken in a window of ph1 after the decision has settled, and cycle k
* runs from the middle of one ph2 to the middle of the next
.param twin=14n
vstepping stepping 0 pulse(0 1 6n 1n 1n {twin - 1n} {tper})
bstair 0 stair i = -1n*ystep(floor((time + 14.5n)/tper))*decision()*v(stepping)/twin
cstair stair 0 1n

* input in place of y1
* -(vrefp - vrefn) cancels the held feedback, and twice the distance from y2 to the
* staircase, read in ph1, takes y2 to the staircase in the next ph2 (a2 is near 0.5).
* y2's own drift, a few mV a cycle with the ota's offset, shifts every level alike.
by1p y1p_raw 0 v = 0.8 + 0.5*({vrefn - vrefp} + 2*(v(stair) - v(y2p) + v(y2n)))
by1n y1n_raw 0 v = 0.8 - 0.5*({vrefn - vrefp} + 2*(v(stair) - v(y2p) + v(y2n)))
ry1p_edge y1p_raw y1p_src 50
ry1n_edge y1n_raw y1n_src 50
cy1p_edge y1p_src 0 20p
cy1n_edge y1n_src 0 20p
ry1p y1p_src y1p 500
ry1n y1n_src y1n 500

* feedback of the second integrator held at -1
vq q_src 0 0
vqb qb_src 0 {vdd}
rq q_src q 50
rqb qb_src qb_held 50
xdac q qb_held ph2d ph2db selp selpb seln selnb vdd 0 dacsel

xint2 y1p y1n vrefp vrefn y2p y2n vcmo vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2

* comparator load, a dac select and its eight reference switches
xsel dout qb ph2d ph2db dselp dselpb dseln dselnb vdd 0 dacsel
vlevel level 0 0.8
xsw1 level sw1 dselp dselpb vdd 0 tgate
xsw2 level sw2 dselp dselpb vdd 0 tgate
xsw3 level sw3 dselp dselpb vdd 0 tgate
xsw4 level sw4 dselp dselpb vdd 0 tgate
xsw5 level sw5 dseln dselnb vdd 0 tgate
xsw6 level sw6 dseln dselnb vdd 0 tgate
xsw7 level sw7 dseln dselnb vdd 0 tgate
xsw8 level sw8 dseln dselnb vdd 0 tgate
cdout dout 0 50f

* known start, y2 and the staircase at zero and the latch at -1
.ic v(xint2.vgp)=0.9 v(xint2.vgn)=0.9 v(y2p)=0.8 v(y2n)=0.8 v(stair)=0
+ v(dout)=0 v(qb)={vdd}

.include $ROOT/spice/integ2.spice

.csparam tper={tper}
.csparam cycles={cycles}
.csparam window={window}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(y2p) v(y2n) v(ph2) v(dout) v(qb)
let tstop = cycles*tper
* the step limit of the former staircase deck, whose decisions went wrong at 0.2 ns
tran 50p $&tstop 0 100p

* y2 at the end of each ph2, and the decision read in the middle of the next ph1
* The comparator's clock comes 0.7 ns after ph2 falls, while the opening switches of ph2
* move y2 by up to 0.7 mV for about 2 ns, so the settled level at the end of ph2 is
* taken, which is also the level that the model's y2 stands for.
let y2 = v(y2p) - v(y2n)
let levels = vector(cycles)
let highs = vector(cycles)
let k = 0
while k lt cycles
  let edge = k + 1
  let tend = -1
  let y2_at = -10
  let q_at = -10
  let qb_at = -10
  meas tran tend when v(ph2)=$&vhalf fall=$&edge
  if tend lt 0
    echo "error: no end of ph2 before decision" $&k
    quit 1
  end
  let tread = tend + tper/2
  meas tran y2_at find y2 at=$&tend
  meas tran q_at find v(dout) at=$&tread
  meas tran qb_at find v(qb) at=$&tread
  if y2_at lt -5 or q_at lt -5 or qb_at lt -5
    echo "error: no sample of decision" $&k
    quit 1
  end
  let high = q_at gt vhalf
  if high eq (qb_at gt vhalf)
    echo "error: q and qb agree after decision" $&k
    quit 1
  end
  let levels[k] = y2_at
  let highs[k] = high
  echo "decision" $&k $&y2_at $&high
  let k = k + 1
end

* threshold between the highest level read as -1 and the lowest read as +1 of the last decisions
let low_v = -1
let high_v = 1
let lows = 0
let ups = 0
let k = cycles - window
while k lt cycles
  if highs[k] eq 1
    let ups = ups + 1
    if levels[k] lt high_v
      let high_v = levels[k]
    end
  else
    let lows = lows + 1
    if levels[k] gt low_v
      let low_v = levels[k]
    end
  end
  let k = k + 1
end
if ups eq 0
  echo "error: -1 on every level, so the offset is above the range"
  quit 1
end
if lows eq 0
  echo "error: +1 on every level, so the offset is below the range"
  quit 1
end
let band_v = high_v - low_v
if abs(band_v) gt 0.5e-3
  echo "error: the levels around the threshold are more than 0.5 mV apart"
  quit 1
end
let offset_v = (low_v + high_v)/2
if abs(offset_v) gt 20e-3
  echo "error: the offset is outside +-20 mV"
  quit 1
end
print lows ups low_v high_v band_v offset_v
rusage all
quit 0
.endc
.end
