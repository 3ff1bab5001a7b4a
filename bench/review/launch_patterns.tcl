#!/usr/bin/env tclsh
# usage: tclsh bench/review/launch_patterns.tcl ?CORNER? ?--analyse?
# The model's launch circuit with a changing word: the model's word, the
# lane's short-run words and PRBS7 one after another on one deck, each DQ
# crossing read at the Vref DAC's level and classed by pattern and run length.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bench lib]
package require model
package require measure

set corner [expr {$argc && [lindex $argv 0] ne "--analyse" ? [lindex $argv 0] : "tt"}]
set analyse_only [expr {"--analyse" in $argv}]
set dir [file join $root build review launch_patterns $corner]
file mkdir $dir
set header [file join $root build hdr $corner.spice]
set netlist [file join $dir netlist.spice]
model::spit $netlist [join [lmap leaf [lsort [glob [file join $root build xschem *.spice]]] {model::slurp $leaf}] \n]
if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} [model::slurp $header] -> vdd]} {error "no vdd in $header"}
set library [model::library $dir $netlist]

# trim and Vref codes of the lane's run at the corner
set codes [dict create tt {pu 14 pd 13 odt 14 vref 20} ss {pu 23 pd 25 odt 23 vref 21} ff {pu 7 pd 4 odt 7 vref 20}]
set codes [dict get $codes $corner]

# words in order, bit 0 first on the wire; PRBS7 from the lane's DQ seed
set sets [list model 4 [measure bits_to_words {1 1 1 0 1 0 0 0}] \
    lane_1 3 1 lane_3 3 3 lane_7 4 7 \
    prbs7 17 [measure bits_to_words [measure prbs7 0x7f 136]]]
set schedule {}
set names {}
foreach {name count words} $sets {
    if {[llength $words] == 1} {set words [lrepeat $count $words]}
    foreach word $words {lappend schedule $word; lappend names $name}
}

proc circuit {library header codes} {
    set lines [list "transmit launch, changing word" ".include $header" ".include $library"]
    lappend lines {*}[model::transmit_drive]
    lappend lines "xbuf_ph low 0 0 vddq vddq phase_sel sky130_fd_sc_hd__buf_4"
    lappend lines "xbuf_en high 0 0 vddq vddq strobe_en sky130_fd_sc_hd__buf_4"
    lappend lines "xdiv ck2g_p ck2g_n rst_n i ib q qb vddq 0 clkdiv_iq"
    set trim "[model::tie [dict get $codes pu] 5 vddq] [model::tie [dict get $codes pd] 5 vddq]"
    lappend lines "xtxdq d7 d6 d5 d4 d3 d2 d1 d0 i ib q qb rst_n $trim ck250 dq_tx vddq 0 tx_dq" "cw_ck250 ck250 0 10f"
    lappend lines "xtxdqs i ib q qb phase_sel strobe_en dqs_t_tx dqs_c_tx vddq 0 tx_dqs"
    foreach nb {nb1 nb2} {
        lappend lines "x$nb low $trim ${nb}_core vddq 0 drv6" "x${nb}_tx ${nb}_tx ${nb}_core vddq 0 esd_pad"
    }
    lappend lines "xdq nb1_tx dq_tx nb2_tx nb1_rx dq_rx nb2_rx 0 dq_bundle"
    lappend lines "xdqs dqs_t_tx dqs_c_tx dqs_t_rx dqs_c_rx 0 dqs_pair"
    set odt [model::tie [dict get $codes odt] 5 vddq]
    foreach pad {dq dqs_t dqs_c nb1 nb2} {
        lappend lines "x${pad}_rx ${pad}_rx ${pad}_core vddq 0 esd_pad" "x${pad}_odt vddq $odt ${pad}_core vddq 0 odt"
    }
    lappend lines "xvref [model::tie [dict get $codes vref] 5 vddq] vref vddq 0 vref_dac"
    return $lines
}

proc bit_sources {vdd word0 changes} {
    set lines {}
    for {set k 0} {$k < 8} {incr k} {
        set level [expr {($word0 >> $k) & 1}]
        set points [list 0 [expr {$level * $vdd}]]
        foreach {time word} $changes {
            set next [expr {($word >> $k) & 1}]
            if {$next == $level} continue
            lappend points [format %.4e [expr {$time - 20e-12}]] [expr {$level * $vdd}]
            lappend points [format %.4e [expr {$time + 20e-12}]] [expr {$next * $vdd}]
            set level $next
        }
        lappend lines "vs$k s$k 0 pwl([join $points { }])" "xb$k s$k 0 0 vddq vddq d$k sky130_fd_sc_hd__buf_4"
    }
    return $lines
}

proc control {dir name stop probes} {
    return [list ".save [join $probes]" ".option method=gear klu" ".tran 2p [format %.4e $stop] 0 10p" ".control" \
        "set num_threads=1" "run" "rusage totiter" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "linearize [join $probes]" "wrdata [file join $dir $name.txt] [join $probes]" \
        "echo ${name}_deck_done" ".endc" ".end"]
}

# How late each DQ crossing comes against the centre between strobe
# crossings, as the model's launch measure reads it; each crossing also
# carries its direction and the run of bits before it.
proc lates {table dq strobe_t strobe_c vdd ui} {
    set times [measure column $table time]
    set vref_values [measure column $table v(vref)]
    set vref [expr {[tcl::mathop::+ {*}$vref_values] / [llength $vref_values]}]
    set data [measure column $table $dq]
    set strobe [measure crossings $times [lmap t [measure column $table $strobe_t] c [measure column $table $strobe_c] {expr {$t - $c}}] 0.0 both]
    set rises [measure crossings $times $data $vref rise]
    set all [lsort -real [concat $rises [measure crossings $times $data $vref fall]]]
    set result {}
    set previous {}
    foreach t $all {
        set index [expr {[lsearch -sorted -real -bisect $strobe $t] + 1}]
        if {$index >= [llength $strobe]} break
        set lead [expr {[lindex $strobe $index] - $t - $ui / 2}]
        set late [expr {-($lead - $ui * round($lead / $ui))}]
        set run [expr {$previous eq "" ? 0 : round(($t - $previous) / $ui)}]
        set direction [expr {$t in $rises ? "rise" : "fall"}]
        lappend result [list $t $late $direction $run]
        set previous $t
    }
    return [list $vref $result]
}

proc stats {values} {
    set n [llength $values]
    if {!$n} {return "n 0"}
    set sorted [lsort -real $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set median [expr {$n % 2 ? [lindex $sorted [expr {$n / 2}]] : ([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
    return [format "n %d mean %.2f median %.2f min %.2f max %.2f mid %.2f" $n [expr {$mean * 1e12}] [expr {$median * 1e12}] \
        [expr {[lindex $sorted 0] * 1e12}] [expr {[lindex $sorted end] * 1e12}] [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2 * 1e12}]]
}

proc analyse {dir vdd} {
    set table [measure read_wrdata [file join $dir patterns.txt]]
    set windows {}
    foreach line [split [string trim [model::slurp [file join $dir windows.txt]]] \n] {lappend windows $line}
    set spans {}
    set current ""
    foreach window $windows {
        lassign $window name time
        if {$name ne $current} {lappend spans $name $time; set current $name}
    }
    lappend spans end [expr {[lindex $windows end 1] + 4e-9}]
    foreach {place dq t c} {core v(dq_core) v(dqs_t_core) v(dqs_c_core) pad v(dq_rx) v(dqs_t_rx) v(dqs_c_rx)} {
        lassign [lates $table $dq $t $c $vdd 500e-12] vref crossings
        puts "$place: vref [format %.4f $vref] V"
        foreach {name start} [lrange $spans 0 end-2] {- stop} [lrange $spans 2 end] {
            # the first word and a half after a change still carry the old word
            set from [expr {$name eq "model" ? 3e-9 : $start + 6e-9}]
            set to [expr {$stop + 2e-9}]
            set picked [lmap x $crossings {expr {[lindex $x 0] >= $from && [lindex $x 0] < $to ? $x : [continue]}}]
            puts "  $name all: [stats [lmap x $picked {lindex $x 1}]]"
            foreach direction {rise fall} {
                set group [lmap x $picked {expr {[lindex $x 2] eq $direction ? [lindex $x 1] : [continue]}}]
                puts "    $direction: [stats $group]"
            }
            if {$name eq "prbs7"} {
                foreach run {1 2 3 4 5 6 7} {
                    foreach direction {rise fall} {
                        set group [lmap x $picked {expr {[lindex $x 2] eq $direction && [lindex $x 3] == $run ? [lindex $x 1] : [continue]}}]
                        if {[llength $group]} {puts "    $direction after $run: [stats $group]"}
                    }
                }
            }
        }
    }
}

if {$analyse_only} {
    analyse $dir $vdd
    exit 0
}

# ck250's phase after reset, from a short deck on a static word
set lines [concat [circuit $library $header $codes] [bit_sources $vdd [lindex $schedule 0] {}] \
    [control $dir phase 7e-9 {v(ck250)}]]
model::spit [file join $dir phase.sp] [join $lines \n]\n
model::ngspice $dir phase
set table [measure read_wrdata [file join $dir phase.txt]]
set rises [measure crossings [measure column $table time] [measure column $table v(ck250)] [expr {$vdd / 2}] rise]
set last [lindex $rises end]
puts "ck250_rises_ns = [lmap t $rises {format %.3f [expr {$t * 1e9}]}]"

# each word is set 2 ns after a ck250 rise, clear of the ser8 setup window
set start [expr {$last + 2e-9}]
set changes {}
set t $start
foreach word $schedule {lappend changes $t $word; set t [expr {$t + 4e-9}]}
set stop [expr {$t + 3e-9}]
set probes {v(dq_core) v(vref) v(dqs_t_core) v(dqs_c_core) v(dq_rx) v(dqs_t_rx) v(dqs_c_rx) v(ck250)}
set lines [concat [circuit $library $header $codes] [bit_sources $vdd [lindex $schedule 0] $changes] \
    [control $dir patterns $stop $probes]]
model::spit [file join $dir patterns.sp] [join $lines \n]\n
set windows {}
foreach {time word} $changes name $names {lappend windows [list $name $time]}
model::spit [file join $dir windows.txt] [join [lmap w $windows {format "%s %.6e" {*}$w}] \n]\n
model::ngspice $dir patterns
foreach child $model::children {puts "cpu_s [lindex $child 0] = [format %.1f [lindex $child 1]]"}
puts "waves: [file join $dir patterns.txt]"
analyse $dir $vdd
