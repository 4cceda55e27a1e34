# Row cell sizes and folding

namespace eval emprow {
    variable pitch 2.5
    variable length 0.13
    variable wn_unit 0.30
    variable wp_unit 0.60

    # Keep each finger short enough that its poly line and the cell width stay reasonable
    variable finger_max 6.0
    variable inv_fingers_max 2
}

# Round a length to the kit grid
proc emprow::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Narrowest finger that holds a contact row
proc emprow::finger_min {} {
    return [snap [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]]
}

proc emprow::size_tag {value} {
    return [string map {. p} [format %g $value]]
}

proc emprow::cell_name {kind size {skew 1} {taps 1}} {
    set name emprow_${kind}_[size_tag $size]
    if {$skew != 1} {
        append name _k[size_tag $skew]
    }
    if {!$taps} {
        append name _nt
    }
    return $name
}

# Read -name value pairs into a dict, naming the bad argument on error
proc emprow::options {command defaults arguments} {
    set values $defaults
    if {[llength $arguments] % 2} {
        set last [lindex $arguments end]
        if {[dict exists $defaults $last]} {
            error "$command: option $last needs a value"
        }
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "$command: unknown option $option"
        }
        dict set values $option $value
    }
    dict for {option value} $values {
        if {$value eq ""} {
            error "$command: option $option needs a value"
        }
    }
    return $values
}

proc emprow::positive {command option value} {
    if {![string is double -strict $value]} {
        error "$command: $option must be a number, not \"$value\""
    }
    if {$value <= 0} {
        error "$command: $option must be above zero, not $value"
    }
    return $value
}

proc emprow::check_finger {command what width} {
    variable finger_max
    variable pitch
    set low [finger_min]
    if {$width < $low - 1e-9} {
        error "$command: $what gives a [format %.3f $width] um finger, under the $low um that holds a contact"
    }
    if {$width > $finger_max + 1e-9} {
        error "$command: $what needs a [format %.3f $width] um finger, over the $finger_max um that the $pitch um pitch folds"
    }
}

# Fold an inverter of size S into equal fingers
proc emprow::fold_inv {size} {
    variable wn_unit
    variable wp_unit
    variable length
    variable inv_fingers_max
    set command emprow::inv
    positive $command -size $size

    set fingers 1
    for {set count $inv_fingers_max} {$count > 1} {incr count -1} {
        if {[snap [expr {$wn_unit * $size / $count}]] >= [finger_min]} {
            set fingers $count
            break
        }
    }
    set wn [snap [expr {$wn_unit * $size / $fingers}]]
    set wp [snap [expr {$wp_unit * $size / $fingers}]]
    check_finger $command "-size $size" $wn
    check_finger $command "-size $size" $wp
    return [dict create fingers $fingers wn $wn wp $wp l $length \
        wn_total [snap [expr {$fingers * $wn}]] wp_total [snap [expr {$fingers * $wp}]]]
}

# Size an N-input NAND: each series NMOS is N times the unit, each PMOS the unit times the skew
proc emprow::fold_nand {inputs size skew} {
    variable wn_unit
    variable wp_unit
    variable length
    set command emprow::nand
    if {$inputs ni 2 && $inputs ni 3} {
        error "$command: -inputs must be 2 or 3, not \"$inputs\""
    }
    positive $command -size $size
    positive $command -skew $skew

    set wn [snap [expr {$inputs * $wn_unit * $size}]]
    set wp [snap [expr {$wp_unit * $size * $skew}]]
    check_finger $command "-size $size" $wn
    check_finger $command "-size $size with -skew $skew" $wp
    return [dict create inputs $inputs fingers 1 wn $wn wp $wp l $length \
        wn_total $wn wp_total $wp]
}

# Name, ports and sizes of a cell from its generator arguments
proc emprow::describe {kind arguments} {
    switch -- $kind {
        inv {
            set values [options emprow::inv {-size {} -taps 1} $arguments]
            set fold [fold_inv [dict get $values -size]]
            set name [cell_name inv [dict get $values -size] 1 [taps_flag emprow::inv [dict get $values -taps]]]
            set inputs {a}
        }
        nand {
            set values [options emprow::nand {-inputs {} -size {} -skew 1 -taps 1} $arguments]
            set fold [fold_nand [dict get $values -inputs] [dict get $values -size] [dict get $values -skew]]
            set count [dict get $values -inputs]
            set name [cell_name nand$count [dict get $values -size] [dict get $values -skew] \
                [taps_flag emprow::nand [dict get $values -taps]]]
            set inputs [lrange {a b c} 0 [expr {$count - 1}]]
        }
        default {
            error "emprow: unknown cell kind \"$kind\""
        }
    }
    return [dict create kind $kind name $name inputs $inputs \
        ports [concat $inputs {y vdd vss}] taps [dict get $values -taps] fold $fold]
}

proc emprow::taps_flag {command value} {
    if {$value ni {0 1}} {
        error "$command: -taps must be 0 or 1, not \"$value\""
    }
    return $value
}
