package require tcltest
namespace import tcltest::*

namespace eval loop_case {
    variable here [file dirname [file normalize [info script]]]
    variable deck [file join $here cases two_pole_loop.spice]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable tables {}
}

if {$loop_case::alone} {
    configure -verbose {} -testdir $loop_case::here
}

source [file join $loop_case::here .. benches loop.tcl]

proc loop_case::parameters {} {
    variable deck
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param (.*)$} $text -> line]} {
        error "no .param line in $deck"
    }
    set values [dict create]
    foreach {whole name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set values $name $value
    }
    return $values
}

# Break the half circuit at the output source gm: a test voltage vt drives
# -gm vt into the output, which sees go = 1/ro, cload, and ci in series with
# cx = cvg + cgate at the virtual ground, all of it capacitive past go. The
# virtual ground takes beta = ci / (ci + cx) of the output, and node c
# follows it through one pole, so
#   T(s) = gm beta / (go + s cl) / (1 + s / wc),  cl = cload + ci cx / (ci + cx).
# |T(jw)| = 1 is a quadratic in w^2:
#   (cl / wc)^2 w^4 + (cl^2 + (go / wc)^2) w^2 + go^2 - (gm beta)^2 = 0
# and PM = 180 - atan(w cl / go) - atan(w / wc) at its positive root.
# The 1 Tohm shunts move the margin by less than 1e-5 deg.
proc loop_case::closed_form {values} {
    dict with values {}
    set pi [expr {acos(-1.0)}]
    set go [expr {1.0 / $ro}]
    set cx [expr {$cvg + $cgate}]
    set beta [expr {$ci / ($ci + $cx)}]
    set cl [expr {$cload + $ci * $cx / ($ci + $cx)}]
    set wc [expr {2.0 * $pi * $fpole}]
    set a [expr {($cl / $wc) ** 2}]
    set b [expr {$cl ** 2 + ($go / $wc) ** 2}]
    set c [expr {$go ** 2 - ($gm * $beta) ** 2}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($w * $cl / $go) + atan($w / $wc)) * 180.0 / $pi}]
    return [dict create crossover_hz [expr {$w / (2.0 * $pi)}] pm_deg $pm]
}

# one ngspice run for all the tests, in its own folder
proc loop_case::run {} {
    variable deck
    variable tables
    if {[dict size $tables] > 0} {
        return $tables
    }
    set work [file join [tcltest::temporaryDirectory] loop_case]
    file delete -force $work
    file mkdir $work
    set previous [pwd]
    cd $work
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $previous
    if {!$code} {
        set code [catch {dict create \
            voltage [loop::read_table [file join $work loop_v.txt]] \
            current [loop::read_table [file join $work loop_i.txt]]} output]
    }
    file delete -force $work
    if {$code} {
        error "ngspice run failed: [string range $output end-400 end]"
    }
    set tables $output
    return $tables
}

proc loop_case::double_injection {} {
    set tables [loop_case::run]
    set voltage [dict get $tables voltage]
    set current [dict get $tables current]
    set ratio [loop::return_ratio [loop::column $voltage vret] [loop::column $voltage vfwd] \
        [loop::column $current iret] [loop::column $current ifwd]]
    loop::margin [dict get $voltage frequency] $ratio
}

proc loop_case::driving_point {} {
    set current [dict get [loop_case::run] current]
    set ratio [loop::driving_point [loop::column $current closed] [loop::column $current grounded]]
    loop::margin [dict get $current frequency] $ratio
}

test loop-return-ratio {tv and ti built from T = 3 - 4j and unequal sides give back T} -body {
    set ratio {3.0 -4.0}
    set impedance {0.4 0.3}
    set inverse [loop::div {1.0 0.0} $impedance]
    set tv [loop::add [loop::mul $ratio [loop::add {1.0 0.0} $impedance]] $impedance]
    set ti [loop::add [loop::mul $ratio [loop::add {1.0 0.0} $inverse]] $inverse]
    # return_ratio negates both ratios, so hand it -tv over one and -ti over one
    set result [lindex [loop::return_ratio [list [loop::scale $tv -1.0]] {{1.0 0.0}} \
        [list [loop::scale $ti -1.0]] {{1.0 0.0}}] 0]
    format "%.9f %.9f" {*}$result
} -result {3.000000000 -4.000000000}

test loop-margin-analytic {a sampled integrator with a pole at 10 times its unity gain reads its closed form} -body {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set ratio {}
    for {set index 0} {$index <= 200} {incr index} {
        set frequency [expr {1e4 * 10.0 ** ($index / 40.0)}]
        set s [list 0.0 [expr {$frequency / 1e7}]]
        set bottom [loop::mul $s [loop::add {1.0 0.0} [loop::scale $s 0.1]]]
        lappend frequencies $frequency
        lappend ratio [loop::div {1.0 0.0} $bottom]
    }
    set w [expr {sqrt((sqrt(1.0 + 4.0 * 0.01) - 1.0) / 2.0 / 0.01)}]
    set expected [expr {90.0 - atan(0.1 * $w) * 180.0 / $pi}]
    set reading [loop::margin $frequencies $ratio]
    expr {abs([dict get $reading pm_deg] - $expected) < 0.01}
} -result 1

test loop-margin-no-crossing {a loop gain that stays above one is an error} -body {
    loop::margin {1e4 1e5 1e6} {{10.0 -1.0} {9.0 -2.0} {8.0 -3.0}}
} -returnCodes error -match glob -result "no unity-gain crossing*"

test loop-margin-low-gain {a loop gain below one at the lowest frequency is an error} -body {
    loop::margin {1e4 1e5} {{0.5 0.0} {0.1 0.0}}
} -returnCodes error -match glob -result "loop gain below one*"

test loop-margin-positive {a loop that starts at 180 deg is an error} -body {
    loop::margin {1e4 1e5} {{-10.0 0.0} {-0.1 0.0}}
} -returnCodes error -match glob -result "positive feedback*"

test loop-table-garbled {a word in a table is an error} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled_table.txt]
    set channel [open $path w]
    puts $channel " frequency vret vret"
    puts $channel " 1e4 1.0 0.0"
    puts $channel " 2e4 nan-ish 0.0"
    close $channel
} -body {
    loop::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "not a number*"

test loop-table-missing {a missing table is an error} -body {
    loop::read_table [file join [tcltest::temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result "cannot read*"

test loop-known-margin {double injection on the two-pole loop reads the closed-form margin within 0.1 deg} -body {
    set expected [loop_case::closed_form [loop_case::parameters]]
    set reading [loop_case::double_injection]
    list [expr {abs([dict get $reading pm_deg] - [dict get $expected pm_deg]) < 0.1}] \
        [expr {abs([dict get $reading crossover_hz] / [dict get $expected crossover_hz] - 1.0) < 0.002}]
} -result {1 1}

test loop-driving-point-misses {the driving-point ratio on the same loop reads more than 8 deg low} -body {
    set expected [loop_case::closed_form [loop_case::parameters]]
    set reading [loop_case::driving_point]
    expr {[dict get $expected pm_deg] - [dict get $reading pm_deg] > 8.0}
} -result 1

if {$loop_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
