# 3-to-8 predecoder

namespace eval emprow {
    # Metal2 and Metal3 reach the kit's least area as a strip of this length
    variable landing 0.72

    # Local tracks stop this far inside the block's first and last rows, so that
    # the tracks of two abutting blocks keep the Metal3 space (M3.b) between them
    variable track_end 0.11
}

proc emprow::via2 {x0 y0} {
    variable via
    rect via2 $x0 $y0 [expr {$x0 + $via}] [expr {$y0 + $via}]
}

proc emprow::via3 {x0 y0} {
    variable via
    rect via3 $x0 $y0 [expr {$x0 + $via}] [expr {$y0 + $via}]
}


# Literal drivers, predecode gates and line drivers of one address group
proc emprow::predec {args} {
    set command emprow::predec
    set values [options $command [list -bits {} -group {} -sizes [sizes_file]] $args]
    set bits [dict get $values -bits]
    if {$bits ne "3"} {
        error "$command: -bits must be 3, not \"$bits\""
    }
    set group [dict get $values -group]
    predec_group $command $group
    set stages [read_stages $command [dict get $values -sizes]]
    set outputs {}
    for {set line 0} {$line < 8} {incr line} {
        set net [dict get [predec_group $command $group] prefix]$line
        dict set outputs $net $net
    }
    set ports [predec_ports $command $group]
    return [front_block $command [predec_name $group] [dict get $values -sizes] \
        [predec_rows $command $group $stages] [predec_literals $command $group] $outputs \
        [lrange $ports 0 5] $ports]
}

# Two-stage en buffer, its output on the en track of the line field
proc emprow::enbuf {args} {
    set command emprow::enbuf
    set values [options $command [list -sizes [sizes_file]] $args]
    set stages [read_stages $command [dict get $values -sizes]]
    return [front_block $command emprow_enbuf [dict get $values -sizes] \
        [enbuf_rows $command $stages] {en} {en_line en} {en} [enbuf_ports]]
}

# Draw a block of rows in the row column's slots, its local tracks, outputs and pins
# as block_plan takes them, and leave no cell behind when it fails
proc emprow::front_block {command name path rows local outputs pins ports} {
    variable tracks
    set sizes [read_sizes $command $path]
    check_tracks $command $tracks
    set slice [slice_arguments $sizes]
    return [fresh_cell $name {
        set frame [slice_frame $command [slice_values $command $slice]]
        set tap [tap_cell $slice]
        set cells [predec_cells $command $frame $rows]
        set plan [block_plan $command $frame $cells $local $outputs $pins]
        set names [block_rows $command $name $frame $plan $rows $cells]
        cellname create $name
        load $name
        draw_block $command $frame $plan $rows $cells $names $tap $ports
    }]
}

# Draw the gate cells of every row and check that each fits its slot
proc emprow::predec_cells {command frame rows} {
    variable shapes
    set slots [list [dict get $shapes([dict get $frame gate]) width] \
        [dict get $shapes([dict get $frame driver]) width]]
    set cells {}
    foreach row $rows {
        set pair {}
        foreach gate $row slot $slots side {left right} {
            if {$gate eq ""} {
                lappend pair {}
                continue
            }
            lassign $gate kind size skew
            if {$kind eq "inv"} {
                set cell [gate_cell inv [list -size $size -taps 0]]
            } else {
                set cell [gate_cell nand [list -inputs 3 -size $size -skew $skew -taps 0]]
            }
            set width [dict get $shapes($cell) width]
            if {$width > $slot + 1e-9} {
                error "$command: $cell is $width um wide, over the $slot um of the row's $side slot"
            }
            lappend pair $cell
        }
        lappend cells $pair
    }
    return $cells
}

# Where a block's nets run: local tracks in Metal3 over the left slot, spread
# from the hop to the left gates' outputs, the line-field track of each output,
# and the pins at the left edge
proc emprow::block_plan {command frame cells local outputs pins} {
    variable shapes
    variable via
    variable via_cap
    dict with frame {}

    # Keep every input hop one Metal2 space short of the left gates' output cuts
    set high {}
    foreach pair $cells {
        set cell [lindex $pair 0]
        set left_x [snap [expr {$driver_x + $rail - [dict get $shapes($cell) width]}]]
        set limit [expr {[out_via $cell $left_x] - 2 * $via_cap - [rule M2.b] - $via}]
        if {$high eq "" || $limit < $high} { set high $limit }
    }

    # Start clear of the Metal3 strips under the returns to the rightmost line tracks,
    # which reach about 0.3 um past the hop. Metal3 keeps the Metal2 space (Mn.b).
    set low [snap [expr {$hop + 0.6}]]
    set count [llength $local]
    set step [expr {$count > 1 ? ($high - $low) / ($count - 1) : 0}]
    if {$count > 1 && $step < $via + [rule M2.b] - 1e-9} {
        error "$command: $count local tracks do not fit between $low and [format %.3f $high] um"
    }
    set places {}
    set index 0
    foreach net $local {
        dict set places $net [snap [expr {$low + $index * $step}]]
        incr index
    }
    return [dict create left 0 local $places outputs $outputs pins $pins]
}

# Draw each row of a block as a cell of its own and return their names
proc emprow::block_rows {command block frame plan rows cells} {
    set names {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach row $rows pair $cells {
        # Odd rows are drawn upside down, so a row's own foot faces the block's top edge
        set edge {}
        if {$index == 0 || ($index == $last && $index % 2)} {
            set edge foot
        } elseif {$index == $last} {
            set edge head
        }
        lappend names [block_row $command ${block}_row$index $frame $plan $row $pair $edge]
        incr index
    }
    return $names
}

# Stack Via2 and Via3 on a Via1 cut, with Metal2 and Metal3 strips long enough for the least area
proc emprow::up_to_metal4 {x y} {
    variable via
    variable via_cap
    variable landing
    via2 $x $y
    via3 $x $y
    rect metal2 [expr {$x - $via_cap}] $y [expr {$x - $via_cap + $landing}] [expr {$y + $via}]
    rect metal3 [expr {$x - $via_cap}] $y [expr {$x - $via_cap + $landing}] [expr {$y + $via}]
}

# One row, drawn upright
proc emprow::block_row {command name frame plan row pair {edge {}}} {
    variable pitch
    variable tracks
    variable track_width
    variable shapes
    variable via
    variable via_cap
    variable landing
    variable track_end
    dict with frame {}
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    cellname create $name
    load $name
    set left [dict get $plan left]
    set local [dict get $plan local]
    set outputs [dict get $plan outputs]
    set tap_width [lindex [dict get $shapes($gate) vss] 2]
    lassign $row left_gate right_gate
    lassign $pair left_cell right_cell

    # Local tracks, short of the block's edge, and the block's own line-field tracks, each a port
    set low [expr {$edge eq "foot" ? $track_end : 0}]
    set high [expr {$edge eq "head" ? $pitch - $track_end : $pitch}]
    set port 1
    dict for {net x} $local {
        rect metal3 $x $low [expr {$x + $track_width}] $high
        label_port $net metal3 $x $low [expr {$x + $track_width}] [expr {$low + $track_width}] $port
        incr port
    }
    dict for {net track} $outputs {
        set x [expr {[lsearch -exact $tracks $track] * $step}]
        rect metal2 $x 0 [expr {$x + $track_width}] $pitch
        label_port $net metal2 $x 0 [expr {$x + $track_width}] $track_width $port
        incr port
    }

    # Left slot: the gate sits against the shared vdd rail, its vss rail widened to the tie
    set left_width [dict get $shapes($left_cell) width]
    set left_x [snap [expr {$driver_x + $rail - $left_width}]]
    getcell $left_cell child 0 0 parent [um $left_x] 0um
    if {$left_x > $gate_x + 1e-9} {
        rect metal1 $gate_x 0 [expr {$left_x + $tap_width}] $pitch
    }

    # Right slot: the gate sits against the right vss rail, its vdd rail widened to the shared one.
    # The row driver's n-well is always drawn, because the pair's well tie needs it on both sides.
    lassign [dict get $shapes($driver) pdiff] well_x0
    set well [expr {[dict get $shapes($driver) width] - $well_x0 + [rule NW.c]}]
    rect nwell $driver_x 0 [expr {$driver_x + $well}] $pitch
    if {$right_cell eq ""} {
        rect metal1 [expr {$right - $tap_width}] 0 $right $pitch
    } else {
        set right_width [dict get $shapes($right_cell) width]
        getcell $right_cell h child 0 0 parent [um $right] 0um
        if {$right - $right_width > $driver_x + 1e-9} {
            rect metal1 $driver_x 0 [expr {$right - $right_width + $rail}] $pitch
        }
    }

    # Left gate inputs: a Metal2 hop to the pad from its local track above, from the
    # pin at the left edge through Metal1 under the line field, or from both
    set inputs [lindex $left_gate 3]
    set names [lrange {a b c} 0 [expr {[llength $inputs] - 1}]]
    foreach input $names net $inputs {
        lassign [dict get $shapes($left_cell) pad $input] x0 y0 x1 y1
        set pad_via [snap [expr {$left_x + ($x0 + $x1 - $via) / 2}]]
        set top [expr {$y1 - 0.005}]
        set bottom [expr {$top - $via}]
        rect metal1 [expr {$pad_via - $via_cap - 0.005}] [expr {$bottom - 0.005}] [expr {$pad_via + $via + $via_cap + 0.005}] $y1
        via1 $pad_via $bottom
        set ends [list $pad_via]
        if {[dict exists $local $net]} {
            set x [dict get $local $net]
            via2 $x $bottom
            lappend ends $x
        }
        if {$net in [dict get $plan pins]} {
            via1 $hop $bottom
            lappend ends $hop
            rect metal1 $left [expr {$bottom - 0.005}] [expr {$hop + $via + $via_cap + 0.005}] [expr {$top + 0.005}]
            if {![dict exists $local $net]} {
                label_port $net metal1 $left [expr {$bottom - 0.005}] [expr {$left + $track_width}] [expr {$top + 0.005}] $port
                incr port
            }
        }
        if {[llength $ends] < 2} {
            error "$command: $net reaches the row neither on a local track nor at a pin"
        }

        # Keep a short hop at the least Metal2 area by growing it to the left
        set far [expr {[tcl::mathfunc::max {*}$ends] + $via + $via_cap}]
        set near [expr {min([tcl::mathfunc::min {*}$ends] - $via_cap, $far - $landing)}]
        rect metal2 $near $bottom $far $top
    }

    # Left gate output: to the right gate's input, or up to Metal4 and back to its local track
    lassign [gate_output $left_cell $left_x] out_via out_bottom out_top
    if {$right_cell eq ""} {
        up_to_metal4 $out_via $out_bottom
        set x [dict get $local [lindex $left_gate 4]]
        via3 $x $out_bottom
        rect metal4 [expr {$x - $via_cap}] $out_bottom [expr {$out_via + $via + $via_cap}] $out_top
    } else {
        set in_via [driver_input $right_cell $right $out_via $out_bottom $out_top]

        # Right gate output: one cut on its NMOS output row, up to Metal4 and back to the line track
        lassign [output_row $right_cell n] x0 y0 x1 y1
        set line_via [snap [expr {$right - $x0 - $via_cap - 0.005 - $via}]]
        set line_bottom [snap [expr {$y0 + 0.005}]]
        set line_top [expr {$line_bottom + $via}]
        set clear [expr {$line_via - $via_cap - ($in_via + $via)}]
        if {$clear < [rule M2.b] - 1e-9} {
            error "$command: $right_cell leaves [format %.3f $clear] um of Metal2 between its input and its output cut, under the [rule M2.b] um of M2.b"
        }
        rect metal1 [expr {$line_via - $via_cap - 0.005}] [expr {$line_bottom - 0.005}] [expr {$line_via + $via + $via_cap + 0.005}] [expr {$line_top + 0.005}]
        via1 $line_via $line_bottom
        up_to_metal4 $line_via $line_bottom
        set line [dict get $outputs [lindex $right_gate 4]]
        set x [expr {[lsearch -exact $tracks $line] * $step}]
        via2 $x $line_bottom
        via3 $x $line_bottom
        rect metal3 [expr {$x - $via_cap}] $line_bottom [expr {$x - $via_cap + $landing}] $line_top
        rect metal4 [expr {$x - $via_cap}] $line_bottom [expr {$line_via + $via + $via_cap}] $line_top
    }
    property FIXED_BBOX [list $left 0 $right $pitch]
    select clear
    return $name
}

# Stack the rows as mirrored pairs with a tap over each pair, and label the pins
proc emprow::draw_block {command frame plan rows cells names tap ports} {
    variable pitch
    variable tracks
    variable track_width
    variable shapes
    dict with frame {}

    set y 0
    set index 0
    foreach name $names {
        if {$index % 2} {
            getcell $name v child 0 0 parent 0um [um [expr {$y + $pitch}]]
        } else {
            getcell $tap child 0 0 parent 0um [um $y]
            getcell $name child 0 0 parent 0um [um $y]
        }
        set y [expr {$y + $pitch}]
        incr index
    }
    set height $y

    # Pins where a row's input leaves the left edge, or at the foot of a local track
    set left [dict get $plan left]
    set pins {}
    set index 0
    foreach row $rows pair $cells {
        set net [lindex $row 0 3 0]
        if {$net in [dict get $plan pins] && ![dict exists $pins $net]} {
            lassign [dict get $shapes([lindex $pair 0]) pad a] x0 y0 x1 y1
            set top [expr {$y1 - 0.005}]
            set low [expr {$top - $emprow::via - 0.005}]
            set high [expr {$top + 0.005}]
            set base [expr {$index * $pitch}]
            if {$index % 2} {
                lassign [list [expr {$base + $pitch - $high}] [expr {$base + $pitch - $low}]] low high
            } else {
                lassign [list [expr {$base + $low}] [expr {$base + $high}]] low high
            }
            dict set pins $net [list metal1 $left $low [expr {$left + $track_width}] $high]
        }
        incr index
    }
    dict for {net track} [dict get $plan outputs] {
        set x [expr {[lsearch -exact $tracks $track] * $step}]
        dict set pins $net [list metal2 $x 0 [expr {$x + $track_width}] $track_width]
    }

    set port 1
    foreach net $ports {
        if {[dict exists $pins $net]} {
            label_port $net {*}[dict get $pins $net] $port
        } elseif {$net eq "vdd"} {
            label_port vdd metal1 $driver_x 0 [expr {$driver_x + $rail}] $track_width $port
        } elseif {$net eq "vss"} {
            set tie $emprow::tie_width
            label_port vss metal1 $gate_x 0 [expr {$gate_x + $tie}] $track_width $port
            box values [um [expr {$right - $tie}]] 0um [um $right] [um $track_width]
            label vss c metal1
            port make $port
        } else {
            error "$command: no place for pin $net"
        }
        incr port
    }
    property FIXED_BBOX [list $left 0 $right $height]
    select clear
}
