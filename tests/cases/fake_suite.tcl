set lines [lassign $argv ending]
foreach line $lines {
    puts $line
}
flush stdout

# ENDING
switch -- $ending {
    error {error "fake suite stopped"}
    kill {exec kill -KILL [pid]}
    hang {after 60000}
    default {exit $ending}
}
