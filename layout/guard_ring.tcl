namespace eval coire {}

proc coire::guard_ring {parameters} {
    set defaults {kit sky130A inner_width 20 inner_height 20 width 0.6 deep_nwell 1}
    set p [coire::merge guard_ring $defaults $parameters]
    coire::require_kit guard_ring [dict get $p kit]
    foreach key {inner_width inner_height} {
        coire::number guard_ring $key [dict get $p $key] 3 1000
        coire::on_grid guard_ring $key [expr {[dict get $p $key] / 2.0}]
    }
    set width [coire::number guard_ring width [dict get $p width] 0.41 5]
    coire::on_grid guard_ring width $width
    set deep [coire::integer guard_ring deep_nwell [dict get $p deep_nwell] 0 1]

    set half_w [expr {[dict get $p inner_width] / 2.0}]
    set half_h [expr {[dict get $p inner_height] / 2.0}]
    set tag [string map {. p} [format %sx%s [coire::trim [dict get $p inner_width]] [coire::trim [dict get $p inner_height]]]]
    set name [coire::cell_name guard_ring_$tag w $width]
    if {$deep} {append name _dnw}
    if {![coire::new_cell $name]} {
        return $name
    }

    # N-WELL RING OVER DEEP N-WELL
    # The n-well ring starts at the inner area and overlaps the deep n-well
    # edge by 1.03 um inside and 0.4 um outside (nwell.5a, 7).
    set ring_w $half_w
    set ring_h $half_h
    if {$deep} {
        coire::rect dnwell [expr {-$half_w - 1.03}] [expr {-$half_h - 1.03}] [expr {$half_w + 1.03}] [expr {$half_h + 1.03}]
        coire::frame nwell $half_w $half_h 1.43
        coire::tap_ring nsd nsc [expr {$half_w + 0.23}] [expr {$half_h + 0.23}] 0.6
        coire::pin NWELL metal1 2 -1 [expr {-$half_h - 0.73}] 1 [expr {-$half_h - 0.33}]
        set ring_w [expr {$half_w + 1.93}]
        set ring_h [expr {$half_h + 1.93}]
    }

    # P+ RING
    # The ring taps the substrate around the whole deep n-well, 0.5 um clear of the n-well.
    coire::tap_ring psd psc $ring_w $ring_h $width
    coire::pin RING metal1 1 -1 [expr {-$ring_h - $width + 0.1}] 1 [expr {-$ring_h - 0.1}]
    coire::finish
    return $name
}

# Four rectangles of one layer around an inner half size, about a centre
proc coire::frame {layer half_w half_h width {x 0} {y 0}} {
    set out_w [expr {$half_w + $width}]
    set out_h [expr {$half_h + $width}]
    coire::rect $layer [expr {$x - $out_w}] [expr {$y + $half_h}] [expr {$x + $out_w}] [expr {$y + $out_h}]
    coire::rect $layer [expr {$x - $out_w}] [expr {$y - $out_h}] [expr {$x + $out_w}] [expr {$y - $half_h}]
    coire::rect $layer [expr {$x - $out_w}] [expr {$y - $half_h}] [expr {$x - $half_w}] [expr {$y + $half_h}]
    coire::rect $layer [expr {$x + $half_w}] [expr {$y - $half_h}] [expr {$x + $out_w}] [expr {$y + $half_h}]
}

# Tap diffusion with a contact ring, li and met1, contacts stacked on the centre line
proc coire::tap_ring {diffusion contact half_w half_h width {x 0} {y 0}} {
    coire::frame $diffusion $half_w $half_h $width $x $y
    coire::frame locali $half_w $half_h $width $x $y
    coire::frame metal1 $half_w $half_h $width $x $y
    set centre_w [expr {$half_w + ($width - 0.17) / 2.0}]
    set centre_h [expr {$half_h + ($width - 0.17) / 2.0}]
    coire::frame $contact $centre_w $centre_h 0.17 $x $y
    coire::frame mcon $centre_w $centre_h 0.17 $x $y
}
