set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# SUITES
# Each suite has a name, whether its output must end with DONE, a time limit
# in seconds and a script that returns the command to run. The longest come
# first, so that the two workers finish together.
set suites {
    cace_plots 1 360 {python_command tests/cace_plots_test.py}
    attenuator_sizing 1 180 {list [info nameofexecutable] tests/attenuator_sizing_test.tcl}
    decoder    1 300 {list [info nameofexecutable] tests/decoder_test.tcl}
    ladder_sizing 1 120 {list [info nameofexecutable] tests/ladder_sizing_test.tcl}
    guard_ring 1 180 {python_command tests/ring_deck_test.py guard_ring}
    generators 1 300 {magic_command tests/generators.tcl}
    ring_check 1 300 {python_command tests/ring_deck_test.py ring_cell}
    extraction 1 300 {list [info nameofexecutable] tests/extraction_test.tcl}
    figures    1 120 {list [info nameofexecutable] tests/figures_test.tcl}
    characterisation 1 120 {list [info nameofexecutable] tests/characterisation_test.tcl}
    cell_parasitics 1 40 {list [info nameofexecutable] tests/cell_parasitics_test.tcl}
    wiring     1 10 {list [info nameofexecutable] tests/wiring_test.tcl}
    compare_extraction 1 10 {list [info nameofexecutable] tests/compare_extraction_test.tcl}
    compare_bandwidth 1 3 {list [info nameofexecutable] tests/compare_bandwidth_test.tcl}
    reduce     1 10 {list [info nameofexecutable] tests/reduce_test.tcl}
    timing     1 10 {list [info nameofexecutable] tests/timing_test.tcl}
    candidates 1 10 {list [info nameofexecutable] tests/candidates_test.tcl}
    driver     1 120 {list [info nameofexecutable] tests/run.tcl --self-test}
}

proc require_file {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
}

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

proc magic_command {script} {
    global env
    require_file $script

    # Magic crashes at start-up when HOME is unset, so it is given an empty one
    if {![info exists env(HOME)]} {
        set env(HOME) ""
    }
    set kit_root [setting PDK_ROOT ""]
    if {$kit_root eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [setting PDK sky130A]
    set startup [file join $kit_root $kit libs.tech magic $kit.magicrc]
    require_file $startup
    return [list magic -dnull -noconsole -rcfile $startup $script]
}

proc python_command {script args} {
    require_file $script
    return [list [setting PYTHON_EXE python3] $script {*}$args]
}

# RUNNING
# Suites run two at a time, one for each core of the CI machine. Each
# command gets a key, and its output, state, channel and timer are kept
# under that key.

set workers 2

proc collect {key} {
    global output state channel changed
    append output($key) [read $channel($key)]
    if {[eof $channel($key)]} {
        set state($key) finished
        set changed $key
    }
}

proc expire {key} {
    global state changed
    set state($key) timeout
    set changed $key
}

proc start_command {key command seconds} {
    global output state channel timer
    set output($key) ""
    set state($key) running
    set channel($key) [open |[concat $command [list << "" 2>@1]] r]
    fconfigure $channel($key) -blocking 0
    fileevent $channel($key) readable [list collect $key]
    set timer($key) [after [expr {$seconds * 1000}] [list expire $key]]
}

# Returns the merged output of the command and its exit status, or a reason
# instead of the status when it did not exit by itself.
proc finish_command {key seconds} {
    global output state channel timer
    after cancel $timer($key)
    set pipe $channel($key)
    set text $output($key)
    set ending $state($key)
    unset output($key) state($key) channel($key) timer($key)

    if {$ending eq "timeout"} {
        foreach process [pid $pipe] {
            catch {exec kill -KILL $process}
        }
        catch {close $pipe}
        return [list $text "timed out after $seconds s"]
    }

    # A pipeline reports its exit status only when closed in blocking mode
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {return [list $text [lindex $code 2]]}
            CHILDKILLED {return [list $text "killed by [lindex $code 2]"]}
            default {return [list $text $message]}
        }
    }
    return [list $text 0]
}

# Runs {key command seconds} entries, at most count at once, and returns a
# dict of each key and its output and status, or its error when it could
# not start.
proc run_commands {runs count} {
    global state
    set results {}
    set running {}
    while {[llength $runs] > 0 || [dict size $running] > 0} {
        while {[llength $runs] > 0 && [dict size $running] < $count} {
            set runs [lassign $runs run]
            lassign $run key command seconds
            if {[catch {start_command $key $command $seconds} message]} {
                dict set results $key [list error $message]
            } else {
                dict set running $key $seconds
            }
        }
        if {[dict size $running] == 0} {
            break
        }
        vwait changed
        dict for {key seconds} $running {
            if {$state($key) ne "running"} {
                dict set results $key [list done [finish_command $key $seconds]]
                dict unset running $key
            }
        }
    }
    return $results
}

# The command of a suite, or {error reason} when its script fails
proc suite_command {script} {
    if {[catch {uplevel #0 $script} command]} {
        return [list error $command]
    }
    return [list ok $command]
}

# Returns the cases as {name reason} pairs with an empty reason for a pass,
# the problems that make the suite count as one failed case, and the output.
proc judge_suite {needs_done outcome} {
    lassign $outcome output status

    set cases {}
    set problems {}
    set done 0
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        set result [regexp {^\s*(PASS|FAIL|DONE)} $line]
        if {$result && $done} {
            lappend problems "'$line' after DONE"
        } elseif {[regexp {^PASS: ([^:]*[^:\s])$} $line -> name]} {
            lappend cases [list [string trim $name] ""]
        } elseif {[regexp {^FAIL: ([^:]*[^:\s]): (.*\S.*)$} $line -> name reason]} {
            lappend cases [list [string trim $name] $reason]
        } elseif {$line eq "DONE"} {
            set done 1
        } elseif {$result} {
            lappend problems "unparsed line '$line'"
        }
    }

    set failures 0
    foreach case $cases {
        if {[lindex $case 1] ne ""} {
            incr failures
        }
    }
    if {[llength $cases] == 0} {
        lappend problems "no case reported"
    }
    if {$needs_done && !$done} {
        lappend problems "no DONE line"
    }
    # A suite normally exits non-zero when one of its cases failed
    if {![string is integer -strict $status]} {
        lappend problems $status
    } elseif {$status != 0 && $failures == 0} {
        lappend problems "exit status $status without a failed case"
    }
    return [list $cases $problems $output]
}

# Runs suites given as {name needs_done seconds script}, count at once, and
# returns the judgement of each in the same order.
proc run_suites {suites count} {
    set runs {}
    set refused {}
    foreach {name needs_done seconds script} $suites {
        lassign [suite_command $script] kind command
        if {$kind eq "error"} {
            dict set refused $name $command
        } else {
            lappend runs [list $name $command $seconds]
        }
    }
    set results [run_commands $runs $count]

    set judged {}
    foreach {name needs_done seconds script} $suites {
        if {[dict exists $refused $name]} {
            lappend judged [list {} [list [dict get $refused $name]] ""]
            continue
        }
        lassign [dict get $results $name] kind outcome
        if {$kind eq "error"} {
            lappend judged [list {} [list "could not start ($outcome)"] ""]
        } else {
            lappend judged [judge_suite $needs_done $outcome]
        }
    }
    return $judged
}

# DRIVER SELF-TEST

proc fake {ending args} {
    return [list [info nameofexecutable] tests/cases/fake_suite.tcl $ending {*}$args]
}

# Case name, command script, whether DONE is required, and the expected
# passes, failures and whether the suite counts as broken
set self_cases {
    "results with exit status 1"      {fake 1 {PASS: a} {FAIL: b: why}}  0 {1 1 0}
    "exit status without a failure"   {fake 3 {PASS: a}}                 0 {1 0 1}
    "script error"                    {fake error {PASS: a}}             0 {1 0 1}
    "killed"                          {fake kill {PASS: a}}              0 {1 0 1}
    "time-out"                        {fake hang {PASS: a}}              0 {1 0 1}
    "no case"                         {fake 0 {all good}}                0 {0 0 1}
    "pass without a name"             {fake 0 {PASS: a} {PASS: }}        0 {1 0 1}
    "fail without a reason"           {fake 0 {PASS: a} {FAIL: b}}       0 {1 0 1}
    "misspelt result"                 {fake 0 {PASS: a} {PASSED: b}}     0 {1 0 1}
    "DONE present"                    {fake 0 {PASS: a} DONE}            1 {1 0 0}
    "DONE missing"                    {fake 0 {PASS: a}}                 1 {1 0 1}
    "result after DONE"               {fake 0 {PASS: a} DONE {FAIL: b: x}} 1 {1 0 1}
    "missing suite file"              {python_command tests/cases/no_such_suite.py} 0 {0 0 1}
    "missing tool"                    {list no_such_tool_for_coire}      0 {0 0 1}
}

proc self_test {} {
    global self_cases workers
    set status 0
    set suites {}
    foreach {name script needs_done expected} $self_cases {
        lappend suites $name $needs_done 3 $script
    }
    set judged [run_suites $suites $workers]
    foreach {name script needs_done expected} $self_cases judgement $judged {
        lassign $judgement cases problems
        set failures 0
        foreach case $cases {
            if {[lindex $case 1] ne ""} {
                incr failures
            }
        }
        set found [list [expr {[llength $cases] - $failures}] $failures [expr {[llength $problems] > 0}]]
        if {$found eq $expected} {
            puts "PASS: $name"
        } else {
            puts "FAIL: $name: found {$found}, expected {$expected} ([join $problems {, }])"
            set status 1
        }
    }
    puts DONE
    return $status
}

if {$argv eq "--self-test"} {
    exit [self_test]
}

# MAIN

set passed 0
set failed 0
foreach {suite needs_done seconds script} $suites judgement [run_suites $suites $workers] {
    lassign $judgement cases problems text
    foreach case $cases {
        lassign $case name reason
        if {$reason eq ""} {
            incr passed
            puts "PASS: $suite/$name"
        } else {
            incr failed
            puts "FAIL: $suite/$name: $reason"
        }
    }
    if {[llength $problems] > 0} {
        incr failed
        puts "FAIL: $suite: [join $problems {, }]"
        foreach line [lrange [split [string trimright $text] \n] end-9 end] {
            puts "    $line"
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
