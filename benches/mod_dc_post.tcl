source [file join [file dirname [info script]] measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_XIN SIGNOFF_VDD SIGNOFF_VREFP SIGNOFF_VREFN} {
    if {![info exists env($name)]} {
        puts stderr "error: $name is not set"
        exit 1
    }
}

if {[catch {
    set levels [measure::read_numbers [file join $env(SIGNOFF_DIR) decisions.txt]]
    set bits [measure::decisions $levels $env(SIGNOFF_VDD)]
    set mean [measure::weighted_mean $bits 32 256]
    set currents [measure::read_numbers [file join $env(SIGNOFF_DIR) currents.txt]]
    if {[llength $currents] != 3} {
        error "expected three source currents, found [llength $currents]"
    }
    lassign $currents idd_ua irefp_ua irefn_ua
    set power [measure::power_mw $env(SIGNOFF_VDD) $idd_ua \
        $env(SIGNOFF_VREFP) $irefp_ua $env(SIGNOFF_VREFN) $irefn_ua]
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "mean = $mean"
puts "err_pct = [measure::error_pct $mean $env(SIGNOFF_XIN)]"
puts "power_mw = $power"
