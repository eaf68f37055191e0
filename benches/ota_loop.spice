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
xbias1 iba ibga vdd 0 bias
xbias2 ibb ibgb vdd 0 bias
xbias3 ibc ibgc vdd 0 bias
xbias4 ibd ibgd vdd 0 bias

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

* injection controls: series voltage and shunt current at the break, voltage at cmfb
vinv inv 0 dc 0 ac 1
vini ini 0 dc 0 ac 0
vincm incm 0 dc 0 ac 0

* The loop is broken between the virtual grounds and the ota's gates, so the ota's
* input capacitance is on the gate side. The cmfb loop closes inside the extracted
* cell, where no node can be split, so no return ratio of it can be read here. It is
* read as before, as a driving-point ratio at cmfb driven through 1 mF, with the
* virtual grounds shorted differentially and free in common mode (ccm and cvg are
* raised to 1 mF for that sweep alone). With 1 F here and on the grounded outputs
* the low end of the sweep lost its precision against the tera-ohm shunts, and
* single points of the cmfb ratio fell below one.
.subckt stage1 inv ini incm op on vdd vrefp vrefn vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb
xota gp gn op on vcmo ib ph1 ph1b ph2 ph2b vdd 0 ota
xnet vcmo vcmo vrefp vrefn vcmo vcmo op on vgp vgn vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1_net
xbreak vgp vgn gp gn inv ini loop_break
xload op on vrefp vrefn vcmo vcmo vcmi vcmi vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2_net
eholdp sp vcmi on op 0.5
eholdn sn vcmi op on 0.5
lholdp sp vgp 1e6
lholdn sn vgn 1e6
bservo s 0 v = max(0, min(v(vdd), 0.6 + 20*((v(op) + v(on))/2 - v(vcmo))))
lservo s xota.cmfb 1e6
vcm incm cm 0
ccm cm xota.cmfb 1e-30
cvg vgp vgn 1e-30
.ends

* second stage, loaded by the comparator, clocked by ph2db as in the loop, and by the
* resonator's side of the first
.subckt stage2 inv ini incm op on vdd vrefp vrefn vcmo vcmi ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb
xota gp gn op on vcmo ib ph1 ph1b ph2 ph2b vdd 0 ota
xnet vcmo vcmo vrefp vrefn op on vgp vgn vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ2_net
xbreak vgp vgn gp gn inv ini loop_break
xload vcmo vcmo vrefp vrefn on op vcmo vcmo vcmi vcmi vcmo vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb vdd 0 integ1_net
xcmp op on ph2db q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 20f
eholdp sp vcmi on op 0.5
eholdn sn vcmi op on 0.5
lholdp sp vgp 1e6
lholdn sn vgn 1e6
bservo s 0 v = max(0, min(v(vdd), 0.6 + 20*((v(op) + v(on))/2 - v(vcmo))))
lservo s xota.cmfb 1e6
vcm incm cm 0
ccm cm xota.cmfb 1e-30
cvg vgp vgn 1e-30
.ends

* In the hold ph2db is high and the comparator has decided. With equal inputs the
* operating point finds the latch's metastable balance, so 10 kohm at latn settles it
* on a decision; latn then sits within 1 uV of ground and the resistor carries no current.
rdecide_d xd.xcmp.latn 0 10k
rdecide_gd xgd.xcmp.latn 0 10k

* four configurations, each with a copy whose outputs are grounded for the driving-point ratios
xa inv ini incm opa ona vdd vrefp vrefn vcmo vcmi iba t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage1
xga inv ini incm opga onga vdd vrefp vrefn vcmo vcmi ibga t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage1
xb inv ini incm opb onb vdd vrefp vrefn vcmo vcmi ibb h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage1
xgb inv ini incm opgb ongb vdd vrefp vrefn vcmo vcmi ibgb h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage1
xc inv ini incm opc onc vdd vrefp vrefn vcmo vcmi ibc t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage2
xgc inv ini incm opgc ongc vdd vrefp vrefn vcmo vcmi ibgc t1 t1b t1d t1db t2 t2b t2d t2db tsp tspb tsn tsnb stage2
xd inv ini incm opd ond vdd vrefp vrefn vcmo vcmi ibd h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage2
xgd inv ini incm opgd ongd vdd vrefp vrefn vcmo vcmi ibgd h1 h1b h1d h1db h2 h2b h2d h2db hsp hspb hsn hsnb stage2
cgpa opga 0 1m
cgna onga 0 1m
cgpb opgb 0 1m
cgnb ongb 0 1m
cgpc opgc 0 1m
cgnc ongc 0 1m
cgpd opgd 0 1m
cgnd ongd 0 1m

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/parts/loop_break.spice

* the switched-capacitor nodes of the held phases float in DC; a tera-ohm
* to ground lets the operating point converge on every mismatch sample
.option rshunt=1e12

.control
set num_threads=1
op
let fail = 0
foreach cfg a b c d
  let in_cm_$cfg = (v(x{$cfg}.vgp) + v(x{$cfg}.vgn))/2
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

* differential loops by series voltage and shunt current, then the cmfb loop
set wr_singlescale
set wr_vecnames
ac dec 40 10k 5g
foreach cfg a b c d
  let vret_$cfg = v(x{$cfg}.xbreak.rp) - v(x{$cfg}.xbreak.rn)
  let vfwd_$cfg = v(x{$cfg}.xbreak.fp) - v(x{$cfg}.xbreak.fn)
end
wrdata loop_v.txt vret_a vfwd_a vret_b vfwd_b vret_c vfwd_c vret_d vfwd_d

alter @vinv[acmag]=0
alter @vini[acmag]=1
ac dec 40 10k 5g
foreach cfg a b c d
  let iret_$cfg = i(v.x{$cfg}.xbreak.vrp) - i(v.x{$cfg}.xbreak.vrn)
  let ifwd_$cfg = i(v.x{$cfg}.xbreak.vfp) - i(v.x{$cfg}.xbreak.vfn)
  let closed_$cfg = v(x{$cfg}.xbreak.rp) - v(x{$cfg}.xbreak.rn)
  let grounded_$cfg = v(xg{$cfg}.xbreak.rp) - v(xg{$cfg}.xbreak.rn)
end
wrdata loop_i.txt iret_a ifwd_a closed_a grounded_a iret_b ifwd_b closed_b grounded_b iret_c ifwd_c closed_c grounded_c iret_d ifwd_d closed_d grounded_d

alter @vini[acmag]=0
alter @vincm[acmag]=1
foreach inst a b c d ga gb gc gd
  alter @c.x{$inst}.ccm[capacitance]=1m
  alter @c.x{$inst}.cvg[capacitance]=1m
end
ac dec 40 10k 5g
foreach cfg a b c d
  let closed_$cfg = 1/i(v.x{$cfg}.vcm)
  let grounded_$cfg = 1/i(v.xg{$cfg}.vcm)
end
wrdata loop_cm.txt closed_a grounded_a closed_b grounded_b closed_c grounded_c closed_d grounded_d
rusage all
quit 0
.endc
.end
