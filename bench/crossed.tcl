#!/usr/bin/env tclsh
# usage: tclsh bench/crossed.tcl ?-jobs N? ?-corners "NAME ..."? ?-only "BENCH ..."?
# Each block's shortest bench once at the crossed corners of bench/corner.tcl.
# Writes build/crossed/CORNER/BENCH.log and .status and doc/crossed.rst; runs that
# -only leaves out keep their last record.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set options [dict create -jobs 2 -corners {ss_cold ff_hot_low ss_rc_low ff_rc_high} -only {}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "crossed: unknown option $key"
        exit 2
    }
    dict set options $key $value
}

# block, bench kind, bench; a deck runs with its header swapped for the
# corner's, a command bench sees the corner through the SIGNOFF_* variables
set benches {
    esd_pad     deck    esd_pad_cap
    esd_sec     deck    esd_sec
    rail_clamp  deck    rail_clamp
    bias_gen    deck    bias_gen
    vref_dac    deck    vref_dac
    preamp      deck    preamp
    drv6        deck    drv6
    legs        legs    legs
    clkdiv_iq   deck    clkdiv_iq
    strobe_ser  deck    strobe_ser
    strongarm   deck    sampler
    deskew_line command delay
    zq_cal      command impedance
    offset      command offset
}

# limits that a crossed run is held to: the specification's rows for the
# command benches and the plan's budget lines for the review decks
set limits {
    range_ps            {min 150}
    fine_coarse_ratio   {min 1.2}
    fine_step_max_ps    {max 4}
    fine_reversals      {max 0}
    ddj_max_pp_ps       {max 30}
    pullup_ohm          {min 36 max 44}
    pulldown_ohm        {min 36 max 44}
    odt_ohm             {min 54 max 66}
    pad_referred_mv     {min -30 max 30}
    dcd_ps              {abs 10}
    strobe_dcd_ps       {abs 10}
    quadrature_error_ps {abs 5}
    pu_step_max_pct     {max 2.5}
    pd_step_max_pct     {max 2.5}
    pu_code             {min 1 max 30}
    pd_code             {min 1 max 30}
}

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc header {corner} {
    set path [file join build hdr $corner.spice]
    if {![file exists $path]} {
        file mkdir [file dirname $path]
        exec tclsh bench/corner.tcl $corner > $path
    }
    return [file normalize $path]
}

proc corner_values {corner} {
    set text [slurp [header $corner]]
    regexp {\.param vdd=(\S+)} $text -> vdd
    regexp {\.temp (\S+)} $text -> temp
    regexp {parameters_fet_(\w+)\.spice} $text -> process
    regexp {parameters_res_(\w+)\.spice} $text -> res
    return [list $vdd $temp $process $res]
}

# the command line of one bench at one corner, ready for open |
proc command_line {kind bench corner dir} {
    switch -- $kind {
        deck {
            set deck [file join bench review $bench.sp]
            set text [slurp $deck]
            header $corner

            # decks that pick their header by -D corner, or name the typical one
            if {[string match {*build/hdr/$corner*} $text]} {
                return [list /usr/bin/time -f "peak_memory_kb = %M" ngspice -b -D corner=$corner $deck]
            }
            set count [regsub -all {build/hdr/tt\.spice} $text [header $corner] text]

            # a deck that sources its testbench gets a copy with the header swapped
            foreach {line source} [regexp -all -inline {source (bench/review/\S+_tb\.cir)} $text] {
                set copy [file join $dir [file tail $source]]
                set inner [slurp $source]
                incr count [regsub -all {build/hdr/tt\.spice} $inner [header $corner] inner]
                spit $copy $inner
                set text [string map [list "source $source" "source $copy"] $text]
            }
            if {$count == 0} {error "$bench.sp names no header that a corner can replace"}
            spit [file join $dir $bench.sp] $text
            return [list /usr/bin/time -f "peak_memory_kb = %M" ngspice -b [file join $dir $bench.sp]]
        }
        legs {
            return [list tclsh bench/review/legs.tcl [header $corner]]
        }
        command {
            set cells [file join $dir cells.spice]
            if {![file exists $cells]} {
                set leaves [lsort [glob -nocomplain build/xschem/*.spice]]
                if {![llength $leaves]} {error "no leaf netlists in build/xschem (make netlists)"}
                spit $cells [join [lmap leaf $leaves {slurp $leaf}] \n]
            }
            set run [file join $dir $bench]
            file delete -force $run
            file mkdir $run
            set toml [slurp signoff/runslew.toml]
            if {![regexp "\\\[\\\[bench\\\]\\\]\\s*\nname = \"$bench\"\\s*\ncommand = \"(\[^\"\]+)\"" $toml -> command]} {
                error "no command bench $bench in signoff/runslew.toml"
            }
            lassign [corner_values $corner] vdd temp process res
            set environment [list SIGNOFF_HEADER=[header $corner] SIGNOFF_NETLIST=[file normalize $cells] \
                SIGNOFF_DIR=[file normalize $run] SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd \
                SIGNOFF_TEMP=$temp SIGNOFF_PROCESS=$process SIGNOFF_RES=$res SIGNOFF_CAP=$res SIGNOFF_SEED=]
            return [concat env $environment sh -c [list $command]]
        }
    }
    error "unknown bench kind $kind"
}

set corners [dict get $options -corners]
set only [dict get $options -only]
set queue {}
foreach corner $corners {
    foreach {block kind bench} $benches {
        if {[llength $only] && $bench ni $only} continue
        lappend queue [list $corner $block $kind $bench]
    }
}

# a small job pool: each job is one ngspice or one bench script
set running {}
set results {}
array set output {}
proc finished {fd job} {
    global running results output
    fconfigure $fd -blocking 1
    append output($fd) [read $fd]
    lassign $job corner block kind bench dir
    spit [file join $dir $bench.log] $output($fd)
    unset output($fd)
    set status ok
    if {[catch {close $fd} message]} {set status "exit: [string range [string map {\n { }} $message] 0 80]"}
    dict set results [list $corner $bench] [list $block $status [file join $dir $bench.log]]
    spit [file join $dir $bench.status] "$::commit $::today\n$status\n"
    dict unset running $fd
    puts "crossed: $bench at $corner: $status"
}

# the leaf netlists of this tree, not of an earlier call
foreach corner $corners {file delete [file join build crossed $corner cells.spice]}

set commit [exec git rev-parse --short=12 HEAD]
set today [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]

foreach job $queue {
    lassign $job corner block kind bench
    set dir [file normalize [file join build crossed $corner]]
    file mkdir $dir
    while {[dict size $running] >= [dict get $options -jobs]} {vwait running}
    if {[catch {command_line $kind $bench $corner $dir} command]} {
        dict set results [list $corner $bench] [list $block "not run: $command" ""]
        puts "crossed: $bench at $corner: not run: $command"
        continue
    }
    set fd [open "|$command 2>@1" r]
    fconfigure $fd -blocking 0
    set output($fd) {}
    dict set running $fd 1
    fileevent $fd readable [list apply {{fd job} {
        if {[eof $fd]} {finished $fd $job} else {append ::output($fd) [read $fd]}
    }} $fd [concat $job [list $dir]]]
}
while {[dict size $running]} {vwait running}

# runs left out by -only keep the record of their last run
set kept 0
foreach corner $corners {
    foreach {block kind bench} $benches {
        if {[dict exists $results [list $corner $bench]]} continue
        set dir [file join build crossed $corner]
        set record [file join $dir $bench.status]
        if {![file exists $record]} continue
        lassign [split [string trimright [slurp $record] \n] \n] made status
        dict set results [list $corner $bench] [list $block $status [file join $dir $bench.log] [lindex $made 0]]
        incr kept
    }
}

# the record
set made "commit $commit, $today"
if {$kept} {set made "commit $commit, $today, except the runs that name an earlier commit"}
set lines [list "Crossed corners" "===============" "" \
    "Generated by \`\`bench/crossed.tcl\`\` from the runs in \`\`build/crossed\`\`, $made. Every figure is from the schematic." "" \
    "Each block's shortest bench runs once at the crossings of the supply and temperature ranges and of the poly and capacitor corners against the transistors. A run fails when its bench exits with an error or prints no figure. A figure is out when it misses the specification's row or the plan's budget line named in the script." "" \
    "The corners are ss_cold (ss, 1.71 V, -40 C, poly and capacitors high), ff_hot_low (ff, 1.71 V, 105 C, low), ss_rc_low (ss, 1.71 V, 105 C, low) and ff_rc_high (ff, 1.89 V, -40 C, high)." "" \
    ".. list-table::" "   :header-rows: 1" "   :widths: 14 14 14 58" "" \
    "   * - Block" "     - Bench" "     - Corner" "     - Result"]
set failed 0
foreach {block kind bench} $benches {
    foreach corner $corners {
        if {![dict exists $results [list $corner $bench]]} continue
        lassign [dict get $results [list $corner $bench]] block status log earlier
        set text [expr {$log ne "" && [file exists $log] ? [slurp $log] : ""}]
        set values [figures $text]
        set out {}
        dict for {name limit} $limits {
            if {![dict exists $values $name]} continue
            set value [dict get $values $name]
            if {[dict exists $limit min] && $value < [dict get $limit min]} {lappend out "$name $value under [dict get $limit min]"}
            if {[dict exists $limit max] && $value > [dict get $limit max]} {lappend out "$name $value over [dict get $limit max]"}
            if {[dict exists $limit abs] && abs($value) > [dict get $limit abs]} {lappend out "$name $value beyond +-[dict get $limit abs]"}
        }
        if {$status eq "ok" && ![dict size $values]} {set status "no figure printed"}
        if {$status ne "ok"} {
            set result "failed ($status)"
            incr failed
        } elseif {[llength $out]} {
            set result "ran, out: [join $out {, }]"
            incr failed
        } else {
            set shown [lrange [dict keys $values] 0 5]
            set result "ran, within its limits ([join [lmap k $shown {format {%s %s} $k [dict get $values $k]}] {, }])"
        }
        if {$earlier ne ""} {append result ", run at commit $earlier"}
        lappend lines "   * - $block" "     - $bench" "     - $corner" "     - $result"
    }
}
spit doc/crossed.rst [join $lines \n]\n
puts "crossed: [dict size $results] runs, $failed failed or out of limits; doc/crossed.rst written"
