#!/usr/bin/env tclsh
# the same sections as signoff's own header, so that short decks run outside
# signoff see the models that the benches see

# the three signed-off corners, then the crossings that the supply and
# temperature ranges allow, run outside CI by make crossed
set corners {
    tt           {process tt vdd 1.80 temp 25  res nom  cap nom}
    ss           {process ss vdd 1.71 temp 105 res high cap high}
    ff           {process ff vdd 1.89 temp -40 res low  cap low}
    ss_cold      {process ss vdd 1.71 temp -40 res high cap high}
    ff_hot_low   {process ff vdd 1.71 temp 105 res low  cap low}
    ss_rc_low    {process ss vdd 1.71 temp 105 res low  cap low}
    ff_rc_high   {process ff vdd 1.89 temp -40 res high cap high}
}

set name [lindex $argv 0]
if {![dict exists $corners $name]} {
    puts stderr "corner.tcl: unknown corner '$name' ([join [dict keys $corners] {, }])"
    exit 2
}
set corner [dict get $corners $name]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set process [dict get $corner process]
set res [dict get $corner res]
set cap [dict get $corner cap]
set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]

puts "* $name"
foreach p {MC_MM_SWITCH MC_PR_SWITCH} {puts ".param $p=0"}
foreach p {corner_factor process_mc_factor mismatch_factor} {puts ".param $p=1"}
foreach f [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice] {
    puts ".include $kit/$f"
}
puts ".temp [dict get $corner temp]"
puts ".param vdd=[dict get $corner vdd]"
