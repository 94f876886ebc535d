set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source bench/figures.tcl

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected within $tolerance"
    }
    return ""
}

set scratch [file join $root build tests figures]
file delete -force $scratch
file mkdir $scratch
set lsb [expr {0.5 / 256}]
set band [expr {$lsb / 2}]

# FILES AND RUNS

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# A fresh run folder holding the given files, by name and text
proc case_folder {name files} {
    global scratch
    set folder [file join $scratch [string map {" " _} $name]]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        write_file [file join $folder $file] $text
    }
    return $folder
}

# Runs the script as the post hook does and returns its status, standard
# output and standard error
proc run_figures {kind folder} {
    global env
    set out [file join $folder stdout.txt]
    set err [file join $folder stderr.txt]
    if {$folder eq ""} {
        set out [file join $::scratch stdout.txt]
        set err [file join $::scratch stderr.txt]
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    return [run_script bench/figures.tcl $kind $out $err]
}

# The printed figures as a dictionary, or an error with the run's stderr
proc printed {kind folder} {
    lassign [run_figures $kind $folder] status output errors
    if {$status != 0} {
        error "exit status $status: $errors"
    }
    set figures {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A run that must fail, print nothing on stdout and say why on stderr
proc refused {kind folder words} {
    lassign [run_figures $kind $folder] status output errors
    if {$status == 0} {
        return "exit status 0, printed '[string trim $output]'"
    }
    if {[string trim $output] ne ""} {
        return "printed '[string trim $output]' although it failed"
    }
    foreach word $words {
        if {[string first $word $errors] < 0} {
            return "stderr does not say '$word': [string trim $errors]"
        }
    }
    return ""
}

proc compare {figures expected tolerance} {
    set problems {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "no $name"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
    }
    if {[dict size $figures] != [dict size $expected]} {
        lappend problems "printed [dict keys $figures]"
    }
    return [join $problems "; "]
}

# LADDERS

proc ideal_taps {} {
    set taps {}
    for {set tap 0} {$tap <= 128} {incr tap} {
        lappend taps [expr {0.5 * $tap / 128.0}]
    }
    return $taps
}

# Moves taps by a number of LSB each, as {tap lsb} pairs
proc moved_taps {moves} {
    global lsb
    set taps [ideal_taps]
    foreach {tap shift} $moves {
        lset taps $tap [expr {[lindex $taps $tap] + $shift * $lsb}]
    }
    return $taps
}

proc taps_text {taps} {
    set text ""
    set tap 0
    foreach voltage $taps {
        append text [format "%d %.12e\n" $tap $voltage]
        incr tap
    }
    return $text
}

proc linearity_of {taps} {
    return [linearity_figures $taps]
}

# WAVES

# Each bus is a list of steps {start from to tau}; before the first step the
# bus holds the first step's 'from'
proc bus_value {steps time} {
    set value [lindex $steps 0 1]
    foreach step $steps {
        lassign $step start from to tau
        if {$time >= $start} {
            set value [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        }
    }
    return $value
}

# Time points every 'step' seconds up to 'end', and the extra ones given
proc make_wave {end step buses {extra {}}} {
    set points {}
    set count [expr {int(round($end / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$index * $step}]
    }
    foreach time $extra {
        lappend points $time
    }
    set times [lsort -real $points]
    set values {}
    foreach steps $buses {
        set column {}
        foreach time $times {
            lappend column [bus_value $steps $time]
        }
        lappend values $column
    }
    return [list $times $values]
}

proc wave_text {wave} {
    lassign $wave times buses
    set text ""
    set index 0
    foreach time $times {
        foreach values $buses {
            append text [format " %.8e  %.8e " $time [lindex $values $index]]
        }
        append text \n
        incr index
    }
    return $text
}

proc edges_text {edges} {
    set text ""
    set index 0
    foreach edge $edges {
        append text [format " %.8e  %.8e \n" $index $edge]
        incr index
    }
    return $text
}

proc steady {value} {
    return [list [list 0 $value $value 1e-9]]
}

# One step of one bus at 'start', the other buses steady
proc one_step {bus start from to tau} {
    set buses [list [steady 0.125] [steady 0.375] [steady 0.375] [steady 0.125]]
    lset buses $bus [list [list $start $from $to $tau]]
    return $buses
}

# LINEARITY

check "ideal ladder" {
    set folder [case_folder ideal_ladder [dict create taps.txt [taps_text [ideal_taps]]]]
    compare [printed linearity $folder] {inl_lsb 0 dnl_lsb 0} 1e-6
}
# Unit 10 (taps 9 to 10) is 2 % high, in units r of VREFP / 128.02. Levels up
# to 18 sit at n/2, level 19 at 9.5 + e/2 and levels from 20 at n/2 + e. The
# fit step is (127 + e) / 254, so INL peaks at level 20 with e x 235 / 254 and
# DNL inside unit 10 with e x 126 / 254. One LSB is 128.02 / 256 r.
check "one unit 2 % high by hand" {
    set e 0.02
    set taps {}
    for {set tap 0} {$tap <= 128} {incr tap} {
        lappend taps [expr {0.5 * ($tap + ($tap >= 10 ? $e : 0)) / (128 + $e)}]
    }
    set folder [case_folder unit_high [dict create taps.txt [taps_text $taps]]]
    set scale [expr {256 / (128 + $e)}]
    compare [printed linearity $folder] [dict create inl_lsb [expr {$e * 235 / 254 * $scale}] \
        dnl_lsb [expr {$e * 126 / 254 * $scale}]] 2e-6
}
check "offset and gain of the ladder do not count" {
    set taps {}
    for {set tap 0} {$tap <= 128} {incr tap} {
        lappend taps [expr {0.05 + 0.4 * $tap / 128.0}]
    }
    compare [linearity_of $taps] {inl_lsb 0 dnl_lsb 0} 1e-9
}
# A tap moved by d moves its own level by d and the two midpoints beside it
# by d / 2, so INL is d and DNL is d / 2.
check "INL just inside the limit" {
    compare [linearity_of [moved_taps {64 0.49}]] {inl_lsb 0.49 dnl_lsb 0.245} 1e-9
}
check "INL just past the limit" {
    compare [linearity_of [moved_taps {64 0.51}]] {inl_lsb 0.51 dnl_lsb 0.255} 1e-9
}
check "DNL just inside the limit" {
    compare [linearity_of [moved_taps {64 -0.98}]] {inl_lsb 0.98 dnl_lsb 0.49} 1e-9
}
check "DNL just past the limit" {
    compare [linearity_of [moved_taps {64 -1.02}]] {inl_lsb 1.02 dnl_lsb 0.51} 1e-9
}
check "worst INL and DNL in one order" {
    compare [linearity_of [moved_taps {20 0.3 100 -0.4}]] {inl_lsb 0.4 dnl_lsb 0.2} 1e-9
}
check "worst INL and DNL in the other order" {
    compare [linearity_of [moved_taps {20 -0.4 100 0.3}]] {inl_lsb 0.4 dnl_lsb 0.2} 1e-9
}
check "ladder with VREFP not above VREFN fails" {
    fails_with {linearity_of [lrepeat 129 0.25]} {not above}
}
check "missing taps file fails" {
    refused linearity [case_folder no_taps {}] {missing}
}
check "empty taps file fails" {
    refused linearity [case_folder empty_taps {taps.txt ""}] {empty}
}
check "garbled tap voltage fails" {
    refused linearity [case_folder garbled_taps [dict create taps.txt \
        [string map {"64 2.5" "64 nan"} [taps_text [ideal_taps]]]]] {not a number}
}
check "taps out of order fail" {
    set text [taps_text [ideal_taps]]
    set lines [split [string trimright $text \n] \n]
    set lines [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    refused linearity [case_folder taps_swapped [dict create taps.txt [join $lines \n]]] {tap 5 expected}
}
check "128 taps fail" {
    refused linearity [case_folder short_ladder [dict create taps.txt [taps_text [lrange [ideal_taps] 0 127]]]] {129 taps expected}
}
check "a third column fails" {
    refused linearity [case_folder three_columns [dict create taps.txt \
        [string map {"\n3 " "\n3 0 "} [taps_text [ideal_taps]]]]] {2 fields expected}
}

# SETTLING
# One pole from 0.375 V to 0.125 V with tau 0.5 ns enters the band of half an
# LSB (0.9766 mV) after 0.5 ns x ln(0.25 V / 0.9766 mV) = 2.7726 ns.
check "one pole by hand" {
    set wave [make_wave 15e-9 10e-12 [one_step 3 1e-9 0.375 0.125 0.5e-9] {1e-9 1e-9}]
    set folder [case_folder one_pole [dict create wave.txt [wave_text $wave] edges.txt [edges_text {1e-9}]]]
    compare [printed settle $folder] {settle_ns 2.7726 settle_where 3} 0.002
}
check "upward step by hand" {
    lassign [make_wave 15e-9 10e-12 [one_step 0 1e-9 0.125 0.375 0.5e-9]] times buses
    compare [settle_figures $times $buses {1e-9}] {settle_ns 2.7726 settle_where 0} 0.002
}
foreach {name target} {"settling just under the limit" 4.99 "settling just over the limit" 5.01} {
    check $name [list apply {{target} {
        set tau [expr {$target * 1e-9 / log(256)}]
        lassign [make_wave 15e-9 10e-12 [one_step 1 1e-9 0.125 0.375 $tau]] times buses
        compare [settle_figures $times $buses {1e-9}] [dict create settle_ns $target settle_where 1] 0.001
    }} $target]
}
proc two_windows {tau_first tau_second} {
    set buses [list [steady 0.125] [steady 0.375] [steady 0.375] [steady 0.125]]
    lset buses 1 [list [list 1e-9 0.375 0.25 $tau_first]]
    lset buses 2 [list [list 1e-9 0.375 0.375 1e-9] [list 16e-9 0.375 0.125 $tau_second]]
    return [make_wave 31e-9 10e-12 $buses]
}
check "worst of two windows, first slower" {
    lassign [two_windows 0.6e-9 0.4e-9] times buses
    compare [settle_figures $times $buses {1e-9 16e-9}] [dict create settle_ns [expr {0.6 * log(128)}] settle_where 1] 0.002
}
# The first window ends 0.2 ns before the second edge at 16 ns. VRHN starts
# its next step 0.1 ns before that edge, inside the guard, or 0.3 ns before
# it, where the first window still sees it.
proc early_step {lead} {
    set buses [list [steady 0.125] [steady 0.375] [steady 0.375] [steady 0.125]]
    lset buses 1 [list [list 1e-9 0.375 0.25 0.4e-9]]
    lset buses 3 [list [list [expr {16e-9 - $lead}] 0.125 0.375 0.4e-9]]
    return [make_wave 31e-9 10e-12 $buses]
}
# Inside the guard the step counts in the second window only, where it
# settles 0.1 ns earlier than from the edge, 0.4 ns x ln(256) - 0.1 ns.
check "next step inside the guard leaves the window alone" {
    lassign [early_step 0.1e-9] times buses
    compare [settle_figures $times $buses {1e-9 16e-9}] [dict create settle_ns [expr {0.4 * log(256) - 0.1}] settle_where 7] 0.002
}
check "next step before the guard unsettles the window" {
    lassign [early_step 0.3e-9] times buses
    fails_with {settle_figures $times $buses {1e-9 16e-9}} {VRHN has not settled}
}
check "worst of two windows, second slower" {
    lassign [two_windows 0.4e-9 0.6e-9] times buses
    compare [settle_figures $times $buses {1e-9 16e-9}] [dict create settle_ns [expr {0.6 * log(256)}] settle_where 6] 0.002
}
proc two_buses {tau_first tau_last} {
    set buses [list [list [list 1e-9 0.125 0.375 $tau_first]] [steady 0.375] [steady 0.375] [list [list 1e-9 0.125 0.375 $tau_last]]]
    return [make_wave 15e-9 10e-12 $buses]
}
check "worst of two buses, VRHN slower" {
    lassign [two_buses 0.4e-9 0.6e-9] times buses
    compare [settle_figures $times $buses {1e-9}] [dict create settle_ns [expr {0.6 * log(256)}] settle_where 3] 0.002
}
check "worst of two buses, VRLP slower" {
    lassign [two_buses 0.6e-9 0.4e-9] times buses
    compare [settle_figures $times $buses {1e-9}] [dict create settle_ns [expr {0.6 * log(256)}] settle_where 0] 0.002
}
check "buses that stay in the band take no time" {
    lassign [make_wave 10e-9 10e-12 [one_step 2 1e-9 0.375 [expr {0.375 + 0.9 * $band}] 0.5e-9]] times buses
    compare [settle_figures $times $buses {1e-9}] {settle_ns 0 settle_where 0} 1e-9
}
# VRLP drops from 0.1 V to 0 V at 'jump', a time point written twice as
# ngspice does at a breakpoint. The window ends at 10 ns, so 1 ns inside the
# band puts the jump at 9 ns.
proc held_wave {jump} {
    lassign [make_wave 10e-9 10e-12 [list [steady 0] [steady 0.375] [steady 0.375] [steady 0.125]] [list $jump $jump]] times buses
    set index [lsearch -real $times $jump]
    set column {}
    foreach time $times {
        lappend column [expr {$time < $jump ? 0.1 : 0}]
    }
    lset column $index 0.1
    lset buses 0 $column
    return [list $times $buses]
}
check "bus 1.001 ns inside the band at the end has settled" {
    lassign [held_wave 8.999e-9] times buses
    compare [settle_figures $times $buses {1e-9}] {settle_ns 7.999 settle_where 0} 1e-6
}
check "bus 0.999 ns inside the band at the end has not settled" {
    lassign [held_wave 9.001e-9] times buses
    fails_with {settle_figures $times $buses {1e-9}} {VRLP has not settled}
}
check "slow step fails and prints nothing" {
    set wave [make_wave 15e-9 10e-12 [one_step 1 1e-9 0.125 0.375 5e-9]]
    refused settle [case_folder slow_step [dict create wave.txt [wave_text $wave] edges.txt [edges_text {1e-9}]]] {VRHP has not settled}
}
check "edge after the wave fails" {
    lassign [make_wave 15e-9 10e-12 [one_step 1 1e-9 0.125 0.375 0.5e-9]] times buses
    fails_with {settle_figures $times $buses {1e-9 20e-9}} {outside the wave}
}
set settle_wave [wave_text [make_wave 15e-9 10e-12 [one_step 3 1e-9 0.375 0.125 0.5e-9]]]
check "missing wave fails" {
    refused settle [case_folder no_wave [dict create edges.txt [edges_text {1e-9}]]] {wave.txt is missing}
}
check "missing edges fail" {
    refused settle [case_folder no_edges [dict create wave.txt $settle_wave]] {edges.txt is missing}
}
check "empty wave fails" {
    refused settle [case_folder empty_wave [dict create wave.txt "\n" edges.txt [edges_text {1e-9}]]] {empty}
}
check "empty edges fail" {
    refused settle [case_folder empty_edges [dict create wave.txt $settle_wave edges.txt ""]] {empty}
}
check "wave line with seven columns fails" {
    set lines [split $settle_wave \n]
    lset lines 100 [lrange [lindex $lines 100] 0 6]
    refused settle [case_folder seven_columns [dict create wave.txt [join $lines \n] edges.txt [edges_text {1e-9}]]] {8 fields expected}
}
check "wave with differing time columns fails" {
    set lines [split $settle_wave \n]
    lset lines 200 [lreplace [lindex $lines 200] 6 6 1.5e-9]
    refused settle [case_folder time_columns [dict create wave.txt [join $lines \n] edges.txt [edges_text {1e-9}]]] {time columns differ}
}
# Written from the transient plot, wrdata pads a short vector with whatever
# follows it in memory
check "edges that do not increase fail" {
    refused settle [case_folder padded_edges [dict create wave.txt $settle_wave \
        edges.txt [edges_text {1e-9 6e-9 0 1.6e-322}]]] {not after}
}
check "garbled edge fails" {
    refused settle [case_folder garbled_edges [dict create wave.txt $settle_wave edges.txt "0 1e-9x\n"]] {not a number}
}

# WAKE-UP
# From 0 V at 0 s: VRLP to 0.125 V with 0.3 ns, VRHP to 0.375 V with 0.5 ns,
# VRLN to 0.375 V with 0.4 ns, VRHN to 0.125 V with 0.6 ns. The last is VRHP,
# 0.5 ns x ln(0.375 V / 0.9766 mV) = 2.9754 ns, ahead of VRHN at 2.9112 ns.
set wake_buses [list [list {0 0 0.125 0.3e-9}] [list {0 0 0.375 0.5e-9}] [list {0 0 0.375 0.4e-9}] [list {0 0 0.125 0.6e-9}]]
set wake_wave [wave_text [make_wave 10e-9 10e-12 $wake_buses]]
check "wake-up by hand" {
    set folder [case_folder wake [dict create wave.txt $wake_wave edges.txt [edges_text {0}]]]
    compare [printed wake $folder] [dict create wake_ns [expr {0.5 * log(384)}]] 0.002
}
check "wake-up with two edges fails" {
    refused wake [case_folder wake_two_edges [dict create wave.txt $wake_wave edges.txt [edges_text {0 5e-9}]]] {one edge expected}
}
check "wake-up that does not settle fails" {
    set wave [make_wave 10e-9 10e-12 [list [list {0 0 0.125 3e-9}] [list {0 0 0.375 0.5e-9}] [list {0 0 0.375 0.4e-9}] [list {0 0 0.125 0.6e-9}]]]
    refused wake [case_folder wake_slow [dict create wave.txt [wave_text $wave] edges.txt [edges_text {0}]]] {VRLP has not settled}
}
check "missing wake-up wave fails" {
    refused wake [case_folder wake_no_wave [dict create edges.txt [edges_text {0}]]] {missing}
}
check "empty wake-up wave fails" {
    refused wake [case_folder wake_empty [dict create wave.txt "" edges.txt [edges_text {0}]]] {empty}
}
check "garbled wake-up wave fails" {
    refused wake [case_folder wake_garbled [dict create wave.txt [string map {"e-01 " "e-0l "} $wake_wave] edges.txt [edges_text {0}]]] {not a number}
}

# SUPPLY STEP

# Shifts in LSB as {landing direction shift} triples, the rest 0.1 LSB
proc supply_text {shifts} {
    global lsb
    set table {}
    foreach {landing direction shift} $shifts {
        dict set table "$landing [expr {int($direction)}]" $shift
    }
    set text ""
    foreach landing {0 1 2 3 4} {
        foreach direction {+1 -1} {
            set shift 0.1
            if {[dict exists $table "$landing [expr {int($direction)}]"]} {
                set shift [dict get $table "$landing [expr {int($direction)}]"]
            }
            append text [format "%d %s %.12e %.12e\n" $landing $direction [expr {0.25 + $shift * $lsb}] 0.25]
        }
    }
    return $text
}
proc supply_of {text} {
    set folder [case_folder supply_proc [dict create supply.txt $text]]
    return [supply_figures {*}[read_supply [file join $folder supply.txt]]]
}

# 1 mV against 0.5 V / 256 = 1.953 mV is 0.512 LSB, and 0.64 LSB of 0.4 V
check "supply shift by hand" {
    set text "0 +1 0.2502 0.25\n0 -1 0.2498 0.25\n1 1 0.25 0.25\n1 -1 0.25 0.25\n2 1 0.25 0.25\n2 -1 0.249 0.25\n"
    append text "3 1 0.25 0.25\n3 -1 0.25 0.25\n4 1 0.25 0.25\n4 -1 0.25 0.25\n"
    set folder [case_folder supply [dict create supply.txt $text]]
    compare [printed supply $folder] {shift_lsb 0.512} 1e-6
}
check "supply shift against a stated VREFP" {
    set text "vrefp 0.4\n0 +1 0.2502 0.25\n0 -1 0.2498 0.25\n1 1 0.25 0.25\n1 -1 0.25 0.25\n2 1 0.25 0.25\n2 -1 0.249 0.25\n"
    append text "3 1 0.25 0.25\n3 -1 0.25 0.25\n4 1 0.25 0.25\n4 -1 0.25 0.25\n"
    compare [supply_of $text] {shift_lsb 0.64} 1e-6
}
check "shift just under the limit" {
    compare [supply_of [supply_text {2 -1 0.49}]] {shift_lsb 0.49} 1e-9
}
check "shift just over the limit" {
    compare [supply_of [supply_text {2 +1 -0.51}]] {shift_lsb 0.51} 1e-9
}
check "worst shift in one order" {
    compare [supply_of [supply_text {1 +1 0.3 3 -1 -0.45}]] {shift_lsb 0.45} 1e-9
}
check "worst shift in the other order" {
    compare [supply_of [supply_text {1 +1 -0.45 3 -1 0.3}]] {shift_lsb 0.45} 1e-9
}
check "missing direction fails" {
    set lines [split [string trimright [supply_text {}] \n] \n]
    refused supply [case_folder supply_one_direction [dict create supply.txt [join [lrange $lines 0 end-1] \n]]] {landing 4 ns direction -1}
}
check "landing twice fails" {
    set text [supply_text {}]
    append text "3 +1 0.25 0.25\n"
    refused supply [case_folder supply_twice [dict create supply.txt $text]] {second time}
}
check "direction 0 fails" {
    refused supply [case_folder supply_direction [dict create supply.txt [string map {"\n3 -1" "\n3 0"} [supply_text {}]]]] {direction 0}
}
check "landing after 4 ns fails" {
    set text [supply_text {}]
    append text "5 +1 0.25 0.25\n"
    refused supply [case_folder supply_late [dict create supply.txt $text]] {outside 0 to 4 ns}
}
check "missing supply file fails" {
    refused supply [case_folder supply_none {}] {missing}
}
check "empty supply file fails" {
    refused supply [case_folder supply_empty {supply.txt " \n"}] {empty}
}
check "garbled supply file fails" {
    refused supply [case_folder supply_garbled [dict create supply.txt [string map {"\n2 -1 " "\n2 -1 volts "} [supply_text {}]]]] {5 fields expected}
}

# TAP PLAN

check "tap plan by hand" {
    set found [list [state_taps 1 0] [state_taps 2 3] [state_taps 3 5] [state_taps 4 0] [state_taps 4 63]]
    set expected {{32 96 96 32} {104 120 24 8} {42 46 86 82} {1 2 128 127} {127 128 2 1}}
    expr {$found eq $expected ? "" : $found}
}

# Every state at its planned taps of 0.5 V / 128
proc plan_states {} {
    set states {}
    foreach {cycle codes} {1 1 2 4 3 16 4 64} {
        for {set code 0} {$code < $codes} {incr code} {
            set state [list $cycle $code]
            foreach tap [state_taps $cycle $code] {
                lappend state [expr {0.5 * $tap / 128.0}]
            }
            lappend states $state
        }
    }
    return $states
}

proc plan_text {states {header "vrefp 0.5\n"}} {
    set text $header
    foreach state $states {
        append text [format "%d %d %.12e %.12e %.12e %.12e\n" {*}$state]
    }
    return $text
}

# Moves one output of one state by a number of LSB
proc nudge {states cycle code output shift} {
    global lsb
    set index [lsearch -glob $states "$cycle $code *"]
    set column [expr {2 + $output}]
    lset states $index $column [expr {[lindex $states $index $column] + $shift * $lsb}]
    return $states
}

proc plan_of {states} {
    return [plan_figures 0.5 $states]
}

check "ideal tap plan" {
    set folder [case_folder plan_ideal [dict create plan.txt [plan_text [plan_states]]]]
    compare [printed plan $folder] {plan_errors 0 plan_outputs 0 plan_thresholds 0} 0
}
# With VRLN and VRHN swapped in cycle 4, each is one tap (2 LSB) off, and the
# lower (4c - 126 for 4c - 127) and upper (4c - 126 for 4c - 125) thresholds
# are one tap off, while the middle keeps its sum: 64 x 2 outputs and 64 x 2
# thresholds.
proc swapped_plan {} {
    set states {}
    foreach state [plan_states] {
        if {[lindex $state 0] == 4} {
            set state [lreplace $state 4 5 [lindex $state 5] [lindex $state 4]]
        }
        lappend states $state
    }
    return $states
}
check "VRLN and VRHN swapped in cycle 4" {
    set folder [case_folder plan_swapped [dict create plan.txt [plan_text [swapped_plan]]]]
    compare [printed plan $folder] {plan_errors 256 plan_outputs 128 plan_thresholds 128} 0
}
check "order of the states does not matter" {
    compare [plan_of [lreverse [swapped_plan]]] {plan_errors 256 plan_outputs 128 plan_thresholds 128} 0
}
# VRLP moved by x moves the lower threshold by x and the middle by x / 2
check "output just inside its tap" {
    compare [plan_of [nudge [plan_states] 3 5 0 0.49]] {plan_errors 0 plan_outputs 0 plan_thresholds 0} 0
}
check "output just off its tap" {
    compare [plan_of [nudge [plan_states] 3 5 0 0.51]] {plan_errors 2 plan_outputs 1 plan_thresholds 1} 0
}
# VRLP up and VRLN down by 0.25 LSB open the lower threshold by 0.5 LSB, the
# middle by 0.25 LSB
check "threshold just inside its ideal" {
    compare [plan_of [nudge [nudge [plan_states] 2 1 0 0.24] 2 1 2 -0.24]] {plan_errors 0 plan_outputs 0 plan_thresholds 0} 0
}
check "one threshold just off its ideal" {
    compare [plan_of [nudge [nudge [plan_states] 2 1 0 0.26] 2 1 2 -0.26]] {plan_errors 1 plan_outputs 0 plan_thresholds 1} 0
}
# The middle is the mean of the other two, so they can be off while it is not
check "lower and upper off, middle on" {
    set states [nudge [nudge [plan_states] 4 7 0 0.3] 4 7 2 -0.3]
    set states [nudge [nudge $states 4 7 1 -0.3] 4 7 3 0.3]
    compare [plan_of $states] {plan_errors 2 plan_outputs 0 plan_thresholds 2} 0
}
check "state listed twice fails" {
    set states [plan_states]
    lset states 10 [lindex $states 11]
    fails_with {plan_of $states} {a second time}
}
check "missing state fails" {
    refused plan [case_folder plan_short [dict create plan.txt [plan_text [lrange [plan_states] 0 end-1]]]] {85 states expected}
}
check "code outside its cycle fails" {
    set states [plan_states]
    lset states 1 1 4
    fails_with {plan_of $states} {cycle 2 has no code 4}
}
check "cycle 5 fails" {
    set states [plan_states]
    lset states 0 0 5
    fails_with {plan_of $states} {no cycle 5}
}
check "plan without VREFP fails" {
    refused plan [case_folder plan_no_vrefp [dict create plan.txt [plan_text [plan_states] ""]]] {no vrefp line}
}
check "missing plan file fails" {
    refused plan [case_folder plan_none {}] {missing}
}
check "empty plan file fails" {
    refused plan [case_folder plan_empty {plan.txt ""}] {empty}
}
check "garbled plan file fails" {
    refused plan [case_folder plan_garbled [dict create plan.txt [string map {"\n3 5 " "\n3 5.5 "} [plan_text [plan_states]]]]] {not a whole number}
}

# OUTPUT RESISTANCE
# A current raises the bus by R x (i2 - i1), with the points in either order

proc rout_text {resistances} {
    set text ""
    foreach tap {64 96 128} resistance $resistances {
        append text [format "%d %.12e %.12e %.12e %.12e\n" $tap 0 0.25 2e-6 [expr {0.25 + 2e-6 * $resistance}]]
    }
    return $text
}
check "output resistance by hand" {
    set text "64 0 0.25 2e-6 0.2527906\n96 -1e-6 0.37373530 1e-6 0.37626470\n128 2e-6 0.5014734 0 0.5\n"
    set folder [case_folder rout [dict create rout.txt $text]]
    compare [printed rout $folder] {rout_064_ohm 1395.3 rout_096_ohm 1264.7 rout_128_ohm 736.7} 0.01
}
check "rout_128 just under and over its limit" {
    set under [rout_figures [read_rout [file join [case_folder rout_under [dict create rout.txt [rout_text {1000 1000 1104}]]] rout.txt]]]
    set over [rout_figures [read_rout [file join [case_folder rout_over [dict create rout.txt [rout_text {1000 1000 1106}]]] rout.txt]]]
    set problems [list [within [dict get $under rout_128_ohm] 1104 1e-6] [within [dict get $over rout_128_ohm] 1106 1e-6]]
    string trim [join $problems " "]
}
check "equal currents fail" {
    refused rout [case_folder rout_same [dict create rout.txt [string map {"2.000000000000e-06" "0.000000000000e+00"} [rout_text {1000 1000 1000}]]]] {both currents}
}
check "negative resistance fails" {
    refused rout [case_folder rout_negative [dict create rout.txt [rout_text {1000 -50 1000}]]] {not positive}
}
check "missing tap fails" {
    set lines [split [rout_text {1000 1000 1000}] \n]
    refused rout [case_folder rout_no_96 [dict create rout.txt [join [lreplace $lines 1 1] \n]]] {no line for tap 96}
}
check "tap outside the three fails" {
    refused rout [case_folder rout_tap_32 [dict create rout.txt [string map {"\n96 " "\n32 "} [rout_text {1000 1000 1000}]]]] {tap 32}
}
check "missing rout file fails" {
    refused rout [case_folder rout_none {}] {missing}
}
check "empty rout file fails" {
    refused rout [case_folder rout_empty {rout.txt ""}] {empty}
}
check "garbled rout file fails" {
    refused rout [case_folder rout_garbled [dict create rout.txt [string map {"\n128 " "\n128 0x10 "} [rout_text {1000 1000 1000}]]]] {5 fields expected}
}

# DECODER LOGIC

proc decoder_columns {} {
    return [concat VDDD $::decoder_inputs [decoder_outputs]]
}

proc names_line {} {
    set line " time"
    foreach name [decoder_columns] {
        append line " v($name)"
    }
    return $line\n
}

# One line a state, the planned output at VDDD and the others at 0, with
# {cycle code output volts} changes
proc logic_text {vdd {changes {}} {states ""}} {
    if {$states eq ""} {
        set states [logic_states]
    }
    foreach {cycle code name volts} $changes {
        if {[list $cycle $code] ni $states} {
            error "cycle $cycle code $code is not a planned state"
        }
    }
    set text [names_line]
    set index 0
    foreach state $states {
        set line [format " %.6e %.6e" [expr {2e-9 * ($index + 1)}] $vdd]
        foreach level [input_levels {*}$state] {
            append line [format " %.6e" [expr {$level * $vdd}]]
        }
        foreach output [decoder_outputs] {
            set value [expr {$output eq [selected {*}$state] ? $vdd : 0.0}]
            foreach {cycle code name volts} $changes {
                if {$state eq [list $cycle $code] && $name eq $output} {
                    set value $volts
                }
            }
            append line [format " %.6e" $value]
        }
        append text $line\n
        incr index
    }
    return $text
}

proc logic_of {text} {
    set folder [case_folder logic_proc [dict create levels.txt $text]]
    return [decoder_logic_figures [read_vectors [file join $folder levels.txt]]]
}

# Drops the column of one name from every line
proc without_column {text name} {
    set lines [split [string trimright $text \n] \n]
    set index [lsearch -exact [lindex $lines 0] $name]
    set kept {}
    foreach line $lines {
        lappend kept [join [lreplace $line $index $index]]
    }
    return [join $kept \n]\n
}

check "decoder logic as planned" {
    set folder [case_folder logic_ideal [dict create levels.txt [logic_text 1.8]]]
    compare [printed decoder_logic $folder] {decode_errors 0} 0
}
check "planned output 0.001 V over 0.9 VDDD is high" {
    compare [logic_of [logic_text 1.8 {4 17 S4_17 1.621}]] {decode_errors 0} 0
}
check "planned output 0.001 V under 0.9 VDDD is one error" {
    compare [logic_of [logic_text 1.8 {4 17 S4_17 1.619}]] {decode_errors 1} 0
}
check "other output 0.001 V under 0.1 VDDD is low" {
    compare [logic_of [logic_text 1.8 {3 20 S3_6 0.179}]] {decode_errors 0} 0
}
check "other output 0.001 V over 0.1 VDDD is one error" {
    compare [logic_of [logic_text 1.8 {3 20 S3_6 0.181}]] {decode_errors 1} 0
}
# Idle is planned at eight codes
check "S1 stuck low is an error in every idle state" {
    set changes {}
    foreach state [logic_states] {
        if {[lindex $state 0] == 1} {
            lappend changes {*}$state S1 0
        }
    }
    compare [logic_of [logic_text 1.8 $changes]] {decode_errors 8} 0
}
check "levels are judged against VDDD in the file" {
    compare [logic_of [logic_text 1.62 {2 50 S2_3 1.459 2 50 S2_2 0.161}]] {decode_errors 0} 0
}
check "missing levels file fails" {
    refused decoder_logic [case_folder logic_none {}] {levels.txt is missing}
}
check "garbled level fails" {
    refused decoder_logic [case_folder logic_garbled [dict create levels.txt \
        [string map {" 1.800000e+00\n" " 1.8OOOOOe+00\n"} [logic_text 1.8]]]] {not a number}
}
check "missing output column fails" {
    refused decoder_logic [case_folder logic_no_s3_7 [dict create levels.txt \
        [without_column [logic_text 1.8] v(S3_7)]]] {no column v(S3_7)}
}
check "missing VDDD column fails" {
    refused decoder_logic [case_folder logic_no_vddd [dict create levels.txt \
        [without_column [logic_text 1.8] v(VDDD)]]] {no column v(VDDD)}
}
check "state missing fails" {
    refused decoder_logic [case_folder logic_short [dict create levels.txt \
        [logic_text 1.8 {} [lrange [logic_states] 0 end-1]]]] {92 states expected, found 91}
}
check "state listed twice fails" {
    set states [logic_states]
    lset states 40 [lindex $states 41]
    refused decoder_logic [case_folder logic_twice [dict create levels.txt [logic_text 1.8 {} $states]]] {a second time}
}
check "line with a value missing fails" {
    set lines [split [logic_text 1.8] \n]
    lset lines 30 [join [lrange [lindex $lines 30] 0 end-1]]
    refused decoder_logic [case_folder logic_short_line [dict create levels.txt [join $lines \n]]] {96 fields expected}
}
check "input between the rails fails" {
    set lines [split [logic_text 1.8] \n]
    lset lines 5 [join [lreplace [lindex $lines 5] 5 5 0.9]]
    refused decoder_logic [case_folder logic_input [dict create levels.txt [join $lines \n]]] {B7 is at 0.900 V}
}
check "two phases high fail" {
    set lines [split [logic_text 1.8] \n]
    lset lines 12 [join [lreplace [lindex $lines 12] 2 3 1.8 1.8]]
    refused decoder_logic [case_folder logic_phases [dict create levels.txt [join $lines \n]]] {more than one phase}
}
check "names without data fail" {
    refused decoder_logic [case_folder logic_names [dict create levels.txt [names_line]]] {no data}
}

# DECODER TIMING
# States of 1.5 ns, inputs ramping in 0.1 ns from the start of each, and the
# outputs ramping in 0.1 ns with their 50 % point a set delay after the
# middle of the input ramps. Delays are in ns, 0.2 on and 0.15 off unless
# {step on off} overrides them.

proc wave_value {points time} {
    set value [lindex $points 1]
    foreach {start from} [lrange $points 0 end-2] {end to} [lrange $points 2 end] {
        if {$time >= $end} {
            set value $to
        } elseif {$time > $start} {
            set value [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
        }
    }
    return $value
}

proc timing_files {vdd {delays {}}} {
    global timing_states
    set period 1.5e-9
    set edge 0.1e-9
    set count [llength $timing_states]
    set columns [dict create VDDD [list 0 $vdd]]
    foreach pin $::decoder_inputs index {0 1 2 3 4 5 6 7 8} {
        set previous [lindex [input_levels {*}[lindex $timing_states 0]] $index]
        set points [list 0 [expr {$previous * $vdd}]]
        for {set step 1} {$step < $count} {incr step} {
            set level [lindex [input_levels {*}[lindex $timing_states $step]] $index]
            lappend points [expr {$step * $period}] [expr {$previous * $vdd}] \
                [expr {$step * $period + $edge}] [expr {$level * $vdd}]
            set previous $level
        }
        dict set columns $pin $points
    }
    foreach output [decoder_outputs] {
        dict set columns $output [list 0 [expr {$output eq [selected {*}[lindex $timing_states 0]] ? $vdd : 0}]]
    }
    set extra {}
    set ramps ""
    for {set step 1} {$step < $count} {incr step} {
        set on 0.2
        set off 0.15
        foreach {which early late} $delays {
            if {$which == $step} {
                lassign [list $early $late] on off
            }
        }
        set middle [expr {$step * $period + $edge / 2}]
        foreach output [list [selected {*}[lindex $timing_states $step]] [selected {*}[lindex $timing_states $step-1]]] \
                delay [list $on $off] from {0 1} {
            set centre [expr {$middle + $delay * 1e-9}]
            dict lappend columns $output [expr {$centre - $edge / 2}] [expr {$from * $vdd}] \
                [expr {$centre + $edge / 2}] [expr {(1 - $from) * $vdd}]
            lappend extra [expr {$centre - $edge / 2}] [expr {$centre + $edge / 2}]
        }
        append ramps [format "%d %.6e %.6e\n" $step [expr {$step * $period}] [expr {$step * $period + $edge}]]
    }

    set times $extra
    for {set index 0} {$index <= $count * 15} {incr index} {
        lappend times [expr {$index * $period / 15}]
    }
    set text [names_line]
    foreach time [lsort -real -unique $times] {
        set line [format " %.9e" $time]
        foreach name [decoder_columns] {
            append line [format " %.9e" [wave_value [dict get $columns $name] $time]]
        }
        append text $line\n
    }
    return [dict create wave.txt $text ramps.txt $ramps]
}

proc timing_of {files} {
    set folder [case_folder timing_proc $files]
    return [decoder_timing_figures [read_vectors [file join $folder wave.txt]] [read_ramps [file join $folder ramps.txt]]]
}

set timing_plain [timing_files 1.8]

check "decoder delays by hand" {
    set folder [case_folder timing_plain $timing_plain]
    compare [printed decoder_timing $folder] {decoder_delay_ns 0.2 decoder_on_ns 0.2 decoder_off_ns 0.15} 1e-4
}
check "delay of 0.501 ns reads 0.501 ns" {
    compare [timing_of [timing_files 1.8 {11 0.501 0.15}]] {decoder_delay_ns 0.501 decoder_on_ns 0.501 decoder_off_ns 0.15} 1e-6
}
check "delay of 0.499 ns reads 0.499 ns" {
    compare [timing_of [timing_files 1.8 {11 0.499 0.15}]] {decoder_delay_ns 0.499 decoder_on_ns 0.499 decoder_off_ns 0.15} 1e-6
}
check "slowest step first" {
    compare [timing_of [timing_files 1.8 {1 0.45 0.15 7 0.3 0.15}]] {decoder_delay_ns 0.45 decoder_on_ns 0.45 decoder_off_ns 0.15} 1e-6
}
check "slowest step last" {
    compare [timing_of [timing_files 1.8 {7 0.3 0.15 13 0.45 0.15}]] {decoder_delay_ns 0.45 decoder_on_ns 0.45 decoder_off_ns 0.15} 1e-6
}
check "turn-off slower than turn-on" {
    compare [timing_of [timing_files 1.8 {5 0.3 0.15 8 0.2 0.42}]] {decoder_delay_ns 0.42 decoder_on_ns 0.3 decoder_off_ns 0.42} 1e-6
}
check "turn-on slower than turn-off" {
    compare [timing_of [timing_files 1.8 {5 0.2 0.3 8 0.42 0.15}]] {decoder_delay_ns 0.42 decoder_on_ns 0.42 decoder_off_ns 0.3} 1e-6
}
check "delays are judged against VDDD in the file" {
    compare [timing_of [timing_files 1.62 {3 0.35 0.25}]] {decoder_delay_ns 0.35 decoder_on_ns 0.35 decoder_off_ns 0.25} 1e-6
}
# The output ramp ends 0.03 ns after the next step's ramps start, so the
# window ends with the output at 70 % of VDDD
check "output not high at the end of its window fails" {
    refused decoder_timing [case_folder timing_slow [timing_files 1.8 {4 1.43 0.15}]] {S1 is at 1.260 V at the end of cycle 4 code 43 to idle code 0}
}
check "output that never turns off fails" {
    set files $timing_plain
    set lines [split [dict get $files wave.txt] \n]
    set index [lsearch -exact [lindex $lines 0] v(S3_10)]
    set kept {}
    foreach line $lines {
        if {[string match " time*" $line] || $line eq ""} {
            lappend kept $line
        } else {
            set time [lindex $line 0]
            set high [expr {$time >= 3.2e-9 ? "1.8" : "0"}]
            lappend kept [join [lreplace $line $index $index $high]]
        }
    }
    dict set files wave.txt [join $kept \n]
    refused decoder_timing [case_folder timing_stuck $files] {S3_10 does not fall}
}
check "missing wave fails" {
    refused decoder_timing [case_folder timing_no_wave [dict remove $timing_plain wave.txt]] {wave.txt is missing}
}
check "missing ramps fail" {
    refused decoder_timing [case_folder timing_no_ramps [dict remove $timing_plain ramps.txt]] {ramps.txt is missing}
}
check "garbled wave value fails" {
    set text [dict get $timing_plain wave.txt]
    set at [string first " 1.800000000e+00" $text 20000]
    set files [dict replace $timing_plain wave.txt [string replace $text $at [expr {$at + 15}] " 1.800000000e+0O"]]
    refused decoder_timing [case_folder timing_garbled $files] {not a number}
}
check "missing output column fails" {
    refused decoder_timing [case_folder timing_no_s4_61 [dict replace $timing_plain wave.txt \
        [without_column [dict get $timing_plain wave.txt] v(S4_61)]]] {no column v(S4_61)}
}
check "missing step fails" {
    set lines [split [string trimright [dict get $timing_plain ramps.txt] \n] \n]
    refused decoder_timing [case_folder timing_short [dict replace $timing_plain ramps.txt [join [lrange $lines 0 end-1] \n]]] {13 steps expected, found 12}
}
check "inputs off the plan fail" {
    set files [timing_files 1.8]
    set lines [split [dict get $files wave.txt] \n]
    set index [lsearch -exact [lindex $lines 0] v(B2)]
    set kept {}
    foreach line $lines {
        if {[string match " time*" $line] || $line eq ""} {
            lappend kept $line
        } else {
            lappend kept [join [lreplace $line $index $index 0]]
        }
    }
    dict set files wave.txt [join $kept \n]
    refused decoder_timing [case_folder timing_off_plan $files] {the inputs select cycle 4 code 42}
}
check "ramps out of order fail" {
    refused decoder_timing [case_folder timing_ramps_order [dict replace $timing_plain ramps.txt \
        [string map {"\n3 " "\n4 "} [dict get $timing_plain ramps.txt]]]] {step 3 expected}
}

# ATTENUATOR FILES

set fixtures [file join $root tests cases attenuator]
set log_two [expr {10 * log10(2)}]

# A run folder holding a copy of the files that a real run wrote
proc fixture_folder {kind} {
    global fixtures scratch
    set folder [file join $scratch fixture_$kind]
    file delete -force $folder
    file copy [file join $fixtures $kind] $folder
    return $folder
}

# A line of names, then a line of numbers for each row, as wrdata writes them
proc vectors_text {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-17s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format " %.12e" $value]
        }
        append text \n
    }
    return $text
}

proc only {figures args} {
    return [dict filter $figures key {*}$args]
}

# GAIN

proc gain_text {gain {frequency 1e6}} {
    return [vectors_text {frequency gain} [list [list $frequency $gain]]]
}

proc gain_files {gains} {
    set files {}
    foreach gain $gains state [lsearch -all $gains *] {
        dict set files gain_$state.txt [gain_text $gain]
    }
    return $files
}

# State 0 at unity gain and each next state the given number of dB lower
proc stepped_gains {steps} {
    set gains {1.0}
    foreach step $steps {
        lappend gains [expr {[lindex $gains end] * 10 ** (-$step / 20.0)}]
    }
    return $gains
}

proc worst_step {steps} {
    return [only [gain_figures [stepped_gains $steps]] step_error_db worst_step_from]
}

set ideal_taps {0 16 28 36 42 46 49 51}
set string_gains [lmap tap $ideal_taps {expr {(56 - $tap) / 56.0}}]

# The steps alternate between 20 log10(1.4) and 20 log10(10/7), 0.07744 dB
# under and 0.09804 dB over 3 dB. Steps 1, 3 and 5 differ only by rounding,
# and step 1 is the largest of them.
check "ideal 7/5 string by hand" {
    set expected [dict create step_error_db [expr {20 * log10(10 / 7.0) - 3}] worst_step_from 1]
    set problems [compare [only [gain_figures $string_gains] step_error_db worst_step_from] $expected 1e-12]
    lappend problems [within [dict get $expected step_error_db] 0.09804 5e-6]
    string trim [join $problems " "]
}
# Written with 13 digits, steps 1, 3 and 5 differ by about 1e-12 dB, which
# must not pick the step
check "ideal 7/5 string from the files" {
    set expected [dict create step_error_db 0.09804 worst_step_from 1]
    foreach tap $ideal_taps state {0 1 2 3 4 5 6 7} {
        dict set expected gain_${state}_db [expr {20 * log10((56 - $tap) / 56.0)}]
    }
    compare [printed gain [case_folder string_gains [gain_files $string_gains]]] $expected 1e-5
}
check "steps 0.5e-9 dB apart tie" {
    compare [only [gain_figures [stepped_gains {3 3.1 3 3.1000000005 3 3 3}]] step_error_db worst_step_from] \
        {step_error_db 0.1 worst_step_from 1} 1e-6
}
check "steps 2e-9 dB apart do not tie" {
    compare [only [gain_figures [stepped_gains {3 3.1 3 3.100000002 3 3 3}]] step_error_db worst_step_from] \
        {step_error_db 0.1 worst_step_from 3} 1e-6
}
check "gains from the files" {
    set gains [stepped_gains {3 3.1 3 3 3 3 3}]
    set expected [dict create step_error_db 0.1 worst_step_from 1]
    foreach gain $gains state {0 1 2 3 4 5 6 7} {
        dict set expected gain_${state}_db [expr {20 * log10($gain)}]
    }
    compare [printed gain [case_folder stepped_gains [gain_files $gains]]] $expected 1e-5
}
check "gains of the ss_hot run" {
    compare [printed gain [fixture_folder gain]] {step_error_db 0.09806 worst_step_from 1
        gain_0_db -0.06567 gain_1_db -2.98829 gain_2_db -6.08635 gain_3_db -9.00890
        gain_4_db -12.10692 gain_5_db -15.02947 gain_6_db -18.12750 gain_7_db -21.05005} 1e-5
}
check "step 0.249 dB over 3 dB" {
    compare [worst_step {3 3 3.249 3 3 3 3}] {step_error_db 0.249 worst_step_from 2} 1e-9
}
check "step 0.251 dB over 3 dB" {
    compare [worst_step {3 3 3.251 3 3 3 3}] {step_error_db 0.251 worst_step_from 2} 1e-9
}
check "step 0.249 dB under 3 dB" {
    compare [worst_step {3 3 3 3 2.751 3 3}] {step_error_db 0.249 worst_step_from 4} 1e-9
}
check "step 0.251 dB under 3 dB" {
    compare [worst_step {3 3 3 3 2.749 3 3}] {step_error_db 0.251 worst_step_from 4} 1e-9
}
check "worst step first" {
    compare [worst_step {3.2 3 3 3 3 3 2.9}] {step_error_db 0.2 worst_step_from 0} 1e-9
}
check "worst step last" {
    compare [worst_step {3.1 3 3 3 3 3 2.8}] {step_error_db 0.2 worst_step_from 6} 1e-9
}
# The same two gains at steps 1, 3 and 5 give exactly the same error
check "tied steps go to the first" {
    compare [only [gain_figures {1.0 0.5 1.0 0.5 1.0 0.5 1.0 0.5}] step_error_db worst_step_from] \
        [dict create step_error_db [expr {3 + 20 * log10(2)}] worst_step_from 1] 1e-9
}
check "seven gains fail" {
    fails_with {gain_figures [lrange $string_gains 0 6]} {8 gains expected, found 7}
}
check "missing gain file fails" {
    refused gain [case_folder gain_no_5 [dict remove [gain_files $string_gains] gain_5.txt]] {gain_5.txt is missing}
}
check "garbled gain fails" {
    set text [string map {3.570000000000e-01 3.57000000000Oe-01} [gain_text 0.357]]
    set files [dict replace [gain_files $string_gains] gain_3.txt $text]
    refused gain [case_folder gain_garbled $files] {{gain_3.txt:2: '3.5700} {not a number}}
}
check "gain of zero fails" {
    refused gain [case_folder gain_zero [dict replace [gain_files $string_gains] gain_6.txt [gain_text 0]]] {gain_6.txt: gain is 0}
}
check "negative gain fails" {
    refused gain [case_folder gain_negative [dict replace [gain_files $string_gains] gain_2.txt [gain_text -0.5]]] {gain_2.txt: gain is -0.5}
}
check "gain file with two columns fails" {
    set text [vectors_text {frequency gain phase} {{1e6 0.5 0}}]
    refused gain [case_folder gain_columns [dict replace [gain_files $string_gains] gain_4.txt $text]] {a scale and one column expected, found 3}
}
check "gain line with a value missing fails" {
    set text "[lindex [split [gain_text 0.5] \n] 0]\n 1.0e6\n"
    refused gain [case_folder gain_short_line [dict replace [gain_files $string_gains] gain_4.txt $text]] {gain_4.txt:2: 2 fields expected, found 1}
}
check "gain at two frequencies fails" {
    set text [vectors_text {frequency gain} {{1e6 0.5} {2e6 0.5}}]
    refused gain [case_folder gain_two_points [dict replace [gain_files $string_gains] gain_1.txt $text]] {gain_1.txt: one point expected, found 2}
}
check "gain 2 Hz off 1 MHz fails" {
    refused gain [case_folder gain_off [dict replace [gain_files $string_gains] gain_7.txt [gain_text 0.089 1000002]]] {{gain_7.txt: the gain is at 1000002} {not 1 MHz}}
}
check "gain 0.5 Hz off 1 MHz is read" {
    set gains [stepped_gains {3 3 3 3 3 3 3.2}]
    set folder [case_folder gain_near [dict replace [gain_files $gains] gain_7.txt [gain_text [lindex $gains 7] 1000000.5]]]
    compare [only [printed gain $folder] step_error_db worst_step_from] {step_error_db 0.2 worst_step_from 6} 1e-5
}
check "gain file with names only fails" {
    refused gain [case_folder gain_names [dict replace [gain_files $string_gains] gain_0.txt " frequency gain\n"]] {no data}
}

# BANDWIDTH

proc single_pole {gain corner {start 1e6}} {
    set frequencies {}
    set values {}
    for {set point 0} {$point <= 160} {incr point} {
        set frequency [expr {$start * 10 ** ($point / 40.0)}]
        lappend frequencies $frequency
        lappend values [expr {$gain / sqrt(1 + ($frequency / $corner) ** 2)}]
    }
    return [list $frequencies $values]
}

proc response_text {response} {
    lassign $response frequencies values
    return [vectors_text {frequency response} [lmap frequency $frequencies value $values {list $frequency $value}]]
}

# One pole a state, corners in MHz, the gains of the 7/5 string
proc pole_responses {corners} {
    set responses {}
    foreach corner $corners gain $::string_gains {
        lappend responses [single_pole $gain [expr {$corner * 1e6}]]
    }
    return $responses
}

proc bandwidth_files {responses} {
    set files {}
    foreach response $responses state [lsearch -all $responses *] {
        dict set files bandwidth_$state.txt [response_text $response]
    }
    return $files
}

# Points at 1, 10, 100 MHz and 1 GHz, in dB below the first at 0.5
proc hand_corner {levels} {
    set values [lmap level $levels {expr {0.5 * 10 ** (-$level / 20.0)}}]
    return [corner_frequency {1e6 1e7 1e8 1e9} $values]
}

proc relative {value expected tolerance} {
    return [within [expr {$value / $expected}] 1 $tolerance]
}

# The 3 dB point lies a quarter of the way from the point 1 dB above it to
# the one 3 dB below, at 10 ^ 7.25 Hz = 17.7828 MHz
check "corner interpolated by hand" {
    within [hand_corner [list 0 [expr {$log_two - 1}] [expr {$log_two + 3}] 10]] 17.7828e6 100
}
check "point 0.001 dB short of 3 dB is passed over" {
    set found [hand_corner [list 0 [expr {$log_two - 0.001}] 2 10]]
    within $found [expr {10 ** (8 + ($log_two - 2) / 8)}] 1e-3
}
check "point 0.001 dB past 3 dB is the corner" {
    set found [hand_corner [list 0 [expr {$log_two + 0.001}] 2 10]]
    within $found [expr {10 ** (6 + $log_two / ($log_two + 0.001))}] 1e-3
}
check "single pole at 200 MHz" {
    lassign [single_pole 0.5 200e6] frequencies values
    relative [corner_frequency $frequencies $values] 200e6 1e-4
}
check "response that never falls 3 dB fails" {
    fails_with {hand_corner [list 0 1 2 [expr {$log_two - 0.001}]]} {does not fall 3 dB by 1}
}
check "sweep that goes back fails" {
    fails_with {corner_frequency {1e6 1e7 1e7 1e8} {0.5 0.45 0.4 0.1}} {the sweep goes from}
}
check "sweep of one point fails" {
    fails_with {corner_frequency {1e6} {0.5}} {a sweep of 1 points}
}
# Read between points 40 a decade apart, a single pole's corner lands
# within 0.05 % of its own
set corners {150 160 170 180 190 200 210 220}
check "least bandwidth in state 0" {
    set found [only [bandwidth_figures [pole_responses $corners]] bandwidth_mhz least_state]
    compare $found {bandwidth_mhz 150 least_state 0} 0.1
}
check "least bandwidth in state 7" {
    set found [only [bandwidth_figures [pole_responses [lreverse $corners]]] bandwidth_mhz least_state]
    compare $found {bandwidth_mhz 150 least_state 7} 0.1
}
# States 2 and 5 share one response, so their corners tie exactly
check "tied bandwidths go to the lower state" {
    set responses [pole_responses {300 300 120 300 300 300 300 300}]
    lset responses 5 [lindex $responses 2]
    compare [only [bandwidth_figures $responses] bandwidth_mhz least_state] {bandwidth_mhz 120 least_state 2} 0.1
}
check "bandwidths from the files" {
    set expected [dict create bandwidth_mhz 150 least_state 3]
    set shuffled {200 170 160 150 190 210 180 220}
    foreach corner $shuffled state {0 1 2 3 4 5 6 7} {
        dict set expected bandwidth_${state}_mhz $corner
    }
    compare [printed bandwidth [case_folder bandwidth_poles [bandwidth_files [pole_responses $shuffled]]]] $expected 0.1
}
check "bandwidths of the ss_hot run" {
    compare [printed bandwidth [fixture_folder bandwidth]] {bandwidth_mhz 197.543 least_state 2
        bandwidth_0_mhz 357.022 bandwidth_1_mhz 215.314 bandwidth_2_mhz 197.543 bandwidth_3_mhz 205.469
        bandwidth_4_mhz 223.613 bandwidth_5_mhz 243.987 bandwidth_6_mhz 265.996 bandwidth_7_mhz 284.856} 1e-3
}
check "sweep 2 Hz above 1 MHz fails" {
    set responses [pole_responses $corners]
    lset responses 6 [single_pole 0.1 210e6 1000002]
    fails_with {bandwidth_figures $responses} {{state 6: the sweep starts at 1000002} {not 1 MHz}}
}
check "sweep 0.5 Hz above 1 MHz is read" {
    set responses [pole_responses $corners]
    lset responses 6 [single_pole 0.1 210e6 1000000.5]
    compare [only [bandwidth_figures $responses] bandwidth_mhz least_state bandwidth_6_mhz] {bandwidth_mhz 150 least_state 0 bandwidth_6_mhz 210} 0.1
}
check "sweep from 1.1 MHz fails" {
    set files [bandwidth_files [pole_responses $corners]]
    dict set files bandwidth_4.txt [response_text [single_pole 0.25 190e6 1.1e6]]
    refused bandwidth [case_folder bandwidth_late $files] {{state 4: the sweep starts at 1100000} {not 1 MHz}}
}
check "seven responses fail" {
    fails_with {bandwidth_figures [lrange [pole_responses $corners] 0 6]} {8 responses expected, found 7}
}
check "state that never falls 3 dB fails" {
    set files [bandwidth_files [pole_responses $corners]]
    dict set files bandwidth_3.txt [response_text [single_pole 0.35 20e9]]
    refused bandwidth [case_folder bandwidth_flat $files] {does not fall 3 dB}
}
check "missing bandwidth file fails" {
    refused bandwidth [case_folder bandwidth_no_4 [dict remove [bandwidth_files [pole_responses $corners]] bandwidth_4.txt]] {bandwidth_4.txt is missing}
}
check "garbled response fails" {
    set files [bandwidth_files [pole_responses $corners]]
    set lines [split [dict get $files bandwidth_1.txt] \n]
    lset lines 20 [lreplace [lindex $lines 20] 1 1 nan]
    dict set files bandwidth_1.txt [join $lines \n]
    refused bandwidth [case_folder bandwidth_garbled $files] {bandwidth_1.txt:21: 'nan' is not a number}
}
check "response of zero fails" {
    set files [bandwidth_files [pole_responses $corners]]
    set lines [split [dict get $files bandwidth_5.txt] \n]
    lset lines 30 [lreplace [lindex $lines 30] 1 1 0]
    dict set files bandwidth_5.txt [join $lines \n]
    refused bandwidth [case_folder bandwidth_zero $files] {bandwidth_5.txt: response is 0}
}
check "response with a phase column fails" {
    set files [bandwidth_files [pole_responses $corners]]
    dict set files bandwidth_2.txt [vectors_text {frequency response phase} {{1e6 0.5 0} {2e6 0.1 0}}]
    refused bandwidth [case_folder bandwidth_columns $files] {bandwidth_2.txt: a scale and one column expected, found 3}
}

# LARGE SIGNAL

# Rows of time, output and source, each a sine of the given amplitude, on an
# even grid of 'points' a period that ends after 'length' periods
proc large_rows {frequency output source {points 40} {length 2.0}} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(round(2 * $points))}]
    set step [expr {$length * $period / $count}]
    set pi [expr {acos(-1)}]
    set rows {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {2 * $pi * $frequency * $time}]
        lappend rows [list $time [expr {0.002 + $output * sin($phase - 0.4)}] [expr {$source * sin($phase)}]]
    }
    return $rows
}

proc large_text {rows} {
    return [vectors_text {time v(outp)-v(outn) v(sp)-v(sn)} $rows]
}

proc large_gain_of {rows} {
    set folder [case_folder large_proc [dict create run.txt [large_text $rows]]]
    return [large_signal_gain [file join $folder run.txt] 1e6]
}

# Every state at the gain of the 7/5 string, its full-scale runs off its
# small-signal ones by the dB given as {frequency state dB} triples
proc large_files {errors} {
    global large_signal_frequencies string_gains
    set files {}
    foreach frequency $large_signal_frequencies {
        foreach gain $string_gains state {0 1 2 3 4 5 6 7} {
            set error 0
            foreach {at which db} $errors {
                if {$at == $frequency && $which == $state} {
                    set error $db
                }
            }
            dict set files [large_signal_file $frequency $state small] [large_text [large_rows $frequency [expr {0.05 * $gain}] 0.05]]
            dict set files [large_signal_file $frequency $state full] \
                [large_text [large_rows $frequency [expr {0.5 * $gain * 10 ** ($error / 20.0)}] 0.5]]
        }
    }
    return $files
}

proc large_of {name errors} {
    return [large_signal_figures [case_folder $name [large_files $errors]]]
}

check "large-signal file names" {
    set found [list [large_signal_file 1e6 0 full] [large_signal_file 1e8 7 small]]
    expr {$found eq {large_1mhz_0_full.txt large_100mhz_7_small.txt} ? "" : $found}
}
# 0.37 V at 100 MHz and 0.6 rad on 0.25 V, with 0.01 V of third harmonic.
# The first period holds 0.1 V, which must not count.
check "fundamental by hand" {
    set frequency 1e8
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 800} {incr index} {
        set time [expr {$index * 2.5e-11}]
        set amplitude [expr {$index < 400 ? 0.1 : 0.37}]
        set phase [expr {2 * $pi * $frequency * $time}]
        lappend times $time
        lappend values [expr {0.25 + $amplitude * sin($phase + 0.6) + 0.01 * sin(3 * $phase + 0.2)}]
    }
    within [fundamental $times $values $frequency] 0.37 1e-9
}
check "gain of one run by hand" {
    within [large_gain_of [large_rows 1e6 0.35 0.5]] 0.7 1e-9
}
check "16 points in the last period are read" {
    within [large_gain_of [large_rows 1e6 0.35 0.5 16]] 0.7 1e-9
}
check "15 points in the last period fail" {
    fails_with {large_gain_of [large_rows 1e6 0.35 0.5 15]} {15 points in the last period}
}
check "time 0.05 % of a step off the grid is read" {
    set rows [large_rows 1e6 0.35 0.5]
    lset rows 50 0 [expr {[lindex $rows 50 0] + 0.0005 * [lindex $rows 1 0]}]
    within [large_gain_of $rows] 0.7 1e-3
}
check "time 0.2 % of a step off the grid fails" {
    set rows [large_rows 1e6 0.35 0.5]
    lset rows 50 0 [expr {[lindex $rows 50 0] + 0.002 * [lindex $rows 1 0]}]
    fails_with {large_gain_of $rows} {is off the even grid}
}
check "one-row large-signal run fails" {
    fails_with {large_gain_of [lrange [large_rows 1e6 0.35 0.5] 0 0]} {one point}
}
check "run that does not start at 0 fails" {
    set rows {}
    foreach row [large_rows 1e6 0.35 0.5] {
        lappend rows [lreplace $row 0 0 [expr {[lindex $row 0] + 1e-6}]]
    }
    fails_with {large_gain_of $rows} {{starts at 1e-6 s}}
}
check "run 0.5 ppm short of two periods is read" {
    within [large_gain_of [large_rows 1e6 0.35 0.5 40 [expr {2 * (1 - 0.5e-6)}]]] 0.7 1e-4
}
check "run 2 ppm short of two periods fails" {
    fails_with {large_gain_of [large_rows 1e6 0.35 0.5 40 [expr {2 * (1 - 2e-6)}]]} {before two periods}
}
check "run of 1.5 periods fails" {
    fails_with {large_gain_of [large_rows 1e6 0.35 0.5 40 1.5]} {before two periods}
}
check "run without its source column fails" {
    set folder [case_folder large_two [dict create run.txt [vectors_text {time v(outp)-v(outn)} {{0 0} {1e-6 0} {2e-6 0}}]]]
    fails_with {large_signal_gain [file join $folder run.txt] 1e6} {a time and two columns expected}
}
check "run with a fourth column fails" {
    set rows [lmap row [large_rows 1e6 0.35 0.5] {linsert $row end 0}]
    set folder [case_folder large_four [dict create run.txt [vectors_text {time v(outp)-v(outn) v(sp)-v(sn) v(vddd)} $rows]]]
    fails_with {large_signal_gain [file join $folder run.txt] 1e6} {a time and two columns expected}
}
check "run without a source signal fails" {
    fails_with {large_gain_of [large_rows 1e6 0.35 0]} {no source signal}
}
check "garbled run fails" {
    set folder [case_folder large_garbled [dict create run.txt [string map {e-07 e-O7} [large_text [large_rows 1e6 0.35 0.5]]]]]
    fails_with {large_signal_gain [file join $folder run.txt] 1e6} {not a number}
}
check "run line with a value missing fails" {
    set rows [large_rows 1e6 0.35 0.5]
    lset rows 30 [lrange [lindex $rows 30] 0 1]
    fails_with {large_gain_of $rows} {run.txt:32: 3 fields expected, found 2}
}
check "large-signal error 0.249 dB and 0.251 dB compressed" {
    compare [large_of large_edge {1e6 4 0.249 1e8 3 -0.251}] {large_signal_error_db 0.249 large_signal_state 4
        large_signal_error_100mhz_db 0.251 large_signal_state_100mhz 3} 1e-8
}
check "large-signal error 0.251 dB and 0.249 dB compressed" {
    compare [large_of large_edge {1e6 4 -0.251 1e8 3 0.249}] {large_signal_error_db 0.251 large_signal_state 4
        large_signal_error_100mhz_db 0.249 large_signal_state_100mhz 3} 1e-8
}
check "worst large-signal state last" {
    compare [large_of large_order {1e6 1 0.1 1e6 6 -0.2 1e8 2 0.15 1e8 5 -0.12}] {large_signal_error_db 0.2
        large_signal_state 6 large_signal_error_100mhz_db 0.15 large_signal_state_100mhz 2} 1e-8
}
check "worst large-signal state first" {
    compare [large_of large_order {1e6 1 -0.2 1e6 6 0.1 1e8 2 -0.12 1e8 5 0.15}] {large_signal_error_db 0.2
        large_signal_state 1 large_signal_error_100mhz_db 0.15 large_signal_state_100mhz 5} 1e-8
}
# States 3 and 6 hold the same runs, so their errors tie exactly
check "tied large-signal states go to the lower state" {
    set files [large_files {1e6 3 0.12 1e8 3 -0.07}]
    foreach frequency $large_signal_frequencies {
        foreach level {full small} {
            dict set files [large_signal_file $frequency 6 $level] [dict get $files [large_signal_file $frequency 3 $level]]
        }
    }
    compare [large_signal_figures [case_folder large_tie $files]] {large_signal_error_db 0.12 large_signal_state 3
        large_signal_error_100mhz_db 0.07 large_signal_state_100mhz 3} 1e-8
}
check "large-signal figures from the files" {
    compare [printed large_signal [case_folder large_printed [large_files {1e6 5 -0.03 1e8 7 0.09}]]] \
        {large_signal_error_db 0.03 large_signal_state 5 large_signal_error_100mhz_db 0.09 large_signal_state_100mhz 7} 1e-5
}
check "missing large-signal run fails" {
    refused large_signal [case_folder large_missing [dict remove [large_files {}] large_100mhz_5_small.txt]] {large_100mhz_5_small.txt is missing}
}
check "uneven large-signal run fails" {
    set rows [large_rows 1e8 0.05 0.5]
    lset rows 7 0 [expr {[lindex $rows 7 0] * 1.1}]
    refused large_signal [case_folder large_uneven [dict replace [large_files {}] large_100mhz_2_full.txt [large_text $rows]]] \
        {{large_100mhz_2_full.txt: the time} {off the even grid}}
}
check "short large-signal run fails" {
    set text [large_text [large_rows 1e6 0.05 0.5 40 1.9]]
    refused large_signal [case_folder large_short [dict replace [large_files {}] large_1mhz_0_small.txt $text]] \
        {{large_1mhz_0_small.txt: the run ends} {before two periods}}
}

# STATE DECODER LOGIC

set state_outputs {S0 S1 S2 S3 S4 S5 S6 S7}

# One line a state with S<state> at VDDD and the others at 0, with changes
# as {state column volts}
proc state_levels_text {vdd {changes {}} {states {0 1 2 3 4 5 6 7}}} {
    set names {time v(vddd) v(a2) v(a1) v(a0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)}
    set rows {}
    foreach state $states index [lsearch -all $states *] {
        set row [list [expr {2e-9 * ($index + 1)}] $vdd]
        foreach bit {2 1 0} {
            lappend row [expr {($state >> $bit) & 1 ? $vdd : 0.0}]
        }
        foreach output {0 1 2 3 4 5 6 7} {
            lappend row [expr {$output == $state ? $vdd : 0.0}]
        }
        foreach {which name volts} $changes {
            if {$which == $state} {
                lset row [lsearch -exact $names v($name)] $volts
            }
        }
        lappend rows $row
    }
    return [vectors_text $names $rows]
}

proc state_logic_of {text} {
    set folder [case_folder state_logic_proc [dict create levels.txt $text]]
    return [state_logic_figures [read_vectors [file join $folder levels.txt]]]
}

check "state decoder as planned" {
    compare [printed state_logic [case_folder state_ideal [dict create levels.txt [state_levels_text 1.8]]]] {state_decode_errors 0} 0
}
check "state decoder of the ss_hot run" {
    compare [printed state_logic [fixture_folder state_logic]] {state_decode_errors 0} 0
}
check "state order holds every state once" {
    set order [state_logic_order]
    expr {[lsort -integer $order] eq {0 1 2 3 4 5 6 7} ? "" : $order}
}
check "states in another order" {
    compare [state_logic_of [state_levels_text 1.8 {} {5 2 7 0 3 6 1 4}]] {state_decode_errors 0} 0
}
check "own output 0.001 V over 0.9 VDDD is high" {
    compare [state_logic_of [state_levels_text 1.8 {3 s3 1.621}]] {state_decode_errors 0} 0
}
check "own output 0.001 V under 0.9 VDDD is one error" {
    compare [state_logic_of [state_levels_text 1.8 {3 s3 1.619}]] {state_decode_errors 1} 0
}
check "other output 0.001 V under 0.1 VDDD is low" {
    compare [state_logic_of [state_levels_text 1.8 {6 s0 0.179}]] {state_decode_errors 0} 0
}
check "other output 0.001 V over 0.1 VDDD is one error" {
    compare [state_logic_of [state_levels_text 1.8 {6 s0 0.181}]] {state_decode_errors 1} 0
}
check "state levels are judged against VDDD in the file" {
    compare [state_logic_of [state_levels_text 1.62 {2 s2 1.459 2 s7 0.161}]] {state_decode_errors 0} 0
}
check "wrong output selected is two errors" {
    compare [state_logic_of [state_levels_text 1.8 {5 s5 0 5 s4 1.8}]] {state_decode_errors 2} 0
}
check "S3 stuck high is an error in seven states" {
    set changes {}
    foreach state {0 1 2 4 5 6 7} {
        lappend changes $state s3 1.8
    }
    compare [state_logic_of [state_levels_text 1.8 $changes]] {state_decode_errors 7} 0
}
check "input 0.001 V under 0.1 VDDD is low" {
    compare [state_logic_of [state_levels_text 1.8 {4 a1 0.179}]] {state_decode_errors 0} 0
}
check "input 0.001 V over 0.1 VDDD fails" {
    refused state_logic [case_folder state_input_low [dict create levels.txt [state_levels_text 1.8 {4 a1 0.181}]]] {{A1 is at 0.181 V} {neither low nor high}}
}
check "input 0.001 V over 0.9 VDDD is high" {
    compare [state_logic_of [state_levels_text 1.8 {6 a2 1.621}]] {state_decode_errors 0} 0
}
check "input 0.001 V under 0.9 VDDD fails" {
    refused state_logic [case_folder state_input_high [dict create levels.txt [state_levels_text 1.8 {6 a2 1.619}]]] {{A2 is at 1.619 V} {neither low nor high}}
}
check "state line missing fails" {
    refused state_logic [case_folder state_short [dict create levels.txt [state_levels_text 1.8 {} {0 1 2 3 4 6 7}]]] {8 states expected, found 7}
}
check "state line twice fails" {
    refused state_logic [case_folder state_twice [dict create levels.txt [state_levels_text 1.8 {} {0 1 2 3 4 4 6 7}]]] {state 4 a second time}
}
check "extra state line fails" {
    refused state_logic [case_folder state_long [dict create levels.txt [state_levels_text 1.8 {} {0 1 2 3 4 5 6 7 2}]]] {8 states expected, found 9}
}
check "missing state output column fails" {
    refused state_logic [case_folder state_no_s6 [dict create levels.txt [without_column [state_levels_text 1.8] v(s6)]]] {no column v(S6)}
}
check "missing state input column fails" {
    refused state_logic [case_folder state_no_a0 [dict create levels.txt [without_column [state_levels_text 1.8] v(a0)]]] {no column v(A0)}
}
check "garbled state level fails" {
    set lines [split [state_levels_text 1.8] \n]
    lset lines 3 [join [lreplace [lindex $lines 3] 7 7 1.8V]]
    refused state_logic [case_folder state_garbled [dict create levels.txt [join $lines \n]]] {levels.txt:4: '1.8V' is not a number}
}
check "state line with a value missing fails" {
    set lines [split [state_levels_text 1.8] \n]
    lset lines 2 [join [lrange [lindex $lines 2] 0 end-1]]
    refused state_logic [case_folder state_short_line [dict create levels.txt [join $lines \n]]] {13 fields expected, found 12}
}
check "missing state levels file fails" {
    refused state_logic [case_folder state_none {}] {levels.txt is missing}
}
check "state levels with names only fail" {
    refused state_logic [case_folder state_names [dict create levels.txt [lindex [split [state_levels_text 1.8] \n] 0]\n]] {no data}
}

# LEVEL PROBLEMS

proc state_levels {vdd expected} {
    set levels {}
    foreach output $::state_outputs {
        dict set levels $output [expr {$output eq $expected ? $vdd : 0.0}]
    }
    return $levels
}

check "level problems judge the decoder outputs by default" {
    fails_with {level_problems [state_levels 1.8 S1] S1 1.8} {S2_0 is missing from the results}
}
check "level problems judge the outputs given" {
    set found [level_problems [dict replace [state_levels 1.8 S3] S3 1.0 S5 0.5] S3 1.8 $state_outputs]
    expr {$found eq {{S3 at 1.000 V, not high} {S5 at 0.500 V, not low}} ? "" : $found}
}
check "level problems of a clean state" {
    set found [level_problems [state_levels 1.8 S0] S0 1.8 $state_outputs]
    expr {$found eq "" ? "" : $found}
}
check "outputs left out are not judged" {
    set found [level_problems [dict replace [state_levels 1.8 S0] S7 1.8] S0 1.8 [lrange $state_outputs 0 6]]
    expr {$found eq "" ? "" : $found}
}
check "expected output not among those judged fails" {
    fails_with {level_problems [state_levels 1.8 S0] S5 1.8 {S0 S1}} {S5 is not among the outputs judged}
}
check "output given but not in the results fails" {
    fails_with {level_problems [dict remove [state_levels 1.8 S0] S6] S0 1.8 $state_outputs} {S6 is missing from the results}
}

# COMMAND LINE

check "unknown kind fails" {
    refused noise [case_folder unknown_kind {}] {unknown kind}
}
check "no kind fails" {
    refused {} [case_folder no_kind {}] {usage}
}
check "run folder not set fails" {
    refused linearity "" {SIGNOFF_DIR}
}

puts DONE
