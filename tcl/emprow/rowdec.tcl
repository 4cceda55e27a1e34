# Whole 6-to-64 row decoder

namespace eval emprow {
    # Loads that a sizes file of sizing/rowdec6.tcl is written for
    variable loads {wl32}

    # Gap under each front block for its supply straps, the space between the
    # blocks and the line field, and the width of the vss strap
    variable front_gap 1.6
    variable front_margin 1.0
    variable strap_width 0.3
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

# Column from the foot up: a filter half, rows 0 to 31, a span that carries the
# line field and the rails to rows 32 to 63 and a mirrored filter half, inside
# a guard ring. Both predecoders and the en buffer stand in the span, left of
# the line field, one above the other.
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
    set column [read_sizes $command $sizes]
    set filter [filter_half_arguments $command]
    set name [rowdec_name]
    return [fresh_cell $name {
        set lower [rows -first 0 -count 32 -sizes $sizes]
        set front [list \
            [predec -bits 3 -group low -sizes $sizes] \
            [predec -bits 3 -group high -sizes $sizes] \
            [enbuf -sizes $sizes]]
        set upper [rows -first 32 -count 32 -sizes $sizes]

        # Draw the filter halves at the column's own width, which the sizes set
        set width [lindex [cell_box $lower] 2]
        set half [filter {*}[dict merge $filter [list -width $width]]]
        set frame [slice_frame $command [slice_values $command [slice_arguments $column]]]
        cellname create $name
        load $name
        draw_rowdec $command $lower $front $upper $half $frame
    }]
}

# Top-level labels of a cell, moved by x and y or mirrored about the line y
proc emprow::placed_labels {command cell y {mirrored 0} {x 0}} {
    load $cell
    set placed {}
    foreach entry [labels $command $cell] {
        lassign $entry text layer x0 y0 x1 y1
        set x0 [expr {$x + $x0}]
        set x1 [expr {$x + $x1}]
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

proc emprow::draw_rowdec {command lower front upper half frame} {
    variable tracks
    variable track_width
    variable front_gap
    variable front_margin
    set name [rowdec_name]
    lassign [cell_box $half] - - width filter_height

    # Lower filter half and rows 0 to 31
    set labels [block_ports $half [placed_labels $command $half [expr {-$filter_height}]] $width]
    lassign [cell_box $lower] - - lower_width lower_height
    if {abs($lower_width - $width) > 1e-6} {
        error "$command: $lower is [format %.3f $lower_width] um wide, the filter half $width um"
    }
    lappend labels {*}[block_ports $lower [placed_labels $command $lower 0] $width]

    # Front blocks left of the line field, each above a gap for its supply straps
    set span_bottom $lower_height
    set y $span_bottom
    set left 0
    set placed {}
    foreach block $front {
        lassign [cell_box $block] - - block_width block_height
        set x [snap [expr {-$front_margin - $block_width}]]
        set y [snap [expr {$y + $front_gap}]]
        set block_labels [placed_labels $command $block $y 0 $x]
        lappend placed $block $x $y $block_labels
        lappend labels {*}[block_ports $block $block_labels $width]
        set left [expr {min($left, $x)}]
        set y [expr {$y + $block_height}]
    }
    set span_top [snap [expr {$y + $front_gap}]]
    lappend labels {*}[block_ports $upper [placed_labels $command $upper $span_top] $width]
    lassign [cell_box $upper] - - - upper_height
    set column_top [expr {$span_top + $upper_height}]
    lappend labels {*}[block_ports $half [placed_labels $command $half [expr {$column_top + $filter_height}] 1] $width]

    load $name
    getcell $half child 0 0 parent 0um [um [expr {-$filter_height}]]
    getcell $lower child 0 0 parent 0um 0um
    foreach {block x y -} $placed {
        getcell $block child 0 0 parent [um $x] [um $y]
    }
    getcell $upper child 0 0 parent 0um [um $span_top]
    getcell $half v child 0 0 parent 0um [um [expr {$column_top + $filter_height}]]

    # Carry the line field and the rails of the row column across the span
    dict with frame {}
    set tie $emprow::tie_width
    foreach line $tracks {
        set track [expr {[lsearch -exact $tracks $line] * $step}]
        rect metal2 $track $span_bottom [expr {$track + $track_width}] $span_top
    }
    foreach {x0 x1} [list $gate_x [expr {$gate_x + $tie}] $driver_x [expr {$driver_x + $rail}] [expr {$right - $tie}] $right] {
        rect metal1 $x0 $span_bottom $x1 $span_top
    }

    # Feed each front block from the column's rails and take its lines to their tracks
    foreach {block - y block_labels} $placed {
        front_feed $command $block $block_labels $y $frame
    }

    # Label every port on its block's pin, and tie the vss rails on the right edge to the ring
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
    set rail_label [lsearch -inline -index 0 [placed_labels $command $lower 0] vdd]
    if {$rail_label eq ""} {
        error "$command: $lower has no vdd rail to name vdd_int"
    }
    load $name
    lassign $rail_label - layer x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label vdd_int c $layer

    # Close the guard ring around the whole column
    draw_ring [list $left [expr {-$filter_height}] $width [expr {$column_top + $filter_height}]] $rails
    select clear
}

# Supply straps under a front block placed at y with the given labels, and a
# Metal4 run from each of its outputs at the right edge to its track. The block's right vss
# rail meets the column's gate vss rail on Metal1 along the block's foot, and
# its shared vdd rail meets the column's vdd rail on Metal3 lower in the gap.
proc emprow::front_feed {command block labels y frame} {
    variable tracks
    variable via
    variable via_cap
    variable landing
    variable strap_width
    variable front_gap
    dict with frame {}
    set tie $emprow::tie_width
    set name [rowdec_name]
    load $name

    # vss: the block's right rail along its foot to the column's gate rail
    set rails [lsearch -all -inline -index 0 $labels vss]
    set outer [lindex [lsort -real -index 4 $rails] end]
    lassign $outer - - rail_x0
    rect metal1 $rail_x0 [expr {$y - $strap_width}] [expr {$gate_x + $tie}] $y

    # vdd: the shared rail down into the gap, up to Metal3 and across to the column's vdd rail
    lassign [lsearch -inline -index 0 $labels vdd] - - vdd_x0 - vdd_x1
    set cut_y [snap [expr {$y - $front_gap + 2 * $strap_width}]]
    set block_cut [snap [expr {($vdd_x0 + $vdd_x1 - $via) / 2}]]
    set column_cut [snap [expr {$driver_x + ($rail - $via) / 2}]]
    rect metal1 $vdd_x0 [expr {$cut_y - 0.05}] $vdd_x1 $y
    foreach cut [list $block_cut $column_cut] {
        via1 $cut $cut_y
        via2 $cut $cut_y
        set start [snap [expr {$cut + $via / 2 - $landing / 2}]]
        rect metal2 $start $cut_y [expr {$start + $landing}] [expr {$cut_y + $via}]
    }
    rect metal3 [expr {$block_cut - $via_cap}] $cut_y [expr {$column_cut + $via + $via_cap}] [expr {$cut_y + $via}]

    # Lines: Metal4 from the right edge to the track, then down through Via3 and Via2
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1
        if {$layer ne "metal4"} { continue }
        set line [expr {$text eq "en_line" ? "en" : $text}]
        set index [lsearch -exact $tracks $line]
        if {$index < 0} {
            error "$command: $block carries $text on Metal4, which no track takes"
        }
        set track [expr {$index * $step}]
        rect metal4 $x1 $y0 [expr {$track + $via + $via_cap}] $y1
        via3 $track $y0
        rect metal3 [expr {$track - $via_cap}] $y0 [expr {$track - $via_cap + $landing}] $y1
        via2 $track $y0
    }
}
