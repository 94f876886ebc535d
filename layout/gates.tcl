namespace eval coire {
    variable gate_design [file join [file dirname [file normalize [info script]]] .. design decoder.tcl]
    variable gate_cells
    array set gate_cells {}

    # Inputs in column order from left to right, and the row that holds the
    # series stack. A stack runs from its rail at the left to Y at the right,
    # so the last input (A) drives the device next to Y.
    variable gate_topology {
        dec_inv_in    {inputs A       series none}
        dec_inv_line  {inputs A       series none}
        dec_inv_out   {inputs A       series none}
        dec_nand2     {inputs {B A}   series nfet}
        dec_nand3     {inputs {C B A} series nfet}
        dec_nand2_line {inputs {B A}  series nfet}
        dec_nand3_line {inputs {C B A} series nfet}
        dec_nor2      {inputs {B A}   series pfet}
        dec_nor2_line {inputs {B A}   series pfet}
    }

    # Frame shared by every gate cell, in um. The n-well starts 0.34 um above
    # the tallest nfet and 0.96 um below the tallest pfet, which leaves room
    # for the input contacts and the Y bar between the gate pads, and keeps
    # the n-well of every pfet above the common edge.
    variable gate_frame {
        height 10.1
        nfet_bottom 0.95
        pfet_top 9.05
        well 4.49
        nfet_most 3.2
        pfet_most 3.6
    }
}

proc coire::dec_inv_in {parameters} {return [coire::gate_cell dec_inv_in $parameters]}
proc coire::dec_inv_line {parameters} {return [coire::gate_cell dec_inv_line $parameters]}
proc coire::dec_inv_out {parameters} {return [coire::gate_cell dec_inv_out $parameters]}
proc coire::dec_nand2 {parameters} {return [coire::gate_cell dec_nand2 $parameters]}
proc coire::dec_nand3 {parameters} {return [coire::gate_cell dec_nand3 $parameters]}
proc coire::dec_nand2_line {parameters} {return [coire::gate_cell dec_nand2_line $parameters]}
proc coire::dec_nand3_line {parameters} {return [coire::gate_cell dec_nand3_line $parameters]}
proc coire::dec_nor2 {parameters} {return [coire::gate_cell dec_nor2 $parameters]}
proc coire::dec_nor2_line {parameters} {return [coire::gate_cell dec_nor2_line $parameters]}

# With the design's sizes a cell takes the schematic's name. Other sizes add
# all five to it, for example dec_nand3_n4_nf2_p1p5_pf1_l0p15.
proc coire::gate_cell {cell parameters} {
    variable gate_cells
    set p [coire::gate_parameters $cell $parameters]
    set layout [coire::gate_layout $cell $p]

    set name $cell
    set design [coire::gate_sizes $cell]
    foreach key {nfet_width nfet_fingers pfet_width pfet_fingers length} {
        if {abs([dict get $p $key] - [dict get $design $key]) > 1e-9} {
            set name [coire::cell_name $cell n [dict get $p nfet_width] nf [dict get $p nfet_fingers] \
                p [dict get $p pfet_width] pf [dict get $p pfet_fingers] l [dict get $p length]]
            break
        }
    }
    # Recorded before the cell is looked up, so that a cell found already
    # built still answers coire::gate_geometry
    set gate_cells($name) [dict create width [dict get $layout width] \
        height [dict get $layout height] pins [dict get $layout pins]]
    if {![coire::new_cell $name]} {
        return $name
    }
    coire::gate_draw $layout
    coire::finish
    return $name
}

# Width, height and via1 landing points {x y} of the inputs and Y
proc coire::gate_geometry {cell} {
    variable gate_cells
    if {![info exists gate_cells($cell)]} {
        error "gate_geometry: '$cell' was not built by a gate generator in this session"
    }
    return $gate_cells($cell)
}

# PARAMETERS

# The design file is read at call time, so that the other generators still
# load without it.
proc coire::gate_sizes {cell} {
    variable gate_design
    if {![file isfile $gate_design]} {
        error "$cell: design file $gate_design is missing"
    }
    set file [open $gate_design]
    set text [read $file]
    close $file
    set reader [interp create -safe]
    set failed [catch {$reader eval $text; $reader eval {set decoder}} decoder]
    interp delete $reader
    if {$failed} {
        error "$cell: design file $gate_design does not read: $decoder"
    }
    foreach key [list length [list cells $cell nfet] [list cells $cell pfet]] {
        if {[catch {dict get $decoder {*}$key}]} {
            error "$cell: design file $gate_design gives no [lindex $key end] for $cell"
        }
    }
    lassign [dict get $decoder cells $cell nfet] nfet_width nfet_fingers
    lassign [dict get $decoder cells $cell pfet] pfet_width pfet_fingers
    return [dict create kit sky130A nfet_width $nfet_width nfet_fingers $nfet_fingers \
        pfet_width $pfet_width pfet_fingers $pfet_fingers length [dict get $decoder length]]
}

proc coire::gate_parameters {cell parameters} {
    variable gate_frame
    set p [coire::merge $cell [coire::gate_sizes $cell] $parameters]
    coire::require_kit $cell [dict get $p kit]
    foreach type {nfet pfet} {
        set fingers [coire::integer $cell ${type}_fingers [dict get $p ${type}_fingers] 1 8]
        dict set p ${type}_fingers $fingers
        set most [dict get $gate_frame ${type}_most]
        set width [coire::number $cell ${type}_width [dict get $p ${type}_width] 0.42 [expr {8 * $most}]]
        set finger [expr {double($width) / $fingers}]
        coire::gate_grid $cell ${type}_width $width $finger
        if {$finger < 0.42 - 1e-9} {
            error "$cell: parameter '${type}_width' = $width gives fingers of [coire::trim $finger] um,\
                below the 0.42 um minimum"
        }
        if {$finger > $most + 1e-9} {
            error "$cell: parameter '${type}_width' = $width gives fingers of [coire::trim $finger] um,\
                more than the $most um that the cell height holds"
        }
    }
    set length [coire::number $cell length [dict get $p length] 0.15 0.5]
    coire::gate_grid $cell length $length $length
    return $p
}

# The kit generator centres each finger on its own origin, so that a finger
# width or a length on an odd multiple of 5 nm comes out 5 nm larger. Both
# are held to the 0.01 um grid.
proc coire::gate_grid {cell key value size} {
    set steps [expr {$size / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$cell: parameter '$key' = $value gives [coire::trim $size] um per finger,\
            off the 0.01 um grid that the kit draws exactly"
    }
}

# LAYOUT

proc coire::snapped {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Strip pitch of the kit device. With more than one finger the generator
# stretches the gate to 0.185 um for its spacing, which Magic rounds to 0.19.
proc coire::gate_pitch {length fingers} {
    if {$fingers > 1 && $length < 0.19} {
        return 0.48
    }
    return [expr {$length + 0.29}]
}

# Everything that the drawing and the geometry query need, in cell
# coordinates. Each input has a column with its nfet on the bottom row and
# its pfet on the top one. Every source or drain strip of a device is a
# vertical li line on one net: the rail, Y or a middle node of the stack
# (mid1 next to Y, then mid2).
proc coire::gate_layout {cell p} {
    variable gate_topology
    variable gate_frame
    set inputs [dict get $gate_topology $cell inputs]
    set series [dict get $gate_topology $cell series]
    set length [dict get $p length]
    set count [llength $inputs]

    foreach type {nfet pfet} {
        set fingers($type) [dict get $p ${type}_fingers]
        set finger($type) [expr {[dict get $p ${type}_width] / double($fingers($type))}]
        set pitch($type) [coire::gate_pitch $length $fingers($type)]
        set span($type) [coire::snapped [expr {$fingers($type) * $pitch($type) + 0.29}]]
    }
    set bottom(nfet) [dict get $gate_frame nfet_bottom]
    set top(nfet) [coire::snapped [expr {$bottom(nfet) + $finger(nfet)}]]
    set top(pfet) [dict get $gate_frame pfet_top]
    set bottom(pfet) [coire::snapped [expr {$top(pfet) - $finger(pfet)}]]

    # COLUMNS
    # The 0.3 um margin keeps every device shape at least 0.28 um inside the
    # cell edges, the gate contacts overhanging a diffusion by 0.02 um.
    set margin 0.3
    set column [expr {max($span(nfet), $span(pfet))}]
    set width [coire::snapped [expr {2 * $margin + $count * $column + ($count - 1) * 0.34}]]

    # DEVICES
    set devices {}
    foreach type {nfet pfet} {
        set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        for {set index 0} {$index < $count} {incr index} {
            set near $rail
            set far Y
            if {$type eq $series} {
                if {$index > 0} {set near mid[expr {$count - $index}]}
                if {$index < $count - 1} {set far mid[expr {$count - $index - 1}]}
            }
            set centre [coire::snapped [expr {$margin + $column / 2.0 + $index * ($column + 0.34)}]]
            set first [expr {$centre - $span($type) / 2.0 + 0.145}]
            set strips {}
            set gates {}
            for {set strip 0} {$strip <= $fingers($type)} {incr strip} {
                set x [coire::snapped [expr {$first + $strip * $pitch($type)}]]
                lappend strips [list $x [expr {$strip % 2 ? $far : $near}]]
                if {$strip < $fingers($type)} {
                    lappend gates [coire::snapped [expr {$x + $pitch($type) / 2.0}]]
                }
            }
            set input [lindex $inputs $index]
            lappend devices [dict create name M[string toupper [string index $type 0]]$input \
                type $type input $input centre $centre strips $strips gates $gates]
        }
    }

    # MIDDLE NODES
    # Facing strips of two stacked devices on one node are joined in li. A
    # node still in more than one piece gets a met1 bar across the fingers,
    # each bar at a depth of its own below the rail's contacts and above
    # Y's, with 0.14 um between them.
    set bridges {}
    foreach type {nfet pfet} {
        set pieces {}
        set previous ""
        foreach device $devices {
            if {[dict get $device type] ne $type} continue
            foreach strip [dict get $device strips] {
                if {[string match mid* [lindex $strip 1]]} {
                    dict incr pieces [lindex $strip 1]
                }
            }
            set next [lindex [dict get $device strips] 0]
            if {[string match mid* [lindex $next 1]] && [lindex $previous 1] eq [lindex $next 1]} {
                lappend bridges [list $type [lindex $previous 0] [lindex $next 0]]
                dict incr pieces [lindex $next 1] -1
            }
            set previous [lindex [dict get $device strips] end]
        }
        set nets {}
        dict for {net number} $pieces {
            if {$number > 1} {lappend nets $net}
        }
        set bars($type) {}
        if {$nets eq ""} continue
        set room [expr {$finger($type) - 0.86}]
        set need [expr {[llength $nets] * 0.37 - 0.14}]
        if {$need > $room + 1e-9} {
            error "$cell: parameter '${type}_width' gives fingers of [coire::trim $finger($type)] um,\
                too narrow for the met1 bars that join the stacked fingers (at least\
                [coire::trim [expr {$need + 0.86}]] um)"
        }
        set depth [expr {0.43 + floor(($room - $need) / 0.01 + 1e-6) * 0.005}]
        foreach net [lsort $nets] {
            lappend bars($type) $net [coire::snapped $depth]
            set depth [expr {$depth + 0.37}]
        }
    }

    # INPUT CONTACTS
    # Each input is contacted in its own column above the nfet, over a strip
    # that is not Y, 0.4 um clear of the nfet's Y straps that rise past.
    set risers {}
    foreach device $devices {
        foreach strip [dict get $device strips] {
            if {[dict get $device type] eq "nfet" && [lindex $strip 1] eq "Y"} {
                lappend risers [lindex $strip 0]
            }
        }
    }
    set contact_y [coire::snapped [expr {$top(nfet) + 0.62}]]
    set landings {}
    foreach device $devices {
        if {[dict get $device type] ne "nfet"} continue
        set found ""
        foreach strip [dict get $device strips] {
            lassign $strip x net
            set clear [expr {$net ne "Y"}]
            foreach riser $risers {
                if {abs($x - $riser) < 0.4 - 1e-9} {set clear 0}
            }
            foreach other $landings {
                if {abs($x - $other) < 0.48 - 1e-9} {set clear 0}
            }
            if {$clear} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "$cell: no room for the contact of input [dict get $device input]"
        }
        lappend landings $found
        set contact([dict get $device input]) $found
    }

    # OUTPUT
    # The Y bar runs above the input contacts and below the pfets. Its
    # landing is taken from the strips, the points between two inputs and
    # the points just beyond them, 0.48 um in x from every input's landing
    # and as near the middle of the bar as can be.
    set y_low [coire::snapped [expr {$contact_y + 0.3}]]
    set y_high [coire::snapped [expr {$y_low + 0.32}]]
    set outputs {}
    foreach device $devices {
        foreach strip [dict get $device strips] {
            if {[lindex $strip 1] eq "Y"} {
                lappend outputs [lindex $strip 0]
            }
        }
    }
    set outputs [lsort -real $outputs]
    set bar_left [expr {[lindex $outputs 0] - 0.115}]
    set bar_right [expr {[lindex $outputs end] + 0.115}]
    set landings [lsort -real $landings]
    set candidates $outputs
    foreach a [lrange $landings 0 end-1] b [lrange $landings 1 end] {
        lappend candidates [coire::snapped [expr {($a + $b) / 2.0}]]
    }
    lappend candidates [coire::snapped [expr {[lindex $landings 0] - 0.48}]] \
        [coire::snapped [expr {[lindex $landings end] + 0.48}]]
    set middle [expr {($bar_left + $bar_right) / 2.0}]
    set output ""
    foreach x $candidates {
        set clear [expr {$x >= $margin + 0.045 && $x <= $width - $margin - 0.045}]
        foreach other $landings {
            if {abs($x - $other) < 0.48 - 1e-9} {set clear 0}
        }
        if {$clear && ($output eq "" || abs($x - $middle) < abs($output - $middle))} {
            set output $x
        }
    }
    if {$output eq ""} {
        error "$cell: no room for the landing of Y"
    }

    set pins {}
    foreach input {A B C} {
        if {[info exists contact($input)]} {
            dict set pins $input [list $contact($input) $contact_y]
        }
    }
    dict set pins Y [list $output [coire::snapped [expr {($y_low + $y_high) / 2.0}]]]
    foreach type {nfet pfet} {
        dict set rows $type [dict create type $type finger $finger($type) fingers $fingers($type) \
            bottom $bottom($type) top $top($type) bars $bars($type)]
    }
    return [dict create width $width height [dict get $gate_frame height] length $length \
        well [dict get $gate_frame well] rows $rows devices $devices bridges $bridges pins $pins \
        output [list [coire::snapped [expr {min($bar_left, $output - 0.145)}]] $y_low \
            [coire::snapped [expr {max($bar_right, $output + 0.145)}]] $y_high]]
}

# Turns a band given as depths from the rail end of a row into y
proc coire::gate_band {row near far} {
    if {[dict get $row type] eq "nfet"} {
        return [list [expr {[dict get $row bottom] + $near}] [expr {[dict get $row bottom] + $far}]]
    }
    return [list [expr {[dict get $row top] - $far}] [expr {[dict get $row top] - $near}]]
}

# DRAWING

proc coire::gate_draw {layout} {
    set width [dict get $layout width]
    set height [dict get $layout height]
    set length [dict get $layout length]
    set rows [dict get $layout rows]
    set pins [dict get $layout pins]
    set nfet [dict get $rows nfet]
    set pfet [dict get $rows pfet]

    # DEVICES
    foreach device [dict get $layout devices] {
        set row [dict get $rows [dict get $device type]]
        set x [dict get $device centre]
        set y [expr {([dict get $row bottom] + [dict get $row top]) / 2.0}]
        coire::device [dict get $device name] sky130_fd_pr__[dict get $device type]_01v8 \
            w [dict get $row finger] l $length nf [dict get $row fingers] \
            guard 0 viasrc 0 viadrn 0 viagate 0
        select cell [dict get $device name]
        lassign [box values] llx lly
        move to [expr {$llx + round($x * 200)}]i [expr {$lly + round($y * 200)}]i
        select clear
    }

    # RAILS, TAPS AND WELL
    # The p+ row runs to both edges. The n+ row stays 0.18 um inside the
    # n-well's edges. Contact rows stop 0.3 um short of the cell edges, so
    # that the cuts of abutted cells keep their spacing.
    coire::rect metal1 0 0 $width 0.48
    coire::rect metal1 0 [expr {$height - 0.48}] $width $height
    coire::rect psd 0 0.065 $width 0.335
    coire::rect locali 0 0.065 $width 0.335
    coire::rect psc 0.3 0.115 [expr {$width - 0.3}] 0.285
    coire::rect mcon 0.3 0.115 [expr {$width - 0.3}] 0.285
    coire::rect nwell 0 [dict get $layout well] $width $height
    coire::rect nsd 0.18 [expr {$height - 0.45}] [expr {$width - 0.18}] [expr {$height - 0.18}]
    coire::rect locali 0.18 [expr {$height - 0.45}] [expr {$width - 0.18}] [expr {$height - 0.18}]
    coire::rect nsc 0.3 [expr {$height - 0.4}] [expr {$width - 0.3}] [expr {$height - 0.23}]
    coire::rect mcon 0.3 [expr {$height - 0.4}] [expr {$width - 0.3}] [expr {$height - 0.23}]

    # GATES
    # The kit contacts the fingers at the top and the bottom in turn, so a
    # poly bar over the pads on the nfet's top and on the pfet's bottom joins
    # every finger. A 0.33 um poly column joins the two bars through the
    # input contact.
    set pad_half [expr {max($length, 0.33) / 2.0}]
    foreach device [dict get $layout devices] {
        lassign [dict get $pins [dict get $device input]] x
        set gates [dict get $device gates]
        set left [expr {min([lindex $gates 0] - $pad_half, $x - 0.165)}]
        set right [expr {max([lindex $gates end] + $pad_half, $x + 0.165)}]
        if {[dict get $device type] eq "nfet"} {
            coire::rect poly $left [expr {[dict get $nfet top] + 0.11}] $right [expr {[dict get $nfet top] + 0.44}]
        } else {
            coire::rect poly $left [expr {[dict get $pfet bottom] - 0.485}] $right [expr {[dict get $pfet bottom] - 0.11}]
        }
    }
    dict for {pin point} $pins {
        if {$pin eq "Y"} continue
        lassign $point x y
        coire::rect poly [expr {$x - 0.165}] [expr {[dict get $nfet top] + 0.11}] \
            [expr {$x + 0.165}] [expr {[dict get $pfet bottom] - 0.11}]
        coire::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        coire::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
        coire::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        coire::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # OUTPUT BAR
    lassign [dict get $layout output] bar_left y_low bar_right y_high
    coire::rect metal1 $bar_left $y_low $bar_right $y_high

    # MIDDLE NODES
    foreach bridge [dict get $layout bridges] {
        lassign $bridge type x1 x2
        set row [dict get $rows $type]
        coire::rect locali [expr {$x1 - 0.085}] [expr {[dict get $row bottom] + 0.06}] \
            [expr {$x2 + 0.085}] [expr {[dict get $row top] - 0.06}]
    }
    foreach type {nfet pfet} {
        set row [dict get $rows $type]
        dict for {net depth} [dict get $row bars] {
            set xs {}
            foreach device [dict get $layout devices] {
                foreach strip [dict get $device strips] {
                    if {[dict get $device type] eq $type && [lindex $strip 1] eq $net} {
                        lappend xs [lindex $strip 0]
                    }
                }
            }
            lassign [coire::gate_band $row $depth [expr {$depth + 0.23}]] y1 y2
            coire::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] $y1 \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] $y2
        }
    }

    # STRAPS
    # Rail strips are contacted from the rail end and Y strips from the
    # other end, each as far as 0.14 um short of any middle-node bar.
    foreach device [dict get $layout devices] {
        set row [dict get $rows [dict get $device type]]
        set depth [dict get $row finger]
        set bars [dict get $row bars]
        set rail_end $depth
        set y_start 0
        if {$bars ne ""} {
            set rail_end [expr {[lindex $bars 1] - 0.14}]
            set y_start [expr {[lindex $bars end] + 0.37}]
        }
        foreach strip [dict get $device strips] {
            lassign $strip x net
            # The kit's li strip is drawn again, because Magic checks the li
            # area of a contact in this cell without the kit's strip.
            coire::rect locali [expr {$x - 0.085}] [expr {[dict get $row bottom] + 0.06}] \
                [expr {$x + 0.085}] [expr {[dict get $row top] - 0.06}]
            if {$net eq "Y"} {
                lassign [coire::gate_band $row [expr {$y_start + 0.06}] [expr {$depth - 0.06}]] c1 c2
                lassign [coire::gate_band $row $y_start $depth] m1 m2
                if {[dict get $device type] eq "nfet"} {
                    coire::rect metal1 [expr {$x - 0.115}] $m1 [expr {$x + 0.115}] $y_high
                } else {
                    coire::rect metal1 [expr {$x - 0.115}] $y_low [expr {$x + 0.115}] $m2
                }
            } elseif {[dict exists $bars $net]} {
                set level [dict get $bars $net]
                lassign [coire::gate_band $row [expr {$level + 0.03}] [expr {$level + 0.2}]] c1 c2
            } elseif {[string match mid* $net]} {
                continue
            } else {
                lassign [coire::gate_band $row 0.06 [expr {$rail_end - 0.06}]] c1 c2
                lassign [coire::gate_band $row 0 $rail_end] m1 m2
                if {[dict get $device type] eq "nfet"} {
                    coire::rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $m2
                } else {
                    coire::rect metal1 [expr {$x - 0.115}] $m1 [expr {$x + 0.115}] $height
                }
            }
            coire::rect mcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        }
    }

    # PORTS
    set index 0
    dict for {pin point} $pins {
        lassign $point x y
        coire::pin $pin metal1 [incr index] [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    coire::pin VDD metal1 [incr index] 0 [expr {$height - 0.48}] $width $height
    coire::pin VSS metal1 [incr index] 0 0 $width 0.48
}
