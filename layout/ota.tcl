# layout/ota.tcl: the ota cell with its CMFB, drawn by placing the kit's
# devices one finger at a time and wiring them on fixed tracks.
#
# Run by `make layout` in Magic, batch mode, with the kit's magicrc; it
# writes build/ota.gds. Sizes follow xschem/ota.sch: each schematic device
# of nf fingers is nf single-finger devices of W/nf, which LVS merges back.
#
# Plan: devices stand in rows, all fingers of a row with their diffusion
# tops aligned. Gates leave upwards to a gate channel above the row,
# sources and drains downwards to a channel below it. Every net has one
# horizontal metal2 track in each channel where it appears, and one
# vertical metal3 spine to the right of the rows that joins its tracks.
# The input pair and the node-C, shunt and output mirrors are
# common-centroid rows with a dummy at each end; each row sits in its own
# guard ring (p tap to vss, n tap in the well to vdd). The CMFB's MIM
# capacitors stand to the right of the spines.

drc off
snap internal
load ota -force

# ---------------------------------------------------------------- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [g $v]]um" }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# a contact square of side s centred on (x, y). Magic wants the metal
# to reach past the contact area: metal1 along the stub (vertical),
# metal2 along the track (horizontal), metal3 and metal4 all round.
proc cut {layer x y s} {
    set h [expr {$s / 2.0}]
    set e [expr {$h + 0.06}]
    switch $layer {
        via1 { rect metal1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
               rect metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}] }
        via2 { rect metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
               rect metal3 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}] }
        via3 { rect metal3 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
               rect metal4 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}] }
    }
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one cell definition per finger size, made by the kit's generator with
# one gate contact at the top and no guard ring of its own
array set defs {}
proc devdef {model w l} {
    global defs
    set key "$model/$w/$l"
    if {[info exists defs($key)]} { return $defs($key) }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model tmpdev w $w l $l nf 1 \
        guard 0 topc 1 botc 0
    set d [instance list celldef tmpdev]
    select cell tmpdev
    delete
    select clear
    set defs($key) $d
    return $d
}

# ---------------------------------------------------------------- rules
set gap 0.5        ;# diffusion to diffusion between fingers of a row
set tw 0.32        ;# via1 size, and the track's width at a via
set ww 0.2         ;# track width, metal2, narrow for less capacitance
set tp 1.0         ;# track pitch
set sw 0.4         ;# via2 size, and the spine's width at a via
set sww 0.3        ;# spine width, metal3
set sp 2.0         ;# spine pitch
set stub 0.23      ;# metal1 stub width, as the device's own strips

# tracks(channel) lists the nets of a channel; stubs holds what to wire
set stubs {}
set channels {}

# A row: devices as {model w l drain gate source}, placed left to right.
# Returns the row's x extent. top is the y of the diffusion tops.
proc row {name x top devs} {
    global gap stubs rowinfo
    set cur $x
    set wmax 0
    foreach d $devs {
        lassign $d model w l dn gn sn
        set def [devdef $model $w $l]
        set xc [expr {$cur + $l / 2.0 + 0.29}]
        set half [expr {($w + 0.57) / 2.0}]
        set dbot [expr {$top - $w}]
        set yc [expr {$dbot + $half - 0.13}]
        box position [um $xc] [um $yc]
        getcell $def child 0 0
        set sx [expr {$xc - ($l / 2.0 + 0.145)}]
        set dx [expr {$xc + ($l / 2.0 + 0.145)}]
        lappend stubs [list $name sd $sx $dbot $sn]
        lappend stubs [list $name sd $dx $dbot $dn]
        lappend stubs [list $name gate $xc [expr {$top + 0.39}] $gn]
        set cur [expr {$cur + $l + 0.58 + $gap}]
        if {$w > $wmax} { set wmax $w }
    }
    set rowinfo($name) [list $x [expr {$cur - $gap}] $top [expr {$top - $wmax}]]
}

# channel of a row: nets in order from the row outwards. The two halves
# of each differential pair take the two ends of the channel, so that a
# neutral track runs between them where there is one.
proc channel {name kind nets} {
    global channels rowinfo tp
    set pos {ca outp inp dp topp botp}
    set neg {cb outn inn dn topn botn}
    set a {}; set m {}; set z {}
    foreach n $nets {
        if {[lsearch -exact $pos $n] >= 0} { lappend a $n } \
        elseif {[lsearch -exact $neg $n] >= 0} { lappend z $n } \
        else { lappend m $n }
    }
    set nets [concat $a $m $z]
    lassign $rowinfo($name) x0 x1 top bot
    set ys {}
    set i 0
    foreach n $nets {
        if {$kind eq "gate"} {
            set y [expr {$top + 0.39 + 0.8 + $i * $tp}]
        } else {
            set y [expr {$bot - 0.8 - $i * $tp}]
        }
        lappend ys $n $y
        incr i
    }
    dict set channels "$name/$kind" $ys
}

# ---------------------------------------------------------------- devices
# nMOS n, pMOS p, low threshold nl and pl
set n nfet_01v8
set p pfet_01v8
set nl nfet_01v8_lvt
set pl pfet_01v8_lvt

# pair M3 (ca, inp) and M4 (cb, inn), 8 fingers of 7.5/1 each, in two rows
# of ABBA twice, a dummy at each end; outside them the clamp diodes M26,
# M27 (5/1), which share node C's tracks here
set A [list $n 7.5 1 ca inp tail]
set B [list $n 7.5 1 cb inn tail]
set Dn [list $n 7.5 1 vss vss vss]
set pair [list [list $n 5 1 ca ca clampsrc] $Dn $A $B $B $A $A $B $B $A $Dn]
set pair2 [list $Dn $A $B $B $A $A $B $B $A $Dn [list $n 5 1 cb cb clampsrc]]

# tail M2 (10 x 5/1) around its reference M1 and the bias leg M19, the
# clamp sink M25 (2 x 6.25/1) at the ends, all from ib
set T [list $n 5 1 tail ib vss]
set tailrow [list [list $n 5 1 vss vss vss] [list $n 6.25 1 clampsrc ib vss]]
foreach k {1 2 3 4 5} { lappend tailrow $T }
lappend tailrow [list $n 4 1 ib ib vss] [list $n 5 1 pbias ib vss]
foreach k {1 2 3 4 5} { lappend tailrow $T }
lappend tailrow [list $n 6.25 1 clampsrc ib vss] [list $n 5 1 vss vss vss]

# class-AB mirrors M13 to M16 (10/1), the common-mode pull-downs M17, M18
# (3.4/2), the replica M22 (5/2) and the clamp follower M24 (4 x 5/1)
set abrow [list [list $n 10 1 vss vss vss] \
    [list $n 10 1 outp dp vss] [list $n 10 1 dp dp vss] \
    [list $n 10 1 dn dn vss] [list $n 10 1 outn dn vss] \
    [list $n 10 1 vss vss vss]]
set cmrow [list [list $n 3.4 2 vss vss vss] \
    [list $n 3.4 2 outp cmfb vss] [list $n 3.4 2 outn cmfb vss] \
    [list $n 5 2 cmref cmref vss] \
    [list $n 5 1 clampref clampref clampsrc] [list $n 5 1 clampref clampref clampsrc] \
    [list $n 5 1 clampref clampref clampsrc] [list $n 5 1 clampref clampref clampsrc] \
    [list $n 3.4 2 vss vss vss]]

# CMFB switches, low threshold: nMOS 1/0.15
set swn [list \
    [list $nl 1 0.15 topp ph1 outp] [list $nl 1 0.15 topp ph2 vcmo] \
    [list $nl 1 0.15 topn ph1 outn] [list $nl 1 0.15 topn ph2 vcmo] \
    [list $nl 1 0.15 botp ph1 cmfb] [list $nl 1 0.15 botp ph2 cmref] \
    [list $nl 1 0.15 botn ph1 cmfb] [list $nl 1 0.15 botn ph2 cmref]]

# node-C diodes M5, M6 (2 x 5/0.5), outputs M9, M10 (2 x 5/0.6) and cross
# mirrors M11, M12 (5/0.5): 9 10 5 6 11 12 6 5 10 9 between dummies, the
# cross mirrors in the middle so that dn and dp stay short
set m5 [list $p 5 0.5 ca ca vdd]
set m6 [list $p 5 0.5 cb cb vdd]
set m9 [list $p 5 0.6 outp ca vdd]
set m10 [list $p 5 0.6 outn cb vdd]
set Dp [list $p 5 0.6 vdd vdd vdd]
set mirror [list $Dp $m9 $m10 $m5 $m6 [list $p 5 0.5 dn ca vdd] \
    [list $p 5 0.5 dp cb vdd] $m6 $m5 $m10 $m9 $Dp]

# shunts M7, M8 (2 x 5.375/2) as 7 8 8 7 between the shunt reference M20 and
# the CMFB reference M21 (5/2), with the clamp replica M23 (10/0.5)
set m7 [list $p 5.375 2 ca pbias vdd]
set m8 [list $p 5.375 2 cb pbias vdd]
set shunt [list [list $p 6.25 2 vdd vdd vdd] [list $p 5 2 pbias pbias vdd] \
    $m7 $m8 $m8 $m7 [list $p 5 2 cmref pbias vdd] [list $p 10 0.5 clampref clampref vdd] \
    [list $p 6.25 2 vdd vdd vdd]]

# CMFB switches, low threshold: pMOS 2/0.35
set swp [list \
    [list $pl 2 0.35 topp ph1b outp] [list $pl 2 0.35 topp ph2b vcmo] \
    [list $pl 2 0.35 topn ph1b outn] [list $pl 2 0.35 topn ph2b vcmo]]

# ---------------------------------------------------------------- rows
# nets of a row's channels, in order of first use
proc netsof {devs kind} {
    set out {}
    foreach d $devs {
        lassign $d model w l dn gn sn
        if {$kind eq "gate"} { set ns [list $gn] } else { set ns [list $sn $dn] }
        foreach x $ns { if {[lsearch -exact $out $x] < 0} { lappend out $x } }
    }
    return $out
}
proc wmax {devs} {
    set m 0
    foreach d $devs { if {[lindex $d 1] > $m} { set m [lindex $d 1] } }
    return $m
}

# rows from the top down: name, kind (n or p), devices
set rows [list \
    [list swp p $swp] [list shunt p $shunt] [list mirror p $mirror] \
    [list ab n $abrow] [list pair n $pair] [list pair2 n $pair2] [list tail n $tailrow] \
    [list cm n $cmrow] [list swn n $swn]]

set ring 0.6       ;# tap ring width
set margin 1.2     ;# ring inside edge to devices and tracks
set y 0.0
set blocks {}
foreach r $rows {
    lassign $r name kind devs
    set gn [netsof $devs gate]
    set sn [netsof $devs sd]
    set ringtop $y
    set top [expr {$y - $ring - $margin - 0.8 - [llength $gn] * $tp - 0.39}]
    row $name [expr {$ring + $margin}] $top $devs
    channel $name gate $gn
    channel $name sd $sn
    set bot [expr {$top - [wmax $devs] - 0.8 - [llength $sn] * $tp - $margin - $ring}]
    lappend blocks [list $name $kind $ringtop $bot]
    set y [expr {$bot - ($kind eq "p" ? 3.0 : 1.0)}]
}
set ybottom $y

# ---------------------------------------------------------------- spines
set xrows 0
foreach n [array names rowinfo] {
    set x1 [lindex $rowinfo($n) 1]
    if {$x1 > $xrows} { set xrows $x1 }
}
set xring [expr {$xrows + $margin + $ring}]
# Each spine stands just right of the rightmost ring among the rows that
# it joins, so that tracks stay short; metal3 may cross over the rows
# between. Nets are taken from the nearest spine place outwards, and a
# spine keeps a full pitch from the one before it.
set spinenets {ca cb dn dp outp outn inp inn tail pbias cmfb cmref clampref \
    clampsrc ib vcmo topp topn botp botn ph1 ph1b ph2 ph2b vdd vss}
foreach net $spinenets {
    set want($net) 0
    if {$net eq "vdd" || $net eq "vss"} { set want($net) $xring }
}
foreach s $stubs {
    lassign $s name kind sx sy net
    set x1 [expr {[lindex $rowinfo($name) 1] + $margin + $ring}]
    if {$x1 > $want($net)} { set want($net) $x1 }
}
foreach c {outp cmfb outn topp botp topn botn} {
    if {$want($c) < $xring} { set want($c) $xring }
}
set order [lsort -command {apply {{a b} {
    global want
    expr {$want($a) < $want($b) ? -1 : ($want($a) > $want($b) ? 1 : 0)}
}}} $spinenets]
set x 0
foreach net $order {
    set t [expr {$want($net) + 1.5}]
    if {$t < $x + $sp} { set t [expr {$x + $sp}] }
    set spine($net) $t
    set x $t
}
set x [expr {$x + $sp}]
set xspines $x
# each spine runs only between the tracks that it joins, or to the top
# edge for a port; span() collects its ends as they are wired
proc reach {net y} {
    global span
    if {![info exists span($net)]} { set span($net) [list $y $y]; return }
    lassign $span($net) a b
    if {$y < $a} { set a $y }
    if {$y > $b} { set b $y }
    set span($net) [list $a $b]
}

# ---------------------------------------------------------------- rings
foreach b $blocks {
    lassign $b name kind yt yb
    set x0 0.0
    set x1 [expr {[lindex $rowinfo($name) 1] + $margin + $ring}]
    if {$kind eq "n"} { set tap psubdiff; set con psubdiffcont; set net vss } \
    else { set tap nsubdiff; set con nsubdiffcont; set net vdd
        rect nwell [expr {$x0 - 0.4}] [expr {$yb - 0.4}] [expr {$x1 + 0.4}] [expr {$yt + 0.4}] }
    foreach {a0 b0 a1 b1} [list $x0 $yb $x1 [expr {$yb + $ring}] \
                                $x0 [expr {$yt - $ring}] $x1 $yt \
                                $x0 $yb [expr {$x0 + $ring}] $yt \
                                [expr {$x1 - $ring}] $yb $x1 $yt] {
        rect $tap $a0 $b0 $a1 $b1
        rect $con [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
        rect locali [expr {$a0 + 0.05}] [expr {$b0 + 0.05}] [expr {$a1 - 0.05}] [expr {$b1 - 0.05}]
        rect viali [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
        rect metal1 [expr {$a0 + 0.1}] [expr {$b0 + 0.1}] [expr {$a1 - 0.1}] [expr {$b1 - 0.1}]
    }
    # ring to its spine along the bottom edge, outside every channel
    set yc [expr {$yb + $ring / 2.0}]
    cut via1 [expr {$x1 - $ring / 2.0}] $yc $tw
    rect metal2 [expr {$x1 - $ring / 2.0 - $tw / 2}] [expr {$yc - $tw / 2}] \
        [expr {$spine($net) + $sw / 2}] [expr {$yc + $tw / 2}]
    cut via2 $spine($net) $yc $sw
    reach $net $yc
}

# ---------------------------------------------------------------- tracks
# a track runs from its leftmost stub to its spine
foreach key [dict keys $channels] {
    lassign [split $key /] name kind
    foreach {net ty} [dict get $channels $key] {
        set xmin 1e9
        foreach s $stubs {
            lassign $s sn sk sx sy snet
            if {$sn eq $name && $sk eq $kind && $snet eq $net && $sx < $xmin} { set xmin $sx }
        }
        rect metal2 [expr {$xmin - $tw / 2}] [expr {$ty - $ww / 2}] \
            [expr {$spine($net) + $sw / 2}] [expr {$ty + $ww / 2}]
        cut via2 $spine($net) $ty $sw
        reach $net $ty
    }
}

# ---------------------------------------------------------------- stubs
foreach s $stubs {
    lassign $s name kind sx sy net
    set ty [dict get [dict get $channels "$name/$kind"] $net]
    if {$kind eq "gate"} {
        rect metal1 [expr {$sx - $stub / 2}] [expr {$sy - 0.1}] [expr {$sx + $stub / 2}] [expr {$ty + $tw / 2}]
    } else {
        rect metal1 [expr {$sx - $stub / 2}] [expr {$ty - $tw / 2}] [expr {$sx + $stub / 2}] [expr {$sy + 0.1}]
    }
    cut via1 $sx $ty $tw
}

# ---------------------------------------------------------------- MIM capacitors
# top plate first, as in the schematic: C1 outp-cmfb and C2 outn-cmfb
# (7 x 7 um), C3 topp-botp and C4 topn-botn (5 x 5 um); each joins its
# spines on metal4, the bottom plate through the generator's side strip
set xc [expr {$xspines + 6.0}]
set yc -6.0
foreach c {{C1 7 outp cmfb} {C2 7 outn cmfb} {C3 5 topp botp} {C4 5 topn botn}} {
    lassign $c cname w tnet bnet
    box position [um $xc] [um $yc]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cname w $w l $w
    # the generator places the cell's lower left at the box; find its centre
    select cell $cname
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set cx [expr {($bx0 + $bx1) / 400.0}]
    set cy [expr {($by0 + $by1) / 400.0}]
    set half [expr {($w + 1.86) / 2.0}]
    set tl [expr {$cx - $half + 0.395}]
    set st0 [expr {$cx + $half - 0.5}]
    set st1 [expr {$cx + $half - 0.02}]
    set stt [expr {$cy + $w / 2.0 + 0.14}]
    # top plate
    rect metal4 [expr {$spine($tnet) - $sw / 2}] [expr {$cy - 0.3}] [expr {$tl + 1.0}] [expr {$cy + 0.3}]
    cut via3 $spine($tnet) $cy $sw
    reach $tnet $cy
    # bottom plate: up from the side strip, then left above the capacitor
    set yb [expr {$cy + $w / 2.0 + 1.2}]
    rect metal4 $st0 [expr {$stt - 0.5}] $st1 [expr {$yb + 0.3}]
    rect metal4 [expr {$spine($bnet) - $sw / 2}] [expr {$yb - 0.3}] $st1 [expr {$yb + 0.3}]
    cut via3 $spine($bnet) $yb $sw
    reach $bnet $yb
    set yc [expr {$yc - $w - 6.0}]
}

# ---------------------------------------------------------------- ports
set ports {inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b vdd vss}
foreach net $spinenets {
    lassign $span($net) a b
    rect metal3 [expr {$spine($net) - $sww / 2}] [expr {$a - 0.3}] \
        [expr {$spine($net) + $sww / 2}] [expr {$b + 0.3}]
}
set i 0
foreach net $ports {
    # on the spine's upper end
    set x $spine($net)
    set b [lindex $span($net) 1]
    box [um [expr {$x - $sww / 2}]] [um [expr {$b - 0.3}]] [um [expr {$x + $sww / 2}]] [um [expr {$b + 0.3}]]
    label $net c metal3
    port make [incr i]
}

select top cell
drc on
drc catchup
puts "magic drc: [drc count total]"
file mkdir build
cd build
save ota
gds write ota.gds
quit -noprompt
