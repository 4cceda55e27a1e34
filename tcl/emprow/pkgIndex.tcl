package ifneeded emprow 0.1 [list source [file join $dir emprow.tcl]]
