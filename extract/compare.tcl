# Each row and its tolerance: a fraction of the reference, or an absolute
# figure in the row's unit where that is larger
set rows {
    settle      {fraction 0.01 absolute 0.020}
    supply_step {fraction 0.01 absolute 0.0}
}

# The figure of each row at one corner from a values.csv of signoff sim
proc read_values {path corner} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has columns '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path has a garbled line: $line"
        }
        lassign $fields row where value
        if {$where eq $corner} {
            dict set values $row $value
        }
    }
    return $values
}

# Returns the lines of the comparison and whether every row held
proc compare_values {reference ours corner} {
    global rows
    set reference_values [read_values $reference $corner]
    set our_values [read_values $ours $corner]
    set lines {}
    set held 1
    foreach {row tolerance} $rows {
        foreach {values path} [list $reference_values $reference $our_values $ours] {
            if {![dict exists $values $row]} {
                error "$path has no $row at $corner"
            }
        }
        set expected [dict get $reference_values $row]
        set found [dict get $our_values $row]
        set allowed [expr {max([dict get $tolerance fraction] * abs($expected), [dict get $tolerance absolute])}]
        set difference [expr {$found - $expected}]
        set verdict [expr {abs($difference) <= $allowed ? "holds" : "misses"}]
        if {$verdict eq "misses"} {
            set held 0
        }
        lappend lines [format "%s at %s: %g against %g, %+.2f %% (%+g), allowed %g, %s" $row $corner $found $expected \
            [expr {100 * $difference / $expected}] $difference $allowed $verdict]
    }
    return [list $lines $held]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh extract/compare.tcl REFERENCE_VALUES OUR_VALUES CORNER"
        exit 2
    }
    if {[catch {compare_values {*}$argv} result]} {
        puts stderr "compare extraction: $result"
        exit 1
    }
    lassign $result lines held
    puts [join $lines \n]
    exit [expr {!$held}]
}
