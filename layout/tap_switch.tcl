# Tap switch: nfet_01v8 in two fingers around one shared drain

namespace eval coire {}

proc coire::tap_switch {parameters} {
    set p [coire::merge tap_switch {kit sky130A width 4 length 0.15} $parameters]
    coire::require_kit tap_switch [dict get $p kit]
    set width [coire::number tap_switch width [dict get $p width] 0.84 40]
    set length [coire::number tap_switch length [dict get $p length] 0.15 0.25]
    coire::on_grid tap_switch width [expr {$width / 2.0}]
    coire::on_grid tap_switch length $length

    set name [coire::cell_name tap_switch w $width l $length]
    coire::new_cell $name
    set finger [expr {$width / 2.0}]
    coire::device M0 sky130_fd_pr__nfet_01v8 w $finger l $length nf 2 viagr 100

    # Below 0.26 um of length the generator contacts the left gate at the
    # bottom and the right gate at the top. Drain strip at x = 0, source
    # strips at x = +-pitch, all 0.23 um wide in met1 over the diffusion.
    set pitch [expr {$length + 0.33}]
    set half [expr {$finger / 2.0}]
    set pad_near [expr {$half + 0.16}]
    set pad_far [expr {$half + 0.39}]
    set ring_x [expr {$length + 0.9}]

    # GATE
    # A met1 loop around the left source joins the two gate contacts.
    set loop_outer [expr {-$pitch - 0.445}]
    set loop_inner [expr {-$pitch - 0.275}]
    set right_pad [expr {$pitch / 2.0 + 0.145}]
    coire::rect metal1 $loop_outer -$pad_far [expr {-$pitch / 2.0 + 0.145}] -$pad_near
    coire::rect metal1 $loop_outer -$pad_far $loop_inner $pad_far
    coire::rect metal1 $loop_outer $pad_near $right_pad $pad_far

    # SOURCE
    # Both sources meet in met2 across the middle of the device. The strips
    # are widened to 0.26 um under each via for the via1 enclosure.
    foreach x [list -$pitch $pitch] {
        coire::rect metal1 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] 0.16
        coire::rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    }
    coire::rect metal2 [expr {-$pitch - 0.16}] -0.13 [expr {$pitch + 0.16}] 0.13

    # PORTS
    coire::pin D metal1 1 -0.115 -$half 0.115 $half
    coire::pin G metal1 2 $loop_outer -$half $loop_inner $half
    coire::pin S metal2 3 [expr {-$pitch - 0.16}] -0.13 [expr {$pitch + 0.16}] 0.13
    coire::pin B metal1 4 [expr {$ring_x - 0.075}] -$half [expr {$ring_x + 0.075}] $half
    coire::finish
    return $name
}
