# Print the names of the listed cells

set home [file dirname [file normalize [info script]]]
source [file join $home emprow rules.tcl]
source [file join $home emprow fold.tcl]
source [file join $home emprow column.tcl]
source [file join $home cells.tcl]

# Print the blocks instead when asked
if {[lindex $argv 0] eq "blocks"} {
    foreach entry $emprow_blocks {
        set values [dict create {*}[lrange $entry 1 end]]
        puts [emprow::column_name [dict get $values -first] [dict get $values -count]]
    }
    exit
}

foreach entry $emprow_cells {
    puts [dict get [emprow::describe [lindex $entry 0] [lrange $entry 1 end]] name]
}
