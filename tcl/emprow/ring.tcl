# Guard ring around a block

namespace eval emprow {
    # The ring's pSD must clear the block's pSD by pSD.b, and both stick out
    # of their diffusion by pSD.c1, so that space sets the gap to the outline
    variable ring_gap [expr {max([rule Act.b], [rule NW.f], [rule pSD.j] + [rule pSD.c1], \
        [rule pSD.b] + 2 * [rule pSD.c1], [rule M1.e])}]
}

# Top-level labels of the loaded cell as {text layer x0 y0 x1 y1}
proc emprow::labels {command cell} {
    box values -100000um -100000um 100000um 100000um
    select area labels
    set texts [setlabel text]
    set boxes [setlabel box]
    set layers [setlabel layer]
    select clear

    # Magic repeats each label's text and box, and gives its layer once
    if {[llength $texts] != 2 * [llength $layers] || [llength $boxes] != [llength $texts]} {
        error "$command: Magic listed [llength $texts] label texts, [llength $boxes] boxes and [llength $layers] layers in $cell"
    }
    set found {}
    foreach layer $layers {text -} $texts {rect -} $boxes {
        lappend found [list $text $layer {*}$rect]
    }
    return $found
}

# Closed ring of substrate tie around the loaded cell, tied to its vss pins
proc emprow::ring {args} {
    set command emprow::ring
    set values [options $command {-around {}} $args]
    set cell [dict get $values -around]
    if {$cell ni [cellname list allcells]} {
        error "$command: no cell named \"$cell\" to draw a ring around"
    }

    set name ${cell}_ring
    return [fresh_cell $name {
        load $cell
        select top cell
        set outline [box values]
        select clear
        set labels [labels $command $cell]
        set ports {}
        foreach entry $labels {
            lappend ports [lindex $entry 0] [port [lindex $entry 0] index]
        }
        set ties [ring_ties $command $cell $outline $labels]

        cellname create $name
        load $name
        getcell $cell child 0 0 parent 0um 0um
        draw_ring $outline $ties
        foreach entry $labels {
            lassign $entry text layer x0 y0 x1 y1
            label_port $text $layer $x0 $y0 $x1 $y1 [dict get $ports $text]
        }
        select clear
    }]
}

# Metal1 vss pins on the outline, as {side x0 y0 x1 y1}
proc emprow::ring_ties {command cell outline labels} {
    lassign $outline left bottom right top
    set pins 0
    set ties {}
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1
        if {[string tolower $text] ne "vss"} { continue }
        incr pins
        if {$layer ne "metal1"} { continue }
        foreach side {bottom top left right} edge [list [expr {$y0 <= $bottom}] [expr {$y1 >= $top}] \
                [expr {$x0 <= $left}] [expr {$x1 >= $right}]] {
            if {$edge} {
                lappend ties [list $side $x0 $y0 $x1 $y1]
                break
            }
        }
    }
    if {$pins == 0} {
        error "$command: $cell has no vss pin to tie a ring to"
    }
    if {$ties eq ""} {
        error "$command: $cell has no Metal1 vss pin on its outline"
    }
    return $ties
}

proc emprow::draw_ring {outline ties} {
    variable ring_gap
    variable tie_width
    lassign $outline left bottom right top
    set gap $ring_gap
    set width $tie_width
    set x0 [snap [expr {$left - $gap - $width}]]
    set y0 [snap [expr {$bottom - $gap - $width}]]
    set x1 [snap [expr {$right + $gap + $width}]]
    set y1 [snap [expr {$top + $gap + $width}]]

    # Paint four sides of tie diffusion and Metal1, bottom and top across the corners
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 [expr {$y0 + $width}] [expr {$x0 + $width}] [expr {$y1 - $width}]] \
        [list [expr {$x1 - $width}] [expr {$y0 + $width}] $x1 [expr {$y1 - $width}]]]
    foreach side $sides {
        rect psubdiff {*}$side
        rect metal1 {*}$side
    }

    # Contact the bottom and top rows across their length, the sides between them
    set size [rule Cnt.a]
    set inset [rule Cnt.c]
    foreach y [list [expr {$y0 + $inset}] [expr {$y1 - $width + $inset}]] {
        foreach x [contact_spots [expr {$x0 + $inset}] [expr {$x1 - $inset}]] {
            rect psubdiffcont $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
    set low [expr {$y0 + $width - $inset + [rule Cnt.b]}]
    set high [expr {$y1 - $width + $inset - [rule Cnt.b]}]
    foreach x [list [expr {$x0 + $inset}] [expr {$x1 - $width + $inset}]] {
        foreach y [contact_spots $low $high] {
            rect psubdiffcont $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }

    # Run Metal1 from each vss pin on the outline straight out to the ring
    foreach tie $ties {
        lassign $tie side px0 py0 px1 py1
        switch -- $side {
            bottom { rect metal1 $px0 [expr {$y0 + $width}] $px1 $py1 }
            top    { rect metal1 $px0 $py0 $px1 [expr {$y1 - $width}] }
            left   { rect metal1 [expr {$x0 + $width}] $py0 $px1 $py1 }
            right  { rect metal1 $px0 $py0 [expr {$x1 - $width}] $py1 }
        }
    }
    property FIXED_BBOX [list $x0 $y0 $x1 $y1]
}
