set root [file dirname [file dirname [file normalize [info script]]]]

# FIGURES OF EACH BENCH
# Columns of the data file that CACE reads, in the order of the datasheet's
# variables for the template.
set benches {
    linearity {inl_lsb dnl_lsb ladder_ma}
    settle {settle_ns}
}

set corner_parameters {vrefp vcm cref catt rsource}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# HEADER
# The models, the netlist of the ladder and the sign-off corner parameters,
# each from a CACE condition, and the solver options of signoff/ladder.benches.toml.
proc header {} {
    global corner_parameters
    set lines [list \
        ".include CACE\\\{root\\\}/build/cace/models/CACE\\\{corner\\\}.spice" \
        ".include CACE\\\{DUT_path\\\}" \
        ".temp CACE\\\{temperature\\\}" \
        ".option seed=CACE\\\{seed\\\}" \
        ".option klu noopiter itl2=15"]
    set parameters "vdd=CACE\\\{vdd\\\}"
    foreach name $corner_parameters {
        append parameters " $name=CACE\\\{$name\\\}"
    }
    lappend lines ".param $parameters"
    return [join $lines \n]
}

# TEMPLATE
proc template {kind figures text} {
    set dut "C \{xschem/ladder.sym\}"
    if {[regsub -all -- "***=$dut" $text "C \{ladder.sym\}" text] != 1} {
        error "bench/ladder_$kind.sch: one instance of xschem/ladder.sym expected"
    }

    # Figures that the deck prints itself are copied to a file for results.tcl
    set lines {}
    foreach line [split $text \n] {
        lappend lines $line
        if {[regexp {^echo (\w+) = \$&(\w+)$} $line -> name vector]} {
            lappend lines "echo $name = \$&$vector >> deck_figures.txt"
        }
    }
    set text [join $lines \n]

    set end [string last "\n.endc\n" $text]
    if {$end < 0} {
        error "bench/ladder_$kind.sch: no .endc in the stimulus"
    }
    set results "shell tclsh CACE\\\{root\\\}/cace/results.tcl $kind CACE\\\{filename\\\}_CACE\\\{N\\\}.data [join $figures]"
    set text "[string range $text 0 $end]$results[string range $text $end end]"

    append text "T \{CACE template written by cace/templates.tcl from bench/ladder_$kind.sch\} -400 -500 0 0 0.3 0.3 \{\}\n"
    append text "C \{code_shown.sym\} -400 -700 0 0 \{name=cace only_toplevel=false value=\"\n[header]\n\"\}\n"
    return $text
}

# WRITING
file mkdir [file join $root cace templates]
foreach {kind figures} $benches {
    set text [template $kind $figures [read_file [file join $root bench ladder_$kind.sch]]]
    set path [file join $root cace templates ladder_$kind.sch]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    puts "wrote cace/templates/ladder_$kind.sch"
}
