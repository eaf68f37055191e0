namespace eval netcaps {
    variable pairs {ca cb outp outn inp inn dp dn topp topn botp botn}
    variable checked {ca outp inp}
    variable limit_pct 2.0
}

proc netcaps::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# capacitance of every net of the subcircuit in fF. Each card counts on
# both its nets, so a net's figure holds its capacitance to the rails and
# its coupling to every other net, the other half included.
proc netcaps::read {path {subckt ota}} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [regsub -all {\n\+} [::read $channel] { }]
    close $channel
    set caps [dict create]
    set cards 0
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} { continue }
        if {[llength $words] < 4} {
            error "$path: [lindex $words 0] needs two nets and a value"
        }
        lassign $words name one two value
        if {[catch {number $value} farads]} {
            error "$path: $name: not a number: $value"
        }
        if {$farads < 0} {
            error "$path: $name: negative capacitance $value"
        }
        foreach net [list $one $two] {
            if {![dict exists $caps $net]} { dict set caps $net 0.0 }
            dict set caps $net [expr {[dict get $caps $net] + $farads * 1e15}]
        }
        incr cards
    }
    if {!$found} {
        error "no subcircuit $subckt in $path"
    }
    if {$cards == 0} {
        error "no capacitor cards in $subckt of $path, so it holds no wiring capacitance"
    }
    return $caps
}

# difference of the halves in percent of their mean
proc netcaps::balance {caps p n} {
    foreach net [list $p $n] {
        if {![dict exists $caps $net]} {
            error "no capacitance on net $net"
        }
    }
    set cp [dict get $caps $p]
    set cn [dict get $caps $n]
    if {$cp + $cn <= 0} {
        error "no capacitance on $p and $n"
    }
    return [list $cp $cn [expr {200.0 * abs($cp - $cn) / ($cp + $cn)}]]
}

# node C, the outputs and the inputs must agree within the limit
proc netcaps::report {caps} {
    variable pairs
    variable checked
    variable limit_pct
    set lines [list [format "%-5s %-5s %9s %9s %7s" p n "p fF" "n fF" "diff %"]]
    set failed 0
    foreach {p n} $pairs {
        lassign [balance $caps $p $n] cp cn pct
        set line [format "%-5s %-5s %9.2f %9.2f %7.2f" $p $n $cp $cn $pct]
        if {$p in $checked} {
            if {$pct > $limit_pct} {
                append line "  FAIL, more than $limit_pct%"
                incr failed
            } else {
                append line "  ok"
            }
        }
        lappend lines $line
    }
    return [list $lines $failed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/net_caps.tcl NETLIST"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {netcaps::report [netcaps::read $path]} result]} {
        puts stderr "net_caps: $result"
        exit 2
    }
    lassign $result lines failed
    puts "wiring capacitance of the halves, $path"
    puts [join $lines \n]
    if {$failed > 0} {
        puts "net_caps: FAIL, $failed of node C, the outputs and the inputs differ by more than $netcaps::limit_pct% between the halves"
        exit 1
    }
    puts "net_caps: node C, the outputs and the inputs within $netcaps::limit_pct% between the halves"
}
