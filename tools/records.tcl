set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_params.tcl]
source [file join $root benches spectrum.tcl]
source [file join $root model model.tcl]

set rate 16e6
set band 200e3
set warmup 512
set seed 1

# the tone on bin 41 of 2^14 as in model_sndr, or on the odd bin 163 of 2^16, both near 40 kHz
set short_points 16384
set short_tone [expr {41 * $rate / $short_points}]
set long_points 65536
set long_tone [expr {163 * $rate / $long_points}]

# the tone and length of the mod_sine transistor record, bin 10 of 4096 after 32 warm-up cycles
set sine_points 4096
set sine_warmup 32
set sine_tone [expr {10 * $rate / $sine_points}]

set dc_count 8192
set recovery_window 256
set recovery_band 0.01

# the ideal loop at the measured g: exact coefficients, no gain or settling error, no noise and
# no offset; the model rejects a zero capacitance or time constant, so those are made tiny
# instead, and vref is the model's full scale of 0.8 V whatever the corner's references
proc ideal_parameters {parameters} {
    foreach {name value} {
        vref 0.8 a1 0.5 b1 0.5 a2 0.5 b2 0.5
        gain_m110_db 200 gain_m055_db 200 gain_db 200 gain_p055_db 200 gain_p110_db 200
        slew_vps 1e15 tau1_s 1e-15 tau2_s 1e-15 delay_s 0 overshoot 0
        cnoise1_f 1e-30 cnoise2_f 1e-30 ota_noise_vrthz 0 ota_noise_inband_vrthz 0 voffset 0
    } {
        dict set parameters $name $value
    }
    return $parameters
}

# one model run, with its decisions and the integrators' peaks
proc run_model {folder parameters settings} {
    global rate seed
    set run [dict merge $parameters [dict create seed $seed fs_hz $rate x_dc 0.0 amplitude 0.0 freq_hz 0.0]]
    set run [dict merge $run $settings]
    dict set run out [file join $folder decisions.txt]
    set decisions [model::run $folder $run]
    set log [params::read_text [file join $folder sdm.log]]
    set result [dict create decisions $decisions]
    foreach name {y1_peak_v y2_peak_v} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            error "the model printed no $name"
        }
        dict set result $name [params::number $value $name]
    }
    return $result
}

# a one-line reason for the tables, without the model's source location
proc failure_text {message} {
    if {[regexp {loop is unstable.*at cycle (\d+)} $message -> cycle]} {
        return "unstable at cycle $cycle"
    }
    set line [string trim [lindex [split [string trim $message] \n] 0]]
    regexp {error: (.*)$} $line -> line
    return "failed: [string trim $line]"
}

proc mean_of {values} {
    set sum 0
    foreach value $values {
        incr sum $value
    }
    return [expr {double($sum) / [llength $values]}]
}

proc number_text {value {format %.6g}} {
    if {$value eq {}} {
        return -
    }
    return [format $format $value]
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel [join $header " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# cycles from the step to the start of the first window whose mean, and that of every
# later window, lies within the band around the new level
proc recovery_cycles {decisions level window band} {
    set count [llength $decisions]
    if {$count < $window} {
        error "only $count decisions after the step"
    }
    set sum 0
    foreach decision [lrange $decisions 0 [expr {$window - 1}]] {
        incr sum $decision
    }
    set last_out -1
    for {set start 0} {$start + $window <= $count} {incr start} {
        if {$start > 0} {
            incr sum [expr {[lindex $decisions [expr {$start + $window - 1}]] - [lindex $decisions [expr {$start - 1}]]}]
        }
        if {abs(double($sum) / $window - $level) > $band} {
            set last_out $start
        }
    }
    if {$last_out == $count - $window} {
        error "no recovery within [expr {$count - $window}] cycles"
    }
    return [expr {$last_out + 1}]
}

# where the sweep's SNDR falls through 0 dB, interpolated inside the sweep, else
# extrapolated at 1 dB/dB from the points at -40 dBFS and below
proc zero_crossing {sweep} {
    set valid {}
    foreach row $sweep {
        lassign $row level sndr
        if {$sndr ne {}} {
            lappend valid [list $level $sndr]
        }
    }
    set valid [lsort -real -index 0 $valid]
    for {set i [expr {[llength $valid] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $valid $i] low_level low_sndr
        lassign [lindex $valid [expr {$i + 1}]] high_level high_sndr
        if {$low_sndr < 0.0 && $high_sndr >= 0.0} {
            set crossing [expr {$low_level - $low_sndr * ($high_level - $low_level) / ($high_sndr - $low_sndr)}]
            return [list $crossing interpolated]
        }
    }
    set offsets {}
    foreach point $valid {
        lassign $point level sndr
        if {$level <= -40.0 && $sndr >= 0.0} {
            lappend offsets [expr {$level - $sndr}]
        }
    }
    if {[llength $offsets] == 0} {
        return {}
    }
    set total 0.0
    foreach offset $offsets {
        set total [expr {$total + $offset}]
    }
    return [list [expr {$total / [llength $offsets]}] extrapolated]
}

proc main {} {
    global rate band warmup seed short_points short_tone long_points long_tone
    global dc_count recovery_window recovery_band sine_points sine_warmup sine_tone

    set work [file normalize [params::setting DIR]]
    set folder [file join $work model]
    set figures [dict create]
    set failures 0
    set started [clock seconds]

    # parameters from the block benches
    set parameters [params::derive [file join $work blocks]]
    set derived [clock seconds]
    set lines {}
    dict for {name value} $parameters {
        lappend lines [list $name $value]
    }
    write_table [file join $work parameters.txt] {name value} $lines

    # dc transfer
    set rows {}
    set errors {}
    for {set step -8} {$step <= 8} {incr step} {
        set x [expr {$step / 10.0}]
        set settings [dict create x_dc $x cycles [expr {$warmup + $dc_count}]]
        if {[catch {run_model $folder $parameters $settings} run]} {
            lappend rows [list [format %.1f $x] - - [failure_text $run]]
            incr failures
            continue
        }
        set mean [mean_of [lrange [dict get $run decisions] $warmup end]]
        set error [expr {100.0 * ($mean - $x)}]
        lappend errors $error
        lappend rows [list [format %.1f $x] [format %.6f $mean] [format %.4f $error] ok]
    }
    write_table [file join $work dc_transfer.txt] {x mean error_pct result} $rows
    if {[llength $errors] > 0} {
        dict set figures dc_error_min_pct [format %.4f [tcl::mathfunc::min {*}$errors]]
        dict set figures dc_error_max_pct [format %.4f [tcl::mathfunc::max {*}$errors]]
    }

    # sndr against amplitude
    set rows {}
    set sweep {}
    for {set level -60} {$level <= 0} {incr level 5} {
        set settings [dict create amplitude [expr {pow(10.0, $level / 20.0)}] freq_hz $short_tone \
            cycles [expr {$warmup + $short_points}]]
        if {[catch {
            set run [run_model $folder $parameters $settings]
            spectrum::sndr [lrange [dict get $run decisions] $warmup end] $rate $band $short_tone
        } result]} {
            lappend rows [list $level - - [failure_text $result]]
            lappend sweep [list $level {}]
            incr failures
            continue
        }
        set sndr [dict get $result sndr_db]
        lappend rows [list $level [format %.2f [dict get $result tone_dbfs]] [format %.2f $sndr] ok]
        lappend sweep [list $level $sndr]
    }
    write_table [file join $work sndr_amplitude.txt] {amplitude_dbfs tone_dbfs sndr_db result} $rows
    set peak {}
    foreach point $sweep {
        lassign $point level sndr
        if {$sndr ne {} && ($peak eq {} || $sndr > [lindex $peak 1])} {
            set peak $point
        }
    }
    if {$peak ne {}} {
        dict set figures peak_sndr_db [format %.2f [lindex $peak 1]]
        dict set figures peak_sndr_dbfs [lindex $peak 0]
    }
    set crossing [zero_crossing $sweep]
    if {$crossing ne {}} {
        dict set figures zero_sndr_dbfs [format %.1f [lindex $crossing 0]]
        dict set figures zero_sndr_extrapolated [expr {[lindex $crossing 1] eq "extrapolated"}]
    }

    # long record at -6 dBFS for the spectrum
    set rows {}
    file delete [file join $work spectrum.txt]
    set settings [dict create amplitude [expr {pow(10.0, -6.0 / 20.0)}] freq_hz $long_tone \
        cycles [expr {$warmup + $long_points}]]
    if {[catch {
        set run [run_model $folder $parameters $settings]
        set values [lrange [dict get $run decisions] $warmup end]
        set result [spectrum::sndr $values $rate $band $long_tone]
        write_table [file join $work spectrum.txt] {frequency_hz level_dbfs} [spectrum::levels $values $rate]
    } message]} {
        lappend rows [list long -6 [format %.2f $long_tone] $long_points - - - - [failure_text $message]]
        incr failures
    } else {
        set sndr [format %.2f [dict get $result sndr_db]]
        lappend rows [list long -6 [format %.2f $long_tone] $long_points [format %.2f [dict get $result tone_dbfs]] $sndr \
            [format %.4f [dict get $run y1_peak_v]] [format %.4f [dict get $run y2_peak_v]] ok]
        dict set figures sndr_long_db $sndr
        dict set figures noise_long_dbfs [format %.2f [dict get $result noise_dbfs]]
    }

    # overload as a sine of 0.9 of full scale
    set overload_dbfs [format %.2f [expr {20.0 * log10(0.9)}]]
    set settings [dict create amplitude 0.9 freq_hz $short_tone cycles [expr {$warmup + $short_points}]]
    if {[catch {
        set run [run_model $folder $parameters $settings]
        set result [spectrum::sndr [lrange [dict get $run decisions] $warmup end] $rate $band $short_tone]
    } message]} {
        lappend rows [list overload $overload_dbfs [format %.2f $short_tone] $short_points - - - - [failure_text $message]]
        incr failures
    } else {
        set sndr [format %.2f [dict get $result sndr_db]]
        lappend rows [list overload $overload_dbfs [format %.2f $short_tone] $short_points [format %.2f [dict get $result tone_dbfs]] $sndr \
            [format %.4f [dict get $run y1_peak_v]] [format %.4f [dict get $run y2_peak_v]] ok]
        dict set figures overload_sndr_db $sndr
        dict set figures overload_y1_peak_v [format %.4f [dict get $run y1_peak_v]]
        dict set figures overload_y2_peak_v [format %.4f [dict get $run y2_peak_v]]
    }
    write_table [file join $work sine_runs.txt] \
        {run amplitude_dbfs tone_hz points tone_dbfs sndr_db y1_peak_v y2_peak_v result} $rows

    # the transistor record's tone and length, by the model and by the ideal loop
    set rows {}
    set settings [dict create amplitude 0.5 freq_hz $sine_tone cycles [expr {$sine_warmup + $sine_points}]]
    foreach {name loop} [list model $parameters ideal [ideal_parameters $parameters]] {
        set path [file join $work spectrum_${name}_$sine_points.txt]
        file delete $path
        if {[catch {
            set run [run_model $folder $loop $settings]
            set values [lrange [dict get $run decisions] $sine_warmup end]
            set result [spectrum::sndr $values $rate $band $sine_tone $sine_points]
            write_table $path {frequency_hz level_dbfs} [spectrum::levels $values $rate]
        } message]} {
            lappend rows [list $name - - - - [failure_text $message]]
            incr failures
            continue
        }
        set sndr [format %.2f [dict get $result sndr_db]]
        lappend rows [list $name [format %.2f [dict get $result tone_dbfs]] $sndr \
            [format %.4f [dict get $run y1_peak_v]] [format %.4f [dict get $run y2_peak_v]] ok]
        dict set figures sine_${name}_sndr_db $sndr
    }
    write_table [file join $work sine_$sine_points.txt] {loop tone_dbfs sndr_db y1_peak_v y2_peak_v result} $rows

    # dc overload of 0.9 of full scale, then the input back to zero
    set step_cycle [expr {$warmup + $dc_count}]
    set settings [dict create x_dc 0.9 step_cycle $step_cycle x_step 0.0 cycles [expr {$step_cycle + $dc_count}]]
    set mean {}
    set peaks {- -}
    if {[catch {
        set run [run_model $folder $parameters $settings]
        set decisions [dict get $run decisions]
        set peaks [list [format %.4f [dict get $run y1_peak_v]] [format %.4f [dict get $run y2_peak_v]]]
        set mean [mean_of [lrange $decisions $warmup [expr {$step_cycle - 1}]]]
        set recovery [recovery_cycles [lrange $decisions $step_cycle end] 0.0 $recovery_window $recovery_band]
    } message]} {
        set rows [list [list 0.9 [number_text $mean %.6f] {*}$peaks 0.0 - [failure_text $message]]]
        incr failures
    } else {
        set rows [list [list 0.9 [format %.6f $mean] {*}$peaks 0.0 $recovery ok]]
        dict set figures dc_overload_mean [format %.6f $mean]
        dict set figures dc_overload_y1_peak_v [lindex $peaks 0]
        dict set figures dc_overload_y2_peak_v [lindex $peaks 1]
        dict set figures recovery_cycles $recovery
    }
    write_table [file join $work dc_overload.txt] {x mean y1_peak_v y2_peak_v x_after recovery_cycles result} $rows

    dict set figures failed_runs $failures
    dict set figures derive_s [expr {$derived - $started}]
    dict set figures model_s [expr {[clock seconds] - $derived}]

    # the run itself, for the document and the plots' captions
    set lines {}
    foreach name {CORNER PROCESS VDD TEMP VREFP VREFN} {
        lappend lines [list [string tolower $name] [params::setting $name]]
    }
    lappend lines [list date [clock format $started -format %Y-%m-%d -gmt 1]]
    foreach name {rate band seed warmup dc_count recovery_window recovery_band short_points short_tone long_points long_tone
            sine_points sine_warmup sine_tone} {
        lappend lines [list $name [set $name]]
    }
    write_table [file join $work run.txt] {name value} $lines
    write_table [file join $work figures.txt] {name value} [lmap {name value} $figures {list $name $value}]
    return $figures
}

if {[info script] eq $::argv0} {
    if {[catch {main} figures]} {
        puts stderr "error: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
