# 3-to-8 predecoder and en buffer

namespace eval emprow {
    # Metal2 and Metal3 reach the kit's least area as a strip of this length
    variable landing 0.72

    # Local tracks stop this far inside the block's first and last rows, so that
    # the tracks of two abutting blocks keep the Metal3 space (M3.b) between them
    variable track_end 0.11

    # Pins rise on Metal3 from the bottom edge, from this x at this step
    variable pin_start 0.45
    variable pin_step 0.70

    # Bottom of each joining band of a row, in the row's own coordinates. A
    # copied stage joins its inputs on Metal2 under its contact rows, and its
    # vdd and vss rails on Metal3 on either side of its output row. The row's
    # tap joins every vss rail on Metal2 across the edge that it shares with
    # its mirrored partner, where both taps draw the same strap, or below the
    # edge of a row without a partner.
    variable input_band 0.16
    variable vdd_band 0.58
    variable vss_band 1.60
    variable strap_band 2.40
    variable lone_strap_band 2.20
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
    set ports [predec_ports $command $group]
    return [front_block $command [predec_name $group] [predec_rows $command $group $stages] \
        [predec_literals $command $group] [lrange $ports 0 5] $ports]
}

# Two-stage en buffer in one row, its output at the right edge
proc emprow::enbuf {args} {
    set command emprow::enbuf
    set values [options $command [list -sizes [sizes_file]] $args]
    set stages [read_stages $command [dict get $values -sizes]]
    return [front_block $command emprow_enbuf [enbuf_rows $command $stages] {} {en} [enbuf_ports]]
}

# Draw a block of rows, each gate whole in its slot, with its local tracks, its
# pins on the bottom edge and its outputs at the right edge, and leave no cell
# behind when it fails
proc emprow::front_block {command name rows local pins ports} {
    return [fresh_cell $name {
        set cells [front_cells $command $rows]
        set frame [front_frame $command $cells]
        set plan [block_plan $command $frame $rows $cells $local $pins]
        set names [block_rows $command $name $frame $plan $rows $cells]
        set taps [front_taps $name $frame $cells]
        cellname create $name
        load $name
        draw_block $command $frame $plan $rows $cells $names $taps $ports
    }]
}

# Draw the cell of every gate of the plan, a copied stage as one cell
proc emprow::front_cells {command rows} {
    set cells {}
    foreach row $rows {
        set pair {}
        foreach gate $row {
            if {$gate eq ""} {
                lappend pair {}
                continue
            }
            lassign $gate kind size skew inputs output copies
            if {$kind eq "inv"} {
                lappend pair [copied_cell $size $copies]
            } elseif {$copies == 1} {
                lappend pair [gate_cell nand [list -inputs 3 -size $size -skew $skew -taps 0]]
            } else {
                error "$command: a NAND3 of $copies copies of size $size, but only inverters are drawn as copies"
            }
        }
        lappend cells $pair
    }
    return $cells
}

# Rails, n-wells and diffusion of a drawn cell, in its own coordinates
proc emprow::cell_parts {cell} {
    variable shapes
    set shape $shapes($cell)
    if {[dict exists $shape rails]} {
        return [dict create rails [dict get $shape rails] wells [dict get $shape wells] diffs [dict get $shape diffs]]
    }
    lassign [dict get $shape vss] - - tap
    lassign [dict get $shape vdd] rail_x0
    set width [dict get $shape width]
    lassign [dict get $shape ndiff] nx0 - nx1
    lassign [dict get $shape pdiff] px0 - px1
    return [dict create rails [list [list vss 0 $tap] [list vdd $rail_x0 $width]] \
        wells [list [list [expr {$px0 - [rule NW.c]}] $width]] \
        diffs [list [list n $nx0 $nx1] [list p $px0 $px1]]]
}

# Spans of a cell placed upright at x, or mirrored with its right edge at x
proc emprow::placed_spans {spans x mirrored} {
    set placed {}
    foreach span $spans {
        set head [lrange $span 0 end-2]
        lassign [lrange $span end-1 end] x0 x1
        if {$mirrored} {
            lappend placed [list {*}$head [snap [expr {$x - $x1}]] [snap [expr {$x - $x0}]]]
        } else {
            lappend placed [list {*}$head [snap [expr {$x + $x0}]] [snap [expr {$x + $x1}]]]
        }
    }
    return $placed
}

# An inverter stage of COPIES equal inverters of SIZE, side by side in one row,
# every other one mirrored so that neighbours share a rail. The inputs join on
# Metal2 below the contact rows, through each pad drawn down to the band, and
# the outputs on Metal3 through each NMOS output row at its vss end. The vdd
# rails and the vss rails each join on Metal3.
proc emprow::copied_cell {size copies} {
    variable shapes
    set copy [gate_cell inv [list -size $size -taps 0]]
    if {$copies == 1} {
        return $copy
    }
    set name emprow_inv_[size_tag $size]_x${copies}_nt
    if {$name in [cellname list allcells] && [info exists shapes($name)]} {
        return $name
    }
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    cellname create $name
    load $name
    if {[catch {draw_copies $name $copy $copies} message options]} {
        cellname delete $name
        return -options $options $message
    }
    return $name
}

proc emprow::draw_copies {name copy copies} {
    variable shapes
    variable pitch
    variable via
    variable via_cap
    variable landing
    variable input_band
    variable vdd_band
    variable vss_band
    set shape $shapes($copy)
    set width [dict get $shape width]
    set parts [cell_parts $copy]
    lassign [lsearch -inline -index 0 [dict get $parts rails] vss] - - tap
    lassign [lsearch -inline -index 0 [dict get $parts rails] vdd] - rail_x0 rail_x1
    set rail [expr {$rail_x1 - $rail_x0}]

    # Place the copies, each sharing the rail of its left neighbour
    set x 0
    set placed {}
    for {set index 0} {$index < $copies} {incr index} {
        set mirrored [expr {$index % 2}]
        if {$mirrored} {
            getcell $copy h child 0 0 parent [um [expr {$x + $width}]] 0um
            lappend placed [list [expr {$x + $width}] 1]
            set x [snap [expr {$x + $width - $tap}]]
        } else {
            getcell $copy child 0 0 parent [um $x] 0um
            lappend placed [list $x 0]
            set x [snap [expr {$x + $width - $rail}]]
        }
    }
    set total [snap [expr {[lindex $placed end 0] + ([lindex $placed end 1] ? 0 : $width)}]]

    # Rails, wells and diffusion of every copy, each shared rail once
    set rails {}
    set wells {}
    set diffs {}
    foreach place $placed {
        lassign $place at mirrored
        foreach span [placed_spans [dict get $parts rails] $at $mirrored] {
            if {$span ni $rails} { lappend rails $span }
        }
        lappend wells {*}[placed_spans [dict get $parts wells] $at $mirrored]
        lappend diffs {*}[placed_spans [dict get $parts diffs] $at $mirrored]
    }
    set rails [lsort -real -index 1 $rails]

    # Inputs: draw each pad down to the input band and join the pads there on Metal2
    lassign [dict get $shape pad a] px0 py0 px1 py1
    set inputs {}
    foreach place $placed {
        lassign [lindex [placed_spans [list [list $px0 $px1]] {*}$place] 0] x0 x1
        rect metal1 $x0 [expr {$input_band - 0.005}] $x1 $py1
        set cut [snap [expr {($x0 + $x1 - $via) / 2}]]
        via1 $cut $input_band
        lappend inputs [list $x0 $x1 $cut]
    }
    set first [lindex $inputs 0 2]
    set last [lindex $inputs end 2]
    rect metal2 [expr {$first - $via_cap}] $input_band [expr {$last + $via + $via_cap}] [expr {$input_band + $via}]

    # Outputs: a cut at the vss end of each NMOS output row, stacked to a Metal3 strip
    lassign [output_row $copy n] ox0 oy0
    set out_y [snap [expr {$oy0 + 0.005}]]
    set cut_x0 [expr {$ox0 + $via_cap + 0.005}]
    set outputs {}
    foreach place $placed {
        lassign [lindex [placed_spans [list [list $cut_x0 [expr {$cut_x0 + $via}]]] {*}$place] 0] x0
        rect metal1 [expr {$x0 - $via_cap - 0.005}] [expr {$out_y - 0.005}] [expr {$x0 + $via + $via_cap + 0.005}] [expr {$out_y + $via + 0.005}]
        via1 $x0 $out_y
        via2 $x0 $out_y

        # Turn the landing toward the copy's vss rail, away from its input cut
        if {[lindex $place 1]} {
            rect metal2 [expr {$x0 - $via_cap}] $out_y [expr {$x0 - $via_cap + $landing}] [expr {$out_y + $via}]
        } else {
            rect metal2 [expr {$x0 + $via + $via_cap - $landing}] $out_y [expr {$x0 + $via + $via_cap}] [expr {$out_y + $via}]
        }
        lappend outputs $x0
    }
    set outputs [lsort -real $outputs]
    rect metal3 [expr {[lindex $outputs 0] - $via_cap}] $out_y [expr {[lindex $outputs end] + $via + $via_cap}] [expr {$out_y + $via}]

    # Rails of each kind: a cut in the middle of each, a landing kept inside the cell, one Metal3 strip
    foreach kind {vdd vss} band [list $vdd_band $vss_band] {
        set cuts {}
        foreach span [lsearch -all -inline -index 0 $rails $kind] {
            lassign $span - x0 x1
            set cut [snap [expr {($x0 + $x1 - $via) / 2}]]
            set start [snap [expr {min(max(0, $cut + $via / 2 - $landing / 2), $total - $landing)}]]
            via1 $cut $band
            via2 $cut $band
            rect metal2 $start $band [expr {$start + $landing}] [expr {$band + $via}]
            lappend cuts $cut
        }
        rect metal3 [expr {[lindex $cuts 0] - $via_cap}] $band [expr {[lindex $cuts end] + $via + $via_cap}] [expr {$band + $via}]
    }

    # The shapes that a block wires to: the input of the last copy, which meets a
    # mirrored stage's input route, and the output row of the first copy, which
    # meets its line cut
    lassign [lindex $inputs end] x0 x1
    set pad [list $x0 [expr {$input_band - 0.005}] $x1 [expr {$input_band + $via + 0.005}]]
    lassign [output_row $copy p] qx0 qy0 qx1 qy1
    lassign [lindex [placed_spans [list [list $qx0 $qx1]] {*}[lindex $placed end]] 0] rx0 rx1
    set shapes($name) [dict create width $total pad [dict create a $pad] \
        output [list n [output_row $copy n] p [list $rx0 $qy0 $rx1 $qy1]] \
        vss [list 0 0 $tap $pitch] vdd [list [expr {$total - $rail}] 0 $total $pitch] \
        rails $rails wells $wells diffs $diffs]

    label_port a metal2 [expr {$first - $via_cap}] $input_band [expr {$first + $via + $via_cap}] [expr {$input_band + $via}] 1
    label_port y metal3 [expr {[lindex $outputs 0] - $via_cap}] $out_y [expr {[lindex $outputs 0] + $via + $via_cap}] [expr {$out_y + $via}] 2
    label_port vdd metal1 [expr {$total - $rail}] 0 $total $pitch 3
    label_port vss metal1 0 0 $tap $pitch 4
    property FIXED_BBOX [list 0 0 $total $pitch]
    select clear
}

# Slots of a block: the left slot from the left vss rail to the shared vdd
# rail, as wide as its widest cell, and the right slot from that rail to the
# right vss rail, as wide as its widest cell, whose cells are mirrored
proc emprow::front_frame {command cells} {
    variable shapes
    variable tap_rule
    set widths {0 0}
    set rails {}
    foreach pair $cells {
        set index 0
        foreach cell $pair {
            if {$cell ne ""} {
                lset widths $index [expr {max([lindex $widths $index], [dict get $shapes($cell) width])}]
                lassign [dict get $shapes($cell) vdd] x0 - x1
                lappend rails [snap [expr {$x1 - $x0}]]
                lassign [dict get $shapes($cell) vss] - - tap
            }
            incr index
        }
    }
    if {[llength [lsort -unique $rails]] != 1} {
        error "$command: the cells' vdd rails differ in width: [lsort -unique $rails]"
    }
    lassign $widths left_width right_width
    if {$left_width == 0 || $right_width == 0} {
        error "$command: a block needs a gate in each slot of some row"
    }
    set rail [lindex $rails 0]
    set driver_x [snap [expr {$left_width - $rail}]]
    set right [snap [expr {$driver_x + $right_width}]]

    # The n-well of the right slot's cell runs through every row, so that a
    # row without it still encloses the shared rail's well tie
    set well {}
    foreach pair $cells {
        set cell [lindex $pair 1]
        if {$cell ne ""} {
            set well [placed_spans [dict get [cell_parts $cell] wells] $right 1]
            break
        }
    }
    set frame [dict create left_width $left_width driver_x $driver_x rail $rail tap $tap right $right well $well]

    # Refuse a row whose diffusion lies past the tap rule of its rails' ties
    set index 0
    foreach pair $cells {
        set reach [row_reach $frame $pair]
        if {$reach > $tap_rule + 1e-9} {
            error "$command: row $index has diffusion [format %.2f $reach] um from its tie, past the tap rule of $tap_rule um"
        }
        incr index
    }
    return $frame
}

# Where each cell of a row sits: its x, and whether mirrored with its right edge at x
proc emprow::row_places {frame pair} {
    variable shapes
    dict with frame {}
    set places {}
    lassign $pair left_cell right_cell
    if {$left_cell ne ""} {
        set width [dict get $shapes($left_cell) width]
        lappend places [list $left_cell [snap [expr {$driver_x + $rail - $width}]] 0]
    }
    if {$right_cell ne ""} {
        lappend places [list $right_cell $right 1]
    }
    return $places
}

# Rails of a row in block coordinates: the frame's outer rails, the shared rail and every cell's own
proc emprow::row_rails {frame pair} {
    dict with frame {}
    set rails [list [list vss 0 $tap] [list vdd $driver_x [snap [expr {$driver_x + $rail}]]] \
        [list vss [snap [expr {$right - $tap}]] $right]]
    foreach place [row_places $frame $pair] {
        lassign $place cell x mirrored
        foreach span [placed_spans [dict get [cell_parts $cell] rails] $x $mirrored] {
            if {$span ni $rails} { lappend rails $span }
        }
    }
    return [lsort -real -index 1 $rails]
}

# The tie of a rail: as wide as a vss rail, in the middle of the rail
proc emprow::rail_tie {span} {
    lassign $span kind x0 x1
    set tie $emprow::tie_width
    set start [snap [expr {($x0 + $x1 - $tie) / 2}]]
    return [list $kind $start [snap [expr {$start + $tie}]]]
}

# Farthest distance from any part of the row's diffusion to a tie of its kind
proc emprow::row_reach {frame pair} {
    set ties {}
    foreach span [row_rails $frame $pair] {
        lassign [rail_tie $span] kind x0 x1
        lappend ties [list [expr {$kind eq "vss" ? "n" : "p"}] $x0 $x1]
    }
    set farthest 0
    foreach place [row_places $frame $pair] {
        lassign $place cell x mirrored
        foreach diff [placed_spans [dict get [cell_parts $cell] diffs] $x $mirrored] {
            lassign $diff kind a b
            set own [lsearch -all -inline -index 0 $ties $kind]

            # The farthest point lies at an end or halfway between two ties
            set points [list $a $b]
            foreach tie $own {
                foreach other $own {
                    set middle [expr {([lindex $tie 2] + [lindex $other 1]) / 2.0}]
                    if {$middle > $a && $middle < $b} { lappend points $middle }
                }
            }
            foreach point $points {
                set nearest {}
                foreach tie $own {
                    lassign $tie - t0 t1
                    set distance [expr {max($t0 - $point, 0, $point - $t1)}]
                    if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
                }
                if {$nearest eq ""} {
                    return Inf
                }
                set farthest [expr {max($farthest, $nearest)}]
            }
        }
    }
    return $farthest
}

# Where a block's nets run: its pins on Metal3 from the bottom edge over the
# left slot, then its local tracks on Metal3, spread from the pins to the left
# gates' output cuts. Each local track spans the rows from its driver to its
# last gate.
proc emprow::block_plan {command frame rows cells local pins} {
    variable shapes
    variable via
    variable via_cap
    variable pin_start
    variable pin_step
    dict with frame {}

    set order {}
    foreach row $rows {
        set net [lindex $row 0 3 0]
        if {$net in $pins && $net ni $order} { lappend order $net }
    }
    foreach net $pins {
        if {$net ni $order} {
            error "$command: no row takes the pin $net"
        }
    }
    # Interleave the pins of the upper rows, highest first, with those of the
    # lower rows, lowest first, so that a long pin runs beside short ones
    set half [expr {([llength $order] + 1) / 2}]
    set upper [lreverse [lrange $order $half end]]
    set lower [lrange $order 0 [expr {$half - 1}]]
    set places {}
    set index 0
    foreach long $upper short $lower {
        foreach net [list $long $short] {
            if {$net eq ""} { continue }
            dict set places $net [snap [expr {$pin_start + $index * $pin_step}]]
            incr index
        }
    }

    # Keep every local track one Metal2 space and a hop's overhang short of the left gates' output cuts
    set high {}
    foreach pair $cells {
        set cell [lindex $pair 0]
        set left_x [snap [expr {$driver_x + $rail - [dict get $shapes($cell) width]}]]
        set limit [expr {[out_via $cell $left_x] - 2 * $via_cap - [rule M2.b] - $via}]
        if {$high eq "" || $limit < $high} { set high $limit }
    }
    set low [snap [expr {$pin_start + $index * $pin_step}]]
    set count [llength $local]
    set step [expr {$count > 1 ? ($high - $low) / ($count - 1) : 0}]
    if {$count > 1 && $step < $via + [rule M2.b] - 1e-9} {
        error "$command: $count local tracks do not fit between $low and [format %.3f $high] um"
    }
    set tracks {}
    set index 0
    foreach net $local {
        dict set tracks $net [snap [expr {$low + $index * $step}]]
        incr index
    }

    # Rows that each local track crosses, from its driver to its last gate
    set spans {}
    set index 0
    foreach row $rows {
        set left_gate [lindex $row 0]
        foreach net [list {*}[lindex $left_gate 3] [lindex $left_gate 4]] {
            if {![dict exists $tracks $net]} { continue }
            if {[dict exists $spans $net]} {
                dict set spans $net [list [lindex [dict get $spans $net] 0] $index]
            } else {
                dict set spans $net [list $index $index]
            }
        }
        incr index
    }
    foreach net $local {
        if {![dict exists $spans $net]} {
            error "$command: no row drives or takes the local track $net"
        }
    }
    return [dict create local $tracks pins $places spans $spans]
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

        # Draw the local tracks that cross this row
        set crossing {}
        dict for {net x} [dict get $plan local] {
            lassign [dict get $plan spans $net] first final
            if {$index >= $first && $index <= $final} { dict set crossing $net $x }
        }
        set row_plan [dict replace $plan crossing $crossing]
        lappend names [block_row $command ${block}_row$index $frame $row_plan $row $pair $edge]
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

# Bottom of the cut on a gate's input pad, where a hop lands
proc emprow::pad_cut {cell input} {
    variable shapes
    variable via
    lassign [dict get $shapes($cell) pad $input] - - - y1
    return [expr {$y1 - 0.005 - $via}]
}

# Bottom of the cut at the vss end of a gate's NMOS output row
proc emprow::line_cut {cell} {
    lassign [output_row $cell n] - y0
    return [snap [expr {$y0 + 0.005}]]
}

# One row, drawn upright
proc emprow::block_row {command name frame plan row pair {edge {}}} {
    variable pitch
    variable track_width
    variable shapes
    variable via
    variable via_cap
    variable track_end
    variable landing
    dict with frame {}
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    cellname create $name
    load $name
    set local [dict get $plan local]
    set pins [dict get $plan pins]
    lassign $row left_gate right_gate
    lassign $pair left_cell right_cell

    # Local tracks, short of the block's edge, each a port
    set low [expr {$edge eq "foot" ? $track_end : 0}]
    set high [expr {$edge eq "head" ? $pitch - $track_end : $pitch}]
    set port 1
    dict for {net x} [dict get $plan crossing] {
        rect metal3 $x $low [expr {$x + $track_width}] $high
        label_port $net metal3 $x $low [expr {$x + $track_width}] [expr {$low + $track_width}] $port
        incr port
    }

    # Left slot: the gate sits against the shared vdd rail, its vss rail widened to the block's
    set left_width [dict get $shapes($left_cell) width]
    set left_x [snap [expr {$driver_x + $rail - $left_width}]]
    getcell $left_cell child 0 0 parent [um $left_x] 0um
    if {$left_x > 1e-9} {
        rect metal1 0 0 [expr {$left_x + $tap}] $pitch
    }

    # Right slot: its cell's n-well in every row, then the cell against the right
    # vss rail with its vdd rail widened to the shared one, or the bare rail
    foreach span $well {
        lassign $span x0 x1
        rect nwell $x0 0 $x1 $pitch
    }
    if {$right_cell eq ""} {
        rect metal1 [expr {$right - $tap}] 0 $right $pitch
    } else {
        set right_width [dict get $shapes($right_cell) width]
        getcell $right_cell h child 0 0 parent [um $right] 0um
        if {$right - $right_width > $driver_x + 1e-9} {
            rect metal1 $driver_x 0 [expr {$right - $right_width + $rail}] $pitch
        }
    }

    # Left gate inputs: a Metal2 hop to the pad from a local track or a pin, each
    # reached through Via2
    set inputs [lindex $left_gate 3]
    set names [lrange {a b c} 0 [expr {[llength $inputs] - 1}]]
    foreach input $names net $inputs {
        lassign [dict get $shapes($left_cell) pad $input] x0 y0 x1 y1
        set pad_via [snap [expr {$left_x + ($x0 + $x1 - $via) / 2}]]
        set bottom [pad_cut $left_cell $input]
        set top [expr {$bottom + $via}]
        rect metal1 [expr {$pad_via - $via_cap - 0.005}] [expr {$bottom - 0.005}] [expr {$pad_via + $via + $via_cap + 0.005}] $y1
        via1 $pad_via $bottom
        if {[dict exists $local $net]} {
            set x [dict get $local $net]
        } elseif {[dict exists $pins $net]} {
            set x [dict get $pins $net]
        } else {
            error "$command: $net reaches the row neither on a local track nor at a pin"
        }
        via2 $x $bottom

        # Keep a short hop at the least Metal2 area by growing it to the left
        set far [expr {max($pad_via, $x) + $via + $via_cap}]
        set near [expr {min(min($pad_via, $x) - $via_cap, $far - $landing)}]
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

        # Right gate output: one cut at the vss end of its NMOS output row, up to Metal4 and out at the right edge
        lassign [output_row $right_cell n] x0
        set line_via [snap [expr {$right - $x0 - $via_cap - 0.005 - $via}]]
        set line_bottom [line_cut $right_cell]
        set line_top [expr {$line_bottom + $via}]
        set clear [expr {$line_via - $via_cap - ($in_via + $via)}]
        if {$clear < [rule M2.b] - 1e-9} {
            error "$command: $right_cell leaves [format %.3f $clear] um of Metal2 between its input and its output cut, under the [rule M2.b] um of M2.b"
        }
        rect metal1 [expr {$line_via - $via_cap - 0.005}] [expr {$line_bottom - 0.005}] [expr {$line_via + $via + $via_cap + 0.005}] [expr {$line_top + 0.005}]
        via1 $line_via $line_bottom
        up_to_metal4 $line_via $line_bottom
        rect metal4 [expr {$line_via - $via_cap}] $line_bottom $right $line_top
        label_port [lindex $right_gate 4] metal4 [expr {$right - $track_width}] $line_bottom $right $line_top $port
    }
    property FIXED_BBOX [list 0 0 $right $pitch]
    select clear
    return $name
}

# Tap cell of every distinct set of rails among a block's rows: a tie in the
# middle of each rail, and a Metal2 strap with a cut on every vss rail, across
# the top edge where a mirrored row meets it. Returns the tap of each row.
proc emprow::front_taps {block frame cells} {
    variable pitch
    variable via
    variable via_cap
    variable strap_band
    variable lone_strap_band
    variable tie_margin
    dict with frame {}
    set drawn {}
    set taps {}
    set count [llength $cells]
    set index 0
    foreach pair $cells {
        set band [expr {($index ^ 1) < $count ? $strap_band : $lone_strap_band}]
        set rails [row_rails $frame $pair]
        set key [list $rails $band]
        incr index
        if {![dict exists $drawn $key]} {
            set name ${block}_tap[dict size $drawn]
            if {$name in [cellname list allcells]} {
                cellname delete $name
            }
            cellname create $name
            load $name
            set low $tie_margin
            set high [expr {$pitch - $tie_margin}]
            set cuts {}
            foreach span $rails {
                lassign [rail_tie $span] kind x0 x1
                set layer [expr {$kind eq "vdd" ? "nsubdiff" : "psubdiff"}]
                rect $layer $x0 $low $x1 $high
                set inner [expr {$x0 + [rule Cnt.c]}]
                foreach y [contact_spots [expr {$low + [rule Cnt.c]}] [expr {$high - [rule Cnt.c]}]] {
                    rect ${layer}cont $inner $y [expr {$inner + [rule Cnt.a]}] [expr {$y + [rule Cnt.a]}]
                }
                rect metal1 $x0 0 $x1 $pitch
                if {$kind eq "vss"} {
                    set cut [snap [expr {($x0 + $x1 - $via) / 2}]]
                    via1 $cut $band
                    lappend cuts $cut
                }
            }
            rect metal2 [expr {[lindex $cuts 0] - $via_cap}] $band [expr {[lindex $cuts end] + $via + $via_cap}] [expr {$band + $via}]
            lassign [rail_tie [lsearch -inline -index 0 $rails vss]] - x0 x1
            label_port vss metal1 $x0 $low $x1 $high 1
            lassign [rail_tie [lsearch -inline -index 0 $rails vdd]] - x0 x1
            label_port vdd metal1 $x0 $low $x1 $high 2
            property FIXED_BBOX [list 0 0 $right $pitch]
            select clear
            dict set drawn $key $name
        }
        lappend taps [dict get $drawn $key]
    }
    return $taps
}

# Stack the rows, each odd row mirrored onto the one below, with a tap under
# each row, then draw the pins up from the bottom edge and label the ports
proc emprow::draw_block {command frame plan rows cells names taps ports} {
    variable pitch
    variable track_width
    variable via
    variable via_cap
    dict with frame {}

    set y 0
    set index 0
    foreach name $names tie_cell $taps {
        if {$index % 2} {
            getcell $tie_cell v child 0 0 parent 0um [um [expr {$y + $pitch}]]
            getcell $name v child 0 0 parent 0um [um [expr {$y + $pitch}]]
        } else {
            getcell $tie_cell child 0 0 parent 0um [um $y]
            getcell $name child 0 0 parent 0um [um $y]
        }
        set y [expr {$y + $pitch}]
        incr index
    }
    set height $y

    # Each pin runs on Metal3 from the bottom edge past its row's hop cut
    set pins {}
    set index 0
    foreach row $rows pair $cells {
        set net [lindex $row 0 3 0]
        if {[dict exists $plan pins $net] && ![dict exists $pins $net]} {
            set x [dict get $plan pins $net]
            set bottom [pad_cut [lindex $pair 0] a]
            set base [expr {$index * $pitch}]
            if {$index % 2} {
                set top [expr {$base + $pitch - $bottom + $via_cap}]
            } else {
                set top [expr {$base + $bottom + $via + $via_cap}]
            }
            rect metal3 $x 0 [expr {$x + $track_width}] $top
            dict set pins $net [list metal3 $x 0 [expr {$x + $track_width}] $track_width]
        }
        incr index
    }

    # Outputs where their Metal4 meets the right edge
    set index 0
    foreach row $rows pair $cells {
        set right_cell [lindex $pair 1]
        if {$right_cell ne ""} {
            set low [line_cut $right_cell]
            set base [expr {$index * $pitch}]
            if {$index % 2} {
                set low [expr {$base + $pitch - $low - $via}]
            } else {
                set low [expr {$base + $low}]
            }
            dict set pins [lindex $row 1 4] [list metal4 [expr {$right - $track_width}] $low $right [expr {$low + $via}]]
        }
        incr index
    }

    set port 1
    foreach net $ports {
        if {[dict exists $pins $net]} {
            label_port $net {*}[dict get $pins $net] $port
        } elseif {$net eq "vdd"} {
            label_port vdd metal1 $driver_x 0 [expr {$driver_x + $rail}] $track_width $port
        } elseif {$net eq "vss"} {
            label_port vss metal1 0 0 $tap $track_width $port
            box values [um [expr {$right - $tap}]] 0um [um $right] [um $track_width]
            label vss c metal1
            port make $port
        } else {
            error "$command: no place for pin $net"
        }
        incr port
    }
    property FIXED_BBOX [list 0 0 $right $height]
    select clear
}
