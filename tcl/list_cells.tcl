# Print the names of the listed cells

set home [file dirname [file normalize [info script]]]
source [file join $home emprow rules.tcl]
source [file join $home emprow fold.tcl]
source [file join $home emprow column.tcl]
source [file join $home emprow filter.tcl]
source [file join $home emprow rowdec.tcl]
source [file join $home cells.tcl]

# Print the blocks, or only those drawn with a guard ring, when asked. The
# decoder draws its own ring.
set mode [lindex $argv 0]
if {$mode in {blocks rings}} {
    foreach entry $emprow_blocks {
        set values [dict create {*}[lrange $entry 1 end]]
        switch -- [lindex $entry 0] {
            rows {
                if {$mode eq "blocks"} {
                    puts [emprow::column_name [dict get $values -first] [dict get $values -count]]
                }
            }
            predec {
                if {$mode eq "blocks"} {
                    puts [emprow::predec_name [dict get $values -group]]
                }
            }
            enbuf {
                if {$mode eq "blocks"} {
                    puts emprow_enbuf
                }
            }
            filter {
                if {$mode eq "blocks"} {
                    puts [dict get [emprow::filter_plan {*}[lrange $entry 1 end]] name]
                }
            }
            rowdec {
                puts [emprow::rowdec_name]
            }
            ring { puts [dict get $values -around]_ring }
            default { error "list_cells: unknown block kind [lindex $entry 0]" }
        }
    }
    exit
}

foreach entry $emprow_cells {
    puts [dict get [emprow::describe [lindex $entry 0] [lrange $entry 1 end]] name]
}
