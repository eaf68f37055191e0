package require tcltest
namespace import tcltest::*

namespace eval model_case {
    variable here [file dirname [file normalize [info script]]]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable edges {10e-9 110e-9 140e-9}
}

if {$model_case::alone} {
    configure -verbose {} -testdir $model_case::here
}

source [file join $model_case::here .. benches model_params.tcl]

# a 0.5 V step from ph2 rising at 10 ns, settling by the model's own law, on integ_step's 0.1 ns grid
proc model_case::step {slew tau {size 0.5}} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set value 0.0
        if {$time >= 10e-9} {
            set value [expr {$size - [params::unsettled $size $slew $tau [expr {$time - 10e-9}]]}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc model_case::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test law-slew {a step larger than slew tau ramps first, then decays from slew tau} -body {
    list [format %.4f [params::unsettled 0.5 1e8 2e-9 1e-9]] [format %.4f [params::unsettled 0.5 1e8 2e-9 3e-9]] \
        [format %.4f [params::unsettled -0.5 1e8 2e-9 3e-9]]
} -result {0.4000 0.2000 -0.2000}

test law-linear {a step within slew tau decays from the start} -body {
    format %.5f [params::unsettled 0.1 1e8 2e-9 2e-9]
} -result 0.03679

test law-time {the closed-form 0.5% time matches the law's step measured on the grid} -body {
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

test fit-model-time {the model's 0.5% time of its fitted law is the step's own} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    expr {abs([dict get $fit model_settle_ns] - [dict get $fit settle_ns]) <= 0.1}
} -result 1

test fit-double-caught {the law with the time constant doubled fails the check} -body {
    lassign [model_case::step 5e7 3e-9] times values
    set fit [params::fit_settling $times $values $model_case::edges]
    set doubled [expr {1e9 * [params::law_settle_time 0.5 [dict get $fit slew_vps] [expr {2.0 * [dict get $fit tau_s]}] 0.005]}]
    params::check_settling $doubled [dict get $fit settle_ns]
} -returnCodes error -match glob -result "the model settles to 0.5% in *apart (at most 10%)"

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

test check-pass {figures 5% apart pass} -body {
    format %.3f [params::check_settling 21.0 20.0]
} -result 0.050

test check-fail {figures 15% apart fail} -body {
    params::check_settling 23.0 20.0
} -returnCodes error -result "the model settles to 0.5% in 23.00 ns and integ_step in 20.00 ns, 15.0% apart (at most 10%)"

test check-fail-fast {a model 15% faster fails too} -body {
    params::check_settling 17.0 20.0
} -returnCodes error -match glob -result "*15.0% apart*"

test check-garbled {a figure that is not a number is an error} -body {
    params::check_settling nan 20.0
} -returnCodes error -match glob -result "*not a number*"

test check-infinite {an infinite figure is an error} -body {
    params::check_settling 21.0 Inf
} -returnCodes error -match glob -result "*not a number*"

test check-empty {a missing figure is an error} -body {
    params::check_settling {} 20.0
} -returnCodes error -match glob -result "*not a number*"

if {$model_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
