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
