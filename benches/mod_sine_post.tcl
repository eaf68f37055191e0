source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

set warmup 32
set count 4096
set rate 16e6
set band 200e3
set tone [expr {10 * $rate / $count}]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "error: $name is not set"
        exit 1
    }
}

# one level a cycle, read late in ph2 as mod_dc reads it
proc cycle_levels {path cycles} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set levels {}
    set cycle 0
    set next [expr {3e-6 + 50e-9}]
    set previous {}
    while {$cycle < $cycles && [gets $channel line] >= 0} {
        if {[scan $line "%g %g" time level] != 2} {
            close $channel
            error "not a time and a level: $line"
        }
        while {$cycle < $cycles && $time >= $next} {
            if {$previous eq {}} {
                close $channel
                error "no sample before [format %.4g $next] s"
            }
            lassign $previous before_time before_level
            set fraction [expr {$time > $before_time ? ($next - $before_time) / ($time - $before_time) : 1.0}]
            lappend levels [expr {$before_level + $fraction * ($level - $before_level)}]
            incr cycle
            set next [expr {3e-6 + $cycle * 62.5e-9 + 50e-9}]
        }
        set previous [list $time $level]
    }
    close $channel
    if {$cycle < $cycles} {
        error "the run ended after $cycle of $cycles cycles"
    }
    return $levels
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    file delete [file join $folder spectrum.txt]
    set levels [cycle_levels [file join $folder dout.txt] [expr {$warmup + $count}]]
    set bits [lrange [measure::decisions $levels $env(SIGNOFF_VDD)] $warmup end]
    set channel [open [file join $folder decisions.txt] w]
    puts $channel [join $bits \n]
    close $channel
    set result [spectrum::sndr $bits $rate $band $tone $count]

    # written last, so that a run whose SNDR cannot be read leaves no spectrum for make sine
    set channel [open [file join $folder spectrum.txt] w]
    puts $channel "frequency_hz level_dbfs"
    foreach row [spectrum::levels $bits $rate] {
        puts $channel [join $row " "]
    }
    close $channel
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "sndr_db = [dict get $result sndr_db]"
puts "tone_dbfs = [dict get $result tone_dbfs]"
puts "noise_dbfs = [dict get $result noise_dbfs]"
