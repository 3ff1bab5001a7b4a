#!/usr/bin/env tclsh
# usage: tclsh bench/lane.tcl ?--corner tt? ?--plot PNG? ?--dir DIR? ?--header FILE --netlist FILE?
#        ?--jobs N? ?--deskew trained|search?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require measure
package require header
package require model
package require padlevels
source [file join $root bench review legs.tcl]

namespace eval lane {
    namespace import ::padlevels::levels_deck ::padlevels::vref_code
    variable root $::root
    variable clock_period 500e-12
    variable edge 40e-12
    variable preamble {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}
    variable prbs_bits 136
    variable seed_dq 0x7f
    variable seed_nb1 0x35
    variable seed_nb2 0x5a
    variable skew 60e-12

    # ser8 takes its word on ck250 rising and needs it 420 ps ahead; the
    # hold side covers the 60 ps that the edge moves with data activity
    variable ser8_setup 450e-12
    variable ser8_hold 100e-12

    variable levels {
        ser8 strobe_ser drv6 odt deskew_line strobe_delay data_buf_pair strobe_tree
        deser8 channel tx_dq tx_dqs rx_dq rx_dqs lane
    }
    variable stdcells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__clkbuf_4}
    variable groups {clk txdq txdqs rxdq rxdqs nb}
    variable integration "method=trap chgtol=1e-12"

    # a reset release closer than this to a clock edge it races fails the run
    variable reset_clearance 60e-12

    # operating point by a 10 us transient from zero at the cold corner
    variable cold_optran "optran 0 0 0 100n 10u 0"

    # channel instances, whose nodes a lane deck's initial conditions leave free
    variable channels {xlane.xdq xlane.xdqs}

    # the flip search's span each side of its centre and its steps
    variable flip_span 100e-12
    variable flip_steps 7

}

proc lane::fail {message} {
    puts stderr "lane: $message"
    exit 1
}

interp alias {} lane::slurp {} model::slurp
interp alias {} lane::spit {} model::spit

# netlist assembly

proc lane::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [regsub {\s\$\s.*$} $line {}]
        if {[string match {\**} [string trimleft $line]]} continue
        if {[string match {+*} $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc lane::definitions {text} {
    set names {}
    foreach line [logical_lines $text] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {lappend names [string tolower $name]}
    }
    return $names
}

proc lane::references {text} {
    set names {}
    foreach line [logical_lines $text] {
        if {![regexp -nocase {^\s*x} $line]} continue
        set tokens [regexp -all -inline {\S+} [regsub -all {\{[^\}]*\}} $line {}]]
        set cell {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} break
            if {$token eq "params:"} break
            set cell $token
        }
        lappend names [string tolower $cell]
    }
    return [lsort -unique $names]
}

proc lane::instance_cell {line} {
    set tokens [regexp -all -inline {\S+} [regsub -all {\{[^\}]*\}} $line {}]]
    set cell {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} break
        if {$token eq "params:"} break
        set cell $token
    }
    return [string tolower $cell]
}

# Transistor instances of the flattened deck, each kit MOSFET counted once
# whatever its m, as ngspice's expansion makes them.
proc lane::transistors {text} {
    set cells [dict create {} {}]
    set current {}
    set control 0
    foreach line [logical_lines $text] {
        if {[regexp -nocase {^\s*\.control} $line]} {set control 1}
        if {[regexp -nocase {^\s*\.endc} $line]} {set control 0}
        if {$control} continue
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set cells $current {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set current {}
        } elseif {[regexp -nocase {^\s*x} $line]} {
            dict lappend cells $current [instance_cell $line]
        } elseif {[regexp -nocase {^\s*m} $line]} {
            dict lappend cells $current sky130_fd_pr__mosfet
        }
    }
    return [count_transistors $cells {} {}]
}

proc lane::count_transistors {cells cell path} {
    if {$cell in $path} {error "subcircuit $cell instantiates itself"}
    set total 0
    foreach child [dict get $cells $cell] {
        if {[regexp {^sky130_fd_pr__[np]fet|^sky130_fd_pr__mosfet$} $child]} {
            incr total
        } elseif {[dict exists $cells $child]} {
            incr total [count_transistors $cells $child [concat $path [list $cell]]]
        } elseif {![string match sky130_fd_pr__* $child]} {
            error "no subcircuit $child"
        }
    }
    return $total
}

proc lane::drop_subckts {text names} {
    set result {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set skipping [expr {[string tolower $name] in $names}]
        }
        if {!$skipping} {lappend result $line}
        if {$skipping && [regexp -nocase {^\s*\.ends} $line]} {set skipping 0}
    }
    return [join $result \n]
}

# the library is read from the run folder, so includes become absolute
proc lane::absolute_includes {text folder} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $line -> head path tail]} {
            set path [string trim $path {"'}]
            set line "$head[file normalize [file join $folder $path]]$tail"
        }
        lappend result $line
    }
    return [join $result \n]
}

proc lane::stdcell_text {} {
    variable stdcells
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [slurp $path]
    set result {}
    foreach cell $stdcells {
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends)" $text -> body]} {
            error "no $cell in $path"
        }
        lappend result $body
    }
    return [join $result \n\n]\n
}

# leaf netlist, levels and bench cells
proc lane::library {dir netlist} {
    variable root
    variable levels
    set parts [list "* leaf cells" [slurp $netlist]]
    foreach level $levels {
        set path [file join $root spice $level.sp]
        if {![file exists $path]} {error "missing spice level $path"}
        lappend parts "* $level" [absolute_includes [slurp $path] [file dirname $path]]
    }
    lappend parts "* bench drivers" [stdcell_text]
    set text [join $parts \n]\n
    set defined [definitions $text]
    set missing {}
    foreach name [references $text] {
        if {$name ni $defined && ![string match sky130_fd_pr__* $name]} {lappend missing $name}
    }
    if {[llength $missing]} {error "undefined subcircuits: [join $missing {, }]"}
    spit [file join $dir library.spice] $text
}

# stimuli

proc lane::bits_msb {value width} {
    set result {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {lappend result [expr {($value >> $k) & 1}]}
    return $result
}

# A voltage source's pwl puts a breakpoint at every corner and cuts the step
# tenfold there, about seven times a bit, so the bench drives its standard
# cells from behavioural sources whose pwl is a plain function of time.
proc lane::pwl {vdd initial changes} {
    variable edge
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set last 0.0
    foreach {time value} $changes {
        if {$value == $level} continue
        set t1 [expr {$time - $edge / 2}]
        if {$t1 <= $last} {error "pwl: change at $time overlaps the previous one"}
        lappend points [format %.5e $t1] [expr {$level * $vdd}]
        lappend points [format %.5e [expr {$time + $edge / 2}]] [expr {$value * $vdd}]
        set level $value
        set last [expr {$time + $edge / 2}]
    }
    if {[llength $points] == 2} {return "v = [lindex $points 1]"}

    # past its last point a behavioural pwl continues the last slope, so it ends on a flat second
    lappend points 1 [expr {$level * $vdd}]
    return "v = pwl(time, [join $points {, }])"
}

proc lane::clock_changes {start stop phase} {
    variable clock_period
    set changes {}
    set level $phase
    for {set t $start} {$t < $stop} {set t [expr {$t + $clock_period / 2}]} {
        set level [expr {1 - $level}]
        lappend changes $t $level
    }
    return $changes
}

proc lane::circuit {name library header vdd codes stimulus skew} {
    variable groups
    set tstop [dict get $stimulus tstop]
    set lines [list "lane $name" ".include $header" ".include $library"]

    lappend lines "" "* supplies"
    foreach group $groups {lappend lines "v$group vddq_$group 0 {vdd}"}
    lappend lines "vbench vbench 0 {vdd}"

    lappend lines "" "* bench drivers"
    set clock_start 0.25e-9
    set changes [clock_changes $clock_start $tstop 0]
    lappend lines "bs_ckp s_ckp 0 [pwl $vdd 0 $changes]"
    lappend lines "bs_ckn s_ckn 0 [pwl $vdd 1 [concat {*}[lmap {t v} $changes {list $t [expr {1 - $v}]}]]]"
    lappend lines "bs_txrst s_txrst 0 [pwl $vdd 0 [list [dict get $stimulus tx_reset] 1]]"
    lappend lines "bs_rxrst s_rxrst 0 [pwl $vdd 0 [list [dict get $stimulus rx_reset] 1]]"
    for {set k 0} {$k < 8} {incr k} {
        set changes {}
        foreach {time word} [dict get $stimulus words] {lappend changes $time [expr {($word >> $k) & 1}]}
        lappend lines "bs_d$k s_d$k 0 [pwl $vdd [expr {([dict get $stimulus word0] >> $k) & 1}] $changes]"
    }
    foreach nb {nb1 nb2} {
        lappend lines "bs_$nb s_$nb 0 [pwl $vdd [dict get $stimulus ${nb}_initial] [dict get $stimulus $nb]]"
    }
    lappend lines "xb_ckp s_ckp 0 0 vbench vbench ck2g_p sky130_fd_sc_hd__clkbuf_4"
    lappend lines "xb_ckn s_ckn 0 0 vbench vbench ck2g_n sky130_fd_sc_hd__clkbuf_4"
    lappend lines "xb_txrst s_txrst 0 0 vbench vbench tx_rst_n sky130_fd_sc_hd__buf_2"
    lappend lines "xb_rxrst s_rxrst 0 0 vbench vbench rx_rst_n sky130_fd_sc_hd__buf_2"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "xb_d$k s_d$k 0 0 vbench vbench d$k sky130_fd_sc_hd__buf_2"
    }
    lappend lines "xb_nb1 s_nb1 0 0 vbench vbench nb1_din sky130_fd_sc_hd__buf_4"
    lappend lines "xb_nb2 s_nb2 0 0 vbench vbench nb2_din sky130_fd_sc_hd__buf_4"

    lappend lines "" "* lane"
    set tie [dict create 1 vddq_txdq 0 0]
    set rxtie [dict create 1 vddq_rxdq 0 0]
    set pu [lmap b [bits_msb [dict get $codes pu] 5] {dict get $tie $b}]
    set pd [lmap b [bits_msb [dict get $codes pd] 5] {dict get $tie $b}]
    set odt [lmap b [bits_msb [dict get $codes odt] 5] {dict get $rxtie $b}]
    set vref [lmap b [bits_msb [dict get $codes vref] 5] {dict get $rxtie $b}]
    set fine [lmap b [bits_msb [dict get $codes fine] 6] {dict get $rxtie $b}]
    set coarse [lmap b [bits_msb [dict get $codes coarse] 2] {dict get $rxtie $b}]
    set ports [list ck2g_p ck2g_n tx_rst_n d7 d6 d5 d4 d3 d2 d1 d0 tx_ck250 0 vddq_txdqs {*}$pu {*}$pd \
        vddq_rxdq {*}$odt {*}$vref {*}$fine {*}$coarse 0 rx_rst_n q7 q6 q5 q4 q3 q2 q1 q0 rx_ck250 \
        nb1_din nb2_din vddq_clk vddq_txdq vddq_txdqs vddq_rxdq vddq_rxdqs vddq_nb 0]
    lappend lines "xlane $ports lane dq_extra_ps=[format %.1f [expr {$skew * 1e12}]]"
    return $lines
}

# a transient deck, from the initial conditions in ic when given
proc lane::deck {dir name library header vdd codes stimulus skew {ic ""}} {
    variable groups
    set tstop [dict get $stimulus tstop]
    set lines [circuit $name $library $header $vdd $codes $stimulus $skew]
    if {$ic ne ""} {lappend lines ".include $ic"}

    set probes [list v(tx_ck250) v(rx_ck250) v(xlane.dq_tx) v(xlane.dq_rx) v(xlane.xrxdq.vref) \
        v(xlane.dqs_t_rx) v(xlane.dqs_c_rx) v(xlane.nb1_tx) v(s_nb1) v(ck2g_p) v(tx_rst_n) v(rx_rst_n) v(xlane.clk)]
    for {set k 0} {$k < 8} {incr k} {lappend probes v(d$k) v(q$k)}
    set charges {}
    foreach group $groups {lappend charges q_$group}

    # only the probes are kept, a full lane otherwise holds every node in memory
    lappend lines "" ".save [join $probes] [join [lmap group $groups {set group i(v$group)}]]"
    variable integration
    lappend lines ".option $integration klu" ".tran 2p [format %.4e $tstop] 0 10p" ".control" "set num_threads=1" "run" "rusage all"
    foreach group $groups {lappend lines "let q_$group = integ(i(v$group))"}
    lappend lines "linearize [join $probes] [join $charges]"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "wrdata [file join $dir $name.txt] [join $probes] [join $charges]"
    lappend lines "echo lane_deck_done" ".endc" ".end"
    set path [file join $dir $name.sp]
    spit $path [join $lines \n]\n
    return $path
}

# The operating point of a lane deck at t=0, written for initial conditions.
# A short run and the full run of its channel start from the same sources
# and codes, so both take their node voltages from one such deck.
proc lane::op_deck {dir name library header vdd codes stimulus skew} {
    variable integration
    set lines [circuit $name $library $header $vdd $codes $stimulus $skew]
    lappend lines "" ".option $integration klu" ".control" "set num_threads=1" "op" "rusage all"
    lappend lines "set filetype=ascii" "write [file join $dir $name.raw] all" "echo lane_deck_done" ".endc" ".end"
    file delete [file join $dir $name.raw]
    spit [file join $dir $name.sp] [join $lines \n]\n
}

# simulation

proc lane::start {dir name} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set usage [file join $dir $name.time]
    file delete -force $log $usage [file join $dir $name.txt]
    set here [pwd]
    cd $dir
    set fd [open "|/usr/bin/time -f {%U %S %M} -o $usage ngspice -b $deck -o $log 2>@1" r]
    cd $here
    return [list $fd $name]
}

# CPU seconds, peak memory in MB and solver iterations of a finished deck
proc lane::finish {dir job} {
    lassign $job fd name
    read $fd
    if {[catch {close $fd} message]} {
        fail "$name: ngspice exited with an error ($message), see [file join $dir $name.log]"
    }
    set log [slurp [file join $dir $name.log]]
    if {![string match *lane_deck_done* $log]} {
        fail "$name: the deck did not finish, see [file join $dir $name.log]"
    }
    if {![string match "*Compatibility modes selected: hs a*" $log]} {
        fail "$name: ngspice ran without the kit's hsa compatibility mode, see [file join $dir $name.log]"
    }
    foreach pattern {{*Timestep too small*} {*simulation(s) aborted*} {*doAnalyses: *} {*Error:*} {*error:*}} {
        if {[string match $pattern $log]} {
            fail "$name: ngspice reported [string trim $pattern *], see [file join $dir $name.log]"
        }
    }
    if {[catch {usage [slurp [file join $dir $name.time]] $log} result]} {fail "$name: $result"}
    return $result
}

proc lane::usage {time log} {
    if {![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9]+)\s*$} $time -> user system memory]} {
        error "no CPU time and peak memory from /usr/bin/time"
    }
    set iterations 0
    set count 0
    foreach {-> value} [regexp -all -inline {Total iterations\s*=\s*(\d+)} $log] {
        incr iterations $value
        incr count
    }
    if {!$count} {error "no iteration count (rusage) in the log"}
    return [dict create cpu [expr {$user + $system}] memory_mb [expr {$memory / 1024.0}] iterations $iterations]
}

# An operating point deck's CPU time and iterations are shared among the
# decks that start from it in proportion to their bits, and its memory
# counts as theirs.
proc lane::charge {usage bits op decks} {
    set total 0
    foreach deck $decks {
        if {![dict exists $usage $deck] || ![dict exists $bits $deck]} {error "no figures of $deck"}
        incr total [dict get $bits $deck]
    }
    if {$total <= 0} {error "no simulated bits in [join $decks {, }]"}
    foreach deck $decks {
        set share [expr {double([dict get $bits $deck]) / $total}]
        dict with usage $deck {
            set cpu [expr {$cpu + $share * [dict get $op cpu]}]
            set iterations [expr {$iterations + round($share * [dict get $op iterations])}]
            set memory_mb [expr {max($memory_mb, [dict get $op memory_mb])}]
        }
    }
    return $usage
}

# up to the given count of decks side by side, each next one started as the oldest ends
proc lane::run_all {dir names {parallel 3}} {
    set pending $names
    set running {}
    set result {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $parallel && [llength $pending]} {
            set pending [lassign $pending name]
            lappend running [start $dir $name]
        }
        set running [lassign $running job]
        dict set result [lindex $job 1] [finish $dir $job]
    }
    return $result
}

proc lane::load {dir name tstop} {
    set table [measure read_wrdata [file join $dir $name.txt]]
    set last [lindex [measure column $table time] end]
    if {$last < $tstop - 5e-12} {
        error "$name: waveform ends at $last s, before $tstop s"
    }
    return $table
}

proc lane::vector {table name} {
    return [measure column $table $name]
}

proc lane::difference_crossings {table a b direction} {
    set times [vector $table time]
    set values [lmap x [vector $table $a] y [vector $table $b] {expr {$x - $y}}]
    return [measure crossings $times $values 0.0 $direction]
}

proc lane::mean {values} {
    if {![llength $values]} {error "mean of nothing"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# codes

# The bench's own choice of trim, Vref and deskew codes, of which --deskew
# search takes the deskew code.  Without timing it returns the trim and Vref codes
# from the leg table and the pad levels and the mid deskew code; with the
# short run's timing and the path figures it adds the deskew code that puts
# the sampler's flip point at the data's centre.
proc lane::select_codes {legs levels {timing {}} {paths {}}} {
    set pu {}
    set pd {}
    for {set code 0} {$code < 32} {incr code} {
        lassign [dict get $legs $code] r_pu r_pd
        lappend pu $r_pu
        lappend pd $r_pd
    }
    set pu_code [legs::nearest $pu 240.0]
    set pd_code [legs::nearest $pd 240.0]
    set codes [dict create pu $pu_code pd $pd_code odt $pu_code vref [dict get $levels vref] coarse 1 fine 63]
    if {$timing eq ""} {return $codes}

    set target [expr {[dict get $timing strobe_offset] + [dict get $paths strobe_path] + [dict get $paths flip]}]
    set pick [pick_code [dict get $paths delays] $target]
    return [dict merge $codes [dict create coarse [dict get $pick coarse] fine [dict get $pick fine] \
        margin [dict get $pick margin] target $target]]
}

# Receive path delays and the sampler's flip point.  Everything that
# measures them sits in receive_paths_deck and path_figures, so another
# method can replace the pair.

# The deskew codes of the sweep run first with the mid code last, and the
# bisection then stays on the mid code.  Each data edge moves against its
# strobe edge until the even sampler just takes it; the search is centred
# where the mid code's data would meet its clock with a 40 ps flip point.
proc lane::receive_paths_deck {dir library header vdd codes} {
    variable integration
    variable flip_steps
    variable cold_optran
    set sweep {}
    foreach coarse {0 1 2 3} {foreach fine {0 63} {lappend sweep [list $coarse $fine]}}
    set sweep [concat [lsearch -all -inline -not -exact $sweep {1 63}] [list {1 63}]]

    set lines [list "lane receive paths" ".include $header" ".include $library"]
    lappend lines "vrxdq vddq_rxdq 0 {vdd}" "vrxdqs vddq_rxdqs 0 {vdd}"
    foreach k {0 1 2 3 4 5} {lappend lines ".param f$k=0"}
    foreach k {0 1} {lappend lines ".param c$k=0"}
    foreach k {0 1 2 3 4 5} {lappend lines "vf$k fine$k 0 {f$k*vdd}"}
    foreach k {0 1} {lappend lines "vc$k coarse$k 0 {c$k*vdd}"}

    # strobe rising edges at the pads every 1 ns from 0.5 ns, data edges
    # against those at 3.5 and 5.5 ns, all from breakpoint-free sources;
    # a 50 ohm source against the 60 ohm termination, with its low level
    # set so that the pad sits at the lane's receive low
    set high $vdd
    set low [format %.4f [expr {([dict get $codes pad_low] * 110.0 - $vdd * 50.0) / 60.0}]]
    set tstop 7.5e-9
    lappend lines ".param rise_shift=-400p fall_shift=-400p"
    lappend lines "bdata sdata 0 v = pwl(time, 0, $low, {3.45n+rise_shift}, $low, {3.55n+rise_shift}, $high,\
        {5.45n+fall_shift}, $high, {5.55n+fall_shift}, $low, 1, $low)"
    lappend lines "rdata sdata dq_rx 50"
    set true [list 0 $low]
    set complement [list 0 $high]
    for {set k 0} {$k < 8} {incr k} {
        foreach {t0 t1 a b} [list [expr {0.45 + $k}] [expr {0.55 + $k}] $low $high \
                [expr {0.95 + $k}] [expr {1.05 + $k}] $high $low] {
            lappend true ${t0}n $a ${t1}n $b
            lappend complement ${t0}n $b ${t1}n $a
        }
    }
    lappend true 1 $low
    lappend complement 1 $high
    lappend lines "bdqst sdqst 0 v = pwl(time, [join $true {, }])"
    lappend lines "bdqsc sdqsc 0 v = pwl(time, [join $complement {, }])"
    lappend lines "rdqst sdqst dqs_t_rx 50" "rdqsc sdqsc dqs_c_rx 50"
    lappend lines "brst srst 0 v = pwl(time, 0, 0, 1.0n, 0, 1.04n, $vdd, 1, $vdd)"
    lappend lines "vbench vbench 0 {vdd}"
    lappend lines "xb_rst srst 0 0 vbench vbench rx_rst_n sky130_fd_sc_hd__buf_2"

    set tie [dict create 1 vddq_rxdq 0 0]
    set odt [lmap b [bits_msb [dict get $codes odt] 5] {dict get $tie $b}]
    set vref [lmap b [bits_msb [dict get $codes vref] 5] {dict get $tie $b}]
    lappend lines "xbias 0 ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq_rxdqs 0 bias_gen"
    lappend lines "xrxdq dq_rx vddq_rxdq $odt $vref fine5 fine4 fine3 fine2 fine1 fine0 coarse1 coarse0\
        ib_pre_dq ib_line_dq clk clkb ck250 rx_rst_n q7 q6 q5 q4 q3 q2 q1 q0 vddq_rxdq 0 rx_dq"
    lappend lines "xrxdqs dqs_t_rx dqs_c_rx vddq_rxdqs $odt ib_pre_dqs ib_line_dqs rx_rst_n clk clkb ck250\
        vddq_rxdqs 0 rx_dqs"

    set circuit [join $lines \n]
    set probes {v(xrxdq.core) v(xrxdq.vref) v(xrxdq.data_p) v(xrxdq.data_n) v(xrxdqs.core_t) v(xrxdqs.core_c) v(clk)}
    lappend lines ".save [join $probes] v(xrxdq.even_p)"
    set head [join $lines \n]

    set control [list ".option $integration klu" ".tran 2p $tstop 0 10p" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10"]

    # At -40 C the direct, gmin and source stepping phases of this circuit's
    # operating point fail, so the deck goes straight to the transient one.
    set optran {}
    if {[file readable $header] && [regexp -line {^\.temp\s+(\S+)} [slurp $header] -> temperature]
            && $temperature < 0} {
        set optran [list $cold_optran]
    }

    # Operating point of every code in one deck: the circuit at the mid code,
    # a copy of the data line at fine 0 on the same preamp outputs with a bias
    # core of its own, and copies of the tap muxes at the other coarse codes
    # on the line's own taps.  Every run starts from it.
    set pins [lmap b [concat [bits_msb 0 6] [bits_msb 1 2]] {dict get $tie $b}]
    set lines [list "xcopy_bias 0 vddq_rxdqs vddq_rxdqs copy_ib vddq_rxdqs vddq_rxdqs 0 bias_gen"]
    lappend lines "xcopy_line xrxdq.pre_p xrxdq.pre_n $pins copy_ib copy_p copy_n vddq_rxdq 0 deskew_line"
    foreach coarse {0 2 3} {
        set select [lmap b [bits_msb $coarse 2] {dict get $tie $b}]
        foreach side {p n} {
            set taps [lmap k {3 2 1 0} {set tap xrxdq.xline.tap$k$side}]
            lappend lines "xcopy_mux${coarse}$side $taps $select copy_y${coarse}$side vddq_rxdq 0 mux4"
        }
    }
    lappend lines ".option $integration klu" ".control" "set num_threads=1"
    lappend lines {*}[code_lines {1 63}] {*}$optran "op" "rusage all" "set filetype=ascii"
    lappend lines "write [file join $dir paths_op.raw] all" "echo lane_deck_done" ".endc" ".end"
    spit [file join $dir paths_op.sp] "$circuit\n[join $lines \n]\n"
    file delete [file join $dir paths_op.raw] [file join $dir paths_ic.spice]

    # three decks run side by side: the mid code with the flip search, and
    # the other codes in two groups
    set groups [list paths_flip [lrange $sweep end end] paths_low [lrange $sweep 0 2] paths_high [lrange $sweep 3 end-1]]
    set decks {}
    foreach {deck codes} $groups {
        set lines $control
        foreach code $codes {
            set index [lsearch -exact $sweep $code]
            lappend lines {*}[code_lines $code $index] "run" "rusage all" "linearize [join $probes]"
            lappend lines "wrdata [file join $dir paths_$index.txt] [join $probes]"
        }
        set runs [llength $codes]
        if {$deck eq "paths_flip"} {
            lappend lines {*}[flip_search $vdd]
            incr runs $flip_steps
        }
        lappend lines "echo lane_deck_done" ".endc" ".end"
        spit [file join $dir $deck.sp] "$head\n.include [file join $dir paths_ic.spice]\n[join $lines \n]\n"
        lappend decks $deck $runs
    }
    foreach name [glob -nocomplain -directory $dir paths_*.txt] {file delete $name}
    return [dict create sweep $sweep tstop $tstop decks $decks]
}

proc lane::code_lines {code {index ""}} {
    lassign $code coarse fine
    set lines {}
    if {$index ne ""} {lappend lines "alterparam line_code=$index"}
    foreach k {0 1 2 3 4 5} {lappend lines "alterparam f$k=[expr {($fine >> $k) & 1}]"}
    foreach k {0 1} {lappend lines "alterparam c$k=[expr {($coarse >> $k) & 1}]"}
    lappend lines "reset"
    return $lines
}

# Initial conditions for every circuit node from the operating point deck,
# the data line's nodes chosen by the run's code.  With each node held at
# its solved level the transient's own operating point needs only the
# devices' internal nodes, a few iterations, where at -40 C it otherwise
# repeats the whole search in every run.
proc lane::initial_conditions {path sweep target} {
    set solved [model::node_voltages $path]
    set mid [lsearch -exact $sweep {1 63}]
    set lines [list ".param line_code=$mid"]
    dict for {name value} $solved {
        if {[string match v(xcopy_* $name] || [string match v(copy_* $name]} continue
        if {![regexp {^v\(xrxdq\.xline\.(.*)\)$} $name -> node]} {
            lappend lines ".ic $name=$value"
            continue
        }
        set choice $value
        for {set index [llength $sweep]} {[incr index -1] >= 0} {} {
            lassign [lindex $sweep $index] coarse fine
            if {$coarse != 1 && [regexp {^xmux([pn])\.(.*)$} $node -> side inside]} {
                set source v(xcopy_mux$coarse$side.$inside)
            } elseif {$fine == 0} {
                set source v(xcopy_line.$node)
            } else {
                continue
            }
            if {![dict exists $solved $source]} {error "no $source in $path"}
            set choice "line_code==$index ? [dict get $solved $source] : ($choice)"
        }
        lappend lines ".ic $name={$choice}"
    }
    if {[llength $lines] < 2} {error "no node voltages in $path"}
    spit $target [join $lines \n]\n
    return [expr {[llength $lines] - 1}]
}

# Initial conditions of a lane deck from its operating point deck, with the
# channel's nodes left free.  An inductor's current is no node voltage, and
# with both its ends held the line started off its solved levels.
proc lane::start_conditions {path target} {
    variable channels
    set lines {}
    set free 0
    dict for {name value} [model::node_voltages $path] {
        if {[regexp {^v\(([^.()]+\.[^.()]+)\.} $name -> instance] && $instance in $channels} {
            incr free
            continue
        }
        lappend lines ".ic $name=$value"
    }
    if {!$free} {error "no node of the channel ([join $channels {, }]) in $path"}
    if {![llength $lines]} {error "no node voltages in $path"}
    spit $target [join $lines \n]\n
    return [llength $lines]
}

# control lines of the flip search on the mid code, whose edges were sent 400 ps early
proc lane::flip_search {vdd} {
    variable flip_steps
    variable flip_span
    set half [expr {$vdd / 2}]
    return [list \
        "meas tran strobe_fourth when v(xrxdqs.core_t)=v(xrxdqs.core_c) rise=4" \
        "meas tran clock_fourth when v(clk)=$half rise=4" \
        "meas tran pin_first when v(xrxdq.data_p)=v(xrxdq.data_n) cross=1 td=2.9n" \
        "let centre = clock_fourth - pin_first - 400e-12 + 40e-12" \
        "let bound_low = centre - [format %.4e $flip_span]" \
        "let bound_high = centre + [format %.4e $flip_span]" \
        "let take_rise = 3.5e-9 + clock_fourth - strobe_fourth + 300e-12" \
        "let take_fall = 5.5e-9 + clock_fourth - strobe_fourth + 300e-12" \
        "set take_rise = \"\$&take_rise\"" "set take_fall = \"\$&take_fall\"" \
        "set rise_low = \"\$&bound_low\"" "set rise_high = \"\$&bound_high\"" \
        "set fall_low = \"\$&bound_low\"" "set fall_high = \"\$&bound_high\"" \
        "echo flip_bound_low = \$&bound_low" "echo flip_bound_high = \$&bound_high" \
        "repeat $flip_steps" \
        "let rise_mid = (\$rise_low + \$rise_high) / 2" \
        "let fall_mid = (\$fall_low + \$fall_high) / 2" \
        "set rise_mid = \"\$&rise_mid\"" "set fall_mid = \"\$&fall_mid\"" \
        "alterparam rise_shift = \$rise_mid" "alterparam fall_shift = \$fall_mid" \
        "reset" "run" "rusage all" \
        "meas tran took_rise find v(xrxdq.even_p) at=\$take_rise" \
        "meas tran took_fall find v(xrxdq.even_p) at=\$take_fall" \
        "if took_rise > $half" "set rise_low = \"\$rise_mid\"" "else" "set rise_high = \"\$rise_mid\"" "end" \
        "if took_fall < $half" "set fall_low = \"\$fall_mid\"" "else" "set fall_high = \"\$fall_mid\"" "end" \
        "end" \
        "echo flip_rise_low = \$rise_low" "echo flip_rise_high = \$rise_high" \
        "echo flip_fall_low = \$fall_low" "echo flip_fall_high = \$fall_high"]
}

# Data path delay of every swept code, the strobe path, the mid code's data
# path and the sampler's flip point after its clock.
proc lane::path_figures {dir vdd sweep} {
    set delays {}
    set strobe_delays {}
    set index 0
    foreach code $sweep {
        if {[catch {
            set table [measure read_wrdata [file join $dir paths_$index.txt]]
            path_delays $table $vdd
        } result]} {error "paths code $code: $result"}
        lassign $result data strobe
        lappend delays $code $data
        lappend strobe_delays $strobe
        if {$code eq {1 63}} {set data_mid $data}
        incr index
    }
    if {![info exists data_mid]} {error "paths: the sweep holds no mid code 1 63"}
    set lead [flip_lead $dir]
    set strobe_path [mean $strobe_delays]
    return [dict create delays $delays strobe_path $strobe_path data_mid $data_mid \
        flip [expr {$data_mid - $strobe_path - $lead}]]
}

# Data runs from the pad crossing at vref to the sampler input crossing,
# the strobe from its fourth pair crossing to the fourth sampler clock edge
# (clk is parked low before the first).
proc lane::path_delays {table vdd} {
    set pad [difference_crossings $table v(xrxdq.core) v(xrxdq.vref) both]
    set pin [difference_crossings $table v(xrxdq.data_p) v(xrxdq.data_n) both]
    set data {}
    foreach edge {3.1e-9 5.1e-9} {
        set from [nearest_after $pad [expr {$edge - 200e-12}]]
        set to [nearest_after $pin $from]
        lappend data [expr {$to - $from}]
    }
    set strobe_pad [difference_crossings $table v(xrxdqs.core_t) v(xrxdqs.core_c) rise]
    set clk [measure crossings [vector $table time] [vector $table v(clk)] [expr {$vdd / 2}] rise]
    if {[llength $strobe_pad] < 4 || [llength $clk] < 4} {error "fewer than four strobe edges"}
    set strobe [expr {[lindex $clk 3] - [lindex $strobe_pad 3]}]
    return [list [mean $data] $strobe]
}

# Lead of a data edge over its strobe edge at the pads at which the even
# sampler just takes it, from the bisection in the flip deck's log.  A search that
# never left one of its bounds found no flip inside them and fails.
proc lane::flip_lead {dir} {
    set log [slurp [file join $dir paths_flip.log]]
    foreach name {bound_low bound_high rise_low rise_high fall_low fall_high} {
        if {![regexp "flip_$name = (\\S+)" $log -> value] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "no flip_$name in [file join $dir paths_flip.log]"
        }
        set $name $value
    }
    foreach edge {rise fall} {
        set low [set ${edge}_low]
        set high [set ${edge}_high]
        if {$low >= $high} {error "flip search for the $edge edge ends reversed, $low to $high"}
        if {abs($low - $bound_low) < 1e-15 || abs($high - $bound_high) < 1e-15} {
            error "flip search for the $edge edge ended on its bound ([format %.1f [expr {$bound_low * 1e12}]]\
                to [format %.1f [expr {$bound_high * 1e12}]] ps)"
        }
    }
    return [expr {-($rise_low + $rise_high + $fall_low + $fall_high) / 4}]
}

proc lane::nearest_after {times start} {
    foreach t $times {
        if {$t >= $start} {return $t}
    }
    error "no crossing after $start"
}

# The tap that holds the target nearest its middle wins.
proc lane::pick_code {table target} {
    set best {}
    foreach coarse {0 1 2 3} {
        set points [lsort -integer -index 0 [lmap {code delay} $table {
            if {[lindex $code 0] != $coarse} continue
            list [lindex $code 1] $delay
        }]]
        set low [lindex $points 0 1]
        set high [lindex $points end 1]
        if {$target < $low || $target > $high} continue
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a fa da
            lassign $b fb db
            if {$target >= $da && $target <= $db && $db > $da} {
                set fine [expr {round($fa + ($target - $da) * ($fb - $fa) / ($db - $da))}]
                set margin [expr {min($fine, 63 - $fine)}]
                if {$best eq "" || $margin > [dict get $best margin]} {
                    set best [dict create coarse $coarse fine $fine margin $margin]
                }
                break
            }
        }
    }
    if {$best ne ""} {return $best}

    # out of reach: the end code nearest the target, as the training logic would keep
    set ends [lmap {code delay} $table {
        if {[lindex $code 1] ni {0 63}} continue
        list $code [expr {abs($delay - $target)}]
    }]
    lassign [lindex [lsort -real -index 1 $ends] 0] code
    return [dict create coarse [lindex $code 0] fine [lindex $code 1] margin -1]
}

# timing from the short run

proc lane::pad_threshold {times values after} {
    set low inf
    set high -inf
    foreach t $times v $values {
        if {$t < $after} continue
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    return [expr {($low + $high) / 2}]
}

# capture grid, latency, neighbour delay and strobe offset
proc lane::timing {table stimulus vdd} {
    variable clock_period
    set times [vector $table time]
    set half [expr {$vdd / 2}]
    set captures [measure crossings $times [vector $table v(tx_ck250)] $half rise]
    if {[llength $captures] < 4} {error "tx ck250 shows [llength $captures] rising edges"}

    # ck250 divides the bench clock by 8, so the grid keeps that period and
    # takes its phase from the later edges (the first one after reset can be late)
    set measured [expr {([lindex $captures end] - [lindex $captures 1]) / ([llength $captures] - 2)}]
    set period [expr {8 * $clock_period}]
    if {abs($measured - $period) > 0.01 * $period} {
        error "tx ck250 period is [format %.4g $measured] s, not $period s"
    }
    set count [llength $captures]
    set anchor [expr {[lindex $captures end] - ($count - 1) * $period}]
    set deviations {}
    for {set k 1} {$k < $count} {incr k} {
        lappend deviations [expr {[lindex $captures $k] - $anchor - $k * $period}]
    }
    set capture0 [expr {$anchor + [mean $deviations]}]

    # the marker bits change half a word apart, so one of them is clear of the capture window
    set markers {}
    foreach bit {1 2} {
        set change [lindex [measure crossings $times [vector $table v(d$bit)] $half rise] 0]
        set next [nearest_after $captures $change]
        set previous [expr {$next - $period}]
        set clearance [expr {min($next - $change, $change - $previous)}]
        lappend markers [list $bit $change $next $clearance]
    }
    set marker [lindex [lsort -real -decreasing -index 3 $markers] 0]
    lassign $marker bit change capture clearance

    set pad [vector $table v(xlane.dq_tx)]
    set threshold [pad_threshold $times $pad [dict get $stimulus tx_reset]]
    set rises [measure crossings $times $pad $threshold rise]
    set falls [measure crossings $times $pad $threshold fall]
    set start {}
    foreach rise $rises {
        if {$rise < $capture} continue
        set fall [nearest_after $falls $rise]
        set width [expr {round(($fall - $rise) / $clock_period)}]
        if {$width >= $bit + 1} {set start $rise; break}
    }
    if {$start eq ""} {error "marker bit d$bit never reached the transmit pad"}
    set latency [expr {$start - $capture}]

    set nb_pad [vector $table v(xlane.nb1_tx)]
    set nb_threshold [pad_threshold $times $nb_pad [dict get $stimulus tx_reset]]
    set delays {}
    foreach {time level} [dict get $stimulus nb1] direction {rise fall} {
        lappend delays [expr {[nearest_after [measure crossings $times $nb_pad $nb_threshold $direction] $time] - $time}]
    }

    set vref [mean [lrange [vector $table v(xlane.xrxdq.vref)] end-100 end]]
    set dq [measure crossings $times [vector $table v(xlane.dq_rx)] $vref both]
    set strobe [difference_crossings $table v(xlane.dqs_t_rx) v(xlane.dqs_c_rx) both]
    set offsets {}
    foreach t $dq {
        if {$t < [dict get $stimulus rx_reset] || $t > [lindex $strobe end]} continue
        set s [nearest_after $strobe $t]
        set e [expr {$s - $t - $clock_period / 2}]
        set e [expr {$e - $clock_period * round($e / $clock_period)}]
        lappend offsets $e
    }
    return [dict create capture0 $capture0 period $period latency $latency \
        marker_clearance $clearance nb_delay [mean $delays] strobe_offset [mean $offsets]]
}

# bits and schedules

proc lane::bits {seed count} {
    return [measure prbs7 $seed $count]
}

# word w is captured at edge first + w
proc lane::schedule {timing first count} {
    variable clock_period
    set capture0 [dict get $timing capture0]
    set period [dict get $timing period]
    set launches {}
    set pad_start {}
    for {set w 0} {$w < $count} {incr w} {
        set capture [expr {$capture0 + ($first + $w) * $period}]
        lappend launches [expr {$capture - $period / 2}]
        lappend pad_start [expr {$capture + [dict get $timing latency]}]
    }
    return [list $launches $pad_start]
}

proc lane::bit_changes {bits starts} {
    variable clock_period
    set changes {}
    set k 0
    foreach bit $bits {
        set word [expr {$k / 8}]
        lappend changes [expr {[lindex $starts $word] + ($k % 8) * $clock_period}] $bit
        incr k
    }
    return $changes
}

# results

# q is read on the ck250 edge farther from its changes, opposite its launch
proc lane::read_words {table vdd} {
    set times [vector $table time]
    set half [expr {$vdd / 2}]
    set changes {}
    for {set k 0} {$k < 8} {incr k} {
        lappend changes {*}[measure crossings $times [vector $table v(q$k)] $half both]
    }
    set changes [lsort -real $changes]
    if {![llength $changes]} {error "q never changes"}
    set best {}
    foreach direction {rise fall} {
        set edges [measure crossings $times [vector $table v(rx_ck250)] $half $direction]
        set edges [lmap edge $edges {if {$edge < [lindex $changes 0]} continue; set edge}]
        if {[llength $edges] < 4} {error "rx ck250 shows [llength $edges] $direction edges after q starts"}
        set clearance inf
        foreach edge $edges {
            foreach change $changes {
                set clearance [expr {min($clearance, abs($change - $edge))}]
            }
        }
        if {$best eq "" || $clearance > [dict get $best clearance]} {
            set best [dict create direction $direction edges $edges clearance $clearance]
        }
    }
    if {[dict get $best clearance] < 0.5e-9} {
        error "q changes within [format %.0f [expr {[dict get $best clearance] * 1e12}]] ps of every rx ck250 edge"
    }
    set edges [dict get $best edges]
    set columns {}
    for {set k 0} {$k < 8} {incr k} {
        lappend columns [measure sample $times [vector $table v(q$k)] $edges]
    }
    set bits {}
    for {set w 0} {$w < [llength $edges]} {incr w} {
        for {set k 0} {$k < 8} {incr k} {
            set v [lindex $columns $k $w]
            if {abs($v - $half) < 0.25 * $vdd} {
                error "q$k reads [format %.3f $v] V at [lindex $edges $w] s, not a logic level"
            }
            lappend bits [expr {$v > $half}]
        }
    }
    return [list [dict get $best direction] $edges $bits]
}

proc lane::capture_check {table vdd name} {
    variable ser8_setup
    variable ser8_hold
    set times [vector $table time]
    set half [expr {$vdd / 2}]
    set edges [measure crossings $times [vector $table v(tx_ck250)] $half rise]
    set transitions {}
    for {set k 0} {$k < 8} {incr k} {
        lappend transitions {*}[measure crossings $times [vector $table v(d$k)] $half both]
    }
    set violations [measure window_violations $edges $transitions $ser8_setup $ser8_hold]
    if {[llength $violations]} {
        error "$name: [llength $violations] word changes inside the ser8 capture window, first [lindex $violations 0]"
    }
    return [llength $transitions]
}

# Magic heads every netlist that it extracts with the .ext file it came from
proc lane::netlist_source {text} {
    set cells {}
    foreach {-> cell} [regexp -all -inline -line {^\*.* created from (\S+)\.ext\M} $text] {lappend cells $cell}
    # signoff heads each extracted cell of its netlist this way
    foreach {-> cell} [regexp -all -inline -line {^\*\s*(\S+), extracted by Magic\s*$} $text] {lappend cells $cell}
    if {![llength $cells]} {return schematic}
    return "extracted layout of [join [lsort -unique $cells] {, }], schematic elsewhere"
}

proc lane::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {error "no commit: $commit"}
    if {[catch {exec git -C $root diff --quiet HEAD -- Makefile bench layout model spice xschem}]} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# run 2's eye figures and caption, from which model/eye_plot.py draws the eye again
proc lane::write_eye {path figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string first \n $value] >= 0} {error "write_eye: $name holds a line break"}
        lappend lines "$name = $value"
    }
    spit $path [join $lines \n]\n
}

# main

# Energy a compared bit in pJ: the DQ's own supplies whole, an eighth of
# the clock and strobe supplies, none of the neighbours'.  A source's charge
# integrates negative while it delivers power.
proc lane::energy_per_bit {table vdd start stop bits} {
    variable groups
    if {$bits <= 0} {error "energy over $bits bits"}
    set times [vector $table time]
    set energy 0.0
    foreach group $groups {
        set share [expr {$group in {txdq rxdq} ? 1.0 : $group eq "nb" ? 0.0 : 0.125}]
        lassign [measure sample $times [vector $table q_$group] [list $start $stop]] q1 q2
        set energy [expr {$energy - $share * $vdd * ($q2 - $q1)}]
    }
    return [expr {$energy / $bits * 1e12}]
}

# reset releases

# Time of a reset's release and its distance from the nearest edge, either
# way, of the clock that it races.
proc lane::release {table reset clock vdd} {
    set times [vector $table time]
    set half [expr {$vdd / 2}]
    set rises [measure crossings $times [vector $table $reset] $half rise]
    if {[llength $rises] != 1} {error "$reset rises [llength $rises] times"}
    set edges [measure crossings $times [vector $table $clock] $half both]
    if {![llength $edges]} {error "$clock never switches"}
    set clearance inf
    foreach edge $edges {set clearance [expr {min($clearance, abs($edge - [lindex $rises 0]))}]}
    return [list [lindex $rises 0] $clearance]
}

# The receive divider's reset source is moved so that rx_rst_n rises
# midway between two strobe clock edges of the short run, the first pair
# after the nominal release; the strobe runs the same way in every run.
proc lane::rx_release_time {table vdd nominal} {
    lassign [release $table v(rx_rst_n) v(xlane.clk) $vdd] released
    set delay [expr {$released - $nominal}]
    set edges [measure crossings [vector $table time] [vector $table v(xlane.clk)] [expr {$vdd / 2}] both]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$a >= $released} {return [expr {($a + $b) / 2 - $delay}]}
    }
    error "no strobe clock edges after the receive reset"
}

# files for the model

proc lane::write_bits {path starts sent nb1 nb2} {
    set lines [list "# bit start_s dq nb1 nb2, start at the transmit pad"]
    set k 0
    foreach bit $sent a $nb1 b $nb2 {
        set start [expr {[lindex $starts [expr {$k / 8}]] + ($k % 8) * 500e-12}]
        lappend lines [format "%d %.6e %d %d %d" $k $start $bit $a $b]
        incr k
    }
    spit $path [join $lines \n]\n
}

proc lane::write_pad {path times values} {
    set lines [list "time v(dq_rx)"]
    foreach t $times v $values {lappend lines [format "%.6e %.6e" $t $v]}
    spit $path [join $lines \n]\n
}

# codes trained on the model, and the model's eye on the lane's bits

# The logic's training on the model's twin at this corner sets the trim
# codes and the deskew code of every DQ against the strobe line's tie.  Run 1
# sends the DQ late by the package skew and run 2 early, so each run takes
# the code of the twin's DQ that carries the same package skew.
proc lane::code_source {dir header netlist vdd} {
    variable skew
    file delete -force $dir

    # no byte eye, since Vref comes from the lane's own pad levels and none
    # of the eye's figures is printed
    set model [model::run $dir $header $netlist $vdd 0]
    set trained [dict get $model codes]
    set figures [dict get $model figures]
    set runs {}
    foreach run {1 2} sign {1 -1} {
        set package [expr {$sign * $skew * 1e12}]
        set k [lsearch -exact [lmap value $model::skews_ps {expr {abs($value - $package) < 0.5}}] 1]
        if {$k < 0} {error "the twin has no DQ with a package skew of [format %.0f $package] ps"}
        lassign [lindex [dict get $trained dq] $k] coarse fine
        dict set runs $run [dict create dq $k coarse $coarse fine $fine status [dict get $figures dq${k}_status]]
    }
    return [dict create pu [dict get $trained pu] pd [dict get $trained pd] odt [dict get $trained odt] \
        runs $runs model $model]
}

# DC levels at the receive pad of a run's own line, which the package skew
# makes shorter or longer than the line of the levels deck, in a folder of
# their own
proc lane::line_levels {dir library header codes extra_ps vdd} {
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    levels_deck $dir $library $header $codes
    set deck [file join $dir levels.sp]
    set text [slurp $deck]
    if {[string first " dq_bundle\n" $text] < 0} {error "no dq_bundle line in $deck"}
    spit $deck [string map [list " dq_bundle\n" " dq_bundle extra_ps=[format %.1f $extra_ps]\n"] $text]
    run_all $dir levels 1
    return [lrange [vref_code $dir $vdd] 1 2]
}

# Run 2's bits from the first one sent, the indices compared, the run's own
# pad eye and levels; the model's figures are printed as they come.
proc lane::model_comparison {dir blocks sent nb1 nb2 indices extra_ps height_mv width_ui low_v high_v} {
    set lane [file dirname $dir]
    set result [model::compare $dir $blocks run2_model $sent $nb1 $nb2 $indices $extra_ps $height_mv $width_ui \
        $low_v $high_v [file join $lane run2_bits.txt] [file join $lane run2.txt]]
    dict for {name value} $result {puts "$name = $value"}
    return $result
}

# cpu seconds, peak memory and bit times of the model's decks and scripts
proc lane::model_cost {model} {
    set cpu 0.0
    set peak 0
    foreach child $model::children {
        lassign $child name seconds kb
        set cpu [expr {$cpu + $seconds}]
        set peak [expr {max($peak, $kb)}]
    }
    return [dict create cpu $cpu memory_mb [expr {$peak / 1024.0}] bit_times [dict get $model bit_times]]
}

# main

proc lane::main {argv} {
    variable root
    variable clock_period
    variable preamble
    variable prbs_bits
    variable seed_dq
    variable seed_nb1
    variable seed_nb2
    variable skew
    variable groups
    variable reset_clearance

    set options [dict create -dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build run lane]}] \
        -header [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}] \
        -netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}] \
        -corner "" -plot "" -only "" -jobs 3 -deskew trained]
    foreach {key value} $argv {
        regsub {^--} $key - key
        if {$key eq "-eye"} {set key -plot}
        if {$key eq "-standin"} {fail "the product bench takes no stand-ins; tests/standins/assemble.tcl builds such lanes"}
        if {![dict exists $options $key]} {fail "unknown option $key"}
        dict set options $key $value
    }
    if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
        fail "--jobs takes a count of decks run at once"
    }
    if {[dict get $options -deskew] ni {trained search}} {fail "--deskew takes trained or search"}

    # CI runs the lane at the corners named here until it passes at the others
    set only [dict get $options -only]
    if {$only ne "" && [info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ni $only} {
        puts stderr "lane: not run at $::env(SIGNOFF_CORNER) in this configuration (--only $only); run it with make lane CORNER=..."
        exit 3
    }

    set dir [file normalize [dict get $options -dir]]
    file mkdir $dir
    set command [concat tclsh bench/lane.tcl $argv]
    if {[info exists ::env(SIGNOFF_DIR)]} {set command "signoff run, bench lane ($command)"}
    set header [dict get $options -header]
    set netlist [dict get $options -netlist]
    set corner [dict get $options -corner]

    # standalone: the corner's header and the project's leaf netlists
    if {$header eq "" && $corner ne ""} {set header [file join $root build hdr $corner.spice]}
    if {$netlist eq "" && $corner ne ""} {
        set leaves [lsort [glob -nocomplain [file join $root build xschem *.spice]]]
        if {![llength $leaves]} {fail "no leaf netlists in build/xschem"}
        set netlist [file join $dir netlist.spice]
        spit $netlist [join [lmap leaf $leaves {slurp $leaf}] \n]
    }
    if {$header eq "" || $netlist eq ""} {
        fail "no model header or netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST, -corner, or -header and -netlist)"
    }
    set netlist [file normalize $netlist]
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set corner $::env(SIGNOFF_CORNER)
    } elseif {$corner eq ""} {
        set corner [file rootname [file tail $header]]
    }
    if {[catch {header derive $header $dir} derived]} {fail $derived}
    set header $derived
    set eye_path [dict get $options -plot]
    if {$eye_path eq ""} {set eye_path [file join $dir lane_eye_$corner.png]}

    if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} [slurp $header] -> vdd]} {fail "no vdd in $header"}
    if {[info exists ::env(SIGNOFF_VDD)]} {set vdd $::env(SIGNOFF_VDD)}

    # stale results of an earlier run in this folder, which signoff shares
    foreach deck {levels op1 op2 op1_full op2_full timing1 timing2 paths_op paths_flip paths_low paths_high run1 run2} {
        foreach suffix {.log .time .txt .raw .sp.done .cpu _bits.txt _pad.txt _eye.txt _ic.spice} {file delete [file join $dir $deck$suffix]}
    }
    file delete [file join $dir paths_ic.spice]
    foreach name [glob -nocomplain -directory $dir paths_*.txt] {file delete $name}

    # The kit's multi-finger models need the hsa behaviour that signoff sets.
    # The file is written once, before any deck starts: rewriting it for each
    # deck let a deck starting beside another read it empty.
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    if {[catch {library $dir $netlist} message]} {fail $message}
    set library [file join $dir library.spice]
    set library_text [slurp $library]
    puts "every block of the lane is transistor level"

    # trim and deskew codes trained on the model, Vref from the pad levels
    set jobs [dict get $options -jobs]
    set deskew [dict get $options -deskew]
    if {[catch {code_source [file join $dir model] $header $netlist $vdd} trained]} {fail "model: $trained"}
    set model [dict get $trained model]
    set codes [dict create pu [dict get $trained pu] pd [dict get $trained pd] odt [dict get $trained odt] \
        vref 15 coarse 1 fine 63]
    levels_deck $dir $library $header $codes
    set usage [run_all $dir levels $jobs]
    if {[catch {vref_code $dir $vdd} result]} {fail "pad levels: $result"}
    lassign $result vref pad_low pad_high
    dict set codes vref $vref
    puts "pu, pd and odt codes below come from the logic's training on the model's twin at $corner"
    puts "vref_code comes from this bench's own pad levels at those trim codes, because the logic does not train Vref"
    if {$deskew eq "trained"} {
        puts "each run's deskew code comes from the same training, taken against the strobe line's tie in its netlist"
    } else {
        puts "each run's deskew code comes from this bench's own search on transistor tables (--deskew search)"
    }
    puts "pu_code = [dict get $codes pu]"
    puts "pd_code = [dict get $codes pd]"
    puts "odt_code = [dict get $codes odt]"
    puts "pad_low_v = [format %.3f $pad_low]"
    puts "pad_high_v = [format %.3f $pad_high]"
    puts "vref_code = [dict get $codes vref]"
    puts "model_launch_offset_ps = [dict get $model figures launch_offset_ps]"
    set run_codes {}
    foreach run {1 2} {
        set trained_run [dict get $trained runs $run]
        foreach name {dq coarse fine status} {puts "run${run}_trained_$name = [dict get $trained_run $name]"}
        dict set run_codes $run [dict merge $codes [dict filter $trained_run key coarse fine]]
    }

    # short runs for timing, one per channel
    # tx_rst_n lands about 190 ps after its source at tt (buf_2 into the whole
    # transmit reset net) and ck2g about 85 ps after its own, so 2.28 ns puts
    # the release midway between the ck2g edges at 2.33 and 2.60 ns
    set tx_reset 2.28e-9
    set rx_reset 6.1e-9
    set short_stop 24e-9
    set short [dict create tstop $short_stop tx_reset $tx_reset rx_reset $rx_reset word0 1 \
        words [list 8.0e-9 3 10.0e-9 7] nb1_initial 0 nb1 [list 5.0e-9 1 7.0e-9 0] nb2_initial 0 nb2 {}]
    set short_codes $run_codes
    set bits [dict create levels 0]
    set decks {}
    set op_decks {}
    set users {}
    foreach run {1 2} sign {1 -1} {
        op_deck $dir op$run $library $header $vdd [dict get $run_codes $run] $short [expr {$sign * $skew}]
        lappend op_decks op$run
        dict set users op$run timing$run
        deck $dir timing$run $library $header $vdd [dict get $run_codes $run] $short [expr {$sign * $skew}] \
            [file join $dir op${run}_ic.spice]
        dict set bits timing$run [expr {round($short_stop / $clock_period)}]
        lappend decks timing$run
    }

    # the bench's own deskew search runs beside them only when asked for
    if {$deskew eq "search"} {
        if {[catch {legs::run $header [list $netlist]} legs]} {fail "leg table: $legs"}
        set paths [receive_paths_deck $dir $library $header $vdd [dict merge $codes [dict create pad_low $pad_low]]]
        dict for {deck runs} [dict get $paths decks] {
            dict set bits $deck [expr {$runs * round([dict get $paths tstop] / $clock_period)}]
            lappend decks $deck
        }
        lappend op_decks paths_op
    }
    set op_usage [run_all $dir $op_decks $jobs]
    foreach run {1 2} {
        if {[catch {start_conditions [file join $dir op$run.raw] [file join $dir op${run}_ic.spice]} count]} {
            fail "op$run: $count"
        }
        puts "op${run}_nodes = $count"
    }
    if {$deskew eq "search"} {
        if {[catch {initial_conditions [file join $dir paths_op.raw] [dict get $paths sweep] \
                [file join $dir paths_ic.spice]} count]} {fail "paths_op: $count"}
        puts "paths_op_nodes = $count"
    }
    set usage [dict merge $usage [run_all $dir $decks $jobs]]
    if {$deskew eq "search"} {
        dict set users paths_op [dict keys [dict get $paths decks]]
        if {[catch {path_figures $dir $vdd [dict get $paths sweep]} figures]} {fail $figures}
        puts "strobe_path_ps = [format %.1f [expr {[dict get $figures strobe_path] * 1e12}]]"
        puts "data_path_mid_ps = [format %.1f [expr {[dict get $figures data_mid] * 1e12}]]"
        puts "sampler_flip_ps = [format %.1f [expr {[dict get $figures flip] * 1e12}]]"
        puts "path_offset_ps = [format %.1f [expr {([dict get $figures data_mid] - [dict get $figures flip] \
            - [dict get $figures strobe_path]) * 1e12}]]"
    }

    set timing {}
    foreach run {1 2} sign {1 -1} {
        if {[catch {
            set table [load $dir timing$run $short_stop]
            set result [timing $table $short $vdd]
            lassign [release $table v(tx_rst_n) v(ck2g_p) $vdd] -> tx_clearance
            if {$run == 1} {set run_rx_reset [rx_release_time $table $vdd $rx_reset]}
        } message]} {fail "timing$run: $message"}
        puts "timing${run}_tx_reset_clearance_ps = [format %.1f [expr {$tx_clearance * 1e12}]]"
        if {$tx_clearance < $reset_clearance} {
            fail "timing$run: tx_rst_n rises [format %.1f [expr {$tx_clearance * 1e12}]] ps from a ck2g edge"
        }
        dict set timing $run $result
        set offset [dict get $result strobe_offset]
        puts "run${run}_strobe_offset_ps = [format %.1f [expr {$offset * 1e12}]]"
        puts "run${run}_short_launch_offset_ps = [format %.1f [expr {(-$offset - $sign * $skew) * 1e12}]]"
        if {$deskew eq "search"} {
            set picked [select_codes [lindex $legs 1] [dict create vref $vref] $result $figures]
            if {[dict get $picked margin] < 0} {
                puts "run $run: no deskew code reaches [format %.1f [expr {[dict get $picked target] * 1e12}]] ps, end code kept"
            }
            puts "run${run}_deskew_saturated = [expr {[dict get $picked margin] < 0}]"
            dict set run_codes $run [dict merge [dict get $run_codes $run] [dict filter $picked key coarse fine]]
        }
        puts "run${run}_coarse = [dict get $run_codes $run coarse]"
        puts "run${run}_fine = [dict get $run_codes $run fine]"
    }

    # full runs
    set own_levels 1e-9
    set full_ops {}
    set words_needed [expr {[llength $preamble] / 8 + ($prbs_bits + 7) / 8}]
    set schedules {}
    foreach run {1 2} sign {1 -1} {
        set t [dict get $timing $run]
        set first [expr {int(ceil(($tx_reset + 2e-9 - [dict get $t capture0]) / [dict get $t period]))}]
        set count $words_needed
        lassign [schedule $t $first $count] launches starts
        set sent [concat $preamble [bits $seed_dq [expr {$count * 8 - [llength $preamble]}]]]
        set words [measure bits_to_words $sent]
        set changes {}
        foreach launch $launches word $words {lappend changes $launch $word}
        set nb_starts [lmap s $starts {expr {$s - [dict get $t nb_delay]}}]
        if {$run == 1} {
            set nb1_bits [bits $seed_nb1 [llength $sent]]
            set nb2_bits [bits $seed_nb2 [llength $sent]]
        } else {
            set nb1_bits [lmap b $sent {expr {1 - $b}}]
            set nb2_bits $nb1_bits
        }
        set nb1 [bit_changes $nb1_bits $nb_starts]
        set nb2 [bit_changes $nb2_bits $nb_starts]
        write_bits [file join $dir run${run}_bits.txt] $starts $sent $nb1_bits $nb2_bits

        # the receive chain's latency to the last word
        set tstop [expr {[lindex $starts end] + 8 * $clock_period + 10e-9}]

        # The run starts from the short run's word and neighbour levels, so
        # that both share one operating point, and takes its own at 1 ns,
        # long before the transmit reset releases.
        set stimulus [dict create tstop $tstop tx_reset $tx_reset rx_reset $run_rx_reset \
            word0 [dict get $short word0] words [concat [list $own_levels 0] $changes] \
            nb1_initial [dict get $short nb1_initial] nb1 [concat [list $own_levels [lindex $nb1 1]] [lrange $nb1 2 end]] \
            nb2_initial [dict get $short nb2_initial] nb2 [concat [list $own_levels [lindex $nb2 1]] [lrange $nb2 2 end]]]

        # a deskew search can give the full run other codes than its short run
        set ic [file join $dir op${run}_ic.spice]
        if {[dict get $run_codes $run coarse] != [dict get $short_codes $run coarse]
                || [dict get $run_codes $run fine] != [dict get $short_codes $run fine]} {
            set ic [file join $dir op${run}_full_ic.spice]
            op_deck $dir op${run}_full $library $header $vdd [dict get $run_codes $run] $stimulus [expr {$sign * $skew}]
            lappend full_ops op${run}_full
            dict set users op${run}_full run$run
        } else {
            dict lappend users op$run run$run
        }
        deck $dir run$run $library $header $vdd [dict get $run_codes $run] $stimulus [expr {$sign * $skew}] $ic
        dict set schedules $run [dict create sent $sent starts $starts tstop $tstop nb1 $nb1_bits nb2 $nb2_bits]
        dict set bits run$run [expr {round($tstop / $clock_period)}]
    }
    if {[llength $full_ops]} {
        set op_usage [dict merge $op_usage [run_all $dir $full_ops $jobs]]
        foreach name $full_ops {
            if {[catch {start_conditions [file join $dir $name.raw] [file join $dir ${name}_ic.spice]} count]} {
                fail "$name: $count"
            }
            puts "${name}_nodes = $count"
        }
    }
    set usage [dict merge $usage [run_all $dir {run1 run2} $jobs]]

    # every operating point deck is charged to the decks that start from it, by their bits
    dict for {name starting} $users {
        set figures [dict get $op_usage $name]
        puts "${name}_iterations = [dict get $figures iterations]"
        puts "${name}_cpu_s = [format %.1f [dict get $figures cpu]]"
        puts "${name}_peak_memory_mb = [format %.0f [dict get $figures memory_mb]]"
        puts "${name}_transistors = [transistors "[slurp [file join $dir $name.sp]]\n$library_text"]"
        if {[catch {charge $usage $bits $figures $starting} usage]} {fail "$name: $usage"}
    }

    set errors 0
    set counts {}
    set rates {}
    set energies {}
    foreach run {1 2} {
        set schedule [dict get $schedules $run]
        set sent [dict get $schedule sent]
        set starts [dict get $schedule starts]
        if {[catch {
            set table [load $dir run$run [dict get $schedule tstop]]
            foreach {reset clock} {tx v(ck2g_p) rx v(xlane.clk)} {
                lassign [release $table v(${reset}_rst_n) $clock $vdd] -> clearance
                puts "run${run}_${reset}_reset_clearance_ps = [format %.1f [expr {$clearance * 1e12}]]"
                if {$clearance < $reset_clearance} {
                    error "${reset}_rst_n rises [format %.1f [expr {$clearance * 1e12}]] ps from a clock edge it races"
                }
            }
            capture_check $table $vdd run$run
            lassign [read_words $table $vdd] direction edges received
            set result [measure align $sent $received [llength $preamble] \
                -[llength $received] [llength $sent] 96]
        } message]} {fail "run $run: $message"}
        set checked [dict get $result checked]
        incr errors [dict get $result errors]
        lappend counts $checked
        puts "run${run}_bit_errors = [dict get $result errors]"
        puts "run${run}_bits_checked = $checked"
        puts "run $run: q read on rx ck250 [expr {$direction eq {rise} ? {rising} : {falling}}] edges"

        # The launch offset over one PRBS7 period past the preamble, as the
        # model's launch deck sends it from the same seed; the short runs'
        # words hold no rise after a single zero.  The pad idles low before
        # the preamble, whose crossings are left out.
        set period [lrange $sent 0 [expr {[llength $preamble] + 126}]]
        if {[catch {exec python3 [file join $root model blocks.py] launch --wave [file join $dir run$run.txt] \
                --probes v(xlane.dq_rx) v(xlane.xrxdq.vref) v(xlane.dqs_t_rx) v(xlane.dqs_c_rx) \
                --start 0 --stop [expr {[dict get $schedule tstop] - 1e-9}] --bits $period \
                --preamble [llength $preamble] 2>@1} launch]
                || ![regexp -line {^launch_offset_ps = (\S+)$} $launch -> late]} {
            fail "run $run: launch offset: $launch"
        }
        set sign [expr {$run == 1 ? 1 : -1}]
        puts "run${run}_launch_offset_ps = [format %.1f [expr {$late - $sign * $skew * 1e12}]]"

        # compared bits by their sent index
        set first [expr {[dict get $result first_received] + [dict get $result offset]}]
        set indices {}
        for {set k $first} {$k < $first + $checked} {incr k} {lappend indices $k}
        set t0 [lindex $starts 0]
        set times [vector $table time]
        set pad [vector $table v(xlane.dq_rx)]
        write_pad [file join $dir run${run}_pad.txt] $times $pad
        set window_start [expr {$t0 + [lindex $indices 0] * $clock_period}]
        set window_stop [expr {$t0 + ([lindex $indices end] + 1) * $clock_period}]
        if {[catch {
            set first_word [expr {[dict get $result first_received] / 8}]
            set last_word [expr {([dict get $result first_received] + $checked - 1) / 8}]
            lappend rates [measure word_rate [lrange $edges $first_word $last_word] 8]
            lappend energies [energy_per_bit $table $vdd $window_start $window_stop $checked]
        } message]} {fail "run $run: $message"}
        puts "run${run}_rate_gbps = [format %.4f [lindex $rates end]]"
        puts "run${run}_energy_pj_per_bit = [format %.3f [lindex $energies end]]"

        if {$run == 2} {
            if {[catch {
                set eye [measure eye_height $times $pad $t0 $clock_period $sent $indices 0 3e-9 2e-12]
                set delay [dict get $eye delay]
                set eye [measure eye_height $times $pad $t0 $clock_period $sent $indices \
                    [expr {$delay - 4e-12}] [expr {$delay + 4e-12}] 0.5e-12]
                set level [expr {([dict get $eye top] + [dict get $eye bottom]) / 2}]
                set crossings {}
                foreach c [measure crossings $times $pad $level both] {
                    if {$c > $window_start && $c < $window_stop} {lappend crossings $c}
                }
                set width [measure eye_width $crossings $clock_period]
            } message]} {fail "run 2 eye: $message"}
            set eye_mv [expr {[dict get $eye height] * 1e3}]
            set eye_indices $indices
            if {[catch {
                set delay [dict get $eye delay]
                set instants [lmap k $indices {expr {$t0 + $k * $clock_period + $delay}}]
                set vref_level [mean [measure sample $times [vector $table v(xlane.xrxdq.vref)] $instants]]
                write_eye [file join $dir run2_eye.txt] [dict create \
                    case "run 2 (antiphase neighbours, DQ [format %.0f [expr {$skew * 1e12}]] ps early)" \
                    corner $corner source [netlist_source $library_text] commit [revision] command $command \
                    ui_s $clock_period t0_s [format %.9e $t0] \
                    first_bit [lindex $indices 0] last_bit [lindex $indices end] delay_s [format %.6e $delay] \
                    window_start_s [format %.9e $window_start] window_stop_s [format %.9e $window_stop] \
                    vref_v [format %.4f $vref_level] vref_code [dict get $codes vref] \
                    height_mv [format %.2f $eye_mv] width_ps [format %.2f [expr {$width * 1e12}]]]
                exec python3 [file join $root model eye_plot.py] --run $dir --out $eye_path 2>@1
            } message]} {
                fail "eye plot: $message"
            }
        }
    }

    # the model's pad eye on run 2's bits, both on run 2's line
    set schedule [dict get $schedules 2]
    if {[catch {
        lassign [line_levels [file join $dir run2_levels] $library $header $codes [expr {-$skew * 1e12}] $vdd] \
            run2_low run2_high
        puts "run2_pad_low_v = [format %.4f $run2_low]"
        puts "run2_pad_high_v = [format %.4f $run2_high]"
        model_comparison [file join $dir model] [dict get $model blocks] [dict get $schedule sent] \
            [dict get $schedule nb1] [dict get $schedule nb2] $eye_indices [expr {-$skew * 1e12}] $eye_mv \
            [expr {$width / $clock_period}] $run2_low $run2_high
    } message]} {
        fail "model comparison: $message"
    }

    puts "bit_errors = $errors"
    puts "bits_checked = [measure smaller {*}$counts]"
    puts "rate_gbps = [format %.4f [tcl::mathfunc::min {*}$rates]]"
    puts "pad_eye_height_mv = [format %.1f $eye_mv]"
    puts "pad_eye_width_ps = [format %.1f [expr {$width * 1e12}]]"
    puts "pad_eye_width_ui = [format %.3f [expr {$width / $clock_period}]]"
    puts "energy_pj_per_bit = [format %.3f [tcl::mathfunc::max {*}$energies]]"

    # cost of each deck and the largest over the lane decks
    set worst [dict create iterations_per_bit 0 transistors 0 peak_memory_mb 0 cpu_s_per_bit 0]
    set cpu_total 0.0
    set bits_simulated 0
    dict for {name figures} $usage {
        set cpu [dict get $figures cpu]
        set cpu_total [expr {$cpu_total + $cpu}]
        set count [transistors "[slurp [file join $dir $name.sp]]\n$library_text"]
        puts "${name}_cpu_s = [format %.1f $cpu]"
        puts "${name}_peak_memory_mb = [format %.0f [dict get $figures memory_mb]]"
        puts "${name}_iterations = [dict get $figures iterations]"
        puts "${name}_transistors = $count"
        set deck [dict create transistors $count peak_memory_mb [dict get $figures memory_mb]]
        set deck_bits [dict get $bits $name]
        if {$deck_bits > 0} {
            incr bits_simulated $deck_bits
            dict set deck iterations_per_bit [expr {[dict get $figures iterations] / double($deck_bits)}]
            dict set deck cpu_s_per_bit [expr {$cpu / $deck_bits}]
            puts "${name}_bits_simulated = $deck_bits"
            puts "${name}_iterations_per_bit = [format %.1f [dict get $deck iterations_per_bit]]"
            puts "${name}_cpu_s_per_bit = [format %.3f [dict get $deck cpu_s_per_bit]]"
        }
        dict for {key value} $deck {
            if {$value > [dict get $worst $key]} {dict set worst $key $value}
        }
    }
    puts "iterations_per_bit = [format %.1f [dict get $worst iterations_per_bit]]"
    puts "transistors = [dict get $worst transistors]"
    puts "peak_memory_mb = [format %.0f [dict get $worst peak_memory_mb]]"
    puts "cpu_s_per_bit = [format %.3f [dict get $worst cpu_s_per_bit]]"
    puts "bits_simulated = $bits_simulated"
    set model_cost [model_cost $model]
    puts "model_cpu_s = [format %.1f [dict get $model_cost cpu]]"
    puts "model_peak_memory_mb = [format %.0f [dict get $model_cost memory_mb]]"
    puts "model_bit_times_simulated = [dict get $model_cost bit_times]"
    puts "lane_decks_cpu_s = [format %.1f $cpu_total]"
    puts "cpu_s = [format %.1f [expr {$cpu_total + [dict get $model_cost cpu]}]]"
    puts "eye plot: $eye_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[file normalize [pwd]] ne $root} {
        puts stderr "lane: run from the project root"
        exit 2
    }
    lane::main $argv
}
