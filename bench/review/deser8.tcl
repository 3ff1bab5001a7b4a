#!/usr/bin/env tclsh
# usage: tclsh bench/review/deser8.tcl ?CORNER ...? ?-dir DIR?
# corners of bench/corner.tcl, by default tt, ss, ff and the four crossed ones

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bench lib]
package require measure

namespace eval review {
    variable root $::root
    variable period 1e-9
    variable edge 40e-12
    variable data_lag 150e-12
    variable reset_release 2.25e-9
    variable first_word 8
    variable words 16
    variable seed 0x7f
    variable delay_tolerance 3e-12
    variable duts {flat level}
}

proc review::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc review::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# flat schematic from history

# The last commit that holds xschem/deser8.sch, or the parent of the one that
# removed it.
proc review::flat_commit {} {
    variable root
    set commit [exec git -C $root rev-list -1 HEAD -- xschem/deser8.sch]
    if {$commit eq ""} {error "no commit touches xschem/deser8.sch"}
    if {[catch {exec git -C $root cat-file -e $commit:xschem/deser8.sch}]} {
        set commit [exec git -C $root rev-parse $commit^]
    }
    return $commit
}

proc review::flat_netlist {dir} {
    variable root
    set commit [flat_commit]
    set folder [file join $dir flat]
    file mkdir $folder [file join $::env(HOME) .xschem]
    foreach suffix {sch sym} {
        spit [file join $folder deser8.$suffix] [exec git -C $root show $commit:xschem/deser8.$suffix]
    }
    set netlist [file join $folder deser8.spice]
    file delete $netlist
    exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} -o $folder [file join $folder deser8.sch]
    set text [slurp $netlist]
    if {[regsub -nocase {\n\.subckt deser8 } $text "\n.subckt deser8_flat " text] != 1} {
        error "no deser8 subcircuit in $netlist"
    }
    spit [file join $folder deser8_flat.spice] $text
    return [list $commit [file join $folder deser8_flat.spice]]
}

# transistors

proc review::transistors {text cell} {
    set bodies [dict create]
    set current {}
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} continue
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set bodies $current {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set current {}
        } elseif {$current ne "" && [regexp -nocase {^\s*x\S*\s} $line]} {
            set words [regexp -all -inline {\S+} [regsub {\s\$.*$} $line {}]]
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set model [string tolower $word]
            }
            dict lappend bodies $current $model
        }
    }
    return [count $bodies [string tolower $cell]]
}

proc review::count {bodies cell} {
    if {![dict exists $bodies $cell]} {error "no subcircuit $cell"}
    set total 0
    foreach child [dict get $bodies $cell] {
        if {[regexp {^sky130_fd_pr__[np]fet} $child]} {
            incr total
        } elseif {![string match sky130_fd_sc_hd__* $child]} {
            incr total [count $bodies $child]
        }
    }
    return $total
}

# stimulus

proc review::pwl {points} {
    return "pwl([join [lmap value $points {format %.6e $value}] {, }])"
}

# a square wave of the given period, high from phase to phase plus half a period
proc review::clock_points {vdd period phase stop} {
    variable edge
    set points [list 0 0]
    for {set t $phase} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend points [expr {$t - $edge / 2}] 0 [expr {$t + $edge / 2}] $vdd
        set fall [expr {$t + $period / 2}]
        lappend points [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0
    }
    return $points
}

# one bit a cycle, changing at offset + k * period
proc review::data_points {vdd period offset bits} {
    variable edge
    set level [expr {[lindex $bits 0] * $vdd}]
    set points [list 0 $level]
    set k 1
    foreach bit [lrange $bits 1 end] {
        set next [expr {$bit * $vdd}]
        if {$next != $level} {
            set t [expr {$offset + $k * $period}]
            lappend points [expr {$t - $edge / 2}] $level [expr {$t + $edge / 2}] $next
            set level $next
        }
        incr k
    }
    return $points
}

proc review::stop_time {} {
    variable period
    variable first_word
    variable words
    return [expr {($first_word + 4 * $words) * $period}]
}

proc review::bits {} {
    variable seed
    variable first_word
    variable words
    return [measure prbs7 $seed [expr {2 * ($first_word + 4 * $words)}]]
}

proc review::deck {dir corner header duts library} {
    variable period
    variable data_lag
    variable reset_release
    set vdd [lindex [regexp -inline {\.param vdd=(\S+)} [slurp $header]] 1]
    if {$vdd eq ""} {error "no vdd in $header"}
    set stop [stop_time]
    set bits [bits]
    set even [lmap {a b} $bits {set a}]
    set odd [lmap {a b} $bits {set b}]
    set name [join $duts _]

    set lines [list "deser8 $name at $corner" ".include $header"]
    foreach path $library {lappend lines ".include $path"}
    lappend lines "vddq vddq 0 $vdd"

    # sources through kit buffers
    set sources [list \
        clk [clock_points $vdd $period $period $stop] \
        clkb [clock_points $vdd $period [expr {$period / 2}] $stop] \
        ck250 [clock_points $vdd [expr {4 * $period}] [expr {$period / 2}] $stop] \
        rst_n [list 0 0 [expr {$reset_release - 20e-12}] 0 [expr {$reset_release + 20e-12}] $vdd] \
        d_even [data_points $vdd $period $data_lag $even] \
        d_odd [data_points $vdd $period [expr {$period / 2 + $data_lag}] $odd]]
    foreach {net points} $sources {
        set cell [expr {$net in {clk clkb ck250} ? "sky130_fd_sc_hd__clkbuf_4" : "sky130_fd_sc_hd__buf_2"}]
        lappend lines "v_$net s_$net 0 [pwl $points]" "xb_$net s_$net 0 0 vddq vddq $net $cell"
    }

    # devices and their loads
    set probes [list v(ck250)]
    foreach dut $duts {
        set cell [dict get {flat deser8_flat level deser8} $dut]
        set outputs [lmap k {7 6 5 4 3 2 1 0} {set _ ${dut}_q$k}]
        lappend lines "x_$dut d_even d_odd clk clkb ck250 rst_n [join $outputs] vddq 0 $cell"
        foreach q $outputs {
            lappend lines "xl_$q $q 0 0 vddq vddq n_$q sky130_fd_sc_hd__buf_2" "cw_$q $q 0 5f"
            lappend probes v($q)
        }
    }

    set table [file join $dir $corner $name.txt]
    lappend lines ".save [join $probes]" ".option method=trap klu" ".tran 2p [format %.4e $stop] 0 10p" \
        ".control" "set num_threads=1" "run" "rusage all" "linearize [join $probes]" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "wrdata $table [join $probes]" \
        ".endc" ".end"
    set path [file join $dir $corner $name.sp]
    spit $path [join $lines \n]\n
    return $path
}

# figures

# Words from the q columns at each ck250 rise, 2 ns on, and each q's delay from
# that rise to its first crossing; a q between 20 and 80 % of vdd when read is
# an error.
proc review::words {table vdd dut count} {
    variable period
    set times [measure column $table time]
    set half [expr {$vdd / 2}]
    set edges [measure crossings $times [measure column $table v(ck250)] $half rise]
    set edges [lrange $edges end-[expr {$count - 1}] end]
    if {[llength $edges] != $count} {error "$dut: [llength $edges] ck250 rises, expected $count"}
    set reads [lmap t $edges {expr {$t + 2 * $period}}]
    set words [lrepeat $count {}]
    set delays {}
    for {set k 0} {$k < 8} {incr k} {
        set values [measure column $table v(${dut}_q$k)]
        set i 0
        foreach value [measure sample $times $values $reads] {
            if {$value > 0.2 * $vdd && $value < 0.8 * $vdd} {
                error "$dut: q\[$k\] at [format %.3f $value] V when read after rise [expr {$i + 1}]"
            }
            lset words $i [concat [lindex $words $i] [expr {$value > $half}]]
            incr i
        }
        set crossings [measure crossings $times $values $half]
        foreach t $edges read $reads {
            foreach c $crossings {
                if {$c > $t && $c < $read} {
                    lappend delays [list $k $t [expr {$c - $t}]]
                    break
                }
            }
        }
    }
    return [dict create words $words delays $delays]
}

# largest difference of the delays that both devices show for the same bit
# and edge; an edge that only one of them shows is an error
proc review::delay_difference {first second} {
    set other [dict create]
    foreach item $second {
        lassign $item k t delay
        dict set other "$k [format %.4e $t]" $delay
    }
    if {[llength $first] != [llength $second]} {
        error "[llength $first] q transitions against [llength $second]"
    }
    set worst 0.0
    foreach item $first {
        lassign $item k t delay
        set key "$k [format %.4e $t]"
        if {![dict exists $other $key]} {error "q\[$k\] changes after the ck250 rise at $t in one device only"}
        set difference [expr {abs($delay - [dict get $other $key])}]
        if {$difference > $worst} {set worst $difference}
    }
    return $worst
}

proc review::largest_delay {delays} {
    if {![llength $delays]} {error "no q transition"}
    return [tcl::mathfunc::max {*}[lmap item $delays {lindex $item 2}]]
}

# expected words, oldest bit in q[0]
proc review::expected {count} {
    variable first_word
    set bits [bits]
    set result {}
    for {set w 0} {$w < $count} {incr w} {
        set start [expr {2 * ($first_word + 4 * $w) - 8}]
        lappend result [lrange $bits $start [expr {$start + 7}]]
    }
    return $result
}

proc review::run {dir corner deck} {
    set log [file rootname $deck].log
    set usage [file rootname $deck].usage
    if {[catch {exec /usr/bin/time -f "%U %S %M" -o $usage ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set text [slurp $log]
    if {![regexp {Transient iterations\s*=\s*(\d+)} $text -> iterations]} {error "no iteration count in $log"}
    lassign [lindex [split [string trim [slurp $usage]] \n] end] user system memory
    return [dict create iterations $iterations cpu [expr {$user + $system}] memory_mb [expr {$memory / 1024.0}]]
}

proc review::corner {dir corner library} {
    variable root
    variable words
    variable delay_tolerance
    variable duts
    file mkdir [file join $dir $corner]
    set header [file join $dir $corner header.spice]
    spit $header [exec tclsh [file join $root bench corner.tcl] $corner]
    set vdd [lindex [regexp -inline {\.param vdd=(\S+)} [slurp $header]] 1]
    set figures [dict create]

    # side by side
    set deck [deck $dir $corner $header $duts $library]
    set usage [run $dir $corner $deck]
    set table [measure read_wrdata [file rootname $deck].txt]
    set expected [expected $words]
    foreach dut $duts {
        set result($dut) [words $table $vdd $dut $words]
        set wrong 0
        foreach got [dict get $result($dut) words] want $expected {
            if {$got ne $want} {incr wrong}
        }
        dict set figures ${dut}_wrong_words $wrong
        dict set figures ${dut}_delay_max_ps [expr {1e12 * [largest_delay [dict get $result($dut) delays]]}]
    }
    set differ 0
    foreach a [dict get $result(flat) words] b [dict get $result(level) words] {
        if {$a ne $b} {incr differ}
    }
    dict set figures words_compared $words
    dict set figures words_differ $differ
    dict set figures delay_difference_ps \
        [expr {1e12 * [delay_difference [dict get $result(flat) delays] [dict get $result(level) delays]]}]
    dict set figures both_iterations [dict get $usage iterations]
    dict set figures both_cpu_s [dict get $usage cpu]
    dict set figures both_peak_memory_mb [dict get $usage memory_mb]

    # each alone for its iterations
    foreach dut $duts {
        set usage [run $dir $corner [deck $dir $corner $header [list $dut] $library]]
        dict set figures ${dut}_iterations [dict get $usage iterations]
        dict set figures ${dut}_cpu_s [dict get $usage cpu]
    }
    dict set figures bits [expr {2 * int([stop_time] / 1e-9)}]

    set failed {}
    foreach dut $duts {
        if {[dict get $figures ${dut}_wrong_words]} {lappend failed "$dut reads [dict get $figures ${dut}_wrong_words] wrong words"}
    }
    if {$differ} {lappend failed "$differ words differ"}
    if {[dict get $figures delay_difference_ps] > $delay_tolerance * 1e12} {
        lappend failed "delays differ by [format %.2f [dict get $figures delay_difference_ps]] ps"
    }
    return [list $figures $failed]
}

proc review::main {argv} {
    variable root
    set corners {}
    set dir [file join $root build review deser8]
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {$word eq "-dir"} {
            set dir [file normalize [lindex $argv [incr k]]]
            if {$dir eq [file normalize ""]} {error "-dir needs a folder"}
            continue
        }
        lappend corners $word
    }
    if {![llength $corners]} {set corners {tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high}}
    file mkdir $dir

    # cells
    lassign [flat_netlist $dir] commit flat
    set leaves {}
    foreach cell {latch_set latch_clear} {
        set path [file join $root build xschem $cell.spice]
        if {![file exists $path]} {error "no $path, run make netlists"}
        lappend leaves $path
    }
    set stdcells [file join $dir sc_hd.spice]
    exec tclsh [file join $root bench stdcells.tcl] $stdcells buf_2 clkbuf_4
    set library [list $stdcells $flat {*}$leaves [file join $root spice deser8.sp]]
    set text [join [lmap path $library {slurp $path}] \n]
    puts "flat_commit = $commit"
    puts "flat_transistors = [transistors $text deser8_flat]"
    puts "level_transistors = [transistors $text deser8]"

    set status 0
    foreach corner $corners {
        if {[catch {corner $dir $corner $library} result]} {
            puts "$corner: error: $result"
            set status 1
            continue
        }
        lassign $result figures failed
        dict for {name value} $figures {
            puts "${corner}_$name = [expr {[string is integer $value] ? $value : [format %.3f $value]}]"
        }
        foreach line $failed {
            puts "$corner: $line"
            set status 1
        }
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {review::main $argv} message]} {
        puts stderr "deser8 review: $message"
        exit 1
    }
}
