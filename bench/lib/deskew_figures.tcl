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
    set reversals [llength [lsearch -all -exact [lmap s $steps {expr {$s <= 0}}] 1]]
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

# fine figures over the given taps: reversals summed, the largest step, and
# the largest step over the smallest mean step
proc deskew::fine_worst {table {taps {0 1 2 3}}} {
    if {![llength $taps]} {error "no tap to judge"}
    set reversals 0
    set largest -Inf
    set mean Inf
    foreach tap $taps {
        set fine [fine_figures $table $tap]
        incr reversals [dict get $fine reversals]
        set largest [expr {max($largest, [dict get $fine largest])}]
        set mean [expr {min($mean, [dict get $fine mean])}]
    }
    if {$mean <= 0} {error "fine range not positive"}
    return [dict create reversals $reversals largest $largest ratio [expr {$largest / $mean}]]
}

# codes split into decks of at most size; with overlap each deck after the
# first starts on the last code of the one before, so that every deck of a
# mismatch sample shares a code with another and their draws can be compared
proc deskew::pieces {codes size overlap} {
    set count [expr {int(ceil([llength $codes] / double($size)))}]
    if {$count < 2} {return [list $codes]}
    set length [expr {int(ceil([llength $codes] / double($count)))}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set first [expr {$k * $length - ($overlap && $k > 0)}]
        lappend result [lrange $codes $first [expr {($k + 1) * $length - 1}]]
    }
    return $result
}

# true when links ({a b} pairs) join every name
proc deskew::joined {names links} {
    set reached [list [lindex $names 0]]
    set grown 1
    while {$grown} {
        set grown 0
        foreach link $links {
            lassign $link a b
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set grown 1
            }
        }
    }
    return [expr {[llength $reached] == [llength [lsort -unique $names]]}]
}

# a delay table written by the bench (tap, fine, mean, rise and fall in ps)
proc deskew::read_delays {text} {
    set table [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {error "garbled delay line: $line"}
        lassign $fields tap fine mean
        if {![string is integer -strict $tap] || ![string is integer -strict $fine]} {error "garbled delay line: $line"}
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value] || $value <= 0} {error "garbled delay line: $line"}
        }
        if {[dict exists $table [list $tap $fine]]} {error "repeated code $tap:$fine"}
        dict set table [list $tap $fine] [expr {$mean * 1e-12}]
    }
    if {![dict size $table]} {error "no delay lines"}
    return $table
}

# largest difference of a tap's fine curve (delay less its fine-0 delay)
# against the reference tap's, sign kept: {difference fine}
proc deskew::curve_difference {table tap {reference 0}} {
    set worst 0.0
    set at 0
    for {set fine 1} {$fine < 64} {incr fine} {
        set own [expr {[delay $table $tap $fine] - [delay $table $tap 0]}]
        set other [expr {[delay $table $reference $fine] - [delay $table $reference 0]}]
        if {abs($own - $other) > abs($worst)} {
            set worst [expr {$own - $other}]
            set at $fine
        }
    }
    return [list $worst $at]
}

# fine codes whose delay does not rise above the code below
proc deskew::reversed_steps {table tap} {
    set codes {}
    for {set fine 1} {$fine < 64} {incr fine} {
        if {[delay $table $tap $fine] <= [delay $table $tap [expr {$fine - 1}]]} {lappend codes $fine}
    }
    return $codes
}

# a jitter table written by the bench (tap, fine, and the spreads over every
# edge, rising edges and falling edges in ps); {tap fine} -> spread of every edge
proc deskew::read_jitter {text} {
    set table [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {error "garbled jitter line: $line"}
        lassign $fields tap fine every
        if {![string is integer -strict $tap] || ![string is integer -strict $fine]} {error "garbled jitter line: $line"}
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value] || $value < 0} {error "garbled jitter line: $line"}
        }
        if {[dict exists $table [list $tap $fine]]} {error "repeated code $tap:$fine"}
        dict set table [list $tap $fine] [expr {$every * 1e-12}]
    }
    if {![dict size $table]} {error "no jitter lines"}
    return $table
}

# the code of the largest spread among the given codes, or all: {code spread}
proc deskew::worst_jitter {table {codes {}}} {
    if {![llength $codes]} {set codes [dict keys $table]}
    set worst ""
    set largest -Inf
    foreach code $codes {
        if {![dict exists $table $code]} {error "no jitter at [join $code :]"}
        if {[dict get $table $code] > $largest} {
            set largest [dict get $table $code]
            set worst $code
        }
    }
    return [list $worst $largest]
}

# sum of ngspice's "Total iterations" lines in a log, which must hold count
proc deskew::iterations {text count} {
    set numbers [regexp -all -inline {Total iterations = (\S+)} $text]
    if {[llength $numbers] != 2 * $count} {error "[expr {[llength $numbers] / 2}] iteration counts where $count were due"}
    set total 0
    foreach {- number} $numbers {
        if {![string is integer -strict $number]} {error "garbled iteration count '$number'"}
        incr total $number
    }
    return $total
}

# The first complaint about a finished deck's log, or "" for none.  An
# operating point that fell back to ngspice's transient operating point can
# leave the tail DAC's replica loop in a second state, so it is a fault too.
proc deskew::log_fault {text} {
    if {![string match "*Compatibility modes selected: hs a*" $text]} {
        return "ngspice ran without the kit's hsa compatibility mode"
    }
    foreach pattern {{*Timestep too small*} {*simulation(s) aborted*} {*Error:*} {*error:*}} {
        if {[string match $pattern $text]} {return "ngspice reported [string trim $pattern *]"}
    }
    if {[string match "*Transient op started*" $text]} {
        return "an operating point failed its stepping and fell back to ngspice's transient operating point"
    }
    return ""
}
