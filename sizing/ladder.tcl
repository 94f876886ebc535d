set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing characterise.tcl]
source [file join $root sizing wiring.tcl]

# SPECIFICATION AND ESTIMATES
set ladder_units 128
set vrefp 0.5                   ;# corner parameter vrefp
set lsb [expr {$vrefp / 256.0}]
set band [expr {0.5 * $lsb}]    ;# settled within 0.5 LSB
set settle_limit 5e-9
set load 100e-15                ;# corner parameter cref, the sampling network
set switches_on_bus 85
set switch_length 0.15

# The bus wiring and the wiring on each tap come from the extraction of the
# present layout (doc/ladder_wiring.csv, make ladder-wiring). Every bus takes
# the largest of the four, and each tap adds the sizing's estimate for the
# resistor ends and its two to four switch sources to its extracted mean. The
# decoder delay is the extracted tap_decoder's worst on the decoder_timing
# bench at each corner of the study.
set wiring_table doc/ladder_wiring.csv
set tap_devices 14e-15
set decoder_delays {ss_hot 0.473e-9 ss_cold 0.515e-9}

proc extracted_wiring {path} {
    global buses tap_devices
    set table [read_wiring $path]
    set largest [tcl::mathfunc::max {*}[lmap bus $buses {wiring_value $table bus_all $bus}]]
    return [list [expr {$largest * 1e-15}] [expr {[wiring_value $table tap_wiring mean] * 1e-15 + $tap_devices}]]
}

lassign [extracted_wiring [file join $root $wiring_table]] wiring tap_capacitance
set decoder_delay [dict get $decoder_delays ss_hot]
set margin 0.8                  ;# sized to settle in 80 % of the limit

set slow_corner ss_hot
set time_step 5e-12
set time_span 12e-9

# DEVICE FIGURES

# On-resistance at a tap's voltage. Below the lowest voltage of the table the
# lowest one is taken, which reads high because the overdrive only grows.
proc switch_resistance {table corner width voltage} {
    global switch_length switch_model switch_fingers
    set points {0.25 0.4 0.5}
    if {$voltage > [lindex $points end] + 1e-9} {
        error "no on-resistance above [lindex $points end] V ($voltage V)"
    }
    set voltage [expr {max($voltage, [lindex $points 0])}]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {$voltage <= $high + 1e-12} {
            set r_low [table_value $table $switch_model r_on $corner $switch_fingers $width $switch_length $low]
            set r_high [table_value $table $switch_model r_on $corner $switch_fingers $width $switch_length $high]
            return [expr {$r_low + ($r_high - $r_low) * ($voltage - $low) / ($high - $low)}]
        }
    }
}

proc drain_capacitance {table corner width} {
    global switch_length switch_model switch_fingers off_voltage
    return [expr {1e-15 * [table_value $table $switch_model c_drain_off $corner $switch_fingers $width $switch_length $off_voltage]}]
}

proc unit_resistance {table corner fingers length} {
    global resistor_model resistor_width common_mode
    return [table_value $table $resistor_model r $corner $fingers $resistor_width $length $common_mode]
}

proc bus_capacitance {table corner width} {
    global load wiring switches_on_bus
    return [expr {$load + $wiring + $switches_on_bus * [drain_capacitance $table $corner $width]}]
}

# TAP PLAN

# The four buses in the order VRLP VRHP VRLN VRHN, as taps above VREFN
proc state_taps {cycle code} {
    switch $cycle {
        1 {set low 32; set high 96}
        2 {set low [expr {32 * $code + 8}]; set high [expr {32 * $code + 24}]}
        3 {set low [expr {8 * $code + 2}]; set high [expr {8 * $code + 6}]}
        4 {return [list [expr {2 * $code + 1}] [expr {2 * $code + 2}] [expr {128 - 2 * $code}] [expr {127 - 2 * $code}]]}
        default {error "no cycle $cycle"}
    }
    return [list $low $high [expr {128 - $low}] [expr {128 - $high}]]
}

# Every legal step: each cycle into each code the next one can resolve, and
# cycle 4 into the next conversion's cycle 1. Wake-up starts from 0 V.
proc legal_steps {} {
    set steps {}
    for {set code 0} {$code < 4} {incr code} {
        lappend steps [list "1 to 2 c$code" [state_taps 1 0] [state_taps 2 $code]]
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend steps [list "2 to 3 c$code" [state_taps 2 [expr {$code / 4}]] [state_taps 3 $code]]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend steps [list "3 to 4 c$code" [state_taps 3 [expr {$code / 4}]] [state_taps 4 $code]]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend steps [list "4 c$code to 1" [state_taps 4 $code] [state_taps 1 0]]
    }
    return $steps
}

proc tap_voltage {tap} {
    global vrefp ladder_units
    return [expr {$vrefp * $tap / double($ladder_units)}]
}

proc thevenin {unit tap} {
    global ladder_units
    return [expr {$unit * $tap * ($ladder_units - $tap) / double($ladder_units)}]
}

# SETTLING, ONE POLE A BUS

# The slowest bus with its own Thevenin resistance, switch and capacitance,
# the ladder taken as ideal, as in equation (1).
proc settle_single {unit resistances capacitance from to} {
    global band
    set worst 0.0
    foreach old $from new $to resistance $resistances {
        set swing [expr {abs([tap_voltage $new] - [tap_voltage $old])}]
        if {$swing <= $band} continue
        set tau [expr {([thevenin $unit $new] + $resistance) * $capacitance}]
        set worst [expr {max($worst, $tau * log($swing / $band))}]
    }
    return $worst
}

# SETTLING, WHOLE NETWORK

# Backward Euler on the 127 inner taps, each with its own capacitance, and
# the four buses. A bus node is folded into the equation of its tap, so the
# matrix stays tridiagonal. Returns the last time any of the watched buses
# (0 to 3 for VRLP VRHP VRLN VRHN) lies outside the band, or -1 when it has
# not settled within the time span.
proc settle_network {unit resistances capacitance tap_cap from to start {watch {0 1 2 3}}} {
    set chains {}
    set voltages {}
    foreach resistance $resistances voltage $start {
        lappend chains [list [expr {1.0 / $resistance}] $capacitance]
        lappend voltages [list $voltage]
    }
    return [settle_chains $unit $chains $tap_cap $to $voltages $watch]
}

# The same network with each bus a chain of sections from its tap outwards,
# {conductance capacitance ...}, such as a switch onto a local bus and a
# group switch onto the bus. The last node of a chain is the bus, and start
# holds a list of node voltages for each chain. Each chain is folded into its
# tap's equation from its far end, so the matrix stays tridiagonal.
proc settle_chains {unit chains tap_cap to start {watch {0 1 2 3}}} {
    global ladder_units vrefp band time_step time_span
    set inner [expr {$ladder_units - 1}]
    set g [expr {1.0 / $unit}]
    set c_tap [expr {$tap_cap / $time_step}]

    # Chain terms, tap 128 is VREFP itself
    set diagonal [lrepeat $inner [expr {$c_tap + 2.0 * $g}]]
    set buses {}
    foreach tap $to chain $chains voltages $start {
        if {[llength $chain] % 2 || [llength $chain] != 2 * [llength $voltages]} {
            error "a chain of {$chain} with node voltages {$voltages}"
        }
        set conductances {}
        set capacitances {}
        foreach {conductance capacitance} $chain {
            lappend conductances $conductance
            lappend capacitances [expr {$capacitance / $time_step}]
        }
        # Pivots from the far end: a(i) = C(i) + g(i) + g(i+1) - g(i+1)^2 / a(i+1)
        set pivots {}
        set outer 0.0
        set outer_pivot 1.0
        for {set node [expr {[llength $conductances] - 1}]} {$node >= 0} {incr node -1} {
            set node_pivot [expr {[lindex $capacitances $node] + [lindex $conductances $node] + $outer - $outer * $outer / $outer_pivot}]
            set pivots [linsert $pivots 0 $node_pivot]
            set outer [lindex $conductances $node]
            set outer_pivot $node_pivot
        }
        set g_first [lindex $conductances 0]
        if {$tap < $ladder_units} {
            set index [expr {$tap - 1}]
            lset diagonal $index [expr {[lindex $diagonal $index] + $g_first - $g_first * $g_first / [lindex $pivots 0]}]
        }
        lappend buses [list $tap $conductances $capacitances $pivots $voltages [tap_voltage $tap]]
    }

    # Forward elimination factors, fixed for the whole run
    set factor {}
    set pivot {}
    set previous 0.0
    foreach b $diagonal {
        set m [expr {$b - $g * $previous}]
        lappend pivot $m
        set previous [expr {$g / $m}]
        lappend factor $previous
    }

    set taps {}
    for {set index 1} {$index <= $inner} {incr index} {
        lappend taps [tap_voltage $index]
    }
    set steps [expr {int($time_span / $time_step)}]
    set last 0.0
    for {set step 1} {$step <= $steps} {incr step} {
        set rhs {}
        foreach v $taps {
            lappend rhs [expr {$c_tap * $v}]
        }
        lset rhs end [expr {[lindex $rhs end] + $g * $vrefp}]

        # Source terms of each chain, b(i) = C(i) v(i) + g(i+1) b(i+1) / a(i+1)
        set sources {}
        foreach bus $buses {
            lassign $bus tap conductances capacitances pivots voltages
            set terms {}
            set carried 0.0
            for {set node [expr {[llength $voltages] - 1}]} {$node >= 0} {incr node -1} {
                set term [expr {[lindex $capacitances $node] * [lindex $voltages $node] + $carried}]
                set terms [linsert $terms 0 $term]
                set carried [expr {[lindex $conductances $node] * $term / [lindex $pivots $node]}]
            }
            lappend sources $terms
            if {$tap < $ladder_units} {
                set index [expr {$tap - 1}]
                lset rhs $index [expr {[lindex $rhs $index] + $carried}]
            }
        }

        # Thomas algorithm with the stored factors
        set forward {}
        set previous 0.0
        foreach d $rhs m $pivot {
            set previous [expr {($d + $g * $previous) / $m}]
            lappend forward $previous
        }
        set next 0.0
        for {set index [expr {$inner - 1}]} {$index >= 0} {incr index -1} {
            set next [expr {[lindex $forward $index] + [lindex $factor $index] * $next}]
            lset taps $index $next
        }

        # Chains from their taps outwards, v(i) = (b(i) + g(i) v(i-1)) / a(i)
        set outside 0
        set moving 0
        set updated {}
        set index 0
        foreach bus $buses terms $sources {
            lassign $bus tap conductances capacitances pivots voltages final
            set v [expr {$tap < $ladder_units ? [lindex $taps [expr {$tap - 1}]] : $vrefp}]
            set voltages {}
            foreach term $terms conductance $conductances node_pivot $pivots {
                set v [expr {($term + $conductance * $v) / $node_pivot}]
                lappend voltages $v
            }
            if {abs($v - $final) > $band} {
                set moving 1
                if {$index in $watch} {
                    set outside 1
                }
            }
            incr index
            lappend updated [list $tap $conductances $capacitances $pivots $voltages $final]
        }
        set buses $updated
        if {$outside} {
            set last [expr {$step * $time_step}]
        }
        if {$moving} {
            continue
        }

        # Node voltages of an RC network driven by fixed sources never leave
        # the range of the previous step, so once every tap and bus lies
        # within the band none of them leaves it again.
        if {$step % 20 == 0} {
            set inside 1
            set index 1
            foreach v $taps {
                if {abs($v - [tap_voltage $index]) > $band} {
                    set inside 0
                    break
                }
                incr index
            }
            foreach bus $buses {
                foreach v [lindex $bus 4] {
                    if {abs($v - [lindex $bus 5]) > $band} {
                        set inside 0
                    }
                }
            }
            if {$inside} {
                return $last
            }
        }
    }
    if {$last >= $steps * $time_step - 0.5 * $time_step} {
        return -1
    }
    return $last
}

# ONE DESIGN

# The resistances of the four switches of a state, at their taps' voltages
proc switch_set {table corner width taps} {
    set resistances {}
    foreach tap $taps {
        lappend resistances [switch_resistance $table $corner $width [tap_voltage $tap]]
    }
    return $resistances
}

# Settling of every legal step and the wake-up at one corner, as a list of
# {step single network}, times without the decoder delay
proc settle_cases {table corner fingers length width {model network}} {
    global tap_capacitance
    set unit [unit_resistance $table $corner $fingers $length]
    set capacitance [bus_capacitance $table $corner $width]
    set cases {}
    set wake [list 0 0 0 0]
    foreach step [concat [list [list "wake-up" $wake [state_taps 1 0]]] [legal_steps]] {
        lassign $step name from to
        set resistances [switch_set $table $corner $width $to]
        set single [settle_single $unit $resistances $capacitance $from $to]
        set network ""
        if {$model eq "network"} {
            set start {}
            foreach tap $from {
                lappend start [tap_voltage $tap]
            }
            set network [settle_network $unit $resistances $capacitance $tap_capacitance $from $to $start]
        }
        lappend cases [list $name $single $network]
    }
    return $cases
}

proc worst_of {cases column {skip_wake 1}} {
    set worst 0.0
    set where ""
    foreach case $cases {
        if {$skip_wake && [lindex $case 0] eq "wake-up"} continue
        set value [lindex $case $column]
        if {$value < 0} {
            return [list inf [lindex $case 0]]
        }
        if {$value > $worst} {
            set worst $value
            set where [lindex $case 0]
        }
    }
    return [list $worst $where]
}

proc output_resistance {table corner fingers length width tap} {
    set unit [unit_resistance $table $corner $fingers $length]
    return [expr {[thevenin $unit $tap] + [switch_resistance $table $corner $width [tap_voltage $tap]]}]
}

proc ladder_current {table corner fingers length} {
    global vrefp ladder_units
    return [expr {$vrefp / ($ladder_units * [unit_resistance $table $corner $fingers $length])}]
}

# CHOICE

# Whether every legal step of a design settles within the target, decoder
# delay included, by the one-pole or the network model
proc meets {table fingers length width target model} {
    global slow_corner
    set cases [settle_cases $table $slow_corner $fingers $length $width $model]
    return [meets_cases $cases [expr {$model eq "single" ? 1 : 2}] $target]
}

proc meets_cases {cases column target} {
    global decoder_delay
    set worst [lindex [worst_of $cases $column] 0]
    return [expr {$worst ne "inf" && $worst + $decoder_delay <= $target}]
}

# Currents within 2 % count as equal, because the table steps the unit
# coarsely, and then the smaller unit and the narrower switch go first.
proc by_current_then_area {a b} {
    lassign $a current_a width_a fingers_a length_a
    lassign $b current_b width_b fingers_b length_b
    if {abs($current_a - $current_b) > 0.02 * min($current_a, $current_b)} {
        return [expr {$current_a < $current_b ? -1 : 1}]
    }
    set area_a [expr {$fingers_a * ($length_a + 4.5)}]
    set area_b [expr {$fingers_b * ($length_b + 4.5)}]
    if {$area_a != $area_b} {
        return [expr {$area_a < $area_b ? -1 : 1}]
    }
    return [expr {$width_a < $width_b ? -1 : ($width_a > $width_b ? 1 : 0)}]
}

# Every unit and width of the table, least ladder current first (at the
# corner with the lowest resistance), then the narrower switch. A width is
# taken only where the table holds its quarter too, so that the quartered
# switch can be printed beside it and built as a fault. The one-pole figure
# screens, and the whole network decides.
proc choose {table corners target} {
    global slow_corner decoder_delay resistor_fingers resistor_lengths switch_widths
    set options {}
    foreach fingers $resistor_fingers {
        foreach length $resistor_lengths {
            set current 0.0
            foreach corner $corners {
                set current [expr {max($current, [ladder_current $table $corner $fingers $length])}]
            }
            foreach width $switch_widths {
                lappend options [list $current $width $fingers $length]
            }
        }
    }
    foreach option [lsort -command by_current_then_area $options] {
        lassign $option current width fingers length
        if {[lsearch -exact -real $switch_widths [expr {$width / 4.0}]] < 0} continue
        if {![meets $table $fingers $length $width $target single]} continue
        set cases [settle_cases $table $slow_corner $fingers $length $width network]
        if {[meets_cases $cases 2 $target]} {
            return [list $fingers $length $width $cases]
        }
    }
    return {}
}

# REPORT

proc step_group {step} {
    if {$step eq "wake-up"} {
        return $step
    }
    if {[string match "4 c*" $step]} {
        return "4 to 1"
    }
    return [string range $step 0 5]
}

# The later of two settling times, where -1 stands for one that never settled
proc later {a b} {
    if {$a < 0 || $b < 0} {
        return -1
    }
    return [expr {max($a, $b)}]
}

proc ns {seconds} {
    if {$seconds eq "inf" || $seconds < 0} {
        return ">12"
    }
    return [format %.2f [expr {$seconds * 1e9}]]
}

proc main {arguments} {
    global root default_table settle_limit margin slow_corner decoder_delay switch_widths switch_length
    global limits_file ladder_units vrefp load wiring tap_capacitance switches_on_bus wiring_table

    set table_path [file join $root $default_table]
    set output [file join $root design ladder.tcl]
    set target [expr {$margin * $settle_limit}]
    foreach {option value} $arguments {
        switch -- $option {
            -table {set table_path $value}
            -output {set output $value}
            -target {
                if {![string is double -strict $value] || $value <= 0} {
                    error "-target takes a time in ns, not '$value'"
                }
                set target [expr {$value * 1e-9}]
            }
            default {error "usage: tclsh sizing/ladder.tcl ?-table CSV? ?-output TCL? ?-target NS?"}
        }
    }
    cd $root
    set table [read_table $table_path]
    set corners {}
    foreach corner [read_corners $limits_file] {
        lappend corners [dict get $corner name]
    }

    set choice [choose $table $corners $target]
    if {$choice eq {}} {
        error "no unit and switch width of the table settles every legal step within [ns $target] ns at $slow_corner"
    }
    lassign $choice fingers length width cases
    set quarter [expr {$width / 4.0}]
    set quartered {}
    if {[lsearch -exact -real $switch_widths $quarter] >= 0} {
        set quartered [settle_cases $table $slow_corner $fingers $length $quarter network]
    }

    puts [format "Chosen: unit of %d fingers, l = %s um; switch of %s um, l = %s um" $fingers $length $width $switch_length]
    puts [format "Loads: cref %.0f fF, bus wiring %.1f fF, %d drains a bus, %.1f fF a tap, decoder %.3f ns" \
        [expr {$load * 1e15}] [expr {$wiring * 1e15}] $switches_on_bus [expr {$tap_capacitance * 1e15}] [expr {$decoder_delay * 1e9}]]
    set file [open [file join $root $wiring_table]]
    puts "Wiring: [string range [gets $file] 2 end]"
    close $file
    puts ""

    # Equation (1) at the three taps of the output resistance row
    puts "Equation (1) at $slow_corner: time constant of a bus on one tap"
    puts [format "%-6s %10s %10s %10s %10s %10s" tap Rth_ohm Rsw_ohm Cbus_fF tau_ns tau_q_ns]
    set unit [unit_resistance $table $slow_corner $fingers $length]
    set capacitance [bus_capacitance $table $slow_corner $width]
    foreach tap {32 64 96 128} {
        set r_switch [switch_resistance $table $slow_corner $width [tap_voltage $tap]]
        set tau [expr {([thevenin $unit $tap] + $r_switch) * $capacitance}]
        set tau_q "-"
        if {$quartered ne {}} {
            set c_q [bus_capacitance $table $slow_corner $quarter]
            set tau_q [format %.3f [expr {1e9 * ([thevenin $unit $tap] + [switch_resistance $table $slow_corner $quarter [tap_voltage $tap]]) * $c_q}]]
        }
        puts [format "%-6d %10.1f %10.1f %10.1f %10.3f %10s" $tap [thevenin $unit $tap] $r_switch [expr {$capacitance * 1e15}] [expr {$tau * 1e9}] $tau_q]
    }
    puts ""

    # Every legal step, worst of each transition
    puts "Settling at $slow_corner to 0.5 LSB, ns, decoder delay included (one pole / network / network with the quartered switch)"
    puts [format "%-14s %8s %8s %8s" step single network quarter]
    if {$quartered eq {}} {
        set quartered [lrepeat [llength $cases] {}]
    }
    foreach group {wake-up "1 to 2" "2 to 3" "3 to 4" "4 to 1"} {
        set worst [dict create single 0.0 network 0.0 quarter 0.0]
        foreach case $cases other $quartered {
            lassign $case step single network
            if {[step_group $step] ne $group} continue
            dict set worst single [later [dict get $worst single] $single]
            dict set worst network [later [dict get $worst network] $network]
            if {$other ne {}} {
                dict set worst quarter [later [dict get $worst quarter] [lindex $other 2]]
            } else {
                dict set worst quarter ""
            }
        }
        set row [list $group]
        foreach column {single network quarter} {
            set value [dict get $worst $column]
            if {$value eq ""} {
                lappend row -
            } elseif {$value < 0} {
                lappend row [ns -1]
            } else {
                lappend row [ns [expr {$value + $decoder_delay}]]
            }
        }
        puts [format "%-14s %8s %8s %8s" {*}$row]
    }
    lassign [worst_of $cases 2] worst where
    set worst [expr {$worst + $decoder_delay}]
    puts [format "Worst legal step: %s ns (%s), limit %s ns, sized for %s ns" [ns $worst] $where [ns $settle_limit] [ns $target]]
    if {[lindex $quartered 0] ne {}} {
        lassign [worst_of $quartered 2] worst_q where_q
        puts [format "Quartered switch (%s um): %s ns (%s)" $quarter [ns [expr {$worst_q eq "inf" ? "inf" : $worst_q + $decoder_delay}]] $where_q]
    }
    puts ""

    # Equation (2), conversion time from the worst cycle, sampling phase one cycle long
    set cycle $worst
    set conversion [expr {(8 / 2 + 1) * $cycle}]
    puts [format "Equation (2): cycle %.2f ns, (N/n + U) = 5 cycles, conversion %.1f ns, %.0f MS/s" \
        [expr {$cycle * 1e9}] [expr {$conversion * 1e9}] [expr {1e-6 / $conversion}]]
    puts ""

    # Equation (3) and the output resistance at every corner
    puts "Equation (3) and output resistance"
    puts [format "%-8s %8s %8s %8s %10s %10s %10s" corner Ru_ohm I_mA P_uW R64_ohm R96_ohm R128_ohm]
    set rout {}
    foreach corner $corners {
        set unit [unit_resistance $table $corner $fingers $length]
        set current [ladder_current $table $corner $fingers $length]
        set row [list $corner $unit [expr {$current * 1e3}] [expr {$vrefp * $current * 1e6}]]
        foreach tap {64 96 128} {
            set value [output_resistance $table $corner $fingers $length $width $tap]
            lappend row $value
            dict set rout $corner $tap $value
        }
        puts [format "%-8s %8.2f %8.4f %8.1f %10.1f %10.1f %10.1f" {*}$row]
    }
    set limits {}
    foreach tap {64 96 128} {
        set sized 0.0
        foreach corner $corners {
            set sized [expr {max($sized, [dict get $rout $corner $tap])}]
        }
        dict set limits $tap [expr {1.5 * $sized}]
    }
    puts [format "Output resistance limits, 1.5 times the largest sized value: tap 64 %.0f Ohm, tap 96 %.0f Ohm, tap 128 %.0f Ohm" \
        [dict get $limits 64] [dict get $limits 96] [dict get $limits 128]]
    if {[lindex $quartered 0] ne {}} {
        set row {}
        foreach tap {64 96 128} {
            lappend row [output_resistance $table $slow_corner $fingers $length $quarter $tap]
        }
        puts [format "Quartered switch at %s: tap 64 %.0f Ohm, tap 96 %.0f Ohm, tap 128 %.0f Ohm" $slow_corner {*}$row]
    }

    # SIZES FILE
    set commit [revision]
    set file [open $output w]
    puts $file "# Generated by tclsh sizing/ladder.tcl (make size-ladder) at commit $commit. Do not edit it, run the command again."
    puts $file "set ladder {"
    puts $file "    unit_fingers $fingers"
    puts $file "    unit_length $length"
    puts $file "    switch_width $width"
    puts $file "    switch_length $switch_length"
    foreach tap {64 96 128} {
        puts $file [format "    rout_limit_%03d_ohm %.0f" $tap [dict get $limits $tap]]
    }
    puts $file "}"
    close $file
    puts "wrote [file tail [file dirname $output]]/[file tail $output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "ladder sizing: $message"
        exit 1
    }
}
