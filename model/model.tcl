namespace eval model {
    variable source [file join [file dirname [file normalize [info script]]] sdm.sv]
}

# compile once per build folder, again only when the source is newer
proc model::compiled {builddir} {
    variable source
    if {![file readable $source]} {
        error "cannot read $source"
    }
    file mkdir $builddir
    set compiled [file join $builddir sdm.vvp]
    if {[file exists $compiled] && [file mtime $compiled] > [file mtime $source]} {
        return $compiled
    }

    # a private name first, so that a parallel run never loads a half-written file
    set partial $compiled.[pid]
    if {[catch {exec iverilog -g2012 -o $partial $source 2>@1} message]} {
        file delete -force $partial
        error "iverilog failed on $source: $message"
    }
    file rename -force $partial $compiled
    return $compiled
}

# one run of the model with every parameter as a plusarg, its output as text
proc model::execute {builddir parameters} {
    if {[catch {dict size $parameters}]} {
        error "parameters are not a dictionary: $parameters"
    }
    set plusargs {}
    dict for {name value} $parameters {
        if {$value eq "" || [regexp {\s} $value]} {
            error "parameter $name has no usable value: '$value'"
        }
        lappend plusargs +$name=$value
    }

    set compiled [model::compiled $builddir]
    if {[catch {exec vvp -n $compiled {*}$plusargs 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set output [string map {"child process exited abnormally" ""} $output]
            error "model exited with status [lindex $code 2]: [string trim $output]"
        }
        error "vvp failed ($code): [string trim $output]"
    }
    return $output
}

proc model::run {builddir parameters} {
    if {[catch {dict size $parameters}]} {
        error "parameters are not a dictionary: $parameters"
    }
    if {![dict exists $parameters cycles]} {
        error "parameter cycles is missing"
    }
    set cycles [dict get $parameters cycles]
    if {![regexp {^[1-9][0-9]*$} $cycles]} {
        error "cycles must be a positive integer, not $cycles"
    }
    if {![dict exists $parameters out]} {
        dict set parameters out [file join $builddir decisions.txt]
    }
    set out [dict get $parameters out]

    # an old file must not pass for this run
    if {[file isdirectory $out]} {
        error "out is a folder: $out"
    }
    file delete $out
    set output [model::execute $builddir $parameters]
    set channel [open [file join $builddir sdm.log] w]
    puts $channel $output
    close $channel

    if {[catch {open $out} channel]} {
        error "the model wrote no decisions to $out"
    }
    set decisions [regexp -all -inline {\S+} [read $channel]]
    close $channel
    foreach decision $decisions {
        if {$decision ne "1" && $decision ne "-1"} {
            error "not a decision in $out: $decision"
        }
    }
    if {[llength $decisions] != $cycles} {
        error "[llength $decisions] decisions in $out, expected $cycles"
    }
    return $decisions
}

# the model's own settling figures from its printed lines
proc model::step_figures {output} {
    set figures [dict create]
    foreach name {model_settle_ns model_residual_v} {
        set values [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $values] == 0} {
            error "the model printed no $name"
        }
        set value [string trim [lindex $values end]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name of the model is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# the model's settling law on integ_step's step, in sdm.sv's step mode
proc model::step {builddir parameters} {
    if {[catch {dict size $parameters}]} {
        error "parameters are not a dictionary: $parameters"
    }
    if {![dict exists $parameters step_test_v]} {
        error "parameter step_test_v is missing"
    }
    set output [model::execute $builddir $parameters]
    set channel [open [file join $builddir step.log] w]
    puts $channel $output
    close $channel
    return [model::step_figures $output]
}
