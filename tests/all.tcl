package require tcltest
namespace import tcltest::*
configure -verbose {} -testdir [file dirname [file normalize [info script]]]

source [file join [file dirname [info script]] .. benches measure.tcl]

proc stream {pattern count} {
    set bits {}
    while {[llength $bits] < $count} {
        lappend bits {*}$pattern
    }
    return [lrange $bits 0 [expr {$count - 1}]]
}

test mean-constant {a stream of ones has a mean of one} -body {
    measure::weighted_mean [stream {1} 288] 32 256
} -result 1.0

test mean-alternating {an alternating stream has a mean of zero} -body {
    measure::weighted_mean [stream {1 -1} 288] 32 256
} -result 0.0

test mean-density {a density of 0.75 gives a mean of 0.5} -body {
    measure::weighted_mean [stream {1 1 1 -1} 288] 32 256
} -result 0.5

test mean-warmup {the warm-up decisions are left out} -body {
    measure::weighted_mean [concat [stream {-1} 32] [stream {1} 256]] 32 256
} -result 1.0

test mean-triangular {ones at the ends weigh less, so a plain mean of zero reads -0.4961} -body {
    set bits [concat [stream {-1} 32] [stream {1} 64] [stream {-1} 128] [stream {1} 64]]
    format %.4f [measure::weighted_mean $bits 32 256]
} -result -0.4961

test mean-triangular-centre {ones in the middle weigh more than at the ends} -body {
    set bits [concat [stream {-1} 32] [stream {-1} 64] [stream {1} 128] [stream {-1} 64]]
    format %.4f [measure::weighted_mean $bits 32 256]
} -result 0.4961

test mean-short {too few decisions is an error} -body {
    measure::weighted_mean [stream {1} 100] 32 256
} -returnCodes error -match glob -result "only 100 decisions*"

test decisions-threshold {levels near the rails are thresholded at half the supply} -body {
    measure::decisions {1.7 0.1 1.63 0.17} 1.8
} -result {1 -1 1 -1}

test decisions-midrail {a level near mid-supply is an unresolved latch, not a decision} -body {
    measure::decisions {1.7 0.1 0.95 0.1} 1.8
} -returnCodes error -result "decision 2 is unresolved at 0.95 V"

test decisions-band {the band is 10% of the supply from each rail} -body {
    list [measure::decisions {0.15 1.5} 1.62] [catch {measure::decisions {0.19 1.7} 1.8}] [catch {measure::decisions {0.1 1.5} 1.98}]
} -result {{-1 1} 1 1}

test decisions-garbled {a word in the levels is an error} -body {
    measure::decisions {1.7 x 0.1} 1.8
} -returnCodes error -match glob -result "not a number*"

test decisions-empty {no levels is an error} -body {
    measure::decisions {} 1.8
} -returnCodes error -result "no samples"

test error-sign {the error is positive whatever the sign} -body {
    list [measure::error_pct 0.49 0.5] [measure::error_pct -0.49 -0.5] [measure::error_pct 0.5 -0.5]
} -match glob -result {1.0000000000000* 1.0000000000000* 100.0}

proc exponential {tau kick_at kick} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 0.1}]
        set value [expr {0.5 * (1.0 - exp(-$time / $tau))}]
        if {$time > $kick_at} {
            set value [expr {$value - $kick}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test settle-exponential {a 4 ns pole settles to 0.5% in about 21.2 ns} -body {
    lassign [exponential 4.0 1e9 0] times values
    format %.1f [measure::settle_time $times $values 0.0 100.0 0.005 0.5]
} -result 21.2

test settle-kick {a kick after the end does not move the figure} -body {
    lassign [exponential 4.0 101.0 0.1] times values
    format %.1f [measure::settle_time $times $values 0.0 100.0 0.005 0.5]
} -result 21.2

test settle-slow {a pole twice as slow settles twice as late} -body {
    lassign [exponential 8.0 1e9 0] times values
    format %.1f [measure::settle_time $times $values 0.0 140.0 0.005 0.5]
} -result 42.4

test settle-garbled {a word in the waveform is an error} -body {
    measure::settle_time {0 1 x} {0 1 2} 0 2 0.005 0.5
} -returnCodes error -match glob -result "not a number*"

set cases [file join [file dirname [file normalize [info script]]] cases]
set benches [file join [file dirname [file normalize [info script]]] .. benches]

test power-known {1.8 V x 500 uA plus 1.2 V x 10 uA less 0.4 V x 10 uA is 0.908 mW} -body {
    format %.4f [measure::power_mw 1.8 500 1.2 10 0.4 -10]
} -result 0.9080

test power-sign {a reference that takes current back lowers the power} -body {
    list [format %.4f [measure::power_mw 1.8 500 1.2 -10 0.4 10]] [format %.4f [measure::power_mw 1.8 1000 1.2 0 0.4 0]]
} -result {0.8920 1.8000}

test power-garbled {a word among the currents is an error} -body {
    measure::power_mw 1.8 abc 1.2 10 0.4 -10
} -returnCodes error -match glob -result "not a number*"

test read-missing {a missing file is an error} -body {
    measure::read_numbers [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "cannot read*"

test read-garbled {a word in a decisions file is an error} -body {
    measure::read_numbers [file join $cases decisions_garbled.txt]
} -returnCodes error -match glob -result "not a number: ok"

test waveform-odd {a waveform with an odd count of numbers is an error} -body {
    measure::read_waveform [file join $cases waveform_odd.txt]
} -returnCodes error -match glob -result "not a two-column waveform*"

test value-at {the value at a time is the last sample at or before it} -body {
    list [measure::value_at {0 1 2 3} {10 11 12 13} 2.5] [measure::value_at {0 1 2 3} {10 11 12 13} 1]
} -result {12 11}

test value-at-early {a time before the first sample is an error} -body {
    measure::value_at {1 2} {10 11} 0.5
} -returnCodes error -match glob -result "no sample*"

proc run_post {script directory xin} {
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_XIN) $xin
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VREFP) 1.2
    set ::env(SIGNOFF_VREFN) 0.4
    set code [catch {exec tclsh [file join $::benches $script] 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_XIN SIGNOFF_VDD SIGNOFF_VREFP SIGNOFF_VREFN} {
        unset ::env($name)
    }
    return [list $code $output]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set work [file join [tcltest::temporaryDirectory] post_cases]
file mkdir $work

# ph2 high from 2 to 30 ns of each 62.5 ns cycle, edges 1 ns long, both common modes
# at their offsets all through, and a spike of one integrator 1 ns before one chosen ph2 end
proc write_common_mode {path cycles offset1 offset2 {spike 0.0} {spike_cycle -1}} {
    set lines {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set base [expr {3e-6 + $cycle * 62.5e-9}]
        foreach {at ph2} {0 0.0 2e-9 0.0 3e-9 1.8 27.5e-9 1.8 29e-9 1.8 29.5e-9 1.8 30e-9 1.8 31e-9 0.0} {
            set time [expr {$base + $at}]
            set first $offset1
            if {$cycle == $spike_cycle && ($at == 29e-9 || $at == 29.5e-9)} {
                set first [expr {$offset1 + $spike}]
            }
            lappend lines "$time $first $offset2 $ph2"
        }
    }
    write_file $path [join $lines \n]
}

proc write_run {directory bits {currents "500 10 -10"}} {
    set levels {}
    foreach bit $bits {
        lappend levels [expr {$bit > 0 ? 1.79 : 0.01}]
    }
    write_file [file join $directory decisions.txt] $levels
    write_file [file join $directory currents.txt] $currents
    write_common_mode [file join $directory common_mode.txt] 290 0.002 -0.003
}

test mod-dc-figures {a density of 0.75 at x = 0.5 reads no error, and the power comes from all three sources} -setup {
    write_run $work [stream {1 1 1 -1} 288]
} -body {
    set figures [measure::modulator_figures $work 0.5 1.8 1.2 0.4]
    list [dict get $figures err_pct] [dict get $figures power_mw] [format %.2f [dict get $figures cm_dev_mv]]
} -result {0.0 0.908 3.00}

test mod-dc-sign {the same stream against x = -0.5 is 100% off} -body {
    dict get [measure::modulator_figures $work -0.5 1.8 1.2 0.4] err_pct
} -result 100.0

test mod-dc-currents {two currents instead of three are an error} -setup {
    file copy -force [file join $cases currents_short.txt] [file join $work currents.txt]
} -body {
    measure::modulator_figures $work 0.5 1.8 1.2 0.4
} -returnCodes error -match glob -result "expected three source currents*"

test mod-dc-missing {no decisions file is an error} -setup {
    file delete [file join $work decisions.txt]
} -body {
    measure::modulator_figures $work 0.5 1.8 1.2 0.4
} -returnCodes error -match glob -result "cannot read*"

test cm-spike {a 60 mV excursion 1 ns before one end of ph2 reads 60 mV, though its mean is small} -setup {
    write_common_mode [file join $work cm.txt] 290 0.002 -0.003 0.058 100
} -body {
    format %.2f [measure::common_mode_deviation [file join $work cm.txt] 1.8 5e-6 21e-6 256]
} -result 60.00

test cm-spike-second {the larger of the two integrators is read, whichever it is} -setup {
    write_common_mode [file join $work cm.txt] 290 -0.004 0.020
} -body {
    format %.2f [measure::common_mode_deviation [file join $work cm.txt] 1.8 5e-6 21e-6 256]
} -result 20.00

test cm-spike-outside {an excursion in a warm-up cycle is not read} -setup {
    write_common_mode [file join $work cm.txt] 290 0.002 -0.003 0.058 10
} -body {
    format %.2f [measure::common_mode_deviation [file join $work cm.txt] 1.8 5e-6 21e-6 256]
} -result 3.00

test cm-edges {too few ends of ph2 in the window are an error} -setup {
    write_common_mode [file join $work cm.txt] 200 0.002 -0.003
} -body {
    measure::common_mode_deviation [file join $work cm.txt] 1.8 5e-6 21e-6 256
} -returnCodes error -match glob -result "*ends of ph2*expected 256"

test cm-garbled {a three-column file is an error} -setup {
    write_file [file join $work cm.txt] "0 0.1 0.2\n1 0.1 0.2\n2 0.1 0.2"
} -body {
    measure::common_mode_deviation [file join $work cm.txt] 1.8 0 3 1
} -returnCodes error -match glob -result "not a four-column waveform*"

test interpolate-between {a value between two samples is interpolated} -body {
    list [measure::interpolate {0 1 2} {0 10 30} 1.5] [measure::interpolate {0 1 2} {0 10 30} 0.25]
} -result {20.0 2.5}

test interpolate-outside {a time after the last sample is an error} -body {
    measure::interpolate {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result "no samples*"

proc write_step {directory tau kick {kicked 110e-9}} {
    set lines {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set value [expr {$time < 10e-9 ? 0.0 : 0.5 * (1.0 - exp(-($time - 10e-9) / $tau))}]
        if {$time > $kicked} {
            set value [expr {$value - $kick}]
        }
        lappend lines "$time $value"
    }
    write_file [file join $directory step.txt] [join $lines \n]
    write_file [file join $directory edges.txt] "10e-9 110e-9 140e-9"
}

test post-integ-step {a 4 ns pole from ph2 rising settles in about 21.2 ns} -setup {
    write_step $work 4e-9 0.0
} -body {
    lassign [run_post integ_step_post.tcl $work 0] code output
    regexp {settle_ns = (\S+)} $output -> settle
    list $code [format %.1f $settle]
} -result {0 21.2}

test post-integ-step-kick {a kick in the next ph1 moves the hold error, not the settling} -setup {
    write_step $work 4e-9 0.01
} -body {
    lassign [run_post integ_step_post.tcl $work 0] code output
    regexp {settle_ns = (\S+)} $output -> settle
    regexp {hold_err_pct = (\S+)} $output -> hold
    list $code [format %.1f $settle] [format %.1f $hold]
} -result {0 21.2 -2.0}

test post-integ-step-edge {a kick of 0.6% from 0.5 ns before ph2 falls moves neither the final value nor the settling} -setup {
    write_step $work 4e-9 0.003 109.5e-9
} -body {
    lassign [run_post integ_step_post.tcl $work 0] code output
    regexp {settle_ns = (\S+)} $output -> settle
    regexp {step_v = (\S+)} $output -> step
    list $code [format %.1f $settle] [format %.4f $step]
} -result {0 21.2 0.5000}

test post-integ-step-flat {an output that does not move fails the script} -setup {
    write_step $work 1e-3 0.0
} -body {
    lindex [run_post integ_step_post.tcl $work 0] 0
} -result 1

# the schedule of integ_coef, run through the ideal difference equations
proc coefficient_decision {k warmup window} {
    if {$k == $warmup + 1 || $k == $warmup + $window + 7} {
        return 1
    }
    if {$k == $warmup + 2 || $k == $warmup + 4} {
        return -1
    }
    return [expr {$k % 2 == 0 ? 1 : -1}]
}

proc coefficient_samples {a1 b1 g leak {a2 0.5} {b2 0.5} {leak2 0.0} {warmup 24} {window 8}} {
    set rows {}
    set y1 0.0
    set y2 0.0
    for {set k 0} {$k < $warmup + 9 + 2 * $window} {incr k} {
        set d [coefficient_decision $k $warmup $window]
        set vin [expr {($k == $warmup + 1 || $k == $warmup + 2) ? 0.0 : 0.8 * $d}]
        set next1 [expr {(1.0 - $leak) * $y1 + $a1 * $vin - $b1 * 0.8 * $d - $g * $y2}]
        set y2 [expr {(1.0 - $leak2) * $y2 + $a2 * $y1 - $b2 * 0.8 * $d}]
        set y1 $next1
        lappend rows [list $k $y1 $y2 $vin 0.8]
    }
    return [dict create warmup $warmup window $window rows $rows]
}

proc rounded {coefficients} {
    set out {}
    dict for {name value} $coefficients {
        lappend out $name [format %.5f $value]
    }
    return $out
}

test coef-ideal {the ideal loop gives back its own coefficients} -body {
    rounded [measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.0]]
} -result {a1 0.50000 b1 0.50000 g 0.00400 a2 0.50000 b2 0.50000}

test coef-unequal {unequal a1 and b1 and a doubled g are told apart} -body {
    rounded [measure::coefficients [coefficient_samples 0.45 0.55 0.008 0.0]]
} -result {a1 0.45000 b1 0.55000 g 0.00800 a2 0.50000 b2 0.50000}

test coef-sign {a resonator wired straight reads a negative g} -body {
    rounded [measure::coefficients [coefficient_samples 0.5 0.5 -0.004 0.0]]
} -result {a1 0.50000 b1 0.50000 g -0.00400 a2 0.50000 b2 0.50000}

test coef-leak {a leak of 0.3% moves g by less than 0.0003} -body {
    set g [dict get [measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.003]] g]
    expr {abs($g - 0.004) < 0.0003}
} -result 1

test coef-schedule {a shorter warm-up and window give the same coefficients} -body {
    rounded [measure::coefficients [coefficient_samples 0.45 0.55 0.008 0.0 0.48 0.52 0.0 8 4]]
} -result {a1 0.45000 b1 0.55000 g 0.00800 a2 0.48000 b2 0.52000}

test coef-schedule-other {samples read with another schedule than their own are an error} -body {
    set samples [coefficient_samples 0.5 0.5 0.004 0.0]
    dict set samples window 4
    measure::coefficients $samples
} -returnCodes error -result "49 cycles, need 41"

test coef-schedule-odd {an odd window is an error} -body {
    measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.0 0.5 0.5 0.0 24 7]
} -returnCodes error -match glob -result "a window of 7 cycles*"

test coef-short {a run cut short is an error} -body {
    set samples [coefficient_samples 0.5 0.5 0.004 0.0]
    dict set samples rows [lrange [dict get $samples rows] 0 40]
    measure::coefficients $samples
} -returnCodes error -result "41 cycles, need 49"

test coef-garbled {a word in a row is an error} -body {
    set samples [coefficient_samples 0.5 0.5 0.004 0.0]
    set rows [dict get $samples rows]
    lset rows 3 2 nan-ish
    dict set samples rows $rows
    measure::coefficients $samples
} -returnCodes error -match glob -result "not a number*"

proc write_samples {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test samples-header {a samples file with another header is an error} -body {
    set path [file join $work samples.txt]
    write_samples $path {"warmup 24 window 8" "cycle y1 y2 vin" "0 0.1 0.2 0.8"}
    measure::read_samples $path
} -returnCodes error -match glob -result "unexpected header*"

test samples-schedule {a samples file without its schedule is an error} -body {
    set path [file join $work samples.txt]
    write_samples $path {"cycle y1 y2 vin vref" "0 0.1 0.2 0.8 0.8"}
    measure::read_samples $path
} -returnCodes error -match glob -result "no schedule*"

test samples-missing {a missing samples file is an error} -body {
    measure::read_samples [file join $work absent.txt]
} -returnCodes error -match glob -result "cannot read*"

test samples-rows {the schedule and the rows come back} -body {
    set path [file join $work samples.txt]
    write_samples $path {"warmup 12 window 6" "cycle y1 y2 vin vref" "0 0.1 0.2 0.8 0.8" "1 0.3  -0.2 -0.8 0.8"}
    measure::read_samples $path
} -result {warmup 12 window 6 rows {{0 0.1 0.2 0.8 0.8} {1 0.3 -0.2 -0.8 0.8}}}

test coef-second-unequal {unequal a2 and b2 are told apart} -body {
    set coefficients [measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.0 0.45 0.55]]
    rounded [dict filter $coefficients key a2 b2]
} -result {a2 0.45000 b2 0.55000}

test coef-second-sign {the first integrator's output wired crossed reads a negative a2} -body {
    set coefficients [measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.0 -0.5 0.5]]
    rounded [dict filter $coefficients key a2 b2]
} -result {a2 -0.50000 b2 0.50000}

test coef-second-leak {a leak of 0.3% on y2 leaves a2 and b2 as they are} -body {
    set coefficients [measure::coefficients [coefficient_samples 0.5 0.5 0.004 0.0 0.5 0.5 0.003]]
    rounded [dict filter $coefficients key a2 b2]
} -result {a2 0.50000 b2 0.50000}

test coef-second-timing {y2 fed with y1 of the same cycle does not read as 0.5} -body {
    set samples [coefficient_samples 0.5 0.5 0.004 0.0]
    set shifted {}
    set y2 0.0
    foreach row [dict get $samples rows] {
        lassign $row k y1 old_y2 vin vref
        set d [coefficient_decision $k 24 8]
        set y2 [expr {$y2 + 0.5 * $y1 - 0.5 * 0.8 * $d}]
        lappend shifted [list $k $y1 $y2 $vin $vref]
    }
    dict set samples rows $shifted
    set a2 [dict get [measure::coefficients $samples] a2]
    expr {abs($a2 - 0.5) > 0.05}
} -result 1

source [file join [file dirname [file normalize [info script]]] .. tools crossings.tcl]
set crossing_rows [list [dict create name bias_start max 2 unit us] [dict create name ota_gain min 45 unit dB]]

test crossings-worst {the worst of two points is taken in either order} -body {
    set first [read_values [file join $cases crossings_values.csv] $crossing_rows]
    set second [read_values [file join $cases crossings_values_swapped.csv] $crossing_rows]
    list [dict get $first {bias_start ss_rc_low}] [dict get $second {bias_start ss_rc_low}]
} -result {0.5 0.5}

test crossings-cells {a missed limit and a missing run are written as such} -body {
    set values [dict create {ota_gain ss_rc_low} 44.0]
    list [cell [lindex $crossing_rows 1] ss_rc_low $values] [cell [lindex $crossing_rows 0] ss_rc_low $values]
} -result {{44 missed} {no value}}

test crossings-garbled {a word in place of a value is an error} -body {
    read_values [file join $cases crossings_garbled.csv] $crossing_rows
} -returnCodes error -match glob -result "not a number*"

test crossings-missing {a missing values file is an error} -body {
    read_values [file join $cases no_such_file.csv] $crossing_rows
} -returnCodes error -match glob -result "no values*"

file delete -force $work

# the clock that each deck gives the comparator on y2
proc comparator_clock {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^x\w+\s+y2p\s+y2n\s+(\S+)\s.*\scomparator\s*$} $text -> clock]} {
        error "no comparator on y2 in $path"
    }
    return $clock
}

test comparator-clock {the comparator and integ_coef benches clock the comparator as sdm does} -body {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set clock [comparator_clock [file join $root spice sdm.spice]]
    list $clock [comparator_clock [file join $root benches comp.spice]] [comparator_clock [file join $root benches integ_coef.spice]]
} -result {ph2db ph2db ph2db}

test comparator-clock-missing {a deck without the comparator is an error} -body {
    comparator_clock [file join [file dirname [file normalize [info script]]] cases two_pole_loop.spice]
} -returnCodes error -match glob -result "no comparator on y2*"

# the gates of every switch that connects a capacitor to y2, the resonator's in integ1
# (through resp and resn) and the hold load's in integ2 (a plate whose other side is y2)
# the element lines of one subcircuit, each as its words, with continuations joined
proc subckt_lines {path subckt} {
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] { }]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend lines $words
        }
    }
    if {[llength $lines] == 0} {
        error "no subcircuit $subckt in $path"
    }
    return $lines
}

proc y2_switch_gates {path subckt nets} {
    set lines [subckt_lines $path $subckt]
    set plates {}
    foreach words $lines {
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            lassign $words name a b
            if {$a in $nets && ![string match vg* $b]} {
                lappend plates $b
            } elseif {$b in $nets && ![string match vg* $a]} {
                lappend plates $a
            }
        }
    }
    set gates {}
    foreach words $lines {
        if {[lindex $words end] eq "tgate"} {
            lassign $words name a b on
            if {$a in $nets || $b in $nets || $a in $plates || $b in $plates} {
                lappend gates $on
            }
        }
    }
    if {[llength $gates] == 0} {
        error "no switch on [join $nets { or }] in $subckt"
    }
    return [lsort -unique $gates]
}

# ph1 rises before ph1d, and hold (ph1 and ph1d) after both, so the first of these
# in that order is the first phase that loads y2
proc first_load_phase {gates} {
    foreach phase {ph1 ph1d hold} {
        if {$phase in $gates} {
            return $phase
        }
    }
    error "no ph1, ph1d or hold among [join $gates {, }]"
}

# the gates of the devices that drive hold and holdb, through their series nodes
proc hold_inputs {path subckt} {
    set devices {}
    foreach words [subckt_lines $path $subckt] {
        if {[string match *fet* [lindex $words 5]]} {
            lappend devices [lrange $words 1 3]
        }
    }
    set nodes {hold holdb}
    set inputs {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device drain gate source
            if {$drain in $nodes || $source in $nodes} {
                foreach node [list $drain $source] {
                    if {$node ni $nodes && $node ni {vdd vss}} {
                        lappend nodes $node
                        set grown 1
                    }
                }
                if {$gate ni $inputs} {
                    lappend inputs $gate
                }
            }
        }
    }
    if {[llength $inputs] == 0} {
        error "no gate drives hold in $subckt"
    }
    return [lsort $inputs]
}

proc comp_window_phase {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*meas tran tload when v\((\w+)\)} $text -> phase]} {
        error "no window end in $path"
    }
    return $phase
}

test y2-switches {comp reads its window up to the first phase that switches onto y2} -body {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set gates [concat [y2_switch_gates [file join $root spice integ1.spice] integ1_net {resp resn}] \
        [y2_switch_gates [file join $root spice integ2.spice] integ2_net {outp outn}]]
    list [first_load_phase $gates] [comp_window_phase [file join $root benches comp.spice]]
} -result {ph1d ph1d}

test y2-switches-first {a switch on ph1 comes before one on ph1d, and one on ph1d before hold} -body {
    list [first_load_phase {ph1d ph1}] [first_load_phase {hold ph1d}] [first_load_phase {hold}]
} -result {ph1 ph1d hold}

test y2-switches-unknown {a switch on no phase of ph1 is an error} -body {
    first_load_phase {ph2 ph2d}
} -returnCodes error -match glob -result "no ph1, ph1d or hold*"

test hold-inputs {integ2's hold phase is made from ph1 and ph1d alone, so it cannot rise before ph1d} -body {
    hold_inputs [file join [file dirname [file normalize [info script]]] .. spice integ2.spice] integ2_net
} -result {ph1 ph1b ph1d ph1db}

test hold-inputs-missing {a subcircuit without the hold gate is an error} -body {
    hold_inputs [file join $cases hold_on_ph1.spice] net
} -returnCodes error -match glob -result "no gate drives hold*"

test y2-switches-ph1 {a hold load switched on ph1 is seen} -body {
    y2_switch_gates [file join $cases hold_on_ph1.spice] net {outp outn}
} -result {ph1}

test y2-switches-missing {a subcircuit that is not there is an error} -body {
    set root [file join [file dirname [file normalize [info script]]] ..]
    y2_switch_gates [file join $root spice integ2.spice] integ9_net {outp outn}
} -returnCodes error -match glob -result "no subcircuit*"

source [file join [file dirname [file normalize [info script]]] .. benches model_params.tcl]

proc mismatch_of {name} {
    set ::env(SIGNOFF_HEADER) [file join $::cases $name]
    try {
        return [params::mismatch_sample]
    } finally {
        unset ::env(SIGNOFF_HEADER)
    }
}

test mismatch-sample {a header with the mismatch switch on is a sample, one with it off a corner} -body {
    list [mismatch_of header_sample.spice] [mismatch_of header_corner.spice]
} -result {1 0}

test mismatch-missing {a header without the switch is an error} -body {
    mismatch_of header_no_switch.spice
} -returnCodes error -result "the header does not set MC_MM_SWITCH"

source [file join [file dirname [file normalize [info script]]] spectrum.test]
source [file join [file dirname [file normalize [info script]]] model.test]
source [file join [file dirname [file normalize [info script]]] records.test]
source [file join [file dirname [file normalize [info script]]] loop.test]
source [file join [file dirname [file normalize [info script]]] cpu.test]
source [file join [file dirname [file normalize [info script]]] net_caps.test]

set failed [expr {$tcltest::numTests(Failed)}]
set passed [expr {$tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
