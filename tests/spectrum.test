package require tcltest
namespace import tcltest::*

namespace eval spectrum_case {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
    variable count 16384
    variable rate 16e6
    variable edge 200e3
    variable bin_hz [expr {$rate / $count}]
}

if {$spectrum_case::alone} {
    configure -verbose {} -testdir $spectrum_case::here
}

source [file join $spectrum_case::here .. benches spectrum.tcl]

# tones is a list of frequency and amplitude pairs
proc spectrum_case::sines {tones} {
    variable rate
    variable count
    set step [expr {2.0 * acos(-1.0) / $rate}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        set phase 0.3
        foreach {frequency amplitude} $tones {
            set value [expr {$value + $amplitude * sin($step * $frequency * $n + $phase)}]
            set phase [expr {$phase + 1.1}]
        }
        lappend values $value
    }
    return $values
}

# uniform noise of the given power, from a fixed seed
proc spectrum_case::noisy {values power seed} {
    expr {srand($seed)}
    set width [expr {sqrt(12.0 * $power)}]
    set out {}
    foreach value $values {
        lappend out [expr {$value + $width * (rand() - 0.5)}]
    }
    return $out
}

# ideal second-order loop with delaying integrators, started from zero
proc spectrum_case::modulate {values} {
    set y1 0.0
    set y2 0.0
    set bits {}
    foreach value $values {
        set bit [expr {$y2 >= 0.0 ? 1 : -1}]
        lappend bits $bit
        set y2 [expr {$y2 + 0.5 * ($y1 - $bit)}]
        set y1 [expr {$y1 + 0.5 * ($value - $bit)}]
    }
    return $bits
}

proc spectrum_case::write {name lines} {
    variable cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc spectrum_case::measure {values {expected {}}} {
    variable rate
    variable edge
    return [spectrum::sndr $values $rate $edge $expected]
}

proc spectrum_case::field {values name {expected {}}} {
    return [dict get [spectrum_case::measure $values $expected] $name]
}

proc spectrum_case::within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# white noise of power p puts 2 p / N in every bin
# one record spreads by about 0.5 dB (one sigma) over 191 bins, so six seeds are averaged
test spectrum-white-noise {a sine in white noise reads the closed-form SNDR within 1 dB} -body {
    set sine [spectrum_case::sines [list [expr {51 * $spectrum_case::bin_hz}] 0.5]]
    set ratio 0.0
    foreach seed {21 22 23 24 25 26} {
        set result [spectrum_case::measure [spectrum_case::noisy $sine 1e-4 $seed]]
        set ratio [expr {$ratio + pow(10.0, -[dict get $result sndr_db] / 10.0) / 6.0}]
    }
    set expected [expr {10.0 * log10(0.125 / (2.0 * 1e-4 * [dict get $result noise_bins] / $spectrum_case::count))}]
    list [dict get $result noise_bins] [spectrum_case::within [expr {-10.0 * log10($ratio)}] $expected 1.0]
} -result {191 1}

test spectrum-white-noise-wide {over a 2 MHz band the same noise reads within 0.5 dB} -body {
    set sine [spectrum_case::sines [list [expr {301 * $spectrum_case::bin_hz}] 0.5]]
    set result [spectrum::sndr [spectrum_case::noisy $sine 1e-4 12] $spectrum_case::rate 2e6]
    set expected [expr {10.0 * log10(0.125 / (2.0 * 1e-4 * [dict get $result noise_bins] / $spectrum_case::count))}]
    spectrum_case::within [dict get $result sndr_db] $expected 0.5
} -result 1

test spectrum-offset {a DC offset of 0.3 leaves the SNDR within 0.1 dB} -body {
    set values [spectrum_case::noisy [spectrum_case::sines [list [expr {51 * $spectrum_case::bin_hz}] 0.5]] 1e-6 17]
    set shifted {}
    foreach value $values {
        lappend shifted [expr {$value + 0.3}]
    }
    spectrum_case::within [spectrum_case::field $shifted sndr_db] [spectrum_case::field $values sndr_db] 0.1
} -result 1

test spectrum-third-harmonic {a third harmonic at -60 dBc and no noise reads 60 dB} -body {
    set fundamental [expr {40.3 * $spectrum_case::bin_hz}]
    set values [spectrum_case::sines [list $fundamental 0.5 [expr {3.0 * $fundamental}] 0.5e-3]]
    spectrum_case::within [spectrum_case::field $values sndr_db] 60.0 0.1
} -result 1

test spectrum-between-bins {a tone on a bin and one half a bin off read the same SNDR within 0.5 dB} -body {
    set on [spectrum_case::sines [list [expr {51 * $spectrum_case::bin_hz}] 0.5]]
    set off [spectrum_case::sines [list [expr {51.5 * $spectrum_case::bin_hz}] 0.5]]
    set on_db [spectrum_case::field [spectrum_case::noisy $on 1e-6 13] sndr_db]
    set off_db [spectrum_case::field [spectrum_case::noisy $off 1e-6 13] sndr_db]
    spectrum_case::within $on_db $off_db 0.5
} -result 1

test spectrum-level {a -6 dBFS sine reads -6.0 dBFS on a bin and between bins} -body {
    set amplitude [expr {pow(10.0, -6.0 / 20.0)}]
    set levels {}
    foreach bin {51 51.5 137.25} {
        set sine [spectrum_case::sines [list [expr {$bin * $spectrum_case::bin_hz}] $amplitude]]
        lappend levels [format %.1f [spectrum_case::field [spectrum_case::noisy $sine 1e-10 14] tone_dbfs]]
    }
    set levels
} -result {-6.0 -6.0 -6.0}

test spectrum-frequency {a tone a quarter bin off reads its frequency within 0.05 bin} -body {
    set frequency [expr {73.25 * $spectrum_case::bin_hz}]
    set values [spectrum_case::noisy [spectrum_case::sines [list $frequency 0.5]] 1e-8 15]
    spectrum_case::within [spectrum_case::field $values tone_hz] $frequency [expr {0.05 * $spectrum_case::bin_hz}]
} -result 1

test spectrum-expected {an expected frequency picks the smaller of two tones} -body {
    set values [spectrum_case::sines [list 30e3 0.01 150e3 0.5]]
    set free [spectrum_case::field $values tone_hz]
    set picked [spectrum_case::field $values tone_hz 30e3]
    list [expr {round($free / 1e3)}] [expr {round($picked / 1e3)}]
} -result {150 30}

test spectrum-stream-file {a modulator stream reads the same from a file as from a list} -body {
    set bits [spectrum_case::modulate [spectrum_case::sines [list [expr {41 * $spectrum_case::bin_hz}] [expr {pow(10.0, -6.0 / 20.0)}]]]]
    set path [spectrum_case::write spectrum_stream.txt $bits]
    set direct [spectrum_case::measure $bits]
    set from_file [spectrum_case::measure [spectrum::read_decisions $path]]
    list [expr {$direct eq $from_file}] [format %.1f [dict get $from_file tone_dbfs]]
} -cleanup {
    file delete $path
} -result {1 -6.0}

test spectrum-empty {no decisions is an error} -body {
    spectrum_case::measure {}
} -returnCodes error -result "no decisions"

test spectrum-short {fewer than 2^14 decisions is an error} -body {
    spectrum_case::measure [lrepeat 8192 1]
} -returnCodes error -result "only 8192 decisions, need at least 16384"

test spectrum-length {a length that is no power of two is an error} -body {
    spectrum_case::measure [lrepeat 20000 1]
} -returnCodes error -result "20000 decisions is not a power of two"

test spectrum-garbled {a word among the decisions is an error} -body {
    set values [spectrum_case::sines [list 50e3 0.5]]
    lset values 9000 x
    spectrum_case::measure $values
} -returnCodes error -result "not a number: x"

test spectrum-infinite {an infinite decision is an error} -body {
    set values [spectrum_case::sines [list 50e3 0.5]]
    lset values 9000 Inf
    spectrum_case::measure $values
} -returnCodes error -result "not a number: Inf"

test spectrum-band-edge {a band edge above half the sample rate is an error} -body {
    spectrum::sndr [spectrum_case::sines [list 50e3 0.5]] 16e6 9e6
} -returnCodes error -match glob -result "band edge * is above half the sample rate*"

test spectrum-no-tone {white noise alone has no tone above the noise} -body {
    spectrum_case::measure [spectrum_case::noisy [lrepeat $spectrum_case::count 0.0] 1e-4 16]
} -returnCodes error -result "no tone above the noise in the band"

test spectrum-file-missing {a missing file is an error} -body {
    spectrum::read_decisions [file join $spectrum_case::cases spectrum_missing.txt]
} -returnCodes error -match glob -result "cannot read *spectrum_missing.txt"

test spectrum-file-garbled {a word in a decisions file is an error with its line} -setup {
    set bits [lrepeat $spectrum_case::count 1]
    lset bits 4999 1-
    set path [spectrum_case::write spectrum_garbled.txt $bits]
} -body {
    spectrum::read_decisions $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "not a number on line 5000 of *: 1-"

test spectrum-file-blank {a blank line in a decisions file is an error} -setup {
    set path [spectrum_case::write spectrum_blank.txt {1 -1 {} 1}]
} -body {
    spectrum::read_decisions $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "blank line 3 in *"

test spectrum-file-length {a file of 20000 decisions fails on its length} -setup {
    set path [spectrum_case::write spectrum_length.txt [lrepeat 20000 -1]]
} -body {
    spectrum_case::measure [spectrum::read_decisions $path]
} -cleanup {
    file delete $path
} -returnCodes error -result "20000 decisions is not a power of two"

test spectrum-levels-tone {a full-scale tone on bin 41 reads 0 dBFS at its bin and far less two lobes away} -body {
    set rows [spectrum::levels [spectrum_case::sines [list [expr {41 * $spectrum_case::bin_hz}] 1.0]] $spectrum_case::rate]
    lassign [lindex $rows 41] frequency level
    list [llength $rows] [expr {round($frequency)}] [spectrum_case::within $level 0.0 0.05] \
        [expr {[lindex $rows 50 1] < -100.0}]
} -result {8193 40039 1 1}

test spectrum-levels-garbled {a word among the values is an error} -body {
    set values [spectrum_case::sines [list 50e3 0.5]]
    lset values 77 1-
    spectrum::levels $values $spectrum_case::rate
} -returnCodes error -result "not a number: 1-"

test spectrum-levels-length {a length that is no power of two is an error} -body {
    spectrum::levels [lrepeat 3000 1] $spectrum_case::rate
} -returnCodes error -result "3000 decisions is not a power of two"

if {$spectrum_case::alone} {
    set failed [expr {$tcltest::numTests(Failed)}]
    set passed [expr {$tcltest::numTests(Passed)}]
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
