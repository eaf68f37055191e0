tgate_dc: on-resistance of the switch over the signal range, off leakage and gate charge

vsupply vdd 0 {vdd}

* switch on
von on_drive 0 {vdd}
vonb onb_drive 0 0
ron on_drive on 50
ronb onb_drive onb 50

* 10 mV across the switch, centred on the swept level
vlevel level 0 dc 1.0
vhigh a_force level dc 0.005
vsense a_force a dc 0
vlow level b dc 0.005

Xdut a b on onb vdd 0 tgate

* switch off, 1.0 V from a_off to b_off
voff on_off_drive 0 0
voffb onb_off_drive 0 {vdd}
roff on_off_drive on_off 50
roffb onb_off_drive onb_off 50
vlow_off low_off 0 dc 0.2
vacross a_off low_off dc 1.0
vsense_off b_off low_off dc 0

Xoff a_off b_off on_off onb_off vdd 0 tgate

* gate charge, both ends held at one level while on and onb swing together
vhold_low hold_low 0 dc 0.2
vhold_mid hold_mid 0 dc 1.0
vhold_high hold_high 0 dc 1.4
vgate_low gate_low 0 pwl(0 0 1n 0 1.2n {vdd})
vgate_mid gate_mid 0 pwl(0 0 1n 0 1.2n {vdd})
vgate_high gate_high 0 pwl(0 0 1n 0 1.2n {vdd})
vgateb_low gateb_low 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vgateb_mid gateb_mid 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vgateb_high gateb_high 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rgate_low gate_low on_low 50
rgate_mid gate_mid on_mid 50
rgate_high gate_high on_high 50
rgateb_low gateb_low onb_low 50
rgateb_mid gateb_mid onb_mid 50
rgateb_high gateb_high onb_high 50

Xgate_low hold_low hold_low on_low onb_low vdd 0 tgate
Xgate_mid hold_mid hold_mid on_mid onb_mid vdd 0 tgate
Xgate_high hold_high hold_high on_high onb_high vdd 0 tgate

.control
set num_threads=1

* on-resistance sweep
dc vlevel 0.2 1.4 0.05
let r_max_ohm = -1
let r_max_level_v = -1
let r_vcmi_ohm = -1
if length(v(level)) = 25
  if vecmin(i(vsense)) > 0
    let r = 0.01 / i(vsense)
    let r_max_ohm = vecmax(r)
    let r_max_level_v = vecmax((r ge r_max_ohm) * v(level))
    meas dc r_vcmi_ohm find r at=1.0
  end
end
if r_max_ohm <= 0
  echo "error: on-resistance sweep incomplete or current not positive"
  quit 1
end
if r_vcmi_ohm <= 0
  echo "error: no on-resistance at 1.0 V"
  quit 1
end
print r_max_ohm r_max_level_v r_vcmi_ohm

* off leakage with both ends inside the 0.2 to 1.4 V range
dc vlow_off 0.2 0.4 0.05
let ioff_pa = -1
if length(v(low_off)) = 5
  let ioff_pa = vecmax(abs(i(vsense_off))) * 1e12
end
if ioff_pa < 0
  echo "error: off leakage sweep incomplete"
  quit 1
end
print ioff_pa

* gate charge for one full swing, divided by that swing, highest of the three levels
tran 5p 3n
let cg_on_ff = -1
let cg_onb_ff = -1
let measured = 0
let last = length(time) - 1
if time[last] >= 3e-9
  foreach side low mid high
    let swing_on = v(on_$side)[last] - v(on_$side)[0]
    let swing_onb = v(onb_$side)[0] - v(onb_$side)[last]
    if swing_on > 1.5
      if swing_onb > 1.5
        let charge_on = integ(-i(vgate_$side))
        let charge_onb = integ(i(vgateb_$side))
        let c_on = charge_on[last] / swing_on * 1e15
        let c_onb = charge_onb[last] / swing_onb * 1e15
        if c_on > 0
          if c_onb > 0
            let measured = measured + 1
          end
        end
        if c_on > cg_on_ff
          let cg_on_ff = c_on
        end
        if c_onb > cg_onb_ff
          let cg_onb_ff = c_onb
        end
      end
    end
  end
end
if measured < 3
  echo "error: gate charge not measured at every level"
  quit 1
end
print cg_on_ff cg_onb_ff
rusage all
quit 0
.endc
.end
