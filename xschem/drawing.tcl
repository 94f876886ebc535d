proc revision {} {
    if {[catch {exec git rev-parse --short HEAD} commit]
            || [catch {exec git status --porcelain} changes]} {
        error "cannot read the git revision"
    }
    return [expr {$changes eq "" ? $commit : "$commit-dirty"}]
}

# Pins of a symbol as {name x y}
proc symbol_pins {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set pins {}
    foreach {- left top right bottom name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\w+\}$} $text] {
        lappend pins [list $name [expr {round(($left + $right) / 2)}] [expr {round(($top + $bottom) / 2)}]]
    }
    return $pins
}

# xschem reads a code block as a quoted attribute, so its braces and
# quotes are escaped
proc escaped {text} {
    return [string map [list \{ \\\{ \} \\\} \" \\\\\"] $text]
}

# SCHEMATIC LINES
set lines {}
set label_count 0

proc emit {text} {
    global lines
    lappend lines $text
}

# Pins drawn on one point join in xschem, so two nets there would short
proc label {x y net {side left}} {
    global label_count placed
    if {[info exists placed($x,$y)] && $placed($x,$y) ne $net} {
        error "labels $placed($x,$y) and $net fall on one point ($x, $y)"
    }
    set placed($x,$y) $net
    incr label_count
    set flip [expr {$side eq "right"}]
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$label_count sig_type=std_logic lab=$net}"
}

# A tap switch in two fingers, drain above, gate left, source below, body right
proc nfet {name x y drain gate source body width length} {
    emit "C {sky130_fd_pr/nfet_01v8.sym} $x $y 0 0 {name=$name\nL=$length\nW=$width\nnf=2\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=nfet_01v8\nspiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $drain
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] [expr {$y + 30}] $source
    label [expr {$x + 20}] $y $body
}
