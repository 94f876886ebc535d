set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing attenuator.tcl]

# The figure library keeps globals of its own names, so it runs in an
# interpreter of its own.
interp create figures
figures eval [list source [file join $root bench figures.tcl]]

set compare_corner ss_hot
set compare_tolerance 0.2

# The sizing's bandwidth of every state in MHz, with the switch at the
# common mode, where the bench's AC sweep holds it, and with or without the
# wiring allowances
proc sized_bandwidths {corner wiring} {
    global root env drain_wiring bus_wiring tap_wiring
    source [file join $root design attenuator.tcl]
    set limits [read_limits [file join $root signoff attenuator.limits.toml]]
    set corners [dict get $limits corners]
    if {![dict exists $corners $corner]} {
        error "the limits have no corner $corner"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    set terms [kit_terms [model_files [file join $env(PDK_ROOT) $kit] [dict get $corners $corner]]]
    set table [read_table [file join $root doc device_table.csv]]
    set plan [string_plan [dict get $attenuator ratio] [llength [dict get $attenuator taps]]]
    if {[dict get $plan taps] ne [dict get $attenuator taps]} {
        error "design/attenuator.tcl has the taps [dict get $attenuator taps], its ratio gives [dict get $plan taps]"
    }
    set saved [list $drain_wiring $bus_wiring $tap_wiring]
    if {!$wiring} {
        lassign {0.0 0.0 0.0} drain_wiring bus_wiring tap_wiring
    }
    set results [corner_bandwidths $plan $table $terms $corner [dict get $corners $corner params] \
        [dict get $attenuator unit_resistor fingers] [dict get $attenuator unit_resistor length] \
        [dict get $attenuator tap_switch width] 0]
    lassign $saved drain_wiring bus_wiring tap_wiring
    return [lmap result $results {dict get $result mhz}]
}

# Relative difference of the sizing from the bench, which must lie within
# the tolerance
proc judge_bandwidth {sized measured tolerance} {
    if {!($measured > 0) || !($sized > 0)} {
        error "bandwidths of $sized MHz and $measured MHz cannot be compared"
    }
    set difference [expr {($sized - $measured) / $measured}]
    if {abs($difference) > $tolerance} {
        error [format "the sizing's %.1f MHz lies %+.1f %% from the bench's %.1f MHz, more than %.0f %%" \
            $sized [expr {100 * $difference}] $measured [expr {100 * $tolerance}]]
    }
    return $difference
}

proc compare_main {arguments} {
    global compare_corner compare_tolerance
    if {[llength $arguments] != 1} {
        error "usage: tclsh sizing/compare_bandwidth.tcl RUN_FOLDER (the bandwidth bench on the schematic at $compare_corner)"
    }
    set folder [file normalize [lindex $arguments 0]]
    set measured [figures eval [list apply {{folder} {
        set responses {}
        for {set state 0} {$state < $::attenuator_states} {incr state} {
            lappend responses [read_response [file join $folder bandwidth_$state.txt]]
        }
        return [bandwidth_figures $responses]
    }} $folder]]

    set without [sized_bandwidths $compare_corner 0]
    set with [sized_bandwidths $compare_corner 1]
    puts [format "%-6s %12s %14s %11s %10s" state bench_mhz sized_bare_mhz sized_mhz difference]
    foreach bare $without wired $with state [lsearch -all $without *] {
        set bench [dict get $measured bandwidth_${state}_mhz]
        puts [format "%-6d %12.1f %14.1f %11.1f %+9.1f%%" $state $bench $bare $wired [expr {100 * ($bare - $bench) / $bench}]]
    }
    set least [tcl::mathfunc::min {*}$without]
    set difference [judge_bandwidth $least [dict get $measured bandwidth_mhz] $compare_tolerance]
    puts [format "least bandwidth at %s: sizing without its wiring allowances %.1f MHz (with them %.1f MHz),\
        bench %.1f MHz, sizing %+.1f %%" $compare_corner $least [tcl::mathfunc::min {*}$with] \
        [dict get $measured bandwidth_mhz] [expr {100 * $difference}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare_main $argv} message]} {
        puts stderr "compare bandwidth: $message"
        exit 1
    }
}
