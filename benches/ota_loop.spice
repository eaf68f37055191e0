ota_loop: loop gain of both integrators, each in ph2 and in its ph1 hold

* supply, references and bias as in the modulator
vsupply vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n
xladder vrefp vrefn vcmo vcmi 0 refladder
xbias1 iba ibag vdd 0 bias
xbias2 ibb ibbg vdd 0 bias
xbias3 ibc ibcg vdd 0 bias
xbias4 ibd ibdg vdd 0 bias

* phases frozen in ph2, decision +1
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt1d t1d 0 0
vt1db t1db 0 {vdd}
vt2 t2 0 {vdd}
vt2b t2b 0 0
vt2d t2d 0 {vdd}
vt2db t2db 0 0
vtsp tsp 0 {vdd}
vtspb tspb 0 0
vtsn tsn 0 0
vtsnb tsnb 0 {vdd}

* phases frozen in ph1, the hold
vh1 h1 0 {vdd}
vh1b h1b 0 0
vh1d h1d 0 {vdd}
vh1db h1db 0 0
vh2 h2 0 0
vh2b h2b 0 {vdd}
vh2d h2d 0 0
vh2db h2db 0 {vdd}
vhsp hsp 0 0
vhspb hspb 0 {vdd}
vhsn hsn 0 0
vhsnb hsnb 0 {vdd}

* drives: differential at the virtual grounds, common mode at the cmfb gate
vdrive d 0 dc 0 ac 1
vcmdrive c 0 dc 0 ac 0

* a stage drives its virtual grounds and cmfb node through 1 F, so the loop stays closed
* at dc and every node keeps its loading; T = i(loop closed) / i(outputs grounded) - 1
.subckt stage1 d c op on vdd vrefp vrefn vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb
xi vcmo vcmo vrefp vrefn vcmo vcmo op on vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1
xload op on vrefp vrefn vcmo vcmo vcmi vcmi vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2_net
eholdp sp vcmi on op 0.5
eholdn sn vcmi op on 0.5
lholdp sp xi.vgp 1e6
lholdn sn xi.vgn 1e6
bservo s 0 v = max(0, min(v(vdd), 0.6 + 20*((v(op) + v(on))/2 - v(vcmo))))
lservo s xi.xota.cmfb 1e6
ebalp ap m d 0 0.5
ebaln an m d 0 -0.5
rbal m 0 1e12
vfp ap ap2 0
vfn an an2 0
cfp ap2 xi.vgp 1
cfn an2 xi.vgn 1
vfc c c2 0
cfc c2 xi.xota.cmfb 1
.ends

* second stage, loaded by the comparator and by the resonator's side of the first
.subckt stage2 d c op on vdd vrefp vrefn vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb
xi vcmo vcmo vrefp vrefn op on vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2
xload vcmo vcmo vrefp vrefn on op vcmo vcmo vcmi vcmi vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1_net
xcmp op on 0 q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 20f
eholdp sp vcmi on op 0.5
eholdn sn vcmi op on 0.5
lholdp sp xi.vgp 1e6
lholdn sn xi.vgn 1e6
bservo s 0 v = max(0, min(v(vdd), 0.6 + 20*((v(op) + v(on))/2 - v(vcmo))))
lservo s xi.xota.cmfb 1e6
ebalp ap m d 0 0.5
ebaln an m d 0 -0.5
rbal m 0 1e12
vfp ap ap2 0
vfn an an2 0
cfp ap2 xi.vgp 1
cfn an2 xi.vgn 1
vfc c c2 0
cfc c2 xi.xota.cmfb 1
.ends

* four configurations, each with its outputs free and grounded
xa d c opa ona vdd vrefp vrefn vcmo vcmi iba t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage1
xag d c opag onag vdd vrefp vrefn vcmo vcmi ibag t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage1
xb d c opb onb vdd vrefp vrefn vcmo vcmi ibb h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage1
xbg d c opbg onbg vdd vrefp vrefn vcmo vcmi ibbg h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage1
xc d c opc onc vdd vrefp vrefn vcmo vcmi ibc t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage2
xcg d c opcg oncg vdd vrefp vrefn vcmo vcmi ibcg t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage2
xd d c opd ond vdd vrefp vrefn vcmo vcmi ibd h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage2
xdg d c opdg ondg vdd vrefp vrefn vcmo vcmi ibdg h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage2
cgap opag 0 1
cgan onag 0 1
cgbp opbg 0 1
cgbn onbg 0 1
cgcp opcg 0 1
cgcn oncg 0 1
cgdp opdg 0 1
cgdn ondg 0 1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* the switched-capacitor nodes of the held phases float in DC; a tera-ohm
* to ground lets the operating point converge on every mismatch sample
.option rshunt=1e12

.control
set num_threads=1
op
let in_cm_a = (v(xa.xi.vgp) + v(xa.xi.vgn))/2
let in_cm_b = (v(xb.xi.vgp) + v(xb.xi.vgn))/2
let in_cm_c = (v(xc.xi.vgp) + v(xc.xi.vgn))/2
let in_cm_d = (v(xd.xi.vgp) + v(xd.xi.vgn))/2
let fail = 0
foreach cfg a b c d
  let out_cm_$cfg = (v(op$cfg) + v(on$cfg))/2
  let out_diff_$cfg = v(op$cfg) - v(on$cfg)
  print out_cm_$cfg out_diff_$cfg in_cm_$cfg
  if abs(out_cm_$cfg - v(vcmo)) > 0.05
    echo "error: output common mode off target in" $cfg
    let fail = 1
  end
  if abs(out_diff_$cfg) > 0.05
    echo "error: differential output off target in" $cfg
    let fail = 1
  end
  if abs(in_cm_$cfg - v(vcmi)) > 0.05
    echo "error: input common mode off target in" $cfg
    let fail = 1
  end
end
if fail > 0
  quit 1
end

* differential loops
ac dec 40 10k 5g
let loop_a = (i(v.xa.vfp) - i(v.xa.vfn))/(i(v.xag.vfp) - i(v.xag.vfn)) - 1
let loop_b = (i(v.xb.vfp) - i(v.xb.vfn))/(i(v.xbg.vfp) - i(v.xbg.vfn)) - 1
let loop_c = (i(v.xc.vfp) - i(v.xc.vfn))/(i(v.xcg.vfp) - i(v.xcg.vfn)) - 1
let loop_d = (i(v.xd.vfp) - i(v.xd.vfn))/(i(v.xdg.vfp) - i(v.xdg.vfn)) - 1
setplot const
let dm_pm = vector(4)
let dm_ugf = vector(4)
setplot ac1
let index = 0
foreach cfg a b c d
  let gain = db(loop_$cfg)
  let phase = 180/pi*cph(loop_$cfg)
  let crossing = -1
  meas ac crossing when gain=0 fall=1
  if crossing <= 0
    echo "error: no unity-gain crossing of the differential loop in" $cfg
    quit 1
  end
  meas ac phase_at find phase at=$&crossing
  let const.dm_pm[index] = 180 + phase_at
  let const.dm_ugf[index] = crossing/1e6
  let index = index + 1
end

* common-mode loops
alter @vdrive[acmag]=0
alter @vcmdrive[acmag]=1
ac dec 40 10k 5g
let loop_a = i(v.xa.vfc)/i(v.xag.vfc) - 1
let loop_b = i(v.xb.vfc)/i(v.xbg.vfc) - 1
let loop_c = i(v.xc.vfc)/i(v.xcg.vfc) - 1
let loop_d = i(v.xd.vfc)/i(v.xdg.vfc) - 1
setplot const
let cm_pm = vector(4)
setplot ac2
let index = 0
foreach cfg a b c d
  let gain = db(loop_$cfg)
  let phase = 180/pi*cph(loop_$cfg)
  let crossing = -1
  meas ac crossing when gain=0 fall=1
  if crossing <= 0
    echo "error: no unity-gain crossing of the common-mode loop in" $cfg
    quit 1
  end
  meas ac phase_at find phase at=$&crossing
  let const.cm_pm[index] = 180 + phase_at
  let index = index + 1
end

* a: integ1 in ph2, b: integ1 held, c: integ2 in ph2, d: integ2 held
setplot const
let pm_integ1_ph2 = dm_pm[0]
let pm_integ1_hold = dm_pm[1]
let pm_integ2_ph2 = dm_pm[2]
let pm_integ2_hold = dm_pm[3]
let ugf_integ1_ph2_mhz = dm_ugf[0]
let ugf_integ1_hold_mhz = dm_ugf[1]
let ugf_integ2_ph2_mhz = dm_ugf[2]
let ugf_integ2_hold_mhz = dm_ugf[3]
let cm_pm_integ1_ph2 = cm_pm[0]
let cm_pm_integ1_hold = cm_pm[1]
let cm_pm_integ2_ph2 = cm_pm[2]
let cm_pm_integ2_hold = cm_pm[3]
let pm_deg = vecmin(dm_pm)
let cm_pm_deg = vecmin(cm_pm)
print pm_integ1_ph2 pm_integ1_hold pm_integ2_ph2 pm_integ2_hold
print ugf_integ1_ph2_mhz ugf_integ1_hold_mhz ugf_integ2_ph2_mhz ugf_integ2_hold_mhz
print cm_pm_integ1_ph2 cm_pm_integ1_hold cm_pm_integ2_ph2 cm_pm_integ2_hold
print pm_deg cm_pm_deg
quit 0
.endc
.end
