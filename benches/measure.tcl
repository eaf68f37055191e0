namespace eval measure {}

proc measure::numbers {values} {
    if {[llength $values] == 0} {
        error "no samples"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    return $values
}

# decisions are logic levels in volts, thresholded at half the supply
# a level more than 10% of the supply from both rails is a latch still unresolved when read
proc measure::decisions {levels vdd} {
    set bits {}
    set index 0
    foreach level [measure::numbers $levels] {
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "decision $index is unresolved at $level V"
        }
        lappend bits [expr {$level > $vdd / 2.0 ? 1 : -1}]
        incr index
    }
    return $bits
}

proc measure::weighted_mean {bits warmup count} {
    if {[llength $bits] < $warmup + $count} {
        error "only [llength $bits] decisions, need [expr {$warmup + $count}]"
    }
    set window [lrange $bits $warmup [expr {$warmup + $count - 1}]]
    set sum 0.0
    set weights 0.0
    set index 0
    foreach bit $window {
        if {$bit != 1 && $bit != -1} {
            error "not a decision: $bit"
        }
        set weight [expr {min($index + 1, $count - $index)}]
        set sum [expr {$sum + $weight * $bit}]
        set weights [expr {$weights + $weight}]
        incr index
    }
    return [expr {$sum / $weights}]
}

proc measure::error_pct {mean xin} {
    return [expr {100.0 * abs($mean - $xin)}]
}

# last entry into the band around the value just before the end of the search
proc measure::settle_time {times values start end band_fraction step} {
    measure::numbers $times
    measure::numbers $values
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set final {}
    foreach time $times value $values {
        if {$time <= $end} {
            set final $value
        }
    }
    if {$final eq {} || [lindex $times 0] > $start} {
        error "no samples between $start and $end"
    }
    set band [expr {abs($band_fraction * $step)}]
    set entry $start
    set previous_time {}
    set previous_out 0
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        set out [expr {abs($value - $final) > $band}]
        if {$previous_time ne {} && $previous_out && !$out} {
            set entry $time
        }
        set previous_time $time
        set previous_out $out
    }
    return [expr {$entry - $start}]
}

# integ_step's long ph2: the step from ph2 rising to ph2 falling, its 0.5% time and the level at the end of the next ph1
proc measure::step_settling {times values edges} {
    if {[llength $edges] != 3} {
        error "expected three edges, found [llength $edges]"
    }
    lassign [measure::numbers $edges] ph2_rise ph2_fall ph1_fall

    # the final value is read 1 ns before ph2 falls through half the supply, because at
    # ff_cold the falling edge already kicks the output by 0.6% of the step at that crossing
    set end [expr {$ph2_fall - 1e-9}]
    if {$end <= $ph2_rise} {
        error "ph2 falls within 1 ns of its rise"
    }
    set before [measure::value_at $times $values $ph2_rise]
    set final [measure::value_at $times $values $end]
    set held [measure::value_at $times $values $ph1_fall]
    set step [expr {$final - $before}]
    if {abs($step) < 0.1} {
        error "the output moved only $step V in the long ph2"
    }
    set settle [measure::settle_time $times $values $ph2_rise $end 0.005 $step]
    return [dict create ph2_rise $ph2_rise ph2_fall $ph2_fall end $end before $before final $final held $held \
                step $step settle $settle]
}

proc measure::power_mw {vdd idd_ua vrefp irefp_ua vrefn irefn_ua} {
    measure::numbers [list $vdd $idd_ua $vrefp $irefp_ua $vrefn $irefn_ua]
    return [expr {($vdd * $idd_ua + $vrefp * $irefp_ua + $vrefn * $irefn_ua) / 1000.0}]
}

proc measure::read_numbers {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [measure::numbers [regexp -all -inline {\S+} $text]]
}

# two columns, time and value, as wrdata writes them
proc measure::read_waveform {path} {
    set words [measure::read_numbers $path]
    if {[llength $words] % 2 != 0 || [llength $words] < 4} {
        error "not a two-column waveform: $path"
    }
    set times {}
    set values {}
    foreach {time value} $words {
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc measure::value_at {times values at} {
    set found {}
    foreach time $times value $values {
        if {$time > $at} {
            break
        }
        set found $value
    }
    if {$found eq {}} {
        error "no sample at or before $at"
    }
    return $found
}

# the samples that integ_coef writes, its schedule on the first line and one row a cycle below its header
proc measure::read_samples {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    gets $channel schedule
    gets $channel header
    if {![regexp {^warmup (\d+) window (\d+)$} $schedule -> warmup window]} {
        close $channel
        error "no schedule in $path: $schedule"
    }
    if {$header ne "cycle y1 y2 vin vref"} {
        close $channel
        error "unexpected header in $path: $header"
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return [dict create warmup $warmup window $window rows $rows]
}

# integ_coef's samples: w cycles of warm-up, three steps, then two blocks of 3 + n cycles with n the window
proc measure::coefficients {samples} {
    foreach name {warmup window rows} {
        if {![dict exists $samples $name]} {
            error "no $name in the samples"
        }
    }
    set warmup [dict get $samples warmup]
    set window [dict get $samples window]
    if {![string is integer -strict $warmup] || $warmup < 8 || $warmup % 2 != 0} {
        error "a warm-up of $warmup cycles, need an even count of at least 8"
    }
    if {![string is integer -strict $window] || $window < 2 || $window % 2 != 0} {
        error "a window of $window cycles, need an even count of at least 2"
    }
    set needed [expr {$warmup + 9 + 2 * $window}]

    set count 0
    foreach row [dict get $samples rows] {
        if {[llength $row] != 5} {
            error "not five fields: $row"
        }
        measure::numbers $row
        lassign $row cycle y1 y2 vin vref
        if {$cycle != $count} {
            error "cycle $cycle where $count was expected"
        }
        set Y1($cycle) $y1
        set Y2($cycle) $y2
        set VIN($cycle) $vin
        set VREF($cycle) $vref
        incr count
    }
    if {$count != $needed} {
        error "$count cycles, need $needed"
    }

    # schedule
    set before [expr {$warmup - 1}]
    set first $warmup
    set second [expr {$warmup + 1}]
    set third [expr {$warmup + 2}]
    set parked [expr {$warmup + 4}]
    set moved [expr {$warmup + $window + 7}]
    set high_end [expr {$warmup + $window + 5}]
    set low_end [expr {$warmup + 2 * $window + 8}]

    # g from the drift of y1 with y2 parked high and low
    set high 0.0
    set low 0.0
    for {set k [expr {$high_end - $window}]} {$k < $high_end} {incr k} {
        set high [expr {$high + $Y2($k)}]
    }
    for {set k [expr {$low_end - $window}]} {$k < $low_end} {incr k} {
        set low [expr {$low + $Y2($k)}]
    }
    if {abs($high - $low) < 0.125 * $window} {
        error "y2 did not move between the two windows"
    }
    set drift_high [expr {$Y1($high_end) - $Y1([expr {$high_end - $window}])}]
    set drift_low [expr {$Y1($low_end) - $Y1([expr {$low_end - $window}])}]
    set g [expr {-($drift_high - $drift_low) / ($high - $low)}]

    # a1 and b1 from the three steps, with the g term taken out
    set step_a [expr {$Y1($first) - $Y1($before)}]
    set step_b [expr {$Y1($second) - $Y1($first)}]
    set step_c [expr {$Y1($third) - $Y1($second)}]
    set a1 [expr {($step_a - $step_b + $g * ($Y2($before) - $Y2($first))) / ($VIN($first) - $VIN($second))}]
    set b1 [expr {($step_c - $step_b + $g * ($Y2($second) - $Y2($first)) - $a1 * ($VIN($third) - $VIN($second))) / ($VREF($second) + $VREF($third))}]

    # a2 and b2 from a least-squares fit of every y2 step from 8 cycles before the steps
    # y2 samples y1 in ph1, so each step takes y1 of the cycle before
    # the fit also takes a leak on y2 and an offset, so that neither moves a2 or b2
    if {abs($Y1($second) - $Y1($first)) < 0.1} {
        error "y1 did not move in cycle $second"
    }
    package require math::linearalgebra
    set matrix {}
    set steps {}
    for {set k [expr {max($warmup - 8, 1)}]} {$k < $count} {incr k} {
        set previous [expr {$k - 1}]
        if {$k == $second || $k == $moved} {
            set d 1
        } elseif {$k == $third || $k == $parked} {
            set d -1
        } else {
            set d [expr {$k % 2 == 0 ? 1 : -1}]
        }
        lappend matrix [list $Y1($previous) [expr {-$d * $VREF($k)}] [expr {-$Y2($previous)}] 1.0]
        lappend steps [expr {$Y2($k) - $Y2($previous)}]
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $steps] a2 b2
    return [dict create a1 $a1 b1 $b1 g $g a2 $a2 b2 $b2]
}

# falling crossings of a level between two times, interpolated between samples
proc measure::falling_edges {times values level from to} {
    measure::numbers $times
    measure::numbers $values
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set edges {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_value > $level && $value <= $level} {
            set edge [expr {$previous_time + ($previous_value - $level) * ($time - $previous_time) / ($previous_value - $value)}]
            if {$edge >= $from && $edge <= $to} {
                lappend edges $edge
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

proc measure::interpolate {times values at} {
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq {}} {
                if {$time == $at} {
                    return $value
                }
                break
            }
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no samples around $at"
}

# the largest abs(common mode - vcmo) of either integrator, 1 ns before each ph2 falls
# a waveform file holds time, both offsets from vcmo in volts and ph2, one row a time point
proc measure::common_mode_deviation {path vdd from to count} {
    set words [measure::read_numbers $path]
    if {[llength $words] % 4 != 0 || [llength $words] < 8} {
        error "not a four-column waveform: $path"
    }
    set times {}
    set first {}
    set second {}
    set clock {}
    foreach {time offset1 offset2 ph2} $words {
        lappend times $time
        lappend first $offset1
        lappend second $offset2
        lappend clock $ph2
    }
    set edges [measure::falling_edges $times $clock [expr {$vdd / 2.0}] $from $to]
    if {[llength $edges] != $count} {
        error "[llength $edges] ends of ph2 between $from and $to, expected $count"
    }
    set largest 0.0
    foreach edge $edges {
        set at [expr {$edge - 1e-9}]
        foreach offsets [list $first $second] {
            set deviation [expr {abs([measure::interpolate $times $offsets $at])}]
            set largest [expr {max($largest, $deviation)}]
        }
    }
    return [expr {1e3 * $largest}]
}

# the figures of one mod_dc run on transistors, from the files that its deck writes
proc measure::modulator_figures {folder xin vdd vrefp vrefn} {
    set warmup 32
    set count 256
    set period 62.5e-9
    set start 3e-6
    set levels [measure::read_numbers [file join $folder decisions.txt]]
    set mean [measure::weighted_mean [measure::decisions $levels $vdd] $warmup $count]
    set currents [measure::read_numbers [file join $folder currents.txt]]
    if {[llength $currents] != 3} {
        error "expected three source currents, found [llength $currents]"
    }
    lassign $currents idd_ua irefp_ua irefn_ua
    set power [measure::power_mw $vdd $idd_ua $vrefp $irefp_ua $vrefn $irefn_ua]
    set from [expr {$start + $warmup * $period}]
    set to [expr {$start + ($warmup + $count) * $period}]
    set deviation [measure::common_mode_deviation [file join $folder common_mode.txt] $vdd $from $to $count]
    return [dict create mean $mean err_pct [measure::error_pct $mean $xin] power_mw $power cm_dev_mv $deviation]
}
