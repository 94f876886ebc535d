set analysis_pattern {^(op|dc|tran|ac|noise)\M}

# DECK
# ngspice's own counters are printed when the control block starts, after
# every analysis and at its end.
proc instrument_deck {text} {
    global analysis_pattern
    set lines {}
    set inside 0
    set seen_control 0
    set seen_end 0
    foreach line [split $text \n] {
        set word [string tolower [string trim $line]]
        if {$word eq ".endc" && $inside} {
            lappend lines "rusage all" $line
            set inside 0
            set seen_end 1
            continue
        }
        lappend lines $line
        if {$word eq ".control"} {
            if {$seen_control} {
                error "the deck has a second .control block"
            }
            lappend lines "rusage all"
            set inside 1
            set seen_control 1
        } elseif {$inside && [regexp $analysis_pattern $word]} {
            lappend lines "rusage all"
        }
    }
    if {!$seen_control} {
        error "the deck has no .control block"
    }
    if {!$seen_end} {
        error "the deck's .control block has no .endc"
    }
    return [join $lines \n]
}

# LOG
set usage_fields {
    elapsed {Total elapsed time (seconds)}
    analysis {Total analysis time (seconds)}
    transient {Transient analysis time}
    iterations {Total iterations}
    size_mb {Maximum ngspice program size}
}

proc usage_value {block label where} {
    set pattern "(?n)^[string map {( \\( ) \\) . \\.} $label] = *(\[^ \]+)( MB\\.)? *\$"
    if {![regexp $pattern $block -> text]} {
        error "$where: no line '$label'"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$label' reads '$text', which is not a number"
    }
    return [expr {double($text)}]
}

# Blocks start at each 'Total elapsed time' line; a reset makes ngspice
# count its analysis time and iterations from zero again.
proc read_usage {path} {
    global usage_fields
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set starts [regexp -all -inline -indices -line {^Total elapsed time \(seconds\) = } $text]
    if {[llength $starts] < 3} {
        error "$path: [llength $starts] usage blocks, expected at least three (start, an analysis, end)"
    }
    set blocks {}
    set count 0
    set reset_before 0
    foreach start $starts next [concat [lrange $starts 1 end] {{}}] {
        incr count
        set first [lindex $start 0]
        set last [expr {$next eq "" ? [string length $text] : [lindex $next 0] - 1}]
        set block [string range $text $first $last]
        # a reset after this block's counters starts the next block's afresh
        set values [dict create after_reset $reset_before]
        set reset_before [regexp -line {^Reset re-loads circuit} $block]
        foreach {name label} $usage_fields {
            dict set values $name [usage_value $block $label "$path, block $count"]
        }
        lappend blocks $values
    }
    set resets [regexp -all -line {^Reset re-loads circuit} $text]
    return [list $blocks $resets]
}

proc increments {blocks name} {
    set total 0.0
    set previous 0.0
    foreach block $blocks {
        set value [dict get $block $name]
        if {[dict get $block after_reset]} {
            set previous 0.0
        }
        if {$value < $previous} {
            error "$name falls from $previous to $value without a reset"
        }
        set total [expr {$total + $value - $previous}]
        set previous $value
    }
    return $total
}

# TIMES
# read: until the control block starts; first: the first analysis to its
# operating point (the whole sweep for dc); analysis: every analysis summed;
# other: what is left, mostly reloads after reset and the control block's
# own commands.
proc timing_row {usage} {
    lassign $usage blocks resets
    if {[llength $blocks] < 3} {
        error "[llength $blocks] usage blocks, expected at least three"
    }
    set start [lindex $blocks 0]
    set first [lindex $blocks 1]
    set end [lindex $blocks end]
    set read [dict get $start elapsed]
    set total [dict get $end elapsed]
    if {$total < $read} {
        error "the run ends at $total s, before its control block started at $read s"
    }
    set first_solution [expr {[dict get $first analysis] - [dict get $first transient]}]
    set analysis [increments [lrange $blocks 1 end] analysis]
    set iterations [increments [lrange $blocks 1 end] iterations]
    set peak 0.0
    foreach block $blocks {
        set peak [expr {max($peak, [dict get $block size_mb])}]
    }
    return [dict create read $read first $first_solution analysis $analysis \
        other [expr {max(0.0, $total - $read - $analysis)}] total $total \
        analyses [expr {[llength $blocks] - 2}] resets $resets \
        iterations [expr {round($iterations)}] peak_mb $peak]
}

# RUNS
proc bench_minutes {config} {
    set file [open $config]
    set text [read $file]
    close $file
    set minutes {}
    foreach {-> name value} [regexp -all -inline {\[\[bench\]\]\s*\nname = "([^"]+)"[^\[]*?minutes = ([0-9]+)} $text] {
        dict set minutes $name $value
    }
    return $minutes
}

proc run_deck {from to core minutes} {
    file mkdir $to
    foreach name {run.sp cells.spice} {
        if {![file isfile [file join $from $name]]} {
            error "[file join $from $name] is missing"
        }
    }
    file copy -force [file join $from cells.spice] $to
    set file [open [file join $from run.sp]]
    set deck [instrument_deck [read $file]]
    close $file
    set file [open [file join $to run.sp] w]
    puts $file $deck
    close $file
    set log [file join $to run.log]
    # ngspice's notes go to stderr and would split the counters' lines
    set status [catch {
        exec -ignorestderr timeout [expr {$minutes * 60}] taskset -c $core \
            sh -c "cd '$to' && ngspice -b run.sp > run.log 2> run.err"
    } message]
    if {$status} {
        error "[file join $to run.sp]: ngspice failed or ran past $minutes minutes: $message"
    }
    return [timing_row [read_usage $log]]
}

proc table_line {bench corner row} {
    dict with row {
        return [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %d | %d | %d | %.0f |" \
            $bench $corner $read $first $analysis $other $total $analyses $resets $iterations $peak_mb]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh bench/timing.tcl CONFIG RUNS OUT CORE"
        exit 2
    }
    lassign $argv config runs out core
    set status [catch {
        set minutes [bench_minutes $config]
        set spiceinit [file join [file dirname $runs] spice .spiceinit]
        if {![file isfile $spiceinit]} {
            error "$spiceinit is missing"
        }
        puts "| bench | corner | read s | first solution s | analysis s | other s | total s | analyses | resets | iterations | peak MB |"
        puts "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach folder [lsort [glob -nocomplain -type d [file join $runs * *]]] {
            set corner [file tail $folder]
            set bench [file tail [file dirname $folder]]
            if {[string match *_sample_* $corner]} {
                continue
            }
            if {![dict exists $minutes $bench]} {
                error "$config has no bench $bench with its minutes"
            }
            set to [file join $out $bench $corner]
            file mkdir $to
            file copy -force $spiceinit $to
            puts [table_line $bench $corner [run_deck $folder $to $core [dict get $minutes $bench]]]
            flush stdout
        }
    } message]
    if {$status} {
        puts stderr "timing: $message"
        exit 1
    }
}
