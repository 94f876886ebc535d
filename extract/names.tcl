# Net names as the extraction scripts take them, joined by commas: NAME, a
# range T1..T127, or a pattern with * or ? (a_* for every unlabelled net)
proc extract_net_names {names} {
    set nets {}
    foreach name [split $names ,] {
        if {[regexp {^([A-Za-z_]+)(\d+)\.\.([A-Za-z_]+)(\d+)$} $name -> base first other last]} {
            if {$base ne $other || $first > $last} {
                error "'$name' is not a range of one net name"
            }
            for {set index $first} {$index <= $last} {incr index} {
                lappend nets $base$index
            }
        } elseif {[regexp {^[A-Za-z_*?][A-Za-z0-9_*?]*$} $name]} {
            lappend nets $name
        } else {
            error "'$name' is not a net name, a range or a pattern"
        }
    }
    return $nets
}
