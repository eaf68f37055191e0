package require math::fourier

namespace eval spectrum {
    variable shortest 16384

    # four-term Blackman-Harris, periodic form
    # a tone halfway between bins leaves about -87 dBc of sidelobes in a 200 kHz band
    # at 2^14 points, so the tone is put on a bin where more than 80 dB is to be read
    variable terms {0.35875 0.48829 0.14128 0.01168}

    # the main lobe spans 4 bins each side of the tone, so 4 bins each side of
    # the peak bin hold a tone that falls anywhere between two bins
    variable lobe 4

    # a tone must stand 13 dB above its own count of bins at the median noise bin
    # within 32 bins, because a local median follows the shaped floor and ignores
    # spurs elsewhere, and white noise alone peaked near 10 dB in 120 records
    variable margin_db 13.0
    variable neighbourhood 32

    variable windows
    array set windows {}
}

proc spectrum::window {count} {
    variable terms
    variable windows
    if {![info exists windows($count)]} {
        lassign $terms a0 a1 a2 a3
        set step [expr {2.0 * acos(-1.0) / $count}]
        set values {}
        for {set n 0} {$n < $count} {incr n} {
            set phase [expr {$step * $n}]
            lappend values [expr {$a0 - $a1 * cos($phase) + $a2 * cos(2.0 * $phase) - $a3 * cos(3.0 * $phase)}]
        }
        set windows($count) $values
    }
    return $windows($count)
}

proc spectrum::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} below]} {
        return 0
    }
    return $below
}

# a record shorter than the default needs its tone on a bin, where the window leaves no sidelobes
proc spectrum::check_length {count {least {}}} {
    variable shortest
    if {$least eq {}} {
        set least $shortest
    }
    if {$count == 0} {
        error "no decisions"
    }
    if {$count < $least} {
        error "only $count decisions, need at least $least"
    }
    if {($count & ($count - 1)) != 0} {
        error "$count decisions is not a power of two"
    }
}

# one-sided power of bins 0 to last
proc spectrum::bin_powers {values last} {
    set count [llength $values]
    set windowed {}
    set square_sum 0.0
    foreach value $values weight [spectrum::window $count] {
        if {![spectrum::finite $value]} {
            error "not a number: $value"
        }
        lappend windowed [expr {$value * $weight}]
        set square_sum [expr {$square_sum + $weight * $weight}]
    }

    # scaling by the window's power sum (coherent gain squared times its noise
    # bandwidth of 2.00 bins) makes a sum over bins read true power for the dBFS
    # levels, while the SNDR is a ratio of two such sums and needs no correction
    set scale [expr {2.0 / ($count * $square_sum)}]
    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 $last] {
        lassign $bin real imaginary
        lappend powers [expr {$scale * ($real * $real + $imaginary * $imaginary)}]
    }
    return $powers
}

# level of each bin from 0 to half the rate in dBFS, scaled by the window's noise bandwidth,
# so that a tone on a bin reads its own level at that bin
proc spectrum::levels {values rate} {
    set count [llength $values]
    spectrum::check_length $count 1
    if {![spectrum::finite $rate] || $rate <= 0} {
        error "sample rate is not a positive number: $rate"
    }
    set sum 0.0
    set square_sum 0.0
    foreach weight [spectrum::window $count] {
        set sum [expr {$sum + $weight}]
        set square_sum [expr {$square_sum + $weight * $weight}]
    }
    set bandwidth [expr {$count * $square_sum / ($sum * $sum)}]
    set rows {}
    set bin 0
    foreach power [spectrum::bin_powers $values [expr {$count / 2}]] {
        set level [expr {10.0 * log10(max($power * $bandwidth / 0.5, 1e-30))}]
        lappend rows [list [format %.6g [expr {$bin * $rate / $count}]] [format %.3f $level]]
        incr bin
    }
    return $rows
}

proc spectrum::sndr {values rate edge {expected {}} {least {}}} {
    variable lobe
    variable margin_db
    variable neighbourhood

    set count [llength $values]
    spectrum::check_length $count $least
    foreach {name number} [list "sample rate" $rate "band edge" $edge] {
        if {![spectrum::finite $number] || $number <= 0} {
            error "$name is not a positive number: $number"
        }
    }
    if {$edge > $rate / 2.0} {
        error "band edge $edge Hz is above half the sample rate $rate Hz"
    }

    # bins
    set bin_hz [expr {double($rate) / $count}]
    set first [expr {$lobe + 1}]
    set last [expr {int(floor($edge / $bin_hz + 1e-9))}]
    if {$last < $first + 2 * $lobe + 1} {
        error "band edge $edge Hz leaves too few bins above DC"
    }
    set powers [spectrum::bin_powers $values [expr {min($last + $lobe, $count / 2)}]]

    # peak search
    set low $first
    set high $last
    if {$expected ne {}} {
        if {![spectrum::finite $expected] || $expected > $edge
                || round($expected / $bin_hz) < $first} {
            error "expected tone $expected Hz is not in the band"
        }
        set centre [expr {int(round($expected / $bin_hz))}]
        set low [expr {max($first, $centre - $lobe)}]
        set high [expr {min($last, $centre + $lobe)}]
    }
    set peak $low
    for {set bin $low} {$bin <= $high} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $peak]} {
            set peak $bin
        }
    }

    # tone and noise
    set tone_low [expr {max(0, $peak - $lobe)}]
    set tone_high [expr {min($peak + $lobe, [llength $powers] - 1)}]
    set tone 0.0
    set moment 0.0
    for {set bin $tone_low} {$bin <= $tone_high} {incr bin} {
        set power [lindex $powers $bin]
        set tone [expr {$tone + $power}]
        set moment [expr {$moment + $bin * $power}]
    }
    set noise 0.0
    set noise_bins 0
    set nearby {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {$bin < $tone_low || $bin > $tone_high} {
            set power [lindex $powers $bin]
            set noise [expr {$noise + $power}]
            incr noise_bins
            if {abs($bin - $peak) <= $neighbourhood} {
                lappend nearby $power
            }
        }
    }
    if {$noise <= 0.0} {
        error "no noise in the band"
    }
    set median [lindex [lsort -real $nearby] [expr {[llength $nearby] / 2}]]
    set floor [expr {$median * ($tone_high - $tone_low + 1)}]
    if {$tone <= $floor * pow(10.0, $margin_db / 10.0)} {
        error "no tone above the noise in the band"
    }

    # a full-scale sine of amplitude 1 has a power of 0.5
    return [dict create \
        sndr_db [expr {10.0 * log10($tone / $noise)}] \
        tone_hz [expr {$moment / $tone * $bin_hz}] \
        tone_dbfs [expr {10.0 * log10($tone / 0.5)}] \
        tone_power $tone \
        noise_power $noise \
        noise_dbfs [expr {10.0 * log10($noise / 0.5)}] \
        noise_bins $noise_bins \
        bin_hz $bin_hz \
        points $count]
}

proc spectrum::read_decisions {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    # one newline may end the last line
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq {}} {
        error "no decisions in $path"
    }
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set value [string trim $line]
        if {$value eq {}} {
            error "blank line $number in $path"
        }
        if {![spectrum::finite $value]} {
            error "not a number on line $number of $path: $value"
        }
        lappend values $value
    }
    return $values
}
