set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ladder.tcl]
source [file join $root sizing wiring.tcl]

set cells_table doc/cell_parasitics.csv
set corners_of_study {ss_hot ss_cold}

# PRESENT LAYOUT
# The four-finger ladder that the study started from, and its extraction
# (make ladder-wiring at commit 9553082), kept apart from the wiring of the
# ladder as built, which the sizing reads. The string is one row of 130
# units at 5.80 um, and each bus runs 754 um.
set wiring_table doc/ladder_wiring_f4.csv
set present {
    unit_fingers 4 switch_cell tap_switch_w4_l0p15 row_length 754.0
    area 205148.9 row_height 26.02 band_height 66.9 width 809.2
}
# Output resistance of the extracted ladder at ss_hot (1535.5, 1377 and
# 811 Ohm on the rout bench of make extracted) less the sizing's string and
# switch, which leaves the tap line, the bar and the bus
set rout_wiring {64 139.9 96 112.6 128 74.2}
# The gate routes and the decoder's own nets, given their resistance in the
# extraction that agrees with the sign-off's, add 30 ps to the settle bench
# at ss_hot (5.5968 ns to 5.6269 ns, ladder note, Extraction). Every
# candidate keeps the present routes from decoder to switch, so each takes
# the same.
set gate_route_delay 0.030e-9
# A lone met2 line 0.26 um wide, for a tap line drawn longer (ladder note)
set met2_per_um 0.080e-15
# Fingers of a unit lie 0.48 um apart across the row, and its ring adds
# 1.66 um, which gives the 26.02 um of the four-finger unit
set finger_space 0.48
set ring_height 1.66

# Each candidate: unit (device, fingers, length), tap switch width and cell,
# rows of the string, and, for a two-level selection, the codes on each local
# bus and the width of the group switch
set candidates {
    present          {fingers 4}
    unit_f6          {fingers 6}
    unit_f8          {fingers 8}
    unit_f10         {fingers 10}
    unit_f12         {fingers 12}
    narrow_f16       {device narrow fingers 16}
    switch_li        {cell tap_switch_w4_l0p15_li}
    switch_8um       {width 8}
    folded_2         {rows 2}
    folded_4         {rows 4}
    two_level_8      {group 8 group_width 8}
    two_level_8_wide {group 8 width 8 group_width 8}
    two_level_16     {group 16 group_width 8}
    unit_f6_li       {fingers 6 cell tap_switch_w4_l0p15_li}
    unit_f8_li       {fingers 8 cell tap_switch_w4_l0p15_li}
    unit_f6_folded_2 {fingers 6 rows 2}
    unit_f8_quartered {fingers 8 width 1}
}

# INPUTS

# Reads the cell table of sizing/cell_parasitics.tcl as a dict keyed by
# {cell figure net other} and {cell size}
proc read_cells {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $file]] \n] #*]
    close $file
    if {[lindex $lines 0] ne "cell,width_um,height_um,figure,net,other,c_ff"} {
        error "$path has columns '[lindex $lines 0]'"
    }
    set table {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields cell width height figure net other value
        if {[llength $fields] != 7 || ![string is double -strict $value] || ![string is double -strict $width]} {
            error "$path has a garbled line: $line"
        }
        dict set table [list $cell $figure $net $other] $value
        dict set table [list $cell size] [list $width $height]
    }
    return $table
}

proc cell_value {cells key} {
    if {![dict exists $cells $key]} {
        error "the cell table has no {$key}"
    }
    return [dict get $cells $key]
}

# CANDIDATE

proc candidate_design {options} {
    set design [dict merge {device wide fingers 4 length 0.51 width 4 cell "" rows 1 group 0 group_width 4} $options]
    if {[dict get $design cell] eq ""} {
        dict set design cell [format tap_switch_w%g_l0p15 [dict get $design width]]
    }
    return $design
}

proc unit_of {table corner design} {
    global resistor_model narrow_resistor_model narrow_resistor_width resistor_width
    set model [expr {[dict get $design device] eq "narrow" ? $narrow_resistor_model : $resistor_model}]
    set width [expr {[dict get $design device] eq "narrow" ? $narrow_resistor_width : $resistor_width}]
    return [table_value $table $model r $corner [dict get $design fingers] $width [dict get $design length] 0.25]
}

# Wiring of a bus: its drains' share from the switch cell, and the rest of
# the present bus scaled by the share of the row that it spans and by the
# length of a row. Every bus takes the largest of the four, because the
# network model with each bus's own wiring breaks the balance of the two
# sides at taps 32 and 96 and reads 5.79 ns at ss_hot against 5.60 ns on
# the extracted bench, whose four buses settle within 0.1 ns of each other.
proc bus_wiring {wiring cells design drains share} {
    global present switches_on_bus buses
    set present_drain [cell_value $cells [list [dict get $present switch_cell] total D ""]]
    set drain [cell_value $cells [list [dict get $design cell] total D ""]]
    set largest [tcl::mathfunc::max {*}[lmap bus $buses {wiring_value $wiring bus_all $bus}]]
    set rest [expr {$largest - $switches_on_bus * $present_drain}]
    return [expr {1e-15 * ($drains * $drain + $rest * $share / [dict get $design rows])}]
}

# Height of a unit across the row, in um
proc unit_height {design} {
    global resistor_width narrow_resistor_width finger_space ring_height
    set width [expr {[dict get $design device] eq "narrow" ? $narrow_resistor_width : $resistor_width}]
    set fingers [dict get $design fingers]
    return [expr {$fingers * ($width + $finger_space) - $finger_space + $ring_height}]
}

# Capacitance of an inner tap: the present tap's wiring, the ends of the
# larger unit, the tap lines drawn longer by the growth of the row, and the
# switch sources scaled with the switch. A narrow unit takes the heads of
# the wide unit of half its fingers, which are as wide in all.
proc tap_load {wiring cells design} {
    global present met2_per_um tap_devices
    set unit [format unit_resistor_f%d_l0p51 [dict get $design fingers]]
    if {[dict get $design device] eq "narrow"} {
        set unit [format unit_resistor_f%d_l0p51 [expr {[dict get $design fingers] / 2}]]
    }
    set ends [expr {[cell_value $cells [list $unit total A ""]] + [cell_value $cells [list $unit total B ""]]}]
    set present_unit [format unit_resistor_f%d_l0p51 [dict get $present unit_fingers]]
    set present_ends [expr {[cell_value $cells [list $present_unit total A ""]] + [cell_value $cells [list $present_unit total B ""]]}]
    set growth [expr {[unit_height $design] - [dict get $present row_height]}]
    return [expr {1e-15 * ([wiring_value $wiring tap_wiring mean] + $ends - $present_ends) \
        + $met2_per_um * $growth + $tap_devices * [dict get $design width] / 4.0}]
}

# The bus of each of the four, in the order VRLP VRHP VRLN VRHN, as
# {bus local}: its capacitance, and for a two-level selection that of the
# local bus. The source of a group switch on its local bus is taken as large
# as its drain.
proc bus_loads {table wiring cells corner design} {
    global buses switches_on_bus load
    set drain [drain_capacitance $table $corner [dict get $design width]]
    set group [dict get $design group]
    set loads {}
    foreach bus $buses {
        if {$group == 0} {
            lappend loads [list [expr {$load + $switches_on_bus * $drain + [bus_wiring $wiring $cells $design $switches_on_bus 1.0]}] 0.0]
            continue
        }
        # The 21 switches of cycles 1 to 3 and one group switch for each local bus
        set locals [expr {64 / $group}]
        set group_drain [drain_capacitance $table $corner [dict get $design group_width]]
        set main [expr {$load + 21 * $drain + $locals * $group_drain \
            + [bus_wiring $wiring $cells $design [expr {21 + $locals}] 1.0]}]
        set local [expr {$group * $drain + $group_drain + [bus_wiring $wiring $cells $design $group [expr {1.0 / $locals}]]}]
        lappend loads [list $main $local]
    }
    return $loads
}

# SETTLING

# The cycle that a legal step goes into, and the code of a cycle-4 state
proc step_target {name} {
    if {[regexp {^4 c[0-9]+ to 1$} $name]} {
        return {1 -1}
    }
    if {[regexp {^[123] to ([234]) c([0-9]+)$} $name -> cycle code]} {
        return [list $cycle $code]
    }
    error "no cycle in step '$name'"
}

# The tap of the local bus of bus 0 to 3 that lies farthest from a tap, over
# the group of a cycle-4 code
proc stale_tap {group code bus tap} {
    set first [expr {$code / $group * $group}]
    set farthest $tap
    for {set member $first} {$member < $first + $group} {incr member} {
        set other [lindex [state_taps 4 $member] $bus]
        if {abs($other - $tap) > abs($farthest - $tap)} {
            set farthest $other
        }
    }
    return $farthest
}

# Worst legal step at one corner, decoder delay included, as {seconds step}.
# In a two-level selection the local bus of a cycle-4 state starts from the
# tap of its group that lies farthest from the new one.
proc candidate_settle {table wiring cells corner design} {
    global decoder_delays gate_route_delay
    set unit [unit_of $table $corner $design]
    set width [dict get $design width]
    set group [dict get $design group]
    set loads [bus_loads $table $wiring $cells $corner $design]
    set tap_cap [tap_load $wiring $cells $design]
    set worst 0.0
    set where ""
    foreach step [legal_steps] {
        lassign $step name from to
        lassign [step_target $name] cycle code
        set chains {}
        set start {}
        foreach tap $to old $from bus {0 1 2 3} bus_load $loads {
            lassign $bus_load main local
            set switch [expr {1.0 / [switch_resistance $table $corner $width [tap_voltage $tap]]}]
            if {$group > 0 && $cycle == 4} {
                set group_switch [expr {1.0 / [switch_resistance $table $corner [dict get $design group_width] [tap_voltage $tap]]}]
                lappend chains [list $switch $local $group_switch $main]
                lappend start [list [tap_voltage [stale_tap $group $code $bus $tap]] [tap_voltage $old]]
            } else {
                lappend chains [list $switch $main]
                lappend start [list [tap_voltage $old]]
            }
        }
        set time [settle_chains $unit $chains $tap_cap $to $start]
        if {$time < 0} {
            return [list inf $name]
        }
        if {$time > $worst} {
            set worst $time
            set where $name
        }
    }
    return [list [expr {$worst + [dict get $decoder_delays $corner] + $gate_route_delay}] $where]
}

# OTHER FIGURES

# Output resistance into a bus at taps 64, 96 and 128 at one corner. Taps 64
# and 128 are cycle-4 taps, which a two-level selection reaches through the
# group switch too.
proc candidate_rout {table corner design} {
    global rout_wiring
    set unit [unit_of $table $corner $design]
    set values {}
    foreach tap {64 96 128} {
        set voltage [tap_voltage $tap]
        set value [expr {[thevenin $unit $tap] + [switch_resistance $table $corner [dict get $design width] $voltage] \
            + [dict get $rout_wiring $tap] / [dict get $design rows]}]
        if {[dict get $design group] > 0 && $tap != 96} {
            set value [expr {$value + [switch_resistance $table $corner [dict get $design group_width] $voltage]}]
        }
        lappend values $value
    }
    return $values
}

# Area from the present ladder: the string band grows with the unit's row,
# each more row of a folded string adds its ends, and each local bus of a
# two-level selection adds a track of 5 um along the row on each side.
proc candidate_area {design} {
    global present
    set growth [expr {[unit_height $design] - [dict get $present row_height]}]
    set band [expr {[dict get $present band_height] + $growth + ([dict get $design group] > 0 ? 10.0 : 0.0)}]
    set rows [dict get $design rows]
    set ends [expr {[dict get $present width] - [dict get $present row_length]}]
    set decoders [expr {[dict get $present area] - [dict get $present width] * [dict get $present band_height]}]
    return [expr {$decoders + ([dict get $present row_length] + $rows * $ends) * $band}]
}

# MAIN

proc candidates_main {arguments} {
    global root default_table wiring_table cells_table candidates corners_of_study
    if {[llength $arguments] > 0} {
        set names $arguments
    } else {
        set names [dict keys $candidates]
    }
    cd $root
    set table [read_table $default_table]
    set wiring [read_wiring $wiring_table]
    set cells [read_cells $cells_table]
    set file [open $wiring_table]
    puts "Wiring: [string range [gets $file] 2 end]"
    close $file
    puts [format "%-18s %-28s %14s %14s %8s %7s %7s %7s %9s" candidate design "ss_hot ns" "ss_cold ns" ff_mA R64 R96 R128 area_um2]
    foreach name $names {
        if {![dict exists $candidates $name]} {
            error "no candidate $name"
        }
        set design [candidate_design [dict get $candidates $name]]
        set row [list $name [dict get $candidates $name]]
        foreach corner $corners_of_study {
            lassign [candidate_settle $table $wiring $cells $corner $design] time where
            lappend row "[ns $time] ([string map {" " ""} [step_group $where]])"
        }
        lappend row [format %.3f [expr {1e3 * 0.5 / (128 * [unit_of $table ff_cold $design])}]]
        foreach value [candidate_rout $table ss_hot $design] {
            lappend row [format %.0f $value]
        }
        lappend row [format %.0f [candidate_area $design]]
        puts [format "%-18s %-28s %14s %14s %8s %7s %7s %7s %9s" {*}$row]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {candidates_main $argv} message]} {
        puts stderr "candidates: $message"
        exit 1
    }
}
