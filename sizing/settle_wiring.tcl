source [file join [file dirname [file normalize [info script]]] ladder.tcl]

# The worst legal step at the slow corner on the network model, decoder delay
# included, for the unit and switch of the sizes file, with the bus wiring and
# the capacitance on each tap given in fF. Returns {seconds step}.
proc wiring_worst {table sizes wiring_ff tap_ff} {
    global wiring tap_capacitance slow_corner decoder_delay
    set saved [list $wiring $tap_capacitance]
    set wiring [expr {$wiring_ff * 1e-15}]
    set tap_capacitance [expr {$tap_ff * 1e-15}]
    set cases [settle_cases $table $slow_corner [dict get $sizes unit_fingers] \
        [dict get $sizes unit_length] [dict get $sizes switch_width] network]
    lassign $saved wiring tap_capacitance
    lassign [worst_of $cases 2] worst where
    if {$worst eq "inf"} {
        return [list inf $where]
    }
    return [list [expr {$worst + $decoder_delay}] $where]
}

proc femtofarads {text} {
    if {![string is double -strict $text] || $text < 0} {
        error "'$text' is not a capacitance in fF"
    }
    return $text
}

proc wiring_main {arguments} {
    global root default_table slow_corner
    if {[llength $arguments] < 2} {
        error "usage: tclsh sizing/settle_wiring.tcl TAP_FF WIRING_FF ?WIRING_FF ...?"
    }
    set tap [femtofarads [lindex $arguments 0]]
    set values [lmap value [lrange $arguments 1 end] {femtofarads $value}]
    cd $root
    source design/ladder.tcl
    set table [read_table $default_table]
    puts [format "Sized unit of %d fingers, switch of %s um, %s fF a tap, at %s" \
        [dict get $ladder unit_fingers] [dict get $ladder switch_width] $tap $slow_corner]
    foreach value $values {
        lassign [wiring_worst $table $ladder $value $tap] worst where
        puts [format "wiring %s fF a bus: worst legal step %s ns (%s)" $value [ns $worst] $where]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring_main $argv} message]} {
        puts stderr "settle wiring: $message"
        exit 1
    }
}
