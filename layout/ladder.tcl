namespace eval coire {
    variable ladder_sizes [file join [file dirname [file normalize [info script]]] .. design ladder.tcl]

    # Heights across the string for the positive side, in um beyond the
    # string's edge (the centre of its rings) or the row before; the negative
    # side is the mirror image. The buses are met4, 1 um wide at 4 um
    # spacing, the VRL position's bus next to the string.
    variable ladder_frame {
        near_bus 3.255
        far_bus 5.0
        bus_half 0.5
        switches 4.0
        track_pitch 1.2
        decoder_gap 4.0
        line_pitch 1.2
        supply_pitch 2.4
    }
    # Port order of the schematic
    variable ladder_ports {VREFP VREFN VRHP VRLP VRHN VRLN P2 P3 P4 B7 B6 B5 B4 B3 B2 VDDD VSSD VDDA VSSA}
}

proc coire::ladder_port {name} {
    variable ladder_ports
    return [expr {[lsearch -exact $ladder_ports $name] + 1}]
}

proc coire::ladder {parameters} {
    set p [coire::merge ladder {kit sky130A} $parameters]
    coire::require_kit ladder [dict get $p kit]
    set sizes [coire::ladder_sizes]

    # CELLS
    # Built first, because each generator opens its own cell for editing
    set unit_parameters [list fingers [dict get $sizes unit_fingers] length [dict get $sizes unit_length]]
    set string [coire::dummy_row [list unit unit_resistor unit_parameters $unit_parameters \
        count 128 dummies 1 series 1]]
    set unit [coire::unit_resistor_parameters $unit_parameters]
    set unit_geometry [coire::unit_resistor_geometry $unit]
    set switch_parameters [coire::tap_switch_parameters [list width [dict get $sizes switch_width] \
        length [dict get $sizes switch_length]]]
    set switch [coire::tap_switch $switch_parameters]
    set switch_geometry [coire::tap_switch_geometry $switch_parameters]
    set decoder [coire::tap_decoder {}]
    set decoder_plan [coire::decoder_edges $decoder]
    set inverter [coire::dec_inv_in {}]
    set inverter_geometry [coire::gate_geometry $inverter]
    set pitch [expr {2.0 * [dict get $unit_geometry ring_y]}]
    if {abs(2 * $pitch - [coire::tap_pair_pitch]) > 1e-6} {
        error "ladder: the decoder's pitch is not two units of the string"
    }

    # GATE ROUTES
    # Worked out before anything is drawn, because the number of tracks sets
    # the height of the deep n-well and with it where the decoders sit.
    set switches [coire::ladder_switches $pitch]
    set routes [coire::ladder_gate_routes $switches $switch_geometry $decoder_plan $pitch]
    set frame [coire::ladder_heights $routes $switch_geometry [dict get $unit_geometry ring_x]]

    set name ladder
    if {![coire::new_cell $name]} {
        return $name
    }

    # STRING
    # Tap k lies at x = k pitches, so the string is centred on tap 64
    coire::place $string XS [expr {64 * $pitch}] 0
    coire::ladder_taps $pitch $unit_geometry

    # SWITCHES, BUSES AND GATE ROUTES OF EACH SIDE
    foreach sign {1 -1} {
        coire::ladder_side $sign $switch $switch_geometry $switches $routes $frame $pitch
    }

    # DECODERS
    # The positive decoder is mirrored so that its outputs face the switches
    # below it. Column j of each lies over taps 2j + 1 and 2j + 2.
    coire::ladder_decoders $decoder $decoder_plan $frame $pitch

    # DEEP N-WELL AND BLOCK RING
    coire::ladder_ring $frame $pitch

    # INPUTS, BIT INVERTERS AND SUPPLIES AT THE VREFN END
    coire::ladder_inputs $decoder_plan $inverter $inverter_geometry $frame $pitch

    coire::finish
    return $name
}

proc coire::ladder_sizes {} {
    variable ladder_sizes
    if {![file isfile $ladder_sizes]} {
        error "ladder: design file $ladder_sizes is missing"
    }
    namespace eval ::coire::design [list source $ladder_sizes]
    set sizes $::coire::design::ladder
    foreach key {unit_fingers unit_length switch_width switch_length} {
        if {![dict exists $sizes $key]} {
            error "ladder: design file $ladder_sizes gives no $key"
        }
    }
    return $sizes
}

# TAP PLAN
# Every switch as {side tap slot gate bus}. The cycle-4 switch of a tap takes
# the slot at its left and the second switch of an even tap the slot at its
# right. It is drawn from the tap plan here and not read from the schematic,
# so that LVS compares two views made apart. The negative side swaps the
# buses, so its VRL position goes to VRHN and its VRH position to VRLN.
proc coire::ladder_switches {pitch} {
    set plan [list S1 32 96]
    for {set code 0} {$code < 4} {incr code} {
        lappend plan S2_$code [expr {32 * $code + 8}] [expr {32 * $code + 24}]
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend plan S3_$code [expr {8 * $code + 2}] [expr {8 * $code + 6}]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend plan S4_$code [expr {2 * $code + 1}] [expr {2 * $code + 2}]
    }
    set switches {}
    foreach {output low high} $plan {
        set slot [expr {[string match S4_* $output] ? "left" : "right"}]
        foreach {side low_bus high_bus} {1 VRLP VRHP -1 VRHN VRLN} {
            lappend switches [list $side $low $slot $output $low_bus]
            lappend switches [list $side $high $slot $output $high_bus]
        }
    }
    set taken {}
    foreach switch $switches {
        lassign $switch side tap slot
        if {[dict exists $taken $side,$tap,$slot]} {
            error "ladder: two switches in the $slot slot of tap $tap"
        }
        dict set taken $side,$tap,$slot 1
    }
    if {[llength $switches] != 340} {
        error "ladder: the tap plan gives [llength $switches] switches, not 340"
    }
    return $switches
}

proc coire::ladder_switch_x {tap slot pitch} {
    return [expr {$tap * $pitch + ($slot eq "left" ? -0.25 : 0.25) * $pitch}]
}

# The gate contact sits on the top bar of the gate loop, as in the matched
# pair of switches
proc coire::ladder_gate_x {tap slot pitch geometry} {
    return [expr {[coire::ladder_switch_x $tap $slot $pitch] - [dict get $geometry pitch] / 2.0 - 0.31}]
}

# Each gate joins the nearest point where its output leaves the decoder.
# A route that must run sideways takes a met3 track above the switches,
# packed by the left edge as in the decoder's channels. The same routes
# serve both sides, because both decoders have the same columns.
proc coire::ladder_gate_routes {switches geometry plan pitch} {
    set offset [expr {$pitch / 2.0}]
    set groups {}
    foreach switch $switches {
        lassign $switch side tap slot output
        if {$side != 1} continue
        if {![dict exists $plan edges $output]} {
            error "ladder: the decoder has no output $output at its edge"
        }
        set gate [coire::ladder_gate_x $tap $slot $pitch $geometry]
        set best ""
        foreach x [dict get $plan edges $output] {
            set x [expr {$x + $offset}]
            if {$best eq "" || abs($x - $gate) < abs($best - $gate)} {
                set best $x
            }
        }
        dict lappend groups [list $output $best] $gate
    }
    set spans {}
    dict for {key gates} $groups {
        lassign $key output edge
        set points [lsort -real [concat $edge $gates]]
        lappend spans [list $output $edge $gates [lindex $points 0] [lindex $points end]]
    }
    set ends {}
    set routes {}
    foreach span [lsort -real -index 3 $spans] {
        lassign $span output edge gates low high
        if {$high - $low < 1e-6} {
            lappend routes [list $output $edge $gates -1]
            continue
        }
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 1.2} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        lappend routes [list $output $edge $gates $track]
    }
    return [dict create routes $routes tracks [llength $ends]]
}

# Heights of the tracks, the block ring and the decoder edge
proc coire::ladder_heights {routes geometry edge} {
    variable ladder_frame
    set frame $ladder_frame
    dict set frame near_bus [expr {$edge + [dict get $frame near_bus]}]
    dict set frame far_bus [expr {[dict get $frame near_bus] + [dict get $frame far_bus]}]
    dict set frame switches [expr {[dict get $frame far_bus] + [dict get $frame switches]}]
    set switches [dict get $frame switches]
    set half [dict get $geometry half]
    set ring_top [expr {$switches + [dict get $geometry ring_y] + 0.265}]
    set gate [expr {$switches + $half + 0.32}]
    set first [expr {$ring_top + 1.0}]
    set tracks {}
    for {set track 0} {$track < [dict get $routes tracks]} {incr track} {
        lappend tracks [expr {$first + $track * [dict get $frame track_pitch]}]
    }
    set inner [expr {$first + [dict get $routes tracks] * [dict get $frame track_pitch] + 0.4}]
    dict set frame gate $gate
    dict set frame body [expr {$switches - [dict get $geometry ring_y] + 0.2}]
    dict set frame tracks $tracks
    dict set frame inner $inner
    dict set frame edge [expr {$inner + 1.93 + 0.6 + [dict get $frame decoder_gap]}]
    return $frame
}

# TAPS
# Every inner tap is labelled on its bridge, so that a testbench can probe
# it, and the two ends are the ports VREFN and VREFP.
proc coire::ladder_taps {pitch geometry} {
    for {set tap 0} {$tap <= 128} {incr tap} {
        set x [expr {$tap * $pitch}]
        switch -- $tap {
            0 {coire::pin VREFN metal2 [coire::ladder_port VREFN] [expr {$x - 0.2}] 2 [expr {$x + 0.2}] 3}
            128 {coire::pin VREFP metal2 [coire::ladder_port VREFP] [expr {$x - 0.2}] 2 [expr {$x + 0.2}] 3}
            default {coire::net_label T$tap metal2 [expr {$x - 0.2}] 2 [expr {$x + 0.2}] 3}
        }
    }
}

# SIDE
proc coire::ladder_side {sign switch geometry switches routes frame pitch} {
    set half [dict get $geometry half]
    set ring_y [dict get $geometry ring_y]
    set y_switch [expr {$sign * [dict get $frame switches]}]
    set bus_half [dict get $frame bus_half]
    if {$sign == 1} {
        set buses [list VRLP [dict get $frame near_bus] VRHP [dict get $frame far_bus]]
    } else {
        set buses [list VRHN [dict get $frame near_bus] VRLN [dict get $frame far_bus]]
    }
    set taps {}
    set index 0
    foreach entry $switches {
        lassign $entry side tap slot output bus
        if {$side != $sign} continue
        set x [coire::ladder_switch_x $tap $slot $pitch]
        set instance [expr {$sign == 1 ? "MP" : "MN"}]${slot}_$tap
        coire::place $switch $instance $x $y_switch [expr {$sign == 1 ? "" : "mirror"}]
        dict lappend taps $tap $x

        # DRAIN TO ITS BUS
        set bus_y [expr {$sign * [dict get $buses $bus]}]
        lassign [coire::ladder_drain $x $y_switch $sign $half] drain_x drain_y
        coire::ladder_box metal2 [expr {$drain_x - 0.13}] $drain_y [expr {$drain_x + 0.13}] [expr {$bus_y - $sign * 0.3}]
        coire::ladder_box metal2 [expr {$drain_x - 0.18}] [expr {$bus_y - 0.3}] [expr {$drain_x + 0.18}] [expr {$bus_y + 0.3}]
        coire::ladder_box via2 [expr {$drain_x - 0.14}] [expr {$bus_y - 0.14}] [expr {$drain_x + 0.14}] [expr {$bus_y + 0.14}]
        coire::ladder_box metal3 [expr {$drain_x - 0.3}] [expr {$bus_y - 0.3}] [expr {$drain_x + 0.3}] [expr {$bus_y + 0.3}]
        coire::ladder_box via3 [expr {$drain_x - 0.16}] [expr {$bus_y - 0.16}] [expr {$drain_x + 0.16}] [expr {$bus_y + 0.16}]

        # GATE CONTACT
        set gate_x [coire::ladder_gate_x $tap $slot $pitch $geometry]
        set pad [expr {$y_switch + $sign * $half}]
        coire::ladder_box metal1 [expr {$gate_x - 0.13}] [expr {$pad + $sign * 0.16}] [expr {$gate_x + 0.13}] [expr {$pad + $sign * 0.48}]
        coire::ladder_box via1 [expr {$gate_x - 0.13}] [expr {$pad + $sign * 0.19}] [expr {$gate_x + 0.13}] [expr {$pad + $sign * 0.45}]
        incr index
    }
    if {$index != 170} {
        error "ladder: drew $index switches on one side, not 170"
    }

    # TAP LINES
    # Each tap climbs from its bridge on met2, under both buses, to a bar
    # through the sources of its switches.
    dict for {tap xs} $taps {
        set x [expr {$tap * $pitch}]
        coire::ladder_box metal2 [expr {$x - 0.2}] [expr {$sign * 11.0}] [expr {$x + 0.2}] [expr {$y_switch + $sign * 0.13}]
        set points [concat $x $xs]
        coire::ladder_box metal2 [tcl::mathfunc::min {*}$points] [expr {$y_switch - 0.13}] \
            [tcl::mathfunc::max {*}$points] [expr {$y_switch + 0.13}]
    }

    # BUSES
    set left [expr {0.5 * $pitch}]
    set right [expr {128 * $pitch + 0.5 * $pitch}]
    foreach {bus y} $buses {
        set y [expr {$sign * $y}]
        coire::rect metal4 $left [expr {$y - $bus_half}] $right [expr {$y + $bus_half}]
        coire::pin $bus metal4 [coire::ladder_port $bus] [expr {$right - 2}] [expr {$y - $bus_half}] $right [expr {$y + $bus_half}]
    }

    # BODY
    # A met1 strip over the bottom side of the switch rings joins their body
    # contacts, and carries VSSA.
    set body [expr {$y_switch - $sign * $ring_y}]
    coire::ladder_box metal1 -6.6 [expr {$body - 0.2}] [expr {128 * $pitch + 6.6}] [expr {$body + 0.2}]
    if {$sign == 1} {
        coire::pin VSSA metal1 [coire::ladder_port VSSA] [expr {64 * $pitch - 1}] [expr {$body - 0.075}] \
            [expr {64 * $pitch + 1}] [expr {$body + 0.075}]
    }

    # GATE ROUTES
    coire::ladder_gates $sign $routes $frame
}

# Drops the drain of a switch onto met2 on the side of its buses and
# returns where its met2 line towards the buses starts, as {x y}. The via sits on the end of the drain strip, clear of
# the source bar across the middle, when the strip is long enough. A
# narrower switch takes its drain out past the end of the diffusion on met1,
# between the gate bar and the right source strip, to a via beside it.
proc coire::ladder_drain {x y_switch sign half} {
    set end [expr {$y_switch - $sign * $half}]
    if {$half >= 0.6} {
        coire::ladder_box metal1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] [expr {$end + $sign * 0.32}]
        coire::ladder_box via1 [expr {$x - 0.13}] [expr {$end + $sign * 0.03}] [expr {$x + 0.13}] [expr {$end + $sign * 0.29}]
        return [list $x [expr {$end + $sign * 0.32}]]
    }
    coire::ladder_box metal1 [expr {$x + 0.045}] [expr {$y_switch + $sign * $half}] [expr {$x + 0.185}] [expr {$end - $sign * 0.4}]
    coire::ladder_box metal1 [expr {$x + 0.045}] [expr {$end - $sign * 0.14}] [expr {$x + 1.03}] [expr {$end - $sign * 0.4}]
    foreach layer {metal1 metal2} {
        coire::ladder_box $layer [expr {$x + 0.77}] [expr {$end - $sign * 0.11}] [expr {$x + 1.03}] [expr {$end - $sign * 0.43}]
    }
    coire::ladder_box via1 [expr {$x + 0.77}] [expr {$end - $sign * 0.14}] [expr {$x + 1.03}] [expr {$end - $sign * 0.4}]
    return [list [expr {$x + 0.9}] [expr {$end - $sign * 0.14}]]
}

# A rectangle given by two corners in any order
proc coire::ladder_box {layer x1 y1 x2 y2} {
    coire::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc coire::ladder_gates {sign routes frame} {
    set gate [expr {$sign * ([dict get $frame gate] - 0.16)}]
    set edge [expr {$sign * ([dict get $frame edge] + 0.3)}]
    set tracks [dict get $frame tracks]
    set verticals {}
    foreach route [dict get $routes routes] {
        lassign $route output x gates track
        if {$track < 0} {
            lappend verticals [list $output $x $edge $gate]
            continue
        }
        set y [expr {$sign * [lindex $tracks $track]}]
        lappend verticals [list $output $x $edge $y]
        foreach gate_x $gates {
            lappend verticals [list $output $gate_x $y $gate]
        }
        set points [concat $x $gates]
        coire::ladder_box metal3 [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {$y - 0.21}] \
            [expr {[tcl::mathfunc::max {*}$points] + 0.3}] [expr {$y + 0.21}]
        foreach point $points {
            coire::rect metal2 [expr {$point - 0.18}] [expr {$y - 0.225}] [expr {$point + 0.18}] [expr {$y + 0.225}]
            coire::rect via2 [expr {$point - 0.14}] [expr {$y - 0.14}] [expr {$point + 0.14}] [expr {$y + 0.14}]
        }
    }
    foreach vertical $verticals {
        lassign $vertical net x y1 y2
        coire::ladder_box metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    coire::met2_clearance ladder $verticals
}

# DECODERS
# A point (x, y) of the decoder maps to (x + pitch / 2, sign (edge + top - y)),
# where top is the decoder's top edge, so that its outputs end at the edge.
proc coire::ladder_decoder_point {sign x y plan frame pitch} {
    set top [dict get $plan top]
    return [list [expr {$x + $pitch / 2.0}] [expr {$sign * ([dict get $frame edge] + $top - $y)}]]
}

proc coire::ladder_decoders {decoder plan frame pitch} {
    load $decoder
    select top cell
    lassign [box values] llx lly urx ury
    load ladder
    set centre_x [expr {($llx + $urx) / 400.0}]
    set centre_y [expr {($lly + $ury) / 400.0}]
    foreach sign {1 -1} instance {XDP XDN} {
        lassign [coire::ladder_decoder_point $sign $centre_x $centre_y $plan $frame $pitch] x y
        coire::place $decoder $instance $x $y [expr {$sign == 1 ? "mirror" : ""}]
    }
}

# BLOCK RING
# One deep n-well holds the string, the switches and the buses, with its
# n-well ring on VDDA, and the block's p+ ring around it taps the substrate,
# which VSSD holds through the decoders' rings.
proc coire::ladder_ring {frame pitch} {
    set left -8.0
    set right [expr {128 * $pitch + 8.0}]
    set inner [dict get $frame inner]
    set ring [coire::guard_ring [list inner_width [expr {$right - $left}] inner_height [expr {2 * $inner}] \
        width 0.6 deep_nwell 1]]
    load ladder
    coire::place $ring XRING [expr {($left + $right) / 2.0}] 0
    coire::pin VDDA metal1 [coire::ladder_port VDDA] [expr {$left - 0.73}] -1 [expr {$left - 0.33}] 1

    # The VSSA strips of the two switch rows and of the string meet at both
    # ends, clear of the dummies' met1
    set body [dict get $frame body]
    coire::rect metal1 -6.6 -$body -5.8 $body
    coire::rect metal1 [expr {128 * $pitch + 5.8}] -$body [expr {128 * $pitch + 6.6}] $body
}

# INPUTS
# Every input comes in on a met4 line at the VREFN end that runs past both
# decoders. The negative decoder takes the bits through six input inverters
# of its own kind, in a row beside the lines.
proc coire::ladder_inputs {plan inverter geometry frame pitch} {
    variable ladder_frame
    set line_pitch [dict get $ladder_frame line_pitch]
    set supply_pitch [dict get $ladder_frame supply_pitch]
    set start [expr {-8.0 - 2.53 - 3.0}]
    set lines {}
    set x $start
    foreach net {P2 P3 P4 B7 B6 B5 B4 B3 B2 BN7 BN6 BN5 BN4 BN3 BN2} {
        dict set lines $net [list $x 0.3]
        set x [expr {$x - $line_pitch}]
    }
    set x [expr {$x - $supply_pitch / 2.0}]
    foreach net {VDDD VSSD} {
        dict set lines $net [list $x 0.8]
        set x [expr {$x - $supply_pitch}]
    }
    set points {}

    # DECODER INPUTS
    foreach sign {1 -1} {
        dict for {net port} [dict get $plan ports] {
            lassign $port layer px py
            if {$layer ne "metal3"} continue
            lassign [coire::ladder_decoder_point $sign $px $py $plan $frame $pitch] x y
            set line [expr {$sign == 1 || ![string match B* $net] ? $net : "BN[string range $net 1 end]"}]
            coire::ladder_met3 $line [lindex [dict get $lines $line] 0] [expr {$x + 0.3}] $y
            dict lappend points $line $y
        }

        # SUPPLY STRAPS
        set rows [dict get $plan rows]
        set height [dict get $plan height]
        foreach {net x1 x2 row} {VDDD -2.4 -1.4 1 VSSD -4.0 -3.0 0} {
            set frame_y [expr {[lindex $rows $row] + $height / 2.0}]
            lassign [coire::ladder_decoder_point $sign $x1 $frame_y $plan $frame $pitch] left y
            set right [expr {$left + $x2 - $x1}]
            set line_x [lindex [dict get $lines $net] 0]
            coire::rect metal3 [expr {$line_x - 0.8}] [expr {$y - 0.5}] $right [expr {$y + 0.5}]
            coire::rect via2 [expr {$left + 0.2}] [expr {$y - 0.4}] [expr {$right - 0.2}] [expr {$y + 0.4}]
            coire::rect via3 [expr {$line_x - 0.6}] [expr {$y - 0.35}] [expr {$line_x + 0.6}] [expr {$y + 0.35}]
            dict lappend points $net $y
        }
    }

    # BIT INVERTERS
    set width [dict get $geometry width]
    set cell_height [dict get $geometry height]
    set row_right [expr {[lindex [dict get $lines VSSD] 0] - 4.0}]
    set row_left [expr {$row_right - 6 * $width}]
    set base [expr {-$cell_height / 2.0}]
    set index 0
    foreach bit {7 6 5 4 3 2} {
        set x [expr {$row_left + $index * $width}]
        coire::place $inverter XBN$bit [expr {$x + $width / 2.0}] 0
        lassign [dict get $geometry pins A] ax ay
        lassign [dict get $geometry pins Y] yx yy
        set ax [expr {$x + $ax}]
        set ay [expr {$base + $ay}]
        set yx [expr {$x + $yx}]
        set yy [expr {$base + $yy}]
        set below [expr {$base - 1.0 - $index}]
        set above [expr {$base + $cell_height + 1.0 + $index}]
        foreach {net px py ty} [list B$bit $ax $ay $below BN$bit $yx $yy $above] {
            coire::rect via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
            set from [expr {$ty > $py ? $py - 0.16 : $py + 0.16}]
            coire::ladder_box metal2 [expr {$px - 0.13}] $from [expr {$px + 0.13}] $ty
            coire::ladder_met3 $net [lindex [dict get $lines $net] 0] [expr {$px - 0.3}] $ty
            coire::rect metal2 [expr {$px - 0.18}] [expr {$ty - 0.225}] [expr {$px + 0.18}] [expr {$ty + 0.225}]
            coire::rect via2 [expr {$px - 0.14}] [expr {$ty - 0.14}] [expr {$px + 0.14}] [expr {$ty + 0.14}]
            dict lappend points $net $ty
        }
        incr index
    }
    # Rails run on to the supply lines
    foreach {net y} [list VSSD [expr {$base + 0.24}] VDDD [expr {$base + $cell_height - 0.24}]] {
        set line_x [lindex [dict get $lines $net] 0]
        coire::rect metal1 $row_right [expr {$y - 0.24}] [expr {$line_x + 0.8}] [expr {$y + 0.24}]
        foreach layer {metal1 metal2 metal3} {
            coire::rect $layer [expr {$line_x - 0.8}] [expr {$y - 0.4}] [expr {$line_x + 0.8}] [expr {$y + 0.4}]
        }
        foreach via {via1 via2 via3} {
            coire::rect $via [expr {$line_x - 0.6}] [expr {$y - 0.25}] [expr {$line_x + 0.6}] [expr {$y + 0.25}]
        }
        dict lappend points $net $y
    }

    # LINES AND PORTS
    dict for {net line} $lines {
        lassign $line x half
        set ys [dict get $points $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        coire::rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        if {![string match BN* $net]} {
            coire::pin $net metal4 [coire::ladder_port $net] [expr {$x - $half}] [expr {$high - 1.0}] [expr {$x + $half}] $high
        }
    }
}

# A met3 line from a met4 line at line_x to the point (x, y), with its via3
proc coire::ladder_met3 {net line_x x y} {
    coire::ladder_box metal3 [expr {$line_x - 0.3}] [expr {$y - 0.21}] $x [expr {$y + 0.21}]
    coire::rect metal3 [expr {$line_x - 0.3}] [expr {$y - 0.3}] [expr {$line_x + 0.3}] [expr {$y + 0.3}]
    coire::rect via3 [expr {$line_x - 0.16}] [expr {$y - 0.16}] [expr {$line_x + 0.16}] [expr {$y + 0.16}]
}
