# Print the names of the listed cells

set home [file dirname [file normalize [info script]]]
source [file join $home emprow rules.tcl]
source [file join $home emprow fold.tcl]
source [file join $home cells.tcl]

foreach entry $emprow_cells {
    puts [dict get [emprow::describe [lindex $entry 0] [lrange $entry 1 end]] name]
}
