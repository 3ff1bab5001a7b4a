#!/usr/bin/env tclsh
# usage: tclsh bench/review/tie_code.tcl CORNER OFFSET_LOG TABLE ?CORNER OFFSET_LOG TABLE ...?
# OFFSET_LOG is the path deck's log at that corner (its path_offset_ps line),
# TABLE the deskew line's "code delay_ps" table there (deskew_line.tcl -table).
# Fine codes missing from a table are interpolated between the ends of their tap.

namespace eval tie {}

proc tie::read_offset {text} {
    set found [regexp -all -inline -line {^path_offset_ps = (\S+)$} $text]
    if {[llength $found] != 2} {error "read_offset: expected one path_offset_ps line"}
    set value [lindex $found 1]
    if {![string is double -strict $value]} {error "read_offset: path_offset_ps is '$value'"}
    return $value
}

# code -> delay in ps, each tap filled in from its fine 0 and fine 63
proc tie::read_table {text} {
    set table [dict create]
    foreach line [split [string trim $text] \n] {
        if {[string trim $line] eq "" || [string match code* $line]} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] ||
                ![string is double -strict [lindex $line 1]]} {
            error "read_table: garbled line '$line'"
        }
        dict set table [lindex $line 0] [lindex $line 1]
    }
    set measured [dict size $table]
    for {set tap 0} {$tap < 4} {incr tap} {
        set first [expr {64 * $tap}]
        set last [expr {$first + 63}]
        if {![dict exists $table $first] || ![dict exists $table $last]} {
            error "read_table: tap $tap lacks fine 0 or fine 63"
        }
        for {set code $first} {$code <= $last} {incr code} {
            if {![dict exists $table $code]} {
                set share [expr {($code - $first) / 63.0}]
                dict set table $code [expr {[dict get $table $first] + $share * ([dict get $table $last] - [dict get $table $first])}]
            }
        }
    }
    return [list $table $measured]
}

# corners: list of {name offset_ps table}; the code whose delay above the
# middle of the range, averaged over corners, is nearest the mean offset.
# Overlapping taps give near twins, and within 1 ps the code nearer the
# middle of its fine range is taken, because the fine stage's swing is
# smallest at its ends.
proc tie::choose {corners} {
    if {![llength $corners]} {error "choose: no corners"}
    set mean 0.0
    foreach corner $corners {set mean [expr {$mean + [lindex $corner 1]}]}
    set mean [expr {$mean / [llength $corners]}]
    set misses {}
    for {set code 0} {$code < 256} {incr code} {
        set above 0.0
        foreach corner $corners {
            lassign $corner name offset table
            set delays [dict values $table]
            set middle [expr {([tcl::mathfunc::min {*}$delays] + [tcl::mathfunc::max {*}$delays]) / 2.0}]
            set above [expr {$above + [dict get $table $code] - $middle}]
        }
        lappend misses [expr {abs($above / [llength $corners] - $mean)}]
    }
    set least [tcl::mathfunc::min {*}$misses]
    set best ""
    for {set code 0} {$code < 256} {incr code} {
        if {[lindex $misses $code] > $least + 1.0} continue
        set spread [expr {abs($code % 64 - 31.5)}]
        if {$best eq "" || $spread < $best_spread} {
            set best $code
            set best_spread $spread
        }
    }
    return [list $best $mean]
}

# early reach must cover 60 ps of late data plus the offset, late reach 60 ps less it
proc tie::reach {table code offset} {
    set delays [dict values $table]
    set early [expr {[dict get $table $code] - [tcl::mathfunc::min {*}$delays]}]
    set late [expr {[tcl::mathfunc::max {*}$delays] - [dict get $table $code]}]
    return [dict create early $early late $late early_need [expr {60 + $offset}] late_need [expr {60 - $offset}]]
}

proc tie::slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

if {[info script] eq $::argv0} {
    if {[llength $argv] == 0 || [llength $argv] % 3} {
        puts stderr "usage: tclsh bench/review/tie_code.tcl CORNER OFFSET_LOG TABLE ..."
        exit 2
    }
    if {[catch {
        set corners {}
        set counts {}
        foreach {name log tablefile} $argv {
            lassign [tie::read_table [tie::slurp $tablefile]] table measured
            lappend corners [list $name [tie::read_offset [tie::slurp $log]] $table]
            lappend counts $name $measured
        }
        lassign [tie::choose $corners] code mean
    } message]} {
        puts stderr "tie_code: $message"
        exit 1
    }
    puts "mean_offset_ps = [format %.1f $mean]"
    puts "tie_code = $code"
    puts "tie_coarse = [expr {$code / 64}]"
    puts "tie_fine = [expr {$code % 64}]"
    set met 1
    foreach corner $corners {
        lassign $corner name offset table
        set r [tie::reach $table $code $offset]
        puts "${name}_measured_codes = [dict get $counts $name]"
        puts "${name}_path_offset_ps = [format %.1f $offset]"
        foreach side {early late} {
            puts "${name}_${side}_reach_ps = [format %.1f [dict get $r $side]]"
            puts "${name}_${side}_need_ps = [format %.1f [dict get $r ${side}_need]]"
            if {[dict get $r $side] < [dict get $r ${side}_need]} {set met 0}
        }
    }
    puts "reach_met = $met"
}
