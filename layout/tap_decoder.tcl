namespace eval coire {
    variable ladder_design [file join [file dirname [file normalize [info script]]] .. design ladder.tcl]
    variable decoder_columns 64
    variable slot_pitch 0.5
    # Lower channel, then upper. The upper channel carries the predecoded lines
    # along the whole decoder, so its tracks are spaced wider to cut their
    # coupling, which is most of a line's wiring capacitance.
    variable track_pitches {1.2 2.0}
}

proc coire::tap_decoder {parameters} {
    set p [coire::tap_decoder_parameters $parameters]
    set pitch [dict get $p pitch]
    # The floorplan's pitch gives the plain name that the schematic has
    set name tap_decoder
    if {abs($pitch - [coire::tap_pair_pitch]) > 1e-6} {
        set name [coire::cell_name tap_decoder p $pitch]
    }

    # GATE CELLS
    # Built first, because each generator opens its own cell for editing
    set gates [coire::decoder_gates]
    set geometry {}
    foreach cell {dec_inv_in dec_inv_line dec_inv_out dec_nand2 dec_nand3 dec_nand2_line dec_nand3_line} {
        set built [coire::$cell [list kit [dict get $p kit]]]
        dict set geometry $cell [dict merge [coire::gate_geometry $built] [list name $built]]
    }
    set height [dict get $geometry dec_nand3 height]
    foreach cell [dict keys $geometry] {
        if {abs([dict get $geometry $cell height] - $height) > 1e-6} {
            error "tap_decoder: $cell is [dict get $geometry $cell height] um high, not $height um as dec_nand3"
        }
    }
    if {![coire::new_cell $name]} {
        return $name
    }

    # PLACEMENT AND ROUTES
    # Row 0 holds the input inverters, the line drivers and the idle and
    # cycle-2 outputs, row 1 the cycle-3 and cycle-4 slices. Every gate pin is
    # reached from the channel above its row, so the channel heights, and
    # with them the row bases, come from the routing.
    set placed [coire::decoder_floor $geometry $gates $pitch]
    set nets [coire::decoder_terminals $geometry $placed]
    set routing [coire::decoder_route $nets $placed $geometry $height $pitch]
    variable decoder_routing
    set decoder_routing($name) [dict merge $routing [list height $height]]
    set rows [dict get $routing rows]
    foreach entry $placed {
        lassign $entry instance cell row x
        set w [dict get $geometry $cell width]
        coire::place [dict get $geometry $cell name] $instance [expr {$x + $w / 2.0}] \
            [expr {[lindex $rows $row] + $height / 2.0}]
    }
    coire::decoder_draw $routing

    # RAILS, STRAPS, RING AND PORTS
    coire::decoder_power $routing $height $pitch
    coire::finish
    return $name
}

# Where a built decoder's outputs leave its top edge ({net {x ...}}), its
# input ports and its supply straps, for the block that places it
proc coire::decoder_edges {name} {
    variable decoder_routing
    if {![info exists decoder_routing($name)]} {
        error "tap_decoder: $name was not drawn by this Magic process, so its routing is unknown"
    }
    set routing $decoder_routing($name)
    set out [dict get $routing out]
    set edges {}
    foreach vertical [dict get $routing verticals] {
        lassign $vertical net x y1 y2
        if {$y2 == $out} {
            dict lappend edges $net $x
        }
    }
    return [dict create edges $edges out $out top [expr {$out + 0.16}] ports [dict get $routing ports] \
        rows [dict get $routing rows] height [dict get $routing height]]
}

proc coire::tap_decoder_parameters {parameters} {
    set p [coire::merge tap_decoder [list kit sky130A pitch [coire::tap_pair_pitch]] $parameters]
    coire::require_kit tap_decoder [dict get $p kit]
    coire::number tap_decoder pitch [dict get $p pitch] 8 40
    coire::on_grid tap_decoder pitch [expr {[dict get $p pitch] / 2.0}]
    return $p
}

# Two units of the ladder's string along its length. The unit is turned by
# 90 degrees in the string, so its ring pitch there is twice its ring_y.
proc coire::tap_pair_pitch {} {
    variable ladder_design
    if {![file isfile $ladder_design]} {
        error "tap_decoder: $ladder_design is missing"
    }
    namespace eval ::coire::design [list source $ladder_design]
    set ladder $::coire::design::ladder
    set unit [coire::unit_resistor_parameters [list fingers [dict get $ladder unit_fingers] \
        length [dict get $ladder unit_length]]]
    return [expr {4 * [dict get [coire::unit_resistor_geometry $unit] ring_y]}]
}

# GATE LIST
# Each gate is {cell output inputs}, with the inputs in the order A, B, C of
# the cell. It is drawn from the decoder's truth table here and not read from
# the schematic, so that LVS compares two views made apart. A bit's true
# literal is the input itself and its complement one inverter.
proc coire::decoder_literal {bit value} {
    return [expr {$value ? "B$bit" : "B${bit}_inv"}]
}

proc coire::decoder_gates {} {
    set gates {}
    foreach input {B7 B6 B5 B4 B3 B2 P2 P3 P4} {
        lappend gates [list dec_inv_in ${input}_inv [list $input]]
    }
    lappend gates {dec_inv_in P2_buf {P2_inv}}
    foreach {high low} {5 4 3 2} {
        for {set code 0} {$code < 4} {incr code} {
            set inputs [list [coire::decoder_literal $low [expr {$code & 1}]] \
                [coire::decoder_literal $high [expr {$code >> 1}]]]
            lappend gates [list dec_nand2_line B$high${low}_${code}_n $inputs]
            lappend gates [list dec_inv_line B$high${low}_$code [list B$high${low}_${code}_n]]
        }
    }
    foreach phase {3 4} {
        for {set code 0} {$code < 4} {incr code} {
            set inputs [list [coire::decoder_literal 6 [expr {$code & 1}]] \
                [coire::decoder_literal 7 [expr {$code >> 1}]] P$phase]
            lappend gates [list dec_nand3_line P${phase}_B76_${code}_n $inputs]
            lappend gates [list dec_inv_line P${phase}_B76_$code [list P${phase}_B76_${code}_n]]
        }
    }
    lappend gates {dec_nand3_line S1_n {P2_inv P3_inv P4_inv}}
    lappend gates {dec_inv_line S1 {S1_n}}
    for {set code 0} {$code < 4} {incr code} {
        set inputs [list [coire::decoder_literal 6 [expr {$code & 1}]] \
            [coire::decoder_literal 7 [expr {$code >> 1}]] P2_buf]
        lappend gates [list dec_nand3_line S2_${code}_n $inputs]
        lappend gates [list dec_inv_line S2_$code [list S2_${code}_n]]
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend gates [list dec_nand2 S3_${code}_n [list B54_[expr {$code & 3}] P3_B76_[expr {$code >> 2}]]]
        lappend gates [list dec_inv_out S3_$code [list S3_${code}_n]]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend gates [list dec_nand3 S4_${code}_n \
            [list B32_[expr {$code & 3}] B54_[expr {($code >> 2) & 3}] P4_B76_[expr {$code >> 4}]]]
        lappend gates [list dec_inv_out S4_$code [list S4_${code}_n]]
    }
    return $gates
}

# Tap-pair columns that an output serves. A cycle-4 output serves its own
# pair, cycle 3 code c pairs 4c and 4c + 2, cycle 2 code c pairs 16c + 3 and
# 16c + 11, and cycle 1 pairs 15 and 47 (taps 32 and 96).
proc coire::decoder_served {output} {
    if {[regexp {^S4_(\d+)$} $output -> code]} {
        return [list $code]
    }
    if {[regexp {^S3_(\d+)$} $output -> code]} {
        return [list [expr {4 * $code}] [expr {4 * $code + 2}]]
    }
    if {[regexp {^S2_(\d+)$} $output -> code]} {
        return [list [expr {16 * $code + 3}] [expr {16 * $code + 11}]]
    }
    if {$output eq "S1"} {
        return {15 47}
    }
    error "tap_decoder: $output is not an output"
}

# FLOORPLAN
# A cycle-4 slice sits in row 1 over its own pair, and a cycle-3 slice beside
# it midway between its two pairs, so that every predecoded line has its loads
# in row 1 and one track. The input inverters, the line drivers and the
# idle and cycle-2 outputs are packed into the free columns of row 0 from
# the left end, where the inputs come in, so that the inputs and literals
# stay short. A line costs the same from either end, because its resistance
# is small beside its driver's.
proc coire::decoder_floor {geometry gates pitch} {
    variable decoder_columns
    set placed {}
    set rest {}
    set slices {}
    foreach gate $gates {
        lassign $gate cell output
        if {[regexp {^S([34])_(\d+)(_n)?$} $output -> cycle code inverted]} {
            lappend slices [list $cycle $code $inverted $gate]
        } else {
            lappend rest $gate
        }
    }
    set ends {}
    foreach slice [lsort -integer -decreasing -index 0 $slices] {
        lassign $slice cycle code inverted gate
        lassign $gate cell output
        set column [expr {$cycle == 4 ? $code : 4 * $code + 1}]
        set x [expr {[dict exists $ends $column] ? [dict get $ends $column] : $column * $pitch + 0.3}]
        # The NAND sits at the column's end and its inverter after it
        if {$inverted eq ""} {
            set nand [lindex [lsearch -inline -index 1 $gates ${output}_n] 0]
            set x [expr {$x + [dict get $geometry $nand width]}]
            dict set ends $column [expr {$x + [dict get $geometry $cell width]}]
        }
        lappend placed [list x$output $cell 1 $x $output]
    }
    dict for {column end} $ends {
        if {$end > ($column + 1) * $pitch - 1.0} {
            error "tap_decoder: the slices of column $column do not fit in a pitch of $pitch um"
        }
    }

    # PREDECODE
    set room [expr {$pitch - 1.2}]
    set column 0
    set x 0
    foreach gate $rest {
        lassign $gate cell output
        set width [dict get $geometry $cell width]
        if {$width > $room} {
            error "tap_decoder: $cell is too wide for a column of $pitch um"
        }
        while {$x + $width > $room} {
            incr column
            set x 0
        }
        if {$column >= $decoder_columns} {
            error "tap_decoder: the predecode does not fit in row 0"
        }
        lappend placed [list x$output $cell 0 [expr {$column * $pitch + 0.3 + $x}] $output]
        set x [expr {$x + $width}]
    }
    if {[llength $placed] != [llength $gates]} {
        error "tap_decoder: placed [llength $placed] of [llength $gates] gates"
    }
    return $placed
}

# TERMINALS
# Every net gets its pins in row 0 (lower), in row 1 (upper), the columns
# where it must reach the top edge, whether it enters at the left edge, and
# the straight outputs that run from a row-1 pin to the top edge.
proc coire::decoder_terminals {geometry placed} {
    set nets {}
    set lowest {}
    foreach entry $placed {
        lassign $entry instance cell row x output
        set gate_geometry [dict get $geometry $cell]
        foreach {name point} [dict get $gate_geometry pins] {
            set y [lindex $point 1]
            foreach net [list $output [regsub {_n$} $output ""]_n] {
                if {![dict exists $lowest $net] || $y < [dict get $lowest $net]} {
                    dict set lowest $net $y
                }
            }
        }
        set names {A B C}
        set inputs [coire::decoder_inputs $output]
        foreach input $inputs name [lrange $names 0 [expr {[llength $inputs] - 1}]] {
            lassign [dict get $gate_geometry pins $name] px py
            dict lappend nets $input [list $row [expr {$x + $px}] $py]
        }
        lassign [dict get $gate_geometry pins Y] px py
        dict lappend nets $output [list $row [expr {$x + $px}] $py]
    }
    set result {}
    dict for {net pins} $nets {
        set record [dict create lower {} upper {} tops {} direct {} left 0 local {}]
        foreach pin $pins {
            lassign $pin row x y
            dict lappend record [expr {$row == 0 ? "lower" : "upper"}] [list $x $y]
        }
        # A slice's NAND output meets its driver's input in the row, on a met2
        # jog below every pin of the two cells, and not in the channel.
        if {[regexp {^S[34]_\d+_n$} $net]} {
            dict set record local [list [dict get $record upper] [expr {[dict get $lowest $net] - 0.5}]]
            dict set record upper {}
        }
        if {[regexp {^(P[234]|B[765432])$} $net]} {
            dict set record left 1
        }
        if {[regexp {^S[1234](_\d+)?$} $net]} {
            set served [coire::decoder_served $net]
            if {[string match S4_* $net]} {
                # The driver's own output pin runs straight to the top edge
                dict set record direct [dict get $record upper]
                dict set record upper {}
            } else {
                dict set record tops $served
            }
        }
        dict set result $net $record
    }
    return $result
}

# Inputs of the gate that drives an output, from the gate list
proc coire::decoder_inputs {output} {
    variable decoder_inputs
    if {![info exists decoder_inputs]} {
        foreach gate [coire::decoder_gates] {
            dict set decoder_inputs [lindex $gate 1] [lindex $gate 2]
        }
    }
    return [dict get $decoder_inputs $output]
}

# ROUTING
# Channels hold met3 tracks, one net a track over its span, packed by the left
# edge. Every pin is joined to its track by a met2 line straight up. A net with
# pins in both rows climbs through a free slot beside a row-1 slice (a riser),
# and an output that must reach the top edge at another column drops from its
# upper track through a free slot there.
proc coire::decoder_route {nets placed geometry height pitch} {
    variable decoder_columns
    variable track_pitches
    variable slot_pitch
    lassign $track_pitches lower_pitch upper_pitch
    set left_edge -7.0

    # SLOTS
    set lower_pins {}
    dict for {net record} $nets {
        foreach pin [dict get $record lower] {
            lappend lower_pins [lindex $pin 0]
        }
    }
    # A column's slots start past its row-1 cells
    set row_end {}
    foreach entry $placed {
        lassign $entry instance cell row x
        if {$row == 1} {
            set column [expr {int($x / $pitch)}]
            set end [expr {$x + [dict get $geometry $cell width] - $column * $pitch}]
            if {![dict exists $row_end $column] || $end > [dict get $row_end $column]} {
                dict set row_end $column $end
            }
        }
    }
    set slots {}
    for {set column 0} {$column < $decoder_columns} {incr column} {
        set list {}
        set start [expr {[dict exists $row_end $column] ? [dict get $row_end $column] + 0.6 : 0.6}]
        for {set x [expr {$column * $pitch + $start}]} {$x <= ($column + 1) * $pitch - 0.4} \
                {set x [expr {$x + $slot_pitch}]} {
            lappend list [expr {round($x * 200) / 200.0}]
        }
        dict set slots $column $list
    }
    set taken {}

    # RISERS AND DROPS
    set routes {}
    foreach net [lsort -dictionary [dict keys $nets]] {
        set record [dict get $nets $net]
        set lower [dict get $record lower]
        set upper [dict get $record upper]
        set tops [dict get $record tops]
        set left [dict get $record left]
        set riser ""
        if {([llength $lower] || $left) && ([llength $upper] || [llength $tops])} {
            set start [expr {[llength $lower] ? int([lindex $lower 0 0] / $pitch) : 0}]
            set riser [coire::decoder_slot $slots taken $start $lower_pins]
        }
        set drops {}
        foreach column $tops {
            lappend drops [coire::decoder_slot $slots taken $column {}]
        }
        set lower_points {}
        foreach pin $lower {
            lappend lower_points [lindex $pin 0]
        }
        if {$left} {lappend lower_points $left_edge}
        if {$riser ne ""} {lappend lower_points $riser}
        set upper_points $drops
        foreach pin $upper {
            lappend upper_points [lindex $pin 0]
        }
        if {$riser ne ""} {lappend upper_points $riser}
        if {[llength $lower_points] == 1 || [llength $upper_points] == 1} {
            error "tap_decoder: net $net has a single point in a channel"
        }
        dict set routes $net [dict create record $record riser $riser drops $drops \
            lower_span [coire::decoder_span $lower_points] upper_span [coire::decoder_span $upper_points]]
    }

    # TRACKS
    set lower_tracks [coire::decoder_tracks $routes lower_span]
    set upper_tracks [coire::decoder_tracks $routes upper_span]
    set lower_count [expr {[lindex [lsort -integer -decreasing [concat -1 [dict values $lower_tracks]]] 0] + 1}]
    set upper_count [expr {[lindex [lsort -integer -decreasing [concat -1 [dict values $upper_tracks]]] 0] + 1}]
    set margin 0.6
    set lower_height [expr {$lower_count * $lower_pitch + 2 * $margin}]
    set upper_height [expr {$upper_count * $upper_pitch + 2 * $margin}]
    set rows [list 0 [expr {$height + $lower_height}]]
    set lower_base [expr {$height + $margin}]
    set upper_base [expr {2 * $height + $lower_height + $margin}]
    set top [expr {2 * $height + $lower_height + $upper_height}]
    set out [expr {$top + 2.4}]

    # SEGMENTS
    # A vertical is {net x y1 y2 via1-ends via2-ends}
    set tracks {}
    set verticals {}
    set jogs {}
    set ports {}
    dict for {net route} $routes {
        set record [dict get $route record]
        set lower_y ""
        set upper_y ""
        if {[dict exists $lower_tracks $net]} {
            set lower_y [expr {$lower_base + ([dict get $lower_tracks $net] + 0.5) * $lower_pitch}]
            lappend tracks [list $net {*}[dict get $route lower_span] $lower_y]
        }
        if {[dict exists $upper_tracks $net]} {
            set upper_y [expr {$upper_base + ([dict get $upper_tracks $net] + 0.5) * $upper_pitch}]
            lappend tracks [list $net {*}[dict get $route upper_span] $upper_y]
        }
        foreach pin [dict get $record lower] {
            lassign $pin x y
            lappend verticals [list $net $x $y $lower_y {1 0} {0 1}]
        }
        foreach pin [dict get $record upper] {
            lassign $pin x y
            lappend verticals [list $net $x [expr {[lindex $rows 1] + $y}] $upper_y {1 0} {0 1}]
        }
        if {[dict get $record local] ne ""} {
            lassign [dict get $record local] pins jog
            set jog [expr {[lindex $rows 1] + $jog}]
            foreach pin $pins {
                lassign $pin x y
                lappend verticals [list $net $x [expr {[lindex $rows 1] + $y}] $jog {1 0} {0 0}]
            }
            lappend jogs [list $net [lindex $pins 0 0] [lindex $pins 1 0] $jog]
        }
        foreach pin [dict get $record direct] {
            lassign $pin x y
            lappend verticals [list $net $x [expr {[lindex $rows 1] + $y}] $out {1 0} {0 0}]
            dict set ports $net [list metal2 $x $out]
        }
        if {[dict get $route riser] ne ""} {
            lappend verticals [list $net [dict get $route riser] $lower_y $upper_y {0 0} {1 1}]
        }
        foreach x [dict get $route drops] {
            lappend verticals [list $net $x $upper_y $out {0 0} {1 0}]
            if {![dict exists $ports $net]} {
                dict set ports $net [list metal2 $x $out]
            }
        }
        if {[dict get $record left]} {
            dict set ports $net [list metal3 $left_edge $lower_y]
        }
    }
    coire::decoder_clearance $verticals $jogs
    return [dict create rows $rows top $top out $out left $left_edge \
        tracks $tracks verticals $verticals jogs $jogs ports $ports]
}

# The next free slot in a column, then in its neighbours outwards. A riser
# also keeps clear of every row-0 pin, whose line climbs the channel below.
proc coire::decoder_slot {slots takenName column avoid} {
    upvar $takenName taken
    variable decoder_columns
    for {set step 0} {$step < $decoder_columns} {incr step} {
        foreach candidate [list [expr {$column + $step}] [expr {$column - $step}]] {
            if {$candidate < 0 || $candidate >= $decoder_columns} continue
            foreach x [dict get $slots $candidate] {
                if {[dict exists $taken $x]} continue
                set clear 1
                foreach pin $avoid {
                    if {abs($pin - $x) < 0.46} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    dict set taken $x 1
                    return $x
                }
            }
        }
    }
    error "tap_decoder: no free slot near column $column"
}

proc coire::decoder_span {points} {
    set sorted [lsort -real $points]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Left-edge packing: nets sorted by their left end, each on the lowest track
# whose last span ends at least a gap before it.
proc coire::decoder_tracks {routes key} {
    set spans {}
    dict for {net route} $routes {
        lassign [dict get $route $key] low high
        if {$low ne ""} {
            lappend spans [list $net $low $high]
        }
    }
    set ends {}
    set assigned {}
    foreach span [lsort -real -index 1 [lsort -dictionary -index 0 $spans]] {
        lassign $span net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 1.2} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set assigned $net $track
    }
    return $assigned
}

# Two met2 lines of different nets must stay 0.46 um apart where they overlap
# in height, which is the pitch of the free slots.
proc coire::decoder_clearance {verticals jogs} {
    foreach jog $jogs {
        lassign $jog net x1 x2 y
        foreach vertical $verticals {
            lassign $vertical other x y1 y2
            if {$other ne $net && $x > min($x1, $x2) - 0.46 && $x < max($x1, $x2) + 0.46
                    && min($y1, $y2) < $y + 0.46 && max($y1, $y2) > $y - 0.46} {
                error [format "tap_decoder: the jog of %s crosses %s at x = %.3f" $net $other $x]
            }
        }
    }
    coire::met2_clearance tap_decoder $verticals
}

# DRAWING
proc coire::decoder_draw {routing} {
    foreach jog [dict get $routing jogs] {
        lassign $jog net x1 x2 y
        coire::rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
    }
    foreach track [dict get $routing tracks] {
        lassign $track net low high y
        coire::rect metal3 [expr {$low - 0.3}] [expr {$y - 0.21}] [expr {$high + 0.3}] [expr {$y + 0.21}]
    }
    foreach vertical [dict get $routing verticals] {
        lassign $vertical net x y1 y2 via1_ends via2_ends
        set ends [list $y1 $y2]
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        coire::rect metal2 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]
        foreach y $ends via1 $via1_ends via2 $via2_ends {
            if {$via1} {
                coire::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            if {$via2} {
                coire::rect metal2 [expr {$x - 0.18}] [expr {$y - 0.225}] [expr {$x + 0.18}] [expr {$y + 0.225}]
                coire::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
        }
    }
}

# Rails of both rows, straps at both ends, the substrate ring and the ports.
# VSSD rails run on into the ring, which taps only the substrate; the VDDD
# rails stop short of it.
proc coire::decoder_power {routing height pitch} {
    variable decoder_columns
    set rows [dict get $routing rows]
    set top [dict get $routing top]
    set right [expr {$decoder_columns * $pitch}]
    set ring_left -5.0
    set ring_right [expr {$right + 5.0}]
    set ring_bottom -1.5
    set ring_top [expr {$top + 1.0}]

    # RAILS
    foreach base $rows {
        coire::rect metal1 [expr {$ring_left - 0.6}] $base [expr {$ring_right + 0.6}] [expr {$base + 0.48}]
        coire::rect metal1 -2.4 [expr {$base + $height - 0.48}] [expr {$right + 2.4}] [expr {$base + $height}]
    }

    # STRAPS
    set low [lindex $rows 0]
    set high [expr {[lindex $rows 1] + $height}]
    foreach {net x1 x2} [list VDDD -2.4 -1.4 VDDD [expr {$right + 1.4}] [expr {$right + 2.4}] \
            VSSD -4.0 -3.0 VSSD [expr {$right + 3.0}] [expr {$right + 4.0}]] {
        coire::rect metal2 $x1 $low $x2 $high
        foreach base $rows {
            set y [expr {$net eq "VSSD" ? $base + 0.24 : $base + $height - 0.24}]
            coire::rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
        }
    }

    # RING
    set half_w [expr {($ring_right - $ring_left) / 2.0}]
    set half_h [expr {($ring_top - $ring_bottom) / 2.0}]
    set centre_x [expr {($ring_right + $ring_left) / 2.0}]
    set centre_y [expr {($ring_top + $ring_bottom) / 2.0}]
    coire::tap_ring psd psc $half_w $half_h 0.6 $centre_x $centre_y

    # PORTS
    set index 0
    foreach pin [coire::decoder_pins] {
        incr index
        switch -- $pin {
            VDDD {coire::pin VDDD metal2 $index -2.4 [expr {$low + 1}] -1.4 [expr {$low + 2}]}
            VSSD {coire::pin VSSD metal2 $index -4.0 [expr {$low + 1}] -3.0 [expr {$low + 2}]}
            default {
                lassign [dict get $routing ports $pin] layer x y
                if {$layer eq "metal3"} {
                    coire::pin $pin metal3 $index [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
                } else {
                    coire::pin $pin metal2 $index [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                }
            }
        }
    }
}

proc coire::decoder_pins {} {
    set pins {P2 P3 P4 B7 B6 B5 B4 B3 B2 VDDD VSSD S1}
    foreach {cycle count} {2 4 3 16 4 64} {
        for {set code 0} {$code < $count} {incr code} {
            lappend pins S${cycle}_$code
        }
    }
    return $pins
}
