set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source sizing/characterise.tcl
source bench/figures.tcl

set limits_file signoff/primitives.limits.toml
set logic_corner tt
set timing_corner ss_hot
set budget 0.5e-9
set output_load 21e-15          ;# gates of two tap switches, 2 x 8 fF, and 5 fF of wiring
set edge 100e-12                ;# every input ramp, 0 % to 100 %
set period 0.7e-9
set time_step 20e-12
set logic_runs 3

set scratch [file join $root build tests decoder]
set committed_schematic xschem/tap_decoder.sch
set symbol xschem/tap_decoder.sym

# RESULTS

# The script must stop with an error whose message matches the pattern.
proc note {text} {
    puts "    $text"
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# PINS

proc decoder_pins {} {
    return [concat {P2 P3 P4 B7 B6 B5 B4 B3 B2 VDDD VSSD} [decoder_outputs]]
}

# NETLIST

proc kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit is not installed under $env(PDK_ROOT)"
    }
    return $path
}

# The simulation form, as make netlists writes it, in the test's own folder
proc netlist {schematic folder} {
    global root env
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "HOME is not set"
    }
    set startup [file join [kit_root] libs.tech xschem xschemrc]
    if {![file isfile $startup]} {
        error "$startup is missing"
    }
    file mkdir [file join $env(HOME) .xschem] $folder
    set name [file rootname [file tail $schematic]]
    set path [file join $folder $name.spice]
    file delete $path
    if {[catch {exec xschem -n -s -q -x --rcfile $startup \
            --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root" \
            --tcl {set top_is_subckt 1} -o $folder --netlist_filename $name.spice $schematic 2>@1} message]} {
        error "xschem failed: $message"
    }
    set text [read_text $path]
    if {[string first "IS MISSING" $text] >= 0} {
        error "a symbol of $name is missing"
    }
    return $path
}

# The subcircuits of a netlist as a dict of name and {ports lines}, with
# continuation lines joined and comments dropped.
proc subcircuits {path} {
    set found {}
    set statements {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    set name ""
    foreach statement $statements {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $statement -> name ports]} {
            dict set found $name [list [regexp -all -inline {\S+} $ports] {}]
        } elseif {[regexp -nocase {^\.ends} $statement]} {
            set name ""
        } elseif {$name ne ""} {
            dict set found $name [list [lindex [dict get $found $name] 0] \
                [concat [lindex [dict get $found $name] 1] [list $statement]]]
        }
    }
    return $found
}

# Instance name, nodes, model and parameters of one instance line
proc instance {statement} {
    set words {}
    set parameters {}
    regsub -all {'[^']*'} $statement expression statement
    foreach word [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $statement =]] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend words $word
        }
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $parameters]
}

# Transistors of a subcircuit, counted through the hierarchy, after checking
# every body and multiplier.
proc transistors {cells name} {
    set count 0
    foreach statement [lindex [dict get $cells $name] 1] {
        lassign [instance $statement] instance nodes model parameters
        if {[string toupper [string index $instance 0]] ne "X"} {
            error "$name has the element $instance"
        }
        foreach key {m mult} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] ne "1"} {
                error "$instance in $name has $key=[dict get $parameters $key]"
            }
        }
        switch -- $model {
            sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
                set rail [expr {$model eq "sky130_fd_pr__nfet_01v8" ? "VSS" : "VDD"}]
                if {[llength $nodes] != 4 || [lindex $nodes 3] ne $rail} {
                    error "$instance in $name has its body on [lindex $nodes 3], not $rail"
                }
                incr count
            }
            default {
                if {![dict exists $cells $model]} {
                    error "$instance in $name is a $model, which is neither a transistor nor a cell of the netlist"
                }
                set ports [lindex [dict get $cells $model] 0]
                if {[lrange $ports end-1 end] ne {VDD VSS} || [lrange $nodes end-1 end] ne {VDDD VSSD}} {
                    error "$instance in $name takes its rails from [lrange $nodes end-1 end]"
                }
                incr count [transistors $cells $model]
            }
        }
    }
    return $count
}

# DECKS

proc check_netlist_file {path} {
    if {![file isfile $path]} {
        error "netlist $path is missing"
    }
    if {![regexp -nocase -line {^\.subckt\s+tap_decoder\s} [read_text $path]]} {
        error "$path has no subcircuit tap_decoder"
    }
}

proc corner_named {name} {
    global limits_file
    foreach corner [read_corners $limits_file] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$limits_file has no corner $name"
}

proc instance_line {} {
    return "xdecoder [join [decoder_pins]] tap_decoder"
}

proc vectors {} {
    set list {}
    foreach output [decoder_outputs] {
        lappend list v($output)
    }
    return [join $list]
}

# The inputs follow the sweep variable through a table, one state a volt.
proc logic_deck {netlist corner files states} {
    check_netlist_file $netlist
    set vdd [dict get $corner vdd]
    set lines [header "decoder logic" $corner $files]
    lappend lines ".include \"$netlist\"" "vstate state 0 0" "vvddd VDDD 0 {vdd}" "vvssd VSSD 0 0"
    foreach pin {P2 P3 P4 B7 B6 B5 B4 B3 B2} index {0 1 2 3 4 5 6 7 8} {
        set points {}
        set step 0
        foreach state $states {
            lappend points $step [expr {[lindex [input_levels {*}$state] $index] * $vdd}]
            incr step
        }
        lappend lines "b$pin $pin 0 V = pwl(V(state), [join $points {, }])"
    }
    lappend lines [instance_line] "" ".control" "set num_threads=1" \
        "dc vstate 0 [expr {[llength $states] - 1}] 1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata logic.txt [vectors]" "quit 0" ".endc" ".end"
    return [join $lines \n]\n
}

proc timing_deck {netlist corner files sequence} {
    global edge period time_step output_load
    check_netlist_file $netlist
    set lines [header "decoder timing" $corner $files]
    lappend lines ".include \"$netlist\"" "vvddd VDDD 0 {vdd}" "vvssd VSSD 0 0"
    set count [llength $sequence]
    foreach pin {P2 P3 P4 B7 B6 B5 B4 B3 B2} index {0 1 2 3 4 5 6 7 8} {
        set previous [lindex [input_levels {*}[lindex $sequence 0]] $index]
        set points [list 0 "{$previous*vdd}"]
        for {set step 1} {$step < $count} {incr step} {
            set level [lindex [input_levels {*}[lindex $sequence $step]] $index]
            set start [expr {$step * $period}]
            lappend points [format %.6g $start] "{$previous*vdd}" [format %.6g [expr {$start + $edge}]] "{$level*vdd}"
            set previous $level
        }
        lappend lines "v$pin $pin 0 pwl([join $points])"
    }
    foreach output [decoder_outputs] {
        lappend lines "cload_$output $output 0 [format %g $output_load]"
    }
    lappend lines [instance_line] "" ".control" "set num_threads=1" \
        "tran [format %g $time_step] [format %g [expr {$count * $period}]]" \
        "set wr_singlescale" "set wr_vecnames" "wrdata timing.txt [vectors]" "quit 0" ".endc" ".end"
    return [join $lines \n]\n
}

# RUNS

# Starts ngspice on a deck in a folder of its own, with the start-up file of
# the sign-off runs, and returns the run that finish waits for.
proc start_run {folder text} {
    global env root
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    write_text [file join $folder deck.sp] $text
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder
    set refused [catch {open [list |ngspice -b deck.sp > ngspice.log 2>@1] w} channel]
    cd $root
    if {$refused} {
        error "could not start ngspice: $channel"
    }
    return [list $channel $folder]
}

# Waits for a run and returns the table it wrote as a dict of vector, in
# lower case, and list of values, with the scale under "scale".
proc finish {run table} {
    lassign $run channel folder
    set log [file join $folder ngspice.log]
    set status [catch {close $channel} message]
    set errors [log_errors [read_text $log]]
    if {[llength $errors] > 0} {
        error "ngspice reported: [join [lrange $errors 0 2] {; }]"
    }
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    return [read_vectors [file join $folder $table]]
}

# BUDGET

proc against_budget {seconds budget} {
    if {!($seconds <= $budget)} {
        return [format "%.3f ns exceeds the budget of %.3f ns" [expr {$seconds * 1e9}] [expr {$budget * 1e9}]]
    }
    return ""
}

# MAIN

file delete -force $scratch
file mkdir $scratch

# SCHEMATIC AND NETLIST
# The gate schematics are written into the scratch folder, so that the
# committed ones are compared and never overwritten.
proc gate_schematics {} {
    source design/decoder.tcl
    set paths {}
    foreach cell [dict keys [dict get $decoder cells]] {
        lappend paths xschem/$cell.sch
    }
    return $paths
}

check "generator rebuilds the committed schematics" {
    set copies [file join $scratch schematics]
    file mkdir $copies
    exec [info nameofexecutable] xschem/decoder_schematic.tcl -output [file join $copies tap_decoder.sch] -gates $copies
    set problems {}
    foreach path [concat $committed_schematic [gate_schematics]] {
        set fresh [regsub -line {^T \{Generated by .*$} [read_text [file join $copies [file tail $path]]] ""]
        set committed [regsub -line {^T \{Generated by .*$} [read_text $path] ""]
        if {$fresh ne $committed} {
            lappend problems "$path differs, run make decoder-schematic"
        }
    }
    join $problems "; "
}
check "schematics name their command and commit" {
    set pattern {^T \{Generated by tclsh xschem/decoder_schematic.tcl \(make decoder-schematic\) at commit [0-9a-f]+(-dirty)?[. ]}
    set problems {}
    foreach path [concat $committed_schematic [gate_schematics]] {
        if {![regexp -line $pattern [read_text $path]]} {
            lappend problems "$path has no generated-by line"
        }
    }
    join $problems "; "
}
check "generator refuses a symbol with a pin missing" {
    set garbled [file join $scratch no_s4_63.sym]
    write_text $garbled [regsub -line {^B 5 .*name=S4_63 .*$} [read_text $symbol] ""]
    set output [file join $scratch refused.sch]
    set status [catch {exec [info nameofexecutable] xschem/decoder_schematic.tcl -symbol $garbled -output $output 2>@1} message]
    expr {$status && [string match "*pins of*" $message] && ![file exists $output] ? "" : "status $status: $message"}
}

set netlist ""
check "decoder netlists" {
    set netlist [netlist $committed_schematic [file join $scratch netlist]]
    expr {[file size $netlist] > 0 ? "" : "empty netlist"}
}
check "ports are the pins of the symbol in order" {
    set cells [subcircuits $netlist]
    set ports [lindex [dict get $cells tap_decoder] 0]
    expr {$ports eq [decoder_pins] ? "" : "ports are $ports"}
}
check "only nfet_01v8 and pfet_01v8, bodies on their rails, m of 1" {
    set count [transistors [subcircuits $netlist] tap_decoder]
    note "$count transistors"
    expr {$count > 0 ? "" : "no transistor"}
}
refuses "a missing netlist fails" {
    logic_deck [file join $scratch none.spice] [corner_named tt] {} {{1 0}}
} {missing}
refuses "a kit that is not installed fails" {
    model_files [file join [file dirname [kit_root]] nokit] [corner_named tt]
} {missing}

# LEVEL CHECK
set outputs_low {}
foreach output [decoder_outputs] {
    dict set outputs_low $output 0
}
check "level check passes exactly one high output" {
    join [level_problems [dict replace $outputs_low S4_5 1.8] S4_5 1.8] "; "
}
check "a level just under 0.9 VDDD is not high" {
    set problems [level_problems [dict replace $outputs_low S4_5 1.619] S4_5 1.8]
    expr {[string match "*S4_5*not high*" $problems] ? "" : "passed: $problems"}
}
check "a level just over 0.1 VDDD is not low" {
    set problems [level_problems [dict replace $outputs_low S4_5 1.8 S4_6 0.181] S4_5 1.8]
    expr {[string match "*S4_6*not low*" $problems] ? "" : "passed: $problems"}
}
check "no high output fails" {
    set problems [level_problems $outputs_low S1 1.8]
    expr {[llength $problems] == 1 ? "" : "found: $problems"}
}
refuses "an output missing from the results fails" {
    level_problems [dict remove $outputs_low S3_7] S1 1.8
} {S3_7 is missing}
refuses "a garbled level fails" {
    level_problems [dict replace $outputs_low S2_1 nan(x)] S1 1.8
} {S2_1 has the value}

# TIMING HELPERS
check "worst delay is found in either order" {
    set first [worst_of {{a 1e-10} {b 3e-10} {c 2e-10}}]
    set second [worst_of {{c 2e-10} {b 3e-10} {a 1e-10}}]
    expr {$first eq {3e-10 b} && $second eq {3e-10 b} ? "" : "$first and $second"}
}
refuses "no delay to compare fails" {
    worst_of {}
} {no delay}
check "a delay at the budget passes" {
    against_budget 0.5e-9 0.5e-9
}
check "a delay 1 ps over the budget fails" {
    expr {[against_budget 0.501e-9 0.5e-9] ne "" ? "" : "accepted 0.501 ns"}
}
check "crossing is interpolated and the last one is taken" {
    set time [last_crossing {0 1 2 3 4 5} {0 1 0 0 2 2} 0 6 0.5 rise]
    expr {abs($time - 3.25) < 1e-12 ? "" : "found $time"}
}
check "a falling crossing is found" {
    set time [last_crossing {0 1 2} {1.8 1.8 0} 0 3 0.9 fall]
    expr {abs($time - 1.5) < 1e-12 ? "" : "found $time"}
}
check "a wave that never crosses gives no time" {
    set time [last_crossing {0 1 2} {0 0.4 0.49} 0 3 0.5 rise]
    expr {$time eq "" ? "" : "found $time"}
}
refuses "a garbled table fails" {
    set path [file join $scratch garbled.txt]
    write_text $path " time v(S1)\n 0 1.8\n 1e-9 fast\n"
    read_vectors $path
} {not a number}

# SIMULATIONS
# Every run goes in parallel on one thread. Each point of a DC sweep takes
# about 50 iterations under ngbehavior=hsa, so the logic states are shared
# out over several runs.
set runs {}
check "simulations start" {
    set kit [kit_root]
    set logic_at [corner_named $logic_corner]
    set timing_at [corner_named $timing_corner]
    set garbled [file join $scratch no_nand3.spice]
    write_text $garbled [regsub {\.subckt dec_nand3 .*?\.ends} [read_text $netlist] ""]
    dict set runs garbled [start_run [file join $scratch garbled] \
        [logic_deck $garbled $logic_at [model_files $kit $logic_at] {{1 0}}]]
    set states [logic_states]
    set size [expr {([llength $states] + $logic_runs - 1) / $logic_runs}]
    for {set part 0} {$part < $logic_runs} {incr part} {
        set share [lrange $states [expr {$part * $size}] [expr {($part + 1) * $size - 1}]]
        dict set runs logic$part [list [start_run [file join $scratch logic$part] \
            [logic_deck $netlist $logic_at [model_files $kit $logic_at] $share]] $share]
    }
    dict set runs timing [start_run [file join $scratch timing] \
        [timing_deck $netlist $timing_at [model_files $kit $timing_at] $timing_states]]
    expr {""}
}
refuses "a netlist without one of its cells fails" {
    finish [dict get $runs garbled] logic.txt
} {unknown subckt}

# Pairs of a state and its output levels
set logic {}
check "logic runs finish" {
    for {set part 0} {$part < $logic_runs} {incr part} {
        lassign [dict get $runs logic$part] run share
        set table [finish $run logic.txt]
        if {[llength [dict get $table scale]] != [llength $share]} {
            error "run $part has [llength [dict get $table scale]] points for [llength $share] states"
        }
        set index 0
        foreach state $share {
            set levels {}
            foreach output [decoder_outputs] {
                dict set levels $output [lindex [column $table v($output)] $index]
            }
            lappend logic $state $levels
            incr index
        }
    }
    expr {[llength $logic] / 2 == [llength [logic_states]] ? "" : "[llength $logic] results"}
}
set timing ""
check "timing run finishes" {
    set timing [finish [dict get $runs timing] timing.txt]
    expr {""}
}

# LOGIC AT TT
set groups {1 "idle selects S1 at every B7B6" 2 "cycle 2 selects its S2 output"
    3 "cycle 3 selects its S3 output" 4 "cycle 4 selects its S4 output"}
foreach {group name} $groups {
    check $name {
        if {[llength $logic] / 2 != [llength [logic_states]]} {
            error "the logic runs are incomplete"
        }
        set vdd [dict get [corner_named $logic_corner] vdd]
        set problems {}
        set checked 0
        foreach {state levels} $logic {
            if {[lindex $state 0] != $group} continue
            foreach problem [level_problems $levels [selected {*}$state] $vdd] {
                lappend problems "[state_name $state]: $problem"
            }
            incr checked
        }
        if {$checked == 0} {
            error "no state checked"
        }
        join [lrange $problems 0 3] "; "
    }
}

# TIMING AT SS_HOT
check "delay at $timing_corner within the [format %g [expr {$budget * 1e9}]] ns budget" {
    if {$timing eq ""} {
        error "no timing run"
    }
    set vdd [dict get [corner_named $timing_corner] vdd]
    set ramps {}
    for {set step 1} {$step < [llength $timing_states]} {incr step} {
        lappend ramps [list [expr {$step * $period}] [expr {$step * $period + $edge}]]
    }
    set windows [decoder_windows $ramps [lindex [dict get $timing scale] end]]
    set steps [step_delays $timing $timing_states $windows $vdd]
    set on {}
    set off {}
    set largest {0 ""}
    foreach step $steps {
        lassign $step name rise fall output_on output_off level level_output
        note [format "%s: %s on in %.3f ns, %s off in %.3f ns, largest other output %.2f V (%s)" \
            $name $output_on [expr {$rise * 1e9}] $output_off [expr {$fall * 1e9}] $level $level_output]
        lappend on [list "$output_on on, $name" $rise]
        lappend off [list "$output_off off, $name" $fall]
        if {$level > [lindex $largest 0]} {
            set largest [list $level "$level_output, $name"]
        }
    }
    lassign [worst_of $on] worst_on where_on
    lassign [worst_of $off] worst_off where_off
    note [format "worst turn-on %.3f ns (%s), worst turn-off %.3f ns (%s)" \
        [expr {$worst_on * 1e9}] $where_on [expr {$worst_off * 1e9}] $where_off]
    note [format "largest level on an output that neither turns on nor off: %.2f V (%s)" {*}$largest]
    against_budget [lindex [worst_of [list [list on $worst_on] [list off $worst_off]]] 0] $budget
}

puts DONE
exit [expr {$failed > 0}]
