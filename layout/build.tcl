# Builds every variant listed in a design file and writes one GDS for each.
# Run by Magic in batch mode: magic -dnull -noconsole -rcfile RC layout/build.tcl DESIGN OUTDIR

set here [file dirname [file normalize [info script]]]
foreach source {coire unit_resistor tap_switch guard_ring} {
    source [file join $here $source.tcl]
}

set status 0
if {[catch {
    lassign [lrange $argv end-1 end] design outdir
    source $design
    file mkdir $outdir
    foreach {generator parameters} $primitives {
        set cell [coire::$generator $parameters]
        select top cell
        lassign [box values] llx lly urx ury
        puts [format "built %s %.3f x %.3f um" $cell [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
        gds write [file join $outdir $cell.gds]
    }
} message]} {
    puts stderr "build failed: $message"
    set status 1
}
exit $status
