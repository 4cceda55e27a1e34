# Supply filter of vdd_int

namespace eval emprow {
    # rppd of the study's width, with 35 ohm um at each contacted end
    variable filter_resistor_width 10.0
    variable filter_resistor_end 35.0

    # Contacted poly head of the resistor: a contact exactly 0.2 um from the
    # SalBlock edge (Rppd.c holds both bounds), inside the poly by Cnt.d
    variable filter_head 0.43

    # PMOS capacitors of the study's gate length, each gate row between two well ties
    variable filter_gate_length 5.0
    variable filter_tie_gap 0.5
    variable filter_gap 0.6

    # Columns, left to right: the vdd_int spine, the resistor, the capacitor
    # field and the vss strap on the right edge
    variable filter_spine {0.2 1.4}
    variable filter_resistor_x 2.5
    variable filter_active_x 2.0
    variable filter_plate_x 2.0
    variable filter_mim_x 2.6
    variable filter_strap 0.75

    # A MIM plate stays under the kit's 5625 um2 (MIM.g), and Via4 must keep
    # 0.81 um from it (MIM.i), which sets the MIM edge beside the vss stacks
    variable filter_plate_max 5600.0
    variable filter_mim_space 0.6
    variable filter_mim_via4 0.85
    variable filter_mim_contact 0.2
    variable filter_stack_step 2.5
    variable filter_top_via 0.62
}

proc emprow::filter_devices_file {} {
    variable home
    return [file normalize [file join $home .. .. study filter_devices.tcl]]
}

# Arguments of the signed-off filter half, from the block list
proc emprow::filter_half_arguments {command} {
    variable home
    set path [file normalize [file join $home .. cells.tcl]]
    set found {}
    foreach entry [read_setting $command $path emprow_blocks "cell list"] {
        set values [lrange $entry 1 end]
        if {[lindex $entry 0] eq "filter" && [dict exists $values -name] && [dict get $values -name] eq "emprow_filter_half"} {
            lappend found [lrange $entry 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "$command: $path lists [llength $found] filters named emprow_filter_half, not one"
    }
    return [lindex $found 0]
}

# Capacitance in farads from a number with an optional SPICE suffix
proc emprow::capacitance {command option value} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6]
    set number $value
    set unit [string tolower [string index $value end]]
    if {[dict exists $scale $unit]} {
        set number [string range $value 0 end-1]
    } else {
        set unit ""
    }
    if {![string is double -strict $number]} {
        error "$command: $option must be a capacitance such as 50p, not \"$value\""
    }
    set farads [expr {$unit eq "" ? $number : $number * [dict get $scale $unit]}]
    if {$farads < 1e-13 || $farads > 1e-8} {
        error "$command: $option must lie between 0.1 pF and 10 nF, not $value"
    }
    return $farads
}

proc emprow::filter_name {farads resistance pmos width} {
    set picofarads [format %.4g [expr {$farads * 1e12}]]
    return emprow_filter_c[size_tag $picofarads]p_r[size_tag $resistance]_p[size_tag $pmos]_w[size_tag $width]
}

# Devices and geometry of one filter, in um with y = 0 at the foot and the
# pins on the top edge
proc emprow::filter_plan {args} {
    variable filter_resistor_width
    variable filter_resistor_end
    variable filter_head
    variable filter_gate_length
    variable filter_tie_gap
    variable filter_gap
    variable filter_spine
    variable filter_resistor_x
    variable filter_active_x
    variable filter_plate_x
    variable filter_mim_x
    variable filter_strap
    variable filter_plate_max
    variable filter_mim_space
    variable filter_mim_via4
    set command emprow::filter
    set values [options $command [list -c {} -r {} -pmos {} -width {} -name - \
        -devices [filter_devices_file]] $args]
    set farads [capacitance $command -c [dict get $values -c]]
    set resistance [positive $command -r [dict get $values -r]]
    set width [positive $command -width [dict get $values -width]]
    set pmos [dict get $values -pmos]
    if {![string is double -strict $pmos]} {
        error "$command: -pmos must be a number of um2, not \"$pmos\""
    }
    if {$pmos < 0} {
        error "$command: -pmos must not be negative, not $pmos"
    }
    set name [dict get $values -name]
    if {$name eq "-"} {
        set name [filter_name $farads $resistance $pmos $width]
    } elseif {![string match emprow_filter_* $name]} {
        error "$command: -name must begin with emprow_filter_, not \"$name\""
    }
    set devices [read_setting $command [dict get $values -devices] devices "filter device file"]
    set typical [dict get $devices tt]
    set pmos_density [dict get $typical pmos_cap_vdd_ff_per_um2]
    set mim_density [dict get $typical mim_cap_ff_per_um2]

    # Resistor length from the sheet between the two ends
    set sheet [expr {([dict get $typical rppd_ohm] - 2 * $filter_resistor_end) / 10.0}]
    set ends [expr {2 * $filter_resistor_end / $filter_resistor_width}]
    if {$resistance <= $ends + 0.5 * $sheet} {
        error "$command: -r $resistance is under the [format %.0f [expr {$ends + 0.5 * $sheet}]] ohm of a half-square rppd"
    }
    set length [snap [expr {($resistance - $ends) / $sheet * $filter_resistor_width}]]

    # Capacitor field between the spine and the vss strap
    set strap_x [expr {$width - $filter_strap}]
    set active_right [snap [expr {$strap_x - 0.85}]]
    set gate_width [snap [expr {$active_right - $filter_active_x}]]
    set mim_right [snap [expr {$width - $filter_strap + 0.2 - $filter_mim_via4}]]
    set mim_width [snap [expr {$mim_right - $filter_mim_x}]]
    set resistor_right [expr {$filter_resistor_x + $filter_resistor_width}]
    if {$gate_width < 1.0 || $mim_width < 1.14 || $resistor_right + 1.6 > $strap_x} {
        error "$command: -width $width is too narrow for the resistor and one capacitor"
    }

    # PMOS gate rows, rounded to whole rows, and MIM for the rest
    set gate_area [expr {$gate_width * $filter_gate_length}]
    set rows [expr {int(round($pmos / $gate_area))}]
    if {$pmos > 0 && $rows == 0} {
        set rows 1
    }
    set pmos_ff [expr {$rows * $gate_area * $pmos_density}]
    set mim_ff [expr {$farads * 1e15 - $pmos_ff}]
    if {$mim_ff < $mim_density * 1.3} {
        error "$command: -pmos $pmos alone gives [format %.1f [expr {$pmos_ff / 1000}]] pF, which leaves no MIM plate under -c [dict get $values -c]"
    }
    set mim_area [expr {$mim_ff / $mim_density}]
    set plates [expr {int(ceil($mim_area / $filter_plate_max))}]
    set plate_height [snap [expr {$mim_area / $plates / $mim_width}]]

    # Stack from the top edge: pin strip, resistor, gate rows
    set resistor_top 0.6
    set resistor_bottom [expr {$resistor_top + $filter_head + $length}]
    set tie 0.3
    set contact_row [expr {[rule Cnt.a] + [rule Cnt.c] + [rule Cnt.f]}]
    set row_pitch [expr {$tie + 2 * $filter_tie_gap + 2 * $contact_row + $filter_gate_length}]
    set rows_top [expr {$resistor_bottom + $filter_head + 1.6}]
    set rows_bottom [expr {$rows_top + $rows * $row_pitch + ($rows > 0 ? $tie : 0)}]

    # Cell height from the deeper of the devices and the MIM plates
    set mim_top 2.3
    set mim_foot [expr {0.3 + $filter_gap}]
    set mim_height [expr {$plates * $plate_height + ($plates - 1) * $filter_mim_space}]
    set height [snap [expr {max($rows_bottom + 1.0, $mim_top + $mim_height + $mim_foot)}]]

    set ties {}
    set gates {}
    set y [expr {$height - $rows_top}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend ties [snap [expr {$y - $tie}]]
        set gate_top [expr {$y - $tie - $filter_tie_gap - $contact_row}]
        lappend gates [snap [expr {$gate_top - $filter_gate_length}]]
        set y [expr {$y - $row_pitch}]
    }
    if {$rows > 0} {
        lappend ties [snap [expr {$y - $tie}]]
    }

    set boxes {}
    set y $mim_foot
    for {set plate 0} {$plate < $plates} {incr plate} {
        lappend boxes [list $filter_mim_x [snap $y] $mim_right [snap [expr {$y + $plate_height}]]]
        set y [expr {$y + $plate_height + $filter_mim_space}]
    }

    set drawn_ff [expr {$rows * $gate_area * $pmos_density + $plates * $mim_width * $plate_height * $mim_density}]
    return [dict create name $name width $width height $height \
        resistor [dict create w $filter_resistor_width l $length x $filter_resistor_x \
            top [snap [expr {$height - $resistor_top}]] head $filter_head bottom [snap [expr {$height - $resistor_bottom}]]] \
        pmos [dict create w $gate_width l $filter_gate_length count $rows x0 $filter_active_x x1 $active_right \
            ties $ties gates $gates tie $tie contact_row $contact_row] \
        mim [dict create w $mim_width l $plate_height count $plates boxes $boxes] \
        strap_x $strap_x \
        capacitance_pf [expr {$drawn_ff / 1000.0}] \
        resistance_ohm [expr {$ends + $length / $filter_resistor_width * $sheet}] \
        pmos_um2 [expr {$rows * $gate_area}] \
        mim_um2 [expr {$plates * $mim_width * $plate_height}] \
        area_um2 [expr {$width * $height}]]
}

# Draw a filter: rppd from vdd to vdd_int, PMOS capacitors and MIM plates
# from vdd_int to vss, pins on the top edge where the column's rails arrive
proc emprow::filter {args} {
    set plan [filter_plan {*}$args]
    set name [dict get $plan name]
    return [fresh_cell $name {
        set rails [column_rails emprow::filter [dict get $plan width]]
        cellname create $name
        load $name
        draw_filter $plan $rails
    }]
}

# The row column's rails at its foot, moved so that its right edge meets width
proc emprow::column_rails {command width} {
    set sizes [read_sizes $command [sizes_file]]
    set frame [slice_frame $command [slice_values $command [slice_arguments $sizes]]]
    dict with frame {}
    set shift [expr {$width - $right}]
    if {$shift < 0} {
        error "$command: -width $width is narrower than the row column's [format %.3f $right] um"
    }
    set tie $emprow::tie_width
    return [list \
        vss [list [snap [expr {$gate_x + $shift}]] [snap [expr {$gate_x + $tie + $shift}]]] \
        vdd_int [list [snap [expr {$driver_x + $shift}]] [snap [expr {$driver_x + $rail + $shift}]]] \
        vss [list [snap [expr {$width - $tie}]] $width]]
}

# Via1 to Via4 at one spot, with Metal2 to Metal4 landings of the kit's least area
proc emprow::up_to_metal5 {x y} {
    variable via
    variable via_cap
    variable landing
    foreach layer {via1 via2 via3 via4} {
        rect $layer $x $y [expr {$x + $via}] [expr {$y + $via}]
    }
    set left [snap [expr {$x + ($via - $landing) / 2}]]
    foreach layer {metal2 metal3 metal4} {
        rect $layer $left $y [expr {$left + $landing}] [expr {$y + $via}]
    }
}

# Contacts of one kind in a row from x0 to x1 at height y
proc emprow::contact_line {layer x0 x1 y} {
    set size [rule Cnt.a]
    foreach x [contact_spots $x0 $x1] {
        rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
    }
}

# Contacts of one kind in a column from y0 to y1 at x
proc emprow::contact_column {layer x y0 y1} {
    set size [rule Cnt.a]
    foreach y [contact_spots $y0 $y1] {
        rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
    }
}

proc emprow::draw_filter {plan rails} {
    variable via
    variable filter_spine
    variable filter_plate_x
    variable filter_mim_contact
    variable filter_stack_step
    variable filter_top_via
    variable filter_tie_gap
    dict with plan {}
    set inset [rule Cnt.c]
    set size [rule Cnt.a]
    lassign $filter_spine spine0 spine1
    set strap0 $strap_x
    set top $height

    # Resistor: contacted poly heads around the rppd body
    dict with resistor {
        set x1 [expr {$x + $w}]
        rect poly $x [expr {$top - $head}] $x1 $top
        rect pres $x $bottom $x1 [expr {$top - $head}]
        rect poly $x [expr {$bottom - $head}] $x1 $bottom
        contact_line polycont [expr {$x + $inset}] [expr {$x1 - $inset}] [expr {$top - $inset - $size}]
        contact_line polycont [expr {$x + $inset}] [expr {$x1 - $inset}] [expr {$bottom - $head + $inset}]
        set resistor_right $x1
        set low_head [expr {$bottom - $head}]
    }

    # vdd pin strip over the upper head, the lower head tied into the spine
    set pin_right [expr {$resistor_right + 0.3}]
    rect metal1 0 [expr {$height - 1.0}] $pin_right $height
    rect metal1 $spine0 [expr {$low_head + $inset - 0.05}] [expr {$resistor_right - 0.02}] [expr {$low_head + $inset + $size + 0.05}]

    # PMOS rows, each gate between two well ties that share its drain and source metal
    dict with pmos {
        if {$count > 0} {
            set well_top [expr {[lindex $ties 0] + $tie + 0.24}]
            set well_bottom [expr {[lindex $ties end] - 0.24}]
            rect nwell [expr {$x0 - 0.31}] $well_bottom [expr {$x1 + 0.31}] $well_top
            foreach y $ties {
                rect nsubdiff $x0 $y $x1 [expr {$y + $tie}]
                contact_line nsubdiffcont [expr {$x0 + $inset}] [expr {$x1 - $inset}] [expr {$y + $inset}]
            }
            foreach y $gates {
                set y1 [expr {$y + $l}]
                set low [expr {$y - $contact_row}]
                set high [expr {$y1 + $contact_row}]
                rect pdiff $x0 $low $x1 $high
                rect poly [expr {$x0 - 0.18}] $y [expr {$x1 + 0.55}] $y1
                contact_line pdiffc [expr {$x0 + $inset}] [expr {$x1 - $inset}] [expr {$low + $inset}]
                contact_line pdiffc [expr {$x0 + $inset}] [expr {$x1 - $inset}] [expr {$high - $inset - $size}]
                contact_column polycont [expr {$x1 + 0.32}] [expr {$y + $inset}] [expr {$y1 - $inset}]
                rect metal1 [expr {$x1 + 0.27}] [expr {$y + 0.02}] $strap0 [expr {$y1 - 0.02}]
            }

            # Metal1 over each tie and the drain and source rows beside it
            foreach y $ties {
                set low [expr {$y - $filter_tie_gap - $contact_row + $inset}]
                set high [expr {$y + $tie + $filter_tie_gap + $contact_row - $inset}]
                if {$y == [lindex $ties end]} { set low $y }
                if {$y == [lindex $ties 0]} { set high [expr {$y + $tie}] }
                rect metal1 $spine0 $low $x1 $high
            }
        }
    }

    # Spine of vdd_int: Metal1 to Metal5 strips, stacked vias and TopVia1 to the MIM top plates
    set spine_foot 0.3
    set spine_top [expr {$height - 1.25}]
    set plates_top [expr {$height - 2.3}]
    rect metal1 $spine0 $spine_foot $spine1 $spine_top
    rect metal2 $spine0 $spine_foot $spine1 [expr {$height - 1.6}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $spine0 $spine_foot $spine1 $plates_top
    }
    set middle [expr {($spine0 + $spine1) / 2}]
    for {set y [expr {$spine_foot + 0.3}]} {$y + $filter_top_via < $plates_top - 0.3} {set y [expr {$y + $filter_stack_step}]} {
        up_to_metal5 [snap [expr {$middle - $via / 2}]] [snap $y]
        set top_via [snap [expr {$y + $filter_stack_step / 2}]]
        if {$top_via + $filter_top_via < $plates_top - 0.3} {
            rect via5 [snap [expr {$middle - $filter_top_via / 2}]] $top_via \
                [snap [expr {$middle + $filter_top_via / 2}]] [expr {$top_via + $filter_top_via}]
        }
    }

    # vss strap on the right edge over a substrate tie, stacked up to the Metal5 plate
    set plate_top [expr {$height - 0.6}]
    rect psubdiff [expr {$width - 0.3}] 0.3 $width [expr {$height - 0.3}]
    contact_column psubdiffcont [expr {$width - 0.3 + $inset}] [expr {0.3 + $inset}] [expr {$height - 0.3 - $inset}]
    rect metal1 $strap0 0.3 $width $plate_top
    rect metal1 [expr {$width - 0.3}] $plate_top $width $height
    rect metal5 $filter_plate_x 0.3 $width $plate_top
    set stack_x [snap [expr {$width - 0.55}]]
    for {set y 0.6} {$y + $via < $plate_top - 0.3} {set y [expr {$y + $filter_stack_step}]} {
        up_to_metal5 $stack_x [snap $y]
    }

    # MIM plates between the Metal5 plate and TopMetal1
    dict with mim {
        foreach box $boxes {
            lassign $box mx0 my0 mx1 my1
            rect mimcap $mx0 $my0 $mx1 $my1
            rect mimcc [expr {$mx0 + $filter_mim_contact}] [expr {$my0 + $filter_mim_contact}] \
                [expr {$mx1 - $filter_mim_contact}] [expr {$my1 - $filter_mim_contact}]
        }
        set field_top [lindex $boxes end 3]
        set field_right [lindex $boxes 0 2]
    }
    rect metal6 0 $spine_foot $field_right [expr {max($field_top, $plates_top)}]

    # Rails of the row column: vss stubs stacked to the plate, vdd_int taken to the spine on Metal2
    set rails_left {}
    foreach {net span} $rails {
        lassign $span rx0 rx1
        if {$net eq "vdd_int"} {
            set bar_low [expr {$height - 2.5}]
            rect metal1 $rx0 $bar_low $rx1 $height
            rect metal2 $spine0 $bar_low $rx1 [expr {$height - 1.6}]
            foreach y [list [expr {$bar_low + 0.1}] [expr {$bar_low + 0.52}]] {
                via1 [snap [expr {($rx0 + $rx1 - $via) / 2}]] [snap $y]
                via1 [snap [expr {$spine0 + 0.3}]] [snap $y]
                via1 [snap [expr {$spine0 + 0.72}]] [snap $y]
            }
            set vdd_int_span $span
        } elseif {$rx1 < $strap0} {
            set tie_low [expr {$low_head - 0.5}]
            rect psubdiff $rx0 $tie_low $rx1 [expr {$height - 0.3}]
            contact_column psubdiffcont [expr {$rx0 + $inset}] [expr {$tie_low + $inset}] [expr {$height - 0.3 - $inset}]
            rect metal1 $rx0 $tie_low $rx1 $height
            up_to_metal5 [snap [expr {($rx0 + $rx1 - $via) / 2}]] [snap [expr {$height - 0.9}]]
            lappend rails_left $span
        }
    }

    # Pins on the top edge
    label_port vdd metal1 0 [expr {$height - 1.0}] $pin_right $height 1
    lassign $vdd_int_span rx0 rx1
    label_port vdd_int metal1 $rx0 [expr {$height - 0.3}] $rx1 $height 2
    foreach span $rails_left {
        lassign $span rx0 rx1
        label_port vss metal1 $rx0 [expr {$height - 0.3}] $rx1 $height 3
    }
    label_port vss metal1 [expr {$width - 0.3}] [expr {$height - 0.3}] $width $height 3
    property FIXED_BBOX [list 0 0 $width $height]
    select clear
}
