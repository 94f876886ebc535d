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
proc ports_of {cell} {
    global scratch
    load $cell
    save [file join $scratch $cell]
    set file [open [file join $scratch $cell.mag]]
    set lines [split [read $file] \n]
    close $file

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
    } {
        rejects tap_switch [list $key $value] $word
    }
    rejects tap_switch {width} ""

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

# MAIN

set scratch ""
set broken [catch {
    foreach source {coire unit_resistor tap_switch guard_ring arrays} {
        source [file join [file dirname $here] layout $source.tcl]
    }
    close [file tempfile scratch coire_generators]
    file delete $scratch
    file mkdir $scratch
    cd $scratch
    run_cases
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
