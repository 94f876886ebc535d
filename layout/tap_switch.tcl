# Tap switch: nfet_01v8 in two fingers around one shared drain

namespace eval coire {}

proc coire::tap_switch {parameters} {
    set p [coire::tap_switch_parameters $parameters]
    set width [dict get $p width]
    set length [dict get $p length]
    set strips [dict get $p strips]

    set name [coire::cell_name tap_switch w $width l $length]
    if {$strips eq "li"} {
        append name _li
    }
    if {![coire::new_cell $name]} {
        return $name
    }
    # The body is contacted on the bottom side of the ring only, so that
    # switches can abut with a gate loop over the shared side.
    if {$strips eq "li"} {
        coire::device M0 sky130_fd_pr__nfet_01v8 w [expr {$width / 2.0}] l $length nf 2 viagb 100 viasrc 0 viadrn 0
    } else {
        coire::device M0 sky130_fd_pr__nfet_01v8 w [expr {$width / 2.0}] l $length nf 2 viagb 100
    }

    set g [coire::tap_switch_geometry $p]
    set pitch [dict get $g pitch]
    set half [dict get $g half]
    set pad_near [dict get $g pad_near]
    set pad_far [dict get $g pad_far]
    set loop_outer [dict get $g loop_outer]
    set loop_inner [dict get $g loop_inner]
    set ring_y [dict get $g ring_y]

    # GATE
    # A met1 loop around the left source joins the two gate contacts.
    coire::rect metal1 $loop_outer -$pad_far [expr {-$pitch / 2.0 + 0.145}] -$pad_near
    coire::rect metal1 $loop_outer -$pad_far $loop_inner $pad_far
    coire::rect metal1 $loop_outer $pad_near [expr {$pitch / 2.0 + 0.145}] $pad_far

    # SOURCE
    # Both sources meet in met2 across the middle of the device. The strips
    # are widened to 0.26 um under each via for the via1 enclosure.
    foreach x [list -$pitch $pitch] {
        coire::rect metal1 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] 0.16
        coire::rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
        if {$strips eq "li"} {
            coire::rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        }
    }
    set bar [dict get $g source_bar]
    coire::rect metal2 -$bar -0.13 $bar 0.13

    # DRAIN LANDINGS
    # With strips in li the drain reaches met1 only at the two ends of its
    # strip, where the ladder (bottom) and the matched pair (top) put their
    # via, which leaves the source strips facing li alone.
    if {$strips eq "li"} {
        foreach sign {-1 1} {
            set end [expr {$sign * $half}]
            set inner [expr {$sign * ($half - 0.32)}]
            set centre [expr {$sign * ($half - 0.16)}]
            coire::rect metal1 -0.13 [expr {min($end, $inner)}] 0.13 [expr {max($end, $inner)}]
            coire::rect mcon -0.085 [expr {$centre - 0.085}] 0.085 [expr {$centre + 0.085}]
        }
    }

    # PORTS
    if {$strips eq "li"} {
        coire::pin D metal1 1 -0.13 -$half 0.13 [expr {0.32 - $half}]
    } else {
        coire::pin D metal1 1 -0.115 -$half 0.115 $half
    }
    coire::pin G metal1 2 $loop_outer -$half $loop_inner $half
    coire::pin S metal2 3 -$bar -0.13 $bar 0.13
    coire::pin B metal1 4 -0.5 [expr {-$ring_y - 0.075}] 0.5 [expr {-$ring_y + 0.075}]
    coire::finish
    return $name
}

proc coire::tap_switch_parameters {parameters} {
    set p [coire::merge tap_switch {kit sky130A width 4 length 0.15 strips metal1} $parameters]
    coire::require_kit tap_switch [dict get $p kit]
    set width [coire::number tap_switch width [dict get $p width] 0.84 40]
    coire::on_grid tap_switch width [expr {$width / 2.0}]
    coire::number tap_switch length [dict get $p length] 0.15 0.25
    coire::on_grid tap_switch length [dict get $p length]
    set strips [dict get $p strips]
    if {$strips ni {metal1 li}} {
        error "tap_switch: parameter 'strips' must be metal1 or li, not '$strips'"
    }
    if {$strips eq "li" && $width < 2.4} {
        error "tap_switch: strips li needs a width of at least 2.4 um, so that the drain landings at the ends of the strip clear the source landings"
    }
    return $p
}

# Below 0.26 um of length the kit generator contacts the left gate at the
# bottom and the right gate at the top. Drain strip at x = 0, source strips
# at x = +-pitch, all 0.23 um wide in met1, gate pads 0.16 um to 0.39 um
# beyond the diffusion. The ring is centred l + 0.9 um out in x and 0.785 um
# beyond the diffusion in y.
proc coire::tap_switch_geometry {p} {
    set length [dict get $p length]
    set pitch [expr {$length + 0.33}]
    set half [expr {[dict get $p width] / 4.0}]
    return [dict create \
        pitch $pitch \
        half $half \
        pad_near [expr {$half + 0.16}] \
        pad_far [expr {$half + 0.39}] \
        loop_outer [expr {-$pitch - 0.445}] \
        loop_inner [expr {-$pitch - 0.275}] \
        source_bar [expr {$pitch + 0.16}] \
        ring_x [expr {$length + 0.9}] \
        ring_y [expr {$half + 0.785}]]
}
