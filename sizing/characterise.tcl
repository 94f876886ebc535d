set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing revision.tcl]

# SWEEP
set limits_file signoff/primitives.limits.toml
set crossings_file signoff/ladder_crossings.toml
set crossing_corners {ss_cold}
set run_folder build/characterise
set default_table doc/device_table.csv

set switch_model sky130_fd_pr__nfet_01v8
set switch_fingers 2
set switch_length 0.15
set switch_widths {1 2 4 8}
set switch_voltages {0.25 0.4 0.5}
set off_voltage 0.25
set probe_current 1e-6      ;# into the switch drain
set probe_frequency 1e6

set resistor_model sky130_fd_pr__res_high_po_5p73
set resistor_width 5.73
set resistor_fingers {1 2 3 4 5 6 8 10 12}
set resistor_lengths {0.51 1 2}

# The sizing scripts read the unit through the names above, so the narrower
# device is kept under names of its own and only enters the table.
set narrow_resistor_model sky130_fd_pr__res_high_po_2p85
set narrow_resistor_width 2.85
set narrow_resistor_fingers {2 4 8 12 16}
set narrow_resistor_lengths {0.51}
set common_mode 0.25
set resistor_current 100e-6 ;# as in the resistor bench

set columns {device figure corner fingers width_um length_um voltage_v value unit}
set units {r_on Ohm c_drain_off fF r Ohm}

# CORNERS

# Reads the [[corner]] tables of a limits file as a list of dicts. Only the
# plain keys are kept; the inline params table is not needed here.
proc read_corners {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
            continue
        }
        if {!$inside} continue
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> key value]} {
            dict set corner $key $value
        } elseif {![regexp {^params\s*=\s*\{.*\}$} $line]} {
            error "unparsed corner line in $path: $line"
        }
    }
    if {$inside} {
        lappend corners $corner
    }

    if {[llength $corners] == 0} {
        error "$path defines no corner"
    }
    set checked {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
        foreach key {res cap} {
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {$value ni {typ low high}} {
                error "corner [dict get $corner name] has $key = $value"
            }
            dict set corner $key $value
        }
        lappend checked $corner
    }
    return $checked
}

# The corners of a file that are named, in the order named.
proc named_corners {path names} {
    set corners [read_corners $path]
    set found {}
    foreach name $names {
        set index [lsearch -exact [lmap corner $corners {dict get $corner name}] $name]
        if {$index < 0} {
            error "$path has no corner $name"
        }
        lappend found [lindex $corners $index]
    }
    return $found
}

# The sign-off corners, then the crossings that the table also carries.
proc sweep_corners {} {
    global limits_file crossings_file crossing_corners
    set corners [read_corners $limits_file]
    set names [lmap corner $corners {dict get $corner name}]
    foreach corner [named_corners $crossings_file $crossing_corners] {
        if {[dict get $corner name] in $names} {
            error "corner [dict get $corner name] is in both $limits_file and $crossings_file"
        }
        lappend corners $corner
    }
    return $corners
}

# The model cards of the kit's combined set, in the order of its library
# sections, with the passive corner of the corner table in place of nominal.
proc model_files {kit_root corner} {
    set process [dict get $corner process]
    set res [string map {typ nom} [dict get $corner res]]
    set cap [string map {typ nom} [dict get $corner cap]]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set combined [file join $kit_root libs.tech combined]

    set files {}
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $name.spice]
    }
    lappend files [file join $combined corners $process.spice]
    lappend files [file join $combined corners $process specialized_cells.spice]
    lappend files [file join $combined rescap $rescap.spice]
    lappend files [file join $combined rescap ${rescap}__lin.spice]
    foreach path $files {
        if {![file isfile $path]} {
            error "model file $path is missing"
        }
    }
    return $files
}

# ROWS

# Each row is {device figure fingers width length voltage}, with a vector
# name for the deck.
proc tag {args} {
    return [string map {. p} [join $args _]]
}

proc switch_rows {} {
    global switch_model switch_fingers switch_length switch_widths switch_voltages off_voltage
    set rows {}
    foreach width $switch_widths {
        foreach voltage $switch_voltages {
            lappend rows [tag ron $width $voltage] \
                [list $switch_model r_on $switch_fingers $width $switch_length $voltage]
        }
        lappend rows [tag cd $width] \
            [list $switch_model c_drain_off $switch_fingers $width $switch_length $off_voltage]
    }
    return $rows
}

proc resistor_rows {} {
    global resistor_model resistor_width resistor_fingers resistor_lengths common_mode
    global narrow_resistor_model narrow_resistor_width narrow_resistor_fingers narrow_resistor_lengths
    set rows {}
    foreach fingers $resistor_fingers {
        foreach length $resistor_lengths {
            lappend rows [tag r $fingers $length] \
                [list $resistor_model r $fingers $resistor_width $length $common_mode]
        }
    }
    foreach fingers $narrow_resistor_fingers {
        foreach length $narrow_resistor_lengths {
            lappend rows [tag rn $fingers $length] \
                [list $narrow_resistor_model r $fingers $narrow_resistor_width $length $common_mode]
        }
    }
    return $rows
}

# DECK

# Drain and source areas and perimeters as the kit's nfet_01v8 symbol
# computes them, which shares the drain between two fingers.
proc diffusion {width fingers} {
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g" \
        [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}] \
        [expr {0.29 / $width}] [expr {0.29 / $width}]]
}

# The title, models, temperature and vdd of a deck at one corner.
proc header {title corner files} {
    set lines [list "* $title at [dict get $corner name]"]
    lappend lines ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach path $files {
        lappend lines ".include \"$path\""
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ""
    return $lines
}

proc deck {corner files} {
    global switch_model switch_length switch_fingers probe_current probe_frequency
    global resistor_current common_mode

    set lines [header "device characterisation" $corner $files]

    set ac_prints {}
    set op_prints {}
    lappend lines "* TAP SWITCH" "vgon gon 0 {vdd}" "vgoff goff 0 0"
    foreach {name row} [switch_rows] {
        lassign $row model figure fingers width length voltage
        set device "$model L=$switch_length W=$width nf=$switch_fingers [diffusion $width $switch_fingers] sa=0 sb=0 sd=0"
        if {$figure eq "r_on"} {
            lappend lines "x$name d$name gon s$name 0 $device" \
                "vs$name s$name 0 $voltage" "i$name 0 d$name $probe_current"
            lappend op_prints "let $name = (v(d$name) - v(s$name)) / $probe_current" "print $name"
        } else {
            lappend lines "x$name d$name goff s$name 0 $device" \
                "vd$name d$name 0 dc $voltage ac 1" "vs$name s$name 0 $voltage"
            lappend ac_prints "let $name = -imag(i(vd$name)) / (2 * pi * $probe_frequency) * 1e15" "print $name"
        }
    }

    # One instance for each finger, because ngspice does not carry m of an
    # instance through the kit's two levels of resistor subcircuit.
    lappend lines "" "* UNIT RESISTOR" "vcm rb 0 $common_mode"
    foreach {name row} [resistor_rows] {
        lassign $row model figure fingers width length
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend lines "x${name}_$finger ra$name rb 0 $model L=$length"
        }
        lappend lines "i$name 0 ra$name $resistor_current"
        lappend op_prints "let $name = (v(ra$name) - v(rb)) / $resistor_current" "print $name"
    }

    lappend lines "" ".control" "set num_threads=1" "op" {*}$op_prints \
        "ac lin 1 $probe_frequency $probe_frequency" {*}$ac_prints "quit 0" ".endc" ".end"
    return [join $lines \n]\n
}

# RESULTS

proc log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M(?!\s*=)} $line]
                || [regexp {simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Returns a dict of vector name and value for the expected names, or stops
# when the log holds an error, a name twice or not at all, or a value that
# is not a positive number.
proc read_results {text names} {
    set errors [log_errors $text]
    if {[llength $errors] > 0} {
        error "ngspice reported: [join [lrange $errors 0 2] {; }]"
    }
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)\s*$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            error "$name = $value is not a positive number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is missing from the log"
        }
    }
    return $values
}

# Runs a deck in a folder of its own and returns the log. The start-up file
# holds the settings of the sign-off runs.
proc run_deck {folder text} {
    file mkdir $folder
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $file
    set file [open [file join $folder deck.sp] w]
    puts -nonewline $file $text
    close $file

    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    set log [file join $folder ngspice.log]
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    return $text
}

proc simulate {corner files folder} {
    set name [dict get $corner name]
    if {[catch {run_deck $folder [deck $corner $files]} text]} {
        error "$name: $text"
    }
    set names [dict keys [concat [switch_rows] [resistor_rows]]]
    if {[catch {read_results $text $names} values]} {
        error "$name: $values, see [file join $folder ngspice.log]"
    }
    return $values
}

# TABLE

proc write_table {path header results} {
    global columns units
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines [join $columns ,]
    foreach {corner values} $results {
        foreach {name row} [concat [switch_rows] [resistor_rows]] {
            lassign $row model figure fingers width length voltage
            set value [format %.6g [dict get $values $name]]
            lappend lines [join [list $model $figure $corner $fingers $width $length $voltage $value [dict get $units $figure]] ,]
        }
    }

    # A failed write leaves the old table in place
    set partial $path.partial
    set file [open $partial w]
    puts $file [join $lines \n]
    close $file
    file rename -force $partial $path
}

# Reads a table written above as a dict keyed by
# {device figure corner fingers width_um length_um voltage_v}, holding the value.
# A size or voltage in the key is normalised with format %g.
proc read_table {path} {
    global columns units
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set lines [split [string trimright [read $file] \n] \n]
    close $file

    set comments 0
    while {$comments < [llength $lines] && [string index [lindex $lines $comments] 0] eq "#"} {
        incr comments
    }
    if {![regexp {^# Generated by .* at commit [0-9a-f]+(-dirty)?\.} [lindex $lines 0]]} {
        error "$path does not begin with the line naming its command and commit"
    }
    if {[lindex $lines $comments] ne [join $columns ,]} {
        error "$path has columns '[lindex $lines $comments]', expected '[join $columns ,]'"
    }

    set table {}
    set line_number [expr {$comments + 1}]
    foreach line [lrange $lines [expr {$comments + 1}] end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $line_number has [llength $fields] fields: $line"
        }
        lassign $fields device figure corner fingers width length voltage value unit
        if {![dict exists $units $figure] || [dict get $units $figure] ne $unit} {
            error "$path line $line_number: figure '$figure' in '$unit'"
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$path line $line_number: fingers '$fingers'"
        }
        foreach number [list $width $length $voltage $value] {
            if {![string is double -strict $number] || !($number >= 0) || $number > 1e30} {
                error "$path line $line_number: '$number' is not a number"
            }
        }
        if {!($value > 0)} {
            error "$path line $line_number: value $value is not positive"
        }
        set key [list $device $figure $corner $fingers [format %g $width] [format %g $length] [format %g $voltage]]
        if {[dict exists $table $key]} {
            error "$path line $line_number repeats {$key}"
        }
        dict set table $key $value
    }
    if {[dict size $table] == 0} {
        error "$path has no rows"
    }
    return $table
}

# The value of one row of a table from read_table.
proc table_value {table device figure corner fingers width length voltage} {
    set key [list $device $figure $corner $fingers [format %g $width] [format %g $length] [format %g $voltage]]
    if {![dict exists $table $key]} {
        error "the table has no row {$key}"
    }
    return [dict get $table $key]
}

# MAIN

proc main {arguments} {
    global root limits_file crossings_file crossing_corners run_folder default_table env
    global probe_current probe_frequency resistor_current resistor_model narrow_resistor_model
    if {[llength $arguments] > 1} {
        error "usage: tclsh sizing/characterise.tcl ?table?"
    }
    set table [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]] : [file join $root $default_table]}]
    cd $root

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    set kit_root [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $kit_root]} {
        error "kit $kit is not installed under $env(PDK_ROOT)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set commit [revision]

    set corners [sweep_corners]
    set files {}
    foreach corner $corners {
        dict set files [dict get $corner name] [model_files $kit_root $corner]
    }

    set start [clock milliseconds]
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend results $name [simulate $corner [dict get $files $name] [file join $run_folder $name]]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set signoff {}
    set crossings {}
    foreach corner $corners {
        set text [format "%s (%s, %g V, %g C, res %s, cap %s)" [dict get $corner name] \
            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]
        if {[dict get $corner name] in $crossing_corners} {
            lappend crossings $text
        } else {
            lappend signoff $text
        }
    }
    set header [list \
        "Generated by tclsh sizing/characterise.tcl (make characterise) at commit $commit. Do not edit it, run the command again." \
        "Kit $kit, combined models. Corners from $limits_file: [join $signoff {, }], and from $crossings_file: [join $crossings {, }]." \
        "r_on: [format %g [expr {$probe_current * 1e6}]] uA forced into the drain, source held at voltage_v, gate at the corner's vdd, body at 0 V." \
        "c_drain_off: drain capacitance from an ac analysis at [format %g [expr {$probe_frequency / 1e6}]] MHz, gate and body at 0 V, drain and source at voltage_v." \
        "r: resistance of fingers of the device ([string map {sky130_fd_pr__ {}} $resistor_model] or [string map {sky130_fd_pr__ {}} $narrow_resistor_model]) in parallel (width_um is per finger), [format %g [expr {$resistor_current * 1e6}]] uA through it, one end held at voltage_v." \
        "width_um of the nfet_01v8 is the total of both fingers, with the diffusion areas of the kit's symbol (shared drain)."]
    write_table $table $header $results
    puts [format "wrote %s from %d corners in %.1f s" $table [llength $corners] $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
