set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source sizing/compare_bandwidth.tcl

set scratch [file join $root build tests compare_bandwidth]
file delete -force $scratch
file mkdir $scratch

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected within $tolerance"
    }
    return ""
}

# Runs the command and returns its status, standard output and standard error
proc compare_run {args} {
    global scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    lassign [run_script sizing/compare_bandwidth.tcl $args $out $err] status output errors
    return [list $status [string trim $output] [string trim $errors]]
}

# A run that must exit 1, print nothing on stdout and say why on stderr
proc compare_refused {words args} {
    lassign [compare_run {*}$args] status output errors
    if {$status != 1} {
        return "exit status $status: $output $errors"
    }
    if {$output ne ""} {
        return "printed '$output' although it failed"
    }
    foreach word $words {
        if {[string first $word $errors] < 0} {
            return "stderr does not say '$word': $errors"
        }
    }
    return ""
}

# BENCH RUNS
# A single pole in every state, swept as the bench sweeps, 40 points a
# decade from 1 MHz, corners in MHz

proc pole_text {gain corner} {
    set text " frequency         response\n"
    for {set point 0} {$point <= 160} {incr point} {
        set frequency [expr {1e6 * 10 ** ($point / 40.0)}]
        append text [format " %.10e  %.10e\n" $frequency [expr {$gain / sqrt(1 + ($frequency / ($corner * 1e6)) ** 2)}]]
    }
    return $text
}

proc bench_folder {name corners} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach corner $corners state {0 1 2 3 4 5 6 7} {
        set file [open [file join $folder bandwidth_$state.txt] w]
        puts -nonewline $file [pole_text [expr {10 ** (-3 * $state / 20.0)}] $corner]
        close $file
    }
    return $folder
}

# Corners with the least in state 2, as the sizing has it, at 'least' MHz
proc bench_corners {least} {
    return [lmap ratio {1.8 1.1 1 1.05 1.15 1.25 1.35 1.45} {expr {$ratio * $least}}]
}

# TOLERANCE
# The difference is taken against the bench's bandwidth

check "sizing 19.9 % above the bench holds" {
    within [judge_bandwidth 119.9 100 0.2] 0.199 1e-12
}
check "sizing 20.1 % above the bench fails" {
    fails_with {judge_bandwidth 120.1 100 0.2} {{lies +20.1 %} {more than 20 %}}
}
check "sizing 19.9 % below the bench holds" {
    within [judge_bandwidth 80.1 100 0.2] -0.199 1e-12
}
check "sizing 20.1 % below the bench fails" {
    fails_with {judge_bandwidth 79.9 100 0.2} {{lies -20.1 %} {more than 20 %}}
}
check "bench bandwidth of zero fails" {
    fails_with {judge_bandwidth 150 0 0.2} {cannot be compared}
}
check "negative sizing fails" {
    fails_with {judge_bandwidth -150 150 0.2} {cannot be compared}
}

# COMMAND

check "missing run folder fails" {
    compare_refused {{/nonexistent/bandwidth_0.txt is missing}} /nonexistent
}
check "no run folder fails" {
    compare_refused {usage}
}
check "two run folders fail" {
    compare_refused {usage} $scratch $scratch
}
check "run missing a state fails" {
    set folder [bench_folder no_state_5 [bench_corners 150]]
    file delete [file join $folder bandwidth_5.txt]
    compare_refused {bandwidth_5.txt is missing} $folder
}
check "run that never falls 3 dB fails" {
    compare_refused {does not fall 3 dB} [bench_folder flat [lreplace [bench_corners 150] 4 4 20e3]]
}

# END TO END
# The bench is placed 10 % under and 25 % over the sizing's least bandwidth
# at ss_hot without the wiring allowances. This needs the kit's models.

check "sizing 10 % above the bench holds" {
    set least [tcl::mathfunc::min {*}[sized_bandwidths ss_hot 0]]
    lassign [compare_run [bench_folder near [bench_corners [expr {$least / 1.1}]]]] status output errors
    if {$status != 0} {
        error "exit status $status: $errors"
    }
    set last [lindex [split $output \n] end]
    expr {[string match "least bandwidth at ss_hot: *, sizing +10.0 %" $last] ? "" : "printed '$last'"}
}
# The table is printed before the judgement
check "sizing 25 % below the bench fails" {
    set least [tcl::mathfunc::min {*}[sized_bandwidths ss_hot 0]]
    lassign [compare_run [bench_folder far [bench_corners [expr {$least / 0.75}]]]] status output errors
    if {$status != 1} {
        error "exit status $status: $errors"
    }
    if {[llength [split $output \n]] != 9} {
        error "printed '$output'"
    }
    expr {[string match "*lies -25.0 % from the bench's*more than 20 %" $errors] ? "" : "stderr says '$errors'"}
}

file delete -force $scratch
puts DONE
exit [expr {$failed > 0}]
