ota_ac: open-loop differential gain of the ota with the ph2 load of integ1

* supply, bias from the bias cell and references from the ladder
vsupply vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n
xladder vrefp vrefn vcmo vcmi 0 refladder
xbias ib ib_spare vdd 0 bias
xspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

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

* dc path from the outputs to the inputs, open above a few hertz
* vtarget sets the differential output at which the gain is read
vtarget target 0 0
eholdp holdp vcmi target outdiff 0.5
eholdn holdn vcmi outdiff target 0.5
eoutdiff outdiff 0 outp outn 1
lholdp holdp inp 1e6
lholdn holdn inn 1e6

* common-mode servo into the cmfb node
* in a frozen phase the cmfb node sees only capacitors, so its dc level is set here
bservo servo 0 v = max(0, min({vdd}, 0.6 + 20*((v(outp)+v(outn))/2 - v(vcmo))))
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
let in_diff_mv = (v(inp) - v(inn))*1000
let cmfb_v = v(xdut.cmfb)
let cmref_v = v(xdut.cmref)
let vcmo_v = v(vcmo)
let vcmi_v = v(vcmi)
let supply_ua = -i(vsupply)*1e6
print out_cm in_cm out_diff in_diff_mv cmfb_v cmref_v vcmo_v vcmi_v supply_ua
let fail = 0
if abs(out_cm - vcmo_v) > 0.05
  echo "error: output common mode off target"
  let fail = 1
end
if abs(in_cm - vcmi_v) > 0.05
  echo "error: input common mode off target"
  let fail = 1
end
if abs(out_diff) > 0.05
  echo "error: differential output off target"
  let fail = 1
end
* the servo pins the output common mode, so the cmfb check is on the gate voltage it needs
if abs(cmfb_v - cmref_v) > 0.05
  echo "error: cmfb gate voltage off the cmfb reference"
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

* gain over the swing, the dc path set to each differential output
* results go to the const plot, because every analysis opens a plot of its own
setplot const
let gains = vector(4)
let slot = 0
foreach level -1.1 -0.55 0.55 1.1
  alter vtarget dc = $level
  op
  let reached = v(outp) - v(outn)
  if abs(reached - $level) > 0.05
    echo "error: differential output not reached at" $level
    quit 1
  end
  ac dec 20 1k 10k
  let point_gain = -1000
  let swing_gain = db(v(outp) - v(outn))
  meas ac point_gain find swing_gain at=1e3
  if point_gain < -999
    echo "error: no gain at" $level
    quit 1
  end
  let gains[slot] = point_gain
  let slot = slot + 1
end
setplot const
let gain_m110_db = gains[0]
let gain_m055_db = gains[1]
let gain_p055_db = gains[2]
let gain_p110_db = gains[3]
let gain_swing_db = vecmin(gains)
if slot < 4
  echo "error: the swing points are not all measured"
  quit 1
end
print gain_m110_db gain_m055_db gain_p055_db gain_p110_db gain_swing_db
rusage all
quit 0
.endc
.end
