package require Tcl 8.6
package provide threshold 1.0

namespace eval threshold {
    namespace export bisect parse_trials replay pad_referred_mv iterations
    namespace ensemble create
}

# bisection on a monotone decision, 1 above the threshold; the bracket must
# leave both bounds, or the threshold lies outside them

proc threshold::bisect {low high steps decide} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bisect: bounds must be numbers with low < high, got '$low' '$high'"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "bisect: steps must be a positive integer, got '$steps'"
    }
    set bottom $low
    set top $high
    set levels {}
    for {set n 0} {$n < $steps} {incr n} {
        set mid [expr {($low + $high) / 2.0}]
        set decision [{*}$decide $mid]
        if {$decision ni {0 1}} {
            error "bisect: decision at $mid is '$decision', not 0 or 1"
        }
        lappend levels $mid
        if {$decision} {set high $mid} else {set low $mid}
    }
    if {$low == $bottom || $high == $top} {
        error "bisect: converged onto a bound ($bottom to $top), so the threshold lies outside them"
    }
    return [dict create low $low high $high levels $levels]
}

# lines "trial LEVEL PAD VREF DECISION" from the deck's log

proc threshold::parse_trials {text} {
    set trials {}
    foreach line [split $text \n] {
        if {![regexp {^\s*trial\s} $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 4} {error "parse_trials: garbled line '$line'"}
        lassign $fields level pad vref decision
        foreach value [list $level $pad $vref] {
            if {![string is double -strict $value]} {error "parse_trials: garbled line '$line'"}
        }
        if {$decision ni {0 1}} {error "parse_trials: decision '$decision' in '$line'"}
        lappend trials [list $level $pad $vref $decision]
    }
    if {![llength $trials]} {error "parse_trials: no trial lines"}
    return $trials
}

# the logged search must be the bisection that its own decisions give, to a
# sixteenth of its last step because the log rounds its levels; returns the
# threshold at the pad and the mean vref, both in volts

proc threshold::replay {low high steps trials} {
    if {[llength $trials] != $steps} {
        error "replay: [llength $trials] trials logged, $steps expected"
    }
    set ::threshold::queue $trials
    set ::threshold::tolerance [expr {($high - $low) / 2.0 ** $steps / 16.0}]
    set result [bisect $low $high $steps ::threshold::logged]
    set levels [dict get $result levels]
    set ends {}
    foreach end [list [dict get $result low] [dict get $result high]] {
        lappend ends [lindex $trials [lsearch -exact -real $levels $end] 1]
    }
    set vref_sum 0.0
    foreach trial $trials {
        set vref_sum [expr {$vref_sum + [lindex $trial 2]}]
    }
    set threshold [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
    return [list $threshold [expr {$vref_sum / [llength $trials]}]]
}

proc threshold::logged {level} {
    set ::threshold::queue [lassign $::threshold::queue trial]
    lassign $trial logged pad vref decision
    if {abs($logged - $level) > $::threshold::tolerance} {
        error "replay: the deck tried $logged where the bisection asks for $level"
    }
    return $decision
}

proc threshold::pad_referred_mv {threshold vref} {
    foreach value [list $threshold $vref] {
        if {![string is double -strict $value]} {error "pad_referred_mv: '$value' is not a number"}
    }
    return [expr {($threshold - $vref) * 1000.0}]
}

# solver iterations of a log, the sum of its "Total iterations" lines; a
# reset clears the count, so every run prints its own line
proc threshold::iterations {text} {
    set total 0
    set count 0
    foreach {-> value} [regexp -all -inline -line {^\s*Total iterations\s*=\s*(\S+)\s*$} $text] {
        if {![string is integer -strict $value] || $value < 0} {error "iterations: '$value' is not a count"}
        incr total $value
        incr count
    }
    if {!$count} {error "iterations: no iteration count (rusage) in the log"}
    return $total
}
