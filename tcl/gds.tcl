# Write every listed cell to GDS

# Take the output folder from the environment, because Magic keeps argv for itself
set folder build/gds
if {[info exists env(EMPROW_GDS)]} {
    set folder $env(EMPROW_GDS)
}

# Draw each cell and write it before any save, which would rename it.
# Magic exits 0 after a script error, so every failure must call exit itself.
if {[catch {
    package require emprow
    source [file join [file dirname [info script]] cells.tcl]
    file mkdir $folder
    foreach entry [concat $emprow_cells $emprow_blocks] {
        set name [emprow::[lindex $entry 0] {*}[lrange $entry 1 end]]
        set path [file join $folder $name.gds]
        gds write $path
        if {![file exists $path]} {
            error "Magic wrote no $path"
        }
        puts "gds: wrote $name"
    }
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
