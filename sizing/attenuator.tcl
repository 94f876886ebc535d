set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing characterise.tcl]
source [file join $root layout unit_resistor.tcl]
source [file join $root layout tap_switch.tcl]

# TARGETS AND ALLOWANCES
set limits_file signoff/attenuator.limits.toml
set default_table doc/device_table.csv
set default_output design/attenuator.tcl

set ratios {{17 12} {7 5}}      ;# whole-number stand-ins for the square root of 2
set states 8
set step_db 3.0
set full_scale 1.0              ;# V peak-to-peak differential
set switches_per_output 8

# The estimate leaves out the extracted wiring resistance and the on
# switch's channel, and its wiring figures are allowances for a layout that
# is not drawn, so the choice holds 25 % over the limit at ss_hot.
set bandwidth_margin 0.25
set margin_corner ss_hot

# The extracted 4 um tap switch reads 0.9 fF more drain capacitance than
# its device in the table at ss_hot (3.675 fF against 2.775 fF), most of it
# the met2 source bar over the drain. That overlap does not grow with the
# width, so every switch gets the same 0.9 fF.
set drain_wiring 0.9e-15
set bus_wiring 20e-15           ;# each output, about 100 um of met2 with fringe
set tap_wiring 5e-15            ;# each tap, string to switch source

set mismatch_seed 1
set mismatch_sets 200           ;# of the limit's sample count each
set mismatch_quantile 0.95

set ring_margin 0.265           ;# cell edge beyond the centre line of its ring
set guard_margin 2.53           ;# guard ring with deep n-well, each side
set row_limit 64                ;# units in one dummy-ended row

# LIMITS

# Corners with their params and the [[spec]] rows of a limits file, as
# {corners {name {params}} specs {name {fields}}}.
proc read_limits {path} {
    set corners {}
    foreach corner [read_corners $path] {
        dict set corners [dict get $corner name] $corner
    }

    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set tables {}
    set kind ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            lappend tables [list $kind {}]
            continue
        }
        if {[string index $line 0] eq "\["} {
            set kind ""
            continue
        }
        if {$kind eq ""} continue
        set fields [lindex $tables end 1]
        if {[regexp {^params\s*=\s*\{(.*)\}$} $line -> inner]} {
            set params {}
            foreach item [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $item -> key value]} {
                    error "unparsed params item in $path: $item"
                }
                dict set params $key $value
            }
            dict set fields params $params
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?|true|false)$} $line -> key value]} {
            dict set fields $key $value
        } else {
            error "unparsed line in $path: $line"
        }
        lset tables end 1 $fields
    }

    set specs {}
    foreach table $tables {
        lassign $table kind fields
        if {$kind eq "corner"} {
            set name [dict get $fields name]
            if {![dict exists $fields params]} {
                error "corner $name in $path has no params"
            }
            foreach key {catt rsource vcm} {
                if {![dict exists $fields params $key]} {
                    error "corner $name in $path has no $key"
                }
            }
            dict set corners $name params [dict get $fields params]
        } elseif {$kind eq "spec"} {
            if {![dict exists $fields name]} {
                error "a spec row in $path has no name"
            }
            dict set specs [dict get $fields name] $fields
        }
    }

    foreach {name key} {step_error max step_error_mismatch max step_error_mismatch samples bandwidth min area max} {
        if {![dict exists $specs $name $key]} {
            error "$path has no $key for the $name row"
        }
    }
    return [dict create corners $corners specs $specs]
}

# STRINGS

# Units from each tap to the middle of the string, state 0 first. Even
# states halve the string exactly, odd ones take q/p of the state before.
proc string_plan {ratio states} {
    lassign $ratio p q
    set half [expr {$p << (($states - 1) / 2)}]
    set remaining {}
    for {set state 0} {$state < $states} {incr state} {
        set even [expr {$state / 2}]
        if {$state % 2 == 0} {
            set units [expr {$half >> $even}]
        } else {
            set units [expr {($half * $q / $p) >> $even}]
        }
        lappend remaining $units
    }
    set taps {}
    foreach units $remaining {
        lappend taps [expr {$half - $units}]
    }
    return [dict create ratio $ratio half $half remaining $remaining taps $taps]
}

proc gain_db {units half} {
    return [expr {20 * log10(double($units) / $half)}]
}

# gain(k) - gain(k+1) - 3 dB for each step.
proc step_errors {remaining} {
    global step_db
    set errors {}
    foreach near [lrange $remaining 0 end-1] far [lrange $remaining 1 end] {
        lappend errors [expr {20 * log10(double($near) / $far) - $step_db}]
    }
    return $errors
}

proc largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no value to take the largest of"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc smallest {values} {
    if {[llength $values] == 0} {
        error "no value to take the smallest of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# KIT TERMS

proc read_text {path} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc match {pattern text what} {
    set found [regexp -inline -- $pattern $text]
    if {[llength $found] == 0} {
        error "cannot find $what in the kit's models"
    }
    return [lrange $found 1 end]
}

# Mismatch and parasitic capacitance terms of res_high_po. The scaling of
# each mismatch term with w and l is checked, not assumed.
proc kit_terms {files} {
    set global [read_text [lsearch -inline -glob $files */models_global.spice]]
    set resistors [read_text [lsearch -inline -glob $files */models_resistors.spice]]
    set capacitors [read_text [lsearch -inline -glob $files */models_capacitors.spice]]
    set number {([0-9.]+(?:[eE][-+]?[0-9]+)?)}

    set terms {}
    dict set terms head_mismatch [match "sw_mm_sky130_fd_pr__res_generic_po_head\\s*=\\s*$number" $global "the head mismatch"]
    dict set terms body_mismatch [match "sw_mm_sky130_fd_pr__res_high_po\\s*=\\s*$number" $global "the body mismatch"]

    set body [match {(?s)\.subckt\s+sky130_fd_pr__res_high_po\s(.*?)\.ends\s+sky130_fd_pr__res_high_po\M} $resistors "the res_high_po subcircuit"]
    match {rhead_ps\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*mult\)\)} \
        $body "a head mismatch scaled by 1/sqrt(w)"
    match {sw_sky130_fd_pr__res_high_po_rs\*\(1\+sw_mm_sky130_fd_pr__res_high_po\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*l\*mult\)\)} \
        $body "a body mismatch scaled by 1/sqrt(w l)"
    dict set terms length_offset [match "leff\\s*=\\s*\\{l\\s*\\+\\s*$number\\}" $body "the body's length offset"]

    set share 0.0
    set extension ""
    foreach end {xc0 xc1} {
        lassign [match "\\n$end\\s+\\S+\\s+b\\s+sky130_fd_pr__model__parasitic__cap_p2ps\\s+w\\s*=\\s*\\{weff\\}\\s+l\\s*=\\s*\\{l\\s*\\+\\s*$number\\}\\s+m\\s*=\\s*$number" \
            $body "the parasitic capacitor $end"] length part
        if {$extension ne "" && $length != $extension} {
            error "the two parasitic capacitors of res_high_po differ in length"
        }
        set extension $length
        set share [expr {$share + $part}]
    }
    dict set terms cap_extension $extension
    dict set terms cap_share $share

    set cap [match {(?s)\.subckt\s+sky130_fd_pr__model__parasitic__cap_p2ps\s(.*?)\.ends} $capacitors "the cap_p2ps subcircuit"]
    dict set terms cap_density [match "crpf_precision\\s*=\\s*$number" $cap "crpf_precision"]
    match {c\s*=\s*\{l\*w\*crpf_precision\*1e-12\*sw_fox_poly_cap\}} $cap "the cap_p2ps area term"

    set parameters [read_text [lsearch -inline -glob $files */parameters_cap_*.spice]]
    lassign [match "sw_fox_poly_cap\\s*=\\s*\\{$number\\s*\\+\\s*corner_factor\\s*\\*\\s*(-?$number)\\}" \
        $parameters "sw_fox_poly_cap"] base step
    # The decks run with corner_factor = 1
    dict set terms cap_factor [expr {$base + $step}]
    return $terms
}

# UNIT RESISTOR

# Head and body of one finger at a corner. The body is the slope of the
# one-finger rows over the body's effective length, the head the rest.
proc finger_parts {table terms corner length} {
    global resistor_model resistor_width resistor_lengths common_mode
    set short [tcl::mathfunc::min {*}$resistor_lengths]
    set long [tcl::mathfunc::max {*}$resistor_lengths]
    set low [table_value $table $resistor_model r $corner 1 $resistor_width $short $common_mode]
    set high [table_value $table $resistor_model r $corner 1 $resistor_width $long $common_mode]
    set slope [expr {($high - $low) / ($long - $short)}]
    set total [table_value $table $resistor_model r $corner 1 $resistor_width $length $common_mode]
    set body [expr {$slope * ($length + [dict get $terms length_offset])}]
    return [list [expr {$total - $body}] $body]
}

# Relative sigma of a unit of fingers in parallel.
proc unit_sigma {table terms fingers length} {
    global resistor_width
    lassign [finger_parts $table $terms tt $length] head body
    set head_sigma [expr {$head * [dict get $terms head_mismatch] / sqrt($resistor_width)}]
    set body_sigma [expr {$body * [dict get $terms body_mismatch] / sqrt($resistor_width * $length)}]
    return [expr {hypot($head_sigma, $body_sigma) / ($head + $body) / sqrt($fingers)}]
}

# Capacitance of a unit to the substrate, in F. The drawn width stands in
# for weff, which is within 0.2 % of it at every corner.
proc unit_capacitance {terms fingers length} {
    global resistor_width
    return [expr {$fingers * [dict get $terms cap_share] * $resistor_width \
        * ($length + [dict get $terms cap_extension]) * [dict get $terms cap_density] * 1e-12 \
        * [dict get $terms cap_factor]}]
}

# MISMATCH

# Sigma of each step in dB for a relative unit sigma, to first order. A
# state spans n = 2 m units, and the step from n1 to n2 units varies by
# 20/ln(10) sigma sqrt(1/n2 - 1/n1).
proc step_sigmas {remaining sigma} {
    set sigmas {}
    foreach near [lrange $remaining 0 end-1] far [lrange $remaining 1 end] {
        lappend sigmas [expr {20 / log(10) * $sigma * sqrt(1.0 / (2 * $far) - 1.0 / (2 * $near))}]
    }
    return $sigmas
}

proc normal {} {
    return [expr {sqrt(-2 * log(1 - rand())) * cos(6.283185307179586 * rand())}]
}

# For each sample, the sum of unit normal draws over the span of each
# state. A state's span is then 2 m + sigma times its sum in units, for any
# unit sigma, so one set of draws serves every unit.
proc span_draws {plan count seed} {
    set half [dict get $plan half]
    set taps [dict get $plan taps]
    set states [llength $taps]

    # innermost state whose span holds each unit
    set owners {}
    for {set unit 0} {$unit < 2 * $half} {incr unit} {
        set distance [expr {min($unit, 2 * $half - 1 - $unit)}]
        set owner 0
        foreach tap $taps {
            if {$distance >= $tap} {
                set owner [lsearch -exact $taps $tap]
            }
        }
        lappend owners $owner
    }

    expr {srand($seed)}
    set draws {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set rings [lrepeat $states 0.0]
        foreach owner $owners {
            lset rings $owner [expr {[lindex $rings $owner] + [normal]}]
        }
        set sums {}
        set total 0.0
        foreach ring [lreverse $rings] {
            set total [expr {$total + $ring}]
            lappend sums $total
        }
        lappend draws [lreverse $sums]
    }
    return $draws
}

# Step sigmas of the draws, and the mean and the quantile of the worst
# step error over each set of samples.
proc mismatch_statistics {plan draws sigma samples quantile} {
    set remaining [dict get $plan remaining]
    set steps [expr {[llength $remaining] - 1}]
    set sums [lrepeat $steps 0.0]
    set squares [lrepeat $steps 0.0]
    set worsts {}
    set worst 0.0
    set index 0
    foreach sums_of_sample $draws {
        set spans {}
        foreach units $remaining sum $sums_of_sample {
            lappend spans [expr {2 * $units + $sigma * $sum}]
        }
        set errors [step_errors $spans]
        for {set step 0} {$step < $steps} {incr step} {
            set value [lindex $errors $step]
            lset sums $step [expr {[lindex $sums $step] + $value}]
            lset squares $step [expr {[lindex $squares $step] + $value * $value}]
        }
        set worst [expr {max($worst, [largest_magnitude $errors])}]
        if {[incr index] % $samples == 0} {
            lappend worsts $worst
            set worst 0.0
        }
    }
    set count [llength $draws]
    if {[llength $worsts] == 0 || $count % $samples != 0} {
        error "$count draws do not make whole sets of $samples"
    }
    set sigmas {}
    foreach sum $sums square $squares {
        set mean [expr {$sum / $count}]
        lappend sigmas [expr {sqrt(max(0, ($square - $count * $mean * $mean) / ($count - 1)))}]
    }
    set mean [expr {[tcl::mathop::+ {*}$worsts] / [llength $worsts]}]
    return [dict create sigmas $sigmas mean $mean quantile [quantile $worsts $quantile]]
}

# The value that a fraction of the values do not exceed, by rank.
proc quantile {values fraction} {
    if {[llength $values] == 0} {
        error "no value to take a quantile of"
    }
    set sorted [lsort -real $values]
    set rank [expr {max(0, min([llength $sorted] - 1, int(ceil($fraction * [llength $sorted])) - 1))}]
    return [lindex $sorted $rank]
}

# BANDWIDTH

# Linear interpolation between the table's voltages.
proc on_resistance {table corner width voltage} {
    global switch_model switch_fingers switch_length switch_voltages
    set voltages [lsort -real $switch_voltages]
    if {$voltage < [lindex $voltages 0] - 1e-9 || $voltage > [lindex $voltages end] + 1e-9} {
        error "$voltage V is outside the table's [lindex $voltages 0] V to [lindex $voltages end] V"
    }
    foreach low [lrange $voltages 0 end-1] high [lrange $voltages 1 end] {
        if {$voltage <= $high + 1e-9} break
    }
    set at_low [table_value $table $switch_model r_on $corner $switch_fingers $width $switch_length $low]
    set at_high [table_value $table $switch_model r_on $corner $switch_fingers $width $switch_length $high]
    set fraction [expr {min(1.0, max(0.0, ($voltage - $low) / ($high - $low)))}]
    return [expr {$at_low + $fraction * ($at_high - $at_low)}]
}

# First-moment (Elmore) time constant at one output in the differential
# half circuit, where the middle of the string is at ground. Each node is
# rsource plus its units from the input, and a node's capacitance counts
# with the resistance it shares with the tap.
proc state_bandwidth {plan state unit_r rsource r_switch unit_c tap_c load_c} {
    set half [dict get $plan half]
    set taps [dict get $plan taps]
    set tap [lindex $taps $state]
    set total [expr {$rsource + $half * $unit_r}]
    set at_tap [expr {$rsource + $tap * $unit_r}]
    set thevenin [expr {$at_tap * ($total - $at_tap) / $total}]

    set tau [expr {($thevenin + $r_switch) * $load_c}]
    for {set node 0} {$node < $half} {incr node} {
        set capacitance [expr {$node == 0 ? $unit_c / 2 : $unit_c}]
        if {$node in $taps} {
            set capacitance [expr {$capacitance + $tap_c}]
        }
        set position [expr {$rsource + $node * $unit_r}]
        set shared [expr {min($position, $at_tap) * ($total - max($position, $at_tap)) / $total}]
        set tau [expr {$tau + $capacitance * $shared}]
    }
    return [dict create mhz [expr {1e-6 / (2 * acos(-1) * $tau)}] thevenin $thevenin r_switch $r_switch load $load_c]
}

# Every state at one corner, with the switch at the common mode or at the
# top of the tap's swing.
proc corner_bandwidths {plan table terms corner params fingers length width swing} {
    global resistor_model resistor_width common_mode switch_model switch_fingers switch_length off_voltage
    global drain_wiring bus_wiring tap_wiring switches_per_output full_scale
    set unit_r [table_value $table $resistor_model r $corner $fingers $resistor_width $length $common_mode]
    set drain [expr {1e-15 * [table_value $table $switch_model c_drain_off $corner $switch_fingers $width $switch_length $off_voltage]}]
    set load_c [expr {[dict get $params catt] + $switches_per_output * ($drain + $drain_wiring) + $bus_wiring}]
    # The two outer sources hold twice the shared drain's diffusion, so the
    # source side is taken as twice the drain, which errs high on overlap.
    set tap_c [expr {2 * $drain + $tap_wiring}]
    set unit_c [unit_capacitance $terms $fingers $length]
    set vcm [dict get $params vcm]

    set results {}
    foreach remaining [dict get $plan remaining] state [lsearch -all [dict get $plan remaining] *] {
        set voltage $vcm
        if {$swing} {
            set voltage [expr {$vcm + $full_scale / 4 * $remaining / [dict get $plan half]}]
        }
        set r_switch [on_resistance $table $corner $width $voltage]
        set result [state_bandwidth $plan $state $unit_r [dict get $params rsource] $r_switch $unit_c $tap_c $load_c]
        dict set result voltage $voltage
        lappend results $result
    }
    return $results
}

proc worst_bandwidth {results} {
    set values {}
    foreach result $results {
        lappend values [dict get $result mhz]
    }
    return [smallest $values]
}

# AREA

# The string folded into dummy-ended rows of at most row_limit units, the
# switches in rows below it, all inside one deep n-well guard ring, with
# the fold that gives the least area. Routing and the decoder are not
# counted.
proc block_area {plan fingers length width} {
    global ring_margin guard_margin row_limit switch_length switches_per_output
    set resistor [coire::unit_resistor_geometry [dict create fingers $fingers length $length]]
    set resistor_pitch [expr {2 * [dict get $resistor ring_x]}]
    set resistor_height [expr {2 * ([dict get $resistor ring_y] + $ring_margin)}]
    set switch [coire::tap_switch_geometry [dict create width $width length $switch_length]]
    set switch_pitch [expr {2 * [dict get $switch ring_x]}]
    set switch_height [expr {2 * ([dict get $switch ring_y] + $ring_margin)}]

    set units [expr {2 * [dict get $plan half]}]
    set switches [expr {2 * $switches_per_output}]
    set best ""
    for {set rows 1} {$rows <= $units} {incr rows} {
        set per_row [expr {($units + $rows - 1) / $rows}]
        if {$per_row > $row_limit} continue
        set row_width [expr {($per_row + 2) * $resistor_pitch + 2 * $ring_margin}]
        set switch_row [expr {max(1, int(($row_width - 2 * $ring_margin) / $switch_pitch))}]
        set switch_rows [expr {($switches + $switch_row - 1) / $switch_row}]
        set height [expr {$rows * $resistor_height + $switch_rows * $switch_height}]
        set area [expr {($row_width + 2 * $guard_margin) * ($height + 2 * $guard_margin)}]
        if {$best eq "" || $area < [dict get $best area]} {
            set best [dict create area $area rows $rows per_row $per_row width $row_width height $height]
        }
    }
    return $best
}

# CHOICE

proc bandwidth_targets {corner_names limit} {
    global margin_corner bandwidth_margin
    if {$margin_corner ni $corner_names} {
        error "the limits have no corner $margin_corner"
    }
    set targets {}
    foreach name $corner_names {
        dict set targets $name [expr {$name eq $margin_corner ? $limit * (1 + $bandwidth_margin) : $limit}]
    }
    return $targets
}

# Returns the reasons a candidate fails, or "" when it meets every target.
proc shortfalls {figures targets} {
    set reasons {}
    if {[dict get $figures step_error] > [dict get $targets step_error]} {
        lappend reasons [format "step error %.4f dB over %g dB" [dict get $figures step_error] [dict get $targets step_error]]
    }
    if {[dict get $figures step_error_mismatch] > [dict get $targets step_error_mismatch]} {
        lappend reasons [format "step error with mismatch %.4f dB over %g dB" \
            [dict get $figures step_error_mismatch] [dict get $targets step_error_mismatch]]
    }
    dict for {corner bandwidth} [dict get $figures bandwidth] {
        set needed [dict get $targets bandwidth $corner]
        if {$bandwidth < $needed} {
            lappend reasons [format "bandwidth %.1f MHz under %g MHz at %s" $bandwidth $needed $corner]
        }
    }
    return [join $reasons ", "]
}

# The candidate of least area among those with no shortfall, first found on a tie.
proc least_area {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate shortfall] ne ""} continue
        if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    return $best
}

# SIZES FILE

proc write_sizes {path lines} {
    set partial $path.partial
    set file [open $partial w]
    puts $file [join $lines \n]
    close $file
    file rename -force $partial $path
}

# A path inside the repository relative to its root, otherwise its name alone.
proc relative {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

proc table_commit {path} {
    set file [open $path]
    set first [gets $file]
    close $file
    if {![regexp {at commit ([0-9a-f]+(?:-dirty)?)\.} $first -> commit]} {
        error "$path names no commit"
    }
    return $commit
}

# MAIN

proc options {arguments} {
    global default_table default_output limits_file
    set settings [dict create -table $default_table -output $default_output -limits $limits_file -bandwidth ""]
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh sizing/attenuator.tcl ?-table CSV? ?-output TCL? ?-limits TOML? ?-bandwidth MHz?"
    }
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "unknown option $name"
        }
        dict set settings $name $value
    }
    set bandwidth [dict get $settings -bandwidth]
    if {$bandwidth ne "" && (![string is double -strict $bandwidth] || !($bandwidth > 0))} {
        error "-bandwidth $bandwidth is not a positive number of MHz"
    }
    return $settings
}

proc main {arguments} {
    global root env ratios states mismatch_seed mismatch_sets mismatch_quantile margin_corner
    global resistor_fingers resistor_lengths switch_widths switch_length resistor_model resistor_width common_mode
    global drain_wiring bus_wiring tap_wiring ring_margin switches_per_output
    set settings [options $arguments]
    foreach {name variable} {-table table_path -output output -limits limits_path} {
        set given [dict get $settings $name]
        set $variable [expr {[dict get [options {}] $name] eq $given ? [file join $root $given] : [file normalize $given]}]
    }
    cd $root
    set start [clock milliseconds]

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    set kit_root [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $kit_root]} {
        error "kit $kit is not installed under $env(PDK_ROOT)"
    }

    set limits [read_limits $limits_path]
    set specs [dict get $limits specs]
    set corners [dict get $limits corners]
    set samples [dict get $specs step_error_mismatch samples]
    set table [read_table $table_path]
    set terms {}
    dict for {name corner} $corners {
        dict set terms $name [kit_terms [model_files $kit_root $corner]]
    }

    set limit [dict get $specs bandwidth min]
    if {[dict get $settings -bandwidth] ne ""} {
        set limit [dict get $settings -bandwidth]
    }
    set targets [dict create step_error [dict get $specs step_error max] \
        step_error_mismatch [dict get $specs step_error_mismatch max] \
        bandwidth [bandwidth_targets [dict keys $corners] $limit]]

    # STRINGS
    set report {}
    lappend report "STRINGS"
    set plans {}
    foreach ratio $ratios {
        set plan [string_plan $ratio $states]
        lappend plans $plan
        lappend report "" [format "%d/%d, %d units a half, taps at %s units from each end" \
            {*}$ratio [dict get $plan half] [join [dict get $plan taps] ", "]]
        lappend report [format "%-6s %5s %5s %9s %9s %10s" string state tap gain_db step_db error_db]
        set errors [step_errors [dict get $plan remaining]]
        foreach units [dict get $plan remaining] tap [dict get $plan taps] state [lsearch -all [dict get $plan taps] *] {
            set gain [gain_db $units [dict get $plan half]]
            if {$state == 0} {
                lappend report [format "%-6s %5d %5d %9.4f %9s %10s" [join $ratio /] $state $tap $gain - -]
            } else {
                lappend report [format "%-6s %5d %5d %9.4f %9.4f %+10.4f" [join $ratio /] $state $tap $gain \
                    [expr {$previous - $gain}] [lindex $errors [expr {$state - 1}]]]
            }
            set previous $gain
        }
    }
    lappend report "" "Gains are at the input pins. rsource scales every state alike, so the steps do not see it."

    # UNITS
    lappend report "" "UNIT RESISTOR (res_high_po_5p73 fingers in parallel, mismatch from the kit's head and body terms)"
    lappend report [format "%7s %7s %8s %8s %8s %8s %9s %8s" fingers length_um r_tt r_ss_hot head_tt sigma_pct c_unit_fF area_um2]
    foreach fingers $resistor_fingers {
        foreach length $resistor_lengths {
            set sigma [unit_sigma $table [dict get $terms tt] $fingers $length]
            dict set sigmas $fingers $length $sigma
            lassign [finger_parts $table [dict get $terms tt] tt $length] head body
            set geometry [coire::unit_resistor_geometry [dict create fingers $fingers length $length]]
            lappend report [format "%7d %7g %8.2f %8.2f %7.1f%% %8.3f %9.3f %8.2f" $fingers $length \
                [table_value $table $resistor_model r tt $fingers $resistor_width $length $common_mode] \
                [table_value $table $resistor_model r $margin_corner $fingers $resistor_width $length $common_mode] \
                [expr {100 * $head / ($head + $body)}] [expr {100 * $sigma}] \
                [expr {1e15 * [unit_capacitance [dict get $terms tt] $fingers $length]}] \
                [expr {4 * [dict get $geometry ring_x] * ([dict get $geometry ring_y] + $ring_margin)}]]
        }
    }
    lappend report "The unit's capacitance is estimated from the parasitic cap_p2ps terms of the kit's res_high_po\
        model ([format %g [dict get $terms tt cap_share]] x w x (l + [dict get $terms tt cap_extension] um) at\
        [format %g [expr {1e3 * [dict get $terms tt cap_density]}]] fF/um2 a finger), scaled by the corner's\
        sw_fox_poly_cap ([join [lmap {name value} $terms {format "%s %g" $name [dict get $value cap_factor]}] ", "])."

    # CANDIDATES
    set candidates {}
    foreach plan $plans {
        set draws [span_draws $plan [expr {$mismatch_sets * $samples}] $mismatch_seed]
        set nominal [largest_magnitude [step_errors [dict get $plan remaining]]]
        foreach fingers $resistor_fingers {
            foreach length $resistor_lengths {
                set sigma [dict get $sigmas $fingers $length]
                set statistics [mismatch_statistics $plan $draws $sigma $samples $mismatch_quantile]
                foreach width $switch_widths {
                    set bandwidth {}
                    dict for {name corner} $corners {
                        dict set bandwidth $name [worst_bandwidth [corner_bandwidths $plan $table [dict get $terms $name] \
                            $name [dict get $corner params] $fingers $length $width 1]]
                    }
                    set figures [dict create step_error $nominal step_error_mismatch [dict get $statistics quantile] \
                        bandwidth $bandwidth]
                    set area [block_area $plan $fingers $length $width]
                    lappend candidates [dict create plan $plan fingers $fingers length $length width $width \
                        sigma $sigma statistics $statistics figures $figures area [dict get $area area] \
                        fold $area shortfall [shortfalls $figures $targets]]
                }
            }
        }
    }

    set chosen [least_area $candidates]
    if {$chosen eq ""} {
        set bandwidth 0.0
        set step_error ""
        foreach candidate $candidates {
            set bandwidth [expr {max($bandwidth, [dict get $candidate figures bandwidth $margin_corner])}]
            set value [dict get $candidate figures step_error_mismatch]
            set step_error [expr {$step_error eq "" ? $value : min($step_error, $value)}]
        }
        error [format "no choice meets the targets. The best bandwidth at %s is %.1f MHz against %g MHz\
            needed, and the best step error with mismatch %.4f dB against %g dB." $margin_corner $bandwidth \
            [dict get $targets bandwidth $margin_corner] $step_error [dict get $targets step_error_mismatch]]
    }

    lappend report "" "CANDIDATES (the narrowest switch that meets every target for each string and unit)"
    lappend report [format "%-6s %7s %9s %9s %9s %10s %9s %10s %9s" string fingers length_um switch_um \
        step_db worst30_db p95_db bw_$margin_corner area_um2]
    foreach plan $plans {
        foreach fingers $resistor_fingers {
            foreach length $resistor_lengths {
                set found ""
                foreach candidate $candidates {
                    if {[dict get $candidate plan] eq $plan && [dict get $candidate fingers] == $fingers
                            && [dict get $candidate length] == $length} {
                        set found $candidate
                        if {[dict get $candidate shortfall] eq ""} break
                    }
                }
                set statistics [dict get $found statistics]
                set met [expr {[dict get $found shortfall] eq ""}]
                lappend report [format "%-6s %7d %9g %9s %9.4f %10.4f %9.4f %10.1f %9s" [join [dict get $plan ratio] /] \
                    $fingers $length [expr {$met ? [dict get $found width] : "none"}] \
                    [dict get $found figures step_error] [dict get $statistics mean] [dict get $statistics quantile] \
                    [dict get $found figures bandwidth $margin_corner] \
                    [expr {$met ? [format %.0f [dict get $found area]] : "-"}]]
            }
        }
    }
    lappend report [format "worst30_db is the mean over %d sets of %d samples of the worst step error in a set,\
        p95_db its %g %% point, drawn with seed %d. bw is the least bandwidth over the states at the top of\
        each tap's swing with the widest switch when none meets it." $mismatch_sets $samples \
        [expr {100 * $mismatch_quantile}] $mismatch_seed]

    # MISMATCH OF THE CHOICE
    set plan [dict get $chosen plan]
    set sigma [dict get $chosen sigma]
    set statistics [dict get $chosen statistics]
    set analytic [step_sigmas [dict get $plan remaining] $sigma]
    lappend report "" [format "STEP MISMATCH (%s string, %d-finger unit at %g um, sigma %.3f %%)" \
        [join [dict get $plan ratio] /] [dict get $chosen fingers] [dict get $chosen length] [expr {100 * $sigma}]]
    lappend report [format "%5s %11s %13s %13s" step nominal_db sigma_mc_db sigma_hand_db]
    foreach error [step_errors [dict get $plan remaining]] mc [dict get $statistics sigmas] hand $analytic \
            step [lsearch -all $analytic *] {
        lappend report [format "%2d-%-2d %+11.4f %13.5f %13.5f" $step [expr {$step + 1}] $error $mc $hand]
    }

    # BANDWIDTH OF THE CHOICE
    lappend report "" [format "BANDWIDTH (switch %g um, catt %g fF, rsource %g Ohm, %d drains of %g fF wiring\
        each and %g fF of bus on each output, %g fF of wiring at each tap)" [dict get $chosen width] \
        [expr {1e15 * [dict get $corners tt params catt]}] [dict get $corners tt params rsource] \
        $switches_per_output [expr {1e15 * $drain_wiring}] [expr {1e15 * $bus_wiring}] [expr {1e15 * $tap_wiring}]]
    lappend report [format "%-8s %5s %5s %9s %9s %8s %8s %9s %9s %8s" corner state tap r_th_ohm load_fF \
        v_top r_cm r_top bw_cm_mhz bw_mhz]
    set worst {}
    dict for {name corner} $corners {
        set at_cm [corner_bandwidths $plan $table [dict get $terms $name] $name [dict get $corner params] \
            [dict get $chosen fingers] [dict get $chosen length] [dict get $chosen width] 0]
        set at_top [corner_bandwidths $plan $table [dict get $terms $name] $name [dict get $corner params] \
            [dict get $chosen fingers] [dict get $chosen length] [dict get $chosen width] 1]
        foreach cm $at_cm top $at_top tap [dict get $plan taps] state [lsearch -all [dict get $plan taps] *] {
            lappend report [format "%-8s %5d %5d %9.1f %9.2f %8.3f %8.1f %9.1f %9.1f %8.1f" $name $state $tap \
                [dict get $top thevenin] [expr {1e15 * [dict get $top load]}] [dict get $top voltage] \
                [dict get $cm r_switch] [dict get $top r_switch] [dict get $cm mhz] [dict get $top mhz]]
        }
        dict set worst $name [dict create cm [worst_bandwidth $at_cm] top [worst_bandwidth $at_top]]
    }
    lappend report "r_th is the tap's Thevenin resistance in the differential half circuit, whose middle is at\
        ground. The switch is read at the common mode (cm) and at the top of the tap's swing, and the\
        bandwidth is 1/(2 pi tau) for the first-moment tau at the output, which counts the string and the\
        switch sources with the resistance they share with the tap."

    # CHOICE
    set fold [dict get $chosen fold]
    set figures [dict get $chosen figures]
    lappend report "" "CHOICE (least area that meets every target)"
    lappend report [format "%-40s %s" "string" [format "%s, %d units a half, taps %s" \
        [join [dict get $plan ratio] /] [dict get $plan half] [join [dict get $plan taps] ", "]]]
    lappend report [format "%-40s %d res_high_po_5p73 %s, l = %g um, %.2f Ohm at tt" "unit" \
        [dict get $chosen fingers] [expr {[dict get $chosen fingers] == 1 ? "finger" : "fingers in parallel"}] [dict get $chosen length] \
        [table_value $table $resistor_model r tt [dict get $chosen fingers] $resistor_width [dict get $chosen length] $common_mode]]
    lappend report [format "%-40s nfet_01v8, w = %g um in two fingers, l = %g um" "tap switch" [dict get $chosen width] $switch_length]
    lappend report [format "%-40s %.4f dB (limit %g dB)" "step error" [dict get $figures step_error] [dict get $targets step_error]]
    lappend report [format "%-40s %.4f dB mean, %.4f dB at %g %% (limit %g dB)" "step error, worst of $samples samples" \
        [dict get $statistics mean] [dict get $statistics quantile] [expr {100 * $mismatch_quantile}] [dict get $targets step_error_mismatch]]
    dict for {name values} $worst {
        lappend report [format "%-40s %.1f MHz at the swing's top, %.1f MHz at the common mode (needs %g MHz)" \
            "least bandwidth at $name" [dict get $values top] [dict get $values cm] [dict get $targets bandwidth $name]]
    }
    lappend report [format "%-40s %.0f um2 (%d rows of %d units, %.1f um x %.1f um inside the ring, stretch %g um2)" \
        "area estimate" [dict get $chosen area] [dict get $fold rows] [dict get $fold per_row] \
        [dict get $fold width] [dict get $fold height] [dict get $specs area max]]

    # Nothing is written before every figure is in hand
    set commit [revision]
    set command "tclsh sizing/attenuator.tcl"
    foreach {name path} [list -table $table_path -limits $limits_path] {
        if {[lsearch -exact $arguments $name] >= 0} {
            append command " $name [relative $path]"
        }
    }
    if {[dict get $settings -bandwidth] ne ""} {
        append command " -bandwidth [dict get $settings -bandwidth]"
    }
    if {$command eq "tclsh sizing/attenuator.tcl"} {
        append command " (make size-attenuator)"
    }
    set bandwidths {}
    dict for {name values} $worst {
        lappend bandwidths $name [format %.1f [dict get $values top]]
    }
    set sizes [list \
        ratio [dict get $plan ratio] \
        half_units [dict get $plan half] \
        taps [dict get $plan taps] \
        unit_resistor [list fingers [dict get $chosen fingers] length [dict get $chosen length]] \
        tap_switch [list width [dict get $chosen width] length $switch_length] \
        estimates [list step_error_db [format %.4f [dict get $figures step_error]] \
            step_error_mismatch_db [format %.4f [dict get $statistics quantile]] \
            bandwidth_mhz $bandwidths area_um2 [format %.0f [dict get $chosen area]]]]
    set lines [list \
        "# Generated by $command at commit $commit. Do not edit it, run the command again." \
        "# Sized from [relative $table_path] (made at commit [table_commit $table_path]) and [relative $limits_path]." \
        "set attenuator \{"]
    foreach {key value} $sizes {
        lappend lines "    $key [list $value]"
    }
    lappend lines "\}"
    write_sizes $output $lines

    puts [join $report \n]
    puts ""
    puts [format "wrote %s in %.1f s" [relative $output] [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "size-attenuator: $message"
        exit 1
    }
}
