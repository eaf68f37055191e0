set here [file dirname [file normalize [info script]]]
source [file join $here model_params.tcl]

if {[catch {
    set work [file normalize [params::setting DIR]]
    set xin [params::number [params::setting XIN] SIGNOFF_XIN]
    set vdd [params::number [params::setting VDD] SIGNOFF_VDD]
    set vrefp [params::number [params::setting VREFP] SIGNOFF_VREFP]
    set vrefn [params::number [params::setting VREFN] SIGNOFF_VREFN]

    # the modulator on transistors
    set folder [file join $work transistors]
    set log [params::simulate mod_dc $folder]
    set transistors [measure::modulator_figures $folder $xin $vdd $vrefp $vrefn]
    set levels [params::figures $log {y1_cm_mean y2_cm_mean} mod_dc]

    # The model runs at the corners only. model_agree has no mismatch samples, and in
    # sample 1 at tt integ_step's held integrator takes the ota's offset and fails its
    # operating-point check (-0.10 V differential before the step), so no parameters.
    set sample [params::mismatch_sample]
    if {!$sample} {
        set parameters [params::derive [file join $work blocks]]
        set settling [params::check_settling [file join $work blocks] $parameters]

        # the model at the same input, 32 + 256 cycles, noise from a fixed seed
        set run $parameters
        dict set run seed 17
        dict set run x_dc $xin
        dict set run amplitude 0.0
        dict set run freq_hz 0.0
        dict set run fs_hz 16e6
        dict set run cycles 288
        dict set run out [file join $work decisions.txt]
        set model [measure::weighted_mean [model::run [file join $work model] $run] 32 256]
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}

set cm_mean [expr {1e3 * max(abs([dict get $levels y1_cm_mean]), abs([dict get $levels y2_cm_mean]))}]
puts "mean = [dict get $transistors mean]"
puts "err_pct = [dict get $transistors err_pct]"
puts "power_mw = [dict get $transistors power_mw]"
puts "cm_dev_mv = [dict get $transistors cm_dev_mv]"
puts "cm_mean_mv = $cm_mean"
if {!$sample} {
    dict for {name value} $settling {
        puts "$name = $value"
    }
    puts "mean_model = $model"
    puts "diff_pct = [expr {100.0 * abs($model - [dict get $transistors mean])}]"
}
