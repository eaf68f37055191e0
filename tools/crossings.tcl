# writes doc/crossings.rst from the values that signoff sim leaves for crossings/crossings.toml

# the entries of one kind of table in the configuration, such as [[spec]], with the keys asked for
proc read_sections {config section keys defaults} {
    set channel [open $config]
    set entries {}
    set current {}
    set inside 0
    set pattern "^([join $keys |])\\s*=\\s*\"?(\[^\"\]*)\"?\$"
    foreach line [concat [split [read $channel] \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend entries $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current $defaults
            continue
        }
        if {$inside && [regexp $pattern $line -> key value]} {
            dict set current $key $value
        }
    }
    close $channel
    return $entries
}

proc read_rows {config} {
    return [read_sections $config spec {name figure min max unit} {}]
}

proc read_corners {config} {
    return [read_sections $config corner {name process vdd temp res cap} {res typical cap typical}]
}

# worst value of each row at each corner, over the row's other at-points
proc read_values {path rows} {
    if {[catch {open $path} channel]} {
        error "no values in $path"
    }
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path: $header"
    }
    set limits [dict create]
    foreach row $rows {
        dict set limits [dict get $row name] $row
    }
    set values [dict create]
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unparsed line in $path: $line"
        }
        lassign $fields name where value
        set corner [lindex [split $where] 0]
        if {![string is double -strict $value]} {
            error "not a number in $path: $line"
        }
        if {![dict exists $limits $name]} {
            continue
        }
        set key [list $name $corner]
        if {[dict exists $values $key]} {
            set old [dict get $values $key]
            if {[dict exists [dict get $limits $name] max]} {
                set value [expr {max($old, $value)}]
            } else {
                set value [expr {min($old, $value)}]
            }
        }
        dict set values $key $value
    }
    close $channel
    return $values
}

proc cell {row corner values} {
    set key [list [dict get $row name] $corner]
    if {![dict exists $values $key]} {
        return "no value"
    }
    set value [dict get $values $key]
    set text [format %.4g $value]
    if {[dict exists $row max] && $value > [dict get $row max]} {
        append text " missed"
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        append text " missed"
    }
    return $text
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return "[join $parts { and }] [dict get $row unit]"
}

proc rst_table {header lines} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach line $lines {
        set index 0
        foreach column $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $column])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set out [list [join $rule { }]]
    foreach line [concat [list $header] $lines] {
        set padded {}
        foreach column $line width $widths {
            lappend padded [format %-*s $width $column]
        }
        lappend out [string trimright [join $padded { }]]
        if {$line eq $header} {
            lappend out [join $rule { }]
        }
    }
    lappend out [join $rule { }]
    return [join $out \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/crossings.tcl CONFIG VALUES_CSV"
        exit 2
    }
    lassign $argv config csv
    if {[catch {
        set rows [read_rows $config]
        set corners [read_corners $config]
        set values [read_values $csv $rows]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }

    set names {}
    set corner_lines {}
    foreach corner $corners {
        lappend names [dict get $corner name]
        lappend corner_lines [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" [dict get $corner res] [dict get $corner cap]]
    }
    set lines {}
    foreach row $rows {
        set line [list [dict get $row name] [limit_text $row]]
        foreach name $names {
            lappend line [cell $row $name $values]
        }
        lappend lines $line
    }

    puts "Crossings"
    puts "========="
    puts ""
    puts "This file is generated by \"make crossings\" (tools/crossings.tcl from the values of \"signoff sim crossings/crossings.toml\"). Do not edit it by hand."
    puts ""
    puts "Each block's shortest bench runs on the schematic at the corners of crossings/crossings.toml. A row's figure is its worst over the row's other points (both supply ramps of bias_start). \"no value\" marks a run that gave no figure, and \"missed\" a figure outside the limit."
    puts ""
    puts [rst_table {Corner Devices Supply Temperature Resistors Capacitors} $corner_lines]
    puts ""
    puts [rst_table [concat {Row Limit} $names] $lines]
}
