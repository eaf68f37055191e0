source [file join [file dirname [info script]] measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_XIN SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "error: $name is not set"
        exit 1
    }
}

set path [file join $env(SIGNOFF_DIR) decisions.txt]
if {[catch {open $path} channel]} {
    puts stderr "error: no decisions in $path"
    exit 1
}
set levels [split [string trim [read $channel]]]
close $channel

if {[catch {
    set bits [measure::decisions $levels $env(SIGNOFF_VDD)]
    set mean [measure::weighted_mean $bits 32 256]
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "mean = $mean"
puts "err_pct = [measure::error_pct $mean $env(SIGNOFF_XIN)]"
