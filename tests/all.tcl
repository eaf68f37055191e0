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

test decisions-threshold {levels are thresholded at half the supply} -body {
    measure::decisions {1.7 0.1 0.95 0.85} 1.8
} -result {1 -1 1 -1}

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

set failed [expr {$tcltest::numTests(Failed)}]
set passed [expr {$tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
