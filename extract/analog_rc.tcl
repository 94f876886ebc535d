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
    set nets {}
    set patterns {}
    foreach name [split $names ,] {
        if {[regexp {^([A-Za-z_]+)(\d+)\.\.([A-Za-z_]+)(\d+)$} $name -> base first other last]} {
            if {$base ne $other || $first > $last} {
                error "'$name' is not a range of one net name"
            }
            for {set index $first} {$index <= $last} {incr index} {
                lappend nets $base$index
            }
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            lappend nets $name
        } elseif {[regexp {^[A-Za-z_*?][A-Za-z0-9_.*?]*$} $name] && [regexp {[*?]} $name]} {
            lappend patterns $name
        } else {
            error "'$name' is not a net name or a range"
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
    # A net that a pattern matched and Magic left as one node keeps its plain
    # capacitance, so only the nets with resistance are scaled below.
    # The substrate net keeps every capacitance to it on its port node, so it
    # is not scaled either.
    set nets [lmap net $nets {
        if {![dict exists $resistors $net] || $net eq $substrate} continue
        set net
    }]
    # SUBSTRATE CAPACITANCE
    # Magic spreads the whole capacitance of a net with resistance over its
    # pieces as capacitance to the substrate, and writes its coupling to
    # other nets as well, so the coupling would count twice. The substrate
    # share of each named net is scaled back to its total less the coupling,
    # which gives every net the capacitance of a plain extraction.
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
    foreach net $nets {
        set total [coire_get $totals $net]
        set to_substrate [coire_get $grounded $net]
        set own [expr {2 * $to_substrate - $total}]
        if {$to_substrate <= 0 || $own < -1e-20} {
            error [format "the net %s has %.4g fF to the substrate and %.4g fF in all, which is not Magic's doubled share" \
                $net [expr {$to_substrate * 1e15}] [expr {$total * 1e15}]]
        }
        dict set scales $net [expr {max($own, 0.0) / $to_substrate}]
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
    puts "wrote $out: [llength $ports] ports, wire resistance on [dict size $resistors] nets"
} message]} {
    puts "extraction failed: $message"
    set status 1
}
exit $status
