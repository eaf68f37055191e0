comp_offset: comparator input offset from a slow staircase over +-20 mV at 16 MHz

* supply, the comparator alone on its own source
vcomp vdd_comp 0 {vdd}

* clk as ph1, 16 MHz, 1 ns edges, high about 30 ns
.param tfirst=100n tper=62.5n steps=81
vclk clk_drive 0 pulse(0 {vdd} {tfirst} 1n 1n 29n {tper})
rclk clk_drive clk 50

* differential input of evaluation k, -20 mV + 0.5 mV k around 0.8 V
* each level is set 16 ns before its clk edge, in the low phase
.func level(k) {-0.02 + 0.04*min(max(k, 0), steps - 1)/(steps - 1)}
binp inp_raw 0 v = 0.8 + 0.5*level(floor((time - tfirst + 16n)/tper))
binn inn_raw 0 v = 0.8 - 0.5*level(floor((time - tfirst + 16n)/tper))
rinp_edge inp_raw inp_drive 50
rinn_edge inn_raw inn_drive 50
cinp_edge inp_drive 0 20p
cinn_edge inn_drive 0 20p

* source impedance of the held second integrator output, as in comp
rsp inp_drive inp 2k
rsn inn_drive inn 2k
cinp inp 0 0.3p
cinn inn 0 0.3p

xdut inp inn clk q qb vdd_comp 0 comparator

* output load, the dac select with ph2d held high
vsel vdd_sel 0 {vdd}
vph2d ph2d 0 {vdd}
vph2db ph2db 0 0
xsel q qb ph2d ph2db selp selpb seln selnb vdd_sel 0 dacsel
vlevel level 0 0.8
xsw1 level sw1 selp selpb vdd_sel 0 tgate
xsw2 level sw2 selp selpb vdd_sel 0 tgate
xsw3 level sw3 selp selpb vdd_sel 0 tgate
xsw4 level sw4 selp selpb vdd_sel 0 tgate
xsw5 level sw5 seln selnb vdd_sel 0 tgate
xsw6 level sw6 seln selnb vdd_sel 0 tgate
xsw7 level sw7 seln selnb vdd_sel 0 tgate
xsw8 level sw8 seln selnb vdd_sel 0 tgate
cdout q 0 50f

* known start: q low, as left by a -1 decision, which the first level also gives
.ic v(q)=0 v(qb)={vdd}

.csparam tfirst={tfirst}
.csparam tper={tper}
.csparam steps={steps}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(q) v(qb) v(inp) v(inn)
let tstop = tfirst + steps*tper
* at a 0.2 ns step limit evaluations at ff_cold up to 15 mV from the threshold come out wrong, so 0.1 ns
tran 50p $&tstop 0 100p

* decision of evaluation k on q just before the next clk edge, input at its own edge
let vin = v(inp) - v(inn)
let last_low = -1
let first_high = -1
let changes = 0
let previous = 0
let k = 0
while k lt steps
  let tedge = tfirst + k*tper
  let tread = tedge + tper - 2e-9
  let q_at = -1
  let qb_at = -1
  let vin_at = -1
  meas tran q_at find v(q) at=$&tread
  meas tran qb_at find v(qb) at=$&tread
  meas tran vin_at find vin at=$&tedge
  if q_at lt -0.5 or qb_at lt -0.5 or vin_at lt -0.5
    echo "error: no sample in evaluation" $&k
    quit 1
  end
  let high = q_at gt vhalf
  if high eq (qb_at gt vhalf)
    echo "error: q and qb agree after evaluation" $&k
    quit 1
  end
  if k eq 0 and high eq 1
    echo "error: +1 at the lowest input, so the offset is below the ramp"
    quit 1
  end
  if k eq steps - 1 and high eq 0
    echo "error: -1 at the highest input, so the offset is above the ramp"
    quit 1
  end
  if k gt 0 and high ne previous
    let changes = changes + 1
  end
  if high eq 1 and first_high lt 0
    let first_high = k
    let vin_high = vin_at
  end
  if high eq 0
    let last_low = k
    let vin_low = vin_at
  end
  let previous = high
  let k = k + 1
end

* a noiseless run can still change more than once near the threshold, so the middle of the band is taken
let offset_v = (vin_low + vin_high)/2
print first_high last_low changes offset_v
rusage all
quit 0
.endc
.end
