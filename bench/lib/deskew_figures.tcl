package require Tcl 8.6
package provide deskew_figures 1.0

# Figures of the deskew line from a table of delays, keyed {tap fine}.

namespace eval deskew {}

proc deskew::parse_points {text} {
    set points {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} continue
        set fields [lrange [split [string trim $line]] 1 end]
        if {[llength $fields] != 4} {error "garbled point line: $line"}
        lassign $fields tap fine rise fall
        foreach value [list $tap $fine] {
            if {![string is integer -strict $value]} {error "garbled point line: $line"}
        }
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || $value <= 0} {
                error "failed crossing in point line: $line"
            }
        }
        lappend points [list $tap $fine $rise $fall]
    }
    if {[llength $points] == 0} {error "no point lines"}
    return $points
}

proc deskew::delays {points} {
    set table [dict create]
    foreach point $points {
        lassign $point tap fine rise fall
        dict set table [list $tap $fine] [expr {($rise + $fall) / 2.0}]
    }
    return $table
}

proc deskew::delay {table tap fine} {
    if {![dict exists $table [list $tap $fine]]} {error "no point at tap $tap fine $fine"}
    return [dict get $table [list $tap $fine]]
}

# fine sweep of one tap: range, steps, reversals
proc deskew::fine_figures {table tap} {
    set steps {}
    set previous [delay $table $tap 0]
    for {set fine 1} {$fine < 64} {incr fine} {
        set now [delay $table $tap $fine]
        lappend steps [expr {$now - $previous}]
        set previous $now
    }
    set range [expr {[delay $table $tap 63] - [delay $table $tap 0]}]
    set mean [expr {$range / 63.0}]
    set largest [tcl::mathfunc::max {*}$steps]
    set reversals [llength [lsearch -all -exact [lmap s $steps {expr {$s < 0}}] 1]]
    return [dict create range $range mean $mean largest $largest reversals $reversals]
}

# coarse steps at both fine ends, and the worst figures over taps
proc deskew::coarse_figures {table} {
    set steps {}
    set ranges {}
    for {set tap 0} {$tap < 4} {incr tap} {
        lappend ranges [expr {[delay $table $tap 63] - [delay $table $tap 0]}]
    }
    for {set tap 0} {$tap < 3} {incr tap} {
        foreach fine {0 63} {
            lappend steps [expr {[delay $table [expr {$tap + 1}] $fine] - [delay $table $tap $fine]}]
        }
    }
    set total [expr {[delay $table 3 63] - [delay $table 0 0]}]
    return [dict create largest [tcl::mathfunc::max {*}$steps] smallest [tcl::mathfunc::min {*}$steps] \
        fine_smallest [tcl::mathfunc::min {*}$ranges] fine_largest [tcl::mathfunc::max {*}$ranges] range $total]
}

# largest rise against fall difference at outp
proc deskew::duty_error {points} {
    set worst 0.0
    foreach point $points {
        lassign $point tap fine rise fall
        set worst [expr {max($worst, abs($rise - $fall))}]
    }
    return $worst
}

proc deskew::coarse_window {corner} {
    switch -- $corner {
        ff {return {40e-12 55e-12}}
        ss {return {0 110e-12}}
        default {return {0 Inf}}
    }
}

# fine figures over every tap: reversals summed, the largest step, and the
# largest step over the smallest mean step
proc deskew::fine_worst {table} {
    set reversals 0
    set largest -Inf
    set mean Inf
    for {set tap 0} {$tap < 4} {incr tap} {
        set fine [fine_figures $table $tap]
        incr reversals [dict get $fine reversals]
        set largest [expr {max($largest, [dict get $fine largest])}]
        set mean [expr {min($mean, [dict get $fine mean])}]
    }
    if {$mean <= 0} {error "fine range not positive"}
    return [dict create reversals $reversals largest $largest ratio [expr {$largest / $mean}]]
}
