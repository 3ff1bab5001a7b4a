package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded threshold 1.0 [list source [file join $dir threshold.tcl]]
package ifneeded model 1.0 [list source [file join $dir model.tcl]]
