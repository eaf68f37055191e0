set here [file dirname [file normalize [info script]]]
source [file join $here model_params.tcl]
source [file join $here .. model model.tcl]

# the same 32 + 256 cycles and triangular weight as mod_dc
set warmup 32
set count 256

if {[catch {
    set work [file normalize [params::setting DIR]]
    set xin [params::number [params::setting XIN] SIGNOFF_XIN]
    set vdd [params::number [params::setting VDD] SIGNOFF_VDD]
    set parameters [params::derive [file join $work blocks]]
    params::check_settling [dict get $parameters model_settle_ns] [dict get $parameters settle_ns]

    # the modulator on transistors, as mod_dc runs it
    set folder [file join $work transistors]
    file mkdir $folder
    params::simulate mod_dc $folder
    set levels [measure::read_numbers [file join $folder decisions.txt]]
    set transistors [measure::weighted_mean [measure::decisions $levels $vdd] $warmup $count]

    # the model at the same input, with its noise drawn from a fixed seed
    set run $parameters
    dict set run seed 17
    dict set run x_dc $xin
    dict set run amplitude 0.0
    dict set run freq_hz 0.0
    dict set run fs_hz 16e6
    dict set run cycles [expr {$warmup + $count}]
    dict set run out [file join $work decisions.txt]
    set model [measure::weighted_mean [model::run [file join $work model] $run] $warmup $count]
} message]} {
    puts stderr "error: $message"
    exit 1
}

puts "settle_ns = [dict get $parameters settle_ns]"
puts "model_settle_ns = [dict get $parameters model_settle_ns]"
puts "mean_transistors = $transistors"
puts "mean_model = $model"
puts "diff_pct = [expr {100.0 * abs($model - $transistors)}]"
