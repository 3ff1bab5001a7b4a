#!/usr/bin/env tclsh
# usage: tclsh bench/review/results.tcl ?-command TEXT? ?-out FILE? LOG...
# Each LOG is build/review/CORNER/DECK.log, written by the Makefile's review
# rules beside DECK.log.time; a deck that failed leaves DECK.log.fail instead.
# Sections of decks and corners not named keep their earlier text, so the
# typical and the corner runs can update one file. Exits 1 when a named deck
# failed or left no log, after writing the file.

namespace eval review {
    variable title "figures printed by the short decks of the design review, one section a deck and corner"
    variable corners {tt ss ff}
}

proc review::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figure lines as the decks print them, one name and one value
proc review::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

# elapsed, user and system seconds and peak kB, from the last line of /usr/bin/time -f '%e %U %S %M'
proc review::cost {text} {
    set last [lindex [split [string trim $text] \n] end]
    if {[llength $last] != 4} {error "unreadable time record '$last'"}
    foreach value $last {
        if {![string is double -strict $value]} {error "unreadable time record '$last'"}
    }
    lassign $last wall user system memory
    return [format "%.1f CPU-s (user and system), %.1f s wall, %.0f MB peak" \
        [expr {$user + $system}] $wall [expr {$memory / 1024.0}]]
}

# the deck's own message, else its last line
proc review::reason {text} {
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(command|commit): } $line]} continue
        set line
    }]
    set status [lindex $lines end]
    set body [lrange $lines 0 end-1]
    if {![regexp {^exit status \d+$} $status]} {
        set status "no exit status"
        set body $lines
    }
    set message ""
    foreach line $body {
        if {[regexp {^[a-z_0-9]+(\.tcl)?: } $line] || [regexp -nocase {^error\M} $line]} {
            set message $line
        }
    }
    if {$message eq ""} {set message [lindex $body end]}
    if {$message eq ""} {set message "no output"}
    return "$message ($status)"
}

# deck and corner from build/review/CORNER/DECK.log
proc review::key {log} {
    variable corners
    set corner [file tail [file dirname $log]]
    if {$corner ni $corners || [file extension $log] ne ".log"} {
        error "not a review log path: $log"
    }
    return [list [file rootname [file tail $log]] $corner]
}

proc review::section {log stamp} {
    lassign [review::key $log] deck corner
    lassign $stamp commit command
    set lines [list "\[$deck $corner\]"]
    if {[file exists $log]} {
        set text [review::slurp $log]
        set when [file mtime $log]
        set status passed
    } elseif {[file exists $log.fail]} {
        set text [review::slurp $log.fail]
        set when [file mtime $log.fail]
        set status "failed: [review::reason $text]"
    } else {
        set text ""
        set when [clock seconds]
        set status "failed: no log, the deck did not run"
    }
    if {[regexp {^command: ([^\n]+)} $text -> deck_command]} {append command " ($deck_command)"}
    regexp {\ncommit: ([^\n]+)} $text -> commit
    set pairs [review::figures $text]
    if {$status eq "passed" && ![llength $pairs]} {set status "failed: no figures printed"}
    lappend lines "date: [clock format $when -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    lappend lines "commit: $commit"
    lappend lines "command: $command"
    if {![file exists $log.time]} {
        set cost "not recorded"
    } elseif {[catch {review::cost [review::slurp $log.time]} cost]} {
        set cost "not recorded, $cost"
    }
    if {$status eq "passed" && [string match "not recorded*" $cost]} {set status "failed: cost $cost"}
    lappend lines "status: $status" "cost: $cost"
    foreach {name value} $pairs {lappend lines "$name = $value"}
    return [list [expr {$status eq "passed"}] [join $lines \n]]
}

# sections of an earlier file by their bracketed title
proc review::sections {text} {
    set result [dict create]
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^\[([a-z_0-9]+) ([a-z]+)\]$} $line -> deck corner]} {
            set title [list $deck $corner]
            dict set result $title $line
        } elseif {$title ne "" && $line ne ""} {
            dict append result $title \n$line
        }
    }
    return $result
}

proc review::order {a b} {
    variable corners
    set byname [string compare [lindex $a 0] [lindex $b 0]]
    if {$byname != 0} {return $byname}
    return [expr {[lsearch $corners [lindex $a 1]] - [lsearch $corners [lindex $b 1]]}]
}

proc review::write {out logs stamp} {
    variable title
    set kept [dict create]
    if {[file exists $out]} {set kept [review::sections [review::slurp $out]]}
    set failed {}
    foreach log $logs {
        lassign [review::section $log $stamp] ok text
        dict set kept [review::key $log] $text
        if {!$ok} {lappend failed [join [review::key $log]]}
    }
    set lines [list $title \
        "generated by bench/review/results.tcl from the decks' logs in build/review; do not edit" \
        "source: schematic netlists, no block extracted" ""]
    foreach key [lsort -command review::order [dict keys $kept]] {
        lappend lines [dict get $kept $key] ""
    }
    file mkdir [file dirname $out]
    set temporary $out.new
    set channel [open $temporary w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    file rename -force $temporary $out
    return $failed
}

proc review::main {argv} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set command "make review"
    set out [file join $root doc results review.txt]
    while {[string match -* [lindex $argv 0]]} {
        if {[llength $argv] < 2} {
            puts stderr "results: [lindex $argv 0] needs a value"
            exit 2
        }
        switch -- [lindex $argv 0] {
            -command {set command [lindex $argv 1]}
            -out {set out [lindex $argv 1]}
            default {
                puts stderr "results: unknown option [lindex $argv 0]"
                exit 2
            }
        }
        set argv [lrange $argv 2 end]
    }
    if {![llength $argv]} {
        puts stderr "results: no review logs named"
        exit 2
    }
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        puts stderr "results: no commit: $commit"
        exit 1
    }
    if {[catch {exec git -C $root diff --quiet HEAD -- Makefile bench spice xschem}]} {
        append commit " with uncommitted changes"
    }
    if {[catch {review::write $out $argv [list $commit $command]} failed]} {
        puts stderr "results: $failed"
        exit 1
    }
    puts "results: [llength $argv] sections written to $out"
    if {[llength $failed]} {
        puts stderr "results: failed decks: [join $failed {, }]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    review::main $argv
}
