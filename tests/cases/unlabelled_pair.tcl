# A one-finger unit whose labelled head drives a met2 bus BUS, 200 um long,
# whose other head is left unlabelled, and an unlabelled met3 wire over the
# bus that joins nothing, drawn for the extraction tests. Written to the GDS
# named by the last argument.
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
    set ring_y [dict get [coire::unit_resistor_geometry [coire::unit_resistor_parameters {fingers 1 length 0.51}]] ring_y]

    coire::new_cell unlabelled_pair
    getcell $unit child 0 0 parent 0 0
    coire::rect metal2 -200 1.0 0.13 1.5
    coire::rect via1 -0.13 1.12 0.13 1.38
    coire::pin BUS metal2 1 -200 1.0 -199.5 1.5
    coire::pin SUB metal1 2 -1 [expr {-$ring_y - 0.085}] 1 [expr {-$ring_y + 0.085}]
    coire::rect metal3 -200 1.0 -10 1.5
    select top cell
    gds write $out
} message]} {
    puts "unlabelled pair failed: $message"
    set status 1
}
exit $status
