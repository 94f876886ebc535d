set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]

# RESULTS

proc near {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) < 1e-6}]
}

# BAD PARAMETERS

proc rejects {generator parameters words} {
    set name "$generator rejects $parameters"
    if {![catch {coire::$generator $parameters} message]} {
        result $name "accepted and built $message"
        return
    }
    foreach word $words {
        if {![regexp "\\m$word\\M" $message]} {
            result $name "message does not name $word ($message)"
            return
        }
    }
    result $name ""
}

# PORTS

# Reads the ports back from the saved cell as a dict of name and layer.
# Lines of the cell as Magic saves it in the scratch folder
proc saved_lines {cell} {
    global scratch
    load $cell
    save [file join $scratch $cell]
    set file [open [file join $scratch $cell.mag]]
    set lines [split [read $file] \n]
    close $file
    return $lines
}

proc ports_of {cell} {
    set lines [saved_lines $cell]

    set start [lsearch -exact $lines "<< labels >>"]
    if {$start < 0} {
        error "$cell.mag has no labels section"
    }
    set ports {}
    set label ""
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set fields [split [string trim $line]]
        switch -- [lindex $fields 0] {
            rlabel - flabel {set label [list [lindex $fields end] [lindex $fields 1]]}
            port {
                if {$label eq ""} {error "port line without a label in $cell.mag"}
                dict set ports {*}$label
            }
            << {break}
            default {error "unparsed line in $cell.mag: $line"}
        }
    }
    return $ports
}

proc check_ports {expected cell} {
    set found [ports_of $cell]
    if {[lsort -stride 2 $found] ne [lsort -stride 2 $expected]} {
        return "ports are {$found}, expected {$expected}"
    }
    return ""
}

# Numbered copies of a unit's ports, for example A1 metal1 B1 metal1 A2 ...
proc numbered {count ports} {
    set numbered {}
    for {set number 1} {$number <= $count} {incr number} {
        foreach {name layer} $ports {
            lappend numbered $name$number $layer
        }
    }
    return $numbered
}

# DEVICES

# Flattens the cell so that its labels reach the device nets, then returns
# one {model nodes parameters} entry for each extracted device.
proc devices_of {cell} {
    global scratch
    set flat ${cell}_flat
    load $cell
    flatten $flat
    load $flat
    extract all
    ext2spice lvs
    ext2spice -o [file join $scratch $flat.spice]

    set file [open [file join $scratch $flat.spice]]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(\*|\.subckt |\.ends)} $line]} continue
        if {![regexp {^X\S+ (.*)$} $line -> rest]} {
            error "unparsed netlist line: $line"
        }
        set nodes {}
        set parameters {}
        foreach field $rest {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $field
            }
        }
        lappend devices [list [lindex $nodes end] [lrange $nodes 0 end-1] $parameters]
    }
    return $devices
}

proc check_resistor {fingers length cell} {
    set devices [devices_of $cell]
    if {[llength $devices] != $fingers} {
        return "[llength $devices] devices, expected $fingers"
    }
    foreach device $devices {
        lassign $device model nodes parameters
        set terminals [lsort [lrange $nodes 0 1]]
        if {$model ne "sky130_fd_pr__res_high_po_5p73" || $terminals ne {A B}
                || ![dict exists $parameters l] || ![near [dict get $parameters l] $length]} {
            return "device {$device} is not a res_high_po_5p73 of length $length between A and B"
        }
    }
    return ""
}

proc check_switch {width length cell} {
    set devices [devices_of $cell]
    if {[llength $devices] != 2} {
        return "[llength $devices] devices, expected 2"
    }
    foreach device $devices {
        lassign $device model nodes parameters
        lassign $nodes drain gate source body
        if {$model ne "sky130_fd_pr__nfet_01v8" || [llength $nodes] != 4
                || [lsort [list $drain $source]] ne {D S} || $gate ne "G" || $body ne "B"} {
            return "device {$device} is not an nfet_01v8 between D and S with gate G and body B"
        }
        foreach {key value} [list w [expr {$width / 2.0}] l $length] {
            if {![dict exists $parameters $key] || ![near [dict get $parameters $key] $value]} {
                return "device {$device} should have $key=$value"
            }
        }
    }
    return ""
}

# ARRAYS

# The unit that a device belongs to is the number ending its nets (A2, S2),
# and 0 for a dummy whose nets have none.
proc unit_number {nets} {
    set numbers {}
    foreach net $nets {
        if {[regexp {^[A-Z]+(\d+)$} $net -> number]} {
            lappend numbers $number
        }
    }
    set numbers [lsort -unique $numbers]
    if {[llength $numbers] > 1} {
        error "nets {$nets} belong to units $numbers"
    }
    return [expr {$numbers eq "" ? 0 : $numbers}]
}

# Reads the device positions from the extraction that devices_of left in the
# scratch folder and returns the unit numbers in order along x, one for each
# group of per_unit devices.
proc units_along_x {cell per_unit} {
    global scratch
    set file [open [file join $scratch ${cell}_flat.ext]]
    set lines [split [read $file] \n]
    close $file

    set devices {}
    foreach line $lines {
        if {[regexp {^device \S+ \S+ (-?\d+) } $line -> x]} {
            set nets {}
            foreach {match net} [regexp -all -inline {"([^"]*)"} $line] {
                lappend nets $net
            }
            lappend devices [list $x [unit_number $nets]]
        }
    }
    set numbers {}
    foreach device [lsort -integer -index 0 $devices] {
        lappend numbers [lindex $device 1]
    }

    set units {}
    for {set first 0} {$first < [llength $numbers]} {incr first $per_unit} {
        set group [lsort -unique [lrange $numbers $first [expr {$first + $per_unit - 1}]]]
        if {[llength $group] != 1} {
            error "devices [expr {$first + 1}] to [expr {$first + $per_unit}] along x belong to units $group"
        }
        lappend units $group
    }
    return $units
}

# Order lists the unit number at each place along x, 0 for a dummy
proc check_array {unit unit_parameters order cell} {
    set p [coire::${unit}_parameters $unit_parameters]
    if {$unit eq "unit_resistor"} {
        set per_unit [dict get $p fingers]
    } else {
        set per_unit 2
    }
    set devices [devices_of $cell]
    if {[llength $devices] != $per_unit * [llength $order]} {
        return "[llength $devices] devices, expected [expr {$per_unit * [llength $order]}]"
    }

    # TERMINALS
    foreach device $devices {
        lassign $device model nodes parameters
        set number [unit_number $nodes]
        if {$unit eq "unit_resistor"} {
            set wanted_model sky130_fd_pr__res_high_po_5p73
            set found [concat [lsort [lrange $nodes 0 1]] [lrange $nodes 2 end]]
            set wanted [expr {$number ? [list A$number B$number SUB] : {SUB SUB SUB}}]
            set sizes [list l [dict get $p length]]
        } else {
            set wanted_model sky130_fd_pr__nfet_01v8
            lassign $nodes drain gate source body
            set found [list {*}[lsort [list $drain $source]] $gate $body {*}[lrange $nodes 4 end]]
            set wanted [expr {$number ? [list D$number S$number G$number B] : {B B B B}}]
            set sizes [list w [expr {[dict get $p width] / 2.0}] l [dict get $p length]]
        }
        if {$model ne $wanted_model || $found ne $wanted} {
            return "device {$device} should be a $wanted_model on {$wanted}"
        }
        foreach {key value} $sizes {
            if {![dict exists $parameters $key] || ![near [dict get $parameters $key] $value]} {
                return "device {$device} should have $key=$value"
            }
        }
    }

    # ORDER
    set found [units_along_x $cell $per_unit]
    if {$found ne $order} {
        return "units along x are {$found}, expected {$order}"
    }
    return ""
}

# Junction ports J0 to Jcount of a string
proc junctions {count} {
    set ports {}
    for {set junction 0} {$junction <= $count} {incr junction} {
        lappend ports J$junction metal2
    }
    return $ports
}

# The fingers of unit k of a string lie between junctions k - 1 and k, and
# those of each dummy are shorted onto the junction at its end.
proc check_series {fingers count cell} {
    set devices [devices_of $cell]
    set expected [expr {$fingers * ($count + 2)}]
    if {[llength $devices] != $expected} {
        return "[llength $devices] devices, expected $expected"
    }
    set found {}
    foreach device $devices {
        lassign $device model nodes
        if {$model ne "sky130_fd_pr__res_high_po_5p73" || [lindex $nodes 2] ne "SUB"} {
            return "device {$device} is not a unit finger on the body SUB"
        }
        dict incr found [lsort -dictionary [lrange $nodes 0 1]]
    }
    set wanted [dict create {J0 J0} $fingers [list J$count J$count] $fingers]
    for {set unit 1} {$unit <= $count} {incr unit} {
        dict set wanted [list J[expr {$unit - 1}] J$unit] $fingers
    }
    foreach key [lsort -dictionary [dict keys $wanted]] {
        if {![dict exists $found $key] || [dict get $found $key] != [dict get $wanted $key]} {
            return "fingers between {$key}: [expr {[dict exists $found $key] ? [dict get $found $key] : 0}], expected [dict get $wanted $key]"
        }
    }
    if {[dict size $found] != [dict size $wanted]} {
        return "fingers lie between {[dict keys $found]}, expected {[dict keys $wanted]}"
    }
    return ""
}

# A string is as long as its units turned across it at twice ring_y, plus
# the overhang of the unit's ring
proc check_series_width {total cell} {
    set geometry [coire::unit_resistor_geometry [coire::unit_resistor_parameters {}]]
    set pitch [expr {2.0 * [dict get $geometry ring_y]}]
    load [coire::unit_resistor {}]
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    set overhang [expr {($ury - $lly) * 0.005 - $pitch}]
    set expected [expr {$total * $pitch + $overhang}]
    set found [width_of $cell]
    if {![near $found $expected]} {
        return [format "cell is %.3f um long, expected %.3f um" $found $expected]
    }
    return ""
}

# The array is as wide as its units at the ring pitch, plus the margin by
# which the unit cell itself overhangs its own ring pitch.
proc check_width {unit unit_parameters total cell} {
    set p [coire::${unit}_parameters $unit_parameters]
    set pitch [expr {2.0 * [dict get [coire::${unit}_geometry $p] ring_x]}]
    set expected [expr {($total - 1) * $pitch + [width_of [coire::$unit $p]]}]
    set found [width_of $cell]
    if {![near $found $expected]} {
        return [format "cell is %.3f um wide, expected %.3f um" $found $expected]
    }
    return ""
}

proc width_of {cell} {
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    return [expr {($urx - $llx) * 0.005}]
}

# SIZE

proc check_box {width height cell} {
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    set found [list [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
    if {![near [lindex $found 0] $width] || ![near [lindex $found 1] $height]} {
        return [format "cell is %.3f x %.3f um, expected %.3f x %.3f um" {*}$found $width $height]
    }
    if {$llx != -$urx || $lly != -$ury} {
        return "cell is not centred on the origin ([list $llx $lly $urx $ury])"
    }
    return ""
}

proc ring_size {inner width deep} {
    if {$deep} {
        return [expr {$inner + 2 * (1.93 + $width)}]
    }
    return [expr {$inner + 2 * $width}]
}

# BUILT VARIANTS

proc build {generator parameters expected} {
    set label [expr {$parameters eq "" ? "default" : $parameters}]
    if {[catch {coire::$generator $parameters} cell]} {
        result "$generator $label builds" "error: $cell"
        return ""
    }
    if {$cell ne $expected} {
        result "$generator $label builds" "cell is named $cell, expected $expected"
    } else {
        result "$generator $label builds" ""
    }
    return $cell
}

# Checks are pairs of a name and a script that takes the cell
proc check_variant {generator parameters name ports checks} {
    set label [expr {$parameters eq "" ? "default" : $parameters}]
    set cell [build $generator $parameters $name]
    foreach {aspect script} [list ports [list check_ports $ports] {*}$checks] {
        if {$cell eq ""} {
            result "$generator $label $aspect" "cell was not built"
        } else {
            check "$generator $label $aspect" [list {*}$script $cell]
        }
    }
}

# GATE CELLS

set gate_cells {dec_inv_in dec_inv_line dec_inv_out dec_nand2 dec_nand3 dec_nand2_line dec_nand3_line dec_nor2 dec_nor2_line}

# From the schematics: inputs from the rail end of the stack to the Y end,
# and the row that holds the stack
set gate_schematics {
    dec_inv_in    {inputs A       series none}
    dec_inv_line  {inputs A       series none}
    dec_inv_out   {inputs A       series none}
    dec_nand2     {inputs {B A}   series nfet}
    dec_nand3     {inputs {C B A} series nfet}
    dec_nand2_line {inputs {B A}  series nfet}
    dec_nand3_line {inputs {C B A} series nfet}
    dec_nor2      {inputs {B A}   series pfet}
    dec_nor2_line {inputs {B A}   series pfet}
}

proc design_sizes {cell} {
    global here
    set design [file join [file dirname $here] design decoder.tcl]
    if {![file isfile $design]} {
        error "$design is missing"
    }
    source $design
    return [dict merge [dict get $decoder cells $cell] [list length [dict get $decoder length]]]
}

proc gate_ports {cell} {
    global gate_schematics
    set ports {}
    foreach input {A B C} {
        if {$input in [dict get $gate_schematics $cell inputs]} {
            lappend ports $input metal1
        }
    }
    return [concat $ports {Y metal1 VDD metal1 VSS metal1}]
}

# Sizes are {nfet {width fingers} pfet {width fingers} length l}. Every
# device must sit on the rails and Y as the schematic has it, and a stack
# must run from the rail through its first input to Y through its last.
proc check_gate_devices {base sizes cell} {
    global gate_schematics
    set inputs [dict get $gate_schematics $base inputs]
    set series [dict get $gate_schematics $base series]
    set devices [devices_of $cell]
    set total 0
    foreach type {nfet pfet} {
        incr total [expr {[llength $inputs] * [lindex [dict get $sizes $type] 1]}]
    }
    if {[llength $devices] != $total} {
        return "[llength $devices] devices, expected $total"
    }

    set found {}
    set nodes {}
    foreach device $devices {
        lassign $device model terminals parameters
        lassign $terminals drain gate source body
        if {![regexp {^sky130_fd_pr__([np]fet)_01v8$} $model -> type] || [llength $terminals] != 4} {
            return "device {$device} is not an nfet_01v8 or pfet_01v8"
        }
        set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        lassign [dict get $sizes $type] width fingers
        if {$gate ni $inputs || $body ne $rail} {
            return "device {$device} should have an input as gate and $rail as body"
        }
        foreach {key value} [list w [expr {double($width) / $fingers}] l [dict get $sizes length]] {
            if {![dict exists $parameters $key] || ![near [dict get $parameters $key] $value]} {
                return "device {$device} should have $key=$value"
            }
        }
        if {$type ne $series && [lsort [list $drain $source]] ne [lsort [list $rail Y]]} {
            return "device {$device} should lie between $rail and Y"
        }
        dict incr found "$type $gate"
        dict lappend nodes "$type $gate" $drain $source
    }
    foreach type {nfet pfet} {
        foreach input $inputs {
            set wanted [lindex [dict get $sizes $type] 1]
            if {![dict exists $found "$type $input"] || [dict get $found "$type $input"] != $wanted} {
                return "input $input drives [expr {[dict exists $found "$type $input"] ? [dict get $found "$type $input"] : 0}] ${type}s, expected $wanted"
            }
        }
    }

    # SERIES ORDER
    if {$series eq "none"} {
        return ""
    }
    set rail [expr {$series eq "nfet" ? "VSS" : "VDD"}]
    set last [expr {[llength $inputs] - 1}]
    set previous {}
    for {set index 0} {$index <= $last} {incr index} {
        set input [lindex $inputs $index]
        set ends [lsort -unique [dict get $nodes "$series $input"]]
        if {[llength $ends] != 2} {
            return "the ${series}s of $input lie on {$ends}, not on two nodes"
        }
        if {($rail in $ends) != ($index == 0) || ("Y" in $ends) != ($index == $last)} {
            return "the ${series}s of $input lie on {$ends}, out of the schematic's order $inputs from $rail to Y"
        }
        if {$index > 0} {
            set shared {}
            foreach node $ends {
                if {$node in $previous} {lappend shared $node}
            }
            if {[llength $shared] != 1} {
                return "the ${series}s of $input and the input before share {$shared}, not one middle node"
            }
        }
        set previous $ends
    }
    return ""
}

# Reads the labels back from the saved cell as a dict of name and
# {index x1 y1 x2 y2} in internal units of 5 nm.
proc labels_of {cell} {
    set lines [saved_lines $cell]
    set labels {}
    set name ""
    foreach line [lrange $lines [expr {[lsearch -exact $lines "<< labels >>"] + 1}] end] {
        set fields [split [string trim $line]]
        switch -- [lindex $fields 0] {
            rlabel {
                set name [lindex $fields end]
                dict set labels $name [list "" {*}[lrange $fields 2 5]]
            }
            port {dict set labels $name [lreplace [dict get $labels $name] 0 0 [lindex $fields 1]]}
            << {break}
            default {error "unparsed line in $cell.mag: $line"}
        }
    }
    return $labels
}

proc check_port_order {expected cell} {
    set order {}
    dict for {name label} [labels_of $cell] {
        if {[lindex $label 0] eq ""} continue
        lappend order [list [lindex $label 0] $name]
    }
    set found {}
    foreach entry [lsort -integer -index 0 $order] {
        lappend found [lindex $entry 1]
    }
    if {$found ne $expected} {
        return "ports in the order {$found}, expected {$expected}"
    }
    return ""
}

proc units {value} {
    return [expr {round($value * 200)}]
}

# The cell spans exactly [0, W] x [0, H] of its record, the rails run along
# both edges over the whole width, and each input and Y carries its label
# on a 0.26 x 0.32 um via1 landing.
proc check_gate_frame {cell} {
    set geometry [coire::gate_geometry $cell]
    set width [dict get $geometry width]
    set height [dict get $geometry height]
    load $cell
    select top cell
    set found [box values]
    select clear
    if {$found ne [list 0 0 [units $width] [units $height]]} {
        return "cell spans {$found}, expected 0 0 to $width x $height um"
    }
    set labels [labels_of $cell]
    set expected [list VSS [list 0 0 [units $width] [units 0.48]] \
        VDD [list 0 [units [expr {$height - 0.48}]] [units $width] [units $height]]]
    dict for {pin point} [dict get $geometry pins] {
        lassign $point x y
        lappend expected $pin [list [units [expr {$x - 0.13}]] [units [expr {$y - 0.16}]] \
            [units [expr {$x + 0.13}]] [units [expr {$y + 0.16}]]]
    }
    foreach {name rect} $expected {
        if {![dict exists $labels $name] || [lrange [dict get $labels $name] 1 end] ne $rect} {
            return "label $name is not on {$rect}"
        }
    }
    return ""
}

# Landing points lie on the 5 nm grid, 0.48 um apart in x, and none lies in
# the 0.4 um wide met2 path of another one up to the top edge. The decoder's
# via1 and met2 strips are then drawn over the cell and checked.
proc check_landings {inputs cell} {
    set geometry [coire::gate_geometry $cell]
    set pins [dict get $geometry pins]
    set height [dict get $geometry height]
    if {[dict keys $pins] ne [concat $inputs Y]} {
        return "landing points for {[dict keys $pins]}, expected [concat $inputs Y]"
    }
    dict for {pin point} $pins {
        foreach value $point {
            if {abs($value * 200 - round($value * 200)) > 1e-6} {
                return "landing of $pin at {$point} is off the 5 nm grid"
            }
        }
        lassign $point x y
        dict for {other spot} $pins {
            if {$other eq $pin} continue
            lassign $spot x2 y2
            if {abs($x - $x2) < 0.48 - 1e-9} {
                return "landings of $pin and $other are [format %.3f [expr {abs($x - $x2)}]] um apart in x"
            }
            if {abs($x - $x2) <= 0.2 + 1e-9 && $y2 >= $y} {
                return "landing of $other lies in the met2 path of $pin"
            }
        }
    }

    set top landing_$cell
    load $top -silent
    box values 0 0 0 0
    getcell $cell
    dict for {pin point} $pins {
        lassign $point x y
        coire::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        coire::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$height + 1}]
    }
    set errors [drc_errors $top]
    if {$errors != 0} {
        return "$errors DRC errors with via1 and met2 on the landings: [lrange [drc listall why] 0 3]"
    }
    return ""
}

proc drc_errors {cell} {
    drc style drc(full)
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    if {![string is integer -strict $count]} {
        error "no DRC count for $cell ($count)"
    }
    return $count
}

proc check_drc {cell} {
    set count [drc_errors $cell]
    if {$count != 0} {
        load $cell
        select top cell
        return "$count DRC errors: [lrange [drc listall why] 0 1]"
    }
    return ""
}

# Places cells side by side in a new cell, each at the right edge of the one before
proc abut {top cells} {
    load $top -silent
    set x 0
    set index 0
    foreach cell $cells {
        box values [coire::um $x] 0 [coire::um $x] 0
        getcell $cell
        identify U[incr index]
        select clear
        set x [expr {$x + [dict get [coire::gate_geometry $cell] width]}]
    }
    select top cell
    set found [box values]
    select clear
    set height [dict get [coire::gate_geometry [lindex $cells 0]] height]
    if {$found ne [list 0 0 [units $x] [units $height]]} {
        error "cells {$cells} in a row span {$found}, not $x um"
    }
    return $top
}

proc check_abutted {left rights} {
    set failed {}
    foreach right $rights {
        set count [drc_errors [abut pair_${left}_$right [list $left $right]]]
        if {$count != 0} {
            lappend failed "$right ($count)"
        }
    }
    if {$failed ne ""} {
        return "DRC errors next to [join $failed {, }]"
    }
    return ""
}

# Two cells drawn 0.6 um into each other must give DRC errors, so that a
# count of zero above is known to come from a working check.
proc check_drc_finds_overlap {} {
    set cell [coire::dec_nand2 {}]
    set width [dict get [coire::gate_geometry $cell] width]
    load overlap -silent
    box values 0 0 0 0
    getcell $cell
    box values [coire::um [expr {$width - 0.6}]] 0 [coire::um [expr {$width - 0.6}]] 0
    getcell $cell
    select clear
    if {[drc_errors overlap] == 0} {
        return "no DRC error found in two overlapping cells"
    }
    return ""
}

proc check_common_height {cells} {
    set heights {}
    foreach cell $cells {
        lappend heights [dict get [coire::gate_geometry $cell] height]
    }
    set height [lindex $heights 0]
    foreach value $heights {
        if {![near $value $height]} {
            return "heights are {$heights}"
        }
    }
    if {$height > 12} {
        return "height $height um is above 12 um"
    }
    return ""
}

proc check_missing_design {} {
    global scratch
    set saved $coire::gate_design
    set coire::gate_design [file join $scratch no_decoder.tcl]
    set problem [fails_with {coire::dec_nand2 {}} {dec_nand2 no_decoder.tcl missing}]
    set coire::gate_design $saved
    return $problem
}

# CASES

proc run_cases {} {
    foreach {key value word} {
        colour red colour
        kit nokit nokit
        fingers 0 fingers
        fingers 17 fingers
        fingers 2.5 fingers
        fingers four fingers
        length 0.505 length
        length 20.005 length
        length {} length
        length 1.002 length
    } {
        rejects unit_resistor [list $key $value] $word
    }
    rejects unit_resistor {fingers} ""

    foreach {key value word} {
        colour red colour
        kit nokit nokit
        width 0.83 width
        width 40.01 width
        width wide width
        width 4.005 width
        length 0.145 length
        length 0.255 length
        length 0.152 length
        strips metal2 strips
    } {
        rejects tap_switch [list $key $value] $word
    }
    rejects tap_switch {width} ""
    rejects tap_switch {width 2 strips li} {strips width}

    foreach {key value word} {
        colour red colour
        kit nokit nokit
        inner_width 2.99 inner_width
        inner_width 1000.01 inner_width
        inner_width 20.005 inner_width
        inner_height 2.99 inner_height
        inner_height 1000.01 inner_height
        inner_height tall inner_height
        width 0.405 width
        width 5.005 width
        width 0.602 width
        deep_nwell -1 deep_nwell
        deep_nwell 2 deep_nwell
        deep_nwell 0.5 deep_nwell
    } {
        rejects guard_ring [list $key $value] $word
    }
    rejects guard_ring {deep_nwell} ""

    foreach generator {dummy_row matched_pair} {
        foreach {parameters words} {
            {colour red} colour
            {unit inductor} unit
            {count many} count
            {count} ""
            {unit_parameters {fingers 17}} fingers
            {unit_parameters {fingers}} unit_parameters
            {unit_parameters {kit nokit}} nokit
        } {
            rejects $generator $parameters $words
        }
    }
    foreach {parameters words} {
        {count 0} count
        {count 65} count
        {dummies -1} dummies
        {dummies 5} dummies
        {count 0x3} count
        {count { 3}} count
        {count 010} count
    } {
        rejects dummy_row $parameters $words
    }
    foreach {parameters words} {
        {series 2} series
        {series yes} series
        {series 1 count 129} count
        {series 1 dummies 2} dummies
        {series 1 unit tap_switch unit_parameters {width 4}} {series tap_switch}
    } {
        rejects dummy_row $parameters $words
    }
    rejects matched_pair {count 0} count
    rejects matched_pair {count 9} count
    rejects matched_pair {unit tap_switch unit_parameters {width 2.3}} {width 2.36}

    check_variant unit_resistor {} unit_resistor_f4_l0p51 \
        {A metal1 B metal1 SUB metal1} {devices {check_resistor 4 0.51}}
    check_variant unit_resistor {fingers 3 length 2} unit_resistor_f3_l2 \
        {A metal1 B metal1 SUB metal1} {devices {check_resistor 3 2}}

    check_variant tap_switch {} tap_switch_w4_l0p15 \
        {D metal1 G metal1 S metal2 B metal1} {devices {check_switch 4 0.15}}
    check_variant tap_switch {width 1.2 length 0.2} tap_switch_w1p2_l0p2 \
        {D metal1 G metal1 S metal2 B metal1} {devices {check_switch 1.2 0.2}}
    build tap_switch {strips metal1} tap_switch_w4_l0p15
    check_variant tap_switch {strips li} tap_switch_w4_l0p15_li \
        {D metal1 G metal1 S metal2 B metal1} {devices {check_switch 4 0.15}}

    set size [ring_size 20 0.6 1]
    check_variant guard_ring {} guard_ring_20x20_w0p6_dnw \
        {RING metal1 NWELL metal1} [list size [list check_box $size $size]]
    check_variant guard_ring {inner_width 10 inner_height 6 width 1 deep_nwell 0} guard_ring_10x6_w1 \
        {RING metal1} [list size [list check_box [ring_size 10 1 0] [ring_size 6 1 0]]]

    check_variant dummy_row {} row_res_f4_l0p51_n8_d1 \
        [concat [numbered 8 {A metal1 B metal1}] {SUB metal1}] {
            devices {check_array unit_resistor {} {0 1 2 3 4 5 6 7 8 0}}
            width {check_width unit_resistor {} 10}
        }
    check_variant dummy_row {unit tap_switch unit_parameters {width 4} count 3 dummies 2} row_sw_w4_l0p15_n3_d2 \
        [concat [numbered 3 {D metal1 G metal1 S metal2}] {B metal1}] {
            devices {check_array tap_switch {width 4} {0 0 1 2 3 0 0}}
            width {check_width tap_switch {width 4} 7}
        }

    check_variant dummy_row {count 4 series 1} row_res_f4_l0p51_n4_d1_s \
        [concat [junctions 4] {SUB metal1}] {
            devices {check_series 4 4}
            width {check_series_width 6}
        }

    check_variant matched_pair {count 2} pair_res_f4_l0p51_c2 \
        {A1 metal2 B1 metal2 A2 metal2 B2 metal2 SUB metal1} {
            devices {check_array unit_resistor {} {0 1 2 2 1 0}}
            width {check_width unit_resistor {} 6}
        }
    check_variant matched_pair {unit tap_switch unit_parameters {width 4} count 2} pair_sw_w4_l0p15_c2 \
        {D1 metal3 G1 metal3 S1 metal3 D2 metal3 G2 metal3 S2 metal3 B metal1} {
            devices {check_array tap_switch {width 4} {0 1 2 2 1 0}}
            width {check_width tap_switch {width 4} 6}
        }
    check_variant matched_pair {unit tap_switch unit_parameters {width 2.36}} pair_sw_w2p36_l0p15_c2 \
        {D1 metal3 G1 metal3 S1 metal3 D2 metal3 G2 metal3 S2 metal3 B metal1} {
            devices {check_array tap_switch {width 2.36} {0 1 2 2 1 0}}
        }
}

proc run_gate_cases {} {
    global gate_cells gate_schematics

    foreach generator $gate_cells {
        foreach {key value word} {
            colour red colour
            kit nokit nokit
            nfet_width wide nfet_width
            pfet_width {} pfet_width
            nfet_width 2.005 nfet_width
            pfet_width 1.505 pfet_width
            nfet_width 0.41 nfet_width
            nfet_fingers 0 nfet_fingers
            pfet_fingers 9 pfet_fingers
            pfet_fingers 1.5 pfet_fingers
            length 0.14 length
            length 0.51 length
            length 0.155 length
        } {
            rejects $generator [list $key $value] $word
        }
        rejects $generator {nfet_width} ""
        rejects $generator {nfet_width 0.8 nfet_fingers 2} nfet_width
        rejects $generator {nfet_width 3.3 nfet_fingers 1} nfet_width
        rejects $generator {pfet_width 3.7 pfet_fingers 1} pfet_width
    }
    rejects dec_nor2 {pfet_width 1.6 pfet_fingers 2} pfet_width
    check "gate cells refuse a missing design file" check_missing_design
    refuses "gate_geometry refuses a cell that no generator built" {coire::gate_geometry tap_switch_w4_l0p15} "not built"

    foreach cell $gate_cells {
        set sizes [design_sizes $cell]
        set inputs [dict get $gate_schematics $cell inputs]
        set ports [gate_ports $cell]
        check_variant $cell {} $cell $ports [list \
            order [list check_port_order [dict keys $ports]] \
            devices [list check_gate_devices $cell $sizes] \
            frame check_gate_frame \
            landings [list check_landings [lsort $inputs]] \
            drc check_drc]
    }
    check "gate cells share one height" [list check_common_height $gate_cells]

    # Every size is given, so that these cases do not follow the design's sizes
    check_variant dec_nand3 {nfet_width 4 nfet_fingers 2 pfet_width 1.5 pfet_fingers 1} dec_nand3_n4_nf2_p1p5_pf1_l0p15 \
        [gate_ports dec_nand3] {
            devices {check_gate_devices dec_nand3 {nfet {4 2} pfet {1.5 1} length 0.15}}
            landings {check_landings {A B C}}
            drc check_drc
        }
    check_variant dec_nor2 {nfet_width 2 nfet_fingers 1 pfet_width 9 pfet_fingers 3 length 0.2} dec_nor2_n2_nf1_p9_pf3_l0p2 \
        [gate_ports dec_nor2] {
            devices {check_gate_devices dec_nor2 {nfet {2 1} pfet {9 3} length 0.2}}
            landings {check_landings {A B}}
            drc check_drc
        }

    check "gate DRC finds two overlapping cells" check_drc_finds_overlap
    foreach cell $gate_cells {
        check "$cell abutted left of every gate cell" [list check_abutted $cell $gate_cells]
    }
}


# DECODER

# Label centres of a cell in um, from labels_of
proc label_places {cell} {
    set places {}
    dict for {name label} [labels_of $cell] {
        lassign $label index x1 y1 x2 y2
        dict set places $name [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
    return $places
}

proc decoder_ports {} {
    set ports {}
    foreach name {P2 P3 P4 B7 B6 B5 B4 B3 B2} {
        lappend ports $name metal3
    }
    lappend ports VDDD metal2 VSSD metal2 S1 metal2
    foreach {cycle count} {2 4 3 16 4 64} {
        for {set code 0} {$code < $count} {incr code} {
            lappend ports S${cycle}_$code metal2
        }
    }
    return $ports
}

# Every output leaves the top edge in the first column that it serves, the
# inputs leave the left edge, and the cell spans the 64 columns and its ring.
proc check_decoder_places {pitch cell} {
    set places [label_places $cell]
    lassign [dict get $places S4_0] - top
    foreach {name -} [decoder_ports] {
        lassign [dict get $places $name] x y
        if {[regexp {^S(\d)_?(\d*)$} $name -> cycle code]} {
            set column [lindex [coire::decoder_served $name] 0]
            if {$x < $column * $pitch || $x > ($column + 1) * $pitch} {
                return [format "%s is at x = %.3f um, outside column %d" $name $x $column]
            }
            if {abs($y - $top) > 1e-6} {
                return [format "%s is at y = %.3f um, not on the top edge at %.3f um" $name $y $top]
            }
        } elseif {[regexp {^[PB]\d$} $name] && $x > 0} {
            return [format "input %s is at x = %.3f um, inside the decoder" $name $x]
        }
    }
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    set width [expr {($urx - $llx) * 0.005}]
    set expected [expr {64 * $pitch + 12.9}]
    if {![near $width $expected]} {
        return [format "cell is %.3f um wide, expected %.3f um" $width $expected]
    }
    return ""
}

# With the gate generators' options the kit gives a pfet of 2.0 um in four
# fingers and one of 3.0 um in eight the same cell name. Built in one
# process, each must keep its own device.
proc check_hash_twins {} {
    set cells {}
    foreach {name width fingers} {twin_a 2.0 4 twin_b 3.0 8} {
        coire::new_cell $name
        coire::device M0 sky130_fd_pr__pfet_01v8 w $width l 0.15 nf $fingers \
            guard 0 viasrc 0 viadrn 0 viagate 0
        coire::finish
        lappend cells $name [expr {$width * $fingers}]
    }
    foreach {name total} $cells {
        set devices [devices_of $name]
        set found 0
        foreach device $devices {
            set parameters [lindex $device 2]
            set found [expr {$found + [dict get $parameters w]}]
        }
        if {![near $found $total]} {
            return "$name extracts [format %g $found] um of pfet, expected $total um"
        }
    }
    return ""
}

proc run_decoder_cases {} {
    foreach {key value word} {
        colour red colour
        kit nokit nokit
        pitch wide pitch
        pitch 7.9 pitch
        pitch 40.2 pitch
        pitch 11.605 pitch
    } {
        rejects tap_decoder [list $key $value] $word
    }
    rejects tap_decoder {pitch 8} {pitch}
    check "decoder pitch is two units of the ladder's string" {
        set pitch [coire::tap_pair_pitch]
        expr {[near $pitch 11.6] ? "" : "pitch $pitch um"}
    }
    check_variant tap_decoder {} tap_decoder [decoder_ports] \
        [list places [list check_decoder_places [coire::tap_pair_pitch]]]
    check "two kit device cells with one hash keep their own devices" check_hash_twins
}

# LADDER

proc ladder_ports {} {
    return {VREFP metal2 VREFN metal2 VRHP metal4 VRLP metal4 VRHN metal4 VRLN metal4
        P2 metal4 P3 metal4 P4 metal4 B7 metal4 B6 metal4 B5 metal4 B4 metal4 B3 metal4 B2 metal4
        VDDD metal4 VSSD metal4 VDDA metal1 VSSA metal1}
}

# Every inner tap is named in the top cell, at x = k pitches, and is no port
proc check_ladder_taps {cell} {
    set pitch [expr {[coire::tap_pair_pitch] / 2.0}]
    set labels [labels_of $cell]
    for {set tap 1} {$tap < 128} {incr tap} {
        if {![dict exists $labels T$tap]} {
            return "tap T$tap is not labelled"
        }
        lassign [dict get $labels T$tap] index x1 y1 x2 y2
        if {$index ne ""} {
            return "tap T$tap is a port"
        }
        set x [expr {($x1 + $x2) * 0.0025}]
        if {abs($x - $tap * $pitch) > 1e-6} {
            return [format "tap T%d is labelled at x = %.3f um, not %.3f um" $tap $x [expr {$tap * $pitch}]]
        }
    }
    return ""
}

# Gate routes of two nets closer than 0.46 um, where they overlap in
# height, stop the generator. The same net, or lines apart in height, pass.
proc check_ladder_clearance {} {
    foreach {verticals fails} {
        {{S4_1 10.0 30 26} {S4_2 10.45 30 27}} 1
        {{S4_2 10.45 30 27} {S4_1 10.0 30 26}} 1
        {{S4_1 10.0 30 26} {S4_2 10.46 30 27}} 0
        {{S4_1 10.0 30 26} {S4_1 10.2 30 27}} 0
        {{S4_1 10.0 30 29} {S4_2 10.2 28.4 26}} 0
        {{S4_1 10.0 30 29} {S4_2 10.2 28.8 26}} 1
    } {
        set failed [catch {coire::met2_clearance ladder $verticals} message]
        if {$failed != $fails} {
            return "{$verticals}: [expr {$failed ? "stopped ($message)" : "passed"}]"
        }
        if {$failed && ![string match "*S4_1*S4_2*" $message] && ![string match "*S4_2*S4_1*" $message]} {
            return "{$verticals}: the message does not name both nets: $message"
        }
    }
    return ""
}

proc run_ladder_cases {} {
    rejects ladder {colour red} colour
    rejects ladder {kit nokit} nokit
    check "ladder gate routes keep their clearance" check_ladder_clearance
    check_variant ladder {} ladder [ladder_ports] {
        taps check_ladder_taps
        order {check_port_order {VREFP VREFN VRHP VRLP VRHN VRLN P2 P3 P4 B7 B6 B5 B4 B3 B2 VDDD VSSD VDDA VSSA}}
    }
}

# MAIN

set scratch ""
set broken [catch {
    foreach source {coire unit_resistor tap_switch guard_ring arrays gates tap_decoder ladder} {
        source [file join [file dirname $here] layout $source.tcl]
    }
    close [file tempfile scratch coire_generators]
    file delete $scratch
    file mkdir $scratch
    cd $scratch
    run_cases
    run_gate_cases
    run_decoder_cases
    run_ladder_cases
} problem]
cd $here
if {$scratch ne ""} {
    file delete -force $scratch
}
if {$broken} {
    result "generators suite" $problem
    exit 1
}

# Magic exits with status 0 when a script stops on an uncaught error, so a
# complete run ends with a DONE line for the driver to look for.
puts DONE
exit [expr {$failed > 0}]
