set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh cace/results.tcl KIND DATA_FILE FIGURE ..."
    exit 2
}
set figure_names [lassign $argv kind data_file]

# Lines 'name = value', where a later value of a name replaces an earlier one
proc read_figures {text figures} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# FIGURES
# The run folder is the deck's working folder, as SIGNOFF_DIR is for sign-off.
set env(SIGNOFF_DIR) [pwd]
if {[catch {exec [info nameofexecutable] [file join $root bench figures.tcl] $kind 2>@stderr} text]} {
    puts stderr "results: bench/figures.tcl $kind failed in [pwd]"
    exit 1
}
set figures [read_figures $text {}]
if {[file isfile deck_figures.txt]} {
    set file [open deck_figures.txt]
    set figures [read_figures [read $file] $figures]
    close $file
}

# DATA FILE
# CACE expects SI units and scales the limits by the datasheet's unit.
set scales {*_ns 1e-9 *_ma 1e-3 *_mhz 1e6}
set columns {}
foreach name $figure_names {
    if {![dict exists $figures $name]} {
        puts stderr "results: the $kind bench gave no figure $name"
        exit 1
    }
    set value [dict get $figures $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        puts stderr "results: $name = $value is not a number"
        exit 1
    }
    set value [scan $value %g]
    foreach {pattern scale} $scales {
        if {[string match $pattern $name]} {
            set value [expr {$value * $scale}]
        }
    }
    lappend columns [format %.6g $value]
}
set file [open $data_file w]
puts $file [join $columns " "]
close $file
