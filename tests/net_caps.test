package require tcltest
namespace import tcltest::*

namespace eval net_caps_case {
    variable here [file dirname [file normalize [info script]]]
    variable tool [file join $here .. tools net_caps.tcl]
    variable cases [file join $here cases]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
}

if {$net_caps_case::alone} {
    configure -verbose {} -testdir $net_caps_case::here
}

source $net_caps_case::tool

proc net_caps_case::caps {name} {
    variable cases
    return [netcaps::read [file join $cases $name]]
}

# the tool run as make runs it: its exit code and its last line
proc net_caps_case::run {name} {
    variable tool
    variable cases
    set code [catch {exec tclsh $tool [file join $cases $name] 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test net-caps-known {each card counts on both its nets, in fF, and other subcircuits are left out} -body {
    set caps [net_caps_case::caps net_caps_known.spice]
    lmap net {ca cb outp outn inp inn} { format %.2f [dict get $caps $net] }
} -result {21.50 21.70 50.00 52.00 10.00 10.00}

test net-caps-balance {the difference is in percent of the mean, whichever half is larger} -body {
    set caps [net_caps_case::caps net_caps_known.spice]
    list [format %.3f [lindex [netcaps::balance $caps ca cb] 2]] \
        [format %.3f [lindex [netcaps::balance $caps cb ca] 2]] \
        [format %.3f [lindex [netcaps::balance $caps outp outn] 2]]
} -result {0.926 0.926 3.922}

test net-caps-numbers {suffixes and exponents read alike} -body {
    lmap text {4.4f 4.4e-15 4.4fF 0.0044p 1meg} { format %.4g [netcaps::number $text] }
} -result {4.4e-15 4.4e-15 4.4e-15 4.4e-15 1e+06}

test net-caps-outputs {outputs 4% apart fail, node C and the inputs pass} -body {
    lassign [netcaps::report [net_caps_case::caps net_caps_known.spice]] lines failed
    list $failed [string match *FAIL* [lindex $lines 2]] [string match *ok [lindex $lines 1]] [string match *ok [lindex $lines 3]]
} -result {1 1 1 1}

test net-caps-exit {the tool exits 1 on an unbalanced netlist and says why} -body {
    net_caps_case::run net_caps_known.spice
} -match glob -result {1 {net_caps: FAIL, 1 of node C*}}

test net-caps-garbled {a value that is not a number is an error} -body {
    net_caps_case::caps net_caps_garbled.spice
} -returnCodes error -match glob -result "*: Cw5: not a number: 10x"

test net-caps-garbled-exit {the tool exits 2 on a garbled netlist} -body {
    lindex [net_caps_case::run net_caps_garbled.spice] 0
} -result 2

test net-caps-missing-net {a net of a pair that is not in the netlist is an error} -body {
    netcaps::report [net_caps_case::caps net_caps_no_cb.spice]
} -returnCodes error -result "no capacitance on net cb"

test net-caps-missing-file {a missing netlist is an error} -body {
    net_caps_case::caps no_such_netlist.spice
} -returnCodes error -match glob -result "cannot read *"

test net-caps-no-subckt {a netlist without the ota is an error} -body {
    net_caps_case::caps two_pole_loop.spice
} -returnCodes error -match glob -result "no subcircuit ota in *"

if {$net_caps_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
