package require Tcl 8.6
package provide model 1.0

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable levels {deskew_line strobe_delay data_buf_pair strobe_tree deser8 rx_dq rx_dqs drv6 odt channel ser8 strobe_ser tx_dq tx_dqs}
    variable stdcells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}
    variable ui 500e-12
    variable coarse_codes {0 1 2 3}
    variable fine_codes {0 21 42 63}
    variable mid {1 63}
    variable skews_ps {-60 -43 -26 -9 9 26 43 60}
    variable flip_early 20e-12
    variable flip_late 100e-12
    variable flip_steps 7
    variable flip_snapshot 2.9e-9

    # the iq deck reads I and Q up to their fourth falling edges, 5.7 ns at tt
    variable iq_stop 6.2e-9

    # the data decks run this long past the mid code's data path after their
    # last edge, since the slowest swept code's path is up to 170 ps longer (ss)
    variable path_margin 0.4e-9
    variable data_edges {0.3e-9 1.5e-9}

    # a search run stops this long after the instant that it reads
    variable flip_tail 50e-12
    variable term_ohm 60.0
    # a de Bruijn word of order 5, every 5-bit history once, which holds
    # PRBS7's mix of runs up to five in a quarter of its bits; rotated to
    # start and end on a 0 and read once, after its own last byte, which
    # moves no crossing by more than 0.12 ps against the word sent twice
    # (model/eye.py reads the same window)
    variable launch_bits {0 0 0 0 1 0 0 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 1 0 1 1 1 1 1 0}
    variable launch_lead 8
    variable launch_window {15.5e-9 34e-9}

    # the first word change, 1.6 to 2.3 ns after a ck250 rise at tt, ss and ff
    variable launch_start 6.8e-9

    # the last DQ crossings pair with strobe crossings up to a path delay
    # plus one strobe half period past the window
    variable launch_tail 1e-9
    variable children {}
    variable decks {}
    variable simulated 0.0
}

source [file join $model::root bench review legs.tcl]

proc model::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc model::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc model::bits_msb {value width} {
    set result {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {lappend result [expr {($value >> $k) & 1}]}
    return $result
}

proc model::tie {value width high} {
    return [lmap b [bits_msb $value $width] {expr {$b ? $high : 0}}]
}

# library: leaf netlist, spice levels, bench cells

proc model::absolute_includes {text folder} {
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

# a bench's folder, header, netlist and supply: signoff's, or the corner's
# header and the leaf netlists; the header is derived without the kit's
# commented model copies, which took a flip deck past 1.3 GB
proc model::bench_inputs {name argv} {
    package require header
    variable root
    global env
    set options [dict create -corner "" -dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]]
    foreach {key value} $argv {
        regsub {^--} $key - key
        if {![dict exists $options $key]} {error "unknown option $key"}
        dict set options $key $value
    }
    set corner [dict get $options -corner]
    set dir [dict get $options -dir]
    if {$dir eq ""} {set dir [file join $root build run $name $corner]}
    set dir [file normalize $dir]
    file mkdir $dir

    if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } elseif {$corner ne ""} {
        set header [file join $root build hdr $corner.spice]
        set leaves [lsort [glob -nocomplain [file join $root build xschem *.spice]]]
        if {![llength $leaves]} {error "no leaf netlists in build/xschem"}
        set netlist [file join $dir netlist.spice]
        spit $netlist [join [lmap leaf $leaves {slurp $leaf}] \n]
    } else {
        error "no header or netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST, or --corner)"
    }
    set header [file normalize $header]
    set text [slurp $header]
    set derived [header derive $header $dir]
    if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {error "no vdd in $header"}
    if {[info exists env(SIGNOFF_VDD)]} {set vdd $env(SIGNOFF_VDD)}
    return [dict create dir $dir header $derived netlist [file normalize $netlist] vdd $vdd]
}

proc model::library {dir netlist} {
    variable root
    variable levels
    variable stdcells
    set parts [list "* leaf cells" [slurp $netlist]]
    foreach level $levels {
        set path [file join $root spice $level.sp]
        lappend parts "* $level" [absolute_includes [slurp $path] [file dirname $path]]
    }
    set cells [slurp [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    foreach cell $stdcells {
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends)" $cells -> body]} {error "no $cell in the kit"}
        lappend parts $body
    }
    set path [file join $dir library.spice]
    spit $path [join $parts \n]\n
    return $path
}

# child processes, timed

# Runs a command under /usr/bin/time in dir and keeps its CPU seconds and
# peak memory; a non-zero exit raises with the tail of its output.
proc model::run_child {dir name command} {
    return [finish_child [start_child $dir $name $command]]
}

# Runs a script in the caller's scope while a started child runs; a script
# that fails ends the child first.
proc model::beside {job script} {
    if {[catch {uplevel 1 $script} message options]} {
        set fd [lindex $job 0 0]
        foreach process [pid $fd] {
            catch {exec pkill -P $process}
            catch {exec kill $process}
        }
        catch {close $fd}
        return -options $options $message
    }
}

# the same, started in the background; finish_child waits for it
proc model::start_child {dir name command} {
    set usage [file join $dir $name.usage]
    set log [file join $dir $name.log]
    file delete -force $usage $log
    set here [pwd]
    cd $dir
    set status [catch {open "|[concat [list /usr/bin/time -f "%U %S %M" -o $usage] $command [list > $log 2>@1]]" w} fd]
    cd $here
    if {$status} {error "$name did not start: $fd"}
    return [list $fd $name $usage $log]
}

proc model::finish_child {job} {
    variable children
    lassign $job fd name usage log
    set status [catch {close $fd} message]
    if {![file exists $usage] || ![regexp {(\S+)\s+(\S+)\s+(\d+)\s*$} [slurp $usage] -> user system peak]} {
        error "$name: no usage figures in $usage"
    }
    lappend children [list $name [expr {$user + $system}] $peak]
    if {$status} {
        set text [expr {[file exists $log] ? [slurp $log] : ""}]
        error "$name failed, see $log\n[join [lrange [split [string trim $text] \n] end-15 end] \n]"
    }
    return [slurp $log]
}

# ngspice keeps a circuit's iterations over its analyses, and a reset starts
# them again, so `rusage all` goes before every reset and at the end of the
# control block, and the deck's solver iterations are the sum of those.
proc model::count_iterations {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [string trim $line]]
        if {$inside && $word in {reset .endc}} {lappend lines "rusage all"}
        if {$word eq ".control"} {set inside 1}
        if {$word eq ".endc"} {set inside 0}
        lappend lines $line
    }
    return [join $lines \n]
}

proc model::iterations {log} {
    set total 0
    set count 0
    foreach {-> value} [regexp -all -inline {Total iterations\s*=\s*(\d+)} $log] {
        incr total $value
        incr count
    }
    if {!$count} {error "no iteration count (rusage) in the log"}
    return $total
}

# bit times of a deck without a loop: its transient stop time once a run
proc model::deck_bits {text} {
    variable ui
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)} $text -> stop]} {return 0}
    set stop [string map -nocase {p e-12 n e-9 u e-6} $stop]
    if {![string is double -strict $stop]} {error "cannot read the stop time $stop"}
    set runs [llength [regexp -all -inline -line {^\s*run\s*$} $text]]
    return [expr {round($runs * $stop / $ui)}]
}

# ngspice on dir/name.sp, the deck's usage kept under its name; bits are the
# bit times that it simulates, read from the deck where not given
proc model::ngspice {dir name {bits ""}} {
    return [finish_ngspice $dir [start_ngspice $dir $name $bits]]
}

# The kit's multi-finger models need the hsa behaviour.  The file is renamed
# into place and left alone when it already holds the same text, because a
# deck starting beside another read it truncated while it was rewritten.
proc model::spice_init {dir} {
    set path [file join $dir .spiceinit]
    set text "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    if {[file exists $path] && [slurp $path] eq $text} return
    spit $path.new $text
    file rename -force $path.new $path
}

# the same in two halves, so that two decks can run side by side
proc model::start_ngspice {dir name {bits ""}} {
    set deck [file join $dir $name.sp]
    set text [slurp $deck]
    if {$bits eq ""} {set bits [deck_bits $text]}
    spit $deck [count_iterations $text]
    spice_init $dir
    return [list [start_child $dir $name [list ngspice -b $name.sp]] $name $bits]
}

proc model::finish_ngspice {dir started} {
    variable decks
    lassign $started job name bits
    set log [finish_child $job]
    if {![string match "*${name}_deck_done*" $log]} {error "$name: the deck did not finish, see [file join $dir $name.log]"}
    if {![string match "*Compatibility modes selected: hs a*" $log]} {
        error "$name: ngspice ran without the kit's hsa compatibility mode, see [file join $dir $name.log]"
    }

    # a deck's own `stop when` pauses its run and is no fault
    set checked [regsub -all -line {^doAnalyses: pause requested$} $log {}]
    foreach pattern {{*Timestep too small*} {*simulation(s) aborted*} {*doAnalyses: *} {*Error:*} {*error:*}} {
        if {[string match $pattern $checked]} {
            error "$name: ngspice reported [string trim $pattern *], see [file join $dir $name.log]"
        }
    }
    if {[catch {iterations $log} count]} {error "$name: $count, see [file join $dir $name.log]"}
    lassign [lindex $model::children end] -> seconds kb
    set usage [dict create iterations $count bits $bits cpu $seconds kb $kb]
    if {[dict exists $decks $name]} {
        set before [dict get $decks $name]
        set usage [dict create iterations [expr {$count + [dict get $before iterations]}] \
            bits [expr {$bits + [dict get $before bits]}] cpu [expr {$seconds + [dict get $before cpu]}] \
            kb [expr {max($kb, [dict get $before kb])}]]
    }
    dict set decks $name $usage
    return $log
}

proc model::echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]
            || [regexp -nocase {nan|inf} $value]} {
        error "no number for $name in the simulator output"
    }
    return $value
}

# replica legs at VDDQ/2

proc model::legs_table {dir header netlist} {
    set text [legs::deck $header [list $netlist]]
    set text [string map [list ".endc" "echo legs_deck_done\n.endc"] $text]
    spit [file join $dir legs.sp] $text
    set table [legs::parse [ngspice $dir legs]]
    set rows {}
    for {set code 0} {$code < 32} {incr code} {lappend rows [list $code {*}[dict get $table $code]]}
    return $rows
}

# drv6 into the termination: impedance at its levels and 10-90 edges

# A third drv6 at the same codes drives the DQ bundle, its neighbours held
# low by their own drivers, into the receive pads and the ODT at the pull-up
# code, and both pads of its rising and falling edge are kept for the model.
# It has its own source buffer so that the figures above keep their load.
# The edges are 6 ns apart because the pads settle over nanoseconds, about
# 20 mV still moving 3 ns after an edge at tt.
proc model::driver_deck {dir header library pu pd} {
    variable term_ohm
    set lines [list "driver into the termination" ".include $header" ".include $library"]
    lappend lines "vddq vddq 0 {vdd}" "vbench vbench 0 {vdd}"
    lappend lines "vs s 0 pwl(0 0 1n 0 1.04n {vdd} 7n {vdd} 7.04n 0)"
    lappend lines "xb s 0 0 vbench vbench din sky130_fd_sc_hd__buf_2"
    set codes "[tie $pu 5 vddq] [tie $pd 5 vddq]"
    lappend lines "xlow din $codes pad_low vddq 0 drv6"
    lappend lines "rlow pad_low vddq $term_ohm"
    lappend lines "xhigh din $codes pad_high vddq 0 drv6"
    lappend lines "rhigh pad_high 0 $term_ohm"

    # the driver into the channel
    lappend lines "xb_line s 0 0 vbench vbench din_line sky130_fd_sc_hd__buf_2"
    lappend lines "xline din_line $codes dq_core vddq 0 drv6" "xline_tx dq_tx dq_core vddq 0 esd_pad"
    foreach nb {nb1 nb2} {
        lappend lines "x$nb 0 $codes ${nb}_core vddq 0 drv6" "x${nb}_tx ${nb}_tx ${nb}_core vddq 0 esd_pad"
    }
    lappend lines "xbundle nb1_tx dq_tx nb2_tx nb1_rx dq_rx nb2_rx 0 dq_bundle"
    set odt [tie $pu 5 vddq]
    foreach pad {dq nb1 nb2} {
        lappend lines "x${pad}_rx ${pad}_rx ${pad}_term vddq 0 esd_pad" "x${pad}_odt vddq $odt ${pad}_term vddq 0 odt"
    }

    lappend lines ".option method=gear" ".tran 1p 13n 0 5p" ".control" "set num_threads=1" "run" "rusage all"
    lappend lines "let v_low = v(pad_low)\[0\]" "echo v_low = \$&v_low"
    lappend lines "meas tran v_high find v(pad_high) at=6.9n" "echo v_high = \$&v_high"
    lappend lines "meas tran v_top find v(pad_low) at=6.9n" "echo v_top = \$&v_top"
    lappend lines "meas tran v_bottom find v(pad_low) at=12.9n" "echo v_bottom = \$&v_bottom"
    lappend lines "let lo = v_low + 0.1 * (v_top - v_low)" "let hi = v_low + 0.9 * (v_top - v_low)"
    lappend lines "meas tran t_r1 when v(pad_low)=lo rise=1" "meas tran t_r2 when v(pad_low)=hi rise=1"
    lappend lines "meas tran t_f1 when v(pad_low)=hi fall=1" "meas tran t_f2 when v(pad_low)=lo fall=1"
    lappend lines "let rise = t_r2 - t_r1" "let fall = t_f2 - t_f1" "echo rise = \$&rise" "echo fall = \$&fall"
    set probes {v(dq_tx) v(dq_rx) v(nb1_rx)}
    lappend lines "linearize [join $probes]" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata [file join $dir driver_edges.txt] [join $probes]"
    lappend lines "echo driver_deck_done" ".endc" ".end"
    spit [file join $dir driver.sp] [join $lines \n]\n
}

proc model::driver_figures {log vdd} {
    variable term_ohm
    foreach name {v_low v_high v_top v_bottom rise fall} {set $name [echoed $log $name]}
    if {$v_low <= 0.05 * $vdd || $v_low >= 0.95 * $vdd || $v_high <= 0.05 * $vdd || $v_high >= 0.95 * $vdd} {
        error "driver levels $v_low and $v_high V out of range"
    }
    if {abs($v_bottom - $v_low) > 0.01 * $vdd || abs($v_top - $vdd) > 0.02 * $vdd} {
        error "driver did not settle (low $v_low then $v_bottom V, high $v_top V)"
    }
    if {$rise <= 0 || $fall <= 0} {error "driver edges $rise and $fall s"}
    return [dict create r_pd_ohm [expr {$term_ohm * $v_low / ($vdd - $v_low)}] \
        r_pu_ohm [expr {$term_ohm * ($vdd - $v_high) / $v_high}] \
        rise_ps [expr {$rise * 1e12}] fall_ps [expr {$fall * 1e12}]]
}

# supply, the 2 GHz pair and reset through kit buffers, and static levels;
# each rail is high for 250 ps at its source, midway up its edges
proc model::transmit_drive {} {
    return [list "vddq vddq 0 {vdd}" \
        "vclock_p clock_p 0 pulse(0 {vdd} 0 30p 30p 220p 500p)" \
        "vclock_n clock_n 0 pulse(0 {vdd} 250p 30p 30p 220p 500p)" \
        "xbuf_p clock_p 0 0 vddq vddq ck2g_p sky130_fd_sc_hd__buf_4" \
        "xbuf_n clock_n 0 0 vddq vddq ck2g_n sky130_fd_sc_hd__buf_4" \
        "vreset reset 0 pwl(0 0 1400p 0 1430p {vdd})" \
        "xbuf_r reset 0 0 vddq vddq rst_n sky130_fd_sc_hd__buf_4" \
        "vlow low 0 0" "vhigh high 0 {vdd}"]
}

# I-to-Q spacing of clkdiv_iq loaded by ser8 and strobe_ser, each clock
# rail through its own buffer; positive when Q comes late
proc model::iq_deck {dir header library vdd} {
    set lines [list "clkdiv_iq spacing" ".include $header" ".include $library"]
    lappend lines {*}[transmit_drive]
    lappend lines "xbuf_d low 0 0 vddq vddq data sky130_fd_sc_hd__buf_4"
    lappend lines "xbuf_ph low 0 0 vddq vddq phase_sel sky130_fd_sc_hd__buf_4"
    lappend lines "xbuf_en high 0 0 vddq vddq strobe_en sky130_fd_sc_hd__buf_4"
    lappend lines "xdiv ck2g_p ck2g_n rst_n i ib q qb vddq 0 clkdiv_iq"
    lappend lines "xser data data data data data data data data i ib q qb rst_n ck250 dq vddq 0 ser8"
    lappend lines "xstrobe i ib q qb phase_sel strobe_en dqs dqs_b vddq 0 strobe_ser"

    # drv6 pre-driver inputs and the logic clock tree
    lappend lines "cw_dq dq 0 60f" "cw_dqs dqs 0 60f" "cw_dqs_b dqs_b 0 60f" "cw_ck250 ck250 0 10f"
    variable iq_stop
    lappend lines ".save v(i) v(q) v(clock_p) v(ck2g_p)" ".option klu" ".tran 2p [format %.4e $iq_stop] 0 10p" \
        ".control" "set num_threads=1" "run"
    lappend lines {*}[iq_measures [expr {$vdd / 2}]]
    lappend lines "echo iq_deck_done" ".endc" ".end"
    spit [file join $dir iq.sp] [join $lines \n]\n
}

# clock duty at the source and behind its buffer over the third period, and
# I to Q over the third and fourth periods of the 1 GHz clocks
proc model::iq_measures {half} {
    set lines {}
    foreach {name node} {clock_duty clock_p buffered_duty ck2g_p} {
        lappend lines "meas tran ${name}_high trig v($node) val=$half rise=3 targ v($node) val=$half fall=3" \
            "let $name = 100 * ${name}_high / 500e-12" "echo $name = \$&$name"
    }
    foreach {name edge} {rise3 rise=3 rise4 rise=4 fall3 fall=3 fall4 fall=4} {
        lappend lines "meas tran spacing_$name trig v(i) val=$half $edge targ v(q) val=$half $edge"
    }
    lappend lines "let iq_error = 1e12 * (spacing_rise3 + spacing_rise4 + spacing_fall3 + spacing_fall4) / 4 - 250"
    lappend lines "let iq_rise_fall = 1e12 * (spacing_rise3 + spacing_rise4 - spacing_fall3 - spacing_fall4) / 2"
    lappend lines "echo iq_error = \$&iq_error" "echo iq_rise_fall = \$&iq_rise_fall"
    return $lines
}

# the iq deck's figures from its log, to two decimals
proc model::iq_figures {log} {
    set figures [dict create]
    foreach name {iq_error iq_rise_fall clock_duty buffered_duty} {
        dict set figures $name [format %.2f [echoed $log $name]]
    }
    return $figures
}

# DQ launch against the strobe: tx_dq sends the launch word once beside the
# running tx_dqs, both through the package into the receive pads,
# terminations and Vref

# The line idles low, and the 32 bits start and end on a 0, so the window
# holds their 16 crossings and no other; the transmitter's start-up
# crossings, before 8 ns at tt, ss and ff, fall ahead of it.  The mean over
# the crossings is the middle between the rising and falling ones, which the
# transmitter at ss and ff puts 35 to 45 ps apart, and it takes their run
# lengths in PRBS7's proportions; the mean of the repeated word 00010111
# missed PRBS7's by 6.6 ps at ss (bench/review/launch_patterns.tcl).
proc model::launch_deck {dir header library vdd codes} {
    package require measure
    variable launch_bits
    variable launch_lead
    variable launch_start
    variable launch_window
    variable launch_tail
    set lines [list "transmit launch, dq against strobe" ".include $header" ".include $library"]
    lappend lines {*}[transmit_drive]
    lappend lines "xbuf_lo low 0 0 vddq vddq data_lo sky130_fd_sc_hd__buf_4"
    lappend lines "xbuf_ph low 0 0 vddq vddq phase_sel sky130_fd_sc_hd__buf_4"
    lappend lines "xbuf_en high 0 0 vddq vddq strobe_en sky130_fd_sc_hd__buf_4"
    lappend lines "xdiv ck2g_p ck2g_n rst_n i ib q qb vddq 0 clkdiv_iq"

    # word bits, bit 0 first on the wire, each through a kit buffer
    set lead [lrange $launch_bits end-[expr {$launch_lead - 1}] end]
    set words [measure bits_to_words [concat $lead $launch_bits]]
    lappend words 0
    for {set k 0} {$k < 8} {incr k} {
        set level 0
        set points [list 0 0]
        set t $launch_start
        foreach word $words {
            set bit [expr {($word >> $k) & 1}]
            if {$bit != $level} {
                lappend points [format %.4e [expr {$t - 20e-12}]] [expr {$level ? "{vdd}" : 0}]
                lappend points [format %.4e [expr {$t + 20e-12}]] [expr {$bit ? "{vdd}" : 0}]
                set level $bit
            }
            set t [expr {$t + 4e-9}]
        }
        lappend lines "vword$k word$k 0 pwl([join $points { }])" "xword$k word$k 0 0 vddq vddq d$k sky130_fd_sc_hd__buf_4"
    }

    # transmit side at the DQ's trim codes, the strobe's drivers on their own tie
    set trim "[tie [dict get $codes pu] 5 vddq] [tie [dict get $codes pd] 5 vddq]"
    lappend lines "xtxdq d7 d6 d5 d4 d3 d2 d1 d0 i ib q qb rst_n $trim ck250 dq_tx vddq 0 tx_dq" "cw_ck250 ck250 0 10f"
    lappend lines "xtxdqs i ib q qb phase_sel strobe_en dqs_t_tx dqs_c_tx vddq 0 tx_dqs"
    foreach nb {nb1 nb2} {
        lappend lines "x$nb data_lo $trim ${nb}_core vddq 0 drv6" "x${nb}_tx ${nb}_tx ${nb}_core vddq 0 esd_pad"
    }

    # package and receive terminations
    lappend lines "xdq nb1_tx dq_tx nb2_tx nb1_rx dq_rx nb2_rx 0 dq_bundle"
    lappend lines "xdqs dqs_t_tx dqs_c_tx dqs_t_rx dqs_c_rx 0 dqs_pair"
    set odt [tie [dict get $codes odt] 5 vddq]
    foreach pad {dq dqs_t dqs_c nb1 nb2} {
        lappend lines "x${pad}_rx ${pad}_rx ${pad}_core vddq 0 esd_pad" "x${pad}_odt vddq $odt ${pad}_core vddq 0 odt"
    }
    lappend lines "xvref [tie [dict get $codes vref] 5 vddq] vref vddq 0 vref_dac"

    set probes {v(dq_core) v(vref) v(dqs_t_core) v(dqs_c_core)}
    lappend lines ".save [join $probes]"
    lappend lines ".option method=gear klu" ".tran 2p [format %.4e [expr {[lindex $launch_window 1] + $launch_tail}]] 0 10p" ".control" \
        "set num_threads=1" "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "linearize [join $probes]" "wrdata [file join $dir launch.txt] [join $probes]"
    lappend lines "echo launch_deck_done" ".endc" ".end"
    spit [file join $dir launch.sp] [join $lines \n]\n
}

# receive data path against code: rx_dq alone, sampler clocks parked

# The pad is driven from 50 ohm against the 60 ohm termination, with its low
# level set so that the pad sits at the receive low.
proc model::pad_source {vdd pad_low} {
    return [list [format %.4f [expr {($pad_low * 110.0 - $vdd * 50.0) / 60.0}]] $vdd]
}

proc model::rx_dq_line {codes} {
    set odt [tie [dict get $codes odt] 5 vddq]
    set vref [tie [dict get $codes vref] 5 vddq]
    return "xrxdq dq_rx vddq $odt $vref fine5 fine4 fine3 fine2 fine1 fine0 coarse1 coarse0\
        ib_pre_dq ib_line_dq clk clkb ck250 rst_n q7 q6 q5 q4 q3 q2 q1 q0 vddq 0 rx_dq"
}

proc model::code_params {} {
    set lines {}
    foreach k {0 1 2 3 4 5} {lappend lines ".param f$k=0" "vf$k fine$k 0 {f$k*vdd}"}
    foreach k {0 1} {lappend lines ".param c$k=0" "vc$k coarse$k 0 {c$k*vdd}"}
    return $lines
}

proc model::set_code {coarse fine} {
    set lines {}
    foreach k {0 1 2 3 4 5} {lappend lines "alterparam f$k=[expr {($fine >> $k) & 1}]"}
    foreach k {0 1} {lappend lines "alterparam c$k=[expr {($coarse >> $k) & 1}]"}
    return $lines
}

# Tap 0 is swept at four fine codes and the other taps at their fine ends,
# whose interior takes tap 0's shape in the delay table.
proc model::sweep_codes {} {
    variable coarse_codes
    variable fine_codes
    set codes {}
    foreach coarse $coarse_codes {
        set fines [expr {$coarse == [lindex $coarse_codes 0] ? $fine_codes : [list [lindex $fine_codes 0] [lindex $fine_codes end]]}]
        foreach fine $fines {lappend codes [list $coarse $fine]}
    }
    return $codes
}

# rx_dq with parked sampler clocks, the pad driven by the given source
proc model::data_circuit {title header library codes source} {
    set lines [list $title ".include $header" ".include $library"]
    lappend lines "vddq vddq 0 {vdd}" {*}[code_params]
    lappend lines "vdata sdata 0 $source" "rdata sdata dq_rx 50"
    lappend lines "vclk clk 0 0" "vclkb clkb 0 0" "vck250 ck250 0 0" "vrst rst_n 0 0"
    lappend lines "xbias 0 ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq 0 bias_gen"
    lappend lines [rx_dq_line $codes]
    return $lines
}

# At -40 C the direct, gmin and source stepping phases of the receive
# circuits' operating points fail, so those go straight to the transient one.
proc model::cold_optran {header} {
    if {[regexp -line {^\.temp\s+(\S+)} [slurp $header] -> temperature] && $temperature < 0} {
        return [list "optran 0 0 0 100n 10u 0"]
    }
    return {}
}

# Operating points of the data circuit at every swept fine code, each by
# ngspice's own stepping: at -40 C the line's tail DAC at fine 42 and 63
# settles over hundreds of microseconds, so a transient operating point
# leaves it off its DC level.  The deck at fine 0 also holds copies of the
# tap muxes at the other coarse codes on the line's own taps.
proc model::data_op_decks {dir header library vdd codes} {
    variable mid
    lassign [pad_source $vdd [dict get $codes pad_low]] low high
    lassign $mid mid_coarse mid_fine
    set coarses [lsort -integer -unique [lmap code [sweep_codes] {lindex $code 0}]]
    set names {}
    foreach fine [lsort -integer -unique [lmap code [sweep_codes] {lindex $code 1}]] {
        set name data_op$fine
        set lines [data_circuit "receive data path, operating point at fine $fine" $header $library $codes $low]
        if {$fine == [lindex [sweep_codes] 0 1]} {
            foreach coarse $coarses {
                if {$coarse == $mid_coarse} continue
                foreach side {p n} {
                    set taps [lmap k {3 2 1 0} {set tap xrxdq.xline.tap$k$side}]
                    lappend lines "xcopy_mux$coarse$side $taps [tie $coarse 2 vddq] copy_y$coarse$side vddq 0 mux4"
                }
            }
        }
        lappend lines ".option method=gear klu" ".control" "set num_threads=1" {*}[set_code $mid_coarse $fine] "reset"
        lappend lines "op" "set filetype=ascii" "write [file join $dir $name.raw] all"
        lappend lines "echo ${name}_deck_done" ".endc" ".end"
        spit [file join $dir $name.sp] [join $lines \n]\n
        file delete [file join $dir $name.raw]
        dict set names $fine $name
    }
    file delete [file join $dir data_ic.spice]
    return $names
}

# Initial conditions of the data circuit from its operating points at each
# fine code (raws: fine and path), the line's nodes chosen by the run's code
# through the parameter line_code, the code's index in the sweep.  Held at
# its solved levels, each run's own operating point needs only the devices'
# internal nodes.
proc model::line_conditions {raws target} {
    variable mid
    lassign $mid mid_coarse mid_fine
    set codes [sweep_codes]
    set first [lindex $codes 0 1]
    foreach fine [lsort -integer -unique [lmap code $codes {lindex $code 1}]] {
        if {![dict exists $raws $fine]} {error "no operating point at fine $fine"}
        dict set solved $fine [node_voltages [dict get $raws $fine]]
    }
    set lines [list ".param line_code=[lsearch -exact $codes $mid]"]
    dict for {name value} [dict get $solved $mid_fine] {
        if {[string match v(xcopy_* $name] || [string match v(copy_* $name]} continue
        if {![regexp {^v\(xrxdq\.xline\.(.*)\)$} $name -> node]} {
            lappend lines ".ic $name=$value"
            continue
        }
        set choice $value
        set index 0
        foreach code $codes {
            lassign $code coarse fine
            set from ""
            if {[regexp {^xmux([pn])\.(.*)$} $node -> side inside]} {
                if {$coarse != $mid_coarse} {set from [list $first v(xcopy_mux$coarse$side.$inside)]}
            } elseif {$fine != $mid_fine} {
                set from [list $fine $name]
            }
            if {$from ne ""} {
                lassign $from source node_name
                if {![dict exists $solved $source $node_name]} {error "no $node_name at fine $source in [dict get $raws $source]"}
                set choice "line_code==$index ? [dict get $solved $source $node_name] : ($choice)"
            }
            incr index
        }
        lappend lines [expr {$choice eq $value ? ".ic $name=$value" : ".ic $name={$choice}"}]
    }
    if {[llength $lines] < 2} {error "no node voltages in [dict get $raws $mid_fine]"}
    spit $target [join $lines \n]\n
    return [expr {[llength $lines] - 1}]
}

# The data edges come 0.25 ns after the start, which the operating point
# has settled, and each run stops the given time after its falling edge.
proc model::data_deck {dir header library vdd codes tail} {
    variable data_edges
    lassign [pad_source $vdd [dict get $codes pad_low]] low high
    lassign $data_edges rise fall
    set source [format "pwl(0 %s %.4e %s %.4e %s %.4e %s %.4e %s)" $low [expr {$rise - 50e-12}] $low \
        [expr {$rise + 50e-12}] $high [expr {$fall - 50e-12}] $high [expr {$fall + 50e-12}] $low]
    set lines [data_circuit "receive data path against code" $header $library $codes $source]
    set probes {v(xrxdq.core) v(xrxdq.vref) v(xrxdq.data_p) v(xrxdq.data_n)}
    set stop [expr {$fall + 50e-12 + $tail}]
    lappend lines ".save [join $probes]" ".include [file join $dir data_ic.spice]"
    lappend lines ".option method=gear klu" ".tran 2p [format %.4e $stop] 0 10p" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    set index 0
    foreach code [sweep_codes] {
        lappend lines "alterparam line_code=$index" {*}[set_code {*}$code] "reset" "run" "linearize [join $probes]"
        lappend lines "wrdata [file join $dir data_$index.txt] [join $probes]"
        incr index
    }
    lappend lines "echo data_deck_done" ".endc" ".end"
    spit [file join $dir data.sp] [join $lines \n]\n
    return [expr {[llength [sweep_codes]] * $stop}]
}

# strobe path and the sampler's flip at the mid code, rx_dq and rx_dqs

# Strobe rising edges at the pads every 1 ns from 0.5 ns, data edges near
# 3.5 and 5.5 ns.  The timing run times both paths with the data well ahead
# and keeps every node at the snapshot instant, where the strobe pads sit
# high and the data has not yet moved in any run.  The search then moves
# the data edges against their strobe edges to bisect the lead at which the
# even sampler just takes them, each run starting from the snapshot.
proc model::flip_circuit {header library vdd codes start} {
    lassign [pad_source $vdd [dict get $codes pad_low]] low high
    set lines [list "receive paths at the mid code" ".include $header" ".include $library"]
    lappend lines "vddq vddq 0 {vdd}" "vbench vbench 0 {vdd}" {*}[code_params]
    lappend lines ".param rise_shift=-400p fall_shift=-400p"
    set at [lmap t {3.45 3.55 5.45 5.55} {format %.6gn [expr {$t - $start * 1e9}]}]
    lappend lines "vdata sdata 0 pwl(0 $low {[lindex $at 0]+rise_shift} $low {[lindex $at 1]+rise_shift} $high\
        {[lindex $at 2]+fall_shift} $high {[lindex $at 3]+fall_shift} $low)"
    lappend lines "rdata sdata dq_rx 50"
    if {$start == 0} {
        lappend lines "vdqst sdqst 0 pulse($low $high 0.45n 100p 100p 400p 1n)"
        lappend lines "vdqsc sdqsc 0 pulse($high $low 0.45n 100p 100p 400p 1n)"
        lappend lines "vrst srst 0 pwl(0 0 1.0n 0 1.04n {vdd})"
    } else {
        set fall [format %.6gn [expr {(2.95e-9 - $start) * 1e9}]]
        lappend lines "vdqst sdqst 0 pulse($high $low $fall 100p 100p 400p 1n)"
        lappend lines "vdqsc sdqsc 0 pulse($low $high $fall 100p 100p 400p 1n)"
        lappend lines "vrst srst 0 {vdd}"
    }
    lappend lines "rdqst sdqst dqs_t_rx 50" "rdqsc sdqsc dqs_c_rx 50"
    lappend lines "xb_rst srst 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2"
    lappend lines "xbias 0 ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq 0 bias_gen"
    lappend lines [rx_dq_line $codes]
    set odt [tie [dict get $codes odt] 5 vddq]
    lappend lines "xrxdqs dqs_t_rx dqs_c_rx vddq $odt ib_pre_dqs ib_line_dqs rst_n clk clkb ck250 vddq 0 rx_dqs"
    return $lines
}

proc model::flip_deck {dir header library vdd codes} {
    variable mid
    variable flip_snapshot
    set lines [flip_circuit $header $library $vdd $codes 0]

    # the timing run starts from one operating point
    set op [list {*}$lines ".option method=gear klu" ".control" "set num_threads=1" {*}[set_code {*}$mid] "reset"]
    lappend op {*}[cold_optran $header]
    lappend op "op" "set filetype=ascii" "write [file join $dir flip_op.raw] all" "echo flip_op_deck_done" ".endc" ".end"
    spit [file join $dir flip_op.sp] [join $op \n]\n
    file delete [file join $dir flip_op.raw] [file join $dir flip_ic.spice] [file join $dir flip_snapshot.raw]

    # every node is kept, for the snapshot
    set probes {v(xrxdq.core) v(xrxdq.vref) v(xrxdq.data_p) v(xrxdq.data_n) v(xrxdqs.core_t) v(xrxdqs.core_c) v(clk)}
    lappend lines ".include [file join $dir flip_ic.spice]"
    lappend lines ".option method=gear klu" ".tran 2p 8n 0 10p" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines {*}[set_code {*}$mid] "reset" "stop when time > $flip_snapshot" "run" \
        "set filetype=ascii" "write [file join $dir flip_snapshot.raw] all" "delete all" "resume"
    lappend lines "linearize [join $probes]" "wrdata [file join $dir flip_paths.txt] [join $probes]"

    set half [expr {$vdd / 2}]
    lappend lines \
        "meas tran strobe_fourth when v(xrxdqs.core_t)=v(xrxdqs.core_c) rise=4" \
        "meas tran clock_fourth when v(clk)=$half rise=4" \
        "meas tran pad_rise when v(xrxdq.core)=v(xrxdq.vref) rise=1" \
        "meas tran pin_rise when v(xrxdq.data_p)=v(xrxdq.data_n) rise=1" \
        "meas tran pad_fall when v(xrxdq.core)=v(xrxdq.vref) fall=1" \
        "meas tran pin_fall when v(xrxdq.data_p)=v(xrxdq.data_n) fall=1" \
        "let path = (pin_rise - pad_rise + pin_fall - pad_fall) / 2" \
        "let strobe = clock_fourth - strobe_fourth" \
        "let centre = strobe - path" \
        "let take_rise = 3.5e-9 + clock_fourth - strobe_fourth + 300e-12" \
        "let take_fall = 5.5e-9 + clock_fourth - strobe_fourth + 300e-12" \
        "echo estimate_shift = \$&centre" "echo data_path = \$&path" \
        "echo take_rise = \$&take_rise" "echo take_fall = \$&take_fall"
    lappend lines "echo flip_deck_done" ".endc" ".end"
    spit [file join $dir flip.sp] [join $lines \n]\n
}

# The StrongARM still takes data that reaches its input 30 to 70 ps after
# its clock node crosses midway, so the bracket leans late of the estimate.
proc model::flip_search_deck {dir header library vdd codes start log} {
    variable mid
    variable flip_early
    variable flip_late
    variable flip_steps
    variable flip_tail
    foreach name {estimate_shift take_rise take_fall} {set $name [echoed $log $name]}
    set take_rise [expr {$take_rise - $start}]
    set take_fall [expr {$take_fall - $start}]
    set lines [flip_circuit $header $library $vdd $codes $start]
    lappend lines ".save v(xrxdq.even_p)" ".include [file join $dir flip_search_ic.spice]"
    set stop [format %.4e [expr {$take_fall + $flip_tail}]]
    lappend lines ".option method=gear klu" ".tran 2p $stop 0 10p" ".control" "set num_threads=1"
    lappend lines {*}[set_code {*}$mid]
    set half [expr {$vdd / 2}]
    set low0 [format %.6e [expr {$estimate_shift - $flip_early}]]
    set high0 [format %.6e [expr {$estimate_shift + $flip_late}]]
    lappend lines \
        "set rise_low = $low0" "set rise_high = $high0" \
        "set fall_low = $low0" "set fall_high = $high0" \
        "repeat $flip_steps" \
        "let rise_mid = (\$rise_low + \$rise_high) / 2" \
        "let fall_mid = (\$fall_low + \$fall_high) / 2" \
        "set rise_mid = \"\$&rise_mid\"" "set fall_mid = \"\$&fall_mid\"" \
        "alterparam rise_shift = \$rise_mid" "alterparam fall_shift = \$fall_mid" \
        "reset" "run" \
        "meas tran took_rise find v(xrxdq.even_p) at=[format %.6e $take_rise]" \
        "meas tran took_fall find v(xrxdq.even_p) at=[format %.6e $take_fall]" \
        "if took_rise > $half" "set rise_low = \"\$rise_mid\"" "else" "set rise_high = \"\$rise_mid\"" "end" \
        "if took_fall < $half" "set fall_low = \"\$fall_mid\"" "else" "set fall_high = \"\$fall_mid\"" "end" \
        "end" \
        "echo flip_bracket = $low0 $high0" \
        "echo flip_rise_low = \$rise_low" "echo flip_rise_high = \$rise_high" \
        "echo flip_fall_low = \$fall_low" "echo flip_fall_high = \$fall_high"
    lappend lines "echo flip_search_deck_done" ".endc" ".end"
    spit [file join $dir flip_search.sp] [join $lines \n]\n
    return [expr {$flip_steps * $stop}]
}

# every node voltage at the last point of an ASCII waveform, and its time
proc model::last_point {path} {
    if {![file exists $path]} {error "no waveform in $path"}
    set text [slurp $path]
    set names_at [string first "Variables:\n" $text]
    set values_at [string first "Values:\n" $text]
    if {$names_at < 0 || $values_at < $names_at} {error "no variables and values in $path"}
    set names [string range $text [expr {$names_at + 11}] [expr {$values_at - 1}]]
    set values [string range $text [expr {$values_at + 8}] end]
    set count [expr {[llength $names] / 3}]
    if {$count < 2 || [llength $names] % 3 || [llength $values] % ($count + 1)} {
        error "variables and values differ in number in $path"
    }
    set point [lrange $values end-[expr {$count - 1}] end]
    set solved {}
    set time ""
    foreach {index name kind} $names value $point {
        if {![string is double -strict $value]} {error "$name has no value in $path"}
        if {$kind eq "time"} {set time $value}
        if {$kind ne "voltage" || [string first # $name] >= 0} continue
        dict set solved $name $value
    }
    if {$time eq ""} {error "no time in $path"}
    return [list $time $solved]
}

# initial conditions for every circuit node at the timing run's snapshot,
# and the snapshot's time, which must fall while the strobe pads sit high
proc model::snapshot_conditions {path target} {
    lassign [last_point $path] time solved
    if {$time < 2.55e-9 || $time > 2.95e-9} {error "the snapshot at $time s is not within the strobe's high level"}
    set lines {}
    dict for {name value} $solved {lappend lines ".ic $name=$value"}
    if {![llength $lines]} {error "no node voltages in $path"}
    spit $target [join $lines \n]\n
    return $time
}

# node voltages of an ASCII operating point, devices' internal nodes left out
proc model::node_voltages {path} {
    if {![file exists $path]} {error "no operating point in $path"}
    set text [slurp $path]
    set names_at [string first "Variables:\n" $text]
    set values_at [string first "Values:\n" $text]
    if {$names_at < 0 || $values_at < $names_at} {error "no variables and values in $path"}
    set names [string range $text [expr {$names_at + 11}] [expr {$values_at - 1}]]
    set values [lrange [string range $text [expr {$values_at + 8}] end] 1 end]
    if {[llength $names] != 3 * [llength $values]} {error "variables and values differ in number in $path"}
    set solved {}
    foreach {index name kind} $names value $values {
        if {$kind ne "voltage" || [string first # $name] >= 0} continue
        if {![string is double -strict $value]} {error "$name has no value in $path"}
        dict set solved $name $value
    }
    return $solved
}

# initial conditions for every circuit node from the flip deck's operating point
proc model::initial_conditions {path target} {
    set lines {}
    dict for {name value} [node_voltages $path] {lappend lines ".ic $name=$value"}
    if {![llength $lines]} {error "no node voltages in $path"}
    spit $target [join $lines \n]\n
    return [llength $lines]
}

# the line's data-dependent jitter at one code: PRBS7's extremes, isolated
# bits and runs of seven, from a sharp pad edge
proc model::ddj_pattern {} {
    return {0 0 0 0 0 0 0 1 0 1 1 1 1 1 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0 1 0 0}
}

# The run starts from the data circuit's initial conditions at its code, a
# settled low as after any run of zeros, so the pattern's leading zeros take
# no time: its first edge comes 0.3 ns after the start, and bit 0 earlier.
# The run stops the given time after the last edge.
proc model::ddj_deck {dir header library vdd codes code tail} {
    variable ui
    set index [lsearch -exact [sweep_codes] $code]
    if {$index < 0} {error "the jitter code $code is not swept, so it has no initial conditions"}
    lassign [pad_source $vdd [dict get $codes pad_low]] low high
    set start [expr {0.3e-9 - [lsearch -exact [ddj_pattern] 1] * $ui}]
    set points [list 0 $low]
    set level 0
    set index_bit 0
    set last 0
    foreach bit [ddj_pattern] {
        if {$bit != $level} {
            set t [expr {$start + $index_bit * $ui}]
            lappend points [format %.4e [expr {$t - 50e-12}]] [expr {$level ? $high : $low}]
            lappend points [format %.4e [expr {$t + 50e-12}]] [expr {$bit ? $high : $low}]
            set level $bit
            set last $t
        }
        incr index_bit
    }
    set tstop [expr {$last + 50e-12 + $tail}]
    set lines [data_circuit "receive data path, data-dependent jitter" $header $library $codes "pwl([join $points])"]
    set probes {v(xrxdq.core) v(xrxdq.vref) v(xrxdq.data_p) v(xrxdq.data_n)}
    lappend lines ".save [join $probes]" ".include [file join $dir data_ic.spice]"
    lappend lines ".option method=gear klu" ".tran 2p [format %.4e $tstop] 0 10p" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "alterparam line_code=$index" {*}[set_code {*}$code] "reset" "run" "linearize [join $probes]"
    lappend lines "wrdata [file join $dir ddj.txt] [join $probes]"
    lappend lines "echo ddj_deck_done" ".endc" ".end"
    spit [file join $dir ddj.sp] [join $lines \n]\n
    return [list $start $tstop]
}

# python

proc model::python {dir name script args} {
    variable root
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OPENBLAS_NUM_THREADS) 1
    set ::env(MKL_NUM_THREADS) 1
    return [run_child $dir $name [list python3 [file join $root model $script] {*}$args]]
}

proc model::figures_from {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]} {dict set result $name $value}
    }
    return $result
}

proc model::need {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "$what printed no $name"
        }
    }
}

proc model::write_pairs {path pairs {comment ""}} {
    set lines {}
    if {$comment ne ""} {lappend lines "# $comment"}
    dict for {name value} $pairs {lappend lines "$name $value"}
    spit $path [join $lines \n]\n
}

# training on the twin

# The runner prints `name = value` items, several to a line with commas.
proc model::parse_training {text} {
    set result [dict create]
    foreach line [split $text \n] {
        foreach item [split $line ,] {
            if {[regexp {^\s*([a-z_0-9]+) = (\S+)\s*$} $item -> name value]} {dict set result $name $value}
        }
    }
    set names {pu_code pd_code zq_status training_cycles training_us}
    for {set k 0} {$k < 8} {incr k} {lappend names dq${k}_coarse dq${k}_fine dq${k}_status}
    foreach name $names {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "training printed no $name"
        }
    }
    foreach {name top} {pu_code 31 pd_code 31} {
        set value [dict get $result $name]
        if {![string is integer -strict $value] || $value < 0 || $value > $top} {error "training gave $name = $value"}
    }
    for {set k 0} {$k < 8} {incr k} {
        foreach {part top} {coarse 3 fine 63} {
            set value [dict get $result dq${k}_$part]
            if {![string is integer -strict $value] || $value < 0 || $value > $top} {
                error "training gave dq${k}_$part = $value"
            }
        }
    }
    return $result
}

proc model::runner {} {
    variable root
    set runner [file join $root tb train.tcl]
    if {![file exists $runner]} {error "no training runner at $runner"}
    return $runner
}

proc model::train {dir tables} {
    set runner [runner]
    set work [file join $dir train]
    file mkdir $work
    return [parse_training [run_child $dir train [list tclsh $runner --tables $tables --work $work --case train]]]
}

# entry: block figures, tables, training and the model's byte eye at one corner
#
# Returns a dict: figures (name value, as printed by the model bench), codes
# (pu pd odt vref, and dq as eight {coarse fine} pairs), tables (folder),
# blocks (the model's figures file, for model::compare), cpu_s and peak_kb.
# With byte_eye 0 the byte eye is not run, and its figures and the vref
# code are left out.
proc model::run {dir header netlist vdd {byte_eye 1}} {
    variable children {}
    variable decks {}
    variable simulated 0.0
    variable iq_stop
    variable skews_ps
    variable ui
    runner
    file mkdir $dir
    set tables [file join $dir tables]
    file mkdir $tables
    set library [library $dir $netlist]

    # replica legs
    set legs [legs_table $dir $header $netlist]
    set lines [list "# code r_pu_ohm r_pd_ohm, one leg at VDDQ/2"]
    foreach row $legs {lappend lines [format "%d %.3f %.3f" {*}$row]}
    spit [file join $tables legs.txt] [join $lines \n]\n
    set pu_legs [lmap row $legs {lindex $row 1}]
    set pd_legs [lmap row $legs {lindex $row 2}]
    set pu [legs::nearest $pu_legs 240.0]
    set pd [legs::nearest $pd_legs 240.0]

    # quadrature of the transmit clocks beside the driver at the nearest codes
    iq_deck $dir $header $library $vdd
    set job [start_ngspice $dir iq]
    beside $job {set driver [driver_at $dir $header $library $vdd $pu $pd]}
    set log [finish_ngspice $dir $job]
    set simulated [expr {$simulated + $iq_stop}]
    set quadrature [iq_figures $log]
    dict with quadrature {}

    # the pad levels and Vref
    set blocks [file join $dir blocks.txt]
    set assumed [dict create jitter_data_ps 3 jitter_strobe_ps 3 noise_mv 2 offset_mv 30 ber 1e-12 \
        aperture_ps 15 iq_error_ps $iq_error iq_rise_fall_ps $iq_rise_fall]
    set odt_ohm [expr {[lindex $pu_legs $pu] / 4.0}]
    write_pairs $blocks [dict merge $assumed [dict remove $driver codes] [dict create vdd_v $vdd ui_ps [ui_ps] \
        odt_ohm $odt_ohm ddj_pp_ps 0 dcd_ps 0]] "block figures at this corner"
    set levels [figures_from [python $dir levels eye.py levels --figures $blocks]]
    need $levels {pad_low_v vref_code} "the model's levels"
    set codes [dict create odt $pu vref [dict get $levels vref_code] pad_low [dict get $levels pad_low_v]]

    # DQ launch against the strobe at the receive pads, beside the timing run
    # at the mid code, then beside the flip search from its snapshot, itself
    # beside the data circuit's operating points, the data path against code
    # and the line's data-dependent jitter.  Only the twin's skews need the
    # launch, so it is collected last.  Each data run stops once the slowest
    # code's sampler input has crossed.
    variable launch_window
    variable launch_tail
    variable path_margin
    launch_deck $dir $header $library $vdd [dict merge $codes [dict create pu $pu pd $pd]]
    set launch_job [start_ngspice $dir launch]
    beside $launch_job {
        flip_deck $dir $header $library $vdd $codes
        ngspice $dir flip_op
        initial_conditions [file join $dir flip_op.raw] [file join $dir flip_ic.spice]
        set log [ngspice $dir flip [expr {round(8e-9 / $ui)}]]
        set snapshot [snapshot_conditions [file join $dir flip_snapshot.raw] [file join $dir flip_search_ic.spice]]
        file delete [file join $dir flip_snapshot.raw]

        set searched [flip_search_deck $dir $header $library $vdd $codes $snapshot $log]
        set job [start_ngspice $dir flip_search [expr {round($searched / $ui)}]]
        set tail [expr {[echoed $log data_path] + $path_margin}]
        set ddj_code {0 63}
        beside $job {
            set raws {}
            dict for {fine name} [data_op_decks $dir $header $library $vdd $codes] {
                ngspice $dir $name
                dict set raws $fine [file join $dir $name.raw]
            }
            line_conditions $raws [file join $dir data_ic.spice]
            set swept [data_deck $dir $header $library $vdd $codes $tail]
            ngspice $dir data [expr {round($swept / $ui)}]
            lassign [ddj_deck $dir $header $library $vdd $codes $ddj_code $tail] ddj_start ddj_stop
            ngspice $dir ddj [expr {round($ddj_stop / $ui)}]
        }
        finish_ngspice $dir $job
    }
    finish_ngspice $dir $launch_job
    set simulated [expr {$simulated + [lindex $launch_window 1] + $launch_tail + 8e-9 + $searched + $swept + $ddj_stop}]
    set launch [figures_from [python $dir launch_offset blocks.py launch --wave [file join $dir launch.txt] \
        --start [lindex $launch_window 0] --stop [lindex $launch_window 1]]]
    need $launch {launch_offset_ps launch_edges} "the launch figures"
    set launch_ps [dict get $launch launch_offset_ps]
    set lines {}
    set index 0
    foreach code [sweep_codes] {lappend lines "$index $code"; incr index}
    spit [file join $dir codes.txt] [join $lines \n]\n
    set paths [figures_from [python $dir delays blocks.py paths --run $dir --codes [file join $dir codes.txt] \
        --vdd $vdd --delay [file join $tables delay.txt]]]
    need $paths {path_offset_ps strobe_path_ps data_dcd_mid_ps delay_min_ps delay_max_ps} "the path figures"
    set ddj [figures_from [python $dir jitter blocks.py jitter --wave [file join $dir ddj.txt] \
        --start=$ddj_start --bits [ddj_pattern]]]
    need $ddj {ddj_pp_ps} "the jitter figures"

    # tables for the twin
    set params [dict create ui_ps [ui_ps] vddq_mv [format %.0f [expr {$vdd * 1e3}]] rzq_ohm 240 \
        cmp_offset_mv 0 cmp_sigma_mv 1.0 jitter_rms_ps [format %.3f [expr {hypot(3, 3)}]] \
        sampler_offset_ps 0 iq_error_ps [dict get $assumed iq_error_ps] seed 1]
    set k 0
    foreach skew $skews_ps {dict set params skew_ps_$k [format %.2f [expr {$skew + $launch_ps}]]; incr k}
    write_pairs [file join $tables params.txt] $params "twin parameters at this corner"

    # training, then the driver and termination at the trained codes
    set trained [train $dir $tables]
    set pu [dict get $trained pu_code]
    set pd [dict get $trained pd_code]
    if {$pu != [lindex [dict get $driver codes] 0] || $pd != [lindex [dict get $driver codes] 1]} {
        set driver [driver_at $dir $header $library $vdd $pu $pd]
    }
    set odt_ohm [expr {[lindex $pu_legs $pu] / 4.0}]
    write_pairs $blocks [dict merge $assumed [dict remove $driver codes] [dict create vdd_v $vdd ui_ps [ui_ps] \
        odt_ohm $odt_ohm ddj_pp_ps [dict get $ddj ddj_pp_ps] \
        dcd_ps [expr {abs([dict get $paths data_dcd_mid_ps])}]]] "block figures at this corner"
    set lines {}
    set dq {}
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "dq${k}_coarse [dict get $trained dq${k}_coarse]" "dq${k}_fine [dict get $trained dq${k}_fine]"
        lappend dq [list [dict get $trained dq${k}_coarse] [dict get $trained dq${k}_fine]]
    }
    spit [file join $dir trained.txt] [join $lines \n]\n

    # the byte eye
    set eye [dict create]
    set figures [dict create]
    if {$byte_eye} {
        set eye [figures_from [python $dir eye eye.py byte --figures $blocks --tables $tables \
            --codes [file join $dir trained.txt]]]
        need $eye {eye_width_ui eye_height_mv vref_code timing_sum_ps} "the model"
        foreach name {eye_width_ui eye_height_mv} {dict set figures $name [dict get $eye $name]}
    }
    dict set figures training_us [dict get $trained training_us]
    dict set figures training_cycles [dict get $trained training_cycles]
    dict set figures zq_status [dict get $trained zq_status]
    for {set k 0} {$k < 8} {incr k} {dict set figures dq${k}_status [dict get $trained dq${k}_status]}
    foreach name {r_pu_ohm r_pd_ohm rise_ps fall_ps} {dict set figures driver_$name [format %.2f [dict get $driver $name]]}
    dict set figures odt_ohm [format %.2f $odt_ohm]
    dict set figures iq_error_ps $iq_error
    dict set figures iq_rise_fall_ps $iq_rise_fall
    dict set figures clock_duty_pct $clock_duty
    dict set figures clock_duty_buffered_pct $buffered_duty
    dict for {name value} $launch {dict set figures $name $value}
    dict for {name value} $paths {dict set figures $name $value}
    dict for {name value} $ddj {dict set figures $name $value}
    dict for {name value} $eye {if {$name ni {eye_width_ui eye_height_mv}} {dict set figures $name $value}}

    set cpu 0.0
    set peak 0
    foreach child $children {
        lassign $child name seconds kb
        set cpu [expr {$cpu + $seconds}]
        set peak [expr {max($peak, $kb)}]
    }
    set trained_codes [dict create pu $pu pd $pd odt $pu dq $dq]
    if {$byte_eye} {dict set trained_codes vref [dict get $eye vref_code]}
    return [dict create figures $figures tables $tables blocks $blocks cpu_s $cpu peak_kb $peak decks $decks \
        bit_times [expr {round($simulated / $ui)}] codes $trained_codes]
}

proc model::ui_ps {} {
    variable ui
    return [format %.1f [expr {$ui * 1e12}]]
}

proc model::driver_at {dir header library vdd pu pd} {
    variable simulated
    driver_deck $dir $header $library $pu $pd
    set simulated [expr {$simulated + 13e-9}]
    set driver [driver_figures [ngspice $dir driver] $vdd]
    dict set driver codes [list $pu $pd]
    return $driver
}

# the model's pad eye on a lane run's bits, against the lane's own figures
#
# dq, nb1 and nb2 are the bits sent from the first bit on, compared the
# indices of dq that the lane compared, low_v and high_v the lane's receive
# pad levels.  With the lane's bit file and waveform the edge classes of
# both pads are compared as well.
proc model::compare {dir blocks name dq nb1 nb2 compared extra_ps height_mv width_ui low_v high_v
        {lane_bits ""} {lane_wave ""}} {
    if {[llength $dq] != [llength $nb1] || [llength $dq] != [llength $nb2]} {
        error "compare: [llength $dq], [llength $nb1] and [llength $nb2] bits"
    }
    set lines [list "# index dq nb1 nb2 compared"]
    set index 0
    foreach a $dq b $nb1 c $nb2 {
        lappend lines "$index $a $b $c [expr {$index in $compared}]"
        incr index
    }
    set bits [file join $dir $name.bits]
    spit $bits [join $lines \n]\n
    set command [list eye.py compare --figures $blocks --bits $bits --extra-ps $extra_ps \
        --height-mv $height_mv --width-ui $width_ui --low-v $low_v --high-v $high_v]
    if {$lane_bits ne "" || $lane_wave ne ""} {lappend command --lane-bits $lane_bits --lane-wave $lane_wave}
    set result [figures_from [python $dir $name {*}$command]]
    need $result {model_height_error_pct model_width_error_pct model_height_closure_mv model_width_closure_ps
        lane_height_closure_mv lane_width_closure_ps} "the comparison"
    return $result
}
