source [file join [file dirname [file normalize [info script]]] cpu_table.tcl]

# a header line, then rows whose last column takes the rest of the line
proc read_table {path} {
    if {[catch {open $path} channel]} {
        error "no table in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $header]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < $columns} {
            error "short row in $path: $line"
        }
        lappend rows [concat [lrange $words 0 [expr {$columns - 2}]] [list [join [lrange $words [expr {$columns - 1}] end] " "]]]
    }
    return [list $header $rows]
}

proc read_pairs {path} {
    lassign [read_table $path] header rows
    set pairs [dict create]
    foreach row $rows {
        dict set pairs {*}$row
    }
    return $pairs
}

# the last "name = number" of each name in a bench's log, empty where there is none
proc log_figures {path names} {
    set found [dict create]
    if {[catch {open $path} channel]} {
        return $found
    }
    set text [read $channel]
    close $channel
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] > 0 && [string is double -strict [lindex $values end]]} {
            dict set found $name [lindex $values end]
        }
    }
    return $found
}

# the mod_sine run at the corner, which must be complete
proc transistor_record {build corner} {
    set folder [file join $build spec mod_sine $corner]
    if {![file isdirectory $folder]} {
        error "no mod_sine run at the $corner corner under $build"
    }
    set record [log_figures [file join $folder post.log] {sndr_db tone_dbfs}]
    foreach name {sndr_db tone_dbfs} {
        if {![dict exists $record $name]} {
            error "no $name in [file join $folder post.log]"
        }
    }
    if {[catch {open [file join $folder run.log]} channel]} {
        error "no run.log in $folder"
    }
    set log [read $channel]
    close $channel
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log -> seconds]
            || ![string is double -strict $seconds]} {
        error "no analysis time in [file join $folder run.log]"
    }
    dict set record cpu_s $seconds
    read_table [file join $folder spectrum.txt]

    # the decisions are written once the transient has finished
    set decisions [file join $folder decisions.txt]
    if {![file exists $decisions]} {
        error "no decisions in $folder"
    }
    dict set record date [clock format [file mtime $decisions] -format %Y-%m-%d -gmt 1]
    return $record
}

proc figure {figures name {format %s} {unit {}}} {
    if {![dict exists $figures $name]} {
        return "no value"
    }
    return [string trim "[format $format [dict get $figures $name]] $unit"]
}

proc bin {run record} {
    return [expr {round([dict get $run ${record}_tone] * [dict get $run ${record}_points] / [dict get $run rate])}]
}

proc figure_pair {figures first second unit} {
    if {![dict exists $figures $first] && ![dict exists $figures $second]} {
        return "no value"
    }
    return "[figure $figures $first %s $unit] and [figure $figures $second %s $unit]"
}

set parameter_rows {
    vref V "Reference difference, vrefp less vrefn"
    a1 {} "First integrator, input coefficient"
    b1 {} "First integrator, feedback coefficient"
    g {} "Resonator coefficient, x1 losing g x2"
    a2 {} "Second integrator, input coefficient"
    b2 {} "Second integrator, feedback coefficient"
    gain_m110_db dB "OTA gain at -1.1 V differential output"
    gain_m055_db dB "OTA gain at -0.55 V differential output"
    gain_db dB "OTA gain at rest"
    gain_p055_db dB "OTA gain at +0.55 V differential output"
    gain_p110_db dB "OTA gain at +1.1 V differential output"
    csum1 F "First integrator, capacitance switched onto the virtual ground in ph2"
    ci1 F "First integrator, integrating capacitance"
    csum2 F "Second integrator, capacitance switched onto the virtual ground in ph2"
    ci2 F "Second integrator, integrating capacitance"
    beta1 {} "First integrator, feedback factor in ph2"
    beta2 {} "Second integrator, feedback factor in ph2"
    ugf_hz Hz "OTA unity-gain frequency"
    slew_vps V/s "First integrator slew rate"
    tau1_s s "First integrator, settling time constant fitted to integ_step"
    tau2_s s "Second integrator, settling time constant, tau1_s scaled by beta1 / beta2"
    delay_s s "Both integrators, time from ph2 rising to the start of slewing, fitted to integ_step"
    overshoot {} "Both integrators, swing of the settling tail past the final value, fitted to integ_step"
    tphase_s s "Length of ph2"
    temp_k K "Temperature"
    cnoise1_f F "First integrator, sampled-noise capacitance"
    cnoise2_f F "Second integrator, sampled-noise capacitance"
    ota_noise_vrthz V/rtHz "OTA input noise, white density (.noise estimate)"
    ota_noise_inband_vrthz V/rtHz "OTA input noise, average over 0 to 200 kHz (.noise estimate)"
    voffset V "Comparator offset, added to y2 before the decision"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh tools/records_doc.tcl BUILD_FOLDER SINE_FOLDER ?OLD_DOCUMENT?"
        exit 2
    }
    lassign $argv build sine_build old_document

    if {[catch {
        set folders [glob -nocomplain -type d [file join $build spec records *]]
        if {[llength $folders] != 1} {
            error "expected one run of the records bench under $build, found [llength $folders]"
        }
        set folder [lindex $folders 0]
        set run [read_pairs [file join $folder run.txt]]
        set figures [read_pairs [file join $folder figures.txt]]
        set parameters [read_pairs [file join $folder parameters.txt]]
        lassign [read_table [file join $folder dc_transfer.txt]] dc_header dc_rows
        lassign [read_table [file join $folder sndr_amplitude.txt]] sweep_header sweep_rows
        lassign [read_table [file join $folder sine_runs.txt]] sine_header sine_rows
        lassign [read_table [file join $folder dc_overload.txt]] overload_header overload_rows
        lassign [read_table [file join $folder sine_[dict get $run sine_points].txt]] compare_header compare_rows
        set corner [dict get $run corner]
        set bode [log_figures [file join $build spec ota_bode $corner run.log] {gain_db ugf_mhz}]
        set step [log_figures [file join $build spec integ_step $corner post.log] {step_v settle_ns hold_err_pct}]
        set transistor [transistor_record $sine_build $corner]

        # make cpu writes its own section, which a new document keeps
        set cpu_section {}
        if {$old_document ne {} && [file exists $old_document]} {
            set channel [open $old_document]
            set cpu_section [cpu::section_of [read $channel]]
            close $channel
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }

    # summary
    set zero [figure $figures zero_sndr_dbfs %s dBFS]
    if {[dict exists $figures zero_sndr_extrapolated] && [dict get $figures zero_sndr_extrapolated]} {
        append zero " (extrapolated)"
    }
    set dc_range "no value"
    if {[dict exists $figures dc_error_min_pct] && [dict exists $figures dc_error_max_pct]} {
        set dc_range "[dict get $figures dc_error_min_pct] to [dict get $figures dc_error_max_pct] %"
    }
    set peak [figure $figures peak_sndr_db %s dB]
    if {[dict exists $figures peak_sndr_dbfs]} {
        append peak " at [dict get $figures peak_sndr_dbfs] dBFS"
    }
    set summary [list \
        [list "SNDR at -6 dBFS, long record" [figure $figures sndr_long_db %s dB]] \
        [list "SNDR at -6 dBFS on transistors, [dict get $run sine_points] points (mod_sine)" [figure $transistor sndr_db %.2f dB]] \
        [list "Peak SNDR over the amplitude sweep" $peak] \
        [list "Amplitude at 0 dB SNDR" $zero] \
        [list "DC transfer error, -0.8 to +0.8" $dc_range] \
        [list "SNDR at 0.9 of full scale (sine)" [figure $figures overload_sndr_db %s dB]] \
        [list "Integrator peaks at 0.9 (sine), y1 and y2" [figure_pair $figures overload_y1_peak_v overload_y2_peak_v V]] \
        [list "Integrator peaks at 0.9 (DC), y1 and y2" [figure_pair $figures dc_overload_y1_peak_v dc_overload_y2_peak_v V]] \
        [list "Recovery from 0.9 (DC) to 0" [figure $figures recovery_cycles %s cycles]] \
        [list "OTA DC gain (ota_bode)" [figure $bode gain_db %.2f dB]] \
        [list "OTA unity-gain frequency (ota_bode)" [figure $bode ugf_mhz %.1f MHz]] \
        [list "First integrator settling to 0.5% (integ_step)" [figure $step settle_ns %.1f ns]] \
        [list "Failed model runs" [figure $figures failed_runs]]]

    set parameter_lines {}
    foreach {name unit meaning} $parameter_rows {
        set value "no value"
        if {[dict exists $parameters $name]} {
            set value [format %.4g [dict get $parameters $name]]
        }
        lappend parameter_lines [list $name $value $unit $meaning]
    }

    set date [dict get $run date]
    set process [dict get $run process]
    set vdd [dict get $run vdd]
    set temp [dict get $run temp]

    puts "Model records"
    puts "============="
    puts ""
    puts "This file is generated by \"make records\" (tools/records.tcl, run as the records bench of \"signoff sim records/records.toml\", then tools/records_doc.tcl) from its own run and from the mod_sine run of \"make sine\". Do not edit it by hand. It comes from the run of $date at the $corner corner ($process devices, $vdd V, $temp C, vrefp [dict get $run vrefp] V and vrefn [dict get $run vrefn] V). The model's parameters were derived from the block benches at that corner, with the OTA read from the netlist extracted from its layout and the other cells from their schematics. The two OTA noise densities among them are .noise estimates."
    puts ""
    puts "Every model run samples at [format %g [expr {[dict get $run rate] / 1e6}]] MHz, draws its noise from seed [dict get $run seed] and drops [dict get $run warmup] warm-up cycles. The SNDR is read in the [format %g [expr {[dict get $run band] / 1e3}]] kHz band by the project's in-band SNDR measurement (four-term Blackman-Harris window). A run that fails stays in its table. A loop that runs away reads \"unstable at cycle N\", and any other error reads \"failed\" with its reason."
    puts ""
    puts "Summary"
    puts "-------"
    puts ""
    puts [rst_table {Figure Value} $summary]
    puts ""
    puts "The amplitude at 0 dB SNDR is interpolated where the sweep crosses 0 dB. Where it does not, it is extrapolated at 1 dB/dB from the points at -40 dBFS and below, and marked so."
    puts ""
    puts "Model parameters"
    puts "----------------"
    puts ""
    puts [rst_table {Name Value Unit Meaning} $parameter_lines]
    puts ""
    puts "DC transfer"
    puts "-----------"
    puts ""
    puts "Each input is held for [dict get $run dc_count] cycles after the warm-up. The mean is the plain mean of the decisions, and the error is the mean less the input in percent of full scale (a mean of 1), with its sign."
    puts ""
    puts [rst_table {Input Mean {Error (%)} Result} $dc_rows]
    puts ""
    puts "SNDR against amplitude"
    puts "----------------------"
    puts ""
    puts "The tone sits on bin [bin $run short] of [dict get $run short_points] points ([format %.2f [expr {[dict get $run short_tone] / 1e3}]] kHz)."
    puts ""
    puts [rst_table {{Amplitude (dBFS)} {Tone (dBFS)} {SNDR (dB)} Result} $sweep_rows]
    puts ""
    puts "Long record and sine overload"
    puts "-----------------------------"
    puts ""
    puts "The long record at -6 dBFS has [dict get $run long_points] points with its tone on bin [bin $run long] ([format %.2f [expr {[dict get $run long_tone] / 1e3}]] kHz), and its spectrum is the one plotted. The overload run is a sine of 0.9 of full scale on the short record's bin."
    puts ""
    puts [rst_table {Run {Amplitude (dBFS)} {Tone (Hz)} Points {Tone (dBFS)} {SNDR (dB)} {y1 peak (V)} {y2 peak (V)} Result} $sine_rows]
    puts ""
    puts "DC overload and recovery"
    puts "------------------------"
    puts ""
    puts "The input is held at 0.9 of full scale for [expr {[dict get $run warmup] + [dict get $run dc_count]}] cycles and then set to 0 for [dict get $run dc_count] cycles. The mean is taken over the held part after the warm-up. The recovery is counted from the step to the start of the first [dict get $run recovery_window]-cycle window whose mean, and that of every later window, lies within [format %g [expr {100.0 * [dict get $run recovery_band]}]]% of full scale of the new level."
    puts ""
    puts "Note that the model holds the OTA gain flat beyond 1.1 V and does not clip the integrator outputs. A peak above the supply is therefore what the loop equations give, not what the circuit would reach, and the recovery is that of a loop whose amplifiers never saturate."
    puts ""
    puts [rst_table {{Held input} Mean {y1 peak (V)} {y2 peak (V)} {Input after} {Recovery (cycles)} Result} $overload_rows]
    puts ""
    set points [dict get $run sine_points]
    set compare_lines [list [list "Transistors (mod_sine)" [format %.2f [dict get $transistor tone_dbfs]] \
        [format %.2f [dict get $transistor sndr_db]] - - ok]]
    foreach row $compare_rows {
        set name [dict get {model "Model, derived parameters" ideal "Ideal loop"} [lindex $row 0]]
        lappend compare_lines [concat [list $name] [lrange $row 1 end]]
    }
    set cpu_s [dict get $transistor cpu_s]
    puts "Transistor record"
    puts "-----------------"
    puts ""
    puts "The mod_sine bench runs the whole modulator on transistors at the $corner corner, with the OTA read from its extracted layout and the other cells from their schematics. Its input is a sine of 0.4 V peak differential (amplitude 0.5 of full scale, -6 dBFS) on bin [bin $run sine] of $points decisions ([format %.4f [expr {[dict get $run sine_tone] / 1e3}]] kHz). The first [dict get $run sine_warmup] decisions are dropped, and the SNDR is read by the same measurement as the model's. The transistor run of [dict get $transistor date] took [format %.0f $cpu_s] s ([format %.1f [expr {$cpu_s / 3600.0}]] hours) of analysis time on one core, as ngspice reports it."
    puts ""
    puts "The model is run at the same tone, length and warm-up with the derived parameters and seed [dict get $run seed]. The ideal loop is the same model with a1, b1, a2 and b2 of 0.5, the derived g, OTA gains of 200 dB, instant settling, no noise and no comparator offset."
    puts ""
    puts "Note that the band spans only [expr {int([dict get $run band] * $points / [dict get $run rate])}] bins of a $points-point record, so one record reads its SNDR within a few dB, and the model's figure moves by about that much with the noise seed."
    puts ""
    puts [rst_table {Loop {Tone (dBFS)} {SNDR (dB)} {y1 peak (V)} {y2 peak (V)} Result} $compare_lines]
    puts ""
    puts "Plots"
    puts "-----"
    puts ""
    puts "\"make plots\" draws these from the same build folders, and each names its runs in its caption. The spectrum reads a tone's level at its peak bin, so the noise floor is per bin with the window's noise bandwidth of about 2 bins."
    foreach {image text} {
        spectrum "Spectrum of the long record at -6 dBFS"
        sine_spectrum "Spectrum of the transistor record beside the model's at the same tone and length"
        sndr_amplitude "SNDR against amplitude"
        dc_error "DC transfer error"
        ota_bode "OTA open-loop gain and phase with the ph2 load of the first integrator (ota_bode)"
        integ_step "First integrator response to a 0.5 V differential step in a long ph2 (integ_step)"
    } {
        puts ""
        puts ".. figure:: plots/$image.png"
        puts ""
        puts "   $text"
    }
    puts ""
    puts "Run time"
    puts "--------"
    puts ""
    puts "Deriving the parameters took [figure $figures derive_s %s s], and the model runs took [figure $figures model_s %s s]."
    if {$cpu_section ne {}} {
        puts ""
        puts $cpu_section
    }
}
