package require Tcl 8.6
package provide padlevels 1.0

namespace eval padlevels {
    namespace export levels_deck vref_code trim_codes
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $padlevels::root bench review legs.tcl]

proc padlevels::bits_msb {value width} {
    set result {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {lappend result [expr {($value >> $k) & 1}]}
    return $result
}

# Trim codes that ZQ calibration settles on from a replica leg table (dict
# code -> {r_pu r_pd}): the pull-up nearest the 240 ohm resistor, the
# pull-down nearest that pull-up, ODT at the pull-up code.  Ties go to the
# lower code, as legs::nearest does.
proc padlevels::trim_codes {legs {target 240.0}} {
    set pu_legs {}
    set pd_legs {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $legs $code]} {error "trim_codes: no leg resistance at code $code"}
        lassign [dict get $legs $code] r_pu r_pd
        lappend pu_legs $r_pu
        lappend pd_legs $r_pd
    }
    set pu [legs::nearest $pu_legs $target]
    set pd [legs::nearest $pd_legs [lindex $pu_legs $pu]]
    return [dict create pu $pu pd $pd odt $pu]
}

# receive pad levels at dc: drv6 through both pads and the DQ line into the ODT
proc padlevels::levels_deck {dir library header codes} {
    set tie [dict create 1 vddq 0 0]
    set pu [lmap b [bits_msb [dict get $codes pu] 5] {dict get $tie $b}]
    set pd [lmap b [bits_msb [dict get $codes pd] 5] {dict get $tie $b}]
    set odt [lmap b [bits_msb [dict get $codes odt] 5] {dict get $tie $b}]
    set lines [list "lane pad levels" ".include $header" ".include $library"]
    lappend lines "vddq vddq 0 {vdd}" ".param level=0" "vdin din 0 {level*vdd}"
    lappend lines "xdrv din $pu $pd core_tx vddq 0 drv6"
    lappend lines "xpad_tx pad_tx core_tx vddq 0 esd_pad"
    lappend lines "xline 0 pad_tx 0 0 pad_rx 0 0 dq_bundle"
    lappend lines "xpad_rx pad_rx core_rx vddq 0 esd_pad"
    lappend lines "xodt vddq $odt core_rx vddq 0 odt"
    lappend lines ".control" "set num_threads=1" "op" "rusage all" "echo level_low = \$&v(core_rx)"
    lappend lines "alterparam level=1" "reset" "op" "rusage all" "echo level_high = \$&v(core_rx)"
    lappend lines "echo lane_deck_done" ".endc" ".end"
    set fh [open [file join $dir levels.sp] w]
    puts -nonewline $fh [join $lines \n]\n
    close $fh
}

# vref_dac gives 0.55 VDDQ plus 0.01 VDDQ a code
proc padlevels::vref_fraction {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {error "vref_fraction: no code '$code'"}
    return [expr {0.55 + 0.01 * $code}]
}

# Vref code nearest the middle of the receive levels; returns the code and both levels
proc padlevels::vref_code {dir vdd} {
    set path [file join $dir levels.log]
    if {![file readable $path]} {error "cannot read $path"}
    set fh [open $path]
    set log [read $fh]
    close $fh
    foreach name {low high} {
        if {![regexp "level_$name = (\\S+)" $log -> value] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "no level_$name in $path"
        }
        set $name $value
    }
    if {$high - $low < 0.2 * $vdd} {error "pad levels $low and $high V barely differ"}
    set code [expr {round((($low + $high) / 2 / $vdd - 0.55) / 0.01)}]
    if {$code < 0 || $code > 31} {error "pad levels $low and $high V put Vref outside the DAC"}
    return [list $code $low $high]
}
