# prints the CPU time of the ngspice process that runs this script through its
# shell command, because ngspice keeps that figure out of its vectors

proc parent {pid} {
    set f [open /proc/$pid/stat r]
    set stat [read $f]
    close $f
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [list [lindex $rest 1] [lindex $rest 11] [lindex $rest 12]]
}

proc command {pid} {
    set f [open /proc/$pid/comm r]
    set name [string trim [read $f]]
    close $f
    return $name
}

set pid [pid]
while {$pid > 1} {
    lassign [parent $pid] ppid utime stime
    if {[string match ngspice* [command $pid]]} {
        puts [format "cpu_s = %.2f" [expr {($utime + $stime) / 100.0}]]
        exit 0
    }
    set pid $ppid
}
puts stderr "cpu: no ngspice process above this one"
exit 1
