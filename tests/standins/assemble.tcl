# usage: source tests/standins/assemble.tcl; standins::library FOLDER NETLIST NAMES
# A lane library with the named blocks replaced by the behavioural stand-ins
# in this folder, for bringing up the bench and its tests.  The product bench
# (bench/lane.tcl) refuses such a lane.

namespace eval standins {
    variable folder [file dirname [file normalize [info script]]]
}

proc standins::library {dir netlist names} {
    variable folder
    set root [file dirname [file dirname $folder]]
    set parts [list "* leaf cells" [lane::drop_subckts [lane::slurp $netlist] $names]]
    foreach level $lane::levels {
        if {$level in $names} {
            lappend parts "* $level stand-in" [lane::slurp [file join $folder $level.sp]]
        } else {
            set path [file join $root spice $level.sp]
            lappend parts "* $level" [lane::absolute_includes [lane::slurp $path] [file dirname $path]]
        }
    }
    foreach name $names {
        if {$name in $lane::levels} continue
        set path [file join $folder $name.sp]
        if {![file exists $path]} {error "no stand-in for $name"}
        lappend parts "* $name stand-in" [lane::slurp $path]
    }
    lappend parts "* bench drivers" [lane::stdcell_text]
    set text [join $parts \n]\n
    set defined [lane::definitions $text]
    set missing {}
    foreach name [lane::references $text] {
        if {$name ni $defined && ![string match sky130_fd_pr__* $name]} {lappend missing $name}
    }
    if {[llength $missing]} {error "undefined subcircuits: [join $missing {, }]"}
    lane::spit [file join $dir library.spice] $text
    return [file join $dir library.spice]
}
