package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded header 1.0 [list source [file join $dir header.tcl]]
