comp: comparator decision at 10 mV overdrive after an opposite decision

* supply, the comparator alone on its own source
vcomp vdd_comp 0 {vdd}

* clk as ph1, 16 MHz, 1 ns edges, high about 30 ns
vclk clk_drive 0 pulse(0 {vdd} 10n 1n 1n 29n 62.5n)
rclk clk_drive clk 50

* differential input around 0.8 V, changed in the middle of each low phase
* evaluations: -10 mV, +10 mV (measured), -10 mV, +0.9 V, -0.9 V
vinp inp_drive 0 pwl(0 0.795 49n 0.795 50n 0.805 111.5n 0.805 112.5n 0.795 174n 0.795 175n 1.25 236.5n 1.25 237.5n 0.35)
vinn inn_drive 0 pwl(0 0.805 49n 0.805 50n 0.795 111.5n 0.795 112.5n 0.805 174n 0.805 175n 0.35 236.5n 0.35 237.5n 1.25)

* source impedance of the held second integrator output with its load
* 2 kohm and 0.3 pF per side are estimates until the integrator is built
rsp inp_drive inp 2k
rsn inn_drive inn 2k
cinp inp 0 0.3p
cinn inn 0 0.3p

xdut inp inn clk q qb vdd_comp 0 comparator

* output load
* dac select on its own supply, ph2d held high as the heavier load on q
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

* known start: q high, as left by a +1 decision
.ic v(q)={vdd} v(qb)=0

.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(clk) v(q) v(qb) v(inp) v(inn) i(vcomp)
tran 10p 320n 0 10p

let period = 62.5e-9

* side of q before each next evaluation
* expected: low, high, low, high, low
let expect = 0*vector(5)
let expect[1] = 1
let expect[3] = 1
let k = 0
let fail = 0
while k lt 5
  let tsample = 60.5e-9 + k*period
  let number = k + 1
  let qend = -1
  let qbend = -1
  meas tran qend find v(q) at=$&tsample
  meas tran qbend find v(qb) at=$&tsample
  if qend lt 0 or qbend lt 0
    echo "error: no output value after evaluation $&number"
    let fail = 1
  else
    let qhigh = qend gt vhalf
    let qbhigh = qbend gt vhalf
    if qhigh ne expect[k] or qbhigh eq expect[k]
      echo "error: wrong output after evaluation $&number, q = $&qend, qb = $&qbend"
      let fail = 1
    end
  end
  let k = k + 1
end
if fail gt 0
  quit 1
end

* decision of the measured evaluation, the first move of q or qb
let tclk = -1
let tq = -1
let tqb = -1
meas tran tclk when v(clk)=$&vhalf rise=2
meas tran tq when v(q)=$&vhalf td=$&tclk cross=1
meas tran tqb when v(qb)=$&vhalf td=$&tclk cross=1
if tclk lt 0 or tq lt tclk or tqb lt tclk
  echo "error: no decision in the measured evaluation"
  quit 1
end
let tfirst = min(tq, tqb)
if tfirst gt tclk + 29e-9
  echo "error: decision after the end of the evaluation"
  quit 1
end
let decide_ns = (tfirst - tclk)*1e9

* decision back to -1
let tclkback = -1
let tqback = -1
let tqbback = -1
meas tran tclkback when v(clk)=$&vhalf rise=3
meas tran tqback when v(q)=$&vhalf td=$&tclkback cross=1
meas tran tqbback when v(qb)=$&vhalf td=$&tclkback cross=1
if tclkback lt 0 or tqback lt tclkback or tqbback lt tclkback
  echo "error: no decision back to -1"
  quit 1
end
let back_ns = (min(tqback, tqbback) - tclkback)*1e9

* supply current over the measured period
let iavg = 1
let tperiod = tclk + period
meas tran iavg avg i(vcomp) from=$&tclk to=$&tperiod
if iavg ge 0
  echo "error: no supply current average"
  quit 1
end
let idd_ua = -iavg*1e6

print decide_ns back_ns idd_ua
quit 0
.endc
.end
