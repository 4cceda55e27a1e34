package ifneeded emprow 0.1 [list source [file join $dir emprow.tcl]]
package ifneeded emprow::sizing 0.1 [list source [file join $dir sizing.tcl]]
