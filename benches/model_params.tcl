source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {
        vref a1 b1 g a2 b2 gain_m110_db gain_m055_db gain_db gain_p055_db gain_p110_db
        csum1 ci1 csum2 ci2 beta1 beta2 ugf_hz slew_vps tau1_s tau2_s delay_s overshoot tphase_s temp_k
        cnoise1_f cnoise2_f ota_noise_vrthz ota_noise_inband_vrthz voffset
    }
}

proc params::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# nan and inf pass string is double, but no parameter or figure may be either
proc params::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

proc params::read_text {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# title, the corner's header and cells, then the bench's own body
proc params::write_deck {bench folder} {
    variable root
    set lines [split [read_text [file join $root benches $bench.spice]] \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel "[lindex $lines 0] ([setting CORNER])"
    puts $channel ".include \"[file normalize [setting HEADER]]\""
    puts $channel ".include \"[file normalize [setting NETLIST]]\""
    puts -nonewline $channel $body
    close $channel
    return $deck
}

# a mismatch sample's header turns the kit's mismatch switch on
proc params::mismatch_sample {} {
    set header [read_text [file normalize [setting HEADER]]]
    if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$} $header -> switch]} {
        error "the header does not set MC_MM_SWITCH"
    }
    return [expr {[number $switch MC_MM_SWITCH] != 0}]
}

proc params::simulate {bench folder} {
    set folder [file normalize $folder]
    file mkdir $folder
    set deck [write_deck $bench $folder]
    set log [file join $folder $bench.log]
    set messages [file join $folder $bench.err]
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b $deck >$log 2>$messages} message options]
    } finally {
        cd $here
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $status 2] on $bench, see $log"
        }
        error "ngspice did not run on $bench: $message"
    }
    set text [read_text $log]
    set pattern {(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:).*$|simulation\(s\) aborted|Timestep too small|no such command}
    foreach source [list $text [read_text $messages]] {
        if {[regexp $pattern $source line]} {
            error "ngspice reported an error on $bench: [string trim $line]"
        }
    }
    return $text
}

# the last "name = number" of each name, never one whose measure failed
proc params::figures {text names bench} {
    set found [dict create]
    foreach name $names {
        if {[regexp -nocase -line "^\\s*\\.?meas\\w*\\s+\\w+\\s+$name\\s.*failed" $text]
                || [regexp -nocase -line "^\\s*error: measure\\s+$name\\M" $text]} {
            error "measure $name failed on $bench"
        }
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $values] == 0} {
            error "$bench printed no $name"
        }
        dict set found $name [number [lindex $values end] "$name of $bench"]
    }
    return $found
}

# steepest rise in the step direction, over 1 ns so that the clock feedthrough at the edge is not read as slewing
proc params::slew_rate {times values start end step} {
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set count [llength $times]
    set best {}
    set ahead 0
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $start} {
            continue
        }
        if {$time + 1e-9 > $end} {
            break
        }
        if {$ahead <= $i} {
            set ahead [expr {$i + 1}]
        }
        while {$ahead < $count && [lindex $times $ahead] < $time + 1e-9} {
            incr ahead
        }
        if {$ahead >= $count} {
            break
        }
        set slope [expr {$direction * ([lindex $values $ahead] - [lindex $values $i]) / ([lindex $times $ahead] - $time)}]
        if {$best eq {} || $slope > $best} {
            set best $slope
        }
    }
    if {$best eq {} || $best <= 0} {
        error "no rise between $start and $end"
    }
    return $best
}

# time for the first-order law, slewing and then one pole, to bring a step within a fraction of its size
proc params::law_settle_time {step slew tau fraction} {
    set size [expr {abs($step)}]
    set band [expr {$fraction * $size}]
    set linear_limit [expr {$slew * $tau}]
    if {$size <= $linear_limit} {
        return [expr {$tau * log($size / $band)}]
    }
    if {$band >= $linear_limit} {
        return [expr {($size - $band) / $slew}]
    }
    return [expr {($size - $linear_limit) / $slew + $tau * log($linear_limit / $band)}]
}

# the pole that settles a slewed step to 0.5% in the given time
proc params::single_pole {step slew settle} {
    set low 0.0
    set high 1e-9
    while {[law_settle_time $step $slew $high 0.005] < $settle} {
        set high [expr {2.0 * $high}]
        if {$high > 1e-6} {
            error "no time constant under 1 us settles as slowly as the step"
        }
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[law_settle_time $step $slew $middle 0.005] < $settle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# the first swing past the final value: its largest excess in the step direction and the time of it after start
proc params::first_swing {times values start end final step} {
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set swing {}
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        set excess [expr {$direction * ($value - $final)}]
        if {$excess > 0.0} {
            if {$swing eq {} || $excess > [lindex $swing 0]} {
                set swing [list $excess [expr {$time - $start}]]
            }
        } elseif {$swing ne {}} {
            break
        }
    }
    return $swing
}

# bisection between two points where a command's sign differs
proc params::root {command low high} {
    set sign [expr {[{*}$command $low] > 0.0}]
    for {set round 0} {$round < 100} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$command $middle] > 0.0) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc params::tail_excess {knee overshoot band direction x} {
    expr {$direction * $knee * exp(-$x) * (1.0 - $overshoot * $x) - $band}
}

# the tail of unsettled in model/sdm.sv with its swing past the final value as large as the transistors' peak
# It returns the tail's time constant, its knee and the time from that peak to the law's last entry into
# the band, after the peak when the peak leaves the band and before it otherwise.
proc params::tail_shape {slew peak band overshoot} {
    set crest [expr {(1.0 + $overshoot) / $overshoot}]
    set knee [expr {$peak * exp($crest) / $overshoot}]
    set tau [expr {$knee * (1.0 + $overshoot) / $slew}]
    if {$peak > $band} {
        set entry [root [list params::tail_excess $knee $overshoot $band -1.0] $crest [expr {$crest + 200.0}]]
        set apart [expr {$tau * ($entry - $crest)}]
    } elseif {$band < $knee} {
        set entry [root [list params::tail_excess $knee $overshoot $band 1.0] 0.0 [expr {1.0 / $overshoot}]]
        set apart [expr {$tau * ($entry - $crest)}]
    } else {
        set apart [expr {($knee - $band) / $slew - $tau * $crest}]
    }
    return [list $tau $knee $apart]
}

# the overshoot is searched on a log scale
proc params::knee_margin {size peak band slew level} {
    lassign [tail_shape $slew $peak $band [expr {exp($level)}]] tau knee
    expr {$size - $knee}
}

proc params::apart_margin {peak band slew apart level} {
    lassign [tail_shape $slew $peak $band [expr {exp($level)}]] tau knee law_apart
    expr {abs($law_apart) - abs($apart)}
}

# slew from the steepest part of integ_step's step, and the tail from its first swing past the final value
# The transistors kick against the step at ph2 rising and swing past the final value after slewing, which
# one pole from ph2 rising cannot follow into the end of ph2. The overshoot and time constant give the law
# the transistors' peak and the same time from that peak to the 0.5% band, and the delay puts the peak at
# the transistors' time. A step that never passes its final value gets one pole from ph2 rising.
proc params::fit_settling {times values edges} {
    set measured [measure::step_settling $times $values $edges]
    dict with measured {}
    set slew [slew_rate $times $values $ph2_rise $ph2_fall $step]
    set fastest [law_settle_time $step $slew 0.0 0.005]
    if {$settle <= $fastest} {
        error [format "the step settles in %.3g ns, sooner than slewing at %.3g V/us allows (%.3g ns)" \
                   [expr {$settle * 1e9}] [expr {$slew * 1e-6}] [expr {$fastest * 1e9}]]
    }

    set swing [first_swing $times $values $ph2_rise $end $final $step]
    if {$swing eq {}} {
        return [dict create slew_vps $slew tau_s [single_pole $step $slew $settle] delay_s 0.0 overshoot 0.0]
    }
    lassign $swing peak peak_time
    set size [expr {abs($step)}]
    set band [expr {0.005 * $size}]
    set apart [expr {$settle - $peak_time}]
    if {($peak > $band) != ($apart > 0.0)} {
        error [format "integ_step's 0.5%% time of %.2f ns and its first swing of %.3f mV at %.2f ns do not fit one swing" \
                   [expr {$settle * 1e9}] [expr {$peak * 1e3}] [expr {$peak_time * 1e9}]]
    }

    # a larger overshoot lowers the knee and brings the 0.5% time nearer the peak,
    # and the knee must stay below the step
    set lowest [expr {log(1e-2)}]
    set highest [expr {log(1e3)}]
    if {[knee_margin $size $peak $band $slew $lowest] <= 0.0} {
        set lowest [expr {[root [list params::knee_margin $size $peak $band $slew] $lowest $highest] + 1e-9}]
    }
    if {[knee_margin $size $peak $band $slew $lowest] <= 0.0
            || [apart_margin $peak $band $slew $apart $lowest] < 0.0
            || [apart_margin $peak $band $slew $apart $highest] > 0.0} {
        error [format "no overshoot puts the law's 0.5%% time %.2f ns from a peak of %.3f mV, as integ_step has it" \
                   [expr {$apart * 1e9}] [expr {$peak * 1e3}]]
    }
    set overshoot [expr {exp([root [list params::apart_margin $peak $band $slew $apart] $lowest $highest])}]
    lassign [tail_shape $slew $peak $band $overshoot] tau knee
    set delay [expr {$peak_time - ($size - $knee) / $slew - $tau * (1.0 + $overshoot) / $overshoot}]
    if {$delay < 0.0} {
        error [format "the law would start %.2f ns before ph2 rises to reach integ_step's peak at %.2f ns" \
                   [expr {-$delay * 1e9}] [expr {$peak_time * 1e9}]]
    }
    return [dict create slew_vps $slew tau_s $tau delay_s $delay overshoot $overshoot]
}

# integ_step's own waveform against the model's step mode, at the same step and phase time
# the settling times must agree within 10%, and the residuals at the end of a normal ph2 within
# 10% of the 0.5% band, because that residual is what the loop carries into the next cycle
proc params::compare_settling {settle_ns model_settle_ns residual_mv model_residual_mv step_v {tolerance 0.1}} {
    number $settle_ns "integ_step's settling time"
    number $model_settle_ns "the model's settling time"
    number $residual_mv "integ_step's residual"
    number $model_residual_mv "the model's residual"
    number $step_v "integ_step's step"
    if {!($settle_ns > 0.0)} {
        error "integ_step's settling time is not positive: $settle_ns"
    }
    set difference [expr {abs($model_settle_ns - $settle_ns) / $settle_ns}]
    if {!($difference <= $tolerance)} {
        error [format "the model settles to 0.5%% in %.2f ns and integ_step in %.2f ns, %.1f%% apart (at most %.0f%%)" \
                   $model_settle_ns $settle_ns [expr {100.0 * $difference}] [expr {100.0 * $tolerance}]]
    }
    set bound [expr {$tolerance * 0.005 * abs($step_v) * 1e3}]
    set apart [expr {abs($model_residual_mv - $residual_mv)}]
    if {!($apart <= $bound)} {
        error [format "at the end of a normal ph2 the model is %.3f mV from its final value and integ_step %.3f mV, %.3f mV apart (at most %.3f mV, %.0f%% of the 0.5%% band)" \
                   $model_residual_mv $residual_mv $apart $bound [expr {100.0 * $tolerance}]]
    }
    return [dict create settle_ns $settle_ns model_settle_ns $model_settle_ns \
                residual_mv $residual_mv model_residual_mv $model_residual_mv]
}

# the model's step mode on integ_step's step, in the derivation's folder
proc params::check_settling {workdir parameters} {
    set folder [file join $workdir integ_step]
    lassign [measure::read_waveform [file join $folder step.txt]] times values
    set measured [measure::step_settling $times $values [measure::read_numbers [file join $folder edges.txt]]]
    dict with measured {}
    foreach name {slew_vps tau1_s delay_s overshoot tphase_s} {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        set $name [number [dict get $parameters $name] $name]
    }
    set residual [expr {[measure::interpolate $times $values [expr {$ph2_rise + $tphase_s}]] - $final}]

    set run [dict create step_test_v $step step_length_s [expr {$end - $ph2_rise}] \
                 slew_vps $slew_vps tau1_s $tau1_s delay_s $delay_s overshoot $overshoot tphase_s $tphase_s]
    set model [model::step [file join $workdir model_step] $run]
    return [compare_settling [expr {$settle * 1e9}] [dict get $model model_settle_ns] \
                [expr {$residual * 1e3}] [expr {[dict get $model model_residual_v] * 1e3}] $step]
}

proc params::farads {value} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?f?$} $value -> mantissa suffix]} {
        error "not a capacitance: $value"
    }
    number $mantissa "capacitance $value"
    set factor [expr {$suffix eq {} ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$mantissa * $factor}]
}

# one side of an integrator's capacitor network, from its _net subcircuit
# C of a MIM is 2 fF/um2 of area plus 0.19 fF/um of perimeter, as the kit's device generator draws it
proc params::capacitors {path subckt input output} {
    set body {}
    set inside 0
    foreach line [split [regsub -all {\n\+} [read_text $path] { }] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] > 0 && ![string match {\**} [lindex $words 0]]} {
            lappend body $words
        }
    }
    if {[llength $body] == 0} {
        error "no subcircuit $subckt in $path"
    }
    set mims {}
    set plain {}
    set switched {}
    foreach words $body {
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set size [dict create mf 1 m 1 mult 1]
            foreach word [lrange $words 4 end] {
                lassign [split $word =] key value
                dict set size $key [number $value "$key of [lindex $words 0]"]
            }
            foreach key {w l} {
                if {![dict exists $size $key]} {
                    error "no [string toupper $key] on [lindex $words 0] in $path"
                }
            }
            set width [dict get $size w]
            set length [dict get $size l]
            set copies [expr {[dict get $size mf] * [dict get $size m] * [dict get $size mult]}]
            set farads [expr {$copies * (2e-15 * $width * $length + 0.19e-15 * 2.0 * ($width + $length))}]
            lappend mims [list [lindex $words 1] [lindex $words 2] $farads]
        } elseif {[string match c* [lindex $words 0]]} {
            lappend plain [list [lindex $words 1] [lindex $words 2] [farads [lindex $words 3]]]
        } elseif {[lindex $words end] eq "tgate"} {
            lappend switched [list [lindex $words 1] [lindex $words 2]]
        }
    }

    # the input capacitor is the MIM whose free plate the input switch reaches
    set sampled {}
    foreach switch $switched {
        lassign $switch a b
        if {$a eq $input} {
            lappend sampled $b
        } elseif {$b eq $input} {
            lappend sampled $a
        }
    }
    set plate {}
    foreach mim $mims {
        lassign $mim a b farads
        if {$a in $sampled || $b in $sampled} {
            set cs $farads
            set plate [expr {$a in $sampled ? $b : $a}]
        }
    }
    if {$plate eq {}} {
        error "no input capacitor in $subckt"
    }

    # Ci is every MIM from the output to the virtual ground, and Csum every MIM on the plate that ph2 joins to it
    # the hold load runs from the output to a plate of its own, so it is in neither
    set ci 0.0
    set csum 0.0
    set ground {}
    foreach mim $mims {
        lassign $mim a b farads
        if {$a eq $output || $b eq $output} {
            set other [expr {$a eq $output ? $b : $a}]
            if {[string match vg* $other]} {
                set ci [expr {$ci + $farads}]
                set ground $other
            }
        } elseif {$a eq $plate || $b eq $plate} {
            set csum [expr {$csum + $farads}]
        }
    }
    if {$ci == 0.0} {
        error "no integrating capacitor on $output in $subckt"
    }
    set wire 0.0
    foreach capacitor $plain {
        lassign $capacitor a b farads
        if {$a in [list $plate $ground] || $b in [list $plate $ground]} {
            set wire [expr {$wire + $farads}]
        }
    }
    return [dict create cs $cs csum $csum ci $ci wire $wire]
}

proc params::derive {workdir} {
    variable root
    variable names
    file mkdir $workdir
    set workdir [file normalize $workdir]
    set vrefp [number [setting VREFP] SIGNOFF_VREFP]
    set vrefn [number [setting VREFN] SIGNOFF_VREFN]
    set temp [number [setting TEMP] SIGNOFF_TEMP]
    set result [dict create vref [expr {$vrefp - $vrefn}] temp_k [expr {$temp + 273.15}]]

    # loop coefficients
    set folder [file join $workdir integ_coef]
    simulate integ_coef $folder
    set coefficients [measure::coefficients [measure::read_samples [file join $folder samples.txt]]]
    set result [dict merge $result $coefficients]

    # ota gain over the swing and bandwidth
    set bench ota_ac
    set gains {gain_m110_db gain_m055_db gain_db gain_p055_db gain_p110_db}
    set figures [figures [simulate $bench [file join $workdir $bench]] [list {*}$gains ugf_mhz] $bench]
    set result [dict merge $result [dict filter $figures key {*}$gains]]
    dict set result ugf_hz [expr {[dict get $figures ugf_mhz] * 1e6}]

    # ota noise and input capacitance
    set bench ota_noise
    set noise [figures [simulate $bench [file join $workdir $bench]] {cin_f ota_noise_vrthz ota_noise_inband_vrthz} $bench]
    set result [dict merge $result [dict filter $noise key ota_noise_*]]

    # settling of the first integrator in its long ph2
    set folder [file join $workdir integ_step]
    simulate integ_step $folder
    lassign [measure::read_waveform [file join $folder step.txt]] times values
    set settling [fit_settling $times $values [measure::read_numbers [file join $folder edges.txt]]]
    dict set result slew_vps [dict get $settling slew_vps]
    dict set result tau1_s [dict get $settling tau_s]
    dict set result delay_s [dict get $settling delay_s]
    dict set result overshoot [dict get $settling overshoot]

    # phase time
    set bench clock
    set clock [figures [simulate $bench [file join $workdir $bench]] {ph2_ns} $bench]
    dict set result tphase_s [expr {[dict get $clock ph2_ns] * 1e-9}]

    # comparator offset
    # the model adds voffset to y2 before the decision, so it is the input at which the decisions change, negated
    set bench comp_offset
    set comparator [figures [simulate $bench [file join $workdir $bench]] {offset_v} $bench]
    dict set result voffset [expr {-[dict get $comparator offset_v]}]

    # capacitor networks, one side of each integrator
    foreach stage {1 2} {
        set network [capacitors [file join $root spice integ$stage.spice] integ${stage}_net inp outp]
        dict with network {}
        dict set result csum$stage $csum
        dict set result ci$stage $ci

        # beta in ph2 is Ci / (Ci + Csum + wire loads on the plate and virtual ground + the ota input)
        dict set result beta$stage [expr {$ci / ($ci + $csum + $wire + [dict get $noise cin_f])}]

        # each side samples kT Csum of charge in both phases, 4 kT Csum / Ci^2 at the differential
        # output, which the model writes as 2 kT cnoise / Ci^2
        dict set result cnoise${stage}_f [expr {2.0 * $csum}]
    }

    # the second integrator has no step bench, so its tau is the first one's scaled by beta1 / beta2, as
    # 1 / (2 pi ugf beta) would scale it, with the same slew, delay and overshoot and the loads taken as equal
    dict set result tau2_s [expr {[dict get $result tau1_s] * [dict get $result beta1] / [dict get $result beta2]}]

    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [number [dict get $result $name] $name]
    }
    return $ordered
}
