package require Tcl 8.6
package provide edges 1.0

namespace eval edges {
    namespace export pair_lines parse_pairs parse_starts pattern_source pattern_lines parse_pattern \
        pattern_jitter
    namespace ensemble create
}

# control lines

# settings: list of {label {name value ...} ?stop?}; label is one word.
# options: -input {p n} -output {p n} -rise -fall -stop -step -threshold
# -apply alterparam|alter -start {expression ...}
# With -apply alter each name is a source whose dc value is set, and the
# circuit is not reloaded between settings.
proc edges::pair_lines {settings args} {
    set o [dict merge {-input {inp inn} -output {outp outn} -step 1e-12 -threshold 0.5 -apply alterparam -start {}} $args]
    foreach key {-rise -fall -stop} {
        if {![dict exists $o $key]} {error "pair_lines: $key is required"}
    }
    set apply [dict get $o -apply]
    if {$apply ni {alterparam alter}} {error "pair_lines: -apply is alterparam or alter, not $apply"}
    lassign [dict get $o -input] ip in
    lassign [dict get $o -output] op on
    set rise [dict get $o -rise]
    set fall [dict get $o -fall]
    set level [dict get $o -threshold]
    set starts [dict get $o -start]
    set lines {}
    foreach setting $settings {
        lassign $setting label params stop
        if {[llength $label] != 1} {error "pair_lines: label '$label' is not one word"}
        if {$stop eq ""} {set stop [dict get $o -stop]}
        if {$stop <= $fall} {error "pair_lines: stop $stop at $label is not after the fall"}
        if {$apply eq "alterparam"} {
            foreach {name value} $params {lappend lines "alterparam $name=$value"}
            lappend lines "reset"
        } else {
            foreach {name value} $params {lappend lines "alter $name dc=$value"}
        }
        lappend lines "tran [dict get $o -step] $stop 0 [dict get $o -step]"
        foreach name {tin_r tout_r tin_f tout_f before middle after} {lappend lines "let $name=-1"}
        lappend lines \
            "meas tran tin_r when v($ip)=v($in) rise=1" \
            "meas tran tout_r when v($op)=v($on) rise=1" \
            "meas tran tin_f when v($ip)=v($in) fall=1" \
            "meas tran tout_f when v($op)=v($on) fall=1" \
            "let outdiff=v($op)-v($on)" \
            "meas tran before find outdiff at=[expr {$rise - 5e-12}]" \
            "meas tran middle max outdiff from=$rise to=$stop" \
            "meas tran after find outdiff at=[expr {$stop - 5e-12}]" \
            "let settled=0" \
            "if ((0 - before) gt $level) and (middle gt $level) and ((0 - after) gt $level)" \
            "let settled=1" "end" \
            "echo edge $label \$&tin_r \$&tout_r \$&tin_f \$&tout_f \$&settled"
        if {[llength $starts]} {
            # a failed find leaves 1e99, which parse_starts refuses
            set names {}
            set k 0
            foreach expression $starts {
                lappend lines "let probe$k=$expression" "let start$k=1e99" "meas tran start$k find probe$k at=0"
                lappend names "\$&start$k"
                incr k
            }
            lappend lines "echo start $label [join $names { }]"
        }
        lappend lines "destroy all"
    }
    return $lines
}

# a PWL source of a bit pattern with straight edges; bits start after lead
proc edges::pattern_source {name plus minus low high bits period edge lead} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set points [list 0 $level]
    set edge [expr {double($edge)}]
    set t $lead
    set previous [lindex $bits 0]
    foreach bit [lrange $bits 1 end] {
        set t [expr {$t + $period}]
        if {$bit != $previous} {
            set from [expr {$previous ? $high : $low}]
            set to [expr {$bit ? $high : $low}]
            lappend points [format %.6g [expr {$t - $edge / 2.0}]] $from [format %.6g [expr {$t + $edge / 2.0}]] $to
        }
        set previous $bit
    }
    return "$name $plus $minus pwl([join $points { }])"
}

# crossings of every edge of a pattern, one line per edge
proc edges::pattern_lines {settings bits args} {
    set o [dict merge {-input {inp inn} -output {outp outn} -step 2e-12} $args]
    if {![dict exists $o -stop]} {error "pattern_lines: -stop is required"}
    lassign [dict get $o -input] ip in
    lassign [dict get $o -output] op on
    set counts [edge_counts $bits]
    set lines {}
    foreach setting $settings {
        lassign $setting label params
        if {[llength $label] != 1} {error "pattern_lines: label '$label' is not one word"}
        foreach {name value} $params {lappend lines "alterparam $name=$value"}
        lappend lines "reset" "tran [dict get $o -step] [dict get $o -stop] 0 [dict get $o -step]"
        foreach {direction count} $counts {
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines "let tin=-1" "let tout=-1" \
                    "meas tran tin when v($ip)=v($in) $direction=$k" \
                    "meas tran tout when v($op)=v($on) $direction=$k" \
                    "echo crossing $label $direction $k \$&tin \$&tout"
            }
        }
        lappend lines "destroy all"
    }
    return $lines
}

proc edges::edge_counts {bits} {
    set rise 0
    set fall 0
    set previous [lindex $bits 0]
    foreach bit [lrange $bits 1 end] {
        if {$bit && !$previous} {incr rise}
        if {!$bit && $previous} {incr fall}
        set previous $bit
    }
    return [list rise $rise fall $fall]
}

# log readers

proc edges::number {value line} {
    if {![string is double -strict $value]} {error "garbled line: $line"}
    return $value
}

# label -> {rise_delay fall_delay}
proc edges::parse_pairs {text labels} {
    set table [dict create]
    foreach line [split $text \n] {
        if {![string match "edge *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {error "garbled line: $line"}
        lassign $fields - label tin_r tout_r tin_f tout_f settled
        foreach value [list $tin_r $tout_r $tin_f $tout_f $settled] {number $value $line}
        if {$tin_r <= 0 || $tout_r <= 0 || $tin_f <= 0 || $tout_f <= 0} {error "failed crossing at $label: $line"}
        if {$settled != 1} {error "edges not settled at $label: $line"}
        if {$tout_r <= $tin_r || $tout_f <= $tin_f} {error "output before input at $label: $line"}
        if {[dict exists $table $label]} {error "repeated setting $label"}
        dict set table $label [list [expr {$tout_r - $tin_r}] [expr {$tout_f - $tin_f}]]
    }
    foreach label $labels {
        if {![dict exists $table $label]} {error "no edge pair at $label"}
    }
    return $table
}

# label -> {value ...} of the -start expressions at time zero
proc edges::parse_starts {text labels count} {
    set table [dict create]
    foreach line [split $text \n] {
        if {![string match "start *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 2} {error "garbled line: $line"}
        set label [lindex $fields 1]
        set values [lrange $fields 2 end]
        foreach value $values {
            number $value $line
            if {abs($value) > 1e6} {error "failed start value at $label: $line"}
        }
        if {[dict exists $table $label]} {error "repeated setting $label"}
        dict set table $label $values
    }
    foreach label $labels {
        if {![dict exists $table $label]} {error "no start values at $label"}
    }
    return $table
}

# label -> {rise {delays} fall {delays}}
proc edges::parse_pattern {text labels bits} {
    set counts [edge_counts $bits]
    set table [dict create]
    foreach line [split $text \n] {
        if {![string match "crossing *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {error "garbled line: $line"}
        lassign $fields - label direction index tin tout
        if {$direction ni {rise fall} || ![string is integer -strict $index]} {error "garbled line: $line"}
        foreach value [list $tin $tout] {number $value $line}
        if {$tin <= 0 || $tout <= $tin} {error "failed crossing at $label: $line"}
        set key [list $label $direction]
        dict lappend table $key [expr {$tout - $tin}]
    }
    set result [dict create]
    foreach label $labels {
        if {![dict exists $table [list $label rise]] && ![dict exists $table [list $label fall]]} {
            error "no pattern crossings at $label"
        }
        foreach {direction count} $counts {
            set key [list $label $direction]
            set got [expr {[dict exists $table $key] ? [llength [dict get $table $key]] : 0}]
            if {$got != $count} {error "$label: $got $direction crossings, expected $count"}
        }
        dict set result $label [dict create rise [dict get $table [list $label rise]] fall [dict get $table [list $label fall]]]
    }
    return $result
}

# peak to peak of the delay over the edges of each direction, and over every
# edge of both, which adds the rise and fall difference
proc edges::pattern_jitter {delays} {
    set spreads [dict create]
    foreach direction {rise fall} {
        set values [dict get $delays $direction]
        if {![llength $values]} {error "no $direction edges"}
        dict set spreads $direction [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    set every [concat [dict get $delays rise] [dict get $delays fall]]
    dict set spreads all [expr {[tcl::mathfunc::max {*}$every] - [tcl::mathfunc::min {*}$every]}]
    return $spreads
}
