source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

# with "fit" it also prints the settling law that the derivation fits to the first integrator
set fit [expr {$argv eq "fit"}]
if {!$fit && $argv ne ""} {
    puts stderr "error: unknown argument $argv"
    exit 1
}
if {$fit} {
    source [file join [file dirname [info script]] model_params.tcl]
}

if {[catch {
    lassign [measure::read_waveform [file join $env(SIGNOFF_DIR) step.txt]] times values
    set edges [measure::read_numbers [file join $env(SIGNOFF_DIR) edges.txt]]
    set measured [measure::step_settling $times $values $edges]
    if {$fit} {
        set fitted [params::fit_settling $times $values $edges]
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
dict with measured {}
puts "step_v = $step"
puts "settle_ns = [expr {$settle * 1e9}]"
puts "hold_err_pct = [expr {100.0 * ($held - $final) / $step}]"
if {$fit} {
    puts "slew_vps = [dict get $fitted slew_vps]"
    puts "tau_ns = [expr {[dict get $fitted tau_s] * 1e9}]"
    puts "delay_ns = [expr {[dict get $fitted delay_s] * 1e9}]"
    puts "overshoot = [dict get $fitted overshoot]"
}
