set here [file dirname [file normalize [info script]]]
foreach source {coire unit_resistor tap_switch guard_ring arrays gates tap_decoder ladder} {
    source [file join $here $source.tcl]
}

set status 0
if {[catch {
    lassign [lrange $argv end-2 end] design outdir index
    if {![string is integer -strict $index]} {
        lassign [lrange $argv end-1 end] design outdir
        set index ""
    }
    source $design
    set variants {}
    foreach list {primitives blocks} {
        if {[info exists $list]} {
            lappend variants {*}[set $list]
        }
    }
    if {[llength $variants] == 0} {
        error "$design lists no primitives or blocks"
    }
    file mkdir $outdir
    set count [expr {[llength $variants] / 2}]

    # Each variant is built by a Magic process of its own, because a second
    # GDS written by one process loses the resistor implant (RPM) of the
    # subcells that the first one wrote.
    if {$index eq ""} {
        set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
        set magic [list magic -dnull -noconsole -rcfile $kit]
        for {set variant 0} {$variant < $count} {incr variant} {
            if {[catch {exec {*}$magic [info script] $design $outdir $variant < /dev/null 2>@1} output]} {
                append output "\nbuild failed: variant $variant ended with an error ($::errorCode)"
            }
            foreach line [split $output \n] {
                if {[regexp {^(built|build failed)} $line]} {
                    puts $line
                }
            }
            if {[string match "*build failed*" $output]} {
                error "variant $variant failed"
            }
        }
    } else {
        set generator [lindex $variants [expr {2 * $index}]]
        set parameters [lindex $variants [expr {2 * $index + 1}]]
        set cell [coire::$generator $parameters]
        load $cell
        select top cell
        lassign [box values] llx lly urx ury
        puts [format "built %s %.3f x %.3f um" $cell [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
        gds write [file join $outdir $cell.gds]
    }
} message]} {
    puts "build failed: $message"
    set status 1
}
exit $status
