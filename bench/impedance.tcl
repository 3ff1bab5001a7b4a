#!/usr/bin/env tclsh
# usage: tclsh bench/impedance.tcl ?--header FILE --netlist FILE --dir DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench review legs.tcl]

namespace eval impedance {
    variable root $::root
    variable codes 32
    variable rzq 240.0
    variable levels {drv6 odt zq_next zq_cal}
    variable cells {drv_pre pu_leg pd_leg pu_half pd_half zq_cmp}

    # comparator clock of 100 MHz; the first evaluation starts at 1 ns from a
    # precharged state and is read 4 ns later
    variable clock_period 10e-9
    variable clock_delay 1e-9
    variable decision_time 5e-9

    # a trial first runs to 1.6 ns past the clock edge and is read there when
    # its latch has settled to the rails, since the latch then holds its state
    # until the clock falls. A trial that has not settled is run again to the
    # decision time. At 15 to 25 uV from the threshold the outputs settle
    # 1.0 ns after the edge at tt and 1.4 ns at ss, and about 40 and 70 ps
    # later for every factor of e closer.
    variable early_time 2.6e-9
    variable early_stop 2.7e-9

    # offset search window about vref and its resolution, volts; the inner
    # half is searched first, on the same grid of levels
    variable search_span 0.03
    variable search_resolution 1e-4

    # ngspice tries an operating point directly for 100 iterations before it
    # steps gmin
    variable direct_limit 100

    # the comparator's input noise, rms, is an estimate and not simulated
    variable cmp_sigma_mv 0.5
    variable marker @@impedance@@
}

# resistances

# pull-up legs source current into the pad's probe, pull-down legs sink it
proc impedance::resistance {side vddq vpad current} {
    foreach value [list $vddq $vpad $current] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "impedance: bad number '$value'"
        }
    }
    switch -- $side {
        pullup {
            if {$current <= 0} {error "impedance: pull-up current $current has the wrong sign"}
            set r [expr {($vddq - $vpad) / $current}]
        }
        pulldown {
            if {$current >= 0} {error "impedance: pull-down current $current has the wrong sign"}
            set r [expr {$vpad / (-$current)}]
        }
        default {error "impedance: unknown side '$side'"}
    }
    if {$r <= 0} {error "impedance: resistance $r is not positive"}
    return $r
}

# resistance that puts the twin's pull-up node where the replica node sits
proc impedance::pullup_from_node {vddq rzq node} {
    if {!($node > 0 && $node < $vddq)} {error "impedance: pull-up node $node outside the rails"}
    return [expr {$rzq * ($vddq - $node) / $node}]
}

# the same for the pull-down node, against the pull-up replica's resistance
proc impedance::pulldown_from_node {vddq r_pu node} {
    if {!($node > 0 && $node < $vddq)} {error "impedance: pull-down node $node outside the rails"}
    return [expr {$r_pu * $node / ($vddq - $node)}]
}

# threshold search

# bisection on a decision that is 0 below the threshold and 1 above it;
# returns the bracket {low high} no wider than resolution. The window's ends
# are not tried, so a bracket still on one of them leaves the threshold there
# or beyond.
proc impedance::bisect {decide low high resolution} {
    if {!($high > $low) || !($resolution > 0)} {error "impedance: bad search window $low $high $resolution"}
    set steps 0
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        set answer [{*}$decide $middle]
        if {$answer == 1} {
            set high $middle
        } elseif {$answer == 0} {
            set low $middle
        } else {
            error "impedance: decision '$answer' is neither 0 nor 1"
        }
        if {[incr steps] > 60} {error "impedance: search does not converge"}
    }
    return [list $low $high]
}

# the same with both ends tried first
proc impedance::search {decide low high resolution} {
    if {!($high > $low) || !($resolution > 0)} {error "impedance: bad search window $low $high $resolution"}
    if {[{*}$decide $low] != 0} {error "impedance: decision already high at $low"}
    if {[{*}$decide $high] != 1} {error "impedance: decision still low at $high"}
    return [bisect $decide $low $high $resolution]
}

# threshold within span of center. The inner half holds the same levels as
# the whole window one step further down, so a threshold there ends in the
# bracket that the whole window would give, three trials sooner. A bracket on
# an end of the inner half sends the search to the whole window.
proc impedance::window_search {decide center span resolution} {
    if {!($span > 0)} {error "impedance: bad search span $span"}
    set low [expr {$center - $span}]
    set high [expr {$center + $span}]
    set middle [expr {($low + $high) / 2.0}]
    set inner_low [expr {($low + $middle) / 2.0}]
    set inner_high [expr {($middle + $high) / 2.0}]
    set bracket [bisect $decide $inner_low $inner_high $resolution]
    lassign $bracket found_low found_high
    if {$found_low != $inner_low && $found_high != $inner_high} {return $bracket}
    return [search $decide $low $high $resolution]
}

# offset of a comparator that is high when inp - inn + offset > 0 with swap low;
# the swap flips the offset's sign, and what does not flip is the common part
proc impedance::offset {threshold_low threshold_high reference} {
    set offset [expr {($threshold_high - $threshold_low) / 2.0}]
    set common [expr {($threshold_low + $threshold_high) / 2.0 - $reference}]
    return [list $offset $common]
}

# where the half step puts the replica between its code and the next, as a
# fraction of that step in conductance; code 31 has no next code
proc impedance::half_positions {full half} {
    variable codes
    if {[llength $full] != $codes || [llength $half] != $codes} {
        error "impedance: half-step tables of [llength $full] and [llength $half] codes, not $codes"
    }
    set positions {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        set low [number [lindex $full $code] "resistance at code $code"]
        set high [number [lindex $full $code+1] "resistance at code [expr {$code + 1}]"]
        set middle [number [lindex $half $code] "half-step resistance at code $code"]
        if {$low <= 0 || $high <= 0 || $middle <= 0} {error "impedance: resistance at code $code is not positive"}
        set step [expr {1.0 / $high - 1.0 / $low}]
        if {$step <= 0} {error "impedance: code [expr {$code + 1}] is not stronger than code $code"}
        lappend positions [expr {(1.0 / $middle - 1.0 / $low) / $step}]
    }
    return $positions
}

# tables

proc impedance::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "impedance: $what '$value' is not a number"
    }
    return $value
}

# legs.txt, with the replica at each code with its half select asserted as
# two more columns
proc impedance::write_tables {dir params pullup pulldown pullup_half pulldown_half} {
    variable codes
    foreach table {pullup pulldown pullup_half pulldown_half} {
        if {[llength [set $table]] != $codes} {
            error "impedance: $table table of [llength [set $table]] codes, not $codes"
        }
    }
    foreach key {ui_ps vddq_mv rzq_ohm cmp_offset_mv cmp_sigma_mv seed} {
        if {![dict exists $params $key]} {error "impedance: no $key for params.txt"}
    }
    file mkdir $dir
    set lines {}
    dict for {key value} $params {
        if {![regexp {^[a-z][a-z0-9_]*$} $key]} {error "impedance: bad parameter name '$key'"}
        lappend lines "$key [number $value $key]"
    }
    set fd [open [file join $dir params.txt] w]
    puts $fd [join $lines \n]
    close $fd

    set lines {}
    for {set code 0} {$code < $codes} {incr code} {
        set row {}
        foreach table {pullup pulldown pullup_half pulldown_half} {
            set r [number [lindex [set $table] $code] "$table at code $code"]
            if {$r <= 0} {error "impedance: $table at code $code is not positive"}
            lappend row [format %.4f $r]
        }
        lappend lines "$code [join $row]"
    }
    set fd [open [file join $dir legs.txt] w]
    puts $fd [join $lines \n]
    close $fd
}

# the runner's answer: pu_code, pd_code and zq_status, each once
proc impedance::read_twin {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(pu_code|pd_code|zq_status)\s*=\s*(\S+)\s*$} $line -> key value]} continue
        if {![string is integer -strict $value]} {error "impedance: $key '$value' is not an integer"}
        if {[dict exists $result $key]} {error "impedance: $key twice in the runner's output"}
        dict set result $key $value
    }
    foreach key {pu_code pd_code zq_status} {
        if {![dict exists $result $key]} {error "impedance: no $key in the runner's output"}
    }
    foreach key {pu_code pd_code} {
        set value [dict get $result $key]
        if {$value < 0 || $value > 31} {error "impedance: $key $value out of range"}
    }
    return $result
}

# a value printed as "name value" by an echo of the session
proc impedance::value {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name\\s+(\\S+)\\s*\$" $line -> value]} {lappend found $value}
    }
    if {[llength $found] != 1} {error "impedance: [llength $found] values of $name in '[join $lines { / }]'"}
    return [number [lindex $found 0] $name]
}

# ngspice session

# only the vectors that the bench reads are kept, because the session slowed
# by half over its run while every analysis kept all of its nodes
proc impedance::open_session {deck vectors} {
    variable session
    variable log
    variable levels_set
    set levels_set [dict create]
    set log [open [file rootname $deck].log w]
    set session [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $session -buffering line
    command "set num_threads=1"
    command "save [join $vectors]"
}

# every command ends on an echo of the marker; an error line voids the run
proc impedance::command {text} {
    variable session
    variable marker
    variable log
    puts $session $text
    puts $session "echo $marker"
    flush $session
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {error "impedance: ngspice ended during '$text'\n[join $lines \n]"}
        if {$line eq $marker} break
        lappend lines $line
    }
    puts $log [join $lines \n]
    foreach line $lines {
        if {[regexp -nocase {error|warning: .*(singular|converge)|no convergence|timestep too small} $line]} {
            error "impedance: ngspice failed on '$text': $line"
        }
    }
    return $lines
}

# cpu seconds and peak memory of the running session
proc impedance::usage {} {
    variable session
    set process [lindex [pid $session] 0]
    set fd [open /proc/$process/stat r]
    set stat [read $fd]
    close $fd
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set cpu [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
    set fd [open /proc/$process/status r]
    set status [read $fd]
    close $fd
    if {![regexp {VmHWM:\s+(\d+)\s+kB} $status -> peak]} {error "impedance: no peak memory for ngspice"}
    return [list $cpu [expr {$peak / 1024.0}]]
}

# the session's first operating point. When it needed gmin stepping, every
# later analysis goes straight to gmin stepping, because at ff each direct
# attempt failed after its full 100 iterations. ngspice clears the nodes and
# states before stepping gmin, so the points are the same; where a direct
# attempt would have converged, the two differ by 1e-12 V.
proc impedance::first_point {nodes} {
    variable direct_limit
    set values [operating_point $nodes]
    if {[iterations] > $direct_limit} {command "option noopiter"}
    return $values
}

# solver iterations of the running session, every analysis so far
proc impedance::iterations {} {
    return [iteration_count [command "rusage totiter"]]
}

proc impedance::iteration_count {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*Total iterations\s*=\s*(\S+)\s*$} $line -> count]} {lappend found $count}
    }
    if {[llength $found] != 1} {error "impedance: [llength $found] iteration counts in '[join $lines { / }]'"}
    set count [lindex $found 0]
    if {![string is integer -strict $count] || $count < 0} {error "impedance: iteration count '$count' is not a count"}
    return $count
}

proc impedance::close_session {} {
    variable session
    variable log
    close $log
    puts $session quit
    flush $session
    catch {read $session}
    catch {close $session}
}

# deck

# xcal comes first, so that a deck with the driver appended draws the same
# mismatch for zq_cal as the deck without it
proc impedance::deck {header netlist with_driver} {
    variable root
    variable levels
    variable rzq
    variable clock_period
    variable clock_delay
    set lines [list "impedance bench" ".include $header" ".include $netlist"]
    foreach level $levels {lappend lines ".include [file join $root spice $level.sp]"}
    set half [expr {$clock_period / 2}]
    set pu {}
    set pd {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend pu pu$bit
        lappend pd pd$bit
    }
    lappend lines \
        "xcal zq [join $pu] [join $pd] pu_half pd_half ck swap cmp_pu_p cmp_pu_n cmp_pd_p cmp_pd_n VDDQ VSS zq_cal" \
        "* the logic's synchroniser inputs" \
        "ccmp_pu_p cmp_pu_p 0 5f" \
        "ccmp_pu_n cmp_pu_n 0 5f" \
        "ccmp_pd_p cmp_pd_p 0 5f" \
        "ccmp_pd_n cmp_pd_n 0 5f" \
        "vpu_half pu_half 0 0" \
        "vpd_half pd_half 0 0" \
        "vsupply VDDQ 0 {vdd}" \
        "vground VSS 0 0" \
        "* off-chip 240 ohm at the zq pin, a bench part, and a probe that forces the pin for the offset search" \
        "rzq zq 0 $rzq" \
        "vforce force 0 {vdd/2}" \
        "rforce force zq 1e12" \
        "vck ck_src 0 pulse(0 {vdd} [format %.4g $clock_delay] 100p 100p [format %.4g [expr {$half - 100e-12}]] [format %.4g $clock_period])" \
        "rck ck_src ck 200" \
        "vswap swap_src 0 0" \
        "rswap swap_src swap 200"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vpu$bit pu$bit 0 0" "vpd$bit pd$bit 0 0"
    }
    if {$with_driver} {
        set dpu {}
        set dpd {}
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend lines "vdpu$bit dpu$bit 0 0" "vdpd$bit dpd$bit 0 0"
            lappend dpu dpu$bit
            lappend dpd dpd$bit
        }
        lappend lines \
            "* driver and termination, each pad held at vddq/2" \
            "xdrv din [join $dpu] [join $dpd] pad_drv VDDQ VSS drv6" \
            "vdin din 0 0" \
            "vpad_drv pad_drv 0 {vdd/2}" \
            "xodt en [join $dpu] pad_odt VDDQ VSS odt" \
            "ven en 0 {vdd}" \
            "vpad_odt pad_odt 0 {vdd/2}"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

proc impedance::check_netlist {netlist} {
    variable cells
    set fd [open $netlist r]
    set text [string tolower [read $fd]]
    close $fd
    foreach cell $cells {
        if {![regexp "\n\\s*\\.subckt\\s+$cell\\s" "\n$text"]} {error "impedance: no $cell in $netlist"}
    }
}

# bench steps

# only the bits that change are altered
proc impedance::set_code {prefix code} {
    variable vdd
    variable levels_set
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        set source v$prefix$bit
        if {[dict exists $levels_set $source] && [dict get $levels_set $source] == $level} continue
        command "alter $source dc = $level"
        dict set levels_set $source $level
    }
}

proc impedance::set_half {side on} {
    variable vdd
    if {$side ni {pu pd}} {error "impedance: no half select '$side'"}
    command "alter v${side}_half dc = [expr {$on ? $vdd : 0}]"
}

# node voltages, then currents of the named sources
proc impedance::operating_point {nodes {sources {}}} {
    command op
    set lines {}
    set result {}
    foreach name $nodes {
        lappend result [value [command "echo $name \$&v($name)"] [regsub -all {[.]} $name {\\.}]]
    }
    foreach name $sources {
        lappend result [value [command "echo $name \$&i($name)"] $name]
    }
    return $result
}

# a pair of comparator outputs read as the logic reads them: both low in
# precharge, exactly one high after the decision, p XORed with the swap
proc impedance::pair_decision {swap rest_p rest_n p n vdd} {
    foreach value [list $rest_p $rest_n $p $n] {number $value "comparator output"}
    foreach {name value} [list p $rest_p n $rest_n] {
        if {$value > 0.2 * $vdd} {error "impedance: comparator output $name at $value in precharge"}
    }
    set levels {}
    foreach {name value} [list p $p n $n] {
        if {$value > 0.8 * $vdd} {
            lappend levels 1
        } elseif {$value < 0.2 * $vdd} {
            lappend levels 0
        } else {
            error "impedance: comparator output $name at $value undecided"
        }
    }
    lassign $levels high_p high_n
    if {$high_p == $high_n} {error "impedance: comparator outputs p and n both at $high_p"}
    return [expr {$high_p ^ ($swap ? 1 : 0)}]
}

# the same read early, when the latch has had time to settle on both rails;
# an empty answer asks for the trial at full length
proc impedance::settled_decision {swap p n vdd} {
    foreach value [list $p $n] {number $value "comparator output"}
    if {$p > 0.9 * $vdd && $n < 0.1 * $vdd} {
        set high_p 1
    } elseif {$n > 0.9 * $vdd && $p < 0.1 * $vdd} {
        set high_p 0
    } else {
        return ""
    }
    return [expr {$high_p ^ ($swap ? 1 : 0)}]
}

# one transient of the comparator, read at its precharge and at `at`
proc impedance::comparator_trial {stop at} {
    variable clock_delay
    variable simulated
    command "tran 20p [format %.4g $stop]"
    set simulated [expr {$simulated + $stop}]
    set rest [format %.4g [expr {$clock_delay - 0.1e-9}]]
    set at [format %.4g $at]
    set values {}
    foreach {name node when} [list rest_p cmp_pu_p $rest rest_n cmp_pu_n $rest out_p cmp_pu_p $at out_n cmp_pu_n $at] {
        set lines [command "meas tran $name find v($node) at=$when"]
        lappend values [value [lmap line $lines {string map {= { }} $line}] $name]
    }
    return $values
}

# one decision of the pull-up comparator with the zq pin forced to `level` volts
proc impedance::decide {level} {
    variable decision_time
    variable early_time
    variable early_stop
    variable vdd
    variable swap
    command "alter vforce dc = $level"
    lassign [comparator_trial $early_stop $early_time] rest_p rest_n p n
    set answer [settled_decision $swap $p $n $vdd]
    if {$answer ne ""} {
        pair_decision $swap $rest_p $rest_n $p $n $vdd
        return $answer
    }
    return [pair_decision $swap {*}[comparator_trial [expr {$decision_time + 0.5e-9}] $decision_time] $vdd]
}

proc impedance::threshold {state vref} {
    variable vdd
    variable search_span
    variable search_resolution
    variable swap $state
    command "alter vswap dc = [expr {$swap ? $vdd : 0}]"
    lassign [window_search impedance::decide $vref $search_span $search_resolution] low high
    command "alter vforce dc = [expr {($low + $high) / 2.0}]"
    return [lindex [operating_point zq] 0]
}

# replica nodes against code; pull-up first, then pull-down at pu_code
proc impedance::pullup_nodes {half} {
    variable codes
    set_half pu $half
    set nodes {}
    for {set code 0} {$code < $codes} {incr code} {
        set_code pu $code
        lappend nodes [lindex [operating_point zq] 0]
    }
    set_half pu 0
    return $nodes
}

# pull-down nodes, and the same less their own divider's error
proc impedance::pulldown_nodes {pu_code half} {
    variable codes
    variable vdd
    set_code pu $pu_code
    set_half pd $half
    set nodes {}
    set shifted {}
    for {set code 0} {$code < $codes} {incr code} {
        set_code pd $code
        lassign [operating_point {xcal.npd xcal.vref_pd}] node vref
        lappend nodes $node
        lappend shifted [expr {$node - ($vref - $vdd / 2)}]
    }
    set_half pd 0
    return [list $nodes $shifted]
}

proc impedance::nearest_node {nodes target} {
    set best 0
    set code 0
    foreach node $nodes {
        if {abs($node - $target) < abs([lindex $nodes $best] - $target)} {set best $code}
        incr code
    }
    return $best
}

proc impedance::twin {tables work} {
    variable root
    set time_log [file join $work time.log]
    file mkdir $work
    set status [catch {
        exec /usr/bin/time -f "%U %S %M" -o $time_log tclsh [file join $root tb train.tcl] \
            --tables $tables --work $work --case zq 2>@1
    } output]
    if {$status} {error "impedance: the logic's runner failed\n$output"}
    set fd [open $time_log r]
    lassign [read $fd] user system peak
    close $fd
    return [list [read_twin $output] [expr {$user + $system}] [expr {$peak / 1024.0}]]
}

proc impedance::main {argv} {
    variable root
    variable rzq
    variable vdd
    variable cmp_sigma_mv
    variable simulated 0.0
    set options [dict create \
        --header [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}] \
        --netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}] \
        --dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build run impedance]}]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {error "impedance: unknown option $key"}
        dict set options $key $value
    }
    set header [dict get $options --header]
    set netlist [dict get $options --netlist]
    set dir [file normalize [dict get $options --dir]]
    if {$header eq "" || $netlist eq ""} {error "impedance: no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)"}
    foreach path [list $header $netlist] {
        if {![file readable $path]} {error "impedance: cannot read $path"}
    }
    check_netlist $netlist
    set runner [file join $root tb train.tcl]
    if {![file readable $runner]} {error "impedance: no logic runner at $runner"}
    # the twin's own draws follow the sample, and take 0 at a corner without one
    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        if {![string is integer -strict $::env(SIGNOFF_SEED)]} {error "impedance: seed '$::env(SIGNOFF_SEED)' is not an integer"}
        set seed $::env(SIGNOFF_SEED)
    }
    file mkdir $dir

    foreach {name with_driver} {calibration 0 driver 1} {
        set fd [open [file join $dir $name.sp] w]
        puts -nonewline $fd [deck [file normalize $header] [file normalize $netlist] $with_driver]
        close $fd
    }

    open_session [file join $dir calibration.sp] \
        {v(vddq) v(zq) v(xcal.vref_pu) v(xcal.npd) v(xcal.vref_pd) v(cmp_pu_p) v(cmp_pu_n)}
    lassign [first_point VDDQ] vdd

    # comparator offset at the zq pin, in both swap states
    command "alter rzq = 1e12"
    command "alter rforce = 1"
    set_code pu 16
    command "alter vswap dc = 0"
    lassign [operating_point xcal.vref_pu] vref
    set threshold_low [threshold 0 $vref]
    set threshold_high [threshold 1 $vref]
    lassign [offset $threshold_low $threshold_high [expr {$vdd / 2}]] cmp_offset cmp_common
    command "alter vswap dc = 0"
    command "alter rforce = 1e12"
    command "alter rzq = $rzq"

    # the twin compares with vddq/2, so the divider's error and what the swap
    # does not cancel move the replica nodes instead
    set pullup_nodes [pullup_nodes 0]
    set pullup_half_nodes [pullup_nodes 1]
    set pullup [lmap node $pullup_nodes {pullup_from_node $vdd $rzq [expr {$node - $cmp_common}]}]
    set pullup_half [lmap node $pullup_half_nodes {pullup_from_node $vdd $rzq [expr {$node - $cmp_common}]}]
    set params [dict create ui_ps 500 vddq_mv [format %.3f [expr {1000 * $vdd}]] rzq_ohm $rzq \
        cmp_offset_mv [format %.4f [expr {1000 * $cmp_offset}]] cmp_sigma_mv $cmp_sigma_mv \
        jitter_rms_ps 4.24 sampler_offset_ps 0 iq_error_ps 0 seed $seed]
    for {set k 0} {$k < 8} {incr k} {dict set params skew_ps_$k 0}

    # the pull-down table needs the pull-up code, so the runner goes twice when
    # its pull-up code differs from the first guess
    set pu_code [nearest_node [lmap node $pullup_nodes {expr {$node - $cmp_common}}] [expr {$vdd / 2}]]
    set twin_cpu 0.0
    set twin_peak 0.0
    file delete -force [file join $dir twin]
    for {set pass 1} {$pass <= 2} {incr pass} {
        lassign [pulldown_nodes $pu_code 0] pulldown_nodes pulldown_shifted
        lassign [pulldown_nodes $pu_code 1] pulldown_half_nodes pulldown_half_shifted
        set r_pu [lindex $pullup $pu_code]
        set pulldown [lmap node $pulldown_shifted {pulldown_from_node $vdd $r_pu $node}]
        set pulldown_half [lmap node $pulldown_half_shifted {pulldown_from_node $vdd $r_pu $node}]
        set tables [file join $dir tables]
        write_tables $tables $params $pullup $pulldown $pullup_half $pulldown_half
        lassign [twin $tables [file join $dir twin]] answer cpu peak
        set twin_cpu [expr {$twin_cpu + $cpu}]
        set twin_peak [expr {max($twin_peak, $peak)}]
        if {[dict get $answer pu_code] == $pu_code} break
        if {$pass == 2} {error "impedance: the runner's pull-up code moved with the pull-down table"}
        set pu_code [dict get $answer pu_code]
    }
    set pd_code [dict get $answer pd_code]

    # the replicas themselves, at their own nodes; the pull-down is referred
    # to the first pull-up replica, since the second one is not reachable
    set replica_pu [lmap node $pullup_nodes {pullup_from_node $vdd $rzq $node}]
    set replica_pd [lmap node $pulldown_nodes {pulldown_from_node $vdd [lindex $replica_pu $pu_code] $node}]
    set replica_pu_half [lmap node $pullup_half_nodes {pullup_from_node $vdd $rzq $node}]
    set replica_pd_half [lmap node $pulldown_half_nodes {pulldown_from_node $vdd [lindex $replica_pu $pu_code] $node}]
    set half_pu [half_positions $replica_pu $replica_pu_half]
    set half_pd [half_positions $replica_pd $replica_pd_half]

    set iterations [iterations]
    lassign [usage] cpu peak
    close_session

    # the driver's session redraws zq_cal alike, which its pull-up node shows
    open_session [file join $dir driver.sp] \
        {v(vddq) v(zq) v(pad_drv) v(pad_odt) i(vpad_drv) i(vpad_odt)}
    set_code pu $pu_code
    set_code pd $pd_code
    lassign [first_point zq] node
    if {abs($node - [lindex $pullup_nodes $pu_code]) > 1e-6} {
        error "impedance: the driver's session drew another sample (zq $node, not [lindex $pullup_nodes $pu_code])"
    }
    set_code dpu $pu_code
    set_code dpd $pd_code
    command "alter vdin dc = $vdd"
    lassign [operating_point {VDDQ pad_drv pad_odt} {vpad_drv vpad_odt}] supply pad_drv pad_odt i_drv i_odt
    set pullup_ohm [resistance pullup $supply $pad_drv $i_drv]
    set odt_ohm [resistance pullup $supply $pad_odt $i_odt]
    command "alter vdin dc = 0"
    lassign [operating_point {VDDQ pad_drv} vpad_drv] supply pad_drv i_drv
    set pulldown_ohm [resistance pulldown $supply $pad_drv $i_drv]
    incr iterations [iterations]
    lassign [usage] cpu_driver peak_driver
    close_session
    set cpu [expr {$cpu + $cpu_driver}]
    set peak [expr {max($peak, $peak_driver)}]

    set result [list \
        pullup_ohm [format %.3f $pullup_ohm] \
        pulldown_ohm [format %.3f $pulldown_ohm] \
        odt_ohm [format %.3f $odt_ohm] \
        pu_code $pu_code \
        pd_code $pd_code \
        zq_status [dict get $answer zq_status] \
        cmp_offset_mv [format %.3f [expr {1000 * $cmp_offset}]] \
        cmp_common_mv [format %.3f [expr {1000 * $cmp_common}]] \
        replica_pu_ohm [format %.3f [lindex $replica_pu $pu_code]] \
        replica_pd_ohm [format %.3f [lindex $replica_pd $pd_code]] \
        replica_pu_step_max_pct [format %.3f [legs::step_max $replica_pu]] \
        replica_pd_step_max_pct [format %.3f [legs::step_max $replica_pd]] \
        half_step_pu_min [format %.4f [tcl::mathfunc::min {*}$half_pu]] \
        half_step_pu_max [format %.4f [tcl::mathfunc::max {*}$half_pu]] \
        half_step_pd_min [format %.4f [tcl::mathfunc::min {*}$half_pd]] \
        half_step_pd_max [format %.4f [tcl::mathfunc::max {*}$half_pd]] \
        cpu_s [format %.2f $cpu] \
        peak_mem_mb [format %.1f $peak] \
        iterations $iterations \
        simulated_ns [format %.1f [expr {1e9 * $simulated}]] \
        bit_times [expr {round($simulated / 500e-12)}] \
        twin_cpu_s [format %.2f $twin_cpu] \
        twin_peak_mem_mb [format %.1f $twin_peak]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {impedance::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {puts "$name = $value"}
}
