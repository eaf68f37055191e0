set here [file dirname [file normalize [info script]]]
source [file join $here model_params.tcl]
source [file join $here spectrum.tcl]

# the tone sits on bin 41 of 2^14 points, near 40 kHz, so that its second
# and third harmonics fall in the 200 kHz band
set points 16384
set warmup 512
set rate 16e6
set band 200e3
set tone [expr {41 * $rate / $points}]
set seed 17

if {[catch {
    set work [file normalize [params::setting DIR]]
    set parameters [params::derive [file join $work blocks]]
    set settling [params::check_settling [file join $work blocks] $parameters]

    set run $parameters
    dict set run seed $seed
    dict set run x_dc 0.0
    dict set run amplitude 0.5
    dict set run freq_hz $tone
    dict set run fs_hz $rate
    dict set run cycles [expr {$warmup + $points}]
    dict set run out [file join $work decisions.txt]
    set decisions [model::run [file join $work model] $run]
    set result [spectrum::sndr [lrange $decisions $warmup end] $rate $band $tone]
} message]} {
    puts stderr "error: $message"
    exit 1
}

# the parameters as derived, with the noise figures marked as .noise estimates
foreach name [dict keys $parameters] {
    set label $name
    if {[string match ota_noise* $name]} {
        set label noise_estimate_$name
    }
    puts "$label = [dict get $parameters $name]"
}
dict for {name value} $settling {
    puts "$name = $value"
}
puts "tone_hz = [dict get $result tone_hz]"
puts "tone_dbfs = [dict get $result tone_dbfs]"
puts "sndr_db = [dict get $result sndr_db]"
