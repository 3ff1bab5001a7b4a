package require Tcl 8.6
package provide header 1.0

# usage: header derive HEADER FOLDER, returns the derived header's path in FOLDER
#
# ngspice turns every parameter that carries a process-variation term into a
# function and keeps a commented copy of each model line that uses it, and
# subcircuit expansion repeats those comments in every instance (about 800 KB
# a transistor).  With MC_PR_SWITCH at 0 the terms are zero, so the derived
# header includes copies of the kit's parameter files without them.

namespace eval header {
    namespace export derive strip switch
    namespace ensemble create
    variable parameter_files {parameters_fet_* parameters_res_* parameters_cap_*}
}

proc header::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {error "header: cannot read $path"}
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc header::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# value of MC_PR_SWITCH, last definition wins as in ngspice
proc header::switch {text} {
    set value {}
    foreach line [split $text \n] {
        foreach {-> found} [regexp -all -inline -nocase {\mMC_PR_SWITCH\s*=\s*([^\s\}]+)} $line] {
            if {[regexp -nocase {^\s*\.param\M} $line]} {set value $found}
        }
    }
    return $value
}

# a parameter file without its process-variation terms
proc header::strip {text} {
    set result {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {MC_PR_SWITCH} $line]} {
            if {![regexp -nocase {^(\.param\s+\w+\s*=\s*\{[^\{\}]*\})\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*\w+\(.*\)\s*$} \
                    $line -> kept]} {
                error "header: unrecognised process-variation term in '$line'"
            }
            set line $kept
            incr count
        }
        lappend result $line
    }
    return [list [join $result \n] $count]
}

proc header::derive {path folder} {
    variable parameter_files
    set text [slurp $path]
    set value [switch $text]
    if {$value eq ""} {error "header: $path does not set MC_PR_SWITCH"}
    if {![string is double -strict $value] || $value != 0} {
        error "header: $path sets MC_PR_SWITCH=$value, and only a header with the switch at 0 can drop the process-variation terms"
    }
    file mkdir $folder
    set base [file dirname [file normalize $path]]
    set lines {}
    set copied {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            error "header: $path calls a library section ($line); give the sections' includes"
        }
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $line -> head name tail]} {
            set name [string trim $name {"'}]
            set source [file normalize [file join $base $name]]
            if {![file isfile $source]} {error "header: $path includes $source, which does not exist"}
            set tail_name [file tail $source]
            set matched 0
            foreach pattern $parameter_files {
                if {[string match $pattern $tail_name]} {set matched 1}
            }
            if {$matched} {
                if {$tail_name in $copied} {error "header: $path includes $tail_name twice"}
                lassign [strip [slurp $source]] stripped count
                set source [file join [file normalize $folder] $tail_name]
                spit $source $stripped
                lappend copied $tail_name
            }

            # the derived header sits in another folder, so every include becomes absolute
            set line "$head$source$tail"
        }
        lappend lines $line
    }
    if {![llength $copied]} {error "header: $path includes no parameters_fet, _res or _cap file"}
    set derived [file join [file normalize $folder] derived_header.spice]
    spit $derived [join $lines \n]
    return $derived
}
