source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set rows [measure::read_samples [file join $env(SIGNOFF_DIR) samples.txt]]
    set coefficients [measure::coefficients $rows]
} message]} {
    puts stderr "error: $message"
    exit 1
}
foreach name {a1 b1 g a2 b2} {
    puts "$name = [dict get $coefficients $name]"
}
