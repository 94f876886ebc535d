source [file join [file dirname [file normalize [info script]]] names.tcl]

proc reduce_net {node} {
    return [regsub {_[nt][0-9]+$} $node ""]
}

# A value with a unit as SPICE writes it (2.66f, 0.5a, 1.2p, 12.8), in
# the unit itself
proc reduce_value {value} {
    if {![regexp {^([0-9.eE+-]+)([fapnum]?)$} $value -> number prefix] || ![string is double -strict $number]} {
        error "unparsed value '$value'"
    }
    return [expr {$number * [dict get {f 1e-15 a 1e-18 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0} $prefix]}]
}

proc reduce_matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# UNION OF NODES
proc reduce_find {node} {
    global parent
    set root $node
    while {[info exists parent($root)]} {
        set root $parent($root)
    }
    while {[info exists parent($node)] && $parent($node) ne $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

# Joins two nodes and returns 1, keeping a port's name; two ports stay apart
proc reduce_join {first second ports} {
    global parent
    set first [reduce_find $first]
    set second [reduce_find $second]
    if {$first eq $second} {
        return 0
    }
    if {[dict exists $ports $second]} {
        lassign [list $second $first] first second
    }
    if {[dict exists $ports $second]} {
        return 0
    }
    set parent($second) $first
    return 1
}

# Fill-in less degree: what eliminating the node adds to the count of
# resistors
proc reduce_cost {node limit} {
    global conductance
    set neighbours [dict keys $conductance($node)]
    set degree [llength $neighbours]
    if {$degree > $limit} {
        return $degree
    }
    set added 0
    for {set first 0} {$first < $degree} {incr first} {
        set links $conductance([lindex $neighbours $first])
        for {set second [expr {$first + 1}]} {$second < $degree} {incr second} {
            if {![dict exists $links [lindex $neighbours $second]]} {
                incr added
            }
        }
    }
    return [expr {$added - $degree}]
}

proc reduce_add_capacitance {first second farads} {
    global capacitance
    if {$first eq $second} {
        return
    }
    foreach {one other} [list $first $second $second $first] {
        if {![info exists capacitance($one)]} {
            set capacitance($one) {}
        }
        if {[dict exists $capacitance($one) $other]} {
            dict set capacitance($one) $other [expr {[dict get $capacitance($one) $other] + $farads}]
        } else {
            dict set capacitance($one) $other $farads
        }
    }
}

# Star to mesh: the node's neighbours are joined among themselves, which
# keeps every resistance between them exactly. Its capacitance is shared
# among them in proportion to their conductance to it.
proc reduce_eliminate {node} {
    global conductance capacitance
    set links $conductance($node)
    set total 0.0
    dict for {neighbour value} $links {
        set total [expr {$total + $value}]
        dict unset conductance($neighbour) $node
    }
    set neighbours [dict keys $links]
    set degree [llength $neighbours]
    for {set first 0} {$first < $degree} {incr first} {
        set one [lindex $neighbours $first]
        set one_value [dict get $links $one]
        for {set second [expr {$first + 1}]} {$second < $degree} {incr second} {
            set other [lindex $neighbours $second]
            set value [expr {$one_value * [dict get $links $other] / $total}]
            if {[dict exists $conductance($one) $other]} {
                set value [expr {$value + [dict get $conductance($one) $other]}]
            }
            dict set conductance($one) $other $value
            dict set conductance($other) $one $value
        }
    }
    unset conductance($node)
    if {[info exists capacitance($node)]} {
        dict for {other farads} $capacitance($node) {
            dict unset capacitance($other) $node
            dict for {neighbour value} $links {
                reduce_add_capacitance $neighbour $other [expr {$farads * $value / $total}]
            }
        }
        unset capacitance($node)
    }
}

# Reads Magic's node positions (rnode lines) in um
proc reduce_positions {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set unit ""
    set positions {}
    while {[gets $file line] >= 0} {
        if {[regexp {^scale \S+ \S+ (\S+)$} $line -> scale]} {
            # The length scale is in units of 1e-8 um (500000 for sky130's
            # 0.005 um grid)
            set unit [expr {$scale * 1e-8}]
        } elseif {[string match "rnode *" $line]} {
            if {$unit eq ""} {
                close $file
                error "$path gives node positions before its scale"
            }
            if {![regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> name x y]} {
                close $file
                error "unparsed line in $path: $line"
            }
            dict set positions [string map {. _} $name] [list [expr {$x * $unit}] [expr {$y * $unit}]]
        }
    }
    close $file
    if {$unit eq ""} {
        error "$path has no scale line"
    }
    return $positions
}

proc reduce {in positions_file out keep_names mesh_names short_ohm cell_um} {
    global parent conductance capacitance
    array unset parent
    array unset conductance
    array unset capacitance
    foreach {name value} [list short $short_ohm cell $cell_um] {
        if {![string is double -strict $value] || $value < 0} {
            error "the $name size '$value' is not a number of at least 0"
        }
    }
    set keep [extract_net_names $keep_names]
    set meshes [extract_net_names $mesh_names]
    if {![file isfile $in]} {
        error "$in is missing"
    }

    # NETLIST
    set file [open $in]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set comments {}
    set subcircuit ""
    set ports {}
    set resistors {}
    set capacitors {}
    set devices {}
    set pins {}
    set ended 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {$first eq ""} continue
        if {[string index $first 0] eq "*"} {
            lappend comments $line
            continue
        }
        if {$ended} {
            error "unparsed line after .ends in $in: $line"
        }
        switch -glob -- $first {
            .subckt {
                set subcircuit [lrange $fields 0 1]
                foreach port [lrange $fields 2 end] {
                    dict set ports $port 1
                }
            }
            .ends {set ended 1}
            R* {
                if {[llength $fields] != 4} {
                    error "unparsed line in $in: $line"
                }
                lappend resistors [lindex $fields 1] [lindex $fields 2] [reduce_value [lindex $fields 3]]
            }
            C* {
                if {[llength $fields] != 4} {
                    error "unparsed line in $in: $line"
                }
                lappend capacitors [lindex $fields 1] [lindex $fields 2] [reduce_value [lindex $fields 3]]
            }
            X* {
                set model [lsearch -glob $fields sky130_fd_pr__*]
                if {$model < 2} {
                    error "unparsed line in $in: $line"
                }
                foreach pin [lrange $fields 1 [expr {$model - 1}]] {
                    dict set pins $pin 1
                }
                lappend devices $fields $model
            }
            default {error "unparsed line in $in: $line"}
        }
    }
    if {$subcircuit eq "" || !$ended} {
        error "$in holds no whole subcircuit"
    }

    # KEPT NODES
    # Ports, device pins and every piece of a net that is kept as it is
    set fixed $ports
    dict for {pin -} $pins {
        dict set fixed $pin 1
    }
    set kept_resistors {}
    set reduced_resistors {}
    set kept_nets {}
    foreach {first second ohms} $resistors {
        set net [reduce_net $first]
        if {$net ne [reduce_net $second]} {
            error "the resistor between $first and $second joins two nets"
        }
        if {[reduce_matches $net $keep]} {
            dict set fixed $first 1
            dict set fixed $second 1
            dict set kept_nets $net 1
            lappend kept_resistors $first $second $ohms
        } else {
            lappend reduced_resistors $first $second $ohms
        }
    }
    foreach net $keep {
        if {![string match {*[*?]*} $net] && ![dict exists $kept_nets $net]} {
            error "the kept net $net has no resistor in $in"
        }
    }

    # SHORT RESISTORS
    # A resistor below the short size joins its two nodes. Chains of them
    # add up along a rail, so the size must stay well below any resistance
    # that a figure sees.
    set shorted 0
    foreach {first second ohms} $reduced_resistors {
        if {$ohms < $short_ohm} {
            incr shorted [reduce_join $first $second $ports]
        }
    }

    # MESH CELLS
    # The inner nodes of a mesh net that share a square cell holding no
    # kept node or pin of any net are joined. Such a cell is in the middle
    # of a plate or a ring of taps, where no device takes current.
    set clustered 0
    if {$cell_um > 0 && $meshes ne {}} {
        set positions [reduce_positions $positions_file]
        set occupied {}
        dict for {node -} $fixed {
            if {[dict exists $positions $node]} {
                lassign [dict get $positions $node] x y
                dict set occupied [expr {int(floor($x / $cell_um))}],[expr {int(floor($y / $cell_um))}] 1
            }
        }
        set unplaced 0
        foreach {first second ohms} $reduced_resistors {
            if {![reduce_matches [reduce_net $first] $meshes]} continue
            if {[dict exists $fixed $first] || [dict exists $fixed $second]} continue
            if {![dict exists $positions $first] || ![dict exists $positions $second]} {
                incr unplaced
                continue
            }
            set cells {}
            foreach node [list $first $second] {
                lassign [dict get $positions $node] x y
                lappend cells [expr {int(floor($x / $cell_um))}],[expr {int(floor($y / $cell_um))}]
            }
            if {[lindex $cells 0] eq [lindex $cells 1] && ![dict exists $occupied [lindex $cells 0]]} {
                incr clustered [reduce_join $first $second $ports]
            }
        }
        if {$unplaced > 0} {
            error "$unplaced resistors of a mesh net have a node that $positions_file does not place"
        }
    }

    # GRAPH
    set movable {}
    foreach {first second ohms} $reduced_resistors {
        set first [reduce_find $first]
        set second [reduce_find $second]
        if {$first eq $second} continue
        if {$ohms <= 0} {
            error "a resistor of $ohms Ohm between $first and $second"
        }
        set value [expr {1.0 / $ohms}]
        foreach {one other} [list $first $second $second $first] {
            if {![info exists conductance($one)]} {
                set conductance($one) {}
            }
            if {[dict exists $conductance($one) $other]} {
                dict set conductance($one) $other [expr {[dict get $conductance($one) $other] + $value}]
            } else {
                dict set conductance($one) $other $value
            }
        }
    }
    set total_farads 0.0
    foreach {first second farads} $capacitors {
        set total_farads [expr {$total_farads + $farads}]
        reduce_add_capacitance [reduce_find $first] [reduce_find $second] $farads
    }
    set fixed_roots {}
    dict for {node -} $fixed {
        dict set fixed_roots [reduce_find $node] 1
    }

    # ELIMINATION
    # Inner nodes go, fewest neighbours first, while their fill-in adds no
    # resistor. Elimination is exact for the resistance between the nodes
    # that stay.
    set limit 12
    set candidates [lsort -command {apply {{a b} {
        global conductance
        expr {[dict size $conductance($a)] - [dict size $conductance($b)]}
    }}} [lmap node [array names conductance] {
        if {[dict exists $fixed_roots $node]} continue
        set node
    }]]
    set eliminated 0
    while {$candidates ne {}} {
        set next {}
        foreach node $candidates {
            if {![info exists conductance($node)]} continue
            if {[reduce_cost $node $limit] > 0} continue
            set neighbours [dict keys $conductance($node)]
            reduce_eliminate $node
            incr eliminated
            foreach neighbour $neighbours {
                if {![dict exists $fixed_roots $neighbour]} {
                    lappend next $neighbour
                }
            }
        }
        set candidates [lsort -unique $next]
    }

    # OUTPUT
    set lines $comments
    lappend lines [join [concat $subcircuit [dict keys $ports]]]
    foreach {fields model} $devices {
        for {set index 1} {$index < $model} {incr index} {
            lset fields $index [reduce_find [lindex $fields $index]]
        }
        lappend lines [join $fields]
    }
    set count 0
    foreach {first second ohms} $kept_resistors {
        lappend lines [format "R%d %s %s %.6g" [incr count] $first $second $ohms]
    }
    foreach node [lsort [array names conductance]] {
        dict for {other value} $conductance($node) {
            if {[string compare $node $other] < 0} {
                lappend lines [format "R%d %s %s %.6g" [incr count] $node $other [expr {1.0 / $value}]]
            }
        }
    }
    set resistor_count $count
    set count 0
    set written_farads 0.0
    foreach node [lsort [array names capacitance]] {
        dict for {other farads} $capacitance($node) {
            if {[string compare $node $other] < 0} {
                lappend lines [format "C%d %s %s %.6gf" [incr count] $node $other [expr {$farads * 1e15}]]
                set written_farads [expr {$written_farads + $farads}]
            }
        }
    }
    lappend lines .ends
    set file [open $out w]
    puts $file [format "* reduced by extract/reduce.tcl: %d resistors of %d, %d short and %d mesh joins, %d nodes eliminated" \
        $resistor_count [expr {[llength $resistors] / 3}] $shorted $clustered $eliminated]
    puts $file [join $lines \n]
    close $file
    return [list resistors $resistor_count capacitors $count farads $written_farads input_farads $total_farads]
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh extract/reduce.tcl IN.spice IN.res.ext OUT.spice KEPT_NETS MESH_NETS SHORT_OHM CELL_UM"
        exit 1
    }
    if {[catch {reduce {*}$argv} summary]} {
        puts stderr "reduction failed: $summary"
        file delete [lindex $argv 2]
        exit 1
    }
    puts "wrote [lindex $argv 2]: [dict get $summary resistors] resistors, [dict get $summary capacitors] capacitors"
}
