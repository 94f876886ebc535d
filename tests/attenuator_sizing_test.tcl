set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname $here]
cd $root
source [file join $root sizing attenuator.tcl]

set committed_table doc/device_table.csv

# RESULTS

# Relative deviation within a tolerance, or the reason it is not.
proc agrees {measured expected tolerance} {
    if {![string is double -strict $measured]} {
        return "'$measured' is not a number"
    }
    set deviation [expr {$measured / $expected - 1}]
    if {!(abs($deviation) <= $tolerance)} {
        return [format "%.6g against %.6g by hand, %+.3f %% (limit %g %%)" \
            $measured $expected [expr {100 * $deviation}] [expr {100 * $tolerance}]]
    }
    return ""
}

proc same {found expected} {
    return [expr {$found == $expected ? "" : "found $found, expected $expected"}]
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A copy of a file with one change that must match.
proc garbled {source name from to} {
    global scratch
    if {[regsub -line -all -- $from [read_file $source] $to copy] == 0} {
        error "the garbling pattern '$from' did not match"
    }
    return [write_text [file join $scratch $name] $copy]
}

# Runs the sizing and returns its exit status, output and error output.
proc size {args} {
    global scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] sizing/attenuator.tcl {*}$args 2> $errors} output]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output [string trim [read_file $errors]]]
}

# The run must stop with a message matching the pattern and write nothing.
proc size_refuses {name pattern args} {
    global scratch
    set sizes [file join $scratch refused.tcl]
    file delete $sizes
    lassign [size -output $sizes {*}$args] status output errors
    if {!$status} {
        result $name "the sizing succeeded"
    } elseif {![regexp -nocase -- $pattern $errors]} {
        result $name "refused for another reason: $errors"
    } elseif {[file exists $sizes] || [file exists $sizes.partial]} {
        result $name "it wrote $sizes"
    } elseif {[string trim $output] ne ""} {
        result $name "it printed '[lindex [split [string trim $output] \n] 0]'"
    } else {
        result $name ""
    }
}

# CASES

proc run_cases {} {
    global root scratch committed_table limits_file env
    global table limits corners terms kit_root plan targets good

    set table [read_table $committed_table]
    set limits [read_limits $limits_file]
    set corners [dict get $limits corners]
    set kit_root [file join $env(PDK_ROOT) [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]]
    foreach name [dict keys $corners] {
        dict set terms $name [kit_terms [model_files $kit_root [dict get $corners $name]]]
    }
    set plan [string_plan {7 5} 8]

    # strings
    check "taps of the 17/12 string" {same [dict get [string_plan {17 12} 8] taps] {0 40 68 88 102 112 119 124}}
    check "taps of the 7/5 string" {same [dict get [string_plan {7 5} 8] taps] {0 16 28 36 42 46 49 51}}
    # State 3 of 7/5 leaves 20 of 56 units: 20 log10(20/56) = 20 (1.301030 - 1.748188) = -8.94316 dB
    check "gain of state 3 of the 7/5 string" {
        set gain [gain_db 20 56]
        expr {abs($gain + 8.94316) < 1e-4 ? "" : "found $gain dB"}
    }
    # 40 to 28 units: 20 log10(1.428571) - 3 = 3.09804 - 3 = 0.09804 dB
    check "second step error of the 7/5 string" {
        set error [lindex [step_errors {56 40 28}] 1]
        expr {abs($error - 0.09804) < 1e-4 ? "" : "found $error dB"}
    }

    # unit mismatch, 1 finger at 0.51 um
    # Table at tt: 101.645 Ohm at 0.51 um and 186.042 Ohm at 2 um, so the body
    # is 56.6423 Ohm/um x (0.51 + 0.247) um = 42.878 Ohm and the head 58.767 Ohm.
    # Head 0.063/sqrt(5.73) = 2.6319 %, body 0.0206/sqrt(5.73 x 0.51) = 1.2050 %.
    # sqrt((58.767 x 0.026319)^2 + (42.878 x 0.012050)^2) = 1.63071 Ohm, 1.6043 %.
    check "unit sigma of one finger at 0.51 um" {agrees [unit_sigma $table [dict get $terms tt] 1 0.51] 0.016043 0.01}
    # A 4-finger unit: 1.6043 % / 2
    check "unit sigma of four fingers at 0.51 um" {agrees [unit_sigma $table [dict get $terms tt] 4 0.51] 0.0080215 0.01}
    # Step 6 to 7 of 7/5 spans 14 and 10 units: 8.68589 x 0.016043 x sqrt(1/10 - 1/14) = 0.023554 dB
    check "analytic sigma of the last step of the 7/5 string" {
        agrees [lindex [step_sigmas [dict get $plan remaining] 0.016043] 6] 0.023554 0.01
    }
    check "Monte Carlo sigma within 5 % of the analytic sigma at every step" {
        set draws [span_draws $plan 3000 1]
        set statistics [mismatch_statistics $plan $draws 0.016043 30 0.95]
        set problems {}
        foreach mc [dict get $statistics sigmas] hand [step_sigmas [dict get $plan remaining] 0.016043] {
            set problem [agrees $mc $hand 0.05]
            if {$problem ne ""} {
                lappend problems $problem
            }
        }
        join $problems ", "
    }

    # kit terms
    # parameters_cap_*: sw_fox_poly_cap = 1.0 + corner_factor x 0.19 (high) or -0.19 (low)
    foreach {name factor} {tt 1.0 ss_hot 1.19 ff_cold 0.81} {
        check "poly capacitance factor at $name" [list agrees [dict get $terms $name cap_factor] $factor 0.001]
    }
    # 5.73 um x (0.51 + 2.08) um x 0.106 fF/um2 = 1.57311 fF, both ends together
    check "capacitance of one finger at 0.51 um" {agrees [unit_capacitance [dict get $terms tt] 1 0.51] 1.57311e-15 0.001}
    check "garbled head mismatch in the kit is refused" {
        set files [model_files $kit_root [dict get $corners tt]]
        set path [lsearch -inline -glob $files */models_resistors.spice]
        set copy [garbled $path models_resistors.spice {sw_mm_sky130_fd_pr__res_generic_po_head\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*mult\)} \
            {sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*mult)}]
        set status [catch {kit_terms [lreplace $files [lsearch $files $path] [lsearch $files $path] $copy]} message]
        expr {$status && [string match "*head mismatch scaled*" $message] ? "" : "found $message"}
    }

    # bandwidth, 7/5 string, 1 finger at 0.51 um, 1 um switch, ss_hot, state 2 at the common mode
    # Table at ss_hot: unit 117.706 Ohm, switch 2324.81 Ohm at 0.25 V, drain 0.705838 fF.
    # Ends 50 + 56 x 117.706 = 6641.536 Ohm apart, tap 28 at 3345.768 Ohm:
    # r_th = 3345.768 x 3295.768 / 6641.536 = 1660.29 Ohm.
    # Load 200 + 8 x (0.705838 + 0.9) + 20 = 232.8467 fF, so (1660.29 + 2324.81) x 232.8467 fF = 927.92 ps.
    # Unit 1.57311 x 1.19 = 1.872006 fF. Nodes 1 to 28 share 28 x 50 + 117.706 x 406 = 49188.64
    # x 3295.768 / 6641.536 = 24409.16 Ohm, nodes 29 to 55 share 3345.768 x 117.706 x 378 / 6641.536
    # = 22413.91 Ohm, node 0 (half a unit) 24.81 Ohm: 1.872006 x 46835.47 fF Ohm = 87.68 ps.
    # Taps 2 x 0.705838 + 5 = 6.411676 fF each, sharing 24.81 + 959.37 + 1660.29 + 1185.92 + 830.14
    # + 592.96 + 415.07 + 296.48 = 5965.04 Ohm: 38.25 ps.
    # 927.92 + 87.68 + 38.25 = 1053.84 ps, so 1 / (2 pi x 1053.84 ps) = 151.02 MHz.
    check "bandwidth of state 2 at ss_hot" {
        set results [corner_bandwidths $plan $table [dict get $terms ss_hot] ss_hot \
            [dict get $corners ss_hot params] 1 0.51 1 0]
        agrees [dict get [lindex $results 2] mhz] 151.02 0.001
    }
    # 0.25 + 0.25 x 28/56 = 0.375 V: 2324.81 + (0.125/0.15) x (3007.29 - 2324.81) = 2893.54 Ohm
    check "switch at the top of the swing of state 2" {
        set results [corner_bandwidths $plan $table [dict get $terms ss_hot] ss_hot \
            [dict get $corners ss_hot params] 1 0.51 1 1]
        agrees [dict get [lindex $results 2] r_switch] 2893.54 0.001
    }
    refuses "switch outside the table's voltages is refused" [list on_resistance $table ss_hot 1 0.6] "outside the table"

    # area, 1 finger at 0.51 um and a 1 um switch
    # Unit pitch 2 x (5.73/2 - 0.02 + 0.585) = 6.86 um, height 0.51 + 5.82 = 6.33 um. Seven rows of
    # 16 + 2 units are 124.01 um wide, and one row of switches 2.6 um high holds all 16.
    # (124.01 + 5.06) x (7 x 6.33 + 2.6 + 5.06) = 129.07 x 51.97 = 6707.8 um2
    check "area of the 7/5 string of single fingers" {
        set area [block_area $plan 1 0.51 1]
        set problem [agrees [dict get $area area] 6707.8 0.0002]
        expr {$problem ne "" ? $problem : [same [dict get $area rows] 7]}
    }

    # limits, each just past and just inside
    set targets [dict create step_error 0.25 step_error_mismatch 0.25 \
        bandwidth [bandwidth_targets {tt ss_hot ff_cold} 100]]
    check "bandwidth targets hold the margin at ss_hot only" {same [dict get $targets bandwidth] {tt 100 ss_hot 125.0 ff_cold 100}}
    set good {step_error 0.1 step_error_mismatch 0.15 bandwidth {tt 200 ss_hot 150 ff_cold 250}}
    foreach {label key value pass} {
        "step error just over its limit"                step_error          0.2501 0
        "step error just under its limit"               step_error          0.2499 1
        "step error with mismatch just over its limit"  step_error_mismatch 0.2501 0
        "step error with mismatch just under its limit" step_error_mismatch 0.2499 1
        "bandwidth at ss_hot just under its target"     {bandwidth ss_hot}  124.99 0
        "bandwidth at ss_hot just over its target"      {bandwidth ss_hot}  125.01 1
        "bandwidth at tt just under its limit"          {bandwidth tt}      99.99  0
        "bandwidth at tt just over its limit"           {bandwidth tt}      100.01 1
    } {
        set figures $good
        dict set figures {*}$key $value
        set reasons [shortfalls $figures $targets]
        if {$pass} {
            result $label [expr {$reasons eq "" ? "" : "refused: $reasons"}]
        } else {
            result $label [expr {$reasons ne "" ? "" : "accepted it"}]
        }
    }

    # picks in both orders
    check "largest step error in both orders" {same [list [largest_magnitude {0.1 -0.2}] [largest_magnitude {-0.2 0.1}]] {0.2 0.2}}
    check "smallest bandwidth in both orders" {same [list [smallest {150 120}] [smallest {120 150}]] {120 120}}
    check "worst state in both orders" {
        set fast {mhz 300.0}
        set slow {mhz 140.0}
        same [list [worst_bandwidth [list $fast $slow]] [worst_bandwidth [list $slow $fast]]] {140.0 140.0}
    }
    check "quantile in both orders" {
        same [list [quantile {1 2 3 4 5} 0.95] [quantile {5 4 3 2 1} 0.95] [quantile {5 1 4 2 3} 0.5]] {5 5 3}
    }
    check "least area in both orders, a failing smaller one passed over" {
        set small {name small area 100 shortfall ""}
        set large {name large area 200 shortfall ""}
        set failing {name failing area 50 shortfall "bandwidth"}
        set picks {}
        foreach order [list [list $small $large $failing] [list $failing $large $small]] {
            lappend picks [dict get [least_area $order] name]
        }
        same $picks {small small}
    }
    check "no choice when every candidate fails" {
        same [least_area {{name failing area 50 shortfall "bandwidth"}}] ""
    }

    # whole runs
    set sizes [file join $scratch attenuator.tcl]
    lassign [size -output $sizes] status output errors
    check "sizing runs and writes its sizes" [list apply {{status output errors sizes} {
        if {$status} {
            return "exit $status: $errors"
        }
        set lines [split [read_file $sizes] \n]
        if {![regexp {^# Generated by tclsh sizing/attenuator\.tcl \(make size-attenuator\) at commit [0-9a-f]+(-dirty)?\. Do not edit it} [lindex $lines 0]]} {
            return "first line '[lindex $lines 0]'"
        }
        set reader [interp create -safe]
        set sized [$reader eval [read_file $sizes]\n[list set attenuator]]
        interp delete $reader
        foreach key {ratio half_units taps unit_resistor tap_switch} {
            if {![dict exists $sized $key]} {
                return "the sizes have no $key"
            }
        }
        set plan [string_plan [dict get $sized ratio] 8]
        if {[dict get $plan taps] ne [dict get $sized taps] || [dict get $plan half] != [dict get $sized half_units]} {
            return "taps [dict get $sized taps] do not follow from the ratio"
        }
        set fingers [dict get $sized unit_resistor fingers]
        if {![regexp -line "^unit .* $fingers res_high_po_5p73 finger" $output]} {
            return "the printed choice does not name the written unit"
        }
        return ""
    }} $status $output $errors $sizes]
    check "printed gain of state 3 of the 7/5 string" [list apply {{output} {
        if {![regexp -line {^7/5\s+3\s+36\s+(\S+)\s} $output -> gain]} {
            return "no row for state 3 of 7/5"
        }
        expr {abs($gain + 8.9432) < 1e-4 ? "" : "printed $gain dB"}
    }} $output]

    size_refuses "impossible bandwidth is refused" "no choice meets the targets" -bandwidth 10000
    size_refuses "garbled bandwidth option is refused" "not a positive number" -bandwidth fast
    size_refuses "missing table is refused" "is missing" -table [file join $scratch none.csv]
    size_refuses "table with a garbled number is refused" "is not a number" \
        -table [garbled $committed_table garbled.csv {,101\.645,Ohm$} ",1o1.645,Ohm"]
    size_refuses "table without one-finger units is refused" "has no row" \
        -table [garbled $committed_table no_single.csv {^sky130_fd_pr__res_high_po_5p73,r,\w+,1,.*\n} ""]
    size_refuses "limits without a bandwidth row are refused" "no min for the bandwidth row" \
        -limits [garbled $limits_file no_bandwidth.toml {^min = 100$} "typ = 100"]

    check "sizing on the kit nokit is refused" {
        set saved [array get env PDK]
        set env(PDK) nokit
        set outcome [size -output [file join $scratch nokit.tcl]]
        unset env(PDK)
        array set env $saved
        lassign $outcome status output errors
        if {!$status} {
            set problem "the sizing succeeded"
        } elseif {![string match "*kit nokit is not installed*" $errors]} {
            set problem "refused for another reason: $errors"
        } elseif {[file exists [file join $scratch nokit.tcl]]} {
            set problem "it wrote its sizes"
        } else {
            set problem ""
        }
        set problem
    }
}

# MAIN

set scratch ""
set broken [catch {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    close [file tempfile scratch coire_attenuator]
    file delete $scratch
    file mkdir $scratch
    run_cases
} problem]
cd $root
if {$scratch ne ""} {
    file delete -force $scratch
}
if {$broken} {
    result "attenuator sizing suite" $problem
}
puts DONE
exit [expr {$failed > 0}]
