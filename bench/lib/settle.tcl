package require Tcl 8.6
package provide settle 1.0

# Delay of the deskew line while its code moves, read on short bursts of
# edges.  Every deck of a bench carries the same bursts, so a deck that steps
# its code is compared edge by edge with a deck that holds the new code from
# its operating point.

namespace eval settle {
    variable ui 500e-12
    variable edges_per_burst 4
    # a crossing of a burst is looked for from this long before its first
    # edge, and its output crossing at most reach after its input's
    variable lead 0.1e-9
    variable reach 3e-9
}

# data offsets from the idle high level: fall, rise, fall, rise one UI apart.
# With dense, the flat parts of each burst's window carry a point every dense
# seconds, each a breakpoint that bounds the time step there, so that the
# idle time between bursts may take long steps.
proc settle::burst_source {name plus minus swing bursts edge {dense 0}} {
    variable ui
    variable edges_per_burst
    variable lead
    variable reach
    set points [list 0 0]
    set half [expr {$edge / 2.0}]
    foreach start $bursts {
        set corners {}
        set level 0
        for {set k 0} {$k < $edges_per_burst} {incr k} {
            set at [expr {$start + $k * $ui}]
            set to [expr {$k % 2 ? 0 : -$swing}]
            lappend corners [list [expr {$at - $half}] $level] [list [expr {$at + $half}] $to]
            set level $to
        }
        if {$dense > 0} {
            set end [expr {$start + $edges_per_burst * $ui + $reach}]
            for {set t [expr {$start - $lead}]} {$t < $end} {set t [expr {$t + $dense}]} {
                if {[near_edge $start $t [expr {$half + $dense / 2.0}]]} continue
                lappend corners [list $t [level_at $start $t $swing $half]]
            }
        }
        foreach corner [lsort -real -index 0 $corners] {
            lappend points [format %.6g [lindex $corner 0]] [lindex $corner 1]
        }
    }
    return "$name $plus $minus pwl([join $points { }])"
}

proc settle::near_edge {start t margin} {
    variable ui
    variable edges_per_burst
    for {set k 0} {$k < $edges_per_burst} {incr k} {
        if {abs($t - $start - $k * $ui) <= $margin} {return 1}
    }
    return 0
}

# a burst's level at t away from its edges
proc settle::level_at {start t swing half} {
    variable ui
    variable edges_per_burst
    set level 0
    for {set k 0} {$k < $edges_per_burst} {incr k} {
        if {$t > $start + $k * $ui + $half} {set level [expr {$k % 2 ? 0 : -$swing}]}
    }
    return $level
}

# control lines that echo "edge BURST K TIN DELAY" for every edge; the delay
# comes from one measure, because ngspice keeps six digits of a measured
# time, which 10 us into a run are 10 ps
proc settle::measure_lines {bursts input output} {
    variable edges_per_burst
    variable lead
    lassign $input ip in
    lassign $output op on
    set lines [list "let din=v($ip)-v($in)" "let dout=v($op)-v($on)"]
    set index 0
    foreach start $bursts {
        set from [format %.6g [expr {$start - $lead}]]
        for {set k 1} {$k <= $edges_per_burst} {incr k} {
            lappend lines "let tin=-1" "let delay=-1" \
                "meas tran tin when din=0 td=$from cross=$k" \
                "meas tran delay trig din val=0 td=$from cross=$k targ dout val=0 td=$from cross=$k" \
                "echo edge $index $k \$&tin \$&delay"
        }
        incr index
    }
    return $lines
}

proc settle::number {value line} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {error "garbled line: $line"}
    return $value
}

# burst index -> list of edge delays; every edge of every burst once, each
# crossing inside its burst, the output after the input
proc settle::parse_edges {text bursts} {
    variable edges_per_burst
    variable lead
    variable reach
    variable ui
    set table [dict create]
    foreach line [split $text \n] {
        if {![string match "edge *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {error "garbled line: $line"}
        lassign $fields - index k tin delay
        if {![string is integer -strict $index] || ![string is integer -strict $k]
                || $index < 0 || $index >= [llength $bursts] || $k < 1 || $k > $edges_per_burst} {
            error "garbled line: $line"
        }
        number $tin $line
        number $delay $line
        if {$tin < 0} {error "failed crossing in burst $index, edge $k: $line"}
        set start [lindex $bursts $index]
        set early [expr {$start - $lead}]
        set late [expr {$start + $edges_per_burst * $ui}]
        if {$tin < $early || $tin > $late} {error "input crossing outside its burst at [format %.4g $start] s: $line"}
        if {$delay <= 0} {error "failed output crossing in burst $index, edge $k: $line"}
        if {$delay > $reach} {error "output crossing more than [format %.3g $reach] s after its input in burst $index, edge $k: $line"}
        if {[dict exists $table [list $index $k]]} {error "repeated edge $index $k"}
        dict set table [list $index $k] $delay
    }
    set result [dict create]
    for {set index 0} {$index < [llength $bursts]} {incr index} {
        set delays {}
        for {set k 1} {$k <= $edges_per_burst} {incr k} {
            if {![dict exists $table [list $index $k]]} {error "no edge $k in burst $index"}
            lappend delays [dict get $table [list $index $k]]
        }
        dict set result $index $delays
    }
    return $result
}

# mean delay of each burst, rising and falling edges alike
proc settle::burst_means {edges} {
    set means [dict create]
    dict for {index delays} $edges {
        dict set means $index [mean $delays]
    }
    return $means
}

# error of each burst of a moving deck against a held deck, edge by edge,
# the held deck's edges averaged over its own bursts
proc settle::errors {moving held} {
    if {![dict size $held]} {error "no bursts in the held deck"}
    set means {}
    set count [llength [lindex [dict values $held] 0]]
    for {set k 0} {$k < $count} {incr k} {
        lappend means [mean [lmap delays [dict values $held] {lindex $delays $k}]]
    }
    set result [dict create]
    dict for {index delays} $moving {
        if {[llength $delays] != $count} {error "burst $index has [llength $delays] edges, the held deck $count"}
        set differences [lmap a $delays b $means {expr {$a - $b}}]
        dict set result $index [mean $differences]
    }
    return $result
}

# largest less smallest burst mean of a held deck, which must stay put
proc settle::drift {edges} {
    set means [dict values [burst_means $edges]]
    return [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
}

# mean fine step from the held decks at the fine ends
proc settle::fine_step {top bottom {codes 63}} {
    set top_mean [mean [dict values [burst_means $top]]]
    set bottom_mean [mean [dict values [burst_means $bottom]]]
    set step [expr {($top_mean - $bottom_mean) / $codes}]
    if {$step <= 0} {error "the line's delay does not rise from fine 0 to fine $codes"}
    return $step
}

proc settle::mean {values} {
    if {![llength $values]} {error "no values"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# {label error} of the largest error in size among {label error} pairs
proc settle::worst {pairs} {
    if {![llength $pairs]} {error "no errors to judge"}
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {abs([lindex $pair 1]) > abs([lindex $best 1])} {set best $pair}
    }
    return $best
}

# a step deck starts at its old code, so before the step its error has the
# sign of old less new
proc settle::check_start {error_before from to} {
    if {($to > $from && $error_before >= 0) || ($to < $from && $error_before <= 0)} {
        error "the deck from fine $from to $to does not start on the far side of the new code's delay ([format %.3g $error_before] s before the step)"
    }
}
