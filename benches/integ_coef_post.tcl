source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set path [file join $env(SIGNOFF_DIR) samples.txt]
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    gets $channel header
    if {$header ne "cycle y1 y2 vin vref"} {
        error "unexpected header: $header"
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    set coefficients [measure::coefficients $rows]
} message]} {
    puts stderr "error: $message"
    exit 1
}
foreach name {a1 b1 g a2 b2} {
    puts "$name = [dict get $coefficients $name]"
}
