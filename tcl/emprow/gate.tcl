# Inverter and NAND at the row pitch

namespace eval emprow {
    # Gate-to-gate space inside a series stack
    variable stack_space [rule Gat.b]
}

proc emprow::inv {args} {
    set spec [describe inv $args]
    set fingers [dict get $spec fold fingers]
    if {$fingers == 1} {
        set nrows {{cont vss} {gate 0} {cont y}}
        set prows {{cont vdd} {gate 0} {cont y}}
        set lines {a}
    } else {
        set nrows {{cont vss} {gate 0} {cont y} {gate 1} {cont vss}}
        set prows {{cont vdd} {gate 0} {cont y} {gate 1} {cont vdd}}
        set lines {a a}
    }
    return [build $spec $nrows $prows $lines]
}

# Series NMOS with input a at vss and the last input at the output, parallel PMOS
proc emprow::nand {args} {
    set spec [describe nand $args]
    set inputs [dict get $spec inputs]
    set nrows {{cont vss}}
    set prows {{cont vdd}}
    set index 0
    foreach input $inputs {
        if {$index > 0} {
            lappend nrows [list open n$index]
            lappend prows [list cont [expr {$index % 2 ? "y" : "vdd"}]]
        }
        lappend nrows [list gate $index]
        lappend prows [list gate $index]
        incr index
    }
    lappend nrows {cont y}
    lappend prows [list cont [expr {$index % 2 ? "y" : "vdd"}]]
    return [build $spec $nrows $prows $inputs]
}

# Draw the cell, deleting it again if anything fails
proc emprow::build {spec nrows prows lines} {
    set name [dict get $spec name]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
    if {[catch {draw $spec $nrows $prows $lines} message options]} {
        cellname delete $name
        return -options $options $message
    }
    return $name
}

proc emprow::draw {spec nrows prows lines} {
    variable pitch
    variable stack_space
    set fold [dict get $spec fold]
    set wn [dict get $fold wn]
    set wp [dict get $fold wp]
    set gate [rule Gat.a]
    set cut [rule Cnt.a]
    set tap [expr {$cut + 2 * [rule Cnt.c]}]
    set pad [expr {2 * $cut + [rule Cnt.b] + 2 * [rule Cnt.d]}]
    set pad_height [expr {$cut + 2 * [rule Cnt.d]}]
    set strip [rule M1.a]
    set shapes {}

    # Keep row metal one space from pad metal
    set row_metal_inset [expr {[rule Cnt.c] - [rule M1.c1]}]
    set pad_metal_inset [expr {[rule Cnt.d] - [rule M1.c1]}]
    set metal_clear [expr {[rule M1.b] - $row_metal_inset - $pad_metal_inset}]

    # Place the stacks, tops aligned and centred in the pitch
    set height [expr {max([stack_height $nrows], [stack_height $prows])}]
    set top [snap [expr {($pitch + $height) / 2}]]
    set nplaced [place_rows $nrows $top]
    set pplaced [place_rows $prows $top]
    foreach row $nplaced {
        lassign $row kind net y0 y1
        if {$kind eq "gate"} { set nline($net) [list $y0 $y1] }
    }
    foreach row $pplaced {
        lassign $row kind net y0 y1
        if {$kind eq "gate"} { set pline($net) [list $y0 $y1] }
    }

    # Columns: substrate tap, NMOS, jogs, pads, output strip, PMOS, well tap
    set xn0 [snap [expr {$tap + max([rule pSD.c1] + [rule pSD.j], [rule Gat.c] + [rule Gat.d], [rule Act.b])}]]
    set xn1 [expr {$xn0 + $wn}]
    set jogs {}
    foreach index [lsort -integer [array names nline]] {
        set drop [expr {[lindex $nline($index) 0] - [lindex $pline($index) 0]}]
        if {abs($drop) > 1e-6} { lappend jogs [list $index $drop] }
    }
    set jogs [lsort -real -decreasing -index 1 $jogs]
    set x [expr {$xn1 + [rule Gat.d]}]
    set jog_at {}
    foreach jog $jogs {
        dict set jog_at [lindex $jog 0] $x
        set x [expr {$x + $gate + $stack_space}]
    }
    set xpad [expr {$xn1 + $metal_clear}]
    if {[llength $jogs]} {
        set xpad [expr {max($xpad, $x)}]
    }
    set pad_right [expr {$xpad + $pad - $pad_metal_inset}]

    # Join the output rows straight across where NMOS and PMOS share the height, else through a strip
    set pnets {}
    foreach row $pplaced {
        lassign $row kind net y0 y1
        if {$kind eq "cont" && $net eq "y"} { lappend pnets $y0 }
    }
    set ny0 [lindex [lsearch -inline -index 1 $nplaced y] 2]
    set need_strip [expr {[llength [lsearch -all -exact -not $pnets $ny0]] > 0}]
    if {$need_strip} {
        set xs0 [expr {$pad_right + [rule M1.b]}]
        set xs1 [expr {$xs0 + $strip}]
        set xp0 [expr {$xs1 + [rule M1.b] - $row_metal_inset}]
    } else {
        set xp0 [expr {$pad_right + [rule M1.b] - $row_metal_inset}]
    }
    set xp0 [snap [expr {max($xp0, $xn1 + [rule NW.d] + [rule NW.c], $xn1 + [rule pSD.j] + [rule pSD.i])}]]
    set xp1 [expr {$xp0 + $wp}]
    set xt0 [snap [expr {$xp1 + max([rule pSD.i] + [rule pSD.c1], [rule Gat.c] + [rule Gat.d], [rule Act.b])}]]
    set width [snap [expr {$xt0 + $tap + [rule NW.e]}]]

    # Diffusion
    set nbottom [lindex $nplaced 0 2]
    set pbottom [lindex $pplaced 0 2]
    rect ndiff $xn0 $nbottom $xn1 $top
    rect pdiff $xp0 $pbottom $xp1 $top
    rect nwell [expr {$xp0 - [rule NW.c]}] 0 $width $pitch

    # Gate lines, jogged where the PMOS rows sit lower
    set left [expr {$xn0 - [rule Gat.c]}]
    set right [expr {$xp1 + [rule Gat.c]}]
    foreach index [lsort -integer [array names nline]] {
        lassign $nline($index) ny0 ny1
        lassign $pline($index) py0 py1
        if {[dict exists $jog_at $index]} {
            set xj [dict get $jog_at $index]
            rect poly $left $ny0 [expr {$xj + $gate}] $ny1
            rect poly $xj $py0 [expr {$xj + $gate}] $ny1
            rect poly $xj $py0 $right $py1
        } else {
            rect poly $left $ny0 $right $ny1
        }
    }

    # Input pads on each input's lowest line, joined to its other lines.
    # A pad hangs below its line, so that its metal stays M1.b from the output row above.
    set port 1
    set inputs {}
    foreach input $lines index [lsort -integer [array names pline]] {
        dict lappend inputs $input $index
    }
    dict for {input indices} $inputs {
        set low [lindex $pline([lindex $indices 0]) 1]
        set high [lindex $pline([lindex $indices end]) 1]
        rect poly $xpad [expr {$low - $pad_height}] [expr {$xpad + $pad}] $low
        if {$high > $low} {
            set middle [snap [expr {$xpad + ($pad - $gate) / 2}]]
            rect poly $middle $low [expr {$middle + $gate}] $high
        }
        set cy1 [expr {$low - [rule Cnt.d]}]
        set cy0 [expr {$cy1 - $cut}]
        set cx0 [expr {$xpad + [rule Cnt.d]}]
        set cx1 [expr {$xpad + $pad - [rule Cnt.d] - $cut}]
        rect polycont $cx0 $cy0 [expr {$cx0 + $cut}] $cy1
        rect polycont $cx1 $cy0 [expr {$cx1 + $cut}] $cy1
        rect metal1 [expr {$xpad + $pad_metal_inset}] $cy0 $pad_right $cy1
        label_port $input metal1 [expr {$xpad + $pad_metal_inset}] $cy0 $pad_right $cy1 $port
        dict set shapes pad $input [list [expr {$xpad + $pad_metal_inset}] $cy0 $pad_right $cy1]
        incr port
    }

    # NMOS contact rows: vss to the rail, output across the gap
    set count [llength $nplaced]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $nplaced $index] kind net y0 y1
        if {$kind ne "cont"} { continue }
        lassign [contact_row ndiffc $xn0 $xn1 $y0 [expr {$index == 0}]] mx0 my0 mx1 my1
        if {$net eq "vss"} {
            rect metal1 0 $my0 $mx1 $my1
        } else {
            set reach [expr {$need_strip ? $xs1 : $xp0}]
            rect metal1 $mx0 $my0 $reach $my1
            dict lappend shapes output n [list $mx0 $my0 $reach $my1]
            set output_label [list $xn1 $my0 $xpad $my1]
            set route_y [list $my0 $my1]
        }
    }

    # PMOS contact rows: vdd to the rail, output to the strip or straight across
    set low_y {}
    set count [llength $pplaced]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $pplaced $index] kind net y0 y1
        if {$kind ne "cont"} { continue }
        lassign [contact_row pdiffc $xp0 $xp1 $y0 [expr {$index == 0}]] mx0 my0 mx1 my1
        if {$net eq "vdd"} {
            rect metal1 $mx0 $my0 $width $my1
        } elseif {abs($my0 - [lindex $route_y 0]) < 1e-6} {
            rect metal1 $xn1 $my0 $mx1 $my1
            dict lappend shapes output p [list $xn1 $my0 $mx1 $my1]
        } else {
            rect metal1 $xs0 $my0 $mx1 $my1
            dict lappend shapes output p [list $xs0 $my0 $mx1 $my1]
            lappend low_y $my0
        }
    }
    if {$need_strip} {
        set bottom [tcl::mathfunc::min {*}$low_y]
        rect metal1 $xs0 $bottom $xs1 [lindex $route_y 1]
    }

    # Rails, with taps when the cell stands alone
    rect metal1 0 0 $tap $pitch
    rect metal1 $xt0 0 $width $pitch
    if {[dict get $spec taps]} {
        set tap0 [rule NW.e]
        set tap1 [expr {$pitch - [rule NW.e]}]
        rect psubdiff 0 $tap0 $tap $tap1
        rect nsubdiff $xt0 $tap0 [expr {$xt0 + $tap}] $tap1
        foreach y [contact_spots [expr {$tap0 + [rule Cnt.c]}] [expr {$tap1 - [rule Cnt.c]}]] {
            rect psubdiffcont [rule Cnt.c] $y [expr {[rule Cnt.c] + $cut}] [expr {$y + $cut}]
            rect nsubdiffcont [expr {$xt0 + [rule Cnt.c]}] $y [expr {$xt0 + [rule Cnt.c] + $cut}] [expr {$y + $cut}]
        }
    }

    # Ports and outline, with the shapes that a slice wires to
    dict set shapes width $width
    dict set shapes ndiff [list $xn0 $nbottom $xn1 $top]
    dict set shapes pdiff [list $xp0 $pbottom $xp1 $top]
    dict set shapes vss [list 0 0 $tap $pitch]
    dict set shapes vdd [list $xt0 0 $width $pitch]
    set emprow::shapes([dict get $spec name]) $shapes
    label_port y metal1 {*}$output_label $port
    label_port vdd metal1 $xt0 0 $width $pitch [incr port]
    label_port vss metal1 0 0 $tap $pitch [incr port]
    property FIXED_BBOX [list 0 0 $width $pitch]
    select clear
}
