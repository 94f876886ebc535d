set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root
source extract/compare.tcl

set scratch [file join $root build tests compare_extraction]
file delete -force $scratch
file mkdir $scratch

proc values_file {name settle supply {extra ""}} {
    global scratch
    set path [file join $scratch $name.csv]
    set file [open $path w]
    puts $file "row,where,value,unit,netlist"
    if {$settle ne ""} {
        puts $file "settle,ss_hot,$settle,ns,layout"
    }
    if {$supply ne ""} {
        puts $file "supply_step,ss_hot,$supply,LSB,layout"
    }
    puts -nonewline $file $extra
    close $file
    return $path
}

proc verdict {reference ours} {
    lassign [compare_values $reference $ours ss_hot] lines held
    return $held
}

# LIMITS
# 1 % of 5.0 ns is 50 ps, more than 20 ps; 1 % of 1.0 ns is 10 ps, so 20 ps holds
set reference [values_file reference 5.0 0.25]
check "settle 1 % off holds" {
    expr {[verdict $reference [values_file close 5.0499 0.25]] ? "" : "refused"}
}
check "settle just past 1 % misses" {
    expr {[verdict $reference [values_file far 5.0501 0.25]] ? "accepted" : ""}
}
check "settle just past 1 % below misses" {
    expr {[verdict $reference [values_file below 4.9499 0.25]] ? "accepted" : ""}
}
set short [values_file short 1.0 0.25]
check "short settle within 20 ps holds" {
    expr {[verdict $short [values_file short_close 1.0199 0.25]] ? "" : "refused"}
}
check "short settle just past 20 ps misses" {
    expr {[verdict $short [values_file short_far 1.0201 0.25]] ? "accepted" : ""}
}
check "supply within 1 % holds" {
    expr {[verdict $reference [values_file supply_close 5.0 0.25249]] ? "" : "refused"}
}
check "supply just past 1 % misses" {
    expr {[verdict $reference [values_file supply_far 5.0 0.25251]] ? "accepted" : ""}
}
check "the figures are read at the corner named" {
    set other [values_file other_corner 5.0 0.25 "settle,tt,9.0,ns,layout\n"]
    expr {[verdict $reference $other] ? "" : "refused"}
}

# BAD INPUTS
check "missing file fails" {fails_with {compare_values [file join $scratch none.csv] $reference ss_hot} {missing}}
check "missing row fails" {fails_with {compare_values $reference [values_file no_supply 5.0 ""] ss_hot} {no supply_step at ss_hot}}
check "row at another corner only fails" {fails_with {compare_values $reference $reference tt} {no settle at tt}}
check "garbled value fails" {fails_with {compare_values $reference [values_file garbled 5.0 fast] ss_hot} {garbled}}
check "other columns fail" {
    set path [file join $scratch columns.csv]
    set file [open $path w]
    puts $file "row,value\nsettle,5.0"
    close $file
    fails_with {compare_values $reference $path ss_hot} {columns}
}

file delete -force $scratch
puts DONE
exit [expr {$failed > 0}]
