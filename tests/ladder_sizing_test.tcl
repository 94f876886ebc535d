set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source sizing/ladder.tcl

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        return "got $value, expected $expected within [expr {100 * $tolerance}] %"
    }
    return ""
}

set scratch [file join $root build tests ladder_sizing]
file delete -force $scratch
file mkdir $scratch
set table [read_table doc/device_table.csv]

# HAND CALCULATIONS
# Worked from the rows of the device table at ss_hot: unit 29.4264 Ohm,
# switch of 4 um at 0.25 V 453.941 Ohm, drain off 2.77525 fF.
# Tap 64: 32 x 29.4264 = 941.645 Ohm, bus 100 + 50 + 85 x 2.77525 = 385.896 fF,
# tau = (941.645 + 453.941) x 385.896 fF = 0.538554 ns.
check "time constant at tap 64" {
    set tau [expr {([thevenin [unit_resistance $table ss_hot 4 0.51] 64] \
        + [switch_resistance $table ss_hot 4 [tap_voltage 64]]) * [bus_capacitance $table ss_hot 4]}]
    within $tau 0.538554e-9 0.01
}
# 0.5 V / (128 x 25.4112 Ohm) = 0.153722 mA
check "ladder current at tt" {
    within [ladder_current $table tt 4 0.51] 0.153722e-3 0.01
}
# Halfway between 0.25 V and 0.4 V: (453.941 + r(0.4)) / 2, with r(0.4) read back
check "switch between two table voltages" {
    set low [table_value $table sky130_fd_pr__nfet_01v8 r_on ss_hot 2 4 0.15 0.25]
    set high [table_value $table sky130_fd_pr__nfet_01v8 r_on ss_hot 2 4 0.15 0.4]
    within [switch_resistance $table ss_hot 4 0.325] [expr {($low + $high) / 2}] 1e-9
}
check "switch below the table takes its lowest voltage" {
    within [switch_resistance $table ss_hot 4 0.01] 453.941 1e-4
}
check "switch above the table fails" {
    fails_with {switch_resistance $table ss_hot 4 0.51} {above 0.5 V}
}

# NETWORK AGAINST ONE POLE
# With a nearly ideal ladder and no tap capacitance a bus is one RC:
# 1 kOhm and 500 fF, 0 V to tap 64 (0.25 V), settles in
# 0.5 ns x ln(0.25 V / 0.9766 mV) = 2.7726 ns.
check "one pole by hand" {
    within [settle_single 1e-6 {1000 1000 1000 1000} 500e-15 {64 64 64 64} {0 64 64 64}] 2.7726e-9 0.001
}
check "network with an ideal ladder" {
    set last [settle_network 1e-6 {1000 1000 1000 1000} 500e-15 0 {64 64 64 64} {64 64 64 64} {0 0.25 0.25 0.25}]
    within $last 2.7726e-9 0.02
}
check "step of less than half an LSB needs no time" {
    within [expr {1 + [settle_single 29 {500 500 500 500} 400e-15 {64 64 64 64} {64 64 64 64}]}] 1 0
}
check "network that never settles says so" {
    set last [settle_network 29 {1e6 1e6 1e6 1e6} 1e-12 14e-15 {64 64 64 64} {64 64 64 64} {0 0 0 0}]
    expr {$last == -1 ? "" : "returned $last"}
}
# The ladder slows the network below one pole when all four buses pull the same way
check "four buses in one direction settle later than one" {
    set unit [unit_resistance $table ss_hot 4 0.51]
    set resistances [switch_set $table ss_hot 4 {64 64 64 64}]
    set one [settle_network $unit $resistances 385.9e-15 14e-15 {64 64 64 64} {64 64 64 64} {0 0.25 0.25 0.25}]
    set four [settle_network $unit $resistances 385.9e-15 14e-15 {64 64 64 64} {64 64 64 64} {0 0 0 0}]
    expr {$four > $one ? "" : "four buses $four, one bus $one"}
}

# TARGET
# The one-pole worst of the 4 um design, then targets 1 ps either side of it
set screen_cases [settle_cases $table ss_hot 4 0.51 4 single]
set screen_worst [expr {[lindex [worst_of $screen_cases 1] 0] + $decoder_delay}]
check "design meets a target 1 ps above its worst" {
    expr {[meets $table 4 0.51 4 [expr {$screen_worst + 1e-12}] single] ? "" : "rejected at [ns $screen_worst] ns"}
}
check "design misses a target 1 ps below its worst" {
    expr {[meets $table 4 0.51 4 [expr {$screen_worst - 1e-12}] single] ? "accepted below [ns $screen_worst] ns" : ""}
}
check "worst picks the later of two steps in either order" {
    set first [worst_of {{a 1e-9 0} {b 2e-9 0}} 1]
    set second [worst_of {{b 2e-9 0} {a 1e-9 0}} 1]
    expr {$first eq {2e-9 b} && $second eq {2e-9 b} ? "" : "$first and $second"}
}
check "a step that never settled is the worst" {
    set worst [worst_of {{a 0 1e-9} {b 0 -1} {c 0 2e-9}} 2]
    expr {[lindex $worst 0] eq "inf" ? "" : $worst}
}

# TAP PLAN
check "cycle 1 taps" {
    expr {[state_taps 1 0] eq {32 96 96 32} ? "" : [state_taps 1 0]}
}
check "cycle 4 taps of code 0 and 63" {
    set low [state_taps 4 0]
    set high [state_taps 4 63]
    expr {$low eq {1 2 128 127} && $high eq {127 128 2 1} ? "" : "$low and $high"}
}
check "legal steps" {
    expr {[llength [legal_steps]] == 148 ? "" : "[llength [legal_steps]] steps"}
}

# SIZES FILE AND LIMITS
# The output resistance rows of the ladder's configuration carry the limits
# that the sizing wrote.
check "output resistance limits match the sizes file" {
    source design/ladder.tcl
    set file [open signoff/ladder.toml]
    set text [read $file]
    close $file
    set problems {}
    foreach tap {064 096 128} {
        if {![regexp "name = \"rout_$tap\"\nfigure = \"\[^\"\]+\"\nmax = (\[0-9.\]+)" $text -> limit]} {
            lappend problems "no row rout_$tap"
            continue
        }
        set sized [dict get $ladder rout_limit_${tap}_ohm]
        if {$limit != $sized} {
            lappend problems "rout_$tap has $limit, the sizes file $sized"
        }
    }
    join $problems "; "
}
check "sizes file names its command and commit" {
    set file [open design/ladder.tcl]
    set first [gets $file]
    close $file
    expr {[regexp {^# Generated by tclsh sizing/ladder.tcl .* at commit [0-9a-f]+\.} $first] ? "" : $first}
}

# BAD INPUTS
proc sizing_run {arguments} {
    global root
    set command [list [info nameofexecutable] [file join $root sizing ladder.tcl] {*}$arguments]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

check "missing table fails" {
    lassign [sizing_run [list -table [file join $scratch none.csv] -output [file join $scratch out.tcl]]] status output
    expr {$status && [string match "*missing*" $output] && ![file exists [file join $scratch out.tcl]] ? "" : "status $status: $output"}
}
check "garbled table fails" {
    set file [open doc/device_table.csv]
    set text [read $file]
    close $file
    set garbled [file join $scratch garbled.csv]
    set file [open $garbled w]
    puts -nonewline $file [regsub {,r_on,ss_hot,2,4,0.15,0.25,[0-9.]+,} $text {,r_on,ss_hot,2,4,0.15,0.25,fast,}]
    close $file
    lassign [sizing_run [list -table $garbled -output [file join $scratch out.tcl]]] status output
    expr {$status && [string match "*not a number*" $output] && ![file exists [file join $scratch out.tcl]] ? "" : "status $status: $output"}
}
check "impossible target says so and writes nothing" {
    lassign [sizing_run [list -target 1 -output [file join $scratch out.tcl]]] status output
    expr {$status && [string match "*no unit and switch width*1.00 ns*" $output] && ![file exists [file join $scratch out.tcl]] ? "" : "status $status: $output"}
}
check "target that is not a time fails" {
    lassign [sizing_run [list -target soon -output [file join $scratch out.tcl]]] status output
    expr {$status && [string match "*-target*" $output] ? "" : "status $status: $output"}
}

# WIRING STUDY
source sizing/settle_wiring.tcl
proc wiring_run {arguments} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizing settle_wiring.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}
check "wiring study at the extracted wiring reads the ladder note's 5.58 ns" {
    source design/ladder.tcl
    lassign [wiring_worst $table $ladder 211 44] worst where
    within $worst 5.58e-9 0.01
}
check "wiring study leaves the sizing's estimates as they were" {
    expr {$wiring == 50e-15 && $tap_capacitance == 14e-15 ? "" : "wiring $wiring, tap $tap_capacitance"}
}
check "wiring study refuses a capacitance that is not one" {
    lassign [wiring_run {44 fast}] status output
    expr {$status && [string match "*'fast' is not a capacitance*" $output] ? "" : "status $status: $output"}
}
check "wiring study refuses a negative capacitance" {
    lassign [wiring_run {-44 211}] status output
    expr {$status && [string match "*not a capacitance*" $output] ? "" : "status $status: $output"}
}
check "wiring study without a wiring fails" {
    lassign [wiring_run {44}] status output
    expr {$status && [string match "*usage*" $output] ? "" : "status $status: $output"}
}

puts DONE
