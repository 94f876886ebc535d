proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}

# Bounding box of an instance in um
proc extent {instance} {
    select cell $instance
    set corners {}
    foreach value [box values] {
        lappend corners [expr {$value * 0.005}]
    }
    select clear
    return $corners
}

set status 0
if {[catch {
    lassign [lrange $argv end-1 end] variant path
    if {$variant ni {bare ringed}} {
        error "variant must be bare or ringed, not '$variant'"
    }
    load block -silent

    # KIT DEVICES AT THEIR DEFAULTS
    set devices {sky130_fd_pr__nfet_01v8 0 sky130_fd_pr__pfet_01v8 4 sky130_fd_pr__res_high_po_0p35 8}
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    set index 0
    foreach {device x} $devices {
        box values [um $x] 0 [um $x] 0
        magic::gencell sky130::$device D$index
        lassign [extent D$index] x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
        incr index
    }

    # DEEP N-WELL AND ITS N-WELL RING
    set x1 [expr {$left - 2.0}]
    set y1 [expr {$bottom - 2.0}]
    set x2 [expr {$right + 2.0}]
    set y2 [expr {$top + 2.0}]
    rect dnwell $x1 $y1 $x2 $y2
    frame nwell [expr {$x1 + 1.03}] [expr {$y1 + 1.03}] [expr {$x2 - 1.03}] [expr {$y2 - 1.03}] 1.43

    # BLOCK RING
    if {$variant eq "ringed"} {
        set x1 [expr {$x1 - 0.9}]
        set y1 [expr {$y1 - 0.9}]
        set x2 [expr {$x2 + 0.9}]
        set y2 [expr {$y2 + 0.9}]
        foreach layer {psd locali metal1} {
            frame $layer $x1 $y1 $x2 $y2 0.6
        }
        foreach layer {psc mcon} {
            frame $layer [expr {$x1 - 0.215}] [expr {$y1 - 0.215}] [expr {$x2 + 0.215}] [expr {$y2 + 0.215}] 0.17
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        box values [um [expr {$middle - 1}]] [um [expr {$y1 - 0.5}]] [um [expr {$middle + 1}]] [um [expr {$y1 - 0.1}]]
        label RING c metal1
    }

    select clear
    gds write $path
} message]} {
    puts "kit_device_block: $message"
    set status 1
}
exit $status
