if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cace/models.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]

foreach name {PDK_ROOT PDK} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "models: $name is not set"
        exit 1
    }
}
set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {
    puts stderr "models: $library is missing"
    exit 1
}

# CORNERS
# The passive corner goes with the process corner as in the sign-off corners
# (ss with high R and C, ff with low). The kit pairs its passive corners with
# tt only, so they are swapped into the ss and ff sections here.
set corners {tt nom ss high ff low}

proc section {path name} {
    set file [open $path]
    set text [read $file]
    close $file

    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [string map {\" "" ' ""} [regexp -all -inline {\S+} $line]]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2}]
            continue
        }
        switch -- [lindex $words 0] {
            .endl {return $lines}
            .lib {lappend lines {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]}
            .include {lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"}
            default {
                if {[string match .* $line]} {
                    lappend lines $line
                }
            }
        }
    }
    error "section $name is missing from $path"
}

proc corner_models {library name passive} {
    set text [join [section $library $name] \n]
    if {$passive ne "nom"} {
        if {![string match *res_nom* $text]} {
            error "section $name of $library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$passive cap_nom cap_$passive \
            res_typical__cap_typical res_${passive}__cap_$passive] $text]
    }
    return $text
}

# WRITING
file mkdir $folder
foreach {process passive} $corners {
    foreach {name title} [list $process "" ${process}_mm ", mismatch"] {
        if {[catch {corner_models $library $name $passive} text]} {
            puts stderr "models: $text"
            exit 1
        }
        set file [open [file join $folder $name.spice] w]
        puts $file "* $process transistors, $passive resistors and capacitors$title"
        puts $file $text
        close $file
    }
}
