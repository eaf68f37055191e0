namespace eval loop {}

# complex numbers are {re im} pairs
proc loop::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc loop::scale {a factor} {
    lassign $a ar ai
    list [expr {$factor * $ar}] [expr {$factor * $ai}]
}

# ngspice's wrdata with wr_singlescale and wr_vecnames: a complex vector takes two columns under one name
proc loop::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {[llength $header] < 2 || [llength $rows] < 2} {
        error "no table in $path"
    }

    set columns {}
    set index 1
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[lindex $header $index+1] eq $name} {
            lappend columns $name $index complex
            incr index 2
        } else {
            lappend columns $name $index real
            incr index
        }
    }

    set table [dict create frequency {}]
    foreach {name column kind} $columns {
        dict set table $name {}
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row of [llength $row] numbers under [llength $header] names in $path"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "not a number in $path: $value"
            }
        }
        dict lappend table frequency [lindex $row 0]
        foreach {name column kind} $columns {
            if {$kind eq "complex"} {
                dict lappend table $name [lrange $row $column $column+1]
            } else {
                dict lappend table $name [list [lindex $row $column] 0.0]
            }
        }
    }
    return $table
}

proc loop::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name"
    }
    dict get $table $name
}

# Middlebrook's double injection: tv = -vret/vfwd from the series voltage,
# ti = -iret/ifwd from the shunt current, T = (tv ti - 1) / (tv + ti + 2)
proc loop::return_ratio {vret vfwd iret ifwd} {
    set count [llength $vret]
    if {[llength $vfwd] != $count || [llength $iret] != $count || [llength $ifwd] != $count} {
        error "injection vectors differ in length"
    }
    set ratio {}
    foreach vr $vret vf $vfwd ir $iret fwd $ifwd {
        set tv [loop::scale [loop::div $vr $vf] -1.0]
        set ti [loop::scale [loop::div $ir $fwd] -1.0]
        set top [loop::add [loop::mul $tv $ti] {-1.0 0.0}]
        set bottom [loop::add [loop::add $tv $ti] {2.0 0.0}]
        lappend ratio [loop::div $top $bottom]
    }
    return $ratio
}

# the old reading: node voltage with the outputs grounded over that with the loop closed, less one
proc loop::driving_point {closed grounded} {
    if {[llength $closed] != [llength $grounded]} {
        error "closed and grounded vectors differ in length"
    }
    set ratio {}
    foreach vc $closed vg $grounded {
        lappend ratio [loop::add [loop::div $vg $vc] {-1.0 0.0}]
    }
    return $ratio
}

# first fall of |T| through one, interpolated in log frequency and log gain;
# the phase is unwrapped from the lowest frequency
proc loop::margin {frequencies ratio {check_sign 1}} {
    if {[llength $frequencies] != [llength $ratio] || [llength $frequencies] < 2} {
        error "frequencies and loop gain differ in length"
    }
    set pi [expr {acos(-1.0)}]
    set phase {}
    set gain {}
    set last {}
    foreach point $ratio {
        lassign $point re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "zero loop gain"
        }
        lappend gain [expr {log($magnitude)}]
        set angle [expr {atan2($im, $re)}]
        if {$last eq ""} {
            set unwrapped $angle
        } else {
            set step [expr {$angle - $last}]
            set step [expr {$step - 2.0 * $pi * round($step / (2.0 * $pi))}]
            set unwrapped [expr {[lindex $phase end] + $step}]
        }
        lappend phase $unwrapped
        set last $angle
    }

    if {[lindex $gain 0] <= 0.0} {
        error "loop gain below one at [lindex $frequencies 0] Hz"
    }
    # at most one integration at the lowest frequency, so beyond 135 deg the sign is wrong
    if {$check_sign && abs([lindex $phase 0]) > 0.75 * $pi} {
        error "positive feedback at [lindex $frequencies 0] Hz"
    }
    for {set index 1} {$index < [llength $gain]} {incr index} {
        set above [lindex $gain $index-1]
        set below [lindex $gain $index]
        if {$above > 0.0 && $below <= 0.0} {
            set fraction [expr {$above / ($above - $below)}]
            set low [lindex $frequencies $index-1]
            set high [lindex $frequencies $index]
            set crossing [expr {$low * pow($high / $low, $fraction)}]
            set angle [expr {[lindex $phase $index-1] + $fraction * ([lindex $phase $index] - [lindex $phase $index-1])}]
            return [dict create crossover_hz $crossing pm_deg [expr {180.0 + $angle * 180.0 / $pi}] \
                start_phase_deg [expr {[lindex $phase 0] * 180.0 / $pi}]]
        }
    }
    error "no unity-gain crossing up to [lindex $frequencies end] Hz"
}
