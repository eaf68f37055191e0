source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    lassign [measure::read_waveform [file join $env(SIGNOFF_DIR) step.txt]] times values
    set edges [measure::read_numbers [file join $env(SIGNOFF_DIR) edges.txt]]
    set measured [measure::step_settling $times $values $edges]
} message]} {
    puts stderr "error: $message"
    exit 1
}
dict with measured {}
puts "step_v = $step"
puts "settle_ns = [expr {$settle * 1e9}]"
puts "hold_err_pct = [expr {100.0 * ($held - $final) / $step}]"
