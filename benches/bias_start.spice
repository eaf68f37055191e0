bias cell start-up from a supply ramp

* supplies
Vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
Vheld vdd_held 0 {vdd}

* cell under test, started by the ramp
Xstart ib1 ib2 vdd_ramp 0 bias
Vsense1 ib1 load1 0
Vsense2 ib2 load2 0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* reference copy, held supply and forced start
* the kick goes straight into the core diode node, so it starts the copy even with its own start-up broken
Xforced fib1 fib2 vdd_held 0 bias
Vsense3 fib1 fload1 0
Vsense4 fib2 fload2 0
XL3 fload1 fload1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XL4 fload2 fload2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Iforce 0 xforced.nbias pwl(0 0 20n 0 30n 10u 200n 10u 210n 0)

.csparam tramp={tramp}

.control
set num_threads=1
let tstop = tramp + 20e-6
let tstep = tstop / 40000
save i(vsense1) i(vsense3) i(vramp) v(ib1) v(fib1)
tran $&tstep $&tstop 0 $&tstep

* error against the forced copy after the ramp
let error = abs(i(vsense1) - i(vsense3)) / (abs(i(vsense3)) + 1e-9)
let last = length(error) - 1
let error_end = error[last]
let outside = (error gt 0.02) * (time ge tramp)
let last_outside = vecmax(outside * time)
let ib1_ua = i(vsense1)[last] * 1e6
let idd_ua = -i(vramp)[last] * 1e6
print ib1_ua idd_ua error_end

* a cell that never comes within 2% reads the whole window after the ramp, a lower bound
* an invalid test reads false here, so only a finished run can reach a value
let window_us = (tstop - tramp) * 1e6
let ready_us = window_us
if error_end < 0.02
  if last_outside > 0
    let ready_us = (last_outside - tramp) * 1e6
  else
    let ready_us = 0
  end
else
  echo "ready_us not reached in the window"
end
print ready_us window_us
rusage all
.endc
.end
