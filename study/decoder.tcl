# Flat netlist of the 6-to-64 decoder for the study

namespace eval study {
    variable row_pitch 2.5
    variable rows 64
    variable pair_um [expr {2 * 2.5}]

    # Track order of the line field, left to right. No two lines of one group
    # whose numbers differ in exactly one bit are neighbours.
    variable line_order {0 3 5 6 1 2 4 7}

    variable library [file join [file dirname [file dirname [file normalize [info script]]]] tcl emprow]
}

# Load the block plans and cell folds of the layout
foreach part {rules fold column filter} {
    source [file join $study::library $part.tcl]
}

# Address pins, true then complement, and wordlines of the decoder
proc study::pins {} {
    set pins {}
    foreach prefix {a ab} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend pins $prefix$bit
        }
    }
    return $pins
}

proc study::wordlines {} {
    variable rows
    set wordlines {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend wordlines wl$row
    }
    return $wordlines
}

# Name a subcircuit by its size, 4.868 as 4p868
proc study::size_tag {size} {
    set text [string trimright [string trimright [format %.3f $size] 0] .]
    return [string map {. p} $text]
}

proc study::width {value} {
    return [format %.3fu $value]
}

proc study::gate_name {gate size skew} {
    set name ${gate}_[size_tag $size]
    if {$gate ne "inv" && $skew != 1} {
        append name _k[size_tag $skew]
    }
    return $name
}

# Shape an edge through two stages of inverters of one size, each with
# fanout - 1 side copies that drive fanout copies each, so that the edge
# leaving the second stage has the slope of a path at that fan-out. inverter is
# the command that places one inverter (name input output size), and outputs
# names the two stages' output nets.
proc study::shaping_stages {inverter tag input outputs size fanout} {
    set lines {}
    set net $input
    foreach stage {1 2} output $outputs {
        lappend lines [{*}$inverter ${tag}_shape$stage $net $output $size]
        for {set side 1} {$side < $fanout} {incr side} {
            set name ${tag}_shape${stage}_side$side
            lappend lines [{*}$inverter $name $output ${name}_y $size]
            for {set load 1} {$load <= $fanout} {incr load} {
                lappend lines [{*}$inverter ${name}_load$load ${name}_y ${name}_load_y$load $size]
            }
        }
        set net $output
    }
    return $lines
}

# Type out an inverter (Wn 0.30 S, Wp 0.60 S) or an N-input NAND (0.30 N S per
# series NMOS, 0.60 K S per PMOS). Inputs run from the one next to vss to the
# one next to the output. A folded gate takes the widths and fingers of its
# drawn cell instead, which round to the kit grid.
proc study::gate_subckt {gate size skew {folded 0}} {
    set name [gate_name $gate $size $skew]
    if {$gate eq "inv"} {
        if {$folded} {
            set fold [dict get [emprow::describe inv [list -size $size -taps 0]] fold]
            set n [width [dict get $fold wn_total]]
            set p [width [dict get $fold wp_total]]
            set fingers [dict get $fold fingers]
        } else {
            set n [width [expr {0.30 * $size}]]
            set p [width [expr {0.60 * $size}]]
            set fingers 1
        }
        return [list ".subckt $name a y vdd vss" \
            "XN y a vss vss sg13_lv_nmos w=$n l=0.13u ng=$fingers" \
            "XP y a vdd vdd sg13_lv_pmos w=$p l=0.13u ng=$fingers" \
            .ends]
    }
    if {![regexp {^nand([2-4])$} $gate -> inputs]} {
        error "study: unknown gate \"$gate\""
    }
    set names [lrange {a b c d} 0 [expr {$inputs - 1}]]
    if {$folded} {
        set fold [dict get [emprow::describe nand [list -inputs $inputs -size $size -skew $skew -taps 0]] fold]
        set n [width [dict get $fold wn]]
        set p [width [dict get $fold wp]]
    } else {
        set n [width [expr {0.30 * $inputs * $size}]]
        set p [width [expr {0.60 * $skew * $size}]]
    }
    set lines [list ".subckt $name $names y vdd vss"]
    set below vss
    foreach input $names index [lrange {1 2 3 4} 0 [expr {$inputs - 1}]] {
        set above [expr {$index == $inputs ? "y" : "n$index"}]
        lappend lines "XN$index $above $input $below vss sg13_lv_nmos w=$n l=0.13u ng=1"
        set below $above
    }
    foreach input $names index [lrange {1 2 3 4} 0 [expr {$inputs - 1}]] {
        lappend lines "XP$index y $input vdd vdd sg13_lv_pmos w=$p l=0.13u ng=1"
    }
    lappend lines .ends
    return $lines
}

# Place a gate: x<name> <inputs> <output> vdd_int vss <subckt>
proc study::place {name gate size skew inputs output} {
    return "x$name [join $inputs] $output vdd_int vss [gate_name $gate $size $skew]"
}

# Tracks of the line field with the pairs of rows that each one spans. A low
# line taps rows j to j + 56, so it spans the column. A high line runs from
# the predecoders at mid-height to its own eight rows.
proc study::tracks {row_gate} {
    variable line_order
    set tracks {}
    foreach line $line_order {
        lappend tracks low$line [list [expr {$line / 2}] [expr {($line + 56) / 2}]]
    }
    if {$row_gate eq "nand3"} {
        lappend tracks en_line [list 0 31]
    }
    foreach line $line_order {
        if {$line < 4} {
            lappend tracks high$line [list [expr {4 * $line}] 15]
        } else {
            lappend tracks high$line [list 16 [expr {4 * $line + 3}]]
        }
    }
    return $tracks
}

# Wire of the line field: one node per pair of rows on each track, a series
# resistor between nodes, coupling to the neighbouring track where it runs
# beside, and fringe to ground where it does not. The driver sits between
# pairs 15 and 16.
proc study::field {row_gate} {
    variable pair_um
    set tracks [tracks $row_gate]
    set names [dict keys $tracks]
    set lines [list "" "* Line field, [llength $names] Metal2 tracks"]
    set segment [expr {$pair_um / 0.20}]
    set half [expr {$segment / 2}]
    foreach name $names {
        lassign [dict get $tracks $name] first last
        for {set pair $first} {$pair < $last} {incr pair} {
            set next [expr {$pair + 1}]
            lappend lines "R${name}_$pair ${name}_$pair ${name}_$next {m2_rsh*$segment}"
        }

        # Driver node to the mid-height pairs
        foreach pair {15 16} {
            if {$pair >= $first && $pair <= $last} {
                lappend lines "R${name}_drive$pair $name ${name}_$pair {m2_rsh*$half}"
            }
        }
        for {set pair $first} {$pair <= $last} {incr pair} {
            lappend lines "C${name}_$pair ${name}_$pair vss {m2_ground*${pair_um}e-15}"
        }
    }

    # Coupling and fringe, pair by pair
    for {set index 0} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        lassign [dict get $tracks $name] first last
        foreach side {-1 1} {
            set other [lindex $names [expr {$index + $side}]]
            for {set pair $first} {$pair <= $last} {incr pair} {
                set beside 0
                if {$other ne "" && $index + $side >= 0} {
                    lassign [dict get $tracks $other] other_first other_last
                    set beside [expr {$pair >= $other_first && $pair <= $other_last}]
                }
                if {$beside && $side == 1} {
                    lappend lines "C${name}_${other}_$pair ${name}_$pair ${other}_$pair {m2_couple*${pair_um}e-15}"
                } elseif {!$beside} {
                    lappend lines "C${name}_fringe${side}_$pair ${name}_$pair vss {m2_fringe*${pair_um}e-15}"
                }
            }
        }
    }
    return $lines
}

# A short wire in pi sections with a tap at the end of each section
proc study::short_wire {name start length taps} {
    set lines {}
    set near $start
    set section [expr {double($length) / $taps}]
    for {set tap 1} {$tap <= $taps} {incr tap} {
        set far ${name}_$tap
        lappend lines \
            "R$far $near $far {m2_rsh*[expr {$section / 0.20}]}" \
            "C${far}_near $near vss {m2_bus*${section}e-15/2}" \
            "C${far}_far $far vss {m2_bus*${section}e-15/2}"
        set near $far
    }
    return $lines
}

# Netlist of rowdec6_core from a stage size dictionary of sizing/rowdec6.tcl,
# with one gate of each size, or in the layout's form where form is drawn. The
# topology study keeps the plain form, so that its topologies compare alike.
proc study::core {sizes {form plain}} {
    variable rows
    switch -- $form {
        plain {}
        drawn {
            if {![drawn $sizes]} {
                error "study: the drawn form needs the layout's five stages, no buffer and a NAND3 row gate"
            }
            return [drawn_core $sizes]
        }
        default {
            error "study: unknown form \"$form\", expected plain or drawn"
        }
    }
    set buffer [dict get $sizes buffer]
    set row_gate [dict get $sizes row_gate]
    set skew [dict get $sizes skew]
    set row_skew [expr {[dict exists $sizes row_skew] ? [dict get $sizes row_skew] : $skew}]
    set literal_um [lindex [dict get $sizes wire_um] 1]
    set pins [pins]
    set wordlines [wordlines]

    # Subcircuits of every size in use, the row gate with its own skew
    set used {}
    foreach group {low high} {
        set gates [dict get $sizes gates]
        if {$group eq "high" && $row_gate eq "nand2"} {
            set gates [lreplace $gates [expr {1 + $buffer}] [expr {1 + $buffer}] nand4]
        }
        set index 0
        foreach gate $gates size [dict get $sizes $group size] {
            set gate_skew [expr {$gate eq "inv" ? 1 : ($index == [llength $gates] - 2 ? $row_skew : $skew)}]
            dict set used [list $gate $size $gate_skew] 1
            incr index
        }
    }
    foreach size [dict get $sizes en size] {
        dict set used [list inv $size 1] 1
    }
    set lines {}
    foreach key [lsort [dict keys $used]] {
        lappend lines {*}[gate_subckt {*}$key]
    }

    lappend lines "" ".subckt rowdec6_core [join $pins] en [join $wordlines] vdd_int vss"

    # Predecoders: literal drivers, predecode gates and line drivers
    foreach group {low high} offset {0 3} {
        set size [dict get $sizes $group size]
        set gates [dict get $sizes gates]
        lappend lines "" "* Predecoder of the $group group"
        for {set bit 0} {$bit < 3} {incr bit} {
            set pin [expr {$bit + $offset}]
            foreach literal [list a$pin ab$pin] complement [list ab$pin a$pin] {
                if {$buffer} {
                    lappend lines [place buf_$literal inv [lindex $size 0] $skew $literal ${literal}_buf]
                    lappend lines [place drive_$literal inv [lindex $size 1] $skew ${literal}_buf lit_$literal]
                } else {
                    # The complement pin drives the literal, so that it keeps the pin's sense
                    lappend lines [place drive_$literal inv [lindex $size 0] $skew $complement lit_$literal]
                }
                lappend lines {*}[short_wire lit_$literal lit_$literal $literal_um 4]
            }
        }
        set stage [expr {1 + $buffer}]
        set predecode [expr {$group eq "high" && $row_gate eq "nand2" ? "nand4" : "nand3"}]
        set taken {}
        for {set line 0} {$line < 8} {incr line} {
            set inputs {}
            if {$predecode eq "nand4"} {
                lappend inputs en_buf
            }
            for {set bit 0} {$bit < 3} {incr bit} {
                set pin [expr {$bit + $offset}]
                set literal [expr {($line >> $bit) & 1 ? "a$pin" : "ab$pin"}]
                dict incr taken $literal
                lappend inputs lit_${literal}_[dict get $taken $literal]
            }
            lappend lines [place predecode_$group$line $predecode [lindex $size $stage] $skew $inputs ${group}${line}_b]
            lappend lines [place line_$group$line inv [lindex $size [expr {$stage + 1}]] $skew ${group}${line}_b $group$line]
        }
    }

    # Enable buffer, into the en track or the high group's predecode gates
    lappend lines "" "* Enable buffer"
    set net en
    set count [llength [dict get $sizes en size]]
    set last [expr {$row_gate eq "nand3" ? "en_line" : "en_buf"}]
    set index 0
    foreach size [dict get $sizes en size] {
        incr index
        set output [expr {$index == $count ? $last : "en_$index"}]
        lappend lines [place en_stage$index inv $size $skew $net $output]
        set net $output
    }

    # Rows: low line on the input next to the output, en next to vss
    set row_size [lindex [dict get $sizes low size] end-1]
    set driver_size [lindex [dict get $sizes low size] end]
    lappend lines "" "* Rows"
    for {set row 0} {$row < $rows} {incr row} {
        set pair [expr {$row / 2}]
        set low low[expr {$row % 8}]_$pair
        set high high[expr {$row / 8}]_$pair
        if {$row_gate eq "nand3"} {
            set inputs [list en_line_$pair $high $low]
        } else {
            set inputs [list $high $low]
        }
        lappend lines [place row$row $row_gate $row_size $row_skew $inputs row${row}_b]
        lappend lines [place driver$row inv $driver_size $skew row${row}_b wl$row]
    }

    lappend lines {*}[field $row_gate]
    lappend lines .ends
    return $lines
}

# Structure of the decoder's layout: five stages, no input buffer and a NAND3 row gate
proc study::drawn {sizes} {
    return [expr {[dict get $sizes gates] eq {inv nand3 inv nand3 inv} && [dict get $sizes buffer] == 0
        && [dict get $sizes row_gate] eq "nand3"}]
}

# Net of the core for a net of a predecoder plan. Literals t and c take the
# names of the pins whose sense they keep, and the lines take their group.
proc study::plan_net {group net} {
    set prefix [dict get [emprow::predec_group study::core $group] prefix]
    if {[regexp {^a_b(\d)$} $net -> bit]} {
        return ab$bit
    }
    if {[regexp {^t(\d)$} $net -> bit]} {
        return lit_a$bit
    }
    if {[regexp {^c(\d)$} $net -> bit]} {
        return lit_ab$bit
    }
    if {[regexp [format {^%s(\d.*)$} $prefix] $net -> rest]} {
        return $group$rest
    }
    return $net
}

# Place the equal copies of one gate of a plan side by side, all on the same
# nets. A gate of one copy keeps its own name, as in study::core.
proc study::place_copies {name gate size skew inputs output copies} {
    set lines {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set instance [expr {$copies == 1 ? $name : "${name}_$copy"}]
        lappend lines [place $instance $gate $size $skew $inputs $output]
    }
    return $lines
}

# Netlist of rowdec6_core in the layout's form: the gates of the predecoder,
# en buffer and row column plans of tcl/emprow, each folded as its cell is
# drawn and placed as the copies that its cell holds. The wire estimate is that
# of study::core, and each predecode gate takes the next tap of each of its
# literals, line by line.
proc study::drawn_core {sizes} {
    variable rows
    set command study::core
    set literal_um [lindex [dict get $sizes wire_um] 1]
    set placed {}
    set used {}

    # Predecoders: literal drivers, then each line's predecode gate and line driver
    foreach group {low high} {
        lappend placed "" "* Predecoder of the $group group"
        set taken {}
        foreach row [emprow::predec_rows $command $group $sizes] {
            foreach gate $row {
                if {$gate eq ""} {
                    continue
                }
                lassign $gate kind size skew inputs output copies
                dict set used [gate_name $kind $size $skew] [list $kind $size $skew]
                set output [plan_net $group $output]
                if {[regexp {^lit_(.*)$} $output -> literal]} {
                    set input [plan_net $group [lindex $inputs 0]]
                    lappend placed {*}[place_copies drive_$literal $kind $size $skew [list $input] $output $copies]
                    lappend placed {*}[short_wire $output $output $literal_um 4]
                    continue
                }
                if {$kind eq "nand3"} {
                    if {![regexp {^(.*)_b$} $output -> line]} {
                        error "$command: predecode gate output \"$output\" names no line"
                    }
                    set nets {}
                    foreach input $inputs {
                        set literal [plan_net $group $input]
                        dict incr taken $literal
                        lappend nets ${literal}_[dict get $taken $literal]
                    }
                    lappend placed {*}[place_copies predecode_$line $kind $size $skew $nets $output $copies]
                } else {
                    set input [plan_net $group [lindex $inputs 0]]
                    lappend placed {*}[place_copies line_$output $kind $size $skew [list $input] $output $copies]
                }
            }
        }
    }

    # Enable buffer: its stages in order into the en track
    lappend placed "" "* Enable buffer"
    set stage 0
    foreach row [emprow::enbuf_rows $command $sizes] {
        foreach gate $row {
            lassign $gate kind size skew inputs output copies
            dict set used [gate_name $kind $size $skew] [list $kind $size $skew]
            lappend placed {*}[place_copies en_stage[incr stage] $kind $size $skew $inputs $output $copies]
        }
    }

    # Rows: the column's slices, each input on its line's tap at the row's pair
    lappend placed "" "* Rows"
    set column [emprow::row_sizes $command "the study's sizes" $sizes]
    foreach slice [emprow::column_rows $command 0 $rows $column] {
        set row [dict get $slice row]
        set pair [expr {$row / 2}]
        set inputs {}
        foreach pin {a b c} {
            set line [dict get $slice lines $pin]
            switch -regexp -matchvar match -- $line {
                {^en$} {lappend inputs en_line_$pair}
                {^h(\d)$} {lappend inputs high[lindex $match 1]_$pair}
                {^l(\d)$} {lappend inputs low[lindex $match 1]_$pair}
            }
        }
        set gate [list nand3 [dict get $slice gate] [dict get $slice skew]]
        set driver [list inv [dict get $slice driver] 1]
        dict set used [gate_name {*}$gate] $gate
        dict set used [gate_name {*}$driver] $driver
        lappend placed [place row$row {*}$gate $inputs row${row}_b]
        lappend placed [place driver$row {*}$driver row${row}_b wl$row]
    }

    # Subcircuits of every gate in use, folded
    set lines {}
    foreach name [lsort [dict keys $used]] {
        lappend lines {*}[gate_subckt {*}[dict get $used $name] 1]
    }
    lappend lines "" ".subckt rowdec6_core [join [pins]] en [join [wordlines]] vdd_int vss"
    lappend lines {*}$placed {*}[field nand3] .ends
    return $lines
}

# Whole decoder: the supply filter between vdd and vdd_int, and the core
proc study::decoder {sizes} {
    set ports "[join [pins]] en [join [wordlines]]"
    return [list "" ".subckt rowdec6 $ports vdd vss" \
        "xfilter vdd vdd_int vss filter" \
        "xcore $ports vdd_int vss rowdec6_core" \
        .ends]
}
