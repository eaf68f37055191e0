source [file join [file dirname [info script]] loop.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "error: SIGNOFF_DIR is not set"
    exit 1
}

set configurations {a integ1_ph2 b integ1_hold c integ2_ph2 d integ2_hold}

proc lowest {readings} {
    set worst {}
    dict for {name reading} $readings {
        set margin [dict get $reading pm_deg]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

if {[catch {
    set voltage [loop::read_table [file join $env(SIGNOFF_DIR) loop_v.txt]]
    set current [loop::read_table [file join $env(SIGNOFF_DIR) loop_i.txt]]
    set common [loop::read_table [file join $env(SIGNOFF_DIR) loop_cm.txt]]
    set frequencies [dict get $voltage frequency]
    if {$frequencies ne [dict get $current frequency] || $frequencies ne [dict get $common frequency]} {
        error "the three sweeps differ in frequency"
    }

    set readings {pm {} dp_pm {} cm_dp_pm {}}
    foreach {cfg name} $configurations {
        set ratio [loop::return_ratio \
            [loop::column $voltage vret_$cfg] [loop::column $voltage vfwd_$cfg] \
            [loop::column $current iret_$cfg] [loop::column $current ifwd_$cfg]]
        set driving [loop::driving_point [loop::column $current closed_$cfg] [loop::column $current grounded_$cfg]]
        set cmfb [loop::driving_point [loop::column $common closed_$cfg] [loop::column $common grounded_$cfg]]

        # the cmfb ratio of a hold starts near -175 deg, which the old reading passed over
        foreach {kind values check} [list pm $ratio 1 dp_pm $driving 1 cm_dp_pm $cmfb 0] {
            if {[catch {loop::margin $frequencies $values $check} reading]} {
                error "$kind of $name: $reading"
            }
            dict set readings $kind $name $reading
        }
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}

foreach kind {pm dp_pm cm_dp_pm} {
    set ugf [string map {pm ugf} $kind]
    dict for {name reading} [dict get $readings $kind] {
        puts [format "%s_%s_deg = %.3f" $kind $name [dict get $reading pm_deg]]
        puts [format "%s_%s_mhz = %.3f" $ugf $name [expr {[dict get $reading crossover_hz] / 1e6}]]
    }
}
dict for {name reading} [dict get $readings cm_dp_pm] {
    puts [format "cm_dp_start_phase_%s_deg = %.1f" $name [dict get $reading start_phase_deg]]
}
puts [format "pm_deg = %.3f" [lowest [dict get $readings pm]]]
puts [format "dp_pm_deg = %.3f" [lowest [dict get $readings dp_pm]]]
puts [format "cm_dp_pm_deg = %.3f" [lowest [dict get $readings cm_dp_pm]]]
puts [format "cm_pm_deg = %.3f" [lowest [dict get $readings cm_dp_pm]]]
