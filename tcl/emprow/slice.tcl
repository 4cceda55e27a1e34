# Row slice, slice-pair taps and the row column

namespace eval emprow {
    # Magic paints a Via1 contact as the cut grown by 5 nm, and each metal must
    # reach 45 nm past that on two opposite sides
    variable via 0.20
    variable via_cap 0.045
    variable via_pair 0.61

    # Tie strips stop this far from a pair's ends, so that the n-well edge of a
    # column end still encloses the well tie
    variable tie_margin [rule NW.e]
    variable tie_width [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
}

# Remove the cells that a failed call drew. Magic keeps a cell that another
# still holds, so pass again while any cell goes.
proc emprow::drop_new {before} {
    set dropped 1
    while {$dropped} {
        set dropped 0
        foreach cell [cellname list allcells] {
            if {[string match emprow_* $cell] && $cell ni $before} {
                catch {cellname delete $cell}
                if {$cell ni [cellname list allcells]} {
                    set dropped 1
                }
            }
        }
    }
}

# Draw a cell afresh: delete any old one, run the drawing script in the
# caller, and on failure drop every cell that the script drew
proc emprow::fresh_cell {name script} {
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    set before [cellname list allcells]
    if {[catch {uplevel 1 $script} message options]} {
        drop_new $before
        return -options $options $message
    }
    return $name
}

# Where a gate placed at x takes its output: one cut at the right end of its highest PMOS output row
proc emprow::out_via {cell x} {
    variable via
    variable via_cap
    lassign [output_row $cell p] x0 y0 x1 y1
    return [snap [expr {$x + $x1 - $via_cap - 0.005 - $via}]]
}

# Take a gate's output through that cut, and return the cut's x, bottom and top
proc emprow::gate_output {cell x} {
    variable via
    variable via_cap
    lassign [output_row $cell p] x0 y0 x1 y1
    set out_via [out_via $cell $x]
    set out_bottom [expr {$y0 + 0.005}]
    set out_top [expr {$out_bottom + $via}]
    rect metal1 [expr {$out_via - $via_cap - 0.005}] $y0 [expr {$x + $x1}] [expr {$out_top + 0.005}]
    via1 $out_via $out_bottom
    return [list $out_via $out_bottom $out_top]
}

# Run Metal2 from a gate's output cut to the input pad of a mirrored driver whose
# right edge is at right, and return the x of the driver's input cut
proc emprow::driver_input {cell right out_via out_bottom out_top} {
    variable shapes
    variable via
    variable via_cap
    lassign [dict get $shapes($cell) pad a] x0 y0 x1 y1
    set in_via [snap [expr {$right - ($x0 + $x1 + $via) / 2}]]
    set in_top [expr {$y1 - 0.005}]
    set in_bottom [expr {$in_top - $via}]
    rect metal1 [expr {$in_via - $via_cap - 0.005}] [expr {$in_bottom - 0.005}] [expr {$in_via + $via + $via_cap + 0.005}] $y1
    via1 $in_via $in_bottom
    rect metal2 [expr {$out_via - $via_cap}] $out_bottom [expr {$in_via + $via}] $out_top
    rect metal2 $in_via [expr {$in_bottom - $via_cap}] [expr {$in_via + $via}] $out_top
    return $in_via
}

# Slice arguments of a sizes file, as emprow::slice and emprow::tap take them
proc emprow::slice_arguments {sizes} {
    return [list -gate [dict get $sizes gate] -driver [dict get $sizes driver] \
        -skew [dict get $sizes skew] -space [dict get $sizes space]]
}

# Draw a gate cell once and reuse it, because redrawing would drop its instances
proc emprow::gate_cell {kind arguments} {
    variable shapes
    set name [dict get [describe $kind $arguments] name]
    if {$name ni [cellname list allcells] || ![info exists shapes($name)]} {
        emprow::$kind {*}$arguments
    }
    return $name
}

proc emprow::via1 {x0 y0 {count 1}} {
    variable via
    variable via_pair
    set width [expr {$count == 1 ? $via : $via_pair}]
    rect via1 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $via}]
}

# Output metal of a drawn gate: its NMOS row, or its highest PMOS row
proc emprow::output_row {cell kind} {
    variable shapes
    set found {}
    foreach {side rect} [dict get $shapes($cell) output] {
        if {$side eq $kind && ($found eq "" || [lindex $rect 1] > [lindex $found 1])} {
            set found $rect
        }
    }
    return $found
}

# Slice arguments shared by the slice and its tap
proc emprow::slice_values {command arguments {row 0}} {
    variable track_space
    set values [options $command [list -row $row -gate {} -driver {} -skew 1 -space $track_space] $arguments]
    positive $command -gate [dict get $values -gate]
    positive $command -driver [dict get $values -driver]
    positive $command -skew [dict get $values -skew]
    positive $command -space [dict get $values -space]
    if {[dict get $values -space] < [rule M2.b] - 1e-9} {
        error "$command: -space [dict get $values -space] is under the Metal2 space of [rule M2.b] um"
    }
    return $values
}

# Place the gate, driver and track field of a slice, drawing the gate cells if needed
proc emprow::slice_frame {command values} {
    variable shapes
    variable track_width
    variable via
    variable via_cap
    set space [dict get $values -space]
    set gate [gate_cell nand [list -inputs 3 -size [dict get $values -gate] -skew [dict get $values -skew] -taps 0]]
    set driver [gate_cell inv [list -size [dict get $values -driver] -taps 0]]

    # The driver is mirrored onto the gate's vdd rail
    set gate_rail [dict get $shapes($gate) vdd]
    set driver_rail [dict get $shapes($driver) vdd]
    set rail [expr {[lindex $gate_rail 2] - [lindex $gate_rail 0]}]
    if {abs($rail - ([lindex $driver_rail 2] - [lindex $driver_rail 0])) > 1e-6} {
        error "$command: the gate and driver vdd rails differ in width"
    }

    # Keep the wordline's two cuts clear of the Metal2 that drops to the driver's input
    lassign [dict get $shapes($driver) pad a] x0 y0 x1 y1
    set output [output_row $driver n]
    set clear [expr {($x0 + $x1 - $via) / 2 - ([lindex $output 0] + 2 * $via_cap + 0.005 + $emprow::via_pair + 0.005)}]
    if {$clear < [rule M2.b] - 1e-9} {
        error "$command: a driver of size [dict get $values -driver] leaves [format %.3f $clear] um of Metal2 between its input and the wordline's two cuts, under the [rule M2.b] um of M2.b"
    }

    # Grow the output row upward only under the two cuts, because the input pad sits M1.b below it.
    # The pin stays centred on the row, so that mirrored rows keep the pitch.
    set wl_bottom [snap [expr {[lindex $output 1] + 0.005}]]
    set pin_bottom [snap [expr {([lindex $output 1] + [lindex $output 3] - $track_width) / 2}]]

    set step [expr {$track_width + $space}]
    set field [snap [expr {16 * $step + $track_width}]]
    set hop [snap [expr {$field + [rule M2.b] + $via_cap}]]
    set gate_x [snap [expr {$hop + $via + $via_cap + 0.005 + [rule M1.b]}]]
    set driver_x [snap [expr {$gate_x + [dict get $shapes($gate) width] - $rail}]]
    set right [snap [expr {$driver_x + [dict get $shapes($driver) width]}]]
    return [dict create gate $gate driver $driver step $step field $field hop $hop \
        gate_x $gate_x driver_x $driver_x rail $rail right $right wl_bottom $wl_bottom pin_bottom $pin_bottom]
}

proc emprow::slice_name {values} {
    variable track_space
    set name emprow_slice_[dict get $values -row]_[size_tag [dict get $values -gate]]_[size_tag [dict get $values -driver]]
    if {[dict get $values -skew] != 1} {
        append name _k[size_tag [dict get $values -skew]]
    }
    if {[dict get $values -space] != $track_space} {
        append name _s[size_tag [dict get $values -space]]
    }
    return $name
}

# One decoder row: NAND3 row gate and wordline driver beside the line field
proc emprow::slice {args} {
    variable tracks
    variable rows_max
    set command emprow::slice
    set values [slice_values $command $args {}]
    set row [dict get $values -row]
    if {![string is integer -strict $row] || $row < 0 || $row >= $rows_max} {
        error "$command: -row must be a row from 0 to [expr {$rows_max - 1}], not \"$row\""
    }
    check_tracks $command $tracks

    set name [slice_name $values]
    return [fresh_cell $name {
        set frame [slice_frame $command $values]
        cellname create $name
        load $name
        draw_slice $frame $row
    }]
}

proc emprow::draw_slice {frame row} {
    variable shapes
    variable pitch
    variable tracks
    variable track_width
    variable via
    variable via_cap
    dict with frame {}
    set gate_shapes $shapes($gate)
    set driver_shapes $shapes($driver)
    set driver_width [dict get $driver_shapes width]

    # Place the gate, and the driver mirrored onto its vdd rail
    getcell $gate child 0 0 parent [um $gate_x] 0um
    getcell $driver h child 0 0 parent [um [expr {$driver_x + $driver_width}]] 0um

    # Line field
    set index 0
    foreach line $tracks {
        set x [expr {$index * $step}]
        rect metal2 $x 0 [expr {$x + $track_width}] $pitch
        incr index
    }

    # Land each input on its track: a Via1 on the track, Metal1 under the field,
    # then a Metal2 hop over the gate's vss rail and NMOS to a Via1 on the pad
    dict for {input line} [row_lines $row] {
        lassign [dict get $gate_shapes pad $input] x0 y0 x1 y1
        set pad_via [snap [expr {$gate_x + ($x0 + $x1 - $via) / 2}]]
        set top [expr {$y1 - 0.005}]
        set bottom [expr {$top - $via}]
        set track [expr {[lsearch -exact $tracks $line] * $step}]
        rect metal1 [expr {$pad_via - $via_cap - 0.005}] [expr {$bottom - 0.005}] [expr {$pad_via + $via + $via_cap + 0.005}] $y1
        via1 $pad_via $bottom
        via1 $hop $bottom
        via1 $track $bottom
        rect metal2 [expr {$hop - $via_cap}] $bottom [expr {$pad_via + $via + $via_cap}] $top
        rect metal1 [expr {$track - $via_cap - 0.005}] [expr {$bottom - 0.005}] [expr {$hop + $via + $via_cap + 0.005}] [expr {$top + 0.005}]
    }

    # Join the gate output to the driver input over both PMOS and the shared rail
    driver_input $driver [expr {$driver_x + $driver_width}] {*}[gate_output $gate $gate_x]

    # Take the wordline from the driver's NMOS output row through two cuts to the right edge
    lassign [output_row $driver n] x0 y0 x1 y1
    set wl_via [snap [expr {$driver_x + $driver_width - $x0 - $via_cap - 0.005 - $emprow::via_pair}]]
    set wl_top [expr {$wl_bottom + $via}]
    rect metal1 [expr {$wl_via - $via_cap - 0.005}] [expr {$wl_bottom - 0.005}] [expr {$wl_via + $emprow::via_pair + $via_cap + 0.005}] [expr {$wl_top + 0.005}]
    via1 $wl_via $wl_bottom 2
    set pin_top [expr {$pin_bottom + $track_width}]
    rect metal2 [expr {$wl_via - $via_cap}] [expr {min($wl_bottom, $pin_bottom)}] $right [expr {max($wl_top, $pin_top)}]

    # Ports
    set port 1
    set index 0
    foreach line $tracks {
        set x [expr {$index * $step}]
        label_port $line metal2 $x 0 [expr {$x + $track_width}] $track_width $port
        incr index
        incr port
    }
    label_port wl metal2 [expr {$right - $track_width}] $pin_bottom $right $pin_top $port
    property FIXED_BBOX [list 0 0 $right $pitch]
    select clear
}

# Substrate and well ties of a mirrored slice pair, laid over its rails, and a
# Metal2 strap that joins the gate's and the driver's vss rails between the rows
proc emprow::tap {args} {
    variable pitch
    set command emprow::tap
    set arguments [options $command [list -pitch {} -gate {} -driver {} -skew 1 -space $emprow::track_space] $args]
    set size [positive $command -pitch [dict get $arguments -pitch]]
    if {abs($size - $pitch) > 1e-9} {
        error "$command: -pitch must be the row pitch $pitch, not $size"
    }
    set values [slice_values $command [dict remove $arguments -pitch]]
    set name [tap_name $values]
    return [fresh_cell $name {
        set frame [slice_frame $command $values]
        set reach [tie_reach $frame]
        if {$reach > $emprow::tap_rule + 1e-9} {
            error "$command: a diffusion lies [format %.2f $reach] um from its tie, past the tap rule of $emprow::tap_rule um"
        }
        cellname create $name
        load $name
        draw_tap $frame
    }]
}

proc emprow::tap_name {values} {
    variable pitch
    return emprow_tap_[size_tag $pitch]_[string range [slice_name $values] [string length emprow_slice_0_] end]
}

# The pair tap of a slice, drawn once and then reused, because redrawing it
# would drop the instances that blocks drawn before hold
proc emprow::tap_cell {slice} {
    variable pitch
    set name [tap_name [slice_values emprow::tap $slice]]
    if {$name ni [cellname list allcells]} {
        tap -pitch $pitch {*}$slice
    }
    return $name
}

# Ties of a pair as {kind x0 y0 x1 y1}, in the pair's coordinates
proc emprow::ties {frame} {
    variable pitch
    variable tie_margin
    dict with frame {}
    set tie $emprow::tie_width
    set well [snap [expr {$driver_x + ($rail - $tie) / 2}]]
    set low $tie_margin
    set high [expr {2 * $pitch - $tie_margin}]
    return [list \
        [list substrate $gate_x $low [expr {$gate_x + $tie}] $high] \
        [list substrate [expr {$right - $tie}] $low $right $high] \
        [list well $well $low [expr {$well + $tie}] $high]]
}

# Farthest distance from a corner of any diffusion of the pair to a tie of its kind
proc emprow::tie_reach {frame} {
    variable shapes
    variable pitch
    dict with frame {}
    set driver_width [dict get $shapes($driver) width]
    set parts {}
    foreach {kind cell} [list substrate $gate well $gate] {
        lassign [dict get $shapes($cell) [expr {$kind eq "well" ? "pdiff" : "ndiff"}]] x0 y0 x1 y1
        lappend parts [list $kind [expr {$gate_x + $x0}] $y0 [expr {$gate_x + $x1}] $y1]
    }
    foreach {kind layer} {substrate ndiff well pdiff} {
        lassign [dict get $shapes($driver) $layer] x0 y0 x1 y1
        set base [expr {$driver_x + $driver_width}]
        lappend parts [list $kind [expr {$base - $x1}] $y0 [expr {$base - $x0}] $y1]
    }

    set farthest 0
    foreach part $parts {
        lassign $part kind x0 y0 x1 y1
        foreach mirrored {0 1} {
            foreach x [list $x0 $x1] {
                foreach corner_y [list $y0 $y1] {
                    set at [expr {$mirrored ? 2 * $pitch - $corner_y : $corner_y}]
                    set nearest {}
                    foreach tie [ties $frame] {
                        lassign $tie tie_kind tx0 ty0 tx1 ty1
                        if {$tie_kind ne $kind} { continue }
                        set dx [expr {max($tx0 - $x, 0, $x - $tx1)}]
                        set dy [expr {max($ty0 - $at, 0, $at - $ty1)}]
                        set distance [expr {hypot($dx, $dy)}]
                        if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
                    }
                    set farthest [expr {max($farthest, $nearest)}]
                }
            }
        }
    }
    return $farthest
}

proc emprow::draw_tap {frame} {
    variable pitch
    variable via
    variable via_cap
    variable tie_margin
    dict with frame {}
    set height [expr {2 * $pitch}]
    set tie $emprow::tie_width
    set low $tie_margin
    set high [expr {$height - $tie_margin}]

    # Substrate ties under both vss rails, a well tie in the middle of the vdd rail
    foreach tie_shape [ties $frame] {
        lassign $tie_shape kind x
        set layer [expr {$kind eq "well" ? "nsubdiff" : "psubdiff"}]
        set contact ${layer}cont
        rect $layer $x $low [expr {$x + $tie}] $high
        set inner [expr {$x + [rule Cnt.c]}]
        foreach y [contact_spots [expr {$low + [rule Cnt.c]}] [expr {$high - [rule Cnt.c]}]] {
            rect $contact $inner $y [expr {$inner + [rule Cnt.a]}] [expr {$y + [rule Cnt.a]}]
        }
        rect metal1 $x $low [expr {$x + $tie}] $high
    }

    # Strap the two vss rails together where the pair's top edges meet
    set strap_bottom [expr {$pitch - $via / 2}]
    set strap_top [expr {$strap_bottom + $via}]
    set left [snap [expr {$gate_x + ($tie - $via) / 2}]]
    set far [snap [expr {$right - ($tie + $via) / 2}]]
    via1 $left $strap_bottom
    via1 $far $strap_bottom
    rect metal2 [expr {$left - $via_cap}] $strap_bottom [expr {$far + $via + $via_cap}] $strap_top

    set well [lindex [ties $frame] end 1]
    label_port vss metal1 $gate_x $low [expr {$gate_x + $tie}] $high 1
    label_port vdd metal1 $well $low [expr {$well + $tie}] $high 2
    property FIXED_BBOX [list 0 0 $right $height]
    select clear
}

# Rows FIRST to FIRST + COUNT - 1 as mirrored slice pairs with a tap over each pair
proc emprow::rows {args} {
    variable pitch
    variable tracks
    variable track_width
    set command emprow::rows
    set values [options $command [list -first {} -count {} -sizes [sizes_file]] $args]
    set sizes [read_sizes $command [dict get $values -sizes]]
    set first [dict get $values -first]
    set count [dict get $values -count]
    set rows [column_rows $command $first $count $sizes]
    check_tracks $command $tracks

    set slice [slice_arguments $sizes]
    set name [column_name $first $count]
    return [fresh_cell $name {
        set tap [tap_cell $slice]
        set frame [slice_frame $command [slice_values $command $slice]]
        set cells {}
        foreach entry $rows {
            lappend cells [slice -row [dict get $entry row] {*}$slice]
        }
        cellname create $name
        load $name
        draw_rows $frame $rows $cells $tap
    }]
}

proc emprow::draw_rows {frame rows cells tap} {
    variable pitch
    variable tracks
    variable track_width
    variable shapes
    dict with frame {}

    # Mirror every odd row onto its even neighbour, one tap over each pair
    set y 0
    foreach entry $rows cell $cells {
        if {[dict get $entry mirrored]} {
            getcell $cell v child 0 0 parent 0um [um [expr {$y + $pitch}]]
        } else {
            getcell $tap child 0 0 parent 0um [um $y]
            getcell $cell child 0 0 parent 0um [um $y]
        }
        set y [expr {$y + $pitch}]
    }
    set height $y

    # Pins in the schematic's order: lines, enable, wordlines, supplies
    set port 1
    foreach line [lines] {
        set x [expr {[lsearch -exact $tracks $line] * $step}]
        label_port $line metal2 $x 0 [expr {$x + $track_width}] $track_width $port
        incr port
    }

    # Wordline pins where each slice's Metal2 leaves the right edge
    set middle [expr {$pin_bottom + $track_width / 2}]
    set y 0
    foreach entry $rows {
        set centre [expr {[dict get $entry mirrored] ? $y + $pitch - $middle : $y + $middle}]
        label_port wl[dict get $entry row] metal2 [expr {$right - $track_width}] [expr {$centre - 0.1}] $right [expr {$centre + 0.1}] $port
        incr port
        set y [expr {$y + $pitch}]
    }

    # Supply pins on the rails at the column's foot
    set tie $emprow::tie_width
    label_port vdd metal1 $driver_x 0 [expr {$driver_x + $rail}] $track_width $port
    incr port
    label_port vss metal1 $gate_x 0 [expr {$gate_x + $tie}] $track_width $port
    box values [um [expr {$right - $tie}]] 0um [um $right] [um $track_width]
    label vss c metal1
    port make $port
    property FIXED_BBOX [list 0 0 $right $height]
    select clear
}
