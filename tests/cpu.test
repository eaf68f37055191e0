package require tcltest
namespace import tcltest::*

namespace eval cpu_case {
    variable here [file dirname [file normalize [info script]]]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable build [file join [tcltest::temporaryDirectory] cpu_case_[pid]]
}

if {$cpu_case::alone} {
    configure -verbose {} -testdir $cpu_case::here
}

source [file join $cpu_case::here .. tools cpu_table.tcl]

proc cpu_case::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc cpu_case::ngspice_run {folder stem seconds} {
    write [file join $folder $stem.sp] "* deck\n.end"
    write [file join $folder $stem.log] "Circuit: * deck\nTotal elapsed time (seconds) = $seconds \nTotal analysis time (seconds) = [expr {$seconds / 2.0}]\nngspice-45 done"
}

# two deck benches and a command bench at two corners, and one planted fault
proc cpu_case::make_run {} {
    variable build
    file delete -force $build
    set spec [file join $build spec]
    ngspice_run [file join $spec tgate_dc tt] run 1.25
    ngspice_run [file join $spec tgate_dc tt_sample_1] run 2.5
    ngspice_run [file join $spec tgate_dc ss_hot] run 10.0
    write [file join $spec tgate_dc ss_hot post.log] "Total elapsed time (seconds) = 500"
    foreach point {tt_xin_0.5 tt_xin_-0.5} seconds {100.0 120.0} {
        set folder [file join $spec model_agree $point]
        write [file join $folder command.log] "Total elapsed time (seconds) = 1000"
        ngspice_run [file join $folder blocks ota_ac] ota_ac 4.0
        ngspice_run [file join $folder transistors] mod_dc $seconds
    }
    set folder [file join $spec model_agree ff_cold_xin_0.5]
    ngspice_run [file join $folder blocks ota_ac] ota_ac 7.0
    ngspice_run [file join $folder transistors] mod_dc 300.0
    ngspice_run [file join $build faults cg_straight run spec integ_coef ss_cold] run 0.75
    write [file join $build faults ota_pair_gate run cells ota netgen.log] "Total elapsed time (seconds) = 80"
}

test cpu-rows {runs and their times add up by bench and corner} -setup {
    cpu_case::make_run
} -body {
    set rows [dict get [cpu::collect $cpu_case::build] rows]
    list [dict keys $rows] [dict get $rows {tgate_dc tt}] [dict get $rows {model_agree tt}] [dict get $rows {model_agree ff_cold}]
} -result {{{model_agree ff_cold} {model_agree tt} {tgate_dc ss_hot} {tgate_dc tt}} {runs 2 logs 2 seconds 3.75} {runs 2 logs 4 seconds 228.0} {runs 1 logs 2 seconds 307.0}}

test cpu-faults {a planted fault's runs are kept apart from the rows} -setup {
    cpu_case::make_run
} -body {
    set run [cpu::collect $cpu_case::build]
    list [dict get $run faults] [dict exists [dict get $run rows] {integ_coef ss_cold}]
} -result {{{cg_straight integ_coef ss_cold} {runs 1 logs 1 seconds 0.75}} 0}

test cpu-section {the totals and the core-minutes of the whole run} -setup {
    cpu_case::make_run
} -body {
    set text [cpu::section [list build/signoff/modulator [cpu::collect $cpu_case::build]] 8]
    list [regexp -all -inline -line {^Total .*$} $text] \
        [regexp -inline {took \d+ s of ngspice, \S+ core-minutes} $text] \
        [regexp -inline -line {^modulator +tgate_dc +tt .*$} $text] \
        [regexp {build/signoff/modulator \(logs of \d{4}-\d\d-\d\d\), on a machine with 8 cores} $text]
} -result {{{Total         -           -       6    9            548.8} {Total         -           -          -       1    1            0.8}} {{took 550 s of ngspice, 9.2 core-minutes}} {{modulator     tgate_dc    tt      2    2            3.8}} 1}

test cpu-last-line {the last elapsed time of a log counts, because its clock runs from the start} -setup {
    cpu_case::write [file join $cpu_case::build twice.log] "Total elapsed time (seconds) = 0.5 \nTotal elapsed time (seconds) = 1.25 "
} -body {
    cpu::read_seconds [file join $cpu_case::build twice.log]
} -result 1.25

test cpu-corner {the corner is read from a run folder's name} -body {
    lmap point {tt ss_hot_xin_-0.5 ff_cold_sample_3 tt_tramp_1e-06 ss_cold_xin_0.5_sample_2} {cpu::corner $point}
} -result {tt ss_hot ff_cold tt ss_cold}

test cpu-no-time {a log without its time line is an error} -setup {
    cpu_case::make_run
    cpu_case::write [file join $cpu_case::build spec model_agree tt_xin_0.5 transistors mod_dc.log] "Circuit: * deck\nTimestep too small"
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "no elapsed time in *mod_dc.log"

test cpu-garbled {a time that is not a number is an error} -setup {
    cpu_case::make_run
    cpu_case::write [file join $cpu_case::build spec tgate_dc tt run.log] "Total elapsed time (seconds) = soon"
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "not a time in *run.log: soon"

test cpu-no-run {a run folder without an ngspice run is an error} -setup {
    cpu_case::make_run
    file delete [file join $cpu_case::build spec tgate_dc ss_hot run.log]
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "no ngspice run in *ss_hot"

test cpu-outside {an ngspice run outside the bench folders is an error} -setup {
    cpu_case::make_run
    cpu_case::ngspice_run [file join $cpu_case::build cells ota] check 3.0
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "ngspice run outside the bench folders: *check.log"

test cpu-empty {an empty folder is an error} -setup {
    file delete -force $cpu_case::build
    file mkdir $cpu_case::build
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "no ngspice run under *"

test cpu-missing {a missing folder is an error} -setup {
    file delete -force $cpu_case::build
} -body {
    cpu::collect $cpu_case::build
} -returnCodes error -match glob -result "no run folder *"

set cpu_case::document "Model records\n=============\n\nSummary\n-------\n\nText.\n\nCPU time of the sign-off run\n----------------------------\n\nOld table.\n\nPlanted faults\n~~~~~~~~~~~~~~\n\nOld faults.\n\nRun time\n--------\n\nLast words.\n"
set cpu_case::section "CPU time of the sign-off run\n----------------------------\n\nNew table."

test cpu-splice {the section replaces its old copy and the rest stays} -body {
    cpu::splice $cpu_case::document $cpu_case::section
} -result "Model records\n=============\n\nSummary\n-------\n\nText.\n\nCPU time of the sign-off run\n----------------------------\n\nNew table.\n\nRun time\n--------\n\nLast words.\n"

test cpu-splice-absent {a document without the section gets it at its end} -body {
    cpu::splice "Model records\n=============\n\nText.\n" $cpu_case::section
} -result "Model records\n=============\n\nText.\n\nCPU time of the sign-off run\n----------------------------\n\nNew table.\n"

test cpu-section-of {the old section is found with its subsections and without the next section} -body {
    cpu::section_of $cpu_case::document
} -result "CPU time of the sign-off run\n----------------------------\n\nOld table.\n\nPlanted faults\n~~~~~~~~~~~~~~\n\nOld faults."

test cpu-section-of-absent {a document without the section gives nothing} -body {
    cpu::section_of "Model records\n=============\n"
} -result {}

file delete -force $cpu_case::build

if {$cpu_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
