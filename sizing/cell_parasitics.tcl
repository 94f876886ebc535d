# CELLS
# Generator and parameters of each cell in the table
set variants {
    unit_resistor {fingers 4 length 0.51}
    unit_resistor {fingers 6 length 0.51}
    unit_resistor {fingers 8 length 0.51}
    unit_resistor {fingers 10 length 0.51}
    unit_resistor {fingers 12 length 0.51}
    tap_switch    {width 4 length 0.15}
    tap_switch    {width 1 length 0.15}
    tap_switch    {width 8 length 0.15}
    tap_switch    {width 4 length 0.15 strips li}
}

# Ports of each generator's cell, in the order of the table
set ports {
    unit_resistor {A B SUB}
    tap_switch    {D S G B}
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing revision.tcl]
set default_table doc/cell_parasitics.csv
set columns {cell width_um height_um figure net other c_ff}

# Magic passes its own options in argv ahead of the script
proc arguments {} {
    global argv
    set index [lsearch -exact $argv [info script]]
    if {$index < 0} {
        error "cannot find [info script] among the arguments {$argv}"
    }
    return [lrange $argv [expr {$index + 1}] end]
}

# BUILD

# Builds one variant and returns its cell and its size in um
proc build_variant {generator parameters} {
    if {[info commands ::coire::$generator] eq ""} {
        error "no generator coire::$generator"
    }
    if {[catch {coire::$generator $parameters} cell]} {
        error "$generator {$parameters} did not build: $cell"
    }
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    return [list $cell [magic::i2u [expr {$urx - $llx}]] [magic::i2u [expr {$ury - $lly}]]]
}

# EXTRACTION

# A flat copy of the cell with the settings of the plain extraction, so
# that the figures are wiring capacitance alone
proc extract_flat {cell folder} {
    set flat ${cell}_flat
    load $cell
    select top cell
    flatten $flat
    load $flat
    select top cell
    set here [pwd]
    cd $folder
    set failed [catch {
        extract do local
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        extract all
        ext2spice -o $flat.spice
    } message]
    cd $here
    if {$failed} {
        error "$cell: extraction failed: $message"
    }
    set path [file join $folder $flat.spice]
    if {![file isfile $path]} {
        error "$cell: the extraction wrote no netlist"
    }
    return $path
}

# Returns a dict of each unordered pair of nets and its capacitance in fF.
# Every capacitor must lie between two named ports, because a port split in
# two would otherwise lose part of its load without a word.
proc read_capacitance {cell path names} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file

    set subcircuit ""
    set pairs {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            "" - {\**} - .ends - X* {}
            .subckt {set subcircuit [lrange $fields 2 end]}
            C* {
                if {[llength $fields] != 4
                        || ![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)f$} [lindex $fields 3] -> value]
                        || ![string is double -strict $value]} {
                    error "$cell: unparsed netlist line: $line"
                }
                lassign $fields - first second
                foreach net [list $first $second] {
                    if {$net ni $names} {
                        error "$cell: capacitance to $net, which is no named port ($line)"
                    }
                }
                if {$first eq $second} continue
                set key [lsort [list $first $second]]
                dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0) + $value}]
            }
            default {error "$cell: unparsed netlist line: $line"}
        }
    }
    if {$subcircuit eq ""} {
        error "$cell: no subcircuit in $path"
    }
    foreach name $names {
        if {$name ni $subcircuit} {
            error "$cell has no port $name (ports: $subcircuit)"
        }
    }
    return $pairs
}

# TABLE

proc table_rows {cell width height names pairs} {
    set size [list $cell [format %.3f $width] [format %.3f $height]]
    set rows {}
    set totals {}
    foreach name $names {
        dict set totals $name 0.0
    }
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set first [lindex $names $i]
            set second [lindex $names $j]
            set key [lsort [list $first $second]]
            set value [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
            lappend rows [join [concat $size coupling $first $second [format %.4f $value]] ,]
            dict set totals $first [expr {[dict get $totals $first] + $value}]
            dict set totals $second [expr {[dict get $totals $second] + $value}]
        }
    }
    foreach name $names {
        if {!([dict get $totals $name] > 0)} {
            error "$cell: port $name carries no capacitance"
        }
        lappend rows [join [concat $size total $name {{}} [format %.4f [dict get $totals $name]]] ,]
    }
    return $rows
}

# A failed write leaves the old table in place
proc write_table {path header rows} {
    global columns
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines [join $columns ,] {*}$rows
    set partial $path.partial
    if {[catch {
        set file [open $partial w]
        puts $file [join $lines \n]
        close $file
        file rename -force $partial $path
    } message]} {
        file delete $partial
        error "cannot write $path: $message"
    }
}

# Returns the cells and the rows of the table
proc measure {folder} {
    global variants ports
    set rows {}
    set cells {}
    foreach {generator parameters} $variants {
        if {![dict exists $ports $generator]} {
            error "no ports are named for generator $generator"
        }
        set names [dict get $ports $generator]
        lassign [build_variant $generator $parameters] cell width height
        if {$cell in $cells} {
            error "two variants build cell $cell"
        }
        lappend cells $cell
        set pairs [read_capacitance $cell [extract_flat $cell $folder] $names]
        lappend rows {*}[table_rows $cell $width $height $names $pairs]
        puts [format "measured %s %.3f x %.3f um" $cell $width $height]
    }
    return [list $cells $rows]
}

# MAIN

proc main {arguments} {
    global root default_table variants ports
    if {[llength $arguments] > 2} {
        error "usage: magic sizing/cell_parasitics.tcl ?table? ?variants?"
    }
    lassign $arguments table list_file
    set table [file normalize [expr {$table eq "" ? [file join $root $default_table] : $table}]]
    set command "magic sizing/cell_parasitics.tcl"
    if {[llength $arguments] == 0} {
        append command " (make cell-parasitics)"
    } else {
        append command " $arguments"
    }

    # A variants file replaces the list above and may add generators and ports
    if {$list_file ne ""} {
        if {![file isfile $list_file]} {
            error "variants file $list_file is missing"
        }
        uplevel #0 [list source $list_file]
    }
    if {[llength $variants] == 0 || [llength $variants] % 2 != 0} {
        error "the variants are not a list of generator and parameters: {$variants}"
    }
    set commit [revision]

    # NETLISTS
    # Each run extracts into a folder of its own, so that a test and the
    # make target can run at once.
    close [file tempfile folder cell_parasitics]
    file delete $folder
    file mkdir $folder
    set failed [catch {measure $folder} result]
    file delete -force $folder
    if {$failed} {
        error $result
    }
    lassign $result cells rows

    set header [list \
        "Generated by $command at commit $commit. Do not edit it, run the command again." \
        "Kit [tech name]. Each cell is extracted flat by Magic with capacitance only (ext2spice cthresh 0) at nominal capacitance. The body port (SUB, B) holds the substrate." \
        "coupling: capacitance between net and other in fF. total: all capacitance of net in fF. Width and height of the cell's bounding box in um."]
    write_table $table $header $rows
    puts "wrote $table with [llength $cells] cells"
}

# Magic exits with status 0 when a script stops on an uncaught error, so
# every error is caught here and ends the run with status 1.
if {[catch {
    foreach source {coire unit_resistor tap_switch guard_ring arrays gates tap_decoder ladder} {
        source [file join $root layout $source.tcl]
    }
    main [arguments]
} message]} {
    puts "cell_parasitics failed: $message"
    exit 1
}
exit 0
