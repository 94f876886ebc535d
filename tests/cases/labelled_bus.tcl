# A met2 bus 200 um long into the head of a one-finger unit, with three
# subcells along it that each label their piece of the bus D, drawn for the
# extraction tests. Written to the GDS named by the last argument.
set here [file dirname [file normalize [info script]]]
foreach source {coire unit_resistor} {
    source [file join $here .. .. layout $source.tcl]
}
set status 0
if {[catch {
    set out [lindex $argv end]
    crashbackups stop
    drc off
    set unit [coire::unit_resistor {fingers 1 length 0.51}]

    coire::new_cell bus_tap
    coire::pin D metal2 1 0 0 0.5 0.5

    coire::new_cell labelled_bus
    getcell $unit child 0 0 parent 0 0
    coire::rect metal2 -200 1.0 0.13 1.5
    coire::rect via1 -0.13 1.12 0.13 1.38
    coire::pin BUS metal2 1 -200 1.0 -199.5 1.5
    set geometry [coire::unit_resistor_geometry [coire::unit_resistor_parameters {fingers 1 length 0.51}]]
    set span [dict get $geometry span]
    set inner [dict get $geometry inner]
    set outer [dict get $geometry outer]
    coire::pin END metal1 2 -$span -$outer $span -$inner
    set ring_y [dict get $geometry ring_y]
    coire::pin SUB metal1 3 -1 [expr {-$ring_y - 0.085}] 1 [expr {-$ring_y + 0.085}]
    foreach x {-150 -100 -50} {
        getcell bus_tap child 0 0 parent [coire::um $x] [coire::um 1.0]
    }
    select top cell
    gds write $out
} message]} {
    puts "labelled bus failed: $message"
    set status 1
}
exit $status
