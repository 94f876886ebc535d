set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here common.tcl]

proc magic {script args} {
    global env
    set kit [file join $env(PDK_ROOT) [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}] libs.tech magic]
    set rcfile [file join $kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}].magicrc]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script {*}$args < /dev/null 2>@1} output]
    return [list $failed $output]
}

proc extract {gds cell out nets {substrate SUB}} {
    global root
    return [magic [file join $root extract analog_rc.tcl] $gds $cell $out $nets $substrate]
}

# A case that must stop names its reason and leaves no netlist behind
proc stops {name gds cell nets words {substrate SUB}} {
    global scratch
    set out [file join $scratch stopped.spice]
    file delete $out
    lassign [extract $gds $cell $out $nets $substrate] failed output
    if {!$failed} {
        result $name "exited with status 0"
        return
    }
    foreach word $words {
        if {[string first $word $output] < 0} {
            result $name "the output does not say '$word': [lindex [split [string trim $output] \n] end]"
            return
        }
    }
    if {[file exists $out]} {
        result $name "a netlist was written"
        return
    }
    result $name ""
}

# Nodes of every resistor, the subcircuit's name and ports, and the
# capacitance of each net to all others in fF, a piece (J0_t3) counting
# for its net
proc read_netlist {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set resistors {}
    set subcircuit {}
    set totals {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            .subckt {set subcircuit [lrange $fields 1 end]}
            R* {lappend resistors [lrange $fields 1 2]}
            C* {
                lassign $fields - first second value
                if {![regexp {^([0-9.eE+-]+)f$} $value -> femtofarads]} {
                    error "unparsed capacitance in $path: $line"
                }
                set ends [list [regsub {_[tn]\d+$} $first ""] [regsub {_[tn]\d+$} $second ""]]
                if {[lindex $ends 0] ne [lindex $ends 1]} {
                    foreach net $ends {
                        dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0) + $femtofarads}]
                    }
                }
            }
        }
    }
    return [list $subcircuit $resistors $totals]
}

# A plain extraction of the same cell, capacitance only
proc plain_extraction {gds cell} {
    global scratch
    set script [file join $scratch plain.tcl]
    set file [open $script w]
    puts $file [list gds read $gds]
    puts $file [list load $cell]
    puts $file "select top cell\nflatten plain\nload plain\nselect top cell\nextract do local"
    puts $file "ext2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0"
    puts $file "extract all\next2spice -o plain.spice\nquit -noprompt"
    close $file
    set here [pwd]
    cd $scratch
    lassign [magic $script] failed output
    cd $here
    if {$failed} {
        error "the plain extraction failed: $output"
    }
    return [lindex [read_netlist [file join $scratch plain.spice]] 2]
}

# The string of four units: its junctions get wire resistance and its body
# stays one node.
proc check_string {gds cell {nets J0..J4}} {
    global scratch
    set out [file join $scratch string.spice]
    lassign [extract $gds $cell $out $nets] failed output
    if {$failed} {
        return "stopped: [lindex [split [string trim $output] \n] end]"
    }
    lassign [read_netlist $out] subcircuit resistors totals
    if {$subcircuit ne [list $cell J0 J1 J2 J3 J4 SUB]} {
        return "subcircuit is {$subcircuit}"
    }
    set plain [plain_extraction $gds $cell]
    foreach net {J0 J1 J2 J3 J4 SUB} {
        set found [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0}]
        set wanted [expr {[dict exists $plain $net] ? [dict get $plain $net] : 0}]
        if {$wanted <= 0 || abs($found - $wanted) > 0.01} {
            return [format "%s holds %.3f fF, and %.3f fF in a plain extraction" $net $found $wanted]
        }
    }
    set nets {}
    foreach resistor $resistors {
        foreach node $resistor {
            if {![regexp {^(J\d)(_[tn]\d+)?$} $node -> net]} {
                return "a resistor reaches $node, which is no piece of a junction"
            }
            dict set nets $net 1
        }
    }
    if {[lsort [dict keys $nets]] ne {J0 J1 J2 J3 J4}} {
        return "resistance on {[lsort [dict keys $nets]]}, expected J0 to J4"
    }
    return ""
}

# Resistance between two nodes of a netlist's resistors, by nodal analysis
# with the second node grounded and 1 A into the first
proc resistance_between {resistors values from to} {
    set nodes [lsort -unique [concat {*}$resistors]]
    if {$from ni $nodes || $to ni $nodes} {
        error "no resistor reaches $from or $to"
    }
    set free [lsearch -all -inline -not -exact $nodes $to]
    set count [llength $free]
    set matrix [lrepeat $count [lrepeat [expr {$count + 1}] 0.0]]
    foreach resistor $resistors value $values {
        set conductance [expr {1.0 / $value}]
        lassign $resistor a b
        set i [lsearch -exact $free $a]
        set j [lsearch -exact $free $b]
        foreach {p q} [list $i $j $j $i] {
            if {$p < 0} continue
            lset matrix $p $p [expr {[lindex $matrix $p $p] + $conductance}]
            if {$q >= 0} {
                lset matrix $p $q [expr {[lindex $matrix $p $q] - $conductance}]
            }
        }
    }
    lset matrix [lsearch -exact $free $from] $count 1.0
    for {set k 0} {$k < $count} {incr k} {
        for {set row [expr {$k + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $k] / [lindex $matrix $k $k]}]
            for {set column $k} {$column <= $count} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $k $column]}]
            }
        }
    }
    set voltages [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $matrix $k $count]
        for {set column [expr {$k + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $matrix $k $column] * [lindex $voltages $column]}]
        }
        lset voltages $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return [lindex $voltages [lsearch -exact $free $from]]
}

# The met2 bus of 200 um by 0.5 um is 400 squares of 0.125 Ohm, 50 Ohm, and
# the via and the head add a few Ohm. Subcells that label pieces of the bus
# must not make it one node.
proc check_labelled_bus {gds} {
    global scratch
    set out [file join $scratch bus.spice]
    lassign [extract $gds labelled_bus $out BUS] failed output
    if {$failed} {
        return "stopped: [lindex [split [string trim $output] \n] end]"
    }
    set file [open $out]
    set lines [split [read $file] \n]
    close $file
    set resistors {}
    set values {}
    set head ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            R* {
                lappend resistors [lrange $fields 1 2]
                lappend values [lindex $fields 3]
            }
            X* {set head [lindex $fields 1]}
        }
    }
    set ohms [resistance_between $resistors $values $head BUS]
    if {$ohms < 50 || $ohms > 60} {
        return [format "%.2f Ohm from BUS to the unit, expected 50 Ohm to 60 Ohm" $ohms]
    }
    return ""
}

# Capacitance between two nets of a netlist in fF, a piece counting for
# its net and a generated name matching without its #
proc coupling_between {path one other} {
    set file [open $path]
    set text [read $file]
    close $file
    set sum 0.0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match C* [lindex $fields 0]]} continue
        set ends [lmap node [lrange $fields 1 2] {string trimright [regsub {_[tn]\d+$} $node ""] #}]
        if {[lsort $ends] eq [lsort [list $one $other]]} {
            if {![regexp {^([0-9.eE+-]+)f$} [lindex $fields 3] -> femtofarads]} {
                error "unparsed capacitance in $path: $line"
            }
            set sum [expr {$sum + $femtofarads}]
        }
    }
    return $sum
}

# The unit's unlabelled head, given resistance by a pattern, keeps its own
# capacitance and its coupling to the bus, which Magic leaves out of the
# netlist of an unlabelled net that it takes apart
proc check_unlabelled {gds} {
    global scratch
    set out [file join $scratch unlabelled.spice]
    lassign [extract $gds unlabelled_pair $out BUS,a_*] failed output
    if {$failed} {
        return "stopped: [lindex [split [string trim $output] \n] end]"
    }
    lassign [read_netlist $out] subcircuit resistors totals
    set plain [plain_extraction $gds unlabelled_pair]
    # The plain extraction keeps the unit's own label on the head, so the
    # head is found in each netlist as the unit's second terminal
    set heads {}
    foreach path [list $out [file join $scratch plain.spice]] {
        set file [open $path]
        regexp -line {^X\S* \S+ (\S+) } [read $file] -> node
        close $file
        lappend heads [string trimright [regsub {_t\d+$} $node ""] #]
    }
    lassign $heads head plain_head
    if {![string match a_* $head]} {
        return "the unit's head is $head, not an unlabelled net"
    }
    foreach net [list BUS $head] wanted [list [dict get $plain BUS] [dict get $plain $plain_head]] {
        set found [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0}]
        if {abs($found - $wanted) > 0.01} {
            return [format "%s holds %.3f fF, and %.3f fF in a plain extraction" $net $found $wanted]
        }
    }
    set found [coupling_between $out BUS $head]
    set wanted [coupling_between [file join $scratch plain.spice] BUS $plain_head]
    if {$wanted < 0.5 || abs($found - $wanted) > 0.01} {
        return [format "BUS couples %.3f fF to the unlabelled head, and %.3f fF in a plain extraction" $found $wanted]
    }
    return ""
}

set scratch ""
set broken [catch {
    close [file tempfile scratch coire_extraction]
    file delete $scratch
    file mkdir $scratch

    # LAYOUT
    set design [file join $scratch design.tcl]
    set file [open $design w]
    puts $file {set primitives {dummy_row {count 4 series 1}}}
    close $file
    lassign [magic [file join $root layout build.tcl] $design $scratch] stopped output
    set cell row_res_f4_l0p51_n4_d1_s
    set gds [file join $scratch $cell.gds]
    if {$stopped || ![file isfile $gds]} {
        error "the string of four units did not build: $output"
    }

    set bus_gds [file join $scratch labelled_bus.gds]
    lassign [magic [file join $root tests cases labelled_bus.tcl] $bus_gds] stopped output
    if {$stopped || ![file isfile $bus_gds]} {
        error "the labelled bus did not build: $output"
    }

    set pair_gds [file join $scratch unlabelled_pair.gds]
    lassign [magic [file join $root tests cases unlabelled_pair.tcl] $pair_gds] stopped output
    if {$stopped || ![file isfile $pair_gds]} {
        error "the unlabelled pair did not build: $output"
    }

    # CASES
    check "string of four units gets resistance on its junctions alone" [list check_string $gds $cell]
    check "bus labelled in its subcells keeps its resistance along its length" [list check_labelled_bus $bus_gds]
    check "pattern names the junctions as the range does" [list check_string $gds $cell J*]
    check "unlabelled net with resistance keeps its capacitance and coupling" [list check_unlabelled $pair_gds]
    check "substrate named with the junctions keeps its plain capacitance" {
        set out [file join $scratch substrate.spice]
        lassign [extract $gds $cell $out J0..J4,SUB] failed output
        if {$failed} {
            error "stopped: [lindex [split [string trim $output] \n] end]"
        }
        lassign [read_netlist $out] subcircuit resistors totals
        set plain [plain_extraction $gds $cell]
        set found [dict get $totals SUB]
        expr {abs($found - [dict get $plain SUB]) <= 0.01 ? "" : "SUB holds $found fF, plain [dict get $plain SUB] fF"}
    }
    stops "pattern that matches no net stops" $gds $cell J0..J4,K* [list "no net of $cell matches 'K*'"]
    stops "missing layout stops" [file join $scratch none.gds] $cell J0..J4 {none.gds is missing}
    stops "cell not in the layout stops" $gds nocell J0..J4 {holds no cell nocell}
    stops "net with no wiring stops" $gds $cell J0..J5 {J5 has no wire resistance}
    stops "falling range stops" $gds $cell J4..J0 {not a range}
    stops "range of two names stops" $gds $cell J0..K4 {not a range}
    stops "garbled net name stops" $gds $cell J-1 {not a net name}
    stops "substrate that is no port stops" $gds $cell J0..J4 {no port VSSD} VSSD
    check "missing arguments stop" {
        lassign [magic [file join $root extract analog_rc.tcl]] stopped output
        expr {$stopped && [string match *usage* $output] ? "" : "status $stopped: $output"}
    }
} problem]
if {$scratch ne ""} {
    file delete -force $scratch
}
if {$broken} {
    result "extraction suite" $problem
    exit 1
}
puts DONE
exit [expr {$failed > 0}]
