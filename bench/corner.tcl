#!/usr/bin/env tclsh
# the same sections as signoff's own header, so that short decks run outside
# signoff see the models that the benches see

set corners {
    tt {process tt vdd 1.80 temp 25  rescap res_typical__cap_typical}
    ss {process ss vdd 1.71 temp 105 rescap res_high__cap_high}
    ff {process ff vdd 1.89 temp -40 rescap res_low__cap_low}
}

set name [lindex $argv 0]
if {![dict exists $corners $name]} {
    puts stderr "corner.tcl: unknown corner '$name' (tt, ss or ff)"
    exit 2
}
set corner [dict get $corners $name]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set process [dict get $corner process]

puts "* $name"
foreach p {MC_MM_SWITCH MC_PR_SWITCH} {puts ".param $p=0"}
foreach p {corner_factor process_mc_factor mismatch_factor} {puts ".param $p=1"}
foreach f [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_nom.spice \
        continuous/parameters_cap_nom.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/[dict get $corner rescap].spice \
        rescap/[dict get $corner rescap]__lin.spice] {
    puts ".include $kit/$f"
}
puts ".temp [dict get $corner temp]"
puts ".param vdd=[dict get $corner vdd]"
