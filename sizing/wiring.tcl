set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing revision.tcl]

set buses {VRLP VRHP VRLN VRHN}
set pwell VSSA
set substrate VSSD
set default_netlist build/extracted/ladder_rc.spice
set default_output doc/ladder_wiring.csv

# READING

# A piece of a net with resistance is NET_tN or NET_nN in our extraction
proc net_of {node} {
    return [regsub {_[tn][0-9]+$} $node ""]
}

proc farads {value} {
    if {![regexp {^([0-9.eE+-]+)([fp]?)$} $value -> number prefix] || ![string is double -strict $number]} {
        error "unparsed capacitance '$value'"
    }
    return [expr {$number * [dict get {f 1e-15 p 1e-12 "" 1.0} $prefix]}]
}

proc add {dictionary key value} {
    upvar $dictionary values
    dict set values $key [expr {([dict exists $values $key] ? [dict get $values $key] : 0.0) + $value}]
}

# The ports, the capacitors as {net net farads}, the resistors as
# {net ohms}, and the nets at the gates of the switches, which are the
# transistors with a bus on their drain or source
proc read_extraction {path} {
    global buses
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file

    set ports {}
    set capacitors {}
    set resistors {}
    set gates {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {$first eq "" || [string index $first 0] eq "*" || $first eq ".ends"} continue
        switch -glob -- $first {
            .subckt {set ports [lrange $fields 2 end]}
            C* {
                if {[llength $fields] != 4} {
                    error "$path line $number is not a capacitor: $line"
                }
                lassign $fields - a b value
                lappend capacitors [list [net_of $a] [net_of $b] [farads $value]]
            }
            R* {
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                    error "$path line $number is not a resistor: $line"
                }
                lassign $fields - a b value
                if {[net_of $a] ne [net_of $b]} {
                    error "$path line $number joins two nets: $line"
                }
                lappend resistors [list [net_of $a] $value]
            }
            X* {
                set model [lsearch -glob $fields sky130_fd_pr__*]
                if {$model < 2} {
                    error "$path line $number is not a device: $line"
                }
                if {[string match *fet* [lindex $fields $model]]} {
                    if {$model != 5} {
                        error "$path line $number is not a four-terminal transistor: $line"
                    }
                    lassign [lrange $fields 1 3] drain gate source
                    if {[net_of $drain] in $buses || [net_of $source] in $buses} {
                        dict set gates [net_of $gate] 1
                    }
                }
            }
            default {error "$path line $number is not understood: $line"}
        }
    }
    if {$ports eq {}} {
        error "$path holds no subcircuit"
    }
    return [list $ports $capacitors $resistors [dict keys $gates]]
}

# FIGURES

# The class of the net at the far end of a capacitor seen from a bus or tap
proc neighbour {net gates} {
    global buses pwell substrate
    if {[regexp {^T[0-9]+$} $net] || $net in {VREFP VREFN}} {
        return taps
    }
    if {$net in $buses} {
        return buses
    }
    if {$net eq $pwell} {
        return pwell
    }
    if {$net eq $substrate} {
        return substrate
    }
    if {$net in $gates} {
        return gates
    }
    return other
}

# Capacitance of each bus, inner tap and switch gate net to every other net,
# split by the class of the other net, and the wire resistance of each gate
# net, all in fF and Ohm
proc wiring_figures {path {tap_count 127}} {
    global buses
    lassign [read_extraction $path] ports capacitors resistors gates
    foreach bus $buses {
        if {$bus ni $ports} {
            error "$path has no port $bus"
        }
    }
    if {[llength $gates] == 0} {
        error "$path has no switch on a bus"
    }
    set taps {}
    for {set tap 1} {$tap <= $tap_count} {incr tap} {
        lappend taps T$tap
    }

    set totals {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a eq $b} continue
        foreach net [list $a $b] other [list $b $a] {
            if {$net in $buses || $net in $taps || $net in $gates} {
                add totals [list $net all] $value
                add totals [list $net [neighbour $other $gates]] $value
            }
        }
    }
    foreach net [concat $buses $taps $gates] {
        if {![dict exists $totals [list $net all]]} {
            error "$path has no capacitance on $net"
        }
    }
    set route {}
    foreach resistor $resistors {
        lassign $resistor net value
        if {$net in $gates} {
            add route $net $value
        }
    }

    set figures {}
    foreach bus $buses {
        foreach class {all taps pwell buses gates substrate other} {
            set value [expr {[dict exists $totals [list $bus $class]] ? [dict get $totals [list $bus $class]] : 0.0}]
            lappend figures [list bus_$class $bus [expr {$value * 1e15}] fF]
        }
    }
    foreach {name nets source} [list tap $taps totals gate $gates totals] {
        set values [lmap net $nets {expr {[dict get $totals [list $net all]] * 1e15}}]
        lappend figures {*}[summary ${name}_wiring $values fF]
    }
    set ohms [lmap net $gates {expr {[dict exists $route $net] ? [dict get $route $net] : 0.0}}]
    lappend figures {*}[summary gate_resistance $ohms Ohm]
    lappend figures [list gate_nets all [llength $gates] count]
    return $figures
}

# The least, mean and greatest of a list of values as figure rows
proc summary {figure values unit} {
    set least [lindex $values 0]
    set greatest $least
    set sum 0.0
    foreach value $values {
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
        set sum [expr {$sum + $value}]
    }
    return [list [list $figure least $least $unit] [list $figure mean [expr {$sum / [llength $values]}] $unit] \
        [list $figure greatest $greatest $unit]]
}

# TABLE

proc write_wiring {path header figures} {
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines figure,net,value,unit
    foreach row $figures {
        lassign $row figure net value unit
        lappend lines [join [list $figure $net [format %.4g $value] $unit] ,]
    }
    set partial $path.partial
    set file [open $partial w]
    puts $file [join $lines \n]
    close $file
    file rename -force $partial $path
}

# Reads a table written above as a dict keyed by {figure net}. The first
# line must name the command, the commit and the netlist.
proc read_wiring {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    if {![regexp {^# Generated by .* at commit [0-9a-f]+(-dirty)? from \S+} [lindex $lines 0]]} {
        error "$path does not begin with the line naming its command, commit and netlist"
    }
    set body [lsearch -all -inline -not -glob $lines #*]
    if {[lindex $body 0] ne "figure,net,value,unit"} {
        error "$path has columns '[lindex $body 0]'"
    }
    set table {}
    foreach line [lrange $body 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]} {
            error "$path has a garbled line: $line"
        }
        lassign $fields figure net value unit
        if {[dict exists $table [list $figure $net]]} {
            error "$path repeats $figure of $net"
        }
        dict set table [list $figure $net] $value
    }
    return $table
}

proc wiring_value {table figure net} {
    if {![dict exists $table [list $figure $net]]} {
        error "the wiring table has no $figure of $net"
    }
    return [dict get $table [list $figure $net]]
}

proc ladder_wiring_main {arguments} {
    global root default_netlist default_output
    if {[llength $arguments] > 2} {
        error "usage: tclsh sizing/wiring.tcl ?NETLIST? ?TABLE?"
    }
    set netlist [file normalize [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root $default_netlist]}]]
    set output [file normalize [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root $default_output]}]]
    set figures [wiring_figures $netlist]
    set commit [revision]
    set name [expr {[string first $root/ $netlist] == 0 ? [string range $netlist [string length $root/] end] : $netlist}]
    write_wiring $output [list \
        "Generated by tclsh sizing/wiring.tcl (make ladder-wiring) at commit $commit from $name. Do not edit it, run the command again." \
        "Capacitance in fF of each bus, inner tap and switch gate net to every other net, split by the other net: taps (T1 to T127, VREFP, VREFN), pwell (VSSA), buses, gates (nets at a switch gate), substrate (VSSD) and other. gate_resistance is the sum of the wire resistance of a gate net."] $figures
    puts "wrote $output from $name"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ladder_wiring_main $argv} message]} {
        puts stderr "ladder wiring: $message"
        exit 1
    }
}
