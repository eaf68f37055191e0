ota_noise: input-referred noise of the ota in ph2, white and in-band, and its input capacitance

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

* one source for .noise, split into two opposite halves
* vsensep and vsensen carry the input currents for the capacitance
vdrive drive 0 dc 0 ac 1
edrivep acp 0 drive 0 0.5
edriven acn 0 drive 0 -0.5
vsensep acp sensep 0
vsensen acn sensen 0
cacp sensep inp 1
cacn sensen inn 1

* dc path from the outputs to the inputs, open above a few hertz
eholdp holdp vcmi 0 outdiff 0.5
eholdn holdn vcmi outdiff 0 0.5
eoutdiff outdiff 0 outp outn 1
lholdp holdp inp 1e6
lholdn holdn inn 1e6

* common-mode servo into the cmfb node, which sees only capacitors in a frozen phase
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

* keep the sparse solver, because .noise does not run under klu
.option sparse

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
let out_diff = v(outp) - v(outn)
let cmfb_v = v(xdut.cmfb)
let cmref_v = v(xdut.cmref)
let vcmo_v = v(vcmo)
let vcmi_v = v(vcmi)
print out_cm in_cm out_diff cmfb_v cmref_v vcmo_v vcmi_v
let fail = 0
if abs(out_cm - vcmo_v) gt 0.05
  echo "error: output common mode off target"
  let fail = 1
end
if abs(in_cm - vcmi_v) gt 0.05
  echo "error: input common mode off target"
  let fail = 1
end
if abs(out_diff) gt 0.05
  echo "error: differential output off target"
  let fail = 1
end
if abs(cmfb_v - cmref_v) gt 0.05
  echo "error: cmfb gate voltage off the cmfb reference"
  let fail = 1
end
if fail gt 0
  quit 1
end

* per-side input capacitance at 1 MHz, each side driven with half the differential source
ac lin 1 1meg 1meg
let cin_f = -1
let cin_f = (imag(i(vsensep)) - imag(i(vsensen)))/(2*2*pi*1e6*0.5)
print cin_f
if cin_f lt 10e-15 or cin_f gt 2e-12
  echo "error: input capacitance out of range"
  quit 1
end

* white density, the lowest point between the flicker slope and the rise at high frequency
* noise plots take no meas, and print sees only the current plot, so each figure is printed where it is made
noise v(outp, outn) vdrive dec 10 1meg 100meg
setplot previous
let ota_noise_vrthz = vecmin(inoise_spectrum)
if ota_noise_vrthz le 0
  echo "error: no input noise spectrum"
  quit 1
end
print ota_noise_vrthz

* rms density over the band, flicker included
noise v(outp, outn) vdrive dec 20 1k 200k
let inband_total = -1
let inband_total = inoise_total
if inband_total le 0
  echo "error: no integrated input noise"
  quit 1
end
let ota_noise_inband_vrthz = inband_total/sqrt(200e3 - 1e3)
print ota_noise_inband_vrthz
rusage all
quit 0
.endc
.end
