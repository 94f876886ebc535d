set failed 0

proc result {name problem} {
    global failed
    if {$problem eq ""} {
        puts "PASS: $name"
    } else {
        incr failed
        puts "FAIL: $name: [string map {\n " "} $problem]"
    }
}

proc check {name script} {
    if {[catch {uplevel #0 $script} problem]} {
        set problem "error: $problem"
    }
    result $name $problem
}

proc refuses {name script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        result $name "accepted it"
    } elseif {![regexp -nocase -- $pattern $message]} {
        result $name "refused for another reason: $message"
    } else {
        result $name ""
    }
}

proc fails_with {script words} {
    if {![catch {uplevel #0 $script} message]} {
        return "did not fail"
    }
    foreach word $words {
        if {[string first $word $message] < 0} {
            return "message does not say '$word': $message"
        }
    }
    return ""
}

# Runs a Tcl script with this interpreter, its output into the two files,
# and returns its exit status, standard output and standard error
proc run_script {script arguments out err} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run: $message"
        }
        set status [lindex $code 2]
    }
    set texts {}
    foreach path [list $out $err] {
        set file [open $path]
        lappend texts [read $file]
        close $file
    }
    return [list $status {*}$texts]
}
