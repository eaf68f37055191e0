package require tcltest
namespace import tcltest::*

namespace eval records_case {
    variable here [file dirname [file normalize [info script]]]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable build [file join [tcltest::temporaryDirectory] records_case_[pid]]
    variable folder [file join $build spec mod_sine tt]
}

if {$records_case::alone} {
    configure -verbose {} -testdir $records_case::here
}

source [file join $records_case::here .. tools records_doc.tcl]

# a finished mod_sine folder, less the named file
proc records_case::make_run {{without {}}} {
    variable build
    variable folder
    file delete -force $build
    file mkdir $folder
    set files [dict create \
        post.log "sndr_db = 61.5\ntone_dbfs = -6.07\nnoise_dbfs = -69.1" \
        run.log "Transient timepoints = 38668\nTotal analysis time (seconds) = 9712.25\nngspice-45 done" \
        spectrum.txt "frequency_hz level_dbfs\n0 -80.1\n3906.25 -81.2" \
        decisions.txt "1\n-1"]
    dict for {name text} $files {
        if {$name ne $without} {
            set channel [open [file join $folder $name] w]
            puts $channel $text
            close $channel
        }
    }
}

test records-transistor {a finished run gives its SNDR, its CPU time and a date} -setup {
    records_case::make_run
} -body {
    set record [transistor_record $records_case::build tt]
    list [dict get $record sndr_db] [dict get $record cpu_s] [regexp {^\d{4}-\d\d-\d\d$} [dict get $record date]]
} -result {61.5 9712.25 1}

test records-transistor-missing {no run at the corner is an error} -setup {
    records_case::make_run
} -body {
    transistor_record $records_case::build ss
} -returnCodes error -match glob -result "no mod_sine run at the ss corner*"

foreach {name message} {
    post.log "no sndr_db in *post.log"
    run.log "no run.log in *"
    spectrum.txt "no table in *spectrum.txt"
    decisions.txt "no decisions in *"
} {
    test records-transistor-$name "a run without $name is an error" -setup {
        records_case::make_run $name
    } -body {
        transistor_record $records_case::build tt
    } -returnCodes error -match glob -result $message
}

test records-transistor-time {a run.log without the analysis time is an error} -setup {
    records_case::make_run
    set channel [open [file join $records_case::folder run.log] w]
    puts $channel "Total analysis time (seconds) = later"
    close $channel
} -body {
    transistor_record $records_case::build tt
} -returnCodes error -match glob -result "no analysis time in *"

file delete -force $records_case::build

if {$records_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
