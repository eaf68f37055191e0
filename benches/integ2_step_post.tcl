source [file join [file dirname [info script]] model_params.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

# the same reading and settling law as the first integrator's in the derivation
if {[catch {
    lassign [measure::read_waveform [file join $env(SIGNOFF_DIR) step.txt]] times values
    set edges [measure::read_numbers [file join $env(SIGNOFF_DIR) edges.txt]]
    set measured [measure::step_settling $times $values $edges]
    set fitted [params::fit_settling $times $values $edges]
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "step_v = [dict get $measured step]"
puts "settle_ns = [expr {[dict get $measured settle] * 1e9}]"
puts "slew_vps = [dict get $fitted slew_vps]"
puts "tau_ns = [expr {[dict get $fitted tau_s] * 1e9}]"
puts "delay_ns = [expr {[dict get $fitted delay_s] * 1e9}]"
puts "overshoot = [dict get $fitted overshoot]"
