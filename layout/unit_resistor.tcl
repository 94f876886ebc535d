# Unit resistor segment: res_high_po_5p73 fingers in parallel, heads strapped in met1

namespace eval coire {}

proc coire::unit_resistor {parameters} {
    set p [coire::unit_resistor_parameters $parameters]
    set fingers [dict get $p fingers]
    set length [dict get $p length]

    set name [coire::cell_name unit_resistor f $fingers l $length]
    if {![coire::new_cell $name]} {
        return $name
    }
    coire::device R0 sky130_fd_pr__res_high_po_5p73 w 5.73 l $length nx $fingers viagb 100

    # HEAD STRAPS
    set g [coire::unit_resistor_geometry $p]
    set span [dict get $g span]
    set inner [dict get $g inner]
    set outer [dict get $g outer]
    coire::rect metal1 -$span $inner $span $outer
    coire::rect metal1 -$span -$outer $span -$inner

    # PORTS
    set ring_y [dict get $g ring_y]
    coire::pin A metal1 1 -$span $inner $span $outer
    coire::pin B metal1 2 -$span -$outer $span -$inner
    coire::pin SUB metal1 3 -1 [expr {-$ring_y - 0.085}] 1 [expr {-$ring_y + 0.085}]
    coire::finish
    return $name
}

proc coire::unit_resistor_parameters {parameters} {
    set p [coire::merge unit_resistor {kit sky130A fingers 4 length 0.51} $parameters]
    coire::require_kit unit_resistor [dict get $p kit]
    coire::integer unit_resistor fingers [dict get $p fingers] 1 16
    # Magic's full rules flag the generator's own minimum of 0.5 um: the body
    # between the 0.08 um terminal overlaps is then under 0.35 um (P+ poly.1a).
    coire::number unit_resistor length [dict get $p length] 0.51 20
    coire::on_grid unit_resistor length [dict get $p length]
    return $p
}

# The kit generator draws each head as a 5.69 um x 2.045 um met1 pad that
# starts 0.025 um inside the end of the body, at a finger pitch of 6.21 um,
# and centres its ring 0.565 um outside the outer fingers.
proc coire::unit_resistor_geometry {p} {
    set fingers [dict get $p fingers]
    set length [dict get $p length]
    set span [expr {($fingers * 5.73 + ($fingers - 1) * 0.48) / 2.0 - 0.02}]
    set inner [expr {$length / 2.0 - 0.025}]
    return [dict create \
        span $span \
        inner $inner \
        outer [expr {$inner + 2.045}] \
        ring_x [expr {$span + 0.585}] \
        ring_y [expr {$length / 2.0 + 2.645}]]
}
