set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname $here]
cd $root
source [file join $root sizing characterise.tcl]

set committed_table doc/device_table.csv
set resistance_tolerance 0.005
set on_resistance_tolerance 0.15
set capacitance_tolerance 0.05

# RESULTS

# The script must stop with an error whose message matches the pattern.
proc compare {measured expected tolerance} {
    set deviation [expr {$measured / $expected - 1}]
    if {!(abs($deviation) <= $tolerance)} {
        return [format "%.6g against %.6g by hand, %+.2f %% (limit %g %%)" \
            $measured $expected [expr {100 * $deviation}] [expr {100 * $tolerance}]]
    }
    return ""
}

proc note {figure measured expected} {
    puts [format "    %s: %.6g in the table, %.6g by hand (%+.2f %%)" \
        $figure $measured $expected [expr {100 * ($measured / $expected - 1)}]]
}

# SPICE MODEL FILES

proc read_model {path} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Statements of a SPICE file, with continuation lines joined and comments dropped.
proc statements {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s(;|\$).*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $found] == 0} {
                error "continuation line before any statement"
            }
            lset found end "[lindex $found end] [string range $line 1 end]"
        } else {
            lappend found $line
        }
    }
    return $found
}

# The statements of one subcircuit, its .subckt line first.
proc subcircuit {statements name} {
    set first [lsearch -regexp -nocase $statements "^\\.subckt\\s+$name\\s"]
    if {$first < 0} {
        error "no subcircuit $name"
    }
    set last [lsearch -start $first -regexp -nocase $statements "^\\.ends\\M"]
    if {$last < 0} {
        error "subcircuit $name has no .ends"
    }
    return [lrange $statements $first $last]
}

proc outside_subcircuits {statements} {
    set found {}
    set depth 0
    foreach statement $statements {
        if {[regexp -nocase {^\.subckt\M} $statement]} {
            incr depth
        } elseif {[regexp -nocase {^\.ends\M} $statement]} {
            incr depth -1
        } elseif {$depth == 0} {
            lappend found $statement
        }
    }
    return $found
}

# Name and value pairs of a statement as a dict with lower-case names. A
# value runs up to the next 'name ='.
proc pairs {statement} {
    set found {}
    set matches [regexp -all -indices -inline {(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)} $statement]
    set count [expr {[llength $matches] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $matches [expr {2 * $index}]] start end
        lassign [lindex $matches [expr {2 * $index + 1}]] name_start name_end
        set next [expr {$index + 1 < $count ? [lindex $matches [expr {2 * $index + 2}] 0] : [string length $statement]}]
        set name [string tolower [string range $statement $name_start $name_end]]
        dict set found $name [string trim [string range $statement [expr {$end + 1}] [expr {$next - 1}]]]
    }
    return $found
}

proc parameters_of {statements} {
    set found {}
    foreach statement $statements {
        if {[regexp -nocase {^\.param\M} $statement]} {
            set found [dict merge $found [pairs $statement]]
        }
    }
    return $found
}

# Evaluates a SPICE expression with the names in scope. Monte Carlo draws
# are taken as zero, because every deck here runs with both switches at 0.
proc evaluate {expression scope {depth 0}} {
    if {$depth > 40} {
        error "'$expression' nests too deep"
    }
    set text [string map {"\{" "" "\}" "" "'" ""} $expression]
    regsub -all -nocase {\ma?gauss\([^()]*\)} $text 0 text
    if {[regexp {[^-+*/(),.\w\s]} $text bad]} {
        error "cannot evaluate '$expression' (found '$bad')"
    }
    set suffixes {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set functions {max min sqrt exp floor ceil abs int log pow}
    set rest [string trim $text]
    set result ""
    while {$rest ne ""} {
        if {[regexp -nocase {^(([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[kmunpf])?(?![\w.])} $rest token number - - suffix]} {
            set value [expr {double($number)}]
            if {$suffix ne ""} {
                set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
            }
            append result "($value)"
        } elseif {[regexp {^([A-Za-z_]\w*)\s*\(} $rest token name]} {
            if {[string tolower $name] ni $functions} {
                error "unknown function $name in '$expression'"
            }
            append result "[string tolower $name]("
        } elseif {[regexp {^[A-Za-z_]\w*} $rest token]} {
            set name [string tolower $token]
            if {![dict exists $scope $name]} {
                error "'$expression' uses $token, which is not defined"
            }
            append result "([evaluate [dict get $scope $name] $scope [expr {$depth + 1}]])"
        } elseif {[regexp {^(\*\*|[-+*/(),])} $rest token]} {
            append result $token
        } else {
            error "cannot read '$rest' in '$expression'"
        }
        set rest [string trimleft [string range $rest [string length $token] end]]
    }
    if {$result eq ""} {
        error "empty expression"
    }
    return [expr $result]
}

# Global parameters at a corner: the kit's switches as in the deck header,
# then the parameter files, models_global and the top of models_resistors.
proc kit_scope {files} {
    set scope {mc_mm_switch 0 mc_pr_switch 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1}
    foreach pattern {*/parameters_fet_* */parameters_res_* */parameters_cap_* */models_global.spice */models_resistors.spice} {
        set path [lsearch -inline -glob $files $pattern]
        if {$path eq ""} {
            error "no model file matches $pattern"
        }
        set scope [dict merge $scope [parameters_of [outside_subcircuits [statements [read_model $path]]]]]
    }
    return $scope
}

# Model or subcircuit name of an element, the last word before its
# parameters, and the parameters.
proc element {statements name} {
    set statement [lsearch -inline -regexp -nocase $statements "^$name\\s"]
    if {$statement eq ""} {
        error "no element $name"
    }
    set start [string length $statement]
    if {[regexp -indices {\s[A-Za-z_]\w*\s*=} $statement first]} {
        set start [lindex $first 0]
    }
    set words [string range $statement 0 [expr {$start - 1}]]
    if {[llength $words] < 4} {
        error "element $name has no model"
    }
    return [list [string tolower [lindex $words end]] [pairs [string range $statement $start end]]]
}

proc model_card {statements name} {
    set statement [lsearch -inline -regexp -nocase $statements "^\\.model\\s+$name\\s"]
    if {$statement eq ""} {
        error "no model $name"
    }
    return [pairs $statement]
}

proc card_value {card scope names {default ""}} {
    foreach name $names {
        if {[dict exists $card $name]} {
            return [evaluate [dict get $card $name] $scope]
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "the card has none of $names"
}

# A parameter with the card's length, width and product terms for the
# effective length and width of one finger, in metres (binunit 2).
proc binned {card scope name length width} {
    set value [card_value $card $scope $name]
    set value [expr {$value + [card_value $card $scope l$name 0] / $length}]
    set value [expr {$value + [card_value $card $scope w$name 0] / $width}]
    return [expr {$value + [card_value $card $scope p$name 0] / ($length * $width)}]
}

# HAND CALCULATIONS

# Resistance of fingers of a res_high_po device in parallel, each the head
# resistor in series with the body resistor of the kit's subcircuit, with the
# temperature terms of each resistor model. The width is the table's, and the
# device must draw exactly that.
proc hand_resistance {kit_root corner model table_width fingers length} {
    set files [model_files $kit_root $corner]
    set scope [kit_scope $files]
    set combined [file join $kit_root libs.tech combined]

    set wrapper [subcircuit [statements [read_model [file join $combined rescap sky130_fd_pr__model__res.model.spice]]] $model]
    lassign [element [lrange $wrapper 1 end] x0] inner instance
    if {$inner ne "sky130_fd_pr__res_high_po" || ![dict exists $instance w]} {
        error "$model is not a res_high_po of fixed width"
    }
    set width [evaluate [dict get $instance w] $scope]
    if {abs($width - $table_width) > 1e-9} {
        error "$model has w = $width, the table $table_width"
    }

    set body [subcircuit [statements [read_model [lsearch -inline -glob $files */models_resistors.spice]]] sky130_fd_pr__res_high_po]
    set scope [dict merge $scope [pairs [lindex $body 0]] [dict create w $width l $length mult 1]]
    set scope [dict merge $scope [parameters_of $body]]

    set total 0.0
    foreach name {rhead rbody} {
        lassign [element $body $name] model geometry
        set card [model_card $body $model]
        set sheet [card_value $card $scope rsh]
        set squares [expr {[evaluate [dict get $geometry l] $scope] / [evaluate [dict get $geometry w] $scope]}]
        set delta [expr {[dict get $corner temp] - [card_value $card $scope tnom 27]}]
        set first [card_value $card $scope tc1 0]
        set second [card_value $card $scope tc2 0]
        set total [expr {$total + $sheet * $squares * (1 + $first * $delta + $second * $delta * $delta)}]
    }
    return [expr {$total / $fingers}]
}

# The nfet_01v8 card that a device of this total width falls in, which the
# kit bins by the width of one finger. Returns the bin name, the card and the
# scope of the device's own parameters.
proc nfet_card {kit_root corner width length fingers} {
    global switch_model
    set files [model_files $kit_root $corner]
    set scope [kit_scope $files]
    set body [subcircuit [statements [read_model [lsearch -inline -glob $files */models_fet.spice]]] $switch_model]

    set instance [pairs "l=$length w=$width nf=$fingers [diffusion $width $fingers]"]
    set scope [dict merge $scope [pairs [lindex $body 0]] [parameters_of $body] $instance]

    set finger [expr {1e-6 * $width / $fingers}]
    set channel [expr {1e-6 * $length}]
    set found {}
    foreach statement $body {
        if {![regexp -nocase {^\.model\s+(\S+)\s} $statement -> name]} continue
        set card [pairs $statement]
        foreach limit {lmin lmax wmin wmax} {
            set $limit [card_value $card $scope $limit]
        }
        if {$channel >= $lmin * (1 - 1e-9) && $channel < $lmax * (1 - 1e-9)
                && $finger >= $wmin * (1 - 1e-9) && $finger < $wmax * (1 - 1e-9)} {
            lappend found $name $card
        }
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] cards of $switch_model hold W/nf = $finger m and L = $channel m"
    }
    return [list [string tolower [lindex $found 0]] [lindex $found 1] $scope]
}

# Threshold and bin of the on switch from an operating point of the same
# device, bias and corner as the sweep.
proc operating_threshold {kit_root corner width voltage folder} {
    global switch_model switch_length switch_fingers probe_current
    set lines [header "threshold" $corner [model_files $kit_root $corner]]
    lappend lines "x1 d g s 0 $switch_model L=$switch_length W=$width nf=$switch_fingers [diffusion $width $switch_fingers] sa=0 sb=0 sd=0" \
        "vg g 0 {vdd}" "vs s 0 $voltage" "i1 0 d $probe_current" \
        ".control" "set num_threads=1" "op" "let threshold = @m.x1.m${switch_model}\[vth\]" "print threshold" \
        "show m.x1.m$switch_model : vth" "quit 0" ".endc" ".end"
    set text [run_deck $folder [join $lines \n]\n]
    set threshold [dict get [read_results $text threshold] threshold]
    if {![regexp -line {^\s*model\s+x1:(\S+)\s*$} $text -> bin]} {
        error "ngspice did not show the model of the device"
    }
    return [list $threshold [string tolower $bin]]
}

# Square law with the card's mobility at the gate field, in series with the
# card's rdsw and its diffusion sheet (rsh times nrd and nrs). Mobility and
# series terms take the bin's length and width terms and the temperature
# terms of tempmod 0.
proc hand_on_resistance {kit_root corner width voltage threshold} {
    global switch_length switch_fingers
    lassign [nfet_card $kit_root $corner $width $switch_length $switch_fingers] bin card scope
    if {[card_value $card $scope binunit 1] != 2 || [card_value $card $scope tempmod 0] != 0} {
        error "$bin is not binned in metres with tempmod 0"
    }
    foreach name {toxe epsrox wint lint rsh tnom} {
        set $name [card_value $card $scope $name]
    }
    set finger_width [expr {1e-6 * $width / $switch_fingers - 2 * $wint}]
    set channel [expr {1e-6 * $switch_length - 2 * $lint}]
    foreach name {u0 ua ub uc ute ua1 ub1 uc1 rdsw prt prwg wr} {
        set $name [binned $card $scope $name $channel $finger_width]
    }
    set nrd [evaluate [dict get $scope nrd] $scope]
    set nrs [evaluate [dict get $scope nrs] $scope]

    set ratio [expr {([dict get $corner temp] + 273.15) / ($tnom + 273.15)}]
    set u0 [expr {$u0 * pow($ratio, $ute)}]
    set ua [expr {$ua + $ua1 * ($ratio - 1)}]
    set ub [expr {$ub + $ub1 * ($ratio - 1)}]
    set uc [expr {$uc + $uc1 * ($ratio - 1)}]
    set rdsw [expr {$rdsw + $prt * ($ratio - 1)}]

    set gate [expr {[dict get $corner vdd] - $voltage}]
    set overdrive [expr {$gate - $threshold}]
    if {$overdrive <= 0} {
        error "the switch is not on ($gate V on the gate, threshold $threshold V)"
    }
    set oxide [expr {$epsrox * 8.8541878e-12 / $toxe}]
    set field [expr {($overdrive + 2 * $threshold) / $toxe}]
    set mobility [expr {$u0 / (1 + ($ua - $uc * $voltage) * $field + $ub * $field * $field)}]

    set channel_resistance [expr {$channel / ($mobility * $oxide * $switch_fingers * $finger_width * $overdrive)}]
    set series [expr {$rdsw / pow(1e6 * $finger_width, $wr) / (1 + $prwg * $overdrive) / $switch_fingers}]
    set diffusion [expr {$rsh * ($nrd + $nrs)}]
    return [list [expr {$channel_resistance + $series + $diffusion}] $bin]
}

# Junction area and both sidewalls of the shared drain at a reverse bias,
# with the card's temperature terms, plus the gate overlap, in fF.
proc hand_drain_capacitance {kit_root corner width voltage} {
    global switch_length switch_fingers
    lassign [nfet_card $kit_root $corner $width $switch_length $switch_fingers] bin card scope
    set area [expr {1e-12 * [evaluate [dict get $scope ad] $scope]}]
    set perimeter [expr {1e-6 * [evaluate [dict get $scope pd] $scope]}]
    set edge [expr {1e-6 * $width}]
    set delta [expr {[dict get $corner temp] - [card_value $card $scope tnom]}]

    set total [expr {[card_value $card $scope cgdo] * $edge}]
    foreach {size part temperature} [list $area "" "" [expr {$perimeter - $edge}] sw sw $edge swg swg] {
        set zero_bias [card_value $card $scope [list cj${part}d cj${part}s]]
        set potential [card_value $card $scope [list pb${part}d pb${part}s]]
        set grading [card_value $card $scope [list mj${part}d mj${part}s]]
        set zero_bias [expr {$zero_bias * (1 + [card_value $card $scope tcj$temperature 0] * $delta)}]
        set potential [expr {$potential - [card_value $card $scope tpb$temperature 0] * $delta}]
        set total [expr {$total + $zero_bias * $size * pow(1 + $voltage / $potential, -$grading)}]
    }
    return [expr {1e15 * $total}]
}

# TABLE

proc expected_keys {corners} {
    set keys {}
    foreach corner $corners {
        foreach {name row} [concat [switch_rows] [resistor_rows]] {
            lassign $row device figure fingers width length voltage
            lappend keys [list $device $figure [dict get $corner name] $fingers \
                [format %g $width] [format %g $length] [format %g $voltage]]
        }
    }
    return $keys
}

proc check_complete {table corners} {
    set expected [expected_keys $corners]
    set missing {}
    foreach key $expected {
        if {![dict exists $table $key]} {
            lappend missing "{$key}"
        }
    }
    set extra {}
    foreach key [dict keys $table] {
        if {$key ni $expected} {
            lappend extra "{$key}"
        }
    }
    if {[llength $missing] || [llength $extra]} {
        error "[llength $missing] rows missing ([join [lrange $missing 0 2] {, }]), [llength $extra] not expected ([join [lrange $extra 0 2] {, }])"
    }
    return ""
}

proc corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# A copy of the committed table with one change.
proc garbled {name from to {count 1}} {
    global scratch committed_table
    set file [open $committed_table]
    set text [read $file]
    close $file
    set changed [regsub -line -all -- $from $text $to copy]
    if {$changed < $count} {
        error "the garbling pattern '$from' matched $changed times"
    }
    return [write_text [file join $scratch $name.csv] $copy]
}

proc read_and_complete {path} {
    global corners
    check_complete [read_table $path] $corners
}

# CASES

proc run_cases {} {
    global root scratch committed_table corners kit_root env
    global resistance_tolerance on_resistance_tolerance capacitance_tolerance
    global switch_model resistor_model resistor_width switch_length switch_fingers
    global narrow_resistor_model narrow_resistor_width limits_file crossings_file
    global on_hand capacitance_hand
    set on_hand ""
    set capacitance_hand ""

    # corners
    check "locked corners read" {
        set names {}
        foreach corner [read_corners $limits_file] {lappend names [dict get $corner name]}
        expr {$names eq {tt ss_hot ff_cold} ? "" : "corners are $names"}
    }
    check "crossings file read past its include line" {
        set names [lmap corner [read_corners $crossings_file] {dict get $corner name}]
        expr {$names eq {ss_cold ff_hot ss_rc_low ff_rc_high} ? "" : "corners are $names"}
    }
    check "sweep takes the sign-off corners, then ss_cold" {
        set names [lmap corner $corners {dict get $corner name}]
        set cold [dict remove [corner_named $corners ss_cold] params]
        set expected {name ss_cold process ss vdd 1.62 temp -40 res high cap high}
        if {$names ne {tt ss_hot ff_cold ss_cold}} {
            set problem "corners are $names"
        } elseif {[lsort -stride 2 $cold] ne [lsort -stride 2 $expected]} {
            set problem "ss_cold reads $cold"
        } else {
            set problem ""
        }
        set problem
    }
    set good "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    write_text [file join $scratch no_vdd.toml] [string map {"vdd = 1.8\n" ""} $good]
    write_text [file join $scratch bad_res.toml] "$good\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 125\nres = \"huge\"\ncap = \"high\"\n"
    write_text [file join $scratch odd_line.toml] "${good}vdd 1.8\n"
    write_text [file join $scratch no_corner.toml] "kind = \"analog\"\n"
    refuses "corner without vdd is refused" [list read_corners [file join $scratch no_vdd.toml]] "has no vdd"
    refuses "corner with an unknown res is refused" [list read_corners [file join $scratch bad_res.toml]] "res = huge"
    refuses "unparsed corner line is refused" [list read_corners [file join $scratch odd_line.toml]] "unparsed corner line"
    refuses "limits without a corner are refused" [list read_corners [file join $scratch no_corner.toml]] "no corner"
    refuses "missing limits file is refused" [list read_corners [file join $scratch none.toml]] "missing"

    # crossing corner by name
    set crossings "include = \"signoff/ladder.toml\"\n\n\[\[corner\]\]\nname = \"ff_hot\"\nprocess = \"ff\"\nvdd = 1.62\ntemp = 125\nres = \"low\"\ncap = \"low\"\n"
    set no_cold [write_text [file join $scratch no_ss_cold.toml] $crossings]
    set twice [write_text [file join $scratch tt_twice.toml] "$crossings$good"]
    refuses "crossings file without ss_cold is refused" [list named_corners $no_cold {ss_cold}] "has no corner ss_cold"
    refuses "sweep on a crossings file without ss_cold is refused" [list apply {{path} {
        global crossings_file
        set saved $crossings_file
        set crossings_file $path
        set failed [catch {sweep_corners} message]
        set crossings_file $saved
        if {$failed} {
            error $message
        }
        return $message
    }} $no_cold] "no_ss_cold.toml has no corner ss_cold"
    refuses "crossing corner that is also a sign-off corner is refused" [list apply {{path} {
        global crossings_file crossing_corners
        set saved [list $crossings_file $crossing_corners]
        set crossings_file $path
        set crossing_corners {tt}
        set failed [catch {sweep_corners} message]
        lassign $saved crossings_file crossing_corners
        if {$failed} {
            error $message
        }
        return $message
    }} $twice] "corner tt is in both"

    # sweep logs
    set names {ron_4_0p25 r_4_0p51}
    set clean "Circuit: * device characterisation at tt\nron_4_0p25 = 2.7603872804e+02\nr_4_0p51 = 2.5411225977e+01\n"
    check "clean sweep log reads" [list apply {{text names} {
        set values [read_results $text $names]
        expr {[dict get $values r_4_0p51] == 25.411225977 ? "" : "read $values"}
    }} $clean $names]
    refuses "sweep log with an error is refused" [list read_results "${clean}Error: unknown subckt: x1\n" $names] "ngspice reported"
    refuses "sweep log without a result is refused" [list read_results [string map {"r_4_0p51 = 2.5411225977e+01\n" ""} $clean] $names] "r_4_0p51 is missing"
    refuses "sweep log with a garbled value is refused" [list read_results [string map {2.7603872804e+02 2.76o3e+02} $clean] $names] "not a positive number"
    refuses "sweep log with a negative value is refused" [list read_results [string map {2.7603872804e+02 -2.7603872804e+02} $clean] $names] "not a positive number"
    refuses "sweep log with a result twice is refused" [list read_results "${clean}r_4_0p51 = 2.5e+01\n" $names] "printed twice"

    # sweep on a kit that is not installed
    check "sweep on the kit nokit fails and writes no table" {
        set table [file join $scratch nokit.csv]
        set saved [array get env PDK]
        set env(PDK) nokit
        set status [catch {exec [info nameofexecutable] sizing/characterise.tcl $table 2>@1} message]
        unset env(PDK)
        array set env $saved
        if {!$status} {
            set problem "the sweep succeeded: $message"
        } elseif {[file exists $table]} {
            set problem "the sweep wrote $table"
        } elseif {![string match "*kit nokit is not installed*" $message]} {
            set problem "refused for another reason: $message"
        } else {
            set problem ""
        }
        set problem
    }

    # committed table
    check "completeness expects the wider units, the 2.85 um rows and ss_cold" {
        set keys [expected_keys $corners]
        set problems {}
        if {[llength $keys] != 192} {
            lappend problems "[llength $keys] rows"
        }
        foreach key [list \
                [list $resistor_model r tt 12 5.73 0.51 0.25] \
                [list $resistor_model r ss_cold 6 5.73 2 0.25] \
                [list $narrow_resistor_model r ff_cold 16 2.85 0.51 0.25] \
                [list $switch_model c_drain_off ss_cold 2 8 0.15 0.25]] {
            if {$key ni $keys} {
                lappend problems "no {$key}"
            }
        }
        if {[lsearch -glob $keys "$narrow_resistor_model r * * 2.85 1 *"] >= 0} {
            lappend problems "2.85 um rows at l = 1"
        }
        join $problems "; "
    }
    check "committed table reads and holds every row" [list read_and_complete $committed_table]
    refuses "missing table is refused" [list read_and_complete [file join $scratch none.csv]] "is missing"
    refuses "empty table is refused" [list read_and_complete [write_text [file join $scratch empty.csv] ""]] "does not begin"
    refuses "table without its generated line is refused" [list read_and_complete [garbled no_header {^# Generated by.*\n} ""]] "does not begin"
    refuses "table with renamed columns is refused" [list read_and_complete [garbled columns {^device,figure,} "device,kind,"]] "has columns"
    refuses "table with a short row is refused" [list read_and_complete [garbled short_row {,0\.25,276\.039,Ohm$} ",0.25,276.039"]] "fields"
    refuses "table with a garbled number is refused" [list read_and_complete [garbled bad_number {,276\.039,} ",276.0x9,"]] "not a number"
    refuses "table with a zero value is refused" [list read_and_complete [garbled zero {,276\.039,} ",0,"]] "not positive"
    refuses "table with a wrong unit is refused" [list read_and_complete [garbled unit {,(0\.638146),fF$} {,\1,F}]] "in 'F'"
    refuses "table with a repeated row is refused" [list read_and_complete [garbled repeated {^(sky130_fd_pr__nfet_01v8,r_on,tt,2,4,0\.15,0\.25,.*)$} "\\1\n\\1"]] "repeats"
    refuses "table missing a row is refused" [list read_and_complete [garbled missing_row {^sky130_fd_pr__res_high_po_5p73,r,ss_hot,5,5\.73,2,.*\n} ""]] "1 rows missing"
    refuses "table missing a 2.85 um row is refused" [list read_and_complete [garbled missing_narrow {^sky130_fd_pr__res_high_po_2p85,r,ss_cold,16,2\.85,0\.51,.*\n} ""]] "1 rows missing"
    refuses "table without ss_cold is refused" [list read_and_complete [garbled no_ss_cold {^[^,]*,[^,]*,ss_cold,.*\n} "" 48]] "48 rows missing"
    refuses "table with an extra corner is refused" [list read_and_complete [garbled extra {^(sky130_fd_pr__nfet_01v8,r_on),tt,(2,4,0\.15,0\.25,.*)$} "\\1,tt,\\2\n\\1,sf,\\2"]] "1 not expected"

    if {[catch {read_table $committed_table} table]} {
        result "hand calculations" "the committed table cannot be read: $table"
        return
    }

    # resistance against the res_high_po model
    set wide [list $resistor_model $resistor_width]
    set narrow [list $narrow_resistor_model $narrow_resistor_width]
    foreach {device corner_name fingers length} [list \
            $wide tt 4 0.51 $wide ss_hot 4 0.51 $wide ff_cold 4 0.51 $wide tt 3 2 \
            $wide ss_cold 4 0.51 $wide tt 12 0.51 $wide ss_hot 8 1 $wide ss_cold 10 2 \
            $narrow tt 16 0.51 $narrow ss_hot 2 0.51 $narrow ss_cold 8 0.51] {
        lassign $device model width
        set label "f$fingers l$length"
        if {$model ne $resistor_model} {
            set label "w$width $label"
        }
        check "unit resistance $label at $corner_name against head and body" [list apply {{table corner model width fingers length label} {
            global kit_root common_mode resistance_tolerance
            set measured [table_value $table $model r [dict get $corner name] $fingers $width $length $common_mode]
            set expected [hand_resistance $kit_root $corner $model $width $fingers $length]
            note "r $label [dict get $corner name]" $measured $expected
            compare $measured $expected $resistance_tolerance
        }} $table [corner_named $corners $corner_name] $model $width $fingers $length $label]
    }
    refuses "hand resistance at a width the device does not draw is refused" \
        [list hand_resistance $kit_root [corner_named $corners tt] $resistor_model $narrow_resistor_width 4 0.51] "has w = 5.73"

    # on-resistance against the square law
    set tt [corner_named $corners tt]
    foreach corner_name {tt ss_hot ss_cold} {
        check "on-resistance w4 at 0.25 V at $corner_name against the square law" [list apply {{table corner} {
            global kit_root scratch switch_model switch_fingers switch_length on_resistance_tolerance on_hand
            set name [dict get $corner name]
            lassign [operating_threshold $kit_root $corner 4 0.25 [file join $scratch threshold_$name]] threshold simulated_bin
            lassign [hand_on_resistance $kit_root $corner 4 0.25 $threshold] hand bin
            if {$bin ne $simulated_bin} {
                return "the hand calculation reads $bin, ngspice used $simulated_bin"
            }
            if {$name eq "tt"} {
                set on_hand $hand
            }
            set measured [table_value $table $switch_model r_on $name $switch_fingers 4 $switch_length 0.25]
            puts [format "    threshold %.4f V at %s from the operating point, card %s" $threshold $name $bin]
            note "r_on w4 0.25 V $name" $measured $hand
            compare $measured $hand $on_resistance_tolerance
        }} $table [corner_named $corners $corner_name]]
    }

    # drain capacitance against junctions and overlap
    foreach corner_name {tt ss_hot ss_cold} {
        check "off drain capacitance w4 at $corner_name against junctions and overlap" [list apply {{table corner} {
            global kit_root switch_model switch_fingers switch_length capacitance_tolerance capacitance_hand
            set name [dict get $corner name]
            set hand [hand_drain_capacitance $kit_root $corner 4 0.25]
            if {$name eq "tt"} {
                set capacitance_hand $hand
            }
            set measured [table_value $table $switch_model c_drain_off $name $switch_fingers 4 $switch_length 0.25]
            note "c_drain_off w4 $name" $measured $hand
            compare $measured $hand $capacitance_tolerance
        }} $table [corner_named $corners $corner_name]]
    }

    # each comparison bites just past its limit
    set resistance_hand [expr {[catch {hand_resistance $kit_root $tt $resistor_model $resistor_width 4 0.51} value] ? "" : $value}]
    foreach {kind hand tolerance} [list resistance $resistance_hand $resistance_tolerance \
            on-resistance $on_hand $on_resistance_tolerance capacitance $capacitance_hand $capacitance_tolerance] {
        foreach {label factor expect_pass} [list \
                "just above the limit" [expr {1 + $tolerance + 0.001}] 0 \
                "just below the limit" [expr {1 - $tolerance - 0.001}] 0 \
                "just inside the upper limit" [expr {1 + $tolerance - 0.001}] 1 \
                "just inside the lower limit" [expr {1 - $tolerance + 0.001}] 1] {
            set name "$kind comparison $label"
            if {$hand eq ""} {
                result $name "no hand value to compare with"
                continue
            }
            set problem [compare [expr {$hand * $factor}] $hand $tolerance]
            if {$expect_pass && $problem ne ""} {
                result $name "refused: $problem"
            } elseif {!$expect_pass && $problem eq ""} {
                result $name "accepted [expr {$hand * $factor}] against $hand"
            } else {
                result $name ""
            }
        }
    }

    # model files
    set nokit [file join $scratch nokit]
    refuses "resistance from the kit nokit is refused" [list hand_resistance $nokit $tt $resistor_model $resistor_width 4 0.51] "is missing"
    refuses "nfet card from the kit nokit is refused" [list nfet_card $nokit $tt 4 0.15 2] "is missing"
    check "garbled resistor model is refused" [list apply {{tt} {
        global kit_root scratch resistor_model resistor_width
        set copy [file join $scratch garbled_kit]
        file mkdir [file join $copy libs.tech]
        file copy [file join $kit_root libs.tech combined] [file join $copy libs.tech combined]
        set path [file join $copy libs.tech combined continuous models_resistors.spice]
        set file [open $path]
        set text [read $file]
        close $file
        write_text $path [string map {"rhead r0 rb rhead_model" "rtop r0 rb rhead_model"} $text]
        if {![catch {hand_resistance $copy $tt $resistor_model $resistor_width 4 0.51} message]} {
            return "accepted it: $message"
        }
        return [expr {[string match "*no element rhead*" $message] ? "" : "refused for another reason: $message"}]
    }} $tt]
    refuses "expression with an unknown name is refused" {evaluate {sw_unknown+1} {}} "not defined"
    refuses "expression with a command is refused" {evaluate {[exit 3]} {}} "cannot evaluate"
}

# MAIN

set scratch ""
set broken [catch {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit_root [file join $env(PDK_ROOT) [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]]
    set corners [sweep_corners]
    close [file tempfile scratch coire_characterisation]
    file delete $scratch
    file mkdir $scratch
    run_cases
} problem]
cd $root
if {$scratch ne ""} {
    file delete -force $scratch
}
if {$broken} {
    result "characterisation suite" $problem
}
puts DONE
exit [expr {$failed > 0}]
