package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded edges 1.0 [list source [file join $dir edges.tcl]]
package ifneeded deskew_figures 1.0 [list source [file join $dir deskew_figures.tcl]]
