package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export prbs7 bits_to_words words_to_bits read_wrdata column \
        crossings sample bit_period align eye_height eye_width word_rate integrate energy \
        window_violations smaller
    namespace ensemble create
}

# prbs7, x^7 + x^6 + 1

proc measure::prbs7 {seed count} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "prbs7: seed must be 1 to 127, got '$seed'"
    }
    set state $seed
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# words, bit 0 first on the wire

proc measure::bits_to_words {bits} {
    if {[llength $bits] % 8} {
        error "bits_to_words: [llength $bits] bits is not a whole number of words"
    }
    set words {}
    foreach {b0 b1 b2 b3 b4 b5 b6 b7} $bits {
        set word 0
        set k 0
        foreach b [list $b0 $b1 $b2 $b3 $b4 $b5 $b6 $b7] {
            if {$b ni {0 1}} {error "bits_to_words: bit '$b' is not 0 or 1"}
            set word [expr {$word | ($b << $k)}]
            incr k
        }
        lappend words $word
    }
    return $words
}

proc measure::words_to_bits {words} {
    set bits {}
    foreach word $words {
        if {![string is integer -strict $word] || $word < 0 || $word > 255} {
            error "words_to_bits: '$word' is not an 8-bit word"
        }
        for {set k 0} {$k < 8} {incr k} {
            lappend bits [expr {($word >> $k) & 1}]
        }
    }
    return $bits
}

# wrdata tables

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header of names, then one row of numbers for each time point.
proc measure::read_wrdata {path} {
    if {![file readable $path]} {error "read_wrdata: cannot read '$path'"}
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "read_wrdata: '$path' holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {error "read_wrdata: '$path' has no vectors in its header"}
    foreach name $names {
        if {[string is double -strict $name]} {
            error "read_wrdata: '$path' has no header line (starts with '$name')"
        }
    }
    for {set k 0} {$k < $width} {incr k} {set column($k) {}}
    set row 1
    set last -inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "read_wrdata: '$path' line $row has [llength $fields] fields, expected $width"
        }
        set k 0
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "read_wrdata: '$path' line $row field [expr {$k + 1}] '$value' is not a number"
            }
            lappend column($k) $value
            incr k
        }
        set time [lindex $fields 0]
        if {$time < $last} {error "read_wrdata: '$path' line $row goes back in time"}
        set last $time
    }
    set table [dict create]
    set k 0
    foreach name $names {
        dict set table [string tolower $name] $column($k)
        incr k
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "column: no vector '$name' (have [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

# crossings, interpolated

proc measure::crossings {times values level {direction both}} {
    if {$direction ni {rise fall both}} {error "crossings: direction '$direction'"}
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Values at the query times, which must be ascending.
proc measure::sample {times values queries} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "sample: [llength $times] times against [llength $values] values"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set k 0
    set result {}
    set previous -inf
    foreach query $queries {
        if {$query < $previous} {error "sample: query times must ascend"}
        set previous $query
        if {$query < $first || $query > $last} {
            error "sample: time $query lies outside the waveform ($first to $last)"
        }
        while {$k < $count - 2 && [lindex $times [expr {$k + 1}]] < $query} {incr k}
        set ta [lindex $times $k]
        set tb [lindex $times [expr {$k + 1}]]
        set va [lindex $values $k]
        set vb [lindex $values [expr {$k + 1}]]
        if {$tb == $ta} {
            lappend result $vb
        } else {
            lappend result [expr {$va + ($vb - $va) * ($query - $ta) / ($tb - $ta)}]
        }
    }
    return $result
}

# bit period

# Least-squares slope of crossing time against bit count.  The hint only
# picks out the single-bit gaps, whose mean then numbers the crossings, so a
# hint within a third of the true period returns the simulated period.
proc measure::bit_period {crossings hint} {
    if {[llength $crossings] < 3} {
        error "bit_period: [llength $crossings] crossings, need 3 or more"
    }
    if {![string is double -strict $hint] || $hint <= 0} {error "bit_period: hint '$hint'"}
    set singles {}
    foreach a [lrange $crossings 0 end-1] b [lrange $crossings 1 end] {
        if {round(($b - $a) / $hint) == 1} {lappend singles [expr {$b - $a}]}
    }
    if {![llength $singles]} {error "bit_period: no single-bit gap near the hint $hint"}
    set unit [expr {[tcl::mathop::+ {*}$singles] / [llength $singles]}]

    set origin [lindex $crossings 0]
    set sn 0.0; set st 0.0; set snn 0.0; set snt 0.0; set count 0
    set pairs {}
    set n 0
    set previous $origin
    foreach c $crossings {
        set n [expr {$n + round(($c - $previous) / $unit)}]
        set previous $c
        lappend pairs $n [expr {$c - $origin}]
        set sn [expr {$sn + $n}]
        set st [expr {$st + $c - $origin}]
        set snn [expr {$snn + $n * $n}]
        set snt [expr {$snt + $n * ($c - $origin)}]
        incr count
    }
    set denominator [expr {$count * $snn - $sn * $sn}]
    if {$denominator <= 0} {error "bit_period: crossings span no whole bit"}
    set slope [expr {($count * $snt - $sn * $st) / $denominator}]
    set intercept [expr {($st - $slope * $sn) / $count}]
    foreach {n t} $pairs {
        set residual [expr {abs($t - $intercept - $n * $slope)}]
        if {$residual > 0.25 * $slope} {
            error "bit_period: crossing $n sits [format %.3g $residual] s off the bit grid"
        }
    }
    return $slope
}

# alignment and compare

# Compares received bit j with sent bit j + offset for every offset from
# low to high.  Sent bits before first (the preamble) and received bits with
# no sent partner are not compared.  The offset with the fewest errors among
# those comparing at least minimum bits wins.
proc measure::align {sent received first low high minimum} {
    set nsent [llength $sent]
    set nreceived [llength $received]
    if {$nsent == 0 || $nreceived == 0} {error "align: no bits to compare"}
    set best {}
    for {set offset $low} {$offset <= $high} {incr offset} {
        set start [expr {max(0, $first - $offset)}]
        set stop [expr {min($nreceived, $nsent - $offset)}]
        set checked [expr {$stop - $start}]
        if {$checked < $minimum} continue
        set errors 0
        for {set j $start} {$j < $stop} {incr j} {
            if {[lindex $received $j] != [lindex $sent [expr {$j + $offset}]]} {incr errors}
        }
        if {$best eq "" || $errors < [dict get $best errors] ||
                ($errors == [dict get $best errors] && $checked > [dict get $best checked])} {
            set best [dict create offset $offset errors $errors checked $checked \
                first_received $start]
        }
    }
    if {$best eq ""} {
        error "align: no offset from $low to $high compares $minimum bits"
    }
    return $best
}

# eye height

# Vertical opening of a waveform for the bits at the given indices, bit k
# centred on t0 + k ui + delay.  The delay is searched from low to high in
# steps, and the best opening (upper rail's lowest sample less the lower
# rail's highest) is returned with its delay.
proc measure::eye_height {times values t0 ui bits indices low high step} {
    if {$step <= 0 || $high < $low} {error "eye_height: delay range $low to $high step $step"}
    set ones 0
    set zeros 0
    foreach k $indices {
        if {$k < 0 || $k >= [llength $bits]} {error "eye_height: bit index $k out of range"}
        if {[lindex $bits $k]} {incr ones} else {incr zeros}
    }
    if {$ones == 0 || $zeros == 0} {error "eye_height: the bits hold only one level"}

    set start [expr {$t0 + [tcl::mathfunc::min {*}$indices] * $ui + $low}]
    set stop [expr {$t0 + [tcl::mathfunc::max {*}$indices] * $ui + $high}]
    set points [expr {int(floor(($stop - $start) / $step + 1e-6)) + 1}]
    set grid {}
    for {set n 0} {$n < $points} {incr n} {lappend grid [expr {$start + $n * $step}]}
    set uniform [sample $times $values $grid]

    set best {}
    set steps [expr {int(floor(($high - $low) / $step + 1e-9))}]
    for {set s 0} {$s <= $steps} {incr s} {
        set delay [expr {$low + $s * $step}]
        set top inf
        set bottom -inf
        foreach k $indices {
            set position [expr {($t0 + $k * $ui + $delay - $start) / $step}]
            set n [expr {int(floor($position))}]
            set fraction [expr {$position - $n}]
            if {$n >= $points - 1} {set n [expr {$points - 2}]; set fraction 1.0}
            set va [lindex $uniform $n]
            set v [expr {$va + ([lindex $uniform [expr {$n + 1}]] - $va) * $fraction}]
            if {[lindex $bits $k]} {
                if {$v < $top} {set top $v}
            } elseif {$v > $bottom} {
                set bottom $v
            }
        }
        set height [expr {$top - $bottom}]
        if {$best eq "" || $height > [dict get $best height]} {
            set best [dict create height $height delay $delay top $top bottom $bottom]
        }
    }
    return $best
}

# Horizontal opening at a level: the crossings of that level, folded onto
# one ui about their circular mean, leave ui less their spread.  Fewer than
# two crossings fail.
proc measure::eye_width {crossings ui} {
    if {[llength $crossings] < 2} {error "eye_width: [llength $crossings] crossings, need 2 or more"}
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach c $crossings {
        set x [expr {$x + cos(2 * $pi * $c / $ui)}]
        set y [expr {$y + sin(2 * $pi * $c / $ui)}]
    }
    set mean [expr {atan2($y, $x) / (2 * $pi) * $ui}]
    set early inf
    set late -inf
    foreach c $crossings {
        set offset [expr {$c - $mean - $ui * round(($c - $mean) / $ui)}]
        set early [expr {min($early, $offset)}]
        set late [expr {max($late, $offset)}]
    }
    return [expr {$ui - ($late - $early)}]
}

# word clock

# Rate in Gb/s of a word clock's edges carrying bits bits a word, from the
# least-squares period.  Every interval must be one period within 5 %, so a
# slipped, missing or extra edge fails.
proc measure::word_rate {edges bits} {
    set count [llength $edges]
    if {$count < 3} {error "word_rate: $count word clock edges, need 3 or more"}
    set sn 0.0; set st 0.0; set snn 0.0; set snt 0.0
    set n 0
    foreach t $edges {
        set sn [expr {$sn + $n}]
        set st [expr {$st + $t}]
        set snn [expr {$snn + $n * $n}]
        set snt [expr {$snt + $n * $t}]
        incr n
    }
    set period [expr {($count * $snt - $sn * $st) / ($count * $snn - $sn * $sn)}]
    if {$period <= 0} {error "word_rate: edges do not ascend"}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) - $period) > 0.05 * $period} {
            error "word_rate: word clock interval [format %.4g [expr {$b - $a}]] s at $a s is not its period [format %.4g $period] s"
        }
    }
    return [expr {$bits / $period * 1e-9}]
}

# energy

proc measure::integrate {times values t1 t2} {
    if {$t2 <= $t1} {error "integrate: window $t1 to $t2 is empty"}
    lassign [sample $times $values [list $t1 $t2]] v1 v2
    set sum 0.0
    set tp $t1
    set vp $v1
    foreach t $times v $values {
        if {$t <= $t1} continue
        if {$t >= $t2} break
        set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    return [expr {$sum + 0.5 * ($v2 + $vp) * ($t2 - $tp)}]
}

# Energy drawn from a supply of voltage vdd whose source current is given
# as ngspice reports it (negative while the source delivers power).
proc measure::energy {vdd times current t1 t2} {
    return [expr {-$vdd * [integrate $times $current $t1 $t2]}]
}

# capture window

# Returns the data transitions that fall within setup before or hold after
# a capture edge, as pairs of edge and transition time.
proc measure::window_violations {edges transitions setup hold} {
    set result {}
    foreach edge $edges {
        foreach t $transitions {
            if {$t > $edge - $setup && $t < $edge + $hold} {
                lappend result [list $edge $t]
            }
        }
    }
    return $result
}

proc measure::smaller {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value]} {error "smaller: '$value' is not a number"}
    }
    return [expr {$a <= $b ? $a : $b}]
}
