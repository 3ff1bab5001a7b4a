#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
source [file join $root tb verilate.tcl]

set work [file join $root build test_twin]
file delete -force [file join $work cases]
file mkdir [file join $work cases]
set binary [verilate_bench $root $work]
set good [file join $root tests cases twin_tt]

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# a copy of the tt tables with one file changed by SCRIPT (applied to its lines)
proc variant {name file script} {
    global good work
    set folder [file join $work cases $name]
    file copy $good $folder
    set path [file join $folder $file]
    set lines [split [string trimright [slurp $path] \n] \n]
    set lines [apply [list lines $script] $lines]
    if {$lines eq "delete"} {
        file delete $path
    } else {
        set fd [open $path w]
        puts $fd [join $lines \n]
        close $fd
    }
    return $folder
}

proc run {folder {case train}} {
    global binary
    set code [catch {exec $binary +tables=$folder +case=$case 2>@1} output]
    return [list $code $output]
}

proc refused {name folder pattern} {
    lassign [run $folder] code output
    report $name [expr {$code != 0 && [string match $pattern $output]}] \
        "expected a failure matching '$pattern', got code $code: [string range $output 0 300]"
}

# good tables give codes
lassign [run $good] code output
report good_tables [expr {$code == 0 && [regexp -line {^pu_code = [0-9]+$} $output]}] $output

refused missing_params [variant missing_params params.txt {return delete}] "*cannot open*params.txt*"
refused missing_legs [variant missing_legs legs.txt {return delete}] "*cannot open*legs.txt*"
refused missing_delay [variant missing_delay delay.txt {return delete}] "*cannot open*delay.txt*"

# the impedance bench's ZQ-only run has no delay table
lassign [run [variant zq_only delay.txt {return delete}] zq] code output
report zq_without_delay [expr {$code == 0 && [string match "*pu_code = *" $output]}] \
    "expected codes from a ZQ-only run without delay.txt, got code $code: [string range $output 0 300]"
refused short_legs [variant short_legs legs.txt {lrange $lines 0 end-1}] "*legs.txt ends at code 31*"
refused short_delay [variant short_delay delay.txt {lrange $lines 0 end-64}] "*delay.txt ends at record 192*"
refused long_legs [variant long_legs legs.txt {concat $lines [list [lindex $lines end]]}] "*more than 32*"
refused garbled_legs [variant garbled_legs legs.txt {lreplace $lines 10 10 "8 abc 240"}] "*cannot parse*"
refused swapped_legs [variant swapped_legs legs.txt {
    set a [lindex $lines 5]
    lreplace $lines 5 6 [lindex $lines 6] $a
}] "*cannot parse*as code 3*"
refused garbled_delay [variant garbled_delay delay.txt {lreplace $lines 40 40 "0 38"}] "*cannot parse*"
refused garbled_params [variant garbled_params params.txt {lreplace $lines 4 4 "rzq_ohm"}] "*cannot parse*"
refused no_seed [variant no_seed params.txt {lsearch -all -inline -not -glob $lines "seed *"}] "*no seed*"
refused no_skew [variant no_skew params.txt {lsearch -all -inline -not -glob $lines "skew_ps_6 *"}] "*skew_ps_4 to skew_ps_7*"
# legs with the half-step columns of the impedance bench
proc codes {folder} {
    lassign [run $folder zq] code output
    if {$code != 0 || ![regexp -line {^pu_code = ([0-9]+)$} $output -> pu]
        || ![regexp -line {^pd_code = ([0-9]+)$} $output -> pd]} {
        return [list fail [string range $output 0 300]]
    }
    return [list $pu $pd]
}

# half columns from the legs: conductance average, the leg itself or the next leg
proc half_value {rule value next} {
    switch -- $rule {
        average {return [expr {2.0 * $value * $next / ($value + $next)}]}
        own {return $value}
        next {return $next}
    }
}

proc half_columns {lines {up_rule average} {down_rule average}} {
    set rows {}
    foreach line $lines {
        if {[string match "#*" $line]} continue
        lappend rows $line
    }
    set out {}
    for {set code 0} {$code < 32} {incr code} {
        lassign [lindex $rows $code] index up down
        lassign [lindex $rows [expr {min($code + 1, 31)}]] - up_next down_next
        lappend out [format "%d %s %s %.4f %.4f" $index $up $down \
            [half_value $up_rule $up $up_next] [half_value $down_rule $down $down_next]]
    }
    return $out
}

# a half step as weak as the code itself rounds up, one as strong as the next
# code rounds down, on each loop alone
set plain [codes $good]
set average [codes [variant half_average legs.txt {half_columns $lines}]]
same half_average_codes $average $plain
set pu_own [codes [variant half_pu_own legs.txt {half_columns $lines own average}]]
set pu_next [codes [variant half_pu_next legs.txt {half_columns $lines next average}]]
report half_pu_rounds [expr {[lindex $pu_own 0] ne "fail" && [lindex $pu_next 0] ne "fail"
    && [lindex $pu_own 0] == [lindex $pu_next 0] + 1}] "pull-up half at its code gave $pu_own, at the next code $pu_next"
set pd_own [codes [variant half_pd_own legs.txt {half_columns $lines average own}]]
set pd_next [codes [variant half_pd_next legs.txt {half_columns $lines average next}]]
report half_pd_rounds [expr {[lindex $pd_own 0] ne "fail" && [lindex $pd_next 0] ne "fail"
    && [lindex $pd_own 0] == [lindex $pd_next 0] && [lindex $pd_own 1] == [lindex $pd_next 1] + 1}] \
    "pull-down half at its code gave $pd_own, at the next code $pd_next"

refused mixed_columns [variant mixed_columns legs.txt {
    set lines [half_columns $lines average]
    lreplace $lines 10 10 [join [lrange [lindex $lines 10] 0 2]]
}] "*code 10 has 3 columns, code 0 has 5*"
refused four_columns [variant four_columns legs.txt {
    lmap line [half_columns $lines average] {join [lrange $line 0 3]}
}] "*cannot parse*as code 0*"
refused six_columns [variant six_columns legs.txt {
    lmap line [half_columns $lines average] {concat $line 240}
}] "*cannot parse*as code 0*"
refused garbled_half [variant garbled_half legs.txt {
    set lines [half_columns $lines average]
    lreplace $lines 7 7 "7 300.0 290.0 2x5 280.0"
}] "*cannot parse*as code 7*"

refused wrong_ui [variant wrong_ui params.txt {
    lmap line $lines {expr {[string match "ui_ps *" $line] ? "ui_ps 400" : $line}}
}] "*ui_ps 400.0*"

summary
