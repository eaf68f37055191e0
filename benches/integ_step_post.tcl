source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    lassign [measure::read_waveform [file join $env(SIGNOFF_DIR) step.txt]] times values
    set edges [measure::read_numbers [file join $env(SIGNOFF_DIR) edges.txt]]
    if {[llength $edges] != 3} {
        error "expected three edges, found [llength $edges]"
    }
    lassign $edges ph2_rise ph2_fall ph1_fall
    set before [measure::value_at $times $values $ph2_rise]
    set final [measure::value_at $times $values $ph2_fall]
    set held [measure::value_at $times $values $ph1_fall]
    set step [expr {$final - $before}]
    if {abs($step) < 0.1} {
        error "the output moved only $step V in the long ph2"
    }
    set settle [measure::settle_time $times $values $ph2_rise $ph2_fall 0.005 $step]
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "step_v = $step"
puts "settle_ns = [expr {$settle * 1e9}]"
puts "hold_err_pct = [expr {100.0 * ($held - $final) / $step}]"
