# The ota with its CMFB, drawn in Magic from the kit's single-finger
# devices (make build/ota.gds). Every row that carries a p net has a twin
# row below it, in the same columns, with each device replaced by the
# other half's. The first row gives the near end of its channels to the p
# half and the twin gives it to the n half, so both halves get the same
# metal.

drc off
snap internal
load ota -force

# sizes, as xschem/ota.sch: model, total W, L and finger count
set sizes {
    M1  nfet_01v8      4    1    1
    M2  nfet_01v8      50   1    10
    M3  nfet_01v8      60   1    8
    M4  nfet_01v8      60   1    8
    M5  pfet_01v8      10   0.5  2
    M6  pfet_01v8      10   0.5  2
    M7  pfet_01v8      10.75 2    2
    M8  pfet_01v8      10.75 2    2
    M9  pfet_01v8      10   0.6  2
    M10 pfet_01v8      10   0.6  2
    M11 pfet_01v8      5    0.5  2
    M12 pfet_01v8      5    0.5  2
    M13 nfet_01v8      10   1    2
    M14 nfet_01v8      10   1    2
    M15 nfet_01v8      10   1    2
    M16 nfet_01v8      10   1    2
    M17 nfet_01v8      2.8  2    2
    M18 nfet_01v8      2.8  2    2
    M19 nfet_01v8      5    1    1
    M20 pfet_01v8      5    2    1
    M21 pfet_01v8      5    2    1
    M22 nfet_01v8      5    2    1
    M23 pfet_01v8      10   0.5  1
    M24 nfet_01v8      20   1    4
    M25 nfet_01v8      12.5 1    2
    M26 nfet_01v8      5    1    1
    M27 nfet_01v8      5    1    1
    M28 nfet_01v8_lvt  1    0.15 1
    M29 pfet_01v8_lvt  2    0.35 1
    M30 nfet_01v8_lvt  1    0.15 1
    M31 pfet_01v8_lvt  2    0.35 1
    M32 nfet_01v8_lvt  1    0.15 1
    M33 pfet_01v8_lvt  2    0.35 1
    M34 nfet_01v8_lvt  1    0.15 1
    M35 pfet_01v8_lvt  2    0.35 1
    M36 nfet_01v8_lvt  1    0.15 1
    M37 nfet_01v8_lvt  1    0.15 1
    M38 nfet_01v8_lvt  1    0.15 1
    M39 nfet_01v8_lvt  1    0.15 1
    C1  cap_mim_m3_1   7    7    1
    C2  cap_mim_m3_1   7    7    1
    C3  cap_mim_m3_1   5    5    1
    C4  cap_mim_m3_1   5    5    1
}

# connections, as the schematic: drain gate source (top and bottom plate)
set nets {
    M1  {ib ib vss}            M2  {tail ib vss}
    M3  {ca inp tail}          M4  {cb inn tail}
    M5  {ca ca vdd}            M6  {cb cb vdd}
    M7  {ca pbias vdd}         M8  {cb pbias vdd}
    M9  {outp ca vdd}          M10 {outn cb vdd}
    M11 {dn ca vdd}            M12 {dp cb vdd}
    M13 {dp dp vss}            M14 {outp dp vss}
    M15 {dn dn vss}            M16 {outn dn vss}
    M17 {outp cmfb vss}        M18 {outn cmfb vss}
    M19 {pbias ib vss}         M20 {pbias pbias vdd}
    M21 {cmref pbias vdd}      M22 {cmref cmref vss}
    M23 {clampref clampref vdd} M24 {clampref clampref clampsrc}
    M25 {clampsrc ib vss}      M26 {ca ca clampsrc}
    M27 {cb cb clampsrc}
    M28 {topp ph1 outp}        M29 {outp ph1b topp}
    M30 {topp ph2 vcmo}        M31 {vcmo ph2b topp}
    M32 {topn ph1 outn}        M33 {outn ph1b topn}
    M34 {topn ph2 vcmo}        M35 {vcmo ph2b topn}
    M36 {botp ph1 cmfb}        M37 {botp ph2 cmref}
    M38 {botn ph1 cmfb}        M39 {botn ph2 cmref}
    C1  {outp cmfb}            C2  {outn cmfb}
    C3  {topp botp}            C4  {topn botn}
}

# the two halves, pair by pair, and each device's twin
set halves {ca cb outp outn inp inn dp dn topp topn botp botn}
set twins {
    M3 M4  M5 M6  M7 M8  M9 M10  M11 M12  M13 M15  M14 M16  M17 M18
    M26 M27  M28 M32  M29 M33  M30 M34  M31 M35  M36 M38  M37 M39
}

foreach {name model w l nf} $sizes {
    set size($name) [list $model $w $l $nf]
}
array set twin $twins
foreach {a b} $twins { set twin($b) $a }
array set other $halves
foreach {a b} $halves { set other($b) $a }
set pnets [dict keys $halves]
set nnets [dict values $halves]

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [g $v]]um" }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a contact square of side s centred on (x, y). Magic wants the metal to
# reach past the cut: metal1 along the stub, metal2 along the track,
# metal3 and metal4 all round.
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

# one cell definition per finger size, from the kit's generator, with one
# gate contact at the top and no guard ring of its own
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

set gap 0.5        ;# diffusion to diffusion where fingers do not abut
set strip 0.29     ;# source or drain strip of the generator's device
set tw 0.32        ;# via1 size, and the track's width at a via
set ww 0.2         ;# track width, metal2
set tp 1.0         ;# track pitch
set sw 0.4         ;# via2 size
set sww 0.3        ;# spine width, metal3
set sp 2.0         ;# spine pitch
set stub 0.23      ;# metal1 stub width, as the device's own strips
set ring 0.6       ;# tap ring width
set margin 0.9     ;# ring inside edge to devices and tracks

# a finger: a device name, or dummy/NAME for a dummy of that finger size
proc finger {token} {
    global size nets
    lassign [split $token /] first second
    if {$first eq "dummy"} {
        lassign $size($second) model w l nf
        set rail [expr {[string index $model 0] eq "p" ? "vdd" : "vss"}]
        return [list $model [expr {double($w) / $nf}] $l $rail $rail $rail 1]
    }
    lassign $size($first) model w l nf
    lassign [dict get $nets $first] drain gate source
    return [list $model [expr {double($w) / $nf}] $l $drain $gate $source 0]
}

# how many fingers abut in a run that starts at index with left on the left
proc chain {fingers index left} {
    lassign [lindex $fingers $index] model w l drain gate source dummy
    set right [expr {$left eq $drain ? $source : $drain}]
    set run 1
    foreach f [lrange $fingers [expr {$index + 1}] end] {
        lassign $f fmodel fw fl fdrain fgate fsource fdummy
        if {$dummy || $fdummy || $fmodel ne $model || $fw != $w || $fl != $l || $l < 0.5
                || ($right ne $fdrain && $right ne $fsource)} { break }
        set right [expr {$right eq $fdrain ? $fsource : $fdrain}]
        incr run
    }
    return $run
}

# a row's fingers from x = 0: model, width, length, centre, left strip's
# net, gate, right strip's net, dummy, and whether it abuts the finger on
# its left. A finger abuts the one before it where that one's right strip
# is on one of its own nets, with the same model, width and length; gates
# shorter than 0.5 um keep apart, because their contact heads would touch.
proc plan {tokens} {
    global gap strip
    set fingers [lmap t $tokens { finger $t }]
    set cur 0.0
    set prev {}
    set out {}
    set count [llength $fingers]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $fingers $index] model w l drain gate source dummy
        set abut 0
        if {$prev ne {}} {
            lassign $prev pmodel pw pl pright pdummy pxc
            if {!$dummy && !$pdummy && $pmodel eq $model && $pw == $w && $pl == $l
                    && $l >= 0.5 && ($pright eq $drain || $pright eq $source)} {
                set abut 1
            }
        }
        if {$abut} {
            set left $pright
            set xc [expr {$pxc + $pl / 2.0 + $strip + $l / 2.0}]
        } else {
            set left $source
            if {[chain $fingers $index $drain] > [chain $fingers $index $source]} { set left $drain }
            set xc [expr {$cur + $l / 2.0 + $strip}]
        }
        set right [expr {$left eq $drain ? $source : $drain}]
        lappend out [list $model $w $l $xc $left $gate $right $dummy $abut]
        set cur [expr {$xc + $l / 2.0 + $strip + $gap}]
        set prev [list $model $w $l $right $dummy $xc]
    }
    return $out
}

# stubs of a planned row as {kind x net width}, and the diode jumpers as
# {x0 x1 width}. A diode whose drain strip is its own joins that strip to
# its gate on metal1, and then needs only one of its two stubs: the strip's
# goes where other gates of the row carry the net, else the gate's.
proc stubsof {fingers} {
    global strip
    set gates {}
    set strips {}
    set diodes {}
    set count [llength $fingers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $fingers $i] model w l xc left gate right dummy abut
        set rabut [expr {$i + 1 < $count && [lindex $fingers [expr {$i + 1}] 8]}]
        set lx [expr {$xc - ($l / 2.0 + $strip / 2.0)}]
        set rx [expr {$xc + ($l / 2.0 + $strip / 2.0)}]
        if {!$abut} { lappend strips [list $lx $left $w] }
        lappend strips [list $rx $right $w]
        lappend gates [list $xc $gate $w]
        if {$dummy || $l < 0.5} { continue }
        if {$left eq $gate && !$abut} {
            lappend diodes [list $xc $lx $gate $w]
        } elseif {$right eq $gate && !$rabut} {
            lappend diodes [list $xc $rx $gate $w]
        }
    }
    set jumpers {}
    foreach d $diodes {
        lassign $d xc sx net w
        set others 0
        foreach g $gates {
            lassign $g gx gnet
            if {$gnet eq $net && [lsearch -index 0 $diodes $gx] < 0} { incr others }
        }
        if {$others > 0} {
            set strips [lsearch -all -inline -not -index 0 $strips $sx]
        } else {
            set gates [lsearch -all -inline -not -index 0 $gates $xc]
        }
        lappend jumpers [list [expr {min($sx, $xc)}] [expr {max($sx, $xc)}] $w]
    }
    set out {}
    foreach g $gates { lappend out [list gate {*}$g] }
    foreach t $strips { lappend out [list sd {*}$t] }
    return [list $out $jumpers]
}

# nets of a row's channel, in order of first use from the left
proc netsof {stubs kind} {
    set out {}
    foreach s [lsort -real -index 1 $stubs] {
        lassign $s k x net
        if {$k eq $kind && $net ni $out} { lappend out $net }
    }
    return $out
}

# the row drawn with its diffusion tops at y = top, from x
set stubs {}
proc row {name x top fingers rowstubs jumpers} {
    global stubs rowinfo used strip stub
    set wmax 0
    set cur $x
    foreach f $fingers {
        lassign $f model w l xc left gate right dummy abut
        set def [devdef $model $w $l]
        set dbot [expr {$top - $w}]
        set yc [expr {$dbot + ($w + 0.57) / 2.0 - 0.13}]
        box position [um [expr {$x + $xc}]] [um $yc]
        getcell $def child 0 0
        set cur [expr {$x + $xc + $l / 2.0 + $strip}]
        if {$w > $wmax} { set wmax $w }
    }
    foreach s $rowstubs {
        lassign $s kind sx net w
        set sy [expr {$kind eq "gate" ? $top + 0.39 : $top - $w}]
        lappend stubs [list $name $kind [expr {$x + $sx}] $sy $net]
    }
    foreach j $jumpers {
        lassign $j x0 x1 w
        rect metal1 [expr {$x + $x0 - $stub / 2}] [expr {$top - 0.2}] [expr {$x + $x1}] [expr {$top + 0.39}]
    }
    set rowinfo($name) [list $x $cur $top [expr {$top - $wmax}]]
}

# a channel's tracks from the row outwards: the near half's nets, the
# row's rail as a shield, the far half's nets, then the rest. The rail is
# drawn as a bare shield track where the channel does not use it.
proc order {nets near rail} {
    global pnets nnets
    set first [expr {$near eq "p" ? $pnets : $nnets}]
    set last [expr {$near eq "p" ? $nnets : $pnets}]
    set a [lmap n $first { expr {$n in $nets ? $n : [continue]} }]
    set z [lmap n $last { expr {$n in $nets ? $n : [continue]} }]
    set m [lmap n $nets { expr {$n in $first || $n in $last || $n eq $rail ? [continue] : $n} }]
    if {[llength $z] == 0} { return [concat $a [expr {$rail in $nets ? $rail : {}}] $m] }
    return [concat $a [list $rail] $z $m]
}

proc channel {name kind nets} {
    global channels rowinfo tp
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

# the twin of a row: each device replaced by the other half's
proc mirrored {tokens} {
    global twin
    return [lmap t $tokens { expr {[info exists twin($t)] ? $twin($t) : $t} }]
}

# rows from the top down: name, kind (n or p), near half, fingers.
# Each twin row follows its row and stands in the same columns.
# The references of cmref and clampref stand in the rows of the switches
# and below, so that neither net runs beside node C or the outputs.
set shunt {dummy/M7 M7 M8 M20 dummy/M7}
set mirror {dummy/M9 M9 M10 M5 M6 M11 M12 dummy/M9}
set ab {dummy/M13 M13 M14 M14 M13 dummy/M13}
set pair {dummy/M3 M3 M3 M4 M4 M3 M3 M4 M4 dummy/M3 M26}
set cm {dummy/M17 M17 M18 dummy/M17}
set swn {M28 M30 M36 M37}
set swp {M29 M31 M21 M23}
set tail {dummy/M2 M25 M2 M2 M2 M2 M2 M1 dummy/M2}
set tail2 {dummy/M2 M25 M2 M2 M2 M2 M2 M19 dummy/M2}
set clamp {M22 M24 M24 M24 M24}

set rows [list \
    [list shunt p p $shunt] [list shunt2 p n [mirrored [lreplace $shunt 3 3 dummy/M20]]] \
    [list mirror p p $mirror] [list mirror2 p n [mirrored $mirror]] \
    [list ab n p $ab] [list ab2 n n [mirrored $ab]] \
    [list pair n p $pair] [list pair2 n n [mirrored $pair]] \
    [list cm n p $cm] [list cm2 n n [mirrored $cm]] \
    [list swn n p $swn] [list swn2 n n [mirrored $swn]] \
    [list swp p p $swp] [list swp2 p n [mirrored [lreplace $swp 2 3 dummy/M21 dummy/M23]]] \
    [list tail n p $tail] [list tail2 n p $tail2] [list clamp n p $clamp]]

# a p row keeps 3 um from its neighbours for its well
set channels {}
set y 0.0
set blocks {}
set kinds [lmap r $rows { lindex $r 1 }]
foreach r $rows next [lrange $kinds 1 end] {
    lassign $r name kind near tokens
    foreach t $tokens { if {![string match dummy/* $t]} { incr used($t) } }
    set fingers [plan $tokens]
    lassign [stubsof $fingers] rowstubs jumpers
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set gn [order [netsof $rowstubs gate] $near $rail]
    set sn [order [netsof $rowstubs sd] $near $rail]
    set ringtop $y
    set top [expr {$y - $ring - $margin - 0.8 - [llength $gn] * $tp - 0.39}]
    row $name [expr {$ring + $margin}] $top $fingers $rowstubs $jumpers
    channel $name gate $gn
    channel $name sd $sn
    set wmax [expr {[lindex $rowinfo($name) 2] - [lindex $rowinfo($name) 3]}]
    set bot [expr {$top - $wmax - 0.8 - [llength $sn] * $tp - $margin - $ring}]
    lappend blocks [list $name $kind $ringtop $bot]
    set y [expr {$bot - ($kind eq "p" || $next eq "p" ? 3.0 : 1.0)}]
}
set ybottom [expr {$y + 1.0}]

# every finger of the schematic drawn, exactly once
foreach {name model w l nf} $sizes {
    if {[string match C* $name]} { continue }
    if {![info exists used($name)] || $used($name) != $nf} {
        error "$name: [expr {[info exists used($name)] ? $used($name) : 0}] fingers drawn, $nf in the table"
    }
}

proc reach {net y} {
    global span
    if {![info exists span($net)]} { set span($net) [list $y $y]; return }
    lassign $span($net) a b
    if {$y < $a} { set a $y }
    if {$y > $b} { set b $y }
    set span($net) [list $a $b]
}

# MIM capacitors beside the CMFB rows, placed here for their heights and
# moved right of the spines once those stand
set yc [expr {[lindex $rowinfo(cm) 2] + 4.0}]
foreach c {C1 C2 C3 C4} {
    lassign $size($c) model w l
    lassign [dict get $nets $c] tnet bnet
    box position 0um [um $yc]
    magic::gencell sky130::sky130_fd_pr__$model $c w $w l $l
    # the generator places the cell's lower left at the box; find its centre
    select cell $c
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set capat($c) [list [expr {($bx0 + $bx1) / 400.0}] [expr {($by0 + $by1) / 400.0}]]
    set cy [lindex $capat($c) 1]
    reach $tnet $cy
    reach $bnet [expr {$cy + $w / 2.0 + 1.2}]
    set yc [expr {$yc - $w - 6.0}]
}

# heights of the spines: the two halves of a pair over the same height
foreach key [dict keys $channels] {
    foreach {net ty} [dict get $channels $key] { reach $net $ty }
}
foreach b $blocks {
    lassign $b name kind yt yb
    if {$kind eq "p"} { reach vdd [expr {$yb + $ring / 2.0}] }
}
foreach {p n} $halves {
    lassign $span($p) a0 b0
    lassign $span($n) a1 b1
    set span($p) [list [expr {min($a0, $a1)}] [expr {max($b0, $b1)}]]
    set span($n) $span($p)
}

# spine columns right of the rows. The halves stand in pairs of columns
# as vss p vss n vss, with one vss shield between two pairs; a pair takes
# the first pair of columns that it fits beside the pairs already there,
# so nets of different heights share a column. The other nets follow,
# and cmref and the clocks stand last.
set xrows 0
foreach n [array names rowinfo] {
    set x1 [lindex $rowinfo($n) 1]
    if {$x1 > $xrows} { set xrows $x1 }
}
set xring [expr {$xrows + $margin + $ring}]
proc free {taken net} {
    global span
    lassign $span($net) a b
    foreach {c d} $taken {
        if {$a < $d + 4.0 && $c < $b + 4.0} { return 0 }
    }
    return 1
}
set pairs {}
foreach {p n} {ca cb dp dn outp outn inp inn topp topn botp botn} {
    set k 0
    while {$k < [llength $pairs] && ![free [lindex $pairs $k] $p]} { incr k }
    if {$k == [llength $pairs]} { lappend pairs {} }
    lset pairs $k [concat [lindex $pairs $k] $span($p)]
    set spine($p) [expr {$xring + 1.0 + (4 * $k + 1) * $sp}]
    set spine($n) [expr {$xring + 1.0 + (4 * $k + 3) * $sp}]
}
set shields {}
for {set k 0} {$k <= 2 * [llength $pairs]} {incr k} {
    lappend shields [expr {$xring + 1.0 + 2 * $k * $sp}]
}
set spine(vss) [lindex $shields 0]
set x [lindex $shields end]
foreach group {{tail pbias clampsrc ib clampref vdd cmfb vcmo} {cmref ph1 ph2 ph1b ph2b}} {
    set columns {}
    foreach net $group {
        set k 0
        while {$k < [llength $columns] && ![free [lindex $columns $k] $net]} { incr k }
        if {$k == [llength $columns]} { lappend columns {} }
        lset columns $k [concat [lindex $columns $k] $span($net)]
        set spine($net) [expr {$x + ($k + 1) * $sp}]
    }
    set x [expr {$x + [llength $columns] * $sp}]
}
set xspines [expr {$x + $sp}]

# rings: p tap to vss, n tap in the well to vdd; each ring reaches its
# rail's spines along its bottom edge, outside every channel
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
    set yc [expr {$yb + $ring / 2.0}]
    set ends [expr {$net eq "vss" ? $shields : [list $spine(vdd)]}]
    cut via1 [expr {$x1 - $ring / 2.0}] $yc $tw
    rect metal2 [expr {$x1 - $ring / 2.0 - $tw / 2}] [expr {$yc - $tw / 2}] \
        [expr {[lindex $ends end] + $sw / 2}] [expr {$yc + $tw / 2}]
    foreach xs $ends { cut via2 $xs $yc $sw }
}

# tracks, each from its leftmost stub to its spine. A track whose spine
# is nearer than its twin's starts further left by the difference, so
# the two halves have the same length of metal2.
foreach key [dict keys $channels] {
    lassign [split $key /] name kind
    foreach {net ty} [dict get $channels $key] {
        set xmin 1e9
        foreach s $stubs {
            lassign $s sn sk sx sy snet
            if {$sn eq $name && $sk eq $kind && $snet eq $net && $sx < $xmin} { set xmin $sx }
        }
        if {$xmin > 1e8} {
            # a bare shield: as long as the tracks it stands between
            foreach {other_net other_y} [dict get $channels $key] {
                foreach s $stubs {
                    lassign $s sn sk sx sy snet
                    if {$sn eq $name && $sk eq $kind && $snet eq $other_net && $sx < $xmin} { set xmin $sx }
                }
            }
        }
        if {[info exists other($net)] && $spine($other($net)) > $spine($net)} {
            set xmin [expr {$xmin - ($spine($other($net)) - $spine($net))}]
        }
        rect metal2 [expr {$xmin - $tw / 2}] [expr {$ty - $ww / 2}] \
            [expr {$spine($net) + $sw / 2}] [expr {$ty + $ww / 2}]
        cut via2 $spine($net) $ty $sw
        lappend pads($net) $ty
        set track($key/$net) [expr {$spine($net) - $xmin + $tw / 2 + $sw / 2}]
    }
}

# stubs, metal1 from each strip or gate contact to its track
array set stublength {}
foreach s $stubs {
    lassign $s name kind sx sy net
    set ty [dict get [dict get $channels "$name/$kind"] $net]
    if {$kind eq "gate"} {
        set y0 [expr {$sy - 0.1}]
        set y1 [expr {$ty + $tw / 2}]
    } else {
        set y0 [expr {$ty - $tw / 2}]
        set y1 [expr {$sy + 0.1}]
    }
    rect metal1 [expr {$sx - $stub / 2}] $y0 [expr {$sx + $stub / 2}] $y1
    cut via1 $sx $ty $tw
    if {![info exists stublength($net)]} { set stublength($net) 0.0 }
    set stublength($net) [expr {$stublength($net) + $y1 - $y0}]
}

# capacitor plates, top plate first as in the schematic; each joins its
# spines on metal4, the bottom plate through the generator's side strip.
# A strap from an n spine starts over the p spine, so both halves have
# the same strap and each crosses the other half's spine once.
proc strapstart {net} {
    global spine other nnets
    if {$net in $nnets} { return $spine($other($net)) }
    return $spine($net)
}
foreach c {C1 C2 C3 C4} {
    lassign $size($c) model w l
    lassign [dict get $nets $c] tnet bnet
    lassign $capat($c) cx cy
    set shift [expr {$xspines + 6.0 - $cx}]
    select cell $c
    move e [um $shift]
    select clear
    set cx [expr {$cx + $shift}]
    set half [expr {($w + 1.86) / 2.0}]
    set tl [expr {$cx - $half + 0.395}]
    set st0 [expr {$cx + $half - 0.5}]
    set st1 [expr {$cx + $half - 0.02}]
    set stt [expr {$cy + $w / 2.0 + 0.14}]
    rect metal4 [expr {[strapstart $tnet] - $sw / 2}] [expr {$cy - 0.3}] [expr {$tl + 1.0}] [expr {$cy + 0.3}]
    cut via3 $spine($tnet) $cy $sw
    lappend pads($tnet) $cy
    set yb [expr {$cy + $w / 2.0 + 1.2}]
    rect metal4 $st0 [expr {$stt - 0.5}] $st1 [expr {$yb + 0.3}]
    rect metal4 [expr {[strapstart $bnet] - $sw / 2}] [expr {$yb - 0.3}] $st1 [expr {$yb + 0.3}]
    cut via3 $spine($bnet) $yb $sw
    lappend pads($bnet) $yb
}

# spines, shields over the whole core
foreach net [array names spine] {
    if {$net eq "vss"} { continue }
    lassign $span($net) a b
    set x $spine($net)
    rect metal3 [expr {$x - $sww / 2}] [expr {$a - 0.3}] [expr {$x + $sww / 2}] [expr {$b + 0.3}]

    # two via pads closer than the metal3 spacing leave a notch beside the
    # spine, so the spine takes the pads' width between them
    set ys [lsort -real [expr {[info exists pads($net)] ? $pads($net) : {}}]]
    set pad [expr {$sw / 2 + 0.06}]
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y1 - $y0 < 2 * $pad + 0.3} {
            rect metal3 [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1
        }
    }
}
foreach x $shields {
    rect metal3 [expr {$x - $sww / 2}] [expr {$ybottom - 0.3}] [expr {$x + $sww / 2}] 0.3
}

# ports, on each spine's upper end
set ports {inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b vdd vss}
set i 0
foreach net $ports {
    set x $spine($net)
    set b [expr {$net eq "vss" ? 0.0 : [lindex $span($net) 1]}]
    box [um [expr {$x - $sww / 2}]] [um [expr {$b - 0.3}]] [um [expr {$x + $sww / 2}]] [um [expr {$b + 0.3}]]
    label $net c metal3
    port make [incr i]
}

# metal lengths of the two halves
foreach {p n} $halves {
    set plength 0.0
    set nlength 0.0
    foreach key [array names track] {
        if {[string match */$p $key]} { set plength [expr {$plength + $track($key)}] }
        if {[string match */$n $key]} { set nlength [expr {$nlength + $track($key)}] }
    }
    puts [format "halves %-4s %-4s metal1 stubs %6.2f %6.2f um, metal2 tracks %6.2f %6.2f um" \
        $p $n $stublength($p) $stublength($n) $plength $nlength]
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
