set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source bench/timing.tcl

set cases tests/cases/timing

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# DECK
check "rusage after the start, each analysis and the end" {
    set lines [split [instrument_deck [read_text $cases/deck.sp]] \n]
    set got [lsearch -all $lines "rusage all"]
    if {$got ne {3 5 8 9}} {error "rusage lines at $got"}
}
refuses "a deck without a control block" {instrument_deck [read_text $cases/nocontrol.sp]} {no .control}

# LOG
check "a reset counts its analysis afresh" {
    set row [timing_row [read_usage $cases/reset.usage]]
    foreach {name expected} {read 10.0 first 2.0 analysis 3.5 total 22.5 analyses 2 resets 1 iterations 110 peak_mb 2560.0} {
        if {abs([dict get $row $name] - $expected) > 1e-9} {error "$name is [dict get $row $name], expected $expected"}
    }
}
check "an analysis after a reset that takes longer counts whole" {
    set row [timing_row [read_usage $cases/reset_longer.usage]]
    if {abs([dict get $row analysis] - 5.0) > 1e-9} {error "analysis is [dict get $row analysis]"}
}
refuses "a counter that falls without a reset" {timing_row [read_usage $cases/falls.usage]} {falls from 2.0 to 1.5 without a reset}
check "a transient's first solution is its operating point" {
    set row [timing_row [read_usage $cases/tran.usage]]
    if {abs([dict get $row first] - 7.0) > 1e-9} {error "first is [dict get $row first]"}
    if {abs([dict get $row peak_mb] - 2740.0) > 1e-9} {error "peak is [dict get $row peak_mb]"}
}
check "the peak is the largest in either order" {
    set usage [read_usage $cases/tran.usage]
    lassign $usage blocks resets
    set swapped [list [list [lindex $blocks 0] [lindex $blocks 2] [lindex $blocks 1]] $resets]
    set row [timing_row $swapped]
    if {abs([dict get $row peak_mb] - 2740.0) > 1e-9} {error "peak is [dict get $row peak_mb]"}
}
refuses "a garbled number" {read_usage $cases/garbled.usage} {not a number}
refuses "a counter split by a note on stderr" {read_usage $cases/split.usage} {no line 'Total iterations'}
refuses "a log without its end" {read_usage $cases/short.usage} {usage blocks}
refuses "a missing log" {read_usage $cases/none.usage} {missing}

# CONFIG
check "each bench's time-out in minutes" {
    set minutes [bench_minutes signoff/ladder.benches.toml]
    if {[dict get $minutes plan] != 64 || [dict get $minutes decoder_timing] != 4} {error "read $minutes"}
}

puts DONE
