# usage: tclsh bench/stdcells.tcl OUTFILE CELL...
# copies the named sky130_fd_sc_hd subcircuits out of the kit netlist, which is
# too large to include in every deck

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
lassign $argv outfile
set wanted {}
foreach cell [lrange $argv 1 end] {
    lappend wanted sky130_fd_sc_hd__$cell
}
if {$outfile eq "" || [llength $wanted] == 0} {
    puts stderr "usage: tclsh bench/stdcells.tcl OUTFILE CELL..."
    exit 1
}

set in [open $library r]
set found {}
set text ""
set copying 0
while {[gets $in line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $wanted} {
        set copying 1
        lappend found $name
    }
    if {$copying} {
        append text $line\n
        if {[regexp -nocase {^\.ends} $line]} {
            set copying 0
        }
    }
}
close $in

foreach name $wanted {
    if {$name ni $found} {
        puts stderr "stdcells: $name not in $library"
        exit 1
    }
}
file mkdir [file dirname $outfile]
set out [open $outfile w]
puts -nonewline $out $text
close $out
