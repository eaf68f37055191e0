ota_ac: open-loop differential gain of the ota with the ph2 load of integ1

* supply, bias and references
vsupply vdd 0 {vdd}
iib vdd ib 10u
vcmo_src vcmo_ladder 0 0.8
rcmo vcmo_ladder vcmo 50k
vcmi_src vcmi_ladder 0 1.0
rcmi vcmi_ladder vcmi 50k

* phases frozen in ph2
vph1 ph1_drive 0 0
vph1b ph1b_drive 0 {vdd}
vph2 ph2_drive 0 {vdd}
vph2b ph2b_drive 0 0
rph1 ph1_drive ph1 50
rph1b ph1b_drive ph1b 50
rph2 ph2_drive ph2 50
rph2b ph2b_drive ph2b 50

xdut inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b vdd 0 ota

* differential drive
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1

* dc path from each output to the opposite input
* the inductors are open above a few hertz, so the loop only sets the operating point
eholdp holdp vcmi outn outp 0.5
eholdn holdn vcmi outp outn 0.5
lholdp holdp inp 1e6
lholdn holdn inn 1e6

* common-mode servo into the cmfb node
* in a frozen phase the cmfb node sees only capacitors, so its dc level is set here
bservo servo 0 v = max(0, min({vdd}, 0.6 + 20*((v(outp)+v(outn))/2 - 0.8)))
lservo servo xdut.cmfb 1e6

* ph2 load of integ1
cip outp vgp 1p
cin outn vgn 1p
csfp vgp 0 1p
csfn vgn 0 1p
rvgp vgp 0 1g
rvgn vgn 0 1g
cloadp outp 0 0.25p
cloadn outn 0 0.25p

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
let out_diff = v(outp) - v(outn)
let supply_ua = -i(vsupply)*1e6
print out_cm in_cm out_diff supply_ua
let fail = 0
if abs(out_cm - 0.8) > 0.05
  echo "error: output common mode off target"
  let fail = 1
end
if abs(in_cm - 1.0) > 0.05
  echo "error: input common mode off target"
  let fail = 1
end
if abs(out_diff) > 0.05
  echo "error: differential output off target"
  let fail = 1
end
if fail > 0
  quit 1
end

ac dec 20 1k 1G
let gain = db(v(outp) - v(outn))
let ugf = 0
meas ac gain_db find gain at=1e3
meas ac ugf when gain=0
if ugf <= 0
  echo "error: no unity-gain crossing"
  quit 1
end
let ugf_mhz = ugf/1e6
print gain_db ugf_mhz
quit 0
.endc
.end
