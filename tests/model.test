package require tcltest
namespace import tcltest::*

namespace eval model_case {
    variable here [file dirname [file normalize [info script]]]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable edges {10e-9 110e-9 140e-9}
    variable work [file join [tcltest::temporaryDirectory] model_case_[pid]]
}

if {$model_case::alone} {
    configure -verbose {} -testdir $model_case::here
}

source [file join $model_case::here .. benches model_params.tcl]

# the model's settling law as model/sdm.sv writes it, kept here to make waveforms
proc model_case::unsettled {step slew tau delay overshoot time} {
    if {$time <= $delay} {
        return $step
    }
    set size [expr {abs($step)}]
    set elapsed [expr {$time - $delay}]
    set knee [expr {$slew * $tau / (1.0 + $overshoot)}]
    if {$size > $knee} {
        set slew_time [expr {($size - $knee) / $slew}]
        if {$elapsed <= $slew_time} {
            set size [expr {$size - $slew * $elapsed}]
            return [expr {$step < 0 ? -$size : $size}]
        }
        set elapsed [expr {$elapsed - $slew_time}]
        set size $knee
    }
    set x [expr {$elapsed / $tau}]
    set size [expr {$size * exp(-$x) * (1.0 - $overshoot * $x)}]
    return [expr {$step < 0 ? -$size : $size}]
}

# a step from ph2 rising at 10 ns, settling by that law, on integ_step's 0.1 ns grid
proc model_case::step {slew tau {size 0.5} {delay 0.0} {overshoot 0.0}} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set value 0.0
        if {$time >= 10e-9} {
            set value [expr {$size - [unsettled $size $slew $tau $delay $overshoot [expr {$time - 10e-9}]]}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# integ_step's two files in a derivation folder of their own
proc model_case::blocks {name times values} {
    variable work
    variable edges
    set folder [file join $work $name]
    file mkdir [file join $folder integ_step]
    set channel [open [file join $folder integ_step step.txt] w]
    foreach time $times value $values {
        puts $channel "$time $value"
    }
    close $channel
    set channel [open [file join $folder integ_step edges.txt] w]
    puts $channel $edges
    close $channel
    return $folder
}

proc model_case::parameters {slew tau {delay 0.0} {overshoot 0.0}} {
    dict create slew_vps $slew tau1_s $tau delay_s $delay overshoot $overshoot tphase_s 30e-9
}

proc model_case::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test law-time {the fit's closed-form 0.5% time matches the law's step measured on the grid} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set grid [measure::settle_time $times $values 10e-9 110e-9 0.005 0.5]
    set closed [params::law_settle_time 0.5 5e7 3e-9 0.005]
    expr {abs($grid - $closed) < 0.1e-9}
} -result 1

test fit-known {a step that slews at 50 V/us and then settles with 3 ns gives both back} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [model_case::near [dict get $fit slew_vps] 5e7 0.001] [model_case::near [dict get $fit tau_s] 3e-9 0.02]
} -result {1 1}

test fit-negative {a falling step gives the same slew and tau} -body {
    lassign [model_case::step 5e7 3e-9 -0.5] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [model_case::near [dict get $fit slew_vps] 5e7 0.001] [model_case::near [dict get $fit tau_s] 3e-9 0.02]
} -result {1 1}

test fit-double {a time constant twice as long is read as twice as long} -body {
    lassign [model_case::step 5e7 6e-9] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    model_case::near [dict get $fit tau_s] 6e-9 0.02
} -result 1

test fit-single-pole {a step that never passes its final value gets no delay and no overshoot} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [dict get $fit delay_s] [dict get $fit overshoot]
} -result {0.0 0.0}

# 75 mV knee, a 10.2 mV swing 12.5 ns after ph2 rises, and the 0.5% time after it
test fit-swing {a step that waits 2 ns, slews at 50 V/us and swings back with 3 ns and an overshoot of 1 gives all four back} -body {
    lassign [model_case::step 5e7 3e-9 0.5 2e-9 1.0] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [model_case::near [dict get $fit slew_vps] 5e7 0.001] [model_case::near [dict get $fit tau_s] 3e-9 0.03] \
        [model_case::near [dict get $fit delay_s] 2e-9 0.1] [model_case::near [dict get $fit overshoot] 1.0 0.05]
} -result {1 1 1 1}

test fit-swing-negative {a falling step gives the same law} -body {
    lassign [model_case::step 5e7 3e-9 -0.5 2e-9 1.0] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [model_case::near [dict get $fit tau_s] 3e-9 0.03] [model_case::near [dict get $fit delay_s] 2e-9 0.1] \
        [model_case::near [dict get $fit overshoot] 1.0 0.05]
} -result {1 1 1}

# a swing of 0.45 mV stays inside the 2.5 mV band, so the 0.5% time comes before its peak
test fit-swing-inside {a swing that never leaves the band is fitted on the approach} -body {
    lassign [model_case::step 5e7 3e-9 0.5 2e-9 0.3] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    list [model_case::near [dict get $fit tau_s] 3e-9 0.03] [model_case::near [dict get $fit delay_s] 2e-9 0.15] \
        [model_case::near [dict get $fit overshoot] 0.3 0.05]
} -result {1 1 1}

test fit-swing-double {a time constant twice as long is read as twice as long} -body {
    lassign [model_case::step 5e7 6e-9 0.5 2e-9 1.0] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    model_case::near [dict get $fit tau_s] 6e-9 0.03
} -result 1

test fit-late-excursion {a small swing followed by a later excursion out of the band is an error} -body {
    lassign [model_case::step 5e7 3e-9 0.5 2e-9 0.3] times values
    set kicked {}
    foreach time $times value $values {
        lappend kicked [expr {$value - ($time > 60e-9 && $time < 62e-9 ? 5e-3 : 0.0)}]
    }
    params::fit_settling $times $kicked $model_case::edges
} -returnCodes error -match glob -result "integ_step's 0.5% time of * ns and its first swing of * mV at * ns do not fit one swing"

test fit-flat {an output that does not move is an error} -body {
    lassign [model_case::step 5e7 3e-9 0.01] times values
    params::fit_settling $times $values $model_case::edges
} -returnCodes error -match glob -result "the output moved only*"

test fit-garbled {a word in the waveform is an error} -body {
    lassign [model_case::step 5e7 3e-9] times values
    lset values 200 0.4x
    params::fit_settling $times $values $model_case::edges
} -returnCodes error -match glob -result "not a number*"

test fit-edges {two edges instead of three are an error} -body {
    lassign [model_case::step 5e7 3e-9] times values
    params::fit_settling $times $values {10e-9 110e-9}
} -returnCodes error -match glob -result "expected three edges*"

test fit-jump {a step that lands at once, faster than any slew, is an error} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1500} {incr index} {
        lappend times [expr {$index * 0.1e-9}]
        lappend values [expr {$index > 100 ? 0.5 : 0.0}]
    }
    params::fit_settling $times $values $model_case::edges
} -returnCodes error -match glob -result "the step settles in *sooner than slewing*"

test step-known {the step mode of sdm.sv slews 0.35 V at 50 V/us, then settles with 3 ns} -setup {
    file mkdir $model_case::work
} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9] {step_test_v 0.5 step_length_s 99e-9}]
    set figures [model::step [file join $model_case::work model] $run]
    list [format %.2f [dict get $figures model_settle_ns]] [format %.2f [expr {1e6 * [dict get $figures model_residual_v]}]]
} -result {19.29 -70.23}

test step-negative {a falling step settles as fast and leaves the opposite residual} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9] {step_test_v -0.5 step_length_s 99e-9}]
    set figures [model::step [file join $model_case::work model] $run]
    list [format %.2f [dict get $figures model_settle_ns]] [format %.2f [expr {1e6 * [dict get $figures model_residual_v]}]]
} -result {19.29 70.23}

test step-swing {after a 2 ns wait and an overshoot of 1 the step settles after its swing and ends above its final value} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9 2e-9 1.0] {step_test_v 0.5 step_length_s 99e-9}]
    set figures [model::step [file join $model_case::work model] $run]
    list [format %.2f [dict get $figures model_settle_ns]] [format %.2f [expr {1e6 * [dict get $figures model_residual_v]}]]
} -result {24.64 620.17}

test step-negative-overshoot {a negative overshoot stops the model} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9 2e-9 -1.0] {step_test_v 0.5 step_length_s 99e-9}]
    model::step [file join $model_case::work model] $run
} -returnCodes error -match glob -result "*overshoot must not be negative*"

test step-short {a long ph2 no longer than a normal one is an error} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9] {step_test_v 0.5 step_length_s 20e-9}]
    model::step [file join $model_case::work model] $run
} -returnCodes error -match glob -result "model exited with status 1: *must outlast a normal one*"

test step-garbled-argument {a time constant that is not a number stops the model} -body {
    set run [dict merge [model_case::parameters 5e7 3e-9] {step_test_v 0.5 step_length_s 99e-9 tau1_s 3e-9x}]
    model::step [file join $model_case::work model] $run
} -returnCodes error -match glob -result "*tau1_s is not a number*"

test step-figures-missing {model output without its residual is an error} -body {
    model::step_figures [params::read_text [file join $model_case::here cases model_step_missing.log]]
} -returnCodes error -result "the model printed no model_residual_v"

test step-figures-garbled {a garbled settling time from the model is an error} -body {
    model::step_figures [params::read_text [file join $model_case::here cases model_step_garbled.log]]
} -returnCodes error -result "model_settle_ns of the model is not a number: 15.4x"

test step-figures-nan {a residual of nan from the model is an error} -body {
    model::step_figures "model_settle_ns = 15.48\nmodel_residual_v = nan"
} -returnCodes error -result "model_residual_v of the model is not a number: nan"

test check-agrees {a waveform of the law itself passes, and both figures come back} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set folder [model_case::blocks agrees $times $values]
    set figures [params::check_settling $folder [model_case::parameters 5e7 3e-9]]
    dict with figures {}
    list [expr {abs($model_settle_ns - $settle_ns) < 0.1}] [format %.3f $residual_mv] \
        [expr {abs($model_residual_mv - $residual_mv) < 0.002}]
} -result {1 -0.070 1}

test check-agrees-swing {a swinging waveform of the law passes too} -body {
    lassign [model_case::step 5e7 3e-9 0.5 2e-9 1.0] times values
    set folder [model_case::blocks agrees_swing $times $values]
    set figures [params::check_settling $folder [model_case::parameters 5e7 3e-9 2e-9 1.0]]
    dict with figures {}
    list [format %.1f $settle_ns] [expr {abs($model_settle_ns - $settle_ns) < 0.1}] [format %.3f $residual_mv] \
        [expr {abs($model_residual_mv - $residual_mv) < 0.002}]
} -result {24.7 1 0.620 1}

test check-swing-doubled {a swinging waveform with the time constant doubled fails} -body {
    lassign [model_case::step 5e7 6e-9 0.5 2e-9 1.0] times values
    set folder [model_case::blocks swing_doubled $times $values]
    params::check_settling $folder [model_case::parameters 5e7 3e-9 2e-9 1.0]
} -returnCodes error -match glob -result "the model settles to 0.5% in 24.64 ns and integ_step in * ns, *% apart (at most 10%)"

test check-tau-doubled {a waveform with the time constant doubled fails on the settling time} -body {
    lassign [model_case::step 5e7 6e-9] times values
    set folder [model_case::blocks doubled $times $values]
    params::check_settling $folder [model_case::parameters 5e7 3e-9]
} -returnCodes error -match glob -result "the model settles to 0.5% in 19.29 ns and integ_step in 32.* ns, *% apart (at most 10%)"

# the law's step with a swing of 0.6 mV centred on the end of a normal ph2, well inside the 2.5 mV band
test check-residual {a waveform that swings 0.6 mV off near the end of ph2 fails on the residual} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set swung {}
    foreach time $times value $values {
        lappend swung [expr {$value + 0.6e-3 * exp(-((($time - 40e-9) / 8e-9) ** 2))}]
    }
    set folder [model_case::blocks swung $times $swung]
    params::check_settling $folder [model_case::parameters 5e7 3e-9]
} -returnCodes error -match glob -result "at the end of a normal ph2 the model is -0.070 mV from its final value and integ_step 0.530 mV, 0.600 mV apart (at most 0.250 mV, 10% of the 0.5% band)"

test check-missing {a derivation folder without integ_step's waveform is an error} -body {
    params::check_settling [file join $model_case::work absent] [model_case::parameters 5e7 3e-9]
} -returnCodes error -match glob -result "cannot read*step.txt"

test check-missing-parameter {parameters without the phase time are an error} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set folder [model_case::blocks no_phase $times $values]
    params::check_settling $folder [dict create slew_vps 5e7 tau1_s 3e-9 delay_s 0.0 overshoot 0.0]
} -returnCodes error -result "parameter tphase_s is missing"

test compare-pass {settling times 5% apart and residuals 0.2 mV apart on a 0.5 V step pass} -body {
    dict get [params::compare_settling 20.0 21.0 0.1 0.3 0.5] model_settle_ns
} -result 21.0

test compare-slow {a model 15% slower fails} -body {
    params::compare_settling 20.0 23.0 0.1 0.1 0.5
} -returnCodes error -result "the model settles to 0.5% in 23.00 ns and integ_step in 20.00 ns, 15.0% apart (at most 10%)"

test compare-fast {a model 15% faster fails too} -body {
    params::compare_settling 20.0 17.0 0.1 0.1 0.5
} -returnCodes error -match glob -result "*15.0% apart*"

test compare-residual-sign {a residual of the same size and the other sign fails} -body {
    params::compare_settling 20.0 20.0 0.2 -0.2 -0.5
} -returnCodes error -match glob -result "*0.400 mV apart (at most 0.250 mV*"

test compare-garbled {a settling time that is not a number is an error} -body {
    params::compare_settling 20.0 nan 0.1 0.1 0.5
} -returnCodes error -match glob -result "*not a number*"

test compare-infinite {an infinite residual is an error} -body {
    params::compare_settling 20.0 20.0 0.1 Inf 0.5
} -returnCodes error -match glob -result "*not a number*"

test compare-empty {a missing figure is an error} -body {
    params::compare_settling {} 20.0 0.1 0.1 0.5
} -returnCodes error -match glob -result "*not a number*"

file delete -force $model_case::work

if {$model_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
