set units 128
set vrefp 0.5                   ;# corner parameter vrefp, for files that do not state it
set band_lsb 0.5
set hold_time 1e-9              ;# data inside the band after the last entry
set guard_time 0.2e-9           ;# a window ends this long before the next edge
set bus_names {VRLP VRHP VRLN VRHN}

# READING

# Values are checked against a plain decimal pattern and converted with scan,
# because expr would read a leading zero as octal and accepts nan and inf.
proc number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    return [scan $text %g]
}

proc whole {value where} {
    if {$value != round($value)} {
        error "$where: $value is not a whole number"
    }
    return [expr {entier(round($value))}]
}

# Returns the lines that are not blank as {place fields} pairs
proc read_lines {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend lines [list "$path:$number" $fields]
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    return $lines
}

proc numbers {where fields count} {
    if {[llength $fields] != $count} {
        error "$where: $count fields expected, found [llength $fields]"
    }
    set values {}
    foreach field $fields {
        lappend values [number $field $where]
    }
    return $values
}

# A line 'vrefp V' that may stand once among the data lines
proc reference_line {where fields previous} {
    if {[llength $fields] != 2} {
        error "$where: 'vrefp V' expected"
    }
    if {$previous ne ""} {
        error "$where: a second vrefp line"
    }
    set value [number [lindex $fields 1] $where]
    if {$value <= 0} {
        error "$where: vrefp $value V is not positive"
    }
    return $value
}

proc read_taps {path} {
    set taps {}
    foreach line [read_lines $path] {
        lassign $line where fields
        lassign [numbers $where $fields 2] tap voltage
        if {[whole $tap $where] != [llength $taps]} {
            error "$where: tap [llength $taps] expected, found [whole $tap $where]"
        }
        lappend taps $voltage
    }
    return $taps
}

# Columns of wrdata: a time and value pair for each bus
proc read_wave {path} {
    set times {}
    set buses {{} {} {} {}}
    foreach line [read_lines $path] {
        lassign $line where fields
        set values [numbers $where $fields 8]
        set time [lindex $values 0]
        foreach column {2 4 6} {
            if {[lindex $values $column] != $time} {
                error "$where: the time columns differ"
            }
        }
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$where: time $time is before the line above"
        }
        lappend times $time
        for {set bus 0} {$bus < 4} {incr bus} {
            lset buses $bus end+1 [lindex $values [expr {2 * $bus + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path: a single time point"
    }
    return [list $times $buses]
}

proc read_edges {path} {
    set edges {}
    foreach line [read_lines $path] {
        lassign $line where fields
        set edge [lindex [numbers $where $fields 2] 1]
        if {[llength $edges] > 0 && $edge <= [lindex $edges end]} {
            error "$where: edge $edge s is not after the one before"
        }
        lappend edges $edge
    }
    return $edges
}

proc read_supply {path} {
    set reference ""
    set rows {}
    foreach line [read_lines $path] {
        lassign $line where fields
        if {[lindex $fields 0] eq "vrefp"} {
            set reference [reference_line $where $fields $reference]
        } else {
            lappend rows [numbers $where $fields 4]
        }
    }
    if {$reference eq ""} {
        set reference $::vrefp
    }
    return [list $reference $rows]
}

proc read_plan {path} {
    set reference ""
    set states {}
    foreach line [read_lines $path] {
        lassign $line where fields
        if {[lindex $fields 0] eq "vrefp"} {
            set reference [reference_line $where $fields $reference]
            continue
        }
        set values [numbers $where $fields 6]
        lset values 0 [whole [lindex $values 0] $where]
        lset values 1 [whole [lindex $values 1] $where]
        lappend states $values
    }
    if {$reference eq ""} {
        error "$path: no vrefp line"
    }
    return [list $reference $states]
}

proc read_rout {path} {
    set points {}
    foreach line [read_lines $path] {
        lassign $line where fields
        set values [numbers $where $fields 5]
        set tap [whole [lindex $values 0] $where]
        if {$tap ni {64 96 128}} {
            error "$where: tap $tap is not 64, 96 or 128"
        }
        if {[dict exists $points $tap]} {
            error "$where: tap $tap a second time"
        }
        dict set points $tap [lrange $values 1 end]
    }
    return $points
}

# LINEARITY

# Level 2k is tap k and level 2k - 1 the midpoint of taps k - 1 and k
proc levels {taps} {
    set levels {}
    foreach low [lrange $taps 0 end-1] high [lrange $taps 1 end] {
        lappend levels [expr {($low + $high) / 2.0}] $high
    }
    return [lrange $levels 0 end-1]
}

# The fit is the straight line through levels 1 and 255. INL is each level's
# distance from it and DNL each step between adjacent levels less the fit's
# step, both divided by (v(128) - v(0)) / 256.
proc linearity_figures {taps} {
    global units
    if {[llength $taps] != $units + 1} {
        error "[expr {$units + 1}] taps expected, found [llength $taps]"
    }
    set lsb [expr {([lindex $taps end] - [lindex $taps 0]) / (2.0 * $units)}]
    if {$lsb <= 0} {
        error "tap $units ([lindex $taps end] V) is not above tap 0 ([lindex $taps 0] V)"
    }

    set levels [levels $taps]
    set first [lindex $levels 0]
    set step [expr {([lindex $levels end] - $first) / ([llength $levels] - 1)}]
    set inl 0.0
    set dnl 0.0
    set index 0
    set previous ""
    foreach level $levels {
        set inl [expr {max($inl, abs($level - $first - $index * $step) / $lsb)}]
        if {$previous ne ""} {
            set dnl [expr {max($dnl, abs($level - $previous - $step) / $lsb)}]
        }
        set previous $level
        incr index
    }
    return [list inl_lsb $inl dnl_lsb $dnl]
}

# SETTLING

# Each window runs from its edge to 0.2 ns before the next one, the last to
# the end of the wave, and ends on the final value of each bus. The guard is
# kept because the next edge's ramp starts 50 ps before its 50 % point and a
# gate can switch below half the supply, which would move the final value. Returns the settling time of
# every bus in every window, window by window in bus order. The last entry
# into the band is interpolated between the last sample outside it and the
# next one.
proc settling_times {times buses edges band} {
    global hold_time guard_time bus_names
    if {[llength $edges] == 0} {
        error "no code edge"
    }
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] >= [lindex $times end]} {
        error "code edges from [lindex $edges 0] s to [lindex $edges end] s lie outside the wave ([lindex $times 0] s to [lindex $times end] s)"
    }

    set results {}
    set count [llength $times]
    set first 0
    set window 0
    foreach edge $edges next [lrange $edges 1 end] {
        while {[lindex $times $first] < $edge} {
            incr first
        }
        set last $first
        while {$last + 1 < $count && ($next eq "" || [lindex $times $last+1] < $next - $guard_time)} {
            incr last
        }
        if {$next ne "" && [lindex $times $first] >= $next - $guard_time} {
            error "window $window (edge at $edge s) holds no time point"
        }

        foreach values $buses name $bus_names {
            set final [lindex $values $last]
            set entry $edge
            for {set index $last} {$index >= $first} {incr index -1} {
                set offset [expr {[lindex $values $index] - $final}]
                if {abs($offset) > $band} {
                    set border [expr {$offset > 0 ? $final + $band : $final - $band}]
                    set before [lindex $values $index]
                    set after [lindex $values $index+1]
                    set start [lindex $times $index]
                    set entry [expr {$start + ([lindex $times $index+1] - $start) * ($border - $before) / ($after - $before)}]
                    break
                }
            }
            set held [expr {[lindex $times $last] - $entry}]
            if {$held < $hold_time} {
                error [format "window %d (edge at %g s): %s has not settled, %.4f ns inside the band at the end and %g ns needed" \
                    $window $edge $name [expr {$held * 1e9}] [expr {$hold_time * 1e9}]]
            }
            lappend results [expr {$entry - $edge}]
        }
        set first [expr {$last + 1}]
        incr window
    }
    return $results
}

proc settle_band {} {
    global vrefp band_lsb
    return [expr {$band_lsb * $vrefp / 256.0}]
}

# Ties go to the lower index
proc settle_figures {times buses edges} {
    set worst -1.0
    set where -1
    set index 0
    foreach time [settling_times $times $buses $edges [settle_band]] {
        if {$time > $worst} {
            set worst $time
            set where $index
        }
        incr index
    }
    return [list settle_ns [expr {$worst * 1e9}] settle_where $where]
}

proc wake_figures {times buses edges} {
    if {[llength $edges] != 1} {
        error "one edge expected for the wake-up, found [llength $edges]"
    }
    set worst [tcl::mathfunc::max {*}[settling_times $times $buses $edges [settle_band]]]
    return [list wake_ns [expr {$worst * 1e9}]]
}

# SUPPLY STEP

proc supply_figures {reference rows} {
    set seen {}
    set shift 0.0
    foreach row $rows {
        lassign $row landing direction value base
        if {$landing < 0 || $landing > 4} {
            error "landing $landing ns is outside 0 to 4 ns"
        }
        if {$direction != 1 && $direction != -1} {
            error "direction $direction is not +1 or -1"
        }
        set key [format "%.6f %+d" $landing [expr {int($direction)}]]
        if {$key in $seen} {
            error "landing $landing ns direction [expr {int($direction)}] a second time"
        }
        lappend seen $key
        set shift [expr {max($shift, abs($value - $base))}]
    }
    foreach landing {0 1 2 3 4} {
        foreach direction {1 -1} {
            if {[format "%.6f %+d" $landing $direction] ni $seen} {
                error "no line for landing $landing ns direction $direction"
            }
        }
    }
    return [list shift_lsb [expr {$shift * 256.0 / $reference}]]
}

# TAP PLAN

# Taps of VRLP, VRHP, VRLN and VRHN, counted from VREFN
proc state_taps {cycle code} {
    set codes [dict get {1 1 2 4 3 16 4 64} $cycle]
    if {$code < 0 || $code >= $codes} {
        error "cycle $cycle has no code $code"
    }
    switch $cycle {
        1 {set low 32; set high 96}
        2 {set low [expr {32 * $code + 8}]; set high [expr {32 * $code + 24}]}
        3 {set low [expr {8 * $code + 2}]; set high [expr {8 * $code + 6}]}
        4 {return [list [expr {2 * $code + 1}] [expr {2 * $code + 2}] [expr {128 - 2 * $code}] [expr {127 - 2 * $code}]]}
    }
    return [list $low $high [expr {128 - $low}] [expr {128 - $high}]]
}

# Lower, upper and interpolated middle threshold
proc thresholds {low_p high_p low_n high_n} {
    return [list [expr {$low_p - $low_n}] [expr {$high_p - $high_n}] \
        [expr {(($high_p + $low_p) - ($high_n + $low_n)) / 2.0}]]
}

proc plan_figures {reference states} {
    global units
    set tap_voltage [expr {$reference / double($units)}]
    set band [expr {0.5 * $reference / 256.0}]
    set seen {}
    set outputs 0
    set off_thresholds 0
    foreach state $states {
        set voltages [lassign $state cycle code]
        if {$cycle ni {1 2 3 4}} {
            error "no cycle $cycle"
        }
        set taps [state_taps $cycle $code]
        if {"$cycle $code" in $seen} {
            error "cycle $cycle code $code a second time"
        }
        lappend seen "$cycle $code"

        set planned {}
        foreach tap $taps voltage $voltages {
            lappend planned [expr {$tap * $tap_voltage}]
            if {abs($voltage - $tap * $tap_voltage) > $band} {
                incr outputs
            }
        }
        foreach measured [thresholds {*}$voltages] ideal [thresholds {*}$planned] {
            if {abs($measured - $ideal) > $band} {
                incr off_thresholds
            }
        }
    }
    if {[llength $seen] != 85} {
        error "85 states expected, found [llength $seen]"
    }
    return [list plan_errors [expr {$outputs + $off_thresholds}] plan_outputs $outputs plan_thresholds $off_thresholds]
}

# OUTPUT RESISTANCE

proc rout_figures {points} {
    set figures {}
    foreach tap {64 96 128} {
        if {![dict exists $points $tap]} {
            error "no line for tap $tap"
        }
        lassign [dict get $points $tap] i1 v1 i2 v2
        if {$i2 == $i1} {
            error "tap $tap: both currents are $i1 A"
        }
        set resistance [expr {($v2 - $v1) / ($i2 - $i1)}]
        if {$resistance <= 0} {
            error "tap $tap: resistance $resistance Ohm is not positive"
        }
        lappend figures [format "rout_%03d_ohm" $tap] $resistance
    }
    return $figures
}

# DECODER
# Every data file holds VDDD as the column v(VDDD), and levels are judged
# against the value it gives.

set high_fraction 0.9
set low_fraction 0.1
set decoder_inputs {P2 P3 P4 B7 B6 B5 B4 B3 B2}

proc decoder_outputs {} {
    set outputs {S1}
    foreach {cycle count} {2 4 3 16 4 64} {
        for {set code 0} {$code < $count} {incr code} {
            lappend outputs S${cycle}_$code
        }
    }
    return $outputs
}

# A state is a cycle and a code of B7..B2, with cycle 1 for no phase high
proc selected {cycle code} {
    switch -- $cycle {
        1 {return S1}
        2 {return S2_[expr {$code >> 4}]}
        3 {return S3_[expr {$code >> 2}]}
        4 {return S4_$code}
    }
    error "no cycle $cycle"
}

# Levels of P2 P3 P4 B7 B6 B5 B4 B3 B2 as 0 or 1
proc input_levels {cycle code} {
    set levels [list [expr {$cycle == 2}] [expr {$cycle == 3}] [expr {$cycle == 4}]]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    return $levels
}

proc state_name {state} {
    lassign $state cycle code
    return "[dict get {1 idle 2 {cycle 2} 3 {cycle 3} 4 {cycle 4}} $cycle] code $code"
}

proc describe {from to} {
    return "[state_name $from] to [state_name $to]"
}

# Every output once, and idle at every B7B6. The bits that a state does not
# decode are varied, so that a gate wired to a wrong bit is seen.
proc logic_states {} {
    set states {}
    for {set top 0} {$top < 4} {incr top} {
        lappend states [list 1 [expr {16 * $top}]] [list 1 [expr {16 * $top + ((7 * $top + 15) & 15)}]]
    }
    for {set code 0} {$code < 4} {incr code} {
        lappend states [list 2 [expr {16 * $code + ((5 * $code + 3) & 15)}]]
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend states [list 3 [expr {4 * $code + ((3 * $code + 1) & 3)}]]
    }
    for {set code 0} {$code < 64} {incr code} {
        lappend states [list 4 $code]
    }
    return $states
}

# Three conversions. The bits of a cycle change together with its phase, and
# they fall back to zero after the first conversion only.
set timing_states {
    {1 0} {2 32} {3 40} {4 43}
    {1 0} {2 16} {3 23} {4 20}
    {1 20} {2 48} {3 62} {4 61}
    {1 61} {2 0}
}

# wrdata with wr_singlescale and wr_vecnames: a line of names, the scale
# first, then a line for each point. Returns a dict of the names in lower
# case and their columns, with the scale under "scale".
proc read_vectors {path} {
    set lines [read_lines $path]
    lassign [lindex $lines 0] where names
    set names [lreplace [string tolower $names] 0 0 scale]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$where: a name stands twice"
    }
    if {[llength $lines] < 2} {
        error "$path holds names and no data"
    }
    set table {}
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        lassign $line where fields
        foreach name $names value [numbers $where $fields [llength $names]] {
            dict lappend table $name $value
        }
    }
    return $table
}

proc column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no column $name"
    }
    return [dict get $table $key]
}

proc decoder_supply {table} {
    set values [column $table v(VDDD)]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0} {
        error "VDDD is at $low V"
    }
    if {$high - $low > 1e-3 * $high} {
        error "VDDD moves from $low V to $high V"
    }
    return $high
}

# The state that the inputs select in one line of a table
proc input_state {table index vdd} {
    global decoder_inputs high_fraction low_fraction
    set levels {}
    foreach pin $decoder_inputs {
        set value [lindex [column $table v($pin)] $index]
        if {$value > $high_fraction * $vdd} {
            lappend levels 1
        } elseif {$value < $low_fraction * $vdd} {
            lappend levels 0
        } else {
            error [format "%s is at %.3f V at %g, neither low nor high" $pin $value [lindex [dict get $table scale] $index]]
        }
    }
    set code 0
    foreach level [lrange $levels 3 end] {
        set code [expr {2 * $code + $level}]
    }
    switch -- [join [lrange $levels 0 2] ""] {
        000 {return [list 1 $code]}
        100 {return [list 2 $code]}
        010 {return [list 3 $code]}
        001 {return [list 4 $code]}
    }
    error "P2 P3 P4 are [join [lrange $levels 0 2] ""] at [lindex [dict get $table scale] $index], more than one phase high"
}

# Problems with one state's output levels, a dict of output and volts
proc level_problems {levels expected vdd {outputs ""}} {
    global high_fraction low_fraction
    if {$outputs eq ""} {
        set outputs [decoder_outputs]
    }
    if {$expected ni $outputs} {
        error "$expected is not among the outputs judged"
    }
    set problems {}
    foreach output $outputs {
        if {![dict exists $levels $output]} {
            error "$output is missing from the results"
        }
        set value [dict get $levels $output]
        if {![string is double -strict $value]} {
            error "$output has the value '$value'"
        }
        if {$output eq $expected} {
            if {!($value > $high_fraction * $vdd)} {
                lappend problems [format "%s at %.3f V, not high" $output $value]
            }
        } elseif {!($value < $low_fraction * $vdd)} {
            lappend problems [format "%s at %.3f V, not low" $output $value]
        }
    }
    return $problems
}

# One line a state, in any order, and each planned state exactly once
proc decoder_logic_figures {table} {
    set vdd [decoder_supply $table]
    set planned [logic_states]
    set count [llength [dict get $table scale]]
    if {$count != [llength $planned]} {
        error "[llength $planned] states expected, found $count"
    }
    set seen {}
    set errors 0
    for {set index 0} {$index < $count} {incr index} {
        set state [input_state $table $index $vdd]
        if {$state ni $planned} {
            error "[state_name $state] is not a planned state"
        }
        if {$state in $seen} {
            error "[state_name $state] a second time"
        }
        lappend seen $state
        set levels {}
        foreach output [decoder_outputs] {
            dict set levels $output [lindex [column $table v($output)] $index]
        }
        incr errors [llength [level_problems $levels [selected {*}$state] $vdd]]
    }
    return [list decode_errors $errors]
}

# DECODER TIMING

# Lines 'step start stop' of the input ramps, 0 % to 100 %
proc read_ramps {path} {
    set ramps {}
    foreach line [read_lines $path] {
        lassign $line where fields
        lassign [numbers $where $fields 3] step start stop
        if {[whole $step $where] != [llength $ramps] + 1} {
            error "$where: step [expr {[llength $ramps] + 1}] expected, found [whole $step $where]"
        }
        if {!($stop > $start)} {
            error "$where: the ramp ends at $stop s, not after its start"
        }
        if {[llength $ramps] > 0 && $start < [lindex $ramps end 1]} {
            error "$where: the ramp starts before the one above ends"
        }
        lappend ramps [list $start $stop]
    }
    return $ramps
}

# A step's window runs from the start of its ramps to the start of the next
# ones, the last to the end of the wave, as {start middle stop}
proc decoder_windows {ramps end} {
    set windows {}
    foreach ramp $ramps next [lrange $ramps 1 end] {
        lassign $ramp start stop
        if {$start <= 0 || $stop >= $end} {
            error "the ramp from $start s to $stop s lies outside the wave, which ends at $end s"
        }
        set close [expr {$next eq "" ? $end : [lindex $next 0]}]
        lappend windows [list $start [expr {($start + $stop) / 2.0}] $close]
    }
    return $windows
}

# The last time in [start, stop] at which the wave crosses the level in the
# given direction, by linear interpolation, or "" when it never does
proc last_crossing {times values start stop level direction} {
    set found ""
    set previous_time ""
    foreach time $times value $values {
        if {$time > $stop} break
        if {$previous_time ne "" && $time > $start} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set found [expr {$previous_time + ($level - $previous_value) \
                    * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc last_value {times values stop} {
    set found ""
    foreach time $times value $values {
        if {$time > $stop} break
        set found $value
    }
    return $found
}

# For every step, {description on-delay off-delay output-on output-off
# largest-other-level output-of-largest}. Delays run from the middle of the
# input ramps to the last 50 % crossing in the window. An output that has
# not reached 0.9 or 0.1 VDDD by the end of its window leaves the delay
# void, so that stops the run.
proc step_delays {data sequence windows vdd} {
    global high_fraction low_fraction
    if {[llength $windows] != [llength $sequence] - 1} {
        error "[expr {[llength $sequence] - 1}] windows expected, found [llength $windows]"
    }
    set times [column $data scale]
    set steps {}
    foreach window $windows from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
        lassign $window start middle stop
        set on [selected {*}$to]
        set off [selected {*}$from]
        set name [describe $from $to]
        if {$on eq $off} {
            error "$name leaves $on selected"
        }
        foreach output [list $on $off] direction {rise fall} {
            set values [column $data v($output)]
            set time [last_crossing $times $values $start $stop [expr {$vdd / 2}] $direction]
            if {$time eq ""} {
                error "$output does not $direction through 50 % after $name"
            }
            set final [last_value $times $values $stop]
            if {($direction eq "rise" && !($final > $high_fraction * $vdd))
                    || ($direction eq "fall" && !($final < $low_fraction * $vdd))} {
                error [format "%s is at %.3f V at the end of %s" $output $final $name]
            }
            set delay($direction) [expr {$time - $middle}]
        }

        set first 0
        while {$first < [llength $times] && [lindex $times $first] <= $start} {
            incr first
        }
        set last $first
        while {$last < [llength $times] && [lindex $times $last] <= $stop} {
            incr last
        }
        set largest 0
        set largest_output ""
        foreach output [decoder_outputs] {
            if {$output eq $on || $output eq $off} continue
            foreach value [lrange [column $data v($output)] $first $last-1] {
                if {$value > $largest} {
                    set largest $value
                    set largest_output $output
                }
            }
        }
        lappend steps [list $name $delay(rise) $delay(fall) $on $off $largest $largest_output]
    }
    return $steps
}

# The largest of {label seconds} pairs as {seconds label}
proc worst_of {pairs} {
    if {[llength $pairs] == 0} {
        error "no delay to compare"
    }
    set worst ""
    foreach pair $pairs {
        lassign $pair label seconds
        if {![string is double -strict $seconds]} {
            error "$label has the delay '$seconds'"
        }
        if {$worst eq "" || $seconds > [lindex $worst 0]} {
            set worst [list $seconds $label]
        }
    }
    return $worst
}

# The inputs must hold each planned state up to the next ramps
proc decoder_timing_figures {table ramps} {
    global timing_states
    set times [column $table scale]
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time < $previous} {
            error "time $time s comes after $previous s"
        }
        set previous $time
    }
    set vdd [decoder_supply $table]
    set count [expr {[llength $timing_states] - 1}]
    if {[llength $ramps] != $count} {
        error "$count steps expected, found [llength $ramps]"
    }
    set windows [decoder_windows $ramps [lindex $times end]]

    set index 0
    foreach state $timing_states close [concat [lindex $ramps 0 0] [lmap window $windows {lindex $window 2}]] {
        while {$index + 1 < [llength $times] && [lindex $times $index+1] <= $close} {
            incr index
        }
        set found [input_state $table $index $vdd]
        if {$found ne $state} {
            error "the inputs select [state_name $found] up to $close s, where the plan has [state_name $state]"
        }
    }

    set on {}
    set off {}
    foreach step [step_delays $table $timing_states $windows $vdd] {
        lassign $step name rise fall output_on output_off
        lappend on [list "$output_on on, $name" $rise]
        lappend off [list "$output_off off, $name" $fall]
    }
    set worst_on [lindex [worst_of $on] 0]
    set worst_off [lindex [worst_of $off] 0]
    return [list decoder_delay_ns [expr {max($worst_on, $worst_off) * 1e9}] \
        decoder_on_ns [expr {$worst_on * 1e9}] decoder_off_ns [expr {$worst_off * 1e9}]]
}

# ATTENUATOR

set attenuator_states 8
set step_db 3.0
set large_signal_frequencies {1e6 1e8}

proc large_signal_file {frequency state level} {
    return [format "large_%gmhz_%d_%s.txt" [expr {$frequency / 1e6}] $state $level]
}

# One column of wrdata besides its scale, checked to be a positive number at
# every point
proc read_response {path} {
    set table [read_vectors $path]
    if {[dict size $table] != 2} {
        error "$path: a scale and one column expected, found [dict size $table] columns"
    }
    set name [lindex [dict keys $table] 1]
    set scale [column $table scale]
    set values [column $table $name]
    foreach frequency $scale value $values {
        if {!($value > 0)} {
            error "$path: $name is $value at $frequency"
        }
    }
    return [list $scale $values]
}

# Differential gain of every state at 1 MHz, from gain_<state>.txt
proc read_gains {folder} {
    global attenuator_states
    set gains {}
    for {set state 0} {$state < $attenuator_states} {incr state} {
        set path [file join $folder gain_$state.txt]
        lassign [read_response $path] frequencies values
        if {[llength $values] != 1} {
            error "$path: one point expected, found [llength $values]"
        }
        if {abs([lindex $frequencies 0] - 1e6) > 1} {
            error "$path: the gain is at [lindex $frequencies 0] Hz, not 1 MHz"
        }
        lappend gains [lindex $values 0]
    }
    return $gains
}

proc gain_db {gain} {
    return [expr {20 * log10($gain)}]
}

# The worst of |gain(k) - gain(k+1) - 3 dB| over the steps. Errors within
# tie_db of each other are ties and go to the first step, so that rounding
# in the data files does not pick the step.
set tie_db 1e-9

proc gain_figures {gains} {
    global attenuator_states step_db tie_db
    if {[llength $gains] != $attenuator_states} {
        error "$attenuator_states gains expected, found [llength $gains]"
    }
    set figures {}
    set worst -1
    set worst_step ""
    foreach near [lrange $gains 0 end-1] far [lrange $gains 1 end] step [lsearch -all [lrange $gains 1 end] *] {
        set error [expr {abs([gain_db $near] - [gain_db $far] - $step_db)}]
        if {$error > $worst + $tie_db} {
            set worst $error
            set worst_step $step
        }
    }
    lappend figures step_error_db $worst worst_step_from $worst_step
    foreach gain $gains state [lsearch -all $gains *] {
        lappend figures gain_${state}_db [gain_db $gain]
    }
    return $figures
}

# The first frequency at which the response falls 3 dB below its first
# point, interpolated in dB against log frequency
proc corner_frequency {frequencies values} {
    if {[llength $values] < 2} {
        error "a sweep of [llength $values] points"
    }
    set target [expr {[gain_db [lindex $values 0]] - 10 * log10(2)}]
    set previous_frequency ""
    foreach frequency $frequencies value $values {
        if {$previous_frequency ne "" && !($frequency > $previous_frequency)} {
            error "the sweep goes from $previous_frequency Hz to $frequency Hz"
        }
        set level [gain_db $value]
        if {$previous_frequency ne "" && $level <= $target} {
            set fraction [expr {($previous_level - $target) / ($previous_level - $level)}]
            return [expr {10 ** (log10($previous_frequency) + $fraction * (log10($frequency) - log10($previous_frequency)))}]
        }
        set previous_frequency $frequency
        set previous_level $level
    }
    error "the response does not fall 3 dB by $previous_frequency Hz"
}

# The least -3 dB frequency over the states, ties within a part in 1e9 to
# the lower state
proc bandwidth_figures {responses} {
    global attenuator_states
    if {[llength $responses] != $attenuator_states} {
        error "$attenuator_states responses expected, found [llength $responses]"
    }
    set figures {}
    set least ""
    foreach response $responses state [lsearch -all $responses *] {
        if {abs([lindex $response 0 0] - 1e6) > 1} {
            error "state $state: the sweep starts at [lindex $response 0 0] Hz, not 1 MHz"
        }
        set frequency [corner_frequency {*}$response]
        lappend figures bandwidth_${state}_mhz [expr {$frequency / 1e6}]
        if {$least eq "" || $frequency < $least * (1 - 1e-9)} {
            set least $frequency
            set least_state $state
        }
    }
    return [concat [list bandwidth_mhz [expr {$least / 1e6}] least_state $least_state] $figures]
}

# Amplitude of the component at the given frequency over the last whole
# period of an evenly sampled wave
proc fundamental {times values frequency} {
    set period [expr {1.0 / $frequency}]
    set stop [lindex $times end]
    set start [expr {$stop - $period}]
    set cosine 0.0
    set sine 0.0
    set count 0
    foreach time $times value $values {
        if {$time < $start - 1e-6 * $period || $time >= $stop - 1e-6 * $period} continue
        set phase [expr {2 * acos(-1) * $frequency * $time}]
        set cosine [expr {$cosine + $value * cos($phase)}]
        set sine [expr {$sine + $value * sin($phase)}]
        incr count
    }
    if {$count < 16} {
        error "$count points in the last period"
    }
    return [expr {2 * hypot($cosine, $sine) / $count}]
}

# Gain of one run, output fundamental over source fundamental
proc large_signal_gain {path frequency} {
    set table [read_vectors $path]
    set names [dict keys $table]
    if {[llength $names] != 3} {
        error "$path: a time and two columns expected"
    }
    set times [column $table scale]
    set first [lindex $times 0]
    if {[llength $times] < 2} {
        error "$path: one point"
    }
    if {$first != 0} {
        error "$path: the run starts at $first s, not at the operating point"
    }
    set step [expr {([lindex $times end] - $first) / ([llength $times] - 1)}]
    foreach time $times index [lsearch -all $times *] {
        if {abs($time - $first - $index * $step) > 1e-3 * $step} {
            error "$path: the time $time is off the even grid"
        }
    }
    if {[lindex $times end] < 2.0 / $frequency * (1 - 1e-6)} {
        error "$path: the run ends at [lindex $times end] s, before two periods"
    }
    set source [fundamental $times [column $table [lindex $names 2]] $frequency]
    if {!($source > 0)} {
        error "$path: no source signal"
    }
    return [expr {[fundamental $times [column $table [lindex $names 1]] $frequency] / $source}]
}

# The worst |full-scale gain - small-signal gain| over the states at each
# frequency, ties within tie_db to the lower state
proc large_signal_figures {folder} {
    global attenuator_states large_signal_frequencies tie_db
    set figures {}
    foreach frequency $large_signal_frequencies {
        set suffix [expr {$frequency == 1e6 ? "" : [format "_%gmhz" [expr {$frequency / 1e6}]]}]
        set worst -1
        for {set state 0} {$state < $attenuator_states} {incr state} {
            set full [large_signal_gain [file join $folder [large_signal_file $frequency $state full]] $frequency]
            set small [large_signal_gain [file join $folder [large_signal_file $frequency $state small]] $frequency]
            set error [expr {[gain_db $full] - [gain_db $small]}]
            if {abs($error) > $worst + $tie_db} {
                set worst [expr {abs($error)}]
                set worst_state $state
            }
        }
        lappend figures large_signal_error${suffix}_db $worst large_signal_state$suffix $worst_state
    }
    return $figures
}

# STATE DECODER

proc state_logic_order {} {
    return {0 1 2 3 4 5 6 7}
}

# One line a state, each state once, S<state> high and the others low
proc state_logic_figures {table} {
    global attenuator_states high_fraction low_fraction
    set vdd [decoder_supply $table]
    set count [llength [dict get $table scale]]
    if {$count != $attenuator_states} {
        error "$attenuator_states states expected, found $count"
    }
    set outputs {}
    for {set state 0} {$state < $attenuator_states} {incr state} {
        lappend outputs S$state
    }
    set seen {}
    set errors 0
    for {set index 0} {$index < $count} {incr index} {
        set state 0
        foreach pin {A2 A1 A0} {
            set value [lindex [column $table v($pin)] $index]
            if {$value > $high_fraction * $vdd} {
                set state [expr {2 * $state + 1}]
            } elseif {$value < $low_fraction * $vdd} {
                set state [expr {2 * $state}]
            } else {
                error [format "%s is at %.3f V at %g, neither low nor high" $pin $value [lindex [dict get $table scale] $index]]
            }
        }
        if {$state in $seen} {
            error "state $state a second time"
        }
        lappend seen $state
        set levels {}
        foreach output $outputs {
            dict set levels $output [lindex [column $table v($output)] $index]
        }
        incr errors [llength [level_problems $levels S$state $vdd $outputs]]
    }
    return [list state_decode_errors $errors]
}

# RUNNING

proc figures {kind folder} {
    switch -- $kind {
        linearity {
            return [linearity_figures [read_taps [file join $folder taps.txt]]]
        }
        settle - wake {
            lassign [read_wave [file join $folder wave.txt]] times buses
            set edges [read_edges [file join $folder edges.txt]]
            return [${kind}_figures $times $buses $edges]
        }
        supply {
            return [supply_figures {*}[read_supply [file join $folder supply.txt]]]
        }
        plan {
            return [plan_figures {*}[read_plan [file join $folder plan.txt]]]
        }
        rout {
            return [rout_figures [read_rout [file join $folder rout.txt]]]
        }
        decoder_logic {
            return [decoder_logic_figures [read_vectors [file join $folder levels.txt]]]
        }
        decoder_timing {
            return [decoder_timing_figures [read_vectors [file join $folder wave.txt]] [read_ramps [file join $folder ramps.txt]]]
        }
        gain {
            return [gain_figures [read_gains $folder]]
        }
        bandwidth {
            set responses {}
            for {set state 0} {$state < $::attenuator_states} {incr state} {
                lappend responses [read_response [file join $folder bandwidth_$state.txt]]
            }
            return [bandwidth_figures $responses]
        }
        large_signal {
            return [large_signal_figures $folder]
        }
        state_logic {
            return [state_logic_figures [read_vectors [file join $folder levels.txt]]]
        }
        default {
            error "unknown kind '$kind', expected linearity, settle, supply, plan, rout, wake, decoder_logic, decoder_timing, gain, bandwidth, large_signal or state_logic"
        }
    }
}

proc format_figure {name value} {
    switch -glob -- $name {
        *_lsb {return [format %.6f $value]}
        *_ns {return [format %.4f $value]}
        *_ohm {return [format %.2f $value]}
        *_db {return [format %.5f $value]}
        *_mhz {return [format %.3f $value]}
        default {return [format %d $value]}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/figures.tcl linearity|settle|supply|plan|rout|wake|decoder_logic|decoder_timing|gain|bandwidth|large_signal|state_logic"
        exit 2
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "figures: SIGNOFF_DIR is not set"
        exit 1
    }
    set status [catch {
        set lines {}
        foreach {name value} [figures [lindex $argv 0] $env(SIGNOFF_DIR)] {
            lappend lines "$name = [format_figure $name $value]"
        }
        set lines
    } result]
    if {$status} {
        puts stderr "figures [lindex $argv 0]: $result"
        exit 1
    }
    puts [join $result \n]
}
