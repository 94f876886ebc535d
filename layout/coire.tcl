namespace eval coire {
    variable kit_default sky130A
}

# PARAMETERS

proc coire::merge {generator defaults parameters} {
    if {[llength $parameters] % 2 != 0} {
        error "$generator: parameters must be a dict of key and value pairs"
    }
    dict for {key value} $parameters {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter '$key' (known: [lsort [dict keys $defaults]])"
        }
    }
    return [dict merge $defaults $parameters]
}

proc coire::number {generator key value min max} {
    if {![string is double -strict $value]} {
        error "$generator: parameter '$key' must be a number, not '$value'"
    }
    if {$value < $min || $value > $max} {
        error "$generator: parameter '$key' = $value is out of range ($min to $max)"
    }
    return $value
}

# Only plain decimal numbers are taken, because Tcl also reads 0x3 and 010
# (octal) as integers and the value goes into the cell name.
proc coire::integer {generator key value min max} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        error "$generator: parameter '$key' must be a whole number, not '$value'"
    }
    scan $value %d value
    return [coire::number $generator $key $value $min $max]
}

# Every value must lie on the 5 nm manufacturing grid, because Magic rounds an
# off-grid box silently and the drawn size would differ from the schematic.
proc coire::on_grid {generator key value} {
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$generator: parameter '$key' = $value is not on the 0.005 um grid"
    }
    return $value
}

proc coire::require_kit {generator kit} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        error "$generator: kit '$kit' is not installed under PDK_ROOT"
    }
    if {[tech name] ne $kit} {
        error "$generator: kit '$kit' is not the technology loaded in Magic ([tech name])"
    }
}

# A cell name from the generator and its sizes, for example unit_resistor_f4_l0p5
proc coire::cell_name {base args} {
    set name $base
    foreach {tag value} $args {
        append name _$tag[string map {. p} [coire::trim $value]]
    }
    return $name
}

proc coire::trim {value} {
    set text [format %.3f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

# DRAWING

# Opens a new cell for editing and returns 1, or loads the cell and returns 0
# when it is already drawn. A name carries every parameter, so a cell that
# exists is kept, which leaves the arrays that place it intact.
proc coire::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load $name -silent
        return 0
    }
    load $name -silent
    select top cell
    erase *
    return 1
}

proc coire::rect {layer x1 y1 x2 y2} {
    box values [coire::um $x1] [coire::um $y1] [coire::um $x2] [coire::um $y2]
    paint $layer
}

proc coire::um {value} {
    return [format %.3fum $value]
}

# A label on metal that names a net without making it a port
proc coire::net_label {name layer x1 y1 x2 y2} {
    box values [coire::um $x1] [coire::um $y1] [coire::um $x2] [coire::um $y2]
    paint $layer
    label $name c $layer
}

proc coire::pin {name layer index x1 y1 x2 y2} {
    # The metal is painted again in this cell, so that a label over a kit
    # device's own metal still finds it when the cell is extracted with its hierarchy.
    box values [coire::um $x1] [coire::um $y1] [coire::um $x2] [coire::um $y2]
    paint $layer
    label $name c $layer
    # Magic's port command fails without a message inside a namespace
    uplevel #0 [list port make $index]
}

# Places a kit device centred on the origin. The generator puts the corner of
# the device at the box, so the instance is moved by half its size.
proc coire::device {instance device args} {
    coire::free_device_name $device $args
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    select cell $instance
    lassign [box values] llx lly urx ury
    move to [expr {$llx - ($llx + $urx) / 2}]i [expr {$lly - ($lly + $ury) / 2}]i
    select clear
    return $instance
}

# The kit names a device cell by a 30-bit hash of its parameters and draws
# into a cell of that name when it exists already. Two sizes with one hash
# (a pfet of 2 um x 4 and one of 3 um x 8 do) would end up drawn over each
# other, so a cell of that name with other parameters is renamed out of the way.
proc coire::free_device_name {device arguments} {
    set parameters [dict merge [sky130::${device}_defaults] $arguments]
    catch {set parameters [sky130::${device}_check $parameters]}
    set name ${device}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        return
    }
    set existing [cellname property $name parameters]
    if {$existing eq $parameters} {
        return
    }
    set index 1
    while {[lsearch -exact [cellname list allcells] ${name}_$index] >= 0} {
        incr index
    }
    cellname rename $name ${name}_$index
}

# Places a cell of our own centred on the point given, turned by 90 degrees
# (turn) or mirrored in y (mirror) when asked
proc coire::place {cell instance x y {orientation ""}} {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    switch -- $orientation {
        "" {}
        turn {rotate 90}
        mirror {upsidedown}
        default {error "place: orientation '$orientation' is not turn or mirror"}
    }
    select clear
    select cell $instance
    lassign [box values] llx lly urx ury
    set dx [expr {round($x * 200) - ($llx + $urx) / 2}]
    set dy [expr {round($y * 200) - ($lly + $ury) / 2}]
    move to [expr {$llx + $dx}]i [expr {$lly + $dy}]i
    select clear
}

proc coire::finish {} {
    select clear
    box values 0 0 0 0
}

# Two vertical met2 lines {net x y1 y2} of different nets must stay 0.46 um
# apart where they overlap in height, or the via pads on them come closer
# than the spacing rule.
proc coire::met2_clearance {generator verticals} {
    set sorted [lsort -real -index 1 $verticals]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y1 y2
        set low [expr {min($y1, $y2) - 0.3}]
        set high [expr {max($y1, $y2) + 0.3}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other ox oy1 oy2
            if {$ox - $x >= 0.46} break
            if {$other eq $net} continue
            if {max($oy1, $oy2) > $low && min($oy1, $oy2) < $high} {
                error [format "%s: %s and %s run %.3f um apart at x = %.3f" $generator $net $other [expr {$ox - $x}] $x]
            }
        }
    }
}
