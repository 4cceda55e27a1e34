# Whole 6-to-64 row decoder

namespace eval emprow {
    # Loads that a sizes file of sizing/rowdec6.tcl is written for
    variable loads {wl32}
}

proc emprow::rowdec_name {} {
    return emprow_rowdec6
}

# Sizes file of a load: sizing/rowdec6_LOAD.tcl
proc emprow::load_sizes {command load} {
    variable loads
    variable home
    if {$load ni $loads} {
        error "$command: unknown load \"$load\", expected [join $loads {, }]"
    }
    return [file normalize [file join $home .. .. sizing rowdec6_$load.tcl]]
}

# Ports in the schematic's order
proc emprow::rowdec_ports {} {
    set ports {}
    foreach prefix {a a_b} {
        for {set bit 0} {$bit < 6} {incr bit} { lappend ports $prefix$bit }
    }
    lappend ports en
    for {set row 0} {$row < 64} {incr row} { lappend ports wl$row }
    lappend ports vdd vss
    return $ports
}

# Column from the foot up: a filter half, rows 0 to 31, both predecoders, the
# en buffer, rows 32 to 63 and a mirrored filter half, inside a guard ring
proc emprow::rowdec {args} {
    set command emprow::rowdec
    set values [options $command {-bits {} -load {} -sizes -} $args]
    set bits [dict get $values -bits]
    if {$bits ne "6"} {
        error "$command: -bits must be 6, not \"$bits\""
    }
    set sizes [dict get $values -sizes]
    if {$sizes eq "-"} {
        set sizes [load_sizes $command [dict get $values -load]]
    } else {
        load_sizes $command [dict get $values -load]
    }
    read_sizes $command $sizes
    set filter [filter_half_arguments $command]
    set name [rowdec_name]
    return [fresh_cell $name {
        set blocks [list \
            [rows -first 0 -count 32 -sizes $sizes] \
            [predec -bits 3 -group low -sizes $sizes] \
            [predec -bits 3 -group high -sizes $sizes] \
            [enbuf -sizes $sizes] \
            [rows -first 32 -count 32 -sizes $sizes]]

        # Draw the filter halves at the column's own width, which the sizes set
        set width [lindex [cell_box [lindex $blocks 0]] 2]
        set half [filter {*}[dict merge $filter [list -width $width]]]
        cellname create $name
        load $name
        draw_rowdec $command $blocks $half [dict get [read_sizes $command $sizes] space]
    }]
}

# Top-level labels of a cell, moved up by y or mirrored about the line y
proc emprow::placed_labels {command cell y {mirrored 0}} {
    load $cell
    set placed {}
    foreach entry [labels $command $cell] {
        lassign $entry text layer x0 y0 x1 y1
        if {$mirrored} {
            lappend placed [list $text $layer $x0 [expr {$y - $y1}] $x1 [expr {$y - $y0}]]
        } else {
            lappend placed [list $text $layer $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]]
        }
    }
    return $placed
}

proc emprow::cell_box {cell} {
    load $cell
    return [property FIXED_BBOX]
}

# Ports that the decoder takes from a block: the address pins from the
# predecoders, en from its buffer, the wordlines from the rows, vdd from the
# filter halves, and vss where a rail meets the right edge
proc emprow::block_ports {block labels width} {
    set kept {}
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1
        switch -glob -- $block,$text {
            emprow_predec3_*,a* - emprow_enbuf,en - emprow_rows*,wl* - emprow_filter_*,vdd {
                lappend kept $entry
            }
            *,vss {
                if {$x1 >= $width - 1e-6} { lappend kept $entry }
            }
        }
    }
    return $kept
}

proc emprow::draw_rowdec {command blocks half space} {
    variable tracks
    variable track_width
    set name [rowdec_name]
    lassign [cell_box $half] - - width filter_height

    # Stack the blocks, the lower filter half below them and the upper one mirrored above
    set labels [block_ports $half [placed_labels $command $half [expr {-$filter_height}]] $width]
    set spans {}
    set y 0
    set left 0
    foreach block $blocks {
        lassign [cell_box $block] x0 - x1 height
        if {abs($x1 - $width) > 1e-6} {
            error "$command: $block is [format %.3f $x1] um wide, the filter half $width um"
        }
        set left [expr {min($left, $x0)}]
        lappend labels {*}[block_ports $block [placed_labels $command $block $y] $width]
        lappend spans $block $y [expr {$y + $height}]
        set y [expr {$y + $height}]
    }
    set column_top $y
    lappend labels {*}[block_ports $half [placed_labels $command $half [expr {$column_top + $filter_height}] 1] $width]

    load $name
    getcell $half child 0 0 parent 0um [um [expr {-$filter_height}]]
    foreach {block low high} $spans {
        getcell $block child 0 0 parent 0um [um $low]
    }
    getcell $half v child 0 0 parent 0um [um [expr {$column_top + $filter_height}]]

    # Carry the line field's tracks that a front block leaves out across it
    set step [expr {$track_width + $space}]
    foreach {block low high} $spans {
        set own {}
        foreach entry [placed_labels $command $block 0] {
            set text [lindex $entry 0]
            if {$text eq "en_line"} { set text en }
            if {$text in $tracks && [lindex $entry 1] eq "metal2"} { lappend own $text }
        }
        load $name
        foreach line $tracks {
            if {$line in $own} { continue }
            set x [expr {[lsearch -exact $tracks $line] * $step}]
            rect metal2 $x $low [expr {$x + $track_width}] $high
        }
    }

    # Label every port on its block's pin, and tie the vss rails on the right edge to the ring
    load $name
    set ports [rowdec_ports]
    set rails {}
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1
        label_port $text $layer $x0 $y0 $x1 $y1 [expr {[lsearch -exact $ports $text] + 1}]
        if {$text eq "vss"} {
            lappend rails [list right $x0 $y0 $x1 $y1]
        }
    }
    foreach port $ports {
        if {[lsearch -exact -index 0 $labels $port] < 0} {
            error "$command: no block carries the pin $port"
        }
    }

    # Name the logic's rail vdd_int, a net of the block that is no port
    set rail [lsearch -inline -index 0 [placed_labels $command [lindex $spans 0] 0] vdd]
    if {$rail eq ""} {
        error "$command: [lindex $spans 0] has no vdd rail to name vdd_int"
    }
    load $name
    lassign $rail - layer x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label vdd_int c $layer

    # Close the guard ring around the whole column
    draw_ring [list $left [expr {-$filter_height}] $width [expr {$column_top + $filter_height}]] $rails
    select clear
}
