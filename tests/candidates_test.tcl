set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source sizing/candidates.tcl

set scratch [file join $root build tests candidates]
file delete -force $scratch
file mkdir $scratch
set table [read_table doc/device_table.csv]
set ladder_wiring [read_wiring $wiring_table]
set cells [read_cells $cells_table]

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        return "got $value, expected $expected within [expr {100 * $tolerance}] %"
    }
    return ""
}

proc cell_case {name text} {
    global scratch
    set path [file join $scratch $name.csv]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# LOADS BY HAND
# The present design at ss_hot: cref 100 fF, 85 drains of 2.77525 fF and the
# largest extracted bus, so every bus holds 100 + 235.896 + wiring.
check "present bus load" {
    set largest [tcl::mathfunc::max {*}[lmap bus $buses {wiring_value $ladder_wiring bus_all $bus}]]
    set problems {}
    foreach bus_load [bus_loads $table $ladder_wiring $cells ss_hot [candidate_design {}]] {
        append problems [within [lindex $bus_load 0] [expr {(100 + 85 * 2.77525 + $largest) * 1e-15}] 1e-6]
    }
    set problems
}
# A two-level bus keeps the rest of the present bus and carries 21 switches
# and 8 group switches: the wiring is 29 drains of the cell and the rest.
check "two-level bus and local bus" {
    set design [candidate_design {group 8 group_width 8}]
    lassign [lindex [bus_loads $table $ladder_wiring $cells ss_hot $design] 0] main local
    set drain [cell_value $cells {tap_switch_w4_l0p15 total D {}}]
    set largest [tcl::mathfunc::max {*}[lmap bus $buses {wiring_value $ladder_wiring bus_all $bus}]]
    set rest [expr {$largest - 85 * $drain}]
    set group_drain [table_value $table sky130_fd_pr__nfet_01v8 c_drain_off ss_hot 2 8 0.15 0.25]
    set expected_main [expr {(100 + 21 * 2.77525 + 8 * $group_drain + 29 * $drain + $rest) * 1e-15}]
    set expected_local [expr {(8 * 2.77525 + $group_drain + 8 * $drain + $rest / 8.0) * 1e-15}]
    string cat [within $main $expected_main 1e-6] [within $local $expected_local 1e-6]
}
check "folded bus keeps its drains and halves the rest" {
    set one [lindex [bus_loads $table $ladder_wiring $cells ss_hot [candidate_design {}]] 0 0]
    set two [lindex [bus_loads $table $ladder_wiring $cells ss_hot [candidate_design {rows 2}]] 0 0]
    set drain [cell_value $cells {tap_switch_w4_l0p15 total D {}}]
    set largest [tcl::mathfunc::max {*}[lmap bus $buses {wiring_value $ladder_wiring bus_all $bus}]]
    within [expr {$one - $two}] [expr {($largest - 85 * $drain) / 2.0 * 1e-15}] 1e-6
}
# The present tap: its mean wiring and the 14 fF of the devices
check "present tap load" {
    within [tap_load $ladder_wiring $cells [candidate_design {}]] [expr {([wiring_value $ladder_wiring tap_wiring mean] + 14) * 1e-15}] 1e-9
}
check "eight-finger tap adds the larger heads and the longer tap lines" {
    set heads [expr {[cell_value $cells {unit_resistor_f8_l0p51 total A {}}] + [cell_value $cells {unit_resistor_f8_l0p51 total B {}}] \
        - [cell_value $cells {unit_resistor_f4_l0p51 total A {}}] - [cell_value $cells {unit_resistor_f4_l0p51 total B {}}]}]
    set growth [expr {[lindex [cell_value $cells {unit_resistor_f8_l0p51 size}] 0] - 26.02}]
    set expected [expr {([wiring_value $ladder_wiring tap_wiring mean] + 14 + $heads + 0.080 * $growth) * 1e-15}]
    within [tap_load $ladder_wiring $cells [candidate_design {fingers 8}]] $expected 1e-9
}

# OTHER FIGURES
# Tap 128 at ss_hot: no string, the 4 um switch at 0.5 V (736.753 Ohm) and
# 74.2 Ohm of wiring, 811 Ohm as on the extracted ladder
check "output resistance at tap 128" {
    within [lindex [candidate_rout $table ss_hot [candidate_design {}]] 2] [expr {736.753 + 74.2}] 1e-6
}
check "a two-level selection adds the group switch at taps 64 and 128 only" {
    set flat [candidate_rout $table ss_hot [candidate_design {}]]
    set two [candidate_rout $table ss_hot [candidate_design {group 8 group_width 8}]]
    set group [table_value $table sky130_fd_pr__nfet_01v8 r_on ss_hot 2 8 0.15 0.5]
    string cat [within [expr {[lindex $two 2] - [lindex $flat 2]}] $group 1e-6] \
        [expr {[lindex $two 1] == [lindex $flat 1] ? "" : "tap 96 moved"}]
}
check "present area is the ladder's" {
    within [candidate_area [candidate_design {}]] 205148.9 1e-6
}
check "unit height agrees with the drawn cells" {
    set problems {}
    foreach fingers {4 6 8 10 12} {
        set drawn [lindex [cell_value $cells [list unit_resistor_f${fingers}_l0p51 size]] 0]
        append problems [within [unit_height [candidate_design [list fingers $fingers]]] $drawn 1e-4]
    }
    set problems
}
# Sixteen fingers of 2.85 um: 16 x 3.33 - 0.48 + 1.66 = 54.46 um
check "narrow unit height by hand" {
    within [unit_height [candidate_design {device narrow fingers 16}]] 54.46 1e-6
}

# SETTLING PIECES
check "cycle of each kind of step" {
    set found [lmap name {"1 to 2 c3" "3 to 4 c17" "4 c63 to 1"} {step_target $name}]
    expr {$found eq {{2 3} {4 17} {1 -1}} ? "" : $found}
}
check "step without a cycle fails" {fails_with {step_target "wake-up"} {no cycle}}
# Code 17 lies in the group of codes 16 to 23: VRLP taps 33 to 47 (odd),
# so from tap 35 the farthest is 47, and from tap 45 it is 33
check "farthest tap of a group, either side" {
    set up [stale_tap 8 17 0 35]
    set down [stale_tap 8 22 0 45]
    expr {$up == 47 && $down == 33 ? "" : "$up and $down"}
}
# A chain whose group switch is nearly a short settles as one section with
# both capacitances
check "chain with a shorted group switch equals one section" {
    set to {64 64 64 64}
    set one [settle_chains 1e-6 [lrepeat 4 [list 1e-3 500e-15]] 0 $to [lrepeat 4 {0.0}]]
    set two [settle_chains 1e-6 [lrepeat 4 [list 1e-3 250e-15 1e3 250e-15]] 0 $to [lrepeat 4 {0.0 0.0}]]
    within $two $one 0.01
}
check "chain with a voltage missing fails" {
    fails_with {settle_chains 29 [lrepeat 4 [list 1e-3 250e-15 1e-3 250e-15]] 14e-15 {64 64 64 64} [lrepeat 4 {0.0}]} {node voltages}
}

# BAD INPUTS
check "missing cell table fails" {fails_with {read_cells [file join $scratch none.csv]} {missing}}
check "cell table with other columns fails" {
    fails_with {read_cells [cell_case columns "# made by hand\ncell,figure\n"]} {columns}
}
check "garbled cell table fails" {
    fails_with {read_cells [cell_case garbled "cell,width_um,height_um,figure,net,other,c_ff\nx,1,2,total,A,,many\n"]} {garbled}
}
check "cell not in the table fails" {
    fails_with {tap_load $ladder_wiring $cells [candidate_design {fingers 7}]} {unit_resistor_f7_l0p51}
}

file delete -force $scratch
puts DONE
exit [expr {$failed > 0}]
