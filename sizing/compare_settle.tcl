set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ladder.tcl]

# The figure library keeps globals of its own names, so it runs in an
# interpreter of its own.
interp create figures
figures eval [list source [file join $root bench figures.tcl]]

# The step from cycle 4 at code 0 into cycle 1 takes VRHP from tap 2 to tap 96.
# It is the fourth window of the settle bench, and VRHP is its second bus.
set window 3
set bus 1
set tolerance 0.2

proc compare_main {arguments} {
    global root window bus tolerance slow_corner decoder_delay tap_capacitance default_table
    if {[llength $arguments] != 2 || [lindex $arguments 1] ni {schematic extracted}} {
        error "usage: tclsh sizing/compare_settle.tcl RUN_FOLDER schematic|extracted (the settle bench at $slow_corner)"
    }
    lassign $arguments folder view
    set measured [figures eval [list apply {{folder} {
        lassign [read_wave [file join $folder wave.txt]] times buses
        set edges [read_edges [file join $folder edges.txt]]
        return [settling_times $times $buses $edges [settle_band]]
    }} [file normalize $folder]]]
    set measured [lindex $measured [expr {4 * $window + $bus}]]

    cd $root
    source design/ladder.tcl
    set table [read_table $default_table]
    set fingers [dict get $ladder unit_fingers]
    set length [dict get $ladder unit_length]
    set width [dict get $ladder switch_width]
    set from [state_taps 4 0]
    set to [state_taps 1 0]
    set start {}
    foreach tap $from {
        lappend start [tap_voltage $tap]
    }
    # The schematic has no wiring, so the sizing is held to it without the
    # extracted wiring, and to the extracted ladder with it. Both figures are
    # printed.
    global wiring
    set unit [unit_resistance $table $slow_corner $fingers $length]
    foreach case {with without} {
        set saved $wiring
        if {$case eq "without"} {
            set wiring 0.0
        }
        set time [settle_network $unit [switch_set $table $slow_corner $width $to] \
            [bus_capacitance $table $slow_corner $width] $tap_capacitance $from $to $start [list $bus]]
        set wiring $saved
        if {$time < 0} {
            error "the sizing's network did not settle"
        }
        dict set sized $case [expr {$time + $decoder_delay}]
    }
    foreach case {with without} {
        set value [dict get $sized $case]
        puts [format "step into tap 96 (VRHP, cycle 4 code 0 into cycle 1) at %s: sizing %s the extracted wiring %.2f ns, settle bench %.2f ns, sizing %+.1f %%" \
            $slow_corner $case [expr {$value * 1e9}] [expr {$measured * 1e9}] [expr {100 * ($value - $measured) / $measured}]]
    }
    set judged [expr {$view eq "schematic" ? "without" : "with"}]
    set difference [expr {([dict get $sized $judged] - $measured) / $measured}]
    if {abs($difference) > $tolerance} {
        error [format "the sizing %s the extracted wiring lies %.1f %% from the %s bench, more than %.0f %%" \
            $judged [expr {100 * abs($difference)}] $view [expr {100 * $tolerance}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare_main $argv} message]} {
        puts stderr "compare settle: $message"
        exit 1
    }
}
