# Row column: track field and slice list

namespace eval emprow {
    variable home [file dirname [file normalize [info script]]]

    # Line field, left to right. Lines of one group that differ in one bit
    # swap on a one-bit address change, so they never sit side by side.
    variable tracks {l0 l3 l5 l6 l1 l2 l4 l7 en h0 h3 h5 h6 h1 h2 h4 h7}
    variable track_width 0.20
    variable track_space 0.63
    variable rows_max 64
}

proc emprow::sizes_file {} {
    variable home
    return [file normalize [file join $home .. .. sizing rowdec6_wl32.tcl]]
}

# Lines of the field in pin order: low group, high group, enable
proc emprow::lines {} {
    set lines {}
    foreach group {l h} {
        for {set line 0} {$line < 8} {incr line} { lappend lines $group$line }
    }
    lappend lines en
    return $lines
}

# Refuse a field where two lines of one group one bit apart are neighbours
proc emprow::check_tracks {command tracks} {
    if {[lsort $tracks] ne [lsort [lines]]} {
        error "$command: the track field must hold l0 to l7, h0 to h7 and en once each, not \"$tracks\""
    }
    foreach left [lrange $tracks 0 end-1] right [lrange $tracks 1 end] {
        if {$left eq "en" || $right eq "en"} { continue }
        if {[string index $left 0] ne [string index $right 0]} { continue }
        set bits [expr {[string range $left 1 end] ^ [string range $right 1 end]}]
        if {$bits && !($bits & ($bits - 1))} {
            error "$command: tracks $left and $right are neighbours but differ in one bit"
        }
    }
    return $tracks
}

# Lines of row R: low group R mod 8, high group R div 8
proc emprow::row_lines {row} {
    return [dict create a en b h[expr {$row / 8}] c l[expr {$row % 8}]]
}

# Row gate, driver and skew of the wl32 sizing, with its track space
proc emprow::read_sizes {command path} {
    if {![file readable $path]} {
        error "$command: no sizes file $path"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$command: $path cannot be read: $message"
    }
    if {[catch {$reader eval {set rowdec6_wl32}} sizes]} {
        interp delete $reader
        error "$command: $path sets no rowdec6_wl32"
    }
    interp delete $reader
    foreach key {gates row_skew track_space_um low high} {
        if {![dict exists $sizes $key]} {
            error "$command: $path has no $key"
        }
    }
    set gates [dict get $sizes gates]
    set low [dict get $sizes low size]
    set high [dict get $sizes high size]
    if {[llength $gates] != 5 || [lindex $gates 3] ne "nand3" || [llength $low] != 5 || [llength $high] != 5} {
        error "$command: $path does not size a five-stage path with a NAND3 row gate"
    }

    # One row gate serves both groups, so take the larger of the two sizes
    set gate [expr {max([lindex $low 3], [lindex $high 3])}]
    if {[lindex $low 4] != [lindex $high 4]} {
        error "$command: $path gives the two groups different wordline drivers"
    }
    return [dict create gate [format %g $gate] driver [format %g [lindex $low 4]] \
        skew [format %g [dict get $sizes row_skew]] space [format %g [dict get $sizes track_space_um]]]
}

# Rows of a column from -first and -count, as slice arguments
proc emprow::column_rows {command first count sizes} {
    variable rows_max
    foreach {option value} [list -first $first -count $count] {
        if {![string is integer -strict $value] || $value < 0} {
            error "$command: $option must be a whole number, not \"$value\""
        }
    }
    if {$first % 2} {
        error "$command: -first must be even, because rows come in mirrored pairs, not $first"
    }
    if {$count < 2 || $count % 2} {
        error "$command: -count must be an even number of rows from 2, not $count"
    }
    if {$first + $count > $rows_max} {
        error "$command: rows $first to [expr {$first + $count - 1}] pass the last row, [expr {$rows_max - 1}]"
    }
    set rows {}
    for {set row $first} {$row < $first + $count} {incr row} {
        lappend rows [dict create row $row mirrored [expr {$row % 2}] lines [row_lines $row] \
            gate [dict get $sizes gate] driver [dict get $sizes driver] skew [dict get $sizes skew]]
    }
    return $rows
}

proc emprow::column_name {first count} {
    if {$first == 0} {
        return emprow_rows$count
    }
    return emprow_rows${count}_from$first
}
