set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source extract/reduce.tcl

set cases [file join $root tests cases reduce]
set scratch [file join $root build tests reduce]
file delete -force $scratch
file mkdir $scratch

# Resistors as {first second ohms} with the nodes in order, capacitors as
# a dict of node pairs to fF, and the device lines
proc read_reduced {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set resistors {}
    set capacitors {}
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            R* {lappend resistors [concat [lsort [lrange $fields 1 2]] [lindex $fields 3]]}
            C* {
                if {![regexp {^([0-9.eE+-]+)f$} [lindex $fields 3] -> femtofarads]} {
                    error "unparsed capacitance: $line"
                }
                dict set capacitors [lsort [lrange $fields 1 2]] $femtofarads
            }
            X* {lappend devices $fields}
        }
    }
    return [list $resistors $capacitors $devices]
}

proc run_case {name keep meshes short cell {positions ""}} {
    global cases scratch
    set out [file join $scratch $name.spice]
    reduce [file join $cases $name.spice] $positions $out $keep $meshes $short $cell
    return [read_reduced $out]
}

proc resistance {resistors first second} {
    set pair [lsort [list $first $second]]
    foreach resistor $resistors {
        if {[lrange $resistor 0 1] eq $pair} {
            return [lindex $resistor 2]
        }
    }
    return ""
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# ELIMINATION
# Without its 50 Ohm bridge the network is 40 || 60 = 24 Ohm; nodal
# analysis with the bridge gives 23.944 Ohm
check "a bridge becomes its resistance from port to pin" {
    lassign [run_case bridge T1 "" 0 0] resistors capacitors
    set value [resistance $resistors VDDD VDDD_t1]
    if {![near $value 23.9437 0.001]} {
        error "port to pin reads '$value' Ohm in: $resistors"
    }
    if {[llength $resistors] != 3} {
        error "[llength $resistors] resistors in place of 3: $resistors"
    }
}
check "a kept net keeps its resistors, a short one too" {
    lassign [run_case bridge T1 "" 0.1 0] resistors
    if {[resistance $resistors T1 T1_n1] != 0.01 || [resistance $resistors T1_n1 T1_t1] != 2} {
        error "the tap's resistors are changed: $resistors"
    }
}
check "the whole capacitance stays" {
    lassign [run_case bridge T1 "" 0 0] resistors capacitors
    set total 0.0
    dict for {pair femtofarads} $capacitors {
        set total [expr {$total + $femtofarads}]
    }
    if {![near $total 3.5 1e-4]} {
        error "$total fF in place of 3.5 fF"
    }
}

# CAPACITANCE OF AN ELIMINATED NODE
# The node joins 1 Ohm and 9 Ohm, in both orders, so its 3 fF splits
# 2.7 fF to the side of 1 Ohm and 0.3 fF to the other
proc shares {capacitors near_side far_side} {
    foreach {node expected} [list $near_side 2.7 $far_side 0.3] {
        set pair [lsort [list A $node]]
        if {![dict exists $capacitors $pair] || ![near [dict get $capacitors $pair] $expected 1e-6]} {
            error "capacitors $capacitors"
        }
    }
}
check "capacitance goes mostly to the side of 1 Ohm" {
    lassign [run_case strongest "" "" 0 0] resistors capacitors
    shares $capacitors VDDD_t1 VDDD_t2
    if {![near [resistance $resistors VDDD_t1 VDDD_t2] 10 1e-9]} {
        error "series resistance [resistance $resistors VDDD_t1 VDDD_t2]"
    }
}
check "capacitance goes mostly to the side of 1 Ohm, sides swapped" {
    lassign [run_case strongest_swapped "" "" 0 0] resistors capacitors
    shares $capacitors VDDD_t2 VDDD_t1
}

# SHORT SIZE
# 0.099 Ohm lies below the 0.1 Ohm size and 0.101 Ohm above it
check "a resistor just below the short size joins its nodes" {
    lassign [run_case short "" "" 0.1 0] resistors capacitors devices
    if {[lindex $devices 0 1] ne "VSSD"} {
        error "the first pin reads [lindex $devices 0 1]"
    }
    if {[resistance $resistors VSSD VSSD_t2] != 0.101 || [resistance $resistors VSSD_t2 VSSD_t3] != 7} {
        error "resistors $resistors"
    }
}
check "no short size keeps every resistor" {
    lassign [run_case short "" "" 0 0] resistors
    if {[llength $resistors] != 3} {
        error "resistors $resistors"
    }
}

# MESH CELLS
# Port to pin is 11 Ohm exactly, 9 Ohm with the free cell joined and
# 7 Ohm if the cell with the pin were joined as well
check "inner nodes of a free cell are joined" {
    lassign [run_case cells "" VSSD 0 2 [file join $cases cells.res.ext]] resistors
    set value [resistance $resistors VSSD VSSD_t1]
    if {![near $value 9 1e-6]} {
        error "port to pin reads '$value' Ohm: $resistors"
    }
}
check "without cells the reduction is exact" {
    lassign [run_case cells "" VSSD 0 0 [file join $cases cells.res.ext]] resistors
    set value [resistance $resistors VSSD VSSD_t1]
    if {![near $value 11 1e-6]} {
        error "port to pin reads '$value' Ohm: $resistors"
    }
}
check "a net that is not a mesh is not joined" {
    lassign [run_case cells "" VDDD 0 2 [file join $cases cells.res.ext]] resistors
    set value [resistance $resistors VSSD VSSD_t1]
    if {![near $value 11 1e-6]} {
        error "port to pin reads '$value' Ohm: $resistors"
    }
}

# INPUTS THAT MUST FAIL
check "a missing netlist fails" {
    fails_with {reduce [file join $cases none.spice] "" [file join $scratch none.spice] T1 "" 0 0} {missing}
}
check "a missing position file fails" {
    fails_with {reduce [file join $cases cells.spice] [file join $cases none.res.ext] [file join $scratch none.spice] "" VSSD 0 2} {missing}
}
check "a mesh node with no position fails" {
    set path [file join $scratch unplaced.res.ext]
    set file [open $path w]
    puts $file "scale 1000 1 500000\nrnode \"VSSD.n1\" 0 0 100 100 0"
    close $file
    fails_with {reduce [file join $cases cells.spice] [file join $scratch unplaced.res.ext] [file join $scratch none.spice] "" VSSD 0 2} {does not place}
}
check "a position file with no scale fails" {
    set path [file join $scratch unscaled.res.ext]
    set file [open $path w]
    puts $file "rnode \"VSSD.n1\" 0 0 100 100 0"
    close $file
    fails_with {reduce [file join $cases cells.spice] [file join $scratch unscaled.res.ext] [file join $scratch none.spice] "" VSSD 0 2} {before its scale}
}
check "a garbled line fails" {
    set path [file join $scratch garbled.spice]
    set file [open $path w]
    puts $file ".subckt garbled A\nR0 A_n1 A\nL0 A A_n1 1n\n.ends"
    close $file
    fails_with {reduce [file join $scratch garbled.spice] "" [file join $scratch none.spice] "" "" 0 0} {unparsed line}
}
check "an unparsed value fails" {
    set path [file join $scratch value.spice]
    set file [open $path w]
    puts $file ".subckt value A\nR0 A_n1 A 1k2\n.ends"
    close $file
    fails_with {reduce [file join $scratch value.spice] "" [file join $scratch none.spice] "" "" 0 0} {unparsed value}
}
check "a netlist cut short fails" {
    set path [file join $scratch cut.spice]
    set file [open $path w]
    puts $file ".subckt cut A\nR0 A_n1 A 1"
    close $file
    fails_with {reduce [file join $scratch cut.spice] "" [file join $scratch none.spice] "" "" 0 0} {no whole subcircuit}
}
check "a kept net with no resistor fails" {
    fails_with {reduce [file join $cases bridge.spice] "" [file join $scratch none.spice] T2 "" 0 0} {T2 has no resistor}
}
check "a negative short size fails" {
    fails_with {reduce [file join $cases bridge.spice] "" [file join $scratch none.spice] T1 "" -1 0} {at least 0}
}

puts [expr {$failed ? "FAILED $failed" : "DONE"}]
exit [expr {$failed ? 1 : 0}]
