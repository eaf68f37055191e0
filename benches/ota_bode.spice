ota_bode: open-loop differential gain and phase of the ota with the ph2 load of integ1, 1 kHz to 1 GHz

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
let phase = 180/pi*cph(v(outp) - v(outn))

* both start out of range, because a failed meas keeps the old value
let gain_db = -1000
let ugf = 0
meas ac gain_db find gain at=1e3
meas ac ugf when gain=0
if gain_db < -999
  echo "error: no gain at 1 kHz"
  quit 1
end
if ugf <= 0
  echo "error: no unity-gain crossing"
  quit 1
end
let ugf_mhz = ugf/1e6
print gain_db ugf_mhz

* frequency, gain in dB and phase in degrees, one row a point
set wr_singlescale
set wr_vecnames
wrdata bode.txt gain phase
rusage all
quit 0
.endc
.end
