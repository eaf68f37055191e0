source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval cpu {
    variable title "CPU time of the sign-off run"
}

# the last statistics line counts, because its clock runs from the start of ngspice
proc cpu::read_seconds {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $values] == 0} {
        error "no elapsed time in $path"
    }
    set seconds [lindex $values end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "not a time in $path: $seconds"
    }
    return $seconds
}

# an ngspice run leaves its log beside its deck, run.log by run.sp or ota_ac.log by ota_ac.sp
proc cpu::ngspice_logs {folder} {
    set logs {}
    foreach log [glob -nocomplain -type f -directory $folder *.log] {
        set stem [file rootname $log]
        if {[file exists $stem.sp] || [file exists $stem.spice]} {
            lappend logs $log
        }
    }
    foreach child [glob -nocomplain -type d -directory $folder *] {
        lappend logs {*}[ngspice_logs $child]
    }
    return [lsort $logs]
}

# tt, ss_hot_xin_-0.5 or ff_cold_sample_3: the corner ends where an at-point or a sample begins
proc cpu::corner {point} {
    set end [string length $point]
    foreach pattern {{_[A-Za-z][A-Za-z0-9]*_[-+.]?[0-9]} {_sample_[0-9]+$}} {
        if {[regexp -indices $pattern $point where]} {
            set end [expr {min($end, [lindex $where 0])}]
        }
    }
    if {$end == 0} {
        error "no corner in run folder $point"
    }
    return [string range $point 0 [expr {$end - 1}]]
}

# every bench run of one run folder, by bench and corner
proc cpu::collect_spec {spec prefix totalsName newestName countedName} {
    upvar $totalsName totals
    upvar $newestName newest
    upvar $countedName counted
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
        set bench [file tail $bench_folder]
        set points [lsort [glob -nocomplain -type d -directory $bench_folder *]]
        if {[llength $points] == 0} {
            error "no run in $bench_folder"
        }
        foreach point_folder $points {
            set logs [ngspice_logs $point_folder]
            if {[llength $logs] == 0} {
                error "no ngspice run in $point_folder"
            }
            set key [concat $prefix [list $bench [corner [file tail $point_folder]]]]
            if {![dict exists $totals $key]} {
                dict set totals $key [dict create runs 0 logs 0 seconds 0.0]
            }
            set entry [dict get $totals $key]
            dict incr entry runs
            foreach log $logs {
                lappend counted $log
                dict incr entry logs
                dict set entry seconds [expr {[dict get $entry seconds] + [read_seconds $log]}]
                set newest [expr {max($newest, [file mtime $log])}]
            }
            dict set totals $key $entry
        }
    }
}

# the rows of a whole signoff run, and apart from them each planted fault's own run
proc cpu::collect {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set rows [dict create]
    set faults [dict create]
    set newest 0
    set counted {}
    collect_spec [file join $folder spec] {} rows newest counted
    foreach fault_folder [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        collect_spec [file join $fault_folder run spec] [list [file tail $fault_folder]] faults newest counted
    }
    if {[dict size $rows] == 0 && [dict size $faults] == 0} {
        error "no ngspice run under $folder"
    }

    # a run that no bench folder holds would otherwise go missing from the total
    foreach log [ngspice_logs $folder] {
        if {$log ni $counted} {
            error "ngspice run outside the bench folders: $log"
        }
    }
    return [dict create rows $rows faults $faults newest $newest]
}

proc cpu::sum {totals} {
    set sum [dict create runs 0 logs 0 seconds 0.0]
    dict for {key entry} $totals {
        dict incr sum runs [dict get $entry runs]
        dict incr sum logs [dict get $entry logs]
        dict set sum seconds [expr {[dict get $sum seconds] + [dict get $entry seconds]}]
    }
    return $sum
}

proc cpu::lines {name totals} {
    set lines {}
    foreach key [lsort -dictionary [dict keys $totals]] {
        set entry [dict get $totals $key]
        lappend lines [concat [list $name] $key [list [dict get $entry runs] [dict get $entry logs] [format %.1f [dict get $entry seconds]]]]
    }
    return $lines
}

proc cpu::minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

# runs holds each run folder, then what collect made of it
proc cpu::section {runs cores} {
    variable title
    set row_lines {}
    set fault_lines {}
    set rows {}
    set faults {}
    set sources {}
    foreach {folder run} $runs {
        set name [file tail $folder]
        lappend row_lines {*}[lines $name [dict get $run rows]]
        lappend fault_lines {*}[lines $name [dict get $run faults]]
        dict for {key entry} [dict get $run rows] {
            dict set rows [concat [list $name] $key] $entry
        }
        dict for {key entry} [dict get $run faults] {
            dict set faults [concat [list $name] $key] $entry
        }
        lappend sources "$folder (logs of [clock format [dict get $run newest] -format %Y-%m-%d -gmt 1])"
    }
    set row_sum [sum $rows]
    set fault_sum [sum $faults]
    set row_seconds [dict get $row_sum seconds]
    set fault_seconds [dict get $fault_sum seconds]
    set total [expr {$row_seconds + $fault_seconds}]
    lappend row_lines [list Total - - [dict get $row_sum runs] [dict get $row_sum logs] [format %.1f $row_seconds]]

    set out {}
    lappend out $title [string repeat - [string length $title]] ""
    lappend out "This section is written by \"make cpu\" (tools/cpu_table.tcl) from the folders of one whole sign-off run, [join $sources { and }], on a machine with $cores cores. \"make records\" keeps it as it is."
    lappend out ""
    lappend out "The whole run took [format %.0f $total] s of ngspice, [minutes $total] core-minutes, of which the rows took [minutes $row_seconds] and the planted faults [minutes $fault_seconds]. A run is one corner, at-point or mismatch sample of a bench. A command bench's time includes every ngspice run made inside its folder, and an ngspice log without its time is an error, so every run below finished."
    lappend out ""
    lappend out "The time of an ngspice run is the last \"Total elapsed time (seconds)\" line that \"rusage all\" prints in its log. Its clock starts with ngspice, so it includes the kit's model load, which \"Total analysis time\" leaves out. The ngspice on this machine reads both from the wall clock, so a run that shares its core with other work reads high. The deck of bias_start at tt with the 1 us ramp, run again by hand on a core of its own, read 3.70 s elapsed and 3.45 s of analysis against 3.69 s of CPU by GNU time, and two copies sharing one core read 8.3 s elapsed each against 4.1 s of CPU."
    lappend out ""
    lappend out [rst_table {Configuration Bench Corner Runs {ngspice runs} {Time (s)}} $row_lines]
    lappend out ""
    lappend out "Planted faults"
    lappend out "~~~~~~~~~~~~~~"
    lappend out ""
    if {[llength $fault_lines] == 0} {
        lappend out "No planted fault ran ngspice."
    } else {
        lappend fault_lines [list Total - - - [dict get $fault_sum runs] [dict get $fault_sum logs] [format %.1f $fault_seconds]]
        lappend out "Each planted fault reruns its row in a run of its own under faults/NAME/run."
        lappend out ""
        lappend out [rst_table {Configuration Fault Bench Corner Runs {ngspice runs} {Time (s)}} $fault_lines]
    }
    return [join $out \n]
}

# start and end line of the section, end exclusive, or empty when it is absent
proc cpu::bounds {lines} {
    variable title
    set start -1
    set count [llength $lines]
    for {set index 0} {$index < $count - 1} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines [expr {$index + 1}]]
        set heading [expr {[regexp {^\S} $line] && [regexp {^([-=])\1*$} $next]
                && [string length $next] >= [string length [string trimright $line]]}]
        if {!$heading} {
            continue
        }
        if {$start >= 0} {
            return [list $start $index]
        }
        if {[string trimright $line] eq $title && [string index $next 0] eq "-"} {
            set start $index
        }
    }
    if {$start >= 0} {
        return [list $start $count]
    }
    return {}
}

proc cpu::section_of {text} {
    set lines [split $text \n]
    set range [bounds $lines]
    if {$range eq {}} {
        return {}
    }
    lassign $range start end
    return [string trimright [join [lrange $lines $start [expr {$end - 1}]] \n]]
}

# the section in place of its old copy, or at the end of the document
proc cpu::splice {text section} {
    set lines [split [string trimright $text \n] \n]
    set range [bounds $lines]
    if {$range eq {}} {
        return "[join $lines \n]\n\n$section\n"
    }
    lassign $range start end
    set before [lrange $lines 0 [expr {$start - 1}]]
    set after [lrange $lines $end end]
    set middle [split $section \n]
    if {[llength $after] > 0} {
        lappend middle ""
    }
    return "[join [concat $before $middle $after] \n]\n"
}

if {[info script] eq $::argv0} {
    set document {}
    if {[lindex $argv 0] eq "--into"} {
        set document [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tools/cpu_table.tcl ?--into DOCUMENT? RUN_FOLDER..."
        exit 2
    }
    if {[catch {
        set runs {}
        foreach folder $argv {
            lappend runs $folder [cpu::collect $folder]
        }
        set section [cpu::section $runs [exec nproc]]
        if {$document eq {}} {
            puts $section
        } else {
            set channel [open $document]
            set text [read $channel]
            close $channel
            set channel [open $document.new w]
            puts -nonewline $channel [cpu::splice $text $section]
            close $channel
            file rename -force $document.new $document
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
