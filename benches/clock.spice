clock: non-overlapping phases of clockgen and the dac select of dacsel

* supplies
vsupply vdd 0 {vdd}

* 16 MHz clock, 50% duty, 1 ns edges
vclk clk_drive 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_drive clk 50

xgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* switch gate loads
cph1 ph1 0 1.5p
cph1b ph1b 0 1.5p
cph2 ph2 0 1.5p
cph2b ph2b 0 1.5p
cph1d ph1d 0 1p
cph1db ph1db 0 1p
cph2d ph2d 0 1p
cph2db ph2db 0 1p

* decision flips 10 ns into ph1 of every other cycle
vq q_drive 0 pulse(0 {vdd} 140n 1n 1n 124n 250n)
vqb qb_drive 0 pulse({vdd} 0 140n 1n 1n 124n 250n)
rq q_drive q 50
rqb qb_drive qb 50

xsel q qb ph2d ph2db selp selpb seln selnb vdd 0 dacsel
cselp selp 0 0.2p
cselpb selpb 0 0.2p
cseln seln 0 0.2p
cselnb selnb 0 0.2p

.csparam supply={vdd}

.control
set num_threads=1
save v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(selp) v(selpb) v(seln) v(selnb) i(vsupply)
let period = 62.5e-9
let start = 5e-9
* keep the step limit at 10 ps: at 20 ps the run stops with a timestep too small error at a clk edge,
* and at 25 to 100 ps ph2_ns moves by 0.4 to 34 ps
* the last edge read is ph2 falling at the end of cycle 5, near 382 ns
tran 10p 395n 0 10p

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
set mid = $&half
set bottom = $&low
set top = $&high
* either select line
let sel = (v(selp) + v(seln) + abs(v(selp) - v(seln)))/2
let missing = 0

let ph1_ns = 1e3
let ph2_ns = 1e3
let gap_min_ns = 1e3
let gap_max_ns = -1e3
let delay_min_ns = 1e3
let delay_max_ns = -1e3
let skew_ns = 0
let edge_ns = 0
let sel_gap_ns = 1e3

* cycles 2 to 5, each window opens at the clk rising edge
let cycle = 2
repeat 4
  let ws = start + cycle*period

  * phase edges
  let f2 = -1
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let f2n = -1
  let f1d = -1
  let f2d = -1
  let r1d = -1
  let fsel = -1
  meas tran f2 when v(ph2)=$mid fall=1 td=$&ws
  meas tran r1 when v(ph1)=$mid rise=1 td=$&ws
  meas tran f1 when v(ph1)=$mid fall=1 td=$&ws
  meas tran r2 when v(ph2)=$mid rise=1 td=$&ws
  meas tran f1d when v(ph1d)=$mid fall=1 td=$&ws
  meas tran f2d when v(ph2d)=$mid fall=1 td=$&ws
  meas tran r1d when v(ph1d)=$mid rise=1 td=$&ws
  meas tran fsel when sel=$mid fall=1 td=$&ws
  let missing = missing + (f2 lt 0) + (r1 lt 0) + (f1 lt 0) + (r2 lt 0)
  let missing = missing + (f1d lt 0) + (f2d lt 0) + (r1d lt 0) + (fsel lt 0)
  let wn = r2 + 1e-9
  meas tran f2n when v(ph2)=$mid fall=1 td=$&wn
  let missing = missing + (f2n lt 0)

  let high1 = (f1 - r1)*1e9
  let high2 = (f2n - r2)*1e9
  let gap1 = (r2 - f1)*1e9
  let gap2 = (r1 - f2)*1e9
  let delay1 = (f1d - f1)*1e9
  let delay2 = (f2d - f2)*1e9
  let ph1_ns = min(ph1_ns, high1)
  let ph2_ns = min(ph2_ns, high2)
  let gap_min_ns = min(gap_min_ns, min(gap1, gap2))
  let gap_max_ns = max(gap_max_ns, max(gap1, gap2))
  let delay_min_ns = min(delay_min_ns, min(delay1, delay2))
  let delay_max_ns = max(delay_max_ns, max(delay1, delay2))
  let sel_gap_ns = min(sel_gap_ns, (r1d - fsel)*1e9)

  let cycle = cycle + 1
end

* complement alignment over cycles 2 to 5
let wa = start + 2*period
foreach name ph1 ph1d ph2 ph2d selp seln
  set comp = {$name}b
  let tr = -1
  let tf = -1
  let cr = -1
  let cf = -1
  meas tran tr when v($name)=$mid rise=1 td=$&wa
  meas tran cf when v($comp)=$mid fall=1 td=$&wa
  meas tran tf when v($name)=$mid fall=1 td=$&wa
  meas tran cr when v($comp)=$mid rise=1 td=$&wa
  let missing = missing + (tr lt 0) + (tf lt 0) + (cr lt 0) + (cf lt 0)
  let skew_ns = max(skew_ns, max(abs(tr - cf), abs(tf - cr))*1e9)
end

* 10 to 90% edges of the phase outputs
foreach name ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($name) val=$bottom rise=1 td=$&wa targ v($name) val=$top rise=1 td=$&wa
  meas tran fall_time trig v($name) val=$top fall=1 td=$&wa targ v($name) val=$bottom fall=1 td=$&wa
  let missing = missing + (rise_time le 0) + (fall_time le 0)
  let edge_ns = max(edge_ns, max(rise_time, fall_time)*1e9)
end

* supply current over one period
let idd = 1
let we = wa + period
meas tran idd avg i(vsupply) from=$&wa to=$&we
let missing = missing + (idd ge 0)
let idd_ua = -idd*1e6

if missing > 0
  echo "error: a crossing is missing"
  quit 1
end
print ph1_ns ph2_ns gap_min_ns gap_max_ns delay_min_ns delay_max_ns skew_ns edge_ns sel_gap_ns idd_ua
rusage all
quit 0
.endc
.end
