# Metal2 wire capacitance

# Take the corner and the output root from the environment, because Magic keeps argv for itself
set corner tt
if {[info exists env(EMPROW_CORNER)]} {
    set corner $env(EMPROW_CORNER)
}
set root build/char
if {[info exists env(EMPROW_CHAR)]} {
    set root $env(EMPROW_CHAR)
}
set track_space ""
if {[info exists env(EMPROW_TRACK_SPACE)]} {
    set track_space $env(EMPROW_TRACK_SPACE)
}

# Lengths of the two copies of each structure, and the gap between structures.
# The gap is kept well beyond the extraction's 8 um side halo, so that no
# structure couples to or shields another.
set lengths {20 40}
set gap 30.0

# Draw one group of parallel Metal2 lines at x = 0, bottom edge at y, and
# label each line at its left end
proc wire_group {prefix y count length {space ""}} {
    set width [emprow::rule M2.a]
    if {$space eq ""} {
        set space [emprow::rule M2.b]
    }
    set pitch [expr {$width + $space}]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set y0 [expr {$y + $index * $pitch}]
        set y1 [expr {$y0 + $width}]
        emprow::rect metal2 0 $y0 $length $y1
        box values 0um [emprow::um $y0] 0um [emprow::um $y1]
        set name ${prefix}_$index
        label $name w metal2
        lappend names $name
    }
    return $names
}

# Read node capacitances to substrate and coupling capacitances, in aF
proc read_ext {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set style ""
    set scale ""
    set ground {}
    set couple {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            style {
                set style [lindex $line 1]
            }
            scale {
                set scale [lindex $line 2]
            }
            node {
                dict set ground [lindex $line 1] [lindex $line 3]
            }
            cap {
                set pair [lsort [lrange $line 1 2]]
                set value [lindex $line 3]
                if {[dict exists $couple $pair]} {
                    set value [expr {$value + [dict get $couple $pair]}]
                }
                dict set couple $pair $value
            }
        }
    }
    if {$scale eq ""} {
        error "$path has no scale line"
    }
    dict for {name value} $ground {
        dict set ground $name [expr {$value * $scale}]
    }
    dict for {pair value} $couple {
        dict set couple $pair [expr {$value * $scale}]
    }
    return [list style $style ground $ground couple $couple]
}

proc ground_of {extracted name} {
    if {![dict exists $extracted ground $name]} {
        error "extraction has no node $name, the lines may have merged"
    }
    return [dict get $extracted ground $name]
}

proc couple_of {extracted first second} {
    set pair [lsort [list $first $second]]
    if {![dict exists $extracted couple $pair]} {
        error "extraction has no coupling between $first and $second"
    }
    return [dict get $extracted couple $pair]
}

# Magic exits 0 after a script error, so every failure must call exit itself
if {[catch {
    package require emprow
    source [file join [file dirname [file normalize [info script]]] common.tcl]
    set style [char::corner $corner extract]
    set folder [file normalize [file join $root wire-$corner]]
    file mkdir $folder
    cd $folder
    puts "wire: $corner corner, extract style $style, output in $folder"
    if {![string is double -strict $track_space] || $track_space < [emprow::rule M2.b]} {
        error "EMPROW_TRACK_SPACE must give the track space in um, at least [emprow::rule M2.b], got \"$track_space\""
    }

    # Draw a lone line, a three-line bus at the minimum space and one at the
    # track space, at each length
    set cell emprow_wire_m2
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    set y 0.0
    foreach length $lengths {
        wire_group lone$length $y 1 $length
        set y [expr {$y + $gap}]
        wire_group bus$length $y 3 $length
        set y [expr {$y + $gap}]
        wire_group track$length $y 3 $length $track_space
        set y [expr {$y + $gap}]
    }

    # Extract with the corner's style
    extract style $style
    extract all
    set extracted [read_ext $cell.ext]
    if {[dict get $extracted style] ne $style} {
        error "Magic extracted with style [dict get $extracted style], not $style"
    }

    # Take differences between the lengths to cancel the line ends
    lassign $lengths short long
    set span [expr {double($long - $short)}]
    set lone [expr {[ground_of $extracted lone${long}_0] - [ground_of $extracted lone${short}_0]}]
    set left [expr {[couple_of $extracted bus${long}_0 bus${long}_1] - [couple_of $extracted bus${short}_0 bus${short}_1]}]
    set right [expr {[couple_of $extracted bus${long}_1 bus${long}_2] - [couple_of $extracted bus${short}_1 bus${short}_2]}]
    set centre [expr {[ground_of $extracted bus${long}_1] - [ground_of $extracted bus${short}_1]}]
    set track_left [expr {[couple_of $extracted track${long}_0 track${long}_1] - [couple_of $extracted track${short}_0 track${short}_1]}]
    set track_right [expr {[couple_of $extracted track${long}_1 track${long}_2] - [couple_of $extracted track${short}_1 track${short}_2]}]
    set track_centre [expr {[ground_of $extracted track${long}_1] - [ground_of $extracted track${short}_1]}]

    # Convert aF per um to fF per um
    set figures [dict create \
        m2_isolated_ff_per_um [expr {$lone / $span / 1000.0}] \
        m2_bus_ff_per_um [expr {($centre + $left + $right) / $span / 1000.0}] \
        m2_couple_ff_per_um [expr {($left + $right) / 2.0 / $span / 1000.0}] \
        m2_track_space_um $track_space \
        m2_track_bus_ff_per_um [expr {($track_centre + $track_left + $track_right) / $span / 1000.0}] \
        m2_track_couple_ff_per_um [expr {($track_left + $track_right) / 2.0 / $span / 1000.0}]]
    dict for {name value} $figures {
        if {$value <= 0} {
            error "$name came out as $value"
        }
        puts [format "wire: %s %.6f" $name $value]
    }
    set handle [open [file join $folder figures.txt] w]
    dict for {name value} $figures {
        puts $handle [format "%s %.6f" $name $value]
    }
    close $handle
    puts "wire: wrote [file join $folder figures.txt]"
} message]} {
    puts stderr "wire: $message"
    exit 1
}
quit -noprompt
