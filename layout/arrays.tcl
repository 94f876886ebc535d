# Arrays of unit cells: the dummy-ended row and the matched pair

namespace eval coire {
    variable unit_tags {unit_resistor res tap_switch sw}
}

# UNITS

# Checks the unit and its parameters, builds the unit cell and returns
# {cell tag geometry}, where tag is the unit's part of the array's name.
proc coire::array_unit {generator unit unit_parameters} {
    variable unit_tags
    if {![dict exists $unit_tags $unit]} {
        error "$generator: parameter 'unit' = '$unit' is not a unit (known: [dict keys $unit_tags])"
    }
    if {[catch {coire::${unit}_parameters $unit_parameters} p]} {
        error "$generator: unit_parameters: $p"
    }
    set cell [coire::$unit $p]
    set tag [dict get $unit_tags $unit][string range $cell [string length $unit] end]
    return [list $cell $tag [coire::${unit}_geometry $p]]
}

# Centres of the units along x, abutted at the shared side of their rings
proc coire::array_centres {geometry total} {
    set pitch [expr {2.0 * [dict get $geometry ring_x]}]
    set centres {}
    for {set index 0} {$index < $total} {incr index} {
        lappend centres [expr {($index - ($total - 1) / 2.0) * $pitch}]
    }
    return $centres
}

# A met1 strip over the bottom side of every ring joins the body contacts
# that each unit draws, which would otherwise stop 0.05 um short of the next.
proc coire::array_body {unit geometry centres label} {
    set ring_x [dict get $geometry ring_x]
    set ring_y [dict get $geometry ring_y]
    set half_height [expr {$unit eq "unit_resistor" ? 0.115 : 0.2}]
    set left [expr {[lindex $centres 0] - $ring_x + 0.1}]
    set right [expr {[lindex $centres end] + $ring_x - 0.1}]
    coire::rect metal1 $left [expr {-$ring_y - $half_height}] $right [expr {-$ring_y + $half_height}]
    coire::pin $label metal1 100 -1 [expr {-$ring_y - 0.075}] 1 [expr {-$ring_y + 0.075}]
}

# DUMMIES

# Ties every terminal of a dummy unit to the body strip
proc coire::array_dummy {unit geometry x} {
    set ring_y [dict get $geometry ring_y]
    if {$unit eq "unit_resistor"} {
        # Met1 over the whole body shorts the two straps and runs down to the strip
        set span [dict get $geometry span]
        coire::rect metal1 [expr {$x - $span}] -$ring_y [expr {$x + $span}] [dict get $geometry inner]
        return
    }

    # The drain strip and the source bar drop to the strip in met2, and the
    # gate loop runs down to it in met1.
    set half [dict get $geometry half]
    coire::rect metal1 [expr {$x - 0.13}] -$half [expr {$x + 0.13}] [expr {-$half + 0.32}]
    coire::rect via1 [expr {$x - 0.13}] [expr {-$half + 0.03}] [expr {$x + 0.13}] [expr {-$half + 0.29}]
    coire::rect metal2 [expr {$x - 0.13}] [expr {-$ring_y - 0.16}] [expr {$x + 0.13}] 0.13
    coire::rect via1 [expr {$x - 0.13}] [expr {-$ring_y - 0.13}] [expr {$x + 0.13}] [expr {-$ring_y + 0.13}]
    coire::rect metal1 [expr {$x + [dict get $geometry loop_outer]}] -$ring_y \
        [expr {$x + [dict get $geometry loop_inner]}] [expr {-[dict get $geometry pad_far]}]
}

# DUMMY-ENDED ROW
# A row of separate units, or with series 1 a string of resistor units turned
# across the row and joined end to end

proc coire::dummy_row {parameters} {
    set defaults {unit unit_resistor unit_parameters {} count 8 dummies 1 series 0}
    set p [coire::merge dummy_row $defaults $parameters]
    set series [coire::integer dummy_row series [dict get $p series] 0 1]
    set count [coire::integer dummy_row count [dict get $p count] 1 [expr {$series ? 128 : 64}]]
    set dummies [coire::integer dummy_row dummies [dict get $p dummies] 0 4]
    set unit [dict get $p unit]
    if {$series && $unit ne "unit_resistor"} {
        error "dummy_row: parameter 'series' needs the unit unit_resistor, not '$unit'"
    }
    if {$series && $dummies > 1} {
        error "dummy_row: parameter 'dummies' = $dummies, a string takes at most one dummy at each end"
    }
    lassign [coire::array_unit dummy_row $unit [dict get $p unit_parameters]] cell tag geometry

    set name row_${tag}_n${count}_d${dummies}
    if {$series} {
        append name _s
    }
    if {![coire::new_cell $name]} {
        return $name
    }
    if {$series} {
        coire::series_row $cell $geometry $count $dummies
        coire::finish
        return $name
    }
    set total [expr {$count + 2 * $dummies}]
    set centres [coire::array_centres $geometry $total]
    foreach x $centres index [coire::sequence $total] {
        coire::place $cell U$index $x 0
    }

    # UNITS AND DUMMIES
    set port 1
    foreach x $centres index [coire::sequence $total] {
        if {$index < $dummies || $index >= $dummies + $count} {
            coire::array_dummy $unit $geometry $x
            continue
        }
        set number [expr {$index - $dummies + 1}]
        foreach {label layer x1 y1 x2 y2} [coire::unit_ports $unit $geometry] {
            coire::pin $label$number $layer $port [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
            incr port
        }
    }
    coire::array_body $unit $geometry $centres [expr {$unit eq "unit_resistor" ? "SUB" : "B"}]
    coire::finish
    return $name
}

# SERIES STRING
# Each unit is turned by 90 degrees, so its heads face its neighbours and its
# ring pitch (twice ring_y) runs along the row. Every junction, the two at the
# dummies included, is the same met2 bridge over the shared ring side with a
# via1 column on each head, so that no segment carries wiring that another
# lacks. Junction k (J0 to Jcount) lies k pitches from the first, and each
# dummy is shorted onto the junction next to it.
proc coire::series_row {cell geometry count dummies} {
    set total [expr {$count + 2 * $dummies}]
    set pitch [expr {2.0 * [dict get $geometry ring_y]}]
    set inner [dict get $geometry inner]
    set outer [dict get $geometry outer]
    set span [dict get $geometry span]
    set ring_x [dict get $geometry ring_x]
    set centres {}
    foreach index [coire::sequence $total] {
        set x [expr {($index - ($total - 1) / 2.0) * $pitch}]
        lappend centres $x
        coire::place $cell U$index $x 0 turn
    }

    # BRIDGES
    set bridge_x [expr {$pitch / 2.0 - ($inner + $outer) / 2.0}]
    set half_length [expr {$span - 0.2}]
    set port 1
    for {set junction 0} {$junction <= $count} {incr junction} {
        set x [expr {[lindex $centres [expr {$dummies + $junction}]] - $pitch / 2.0}]
        coire::rect metal2 [expr {$x - $bridge_x - 0.4}] -$half_length [expr {$x + $bridge_x + 0.4}] $half_length
        foreach side {-1 1} {
            set via [expr {$x + $side * $bridge_x}]
            coire::rect via1 [expr {$via - 0.3}] [expr {-$half_length + 0.1}] [expr {$via + 0.3}] [expr {$half_length - 0.1}]
        }
        coire::pin J$junction metal2 $port [expr {$x - 0.2}] -1 [expr {$x + 0.2}] 1
        incr port
    }

    # DUMMIES
    # Met1 over the body joins the two heads
    foreach index [coire::sequence $total] {
        if {$index >= $dummies && $index < $dummies + $count} continue
        set x [lindex $centres $index]
        coire::rect metal1 [expr {$x - $outer}] -$span [expr {$x + $outer}] $span
    }

    # BODY
    # The long sides of the rings carry li only, so li, mcon and met1 are
    # added along them to reach the body from metal. The contacts stop short
    # of each junction, where the kit's own contacts come down the ring.
    set left [expr {[lindex $centres 0] - $pitch / 2.0 - 0.1}]
    set right [expr {[lindex $centres end] + $pitch / 2.0 + 0.1}]
    foreach side {-1 1} {
        set y [expr {$side * $ring_x}]
        coire::rect locali $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
        coire::rect metal1 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
        foreach x $centres {
            coire::rect mcon [expr {$x - $pitch / 4.0}] [expr {$y - 0.085}] [expr {$x + $pitch / 4.0}] [expr {$y + 0.085}]
        }
    }
    coire::pin SUB metal1 $port -1 [expr {-$ring_x - 0.145}] 1 [expr {-$ring_x + 0.145}]
}

proc coire::sequence {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# The ports of one unit relative to its centre, as label, layer and box
proc coire::unit_ports {unit geometry} {
    if {$unit eq "unit_resistor"} {
        set span [dict get $geometry span]
        set inner [dict get $geometry inner]
        set outer [dict get $geometry outer]
        return [list A metal1 -$span $inner $span $outer B metal1 -$span -$outer $span -$inner]
    }
    set half [dict get $geometry half]
    set bar [dict get $geometry source_bar]
    return [list \
        D metal1 -0.115 -$half 0.115 $half \
        G metal1 [dict get $geometry loop_outer] -$half [dict get $geometry loop_inner] $half \
        S metal2 -$bar -0.13 $bar 0.13]
}

# MATCHED PAIR

proc coire::matched_pair {parameters} {
    set defaults {unit unit_resistor unit_parameters {} count 2}
    set p [coire::merge matched_pair $defaults $parameters]
    set count [coire::integer matched_pair count [dict get $p count] 1 8]
    set unit [dict get $p unit]
    lassign [coire::array_unit matched_pair $unit [dict get $p unit_parameters]] cell tag geometry

    # The drain of a switch leaves through a via at the top of its strip,
    # which must clear the source bar across the middle.
    if {$unit eq "tap_switch" && [dict get $geometry half] < 0.59} {
        error "matched_pair: unit_parameters: width must be at least 2.36 um for a pair of switches, so that the drain via clears the source bar"
    }

    set name pair_${tag}_c${count}
    if {![coire::new_cell $name]} {
        return $name
    }

    # ABBA order, with one dummy at each end
    set order {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        lappend order [expr {$index % 4 == 0 || $index % 4 == 3 ? 1 : 2}]
    }
    set order [concat 0 $order 0]
    set centres [coire::array_centres $geometry [llength $order]]
    foreach x $centres device $order index [coire::sequence [llength $order]] {
        coire::place $cell U$index $x 0
        if {$device == 0} {
            coire::array_dummy $unit $geometry $x
        } else {
            dict lappend members $device $x
        }
    }

    if {$unit eq "unit_resistor"} {
        coire::pair_resistor_buses $geometry $members
        coire::array_body $unit $geometry $centres SUB
    } else {
        coire::pair_switch_buses $geometry $members
        coire::array_body $unit $geometry $centres B
    }
    coire::finish
    return $name
}

# Four met2 buses over the straps, two over each end, with a via1 array from
# each unit's strap to the bus of its own device.
proc coire::pair_resistor_buses {geometry members} {
    set inner [dict get $geometry inner]
    set span [dict get $geometry span]
    set port 1
    foreach device {1 2} {
        set offset [expr {$device == 1 ? 0.3 : 1.2}]
        set low [expr {$inner + $offset}]
        set high [expr {$low + 0.5}]
        set xs [dict get $members $device]
        set left [expr {[lindex $xs 0] - $span}]
        set right [expr {[lindex $xs end] + $span}]
        foreach {end sign} {A 1 B -1} {
            set y1 [expr {$sign * $low}]
            set y2 [expr {$sign * $high}]
            coire::rect metal2 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
            foreach x $xs {
                coire::rect via1 [expr {$x - 2}] [expr {min($y1, $y2) + 0.085}] [expr {$x + 2}] [expr {max($y1, $y2) - 0.085}]
            }
            coire::pin $end$device metal2 $port $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
            incr port
        }
    }
}

# Met3 buses above the row for the drains and gates and below it for the
# sources, reached by met2 stubs from each unit.
proc coire::pair_switch_buses {geometry members} {
    set half [dict get $geometry half]
    set ring_y [dict get $geometry ring_y]
    set bar [dict get $geometry source_bar]
    set pitch [dict get $geometry pitch]
    set gate_x [expr {-$pitch / 2.0 - 0.31}]
    set port 1
    set track 0
    foreach {net device} {D 1 D 2 G 1 G 2 S 1 S 2} {
        set xs [dict get $members $device]
        if {$net eq "S"} {
            set centre [expr {-$ring_y - 0.81 - ($device - 1) * 0.82}]
        } else {
            set centre [expr {$ring_y + 0.81 + $track * 0.82}]
            incr track
        }
        set low [expr {$centre - 0.21}]
        set high [expr {$centre + 0.21}]
        set left [expr {[lindex $xs 0] - 1.0}]
        set right [expr {[lindex $xs end] + 1.0}]
        coire::rect metal3 $left $low $right $high
        foreach x $xs {
            switch $net {
                D {
                    set stub $x
                    coire::rect metal1 [expr {$x - 0.13}] [expr {$half - 0.32}] [expr {$x + 0.13}] $half
                    coire::rect via1 [expr {$x - 0.13}] [expr {$half - 0.29}] [expr {$x + 0.13}] [expr {$half - 0.03}]
                    set start [expr {$half - 0.32}]
                }
                G {
                    # The top bar of the gate loop is widened upwards for its via
                    set stub [expr {$x + $gate_x}]
                    coire::rect metal1 [expr {$stub - 0.13}] [expr {$half + 0.16}] [expr {$stub + 0.13}] [expr {$half + 0.48}]
                    coire::rect via1 [expr {$stub - 0.13}] [expr {$half + 0.19}] [expr {$stub + 0.13}] [expr {$half + 0.45}]
                    set start [expr {$half + 0.16}]
                }
                S {
                    set stub [expr {$x + $pitch + 0.03}]
                    set start 0.13
                }
            }
            set top [expr {max($start, $centre + 0.225)}]
            set bottom [expr {min($start, $centre - 0.225)}]
            coire::rect metal2 [expr {$stub - 0.13}] $bottom [expr {$stub + 0.13}] $top
            coire::rect metal2 [expr {$stub - 0.18}] [expr {$centre - 0.225}] [expr {$stub + 0.18}] [expr {$centre + 0.225}]
            coire::rect via2 [expr {$stub - 0.14}] [expr {$centre - 0.14}] [expr {$stub + 0.14}] [expr {$centre + 0.14}]
        }
        coire::pin $net$device metal3 $port $left $low $right $high
        incr port
    }
}
