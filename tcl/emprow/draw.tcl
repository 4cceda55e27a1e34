# Row cell drawing

namespace eval emprow {
    # Rows of a folded gate, bottom to top, as {kind net}
    #   gate LINE     poly line LINE crosses the diffusion
    #   cont NET      contacted source or drain
    #   open NET      uncontacted node inside a series stack
    variable gate_height 0.13
}

proc emprow::um {value} {
    return [format %.3fum $value]
}

proc emprow::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc emprow::label_port {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Place contacts of size Cnt.a in a line from a to b, centred, at the Cnt.b space
proc emprow::contact_spots {a b} {
    set size [rule Cnt.a]
    set step [expr {$size + [rule Cnt.b]}]
    set count [expr {int(floor(($b - $a + [rule Cnt.b]) / $step + 1e-9))}]
    if {$count < 1} {
        error "emprow: no room for a contact between $a and $b"
    }
    set used [expr {$count * $step - [rule Cnt.b]}]
    set start [snap [expr {$a + floor(($b - $a - $used) / 2 / [rule grid] + 1e-9) * [rule grid]}]]
    set spots {}
    for {set index 0} {$index < $count} {incr index} {
        lappend spots [expr {$start + $index * $step}]
    }
    return $spots
}

# Give each row its height and bottom edge, with the stack's top at top
proc emprow::place_rows {rows top} {
    set heights {}
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] kind
        set end [expr {$index == 0 || $index == $count - 1}]
        switch -- $kind {
            gate { set height $emprow::gate_height }
            cont {
                set height [expr {[rule Cnt.a] + 2 * [rule Cnt.f]}]
                if {$end} {
                    set height [expr {[rule Cnt.a] + [rule Cnt.f] + [rule Cnt.c]}]
                }
            }
            open { set height $emprow::stack_space }
            default { error "emprow: unknown row kind $kind" }
        }
        lappend heights $height
    }
    set total [expr [join $heights +]]
    set y [expr {$top - $total}]
    set placed {}
    foreach row $rows height $heights {
        lappend placed [list {*}$row [snap $y] [snap [expr {$y + $height}]]]
        set y [expr {$y + $height}]
    }
    return $placed
}

proc emprow::stack_height {rows} {
    set placed [place_rows $rows 0]
    return [expr {-[lindex $placed 0 2]}]
}

# Contact row of one device: returns the metal1 strip as {x0 y0 x1 y1}
proc emprow::contact_row {contact x0 x1 y0 bottom_end} {
    set size [rule Cnt.a]
    set cy0 [expr {$bottom_end ? $y0 + [rule Cnt.c] : $y0 + [rule Cnt.f]}]
    set cy1 [expr {$cy0 + $size}]
    set spots [contact_spots [expr {$x0 + [rule Cnt.c]}] [expr {$x1 - [rule Cnt.c]}]]
    foreach x $spots {
        rect $contact $x $cy0 [expr {$x + $size}] $cy1
    }
    set cap [rule M1.c1]
    return [list [expr {[lindex $spots 0] - $cap}] $cy0 [expr {[lindex $spots end] + $size + $cap}] $cy1]
}
