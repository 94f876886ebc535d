# The net of a node: a named net for any of its pieces (VRHP.t5, a_12_34.n3),
# else the node
proc coire_net {node nets} {
    set base [regsub {\.[nt][0-9]+$} $node ""]
    return [expr {$base in $nets ? $base : $node}]
}

proc coire_get {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

# A value as Magic writes it (2.66f, 0.5a, 1.2p), in farads
proc coire_farads {value} {
    if {![regexp {^([0-9.eE+-]+)([fap]?)$} $value -> number prefix] || ![string is double -strict $number]} {
        error "unparsed capacitance '$value'"
    }
    return [expr {$number * [dict get {f 1e-15 a 1e-18 p 1e-12 "" 1.0} $prefix]}]
}

set status 0
if {[catch {
    # Magic's argv holds its own options too, so the arguments are the words
    # after this script
    set arguments [lrange $argv [expr {[lsearch -glob $argv *analog_rc.tcl] + 1}] end]
    if {[llength $arguments] != 5} {
        error "usage: magic -dnull -noconsole -rcfile KIT.magicrc extract/analog_rc.tcl GDS CELL OUT NET,NET,... SUBSTRATE (T1..T127 names a range, a_* every net that matches)"
    }
    lassign $arguments gds cell out names substrate
    if {![file isfile $gds]} {
        error "$gds is missing"
    }
    source [file join [file dirname [file normalize [lindex $argv [lsearch -glob $argv *analog_rc.tcl]]]] names.tcl]
    set nets {}
    set patterns {}
    foreach name [extract_net_names $names] {
        if {[string match {*[*?]*} $name]} {
            lappend patterns $name
        } else {
            lappend nets $name
        }
    }

    # FLAT EXTRACTION
    # The settings are those of the sign-off's own resistance extraction,
    # except that only the nets named get their wire resistance, and every
    # other net is extracted as capacitance only.
    crashbackups stop
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    set out [file normalize $out]
    set folder [file dirname $out]
    file mkdir $folder
    cd $folder
    # Only the cell's own labels are kept, as in the sign-off's flattened
    # layout. With every subcell's labels flattened in as well, Magic took a
    # bus for one node and put its resistance in each drain's branch (44 Ohm
    # to every drain in place of 57 Ohm to 92 Ohm along the bus).
    foreach subcell [cellname list allcells] {
        if {$subcell eq $cell || $subcell eq "(UNNAMED)"} continue
        load $subcell
        select top cell
        erase labels
    }
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    extract all

    set named $nets

    # A pattern names every net of the flattened cell that it matches, by the
    # names of the node lines that Magic wrote
    if {$patterns ne {}} {
        set file [open ${cell}_flat.ext]
        set all {}
        foreach line [split [read $file] \n] {
            if {[regexp {^node "([^"]+)"} $line -> node]} {
                lappend all $node
            }
        }
        close $file
        foreach pattern $patterns {
            set matched [lsearch -all -inline -glob $all $pattern]
            if {$matched eq {}} {
                error "no net of $cell matches '$pattern'"
            }
            foreach net $matched {
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    extresist threshold 0
    extresist tolerance 1e-6
    # Magic takes one net for each include. A generated name ends in # in
    # the .ext file, where include looks for it, and loses it in the netlist.
    foreach net $nets {
        extresist include $net
    }
    set nets [lmap net $nets {string trimright $net #}]
    extresist all
    ext2spice extresist on
    ext2spice -o ${cell}_flat.spice

    # NAMES
    # Magic joins the levels of a flattened name and the pieces of a net with
    # dots, which the sign-off's probes take for levels of the hierarchy, so
    # every dot of a node becomes an underscore.
    set file [open ${cell}_flat.spice]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set lines {}
    set renamed {}
    set resistors {}
    set capacitors {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        # Magic marks a node of nothing but capacitance with an inline comment
        set comment [lsearch -glob $fields {$*}]
        if {$comment >= 0} {
            set fields [lrange $fields 0 [expr {$comment - 1}]]
        }
        set kind [string index [lindex $fields 0] 0]
        set first [lindex $fields 0]
        if {$first eq "" || [string index $first 0] eq "*" || $first eq ".ends"} {
            lappend lines $line
            continue
        }
        if {$first eq ".subckt"} {
            lset fields 1 $cell
            set ports [lrange $fields 2 end]
            lappend lines [join $fields]
            continue
        }
        switch -- $kind {
            R - C {
                if {[llength $fields] != 4} {
                    error "unparsed netlist line: $line"
                }
                set nodes {1 2}
                if {$kind eq "R"} {
                    foreach index $nodes {
                        set net [regsub {\.[nt][0-9]+$} [lindex $fields $index] ""]
                        dict set resistors $net 1
                    }
                } else {
                    lappend capacitors [llength $lines] [lrange $fields 1 3]
                }
            }
            X {
                set model [lsearch -glob $fields sky130_fd_pr__*]
                if {$model < 2} {
                    error "unparsed netlist line: $line"
                }
                set nodes {}
                for {set index 1} {$index < $model} {incr index} {
                    lappend nodes $index
                }
            }
            default {error "unparsed netlist line: $line"}
        }
        foreach index $nodes {
            set node [lindex $fields $index]
            set name [string map {. _} $node]
            if {[dict exists $renamed $name] && [dict get $renamed $name] ne $node} {
                error "nodes [dict get $renamed $name] and $node both become $name"
            }
            dict set renamed $name $node
            lset fields $index $name
        }
        lappend lines [join $fields]
    }

    # COUPLING OF UNLABELLED NETS
    # Magic names an unlabelled net by a position and a #, and once such a
    # net has wire resistance ext2spice writes none of its coupling to other
    # nets. The coupling is read from the extraction itself and put on the
    # piece nearest the position that names the net, as Magic puts the
    # coupling of a labelled net on its label.
    set killed {}
    set pieces {}
    set file [open ${cell}_flat.res.ext]
    while {[gets $file line] >= 0} {
        if {[regexp {^killnode "([^"]+#)"$} $line -> node]} {
            dict set killed $node 1
        } elseif {[regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> node x y]} {
            dict lappend pieces [regsub {\.[nt][0-9]+$} $node ""] [list $node $x $y]
        }
    }
    close $file
    set file [open ${cell}_flat.ext]
    set cscale ""
    set places {}
    set ground_of {}
    set couplings {}
    while {[gets $file line] >= 0} {
        if {[regexp {^scale \S+ (\S+) \S+$} $line -> cscale]} continue
        if {[regexp {^node "([^"]+)" \S+ (\S+) (-?\d+) (-?\d+) } $line -> node attofarads x y]} {
            if {[dict exists $killed $node]} {
                dict set places $node [list $x $y]
                dict set ground_of [string trimright $node #] $attofarads
            }
        } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> first second attofarads]} {
            if {[dict exists $killed $first] || [dict exists $killed $second]} {
                lappend couplings $first $second $attofarads
            }
        }
    }
    close $file
    if {$cscale eq "" && $killed ne {}} {
        error "${cell}_flat.ext has no scale line"
    }
    set anchors {}
    foreach node [dict keys $killed] {
        set base [string trimright $node #]
        if {![dict exists $places $node] || ![dict exists $pieces $base]} {
            error "Magic placed no piece of the unlabelled net $base"
        }
        lassign [dict get $places $node] x0 y0
        set best ""
        foreach piece [dict get $pieces $base] {
            lassign $piece name x y
            set distance [expr {abs($x - $x0) + abs($y - $y0)}]
            if {$best eq "" || $distance < $nearest} {
                set best $name
                set nearest $distance
            }
        }
        dict set anchors $node $best
    }
    set end [lsearch -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "Magic wrote no end to the subcircuit"
    }
    set added {}
    foreach {first second attofarads} $couplings {
        # Coupling to the substrate's own net stays in the share that
        # Magic spread over the pieces
        if {[string trimright $first #] eq $substrate || [string trimright $second #] eq $substrate} continue
        set ends {}
        foreach node [list $first $second] {
            if {[dict exists $anchors $node]} {
                lappend ends [dict get $anchors $node]
            } elseif {[dict exists $renamed $node]} {
                lappend ends $node
            } elseif {[dict exists $renamed [string trimright $node #]]} {
                lappend ends [string trimright $node #]
            } else {
                error "the coupling of $first to $second reaches no node of the netlist"
            }
        }
        set value [format %.6gf [expr {$attofarads * $cscale * 1e-3}]]
        lappend capacitors [expr {$end + [llength $added]}] [concat $ends $value]
        lappend added "Cu[expr {[llength $added] + 1}] [string map {. _} [join $ends]] $value"
    }
    # Magic gives such a net no capacitance of its own to the substrate, and
    # spreads only its coupling over its pieces. A net with no coupling gets
    # its own capacitance on the piece that names it.
    foreach node [dict keys $killed] {
        set base [string trimright $node #]
        dict set ground_of $base [expr {[dict get $ground_of $base] * $cscale * 1e-18}]
    }

    set lines [linsert $lines $end {*}$added]

    # CHECKS
    if {![info exists ports]} {
        error "Magic wrote no subcircuit for $cell"
    }
    foreach net $named {
        if {![dict exists $resistors $net]} {
            error "the net $net has no wire resistance in the extraction"
        }
    }
    foreach net [dict keys $resistors] {
        if {$net ni $nets} {
            error "the net $net was extracted with resistance, and is not named"
        }
    }
    # A labelled net that a pattern matched and Magic left as one node keeps
    # its plain capacitance, so only the nets with resistance and the
    # unlabelled nets that Magic took apart are scaled below.
    # The substrate net keeps every capacitance to it on its port node, so it
    # is not scaled either.
    set nets [lmap net $nets {
        if {$net eq $substrate || !([dict exists $resistors $net] || [dict exists $ground_of $net])} continue
        set net
    }]
    # SUBSTRATE CAPACITANCE
    # Magic spreads the whole capacitance of a labelled net with resistance
    # over its pieces as capacitance to the substrate, and writes its
    # coupling to other nets as well, so the coupling would count twice. The
    # substrate share of each named net is scaled back to its total less the
    # coupling, and that of an unlabelled net to its own capacitance to the
    # substrate, which gives every net the capacitance of a plain extraction.
    if {$substrate ni $ports} {
        error "$cell has no port $substrate for the substrate"
    }
    set totals {}
    set grounded {}
    foreach {line capacitor} $capacitors {
        lassign $capacitor first second value
        set farads [coire_farads $value]
        set ends [list [coire_net $first $nets] [coire_net $second $nets]]
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        foreach net $ends other [lreverse $ends] {
            if {$net in $nets} {
                dict set totals $net [expr {[coire_get $totals $net] + $farads}]
                if {$other eq $substrate} {
                    dict set grounded $net [expr {[coire_get $grounded $net] + $farads}]
                }
            }
        }
    }
    set scales {}
    set lumped {}
    foreach net $nets {
        set total [coire_get $totals $net]
        set to_substrate [coire_get $grounded $net]
        set own [expr {2 * $to_substrate - $total}]
        if {[dict exists $ground_of $net]} {
            if {abs($own) > 1e-3 * $total} {
                error [format "the unlabelled net %s has %.4g fF to the substrate and %.4g fF in all, which is not its coupling alone" \
                    $net [expr {$to_substrate * 1e15}] [expr {$total * 1e15}]]
            }
            if {$to_substrate > 0} {
                dict set scales $net [expr {[dict get $ground_of $net] / $to_substrate}]
            } else {
                lappend lumped $net
            }
            continue
        }
        if {$to_substrate <= 0 || $own < -1e-20} {
            error [format "the net %s has %.4g fF to the substrate and %.4g fF in all, which is not Magic's doubled share" \
                $net [expr {$to_substrate * 1e15}] [expr {$total * 1e15}]]
        }
        dict set scales $net [expr {max($own, 0.0) / $to_substrate}]
    }
    set end [lsearch -regexp $lines {^\.ends}]
    set count 0
    foreach net $lumped {
        set node [string map {. _} [dict get $anchors $net#]]
        set line [format "Cg%d %s %s %.6gf" [incr count] $node $substrate [expr {[dict get $ground_of $net] * 1e15}]]
        set lines [linsert $lines $end $line]
        incr end
    }
    foreach {line capacitor} $capacitors {
        lassign $capacitor first second value
        foreach node [list $first $second] other [list $second $first] {
            set net [coire_net $node $nets]
            if {$net in $nets && $other eq $substrate} {
                set fields [regexp -all -inline {\S+} [lindex $lines $line]]
                lset fields 3 [format %.6gf [expr {[coire_farads $value] * [dict get $scales $net] * 1e15}]]
                lset lines $line [join $fields]
            }
        }
    }

    set file [open $out w]
    puts $file "* $cell, extracted flat by Magic (extract/analog_rc.tcl), with wire resistance on [llength $nets] named nets and capacitance only on the rest"
    puts $file [join $lines \n]
    close $file
    puts "wrote $out: [llength $ports] ports, wire resistance on [dict size $resistors] nets, [llength $added] couplings of unlabelled nets read from the extraction"
} message]} {
    puts "extraction failed: $message"
    set status 1
}
exit $status
