package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded model 1.0 [list source [file join $dir model.tcl]]
