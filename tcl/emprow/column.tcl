# Row column: track field and slice list

namespace eval emprow {
    variable home [file dirname [file normalize [info script]]]

    # Line field, left to right. Lines of one group that differ in one bit
    # swap on a one-bit address change, so they never sit side by side.
    variable tracks {l0 l3 l5 l6 l1 l2 l4 l7 en h0 h3 h5 h6 h1 h2 h4 h7}
    variable track_width 0.20
    variable track_space 0.63
    variable rows_max 64

    # Design tap rule: the farthest any N+ or P+ part may lie from a tie of its own slice pair
    variable tap_rule 4.0

    # A stage too large for one cell is drawn as at most this many equal copies
    variable copies_max 15
}

proc emprow::sizes_file {} {
    variable home
    return [file normalize [file join $home .. .. sizing rowdec6_wl32.tcl]]
}

# Lines of the field in pin order: low group, high group, enable
proc emprow::lines {} {
    set lines {}
    foreach group {l h} {
        for {set line 0} {$line < 8} {incr line} { lappend lines $group$line }
    }
    lappend lines en
    return $lines
}

# Refuse a field where two lines of one group one bit apart are neighbours
proc emprow::check_tracks {command tracks} {
    if {[lsort $tracks] ne [lsort [lines]]} {
        error "$command: the track field must hold l0 to l7, h0 to h7 and en once each, not \"$tracks\""
    }
    foreach left [lrange $tracks 0 end-1] right [lrange $tracks 1 end] {
        if {$left eq "en" || $right eq "en"} { continue }
        if {[string index $left 0] ne [string index $right 0]} { continue }
        set bits [expr {[string range $left 1 end] ^ [string range $right 1 end]}]
        if {$bits && !($bits & ($bits - 1))} {
            error "$command: tracks $left and $right are neighbours but differ in one bit"
        }
    }
    return $tracks
}

# Lines of row R: low group R mod 8, high group R div 8
proc emprow::row_lines {row} {
    return [dict create a en b h[expr {$row / 8}] c l[expr {$row % 8}]]
}

# The variable that a generated Tcl file sets, read in a safe interpreter
proc emprow::read_setting {command path variable {what "sizes file"}} {
    if {![file readable $path]} {
        error "$command: no $what $path"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$command: $path cannot be read: $message"
    }
    if {[catch {$reader eval [list set $variable]} value]} {
        interp delete $reader
        error "$command: $path sets no $variable"
    }
    interp delete $reader
    return $value
}

# The sizing dictionary of a sizes file
proc emprow::read_stages {command path} {
    return [read_setting $command $path rowdec6_wl32]
}

# Row gate, driver and skew of the wl32 sizing, with its track space
proc emprow::read_sizes {command path} {
    return [row_sizes $command $path [read_stages $command $path]]
}

# Row gate, driver, skew and track space of a sizing dictionary read from path
proc emprow::row_sizes {command path sizes} {
    foreach key {gates row_skew track_space_um low high} {
        if {![dict exists $sizes $key]} {
            error "$command: $path has no $key"
        }
    }
    set gates [dict get $sizes gates]
    set low [dict get $sizes low size]
    set high [dict get $sizes high size]
    if {[llength $gates] != 5 || [lindex $gates 3] ne "nand3" || [llength $low] != 5 || [llength $high] != 5} {
        error "$command: $path does not size a five-stage path with a NAND3 row gate"
    }

    # One row gate serves both groups, so take the larger of the two sizes
    set gate [expr {max([lindex $low 3], [lindex $high 3])}]
    if {[lindex $low 4] != [lindex $high 4]} {
        error "$command: $path gives the two groups different wordline drivers"
    }
    return [dict create gate [format %g $gate] driver [format %g [lindex $low 4]] \
        skew [format %g [dict get $sizes row_skew]] space [format %g [dict get $sizes track_space_um]]]
}

# Rows of a column from -first and -count, as slice arguments
proc emprow::column_rows {command first count sizes} {
    variable rows_max
    foreach {option value} [list -first $first -count $count] {
        if {![string is integer -strict $value] || $value < 0} {
            error "$command: $option must be a whole number, not \"$value\""
        }
    }
    if {$first % 2} {
        error "$command: -first must be even, because rows come in mirrored pairs, not $first"
    }
    if {$count < 2 || $count % 2} {
        error "$command: -count must be an even number of rows from 2, not $count"
    }
    if {$first + $count > $rows_max} {
        error "$command: rows $first to [expr {$first + $count - 1}] pass the last row, [expr {$rows_max - 1}]"
    }
    set rows {}
    for {set row $first} {$row < $first + $count} {incr row} {
        lappend rows [dict create row $row mirrored [expr {$row % 2}] lines [row_lines $row] \
            gate [dict get $sizes gate] driver [dict get $sizes driver] skew [dict get $sizes skew]]
    }
    return $rows
}

proc emprow::column_name {first count} {
    if {$first == 0} {
        return emprow_rows$count
    }
    return emprow_rows${count}_from$first
}

# Address bits and line prefix of a predecoder group
proc emprow::predec_group {command group} {
    switch -- $group {
        low { return [dict create first 0 prefix l] }
        high { return [dict create first 3 prefix h] }
        default { error "$command: -group must be low or high, not \"$group\"" }
    }
}

proc emprow::predec_name {group} {
    return emprow_predec3_$group
}

# Farthest that a finger may run from the tie of its rail while its far end
# stays within the tap rule. A cell keeps its NMOS a gap from the vss rail,
# whose tie fills it, and its PMOS a gap from the vdd rail, whose tie sits in
# the middle of the rail.
proc emprow::finger_reach {kind} {
    variable tap_rule
    set gate [expr {[rule Gat.c] + [rule Gat.d]}]
    if {$kind eq "n"} {
        return [expr {$tap_rule - max([rule pSD.c1] + [rule pSD.j], $gate, [rule Act.b])}]
    }
    return [expr {$tap_rule - max([rule pSD.i] + [rule pSD.c1], $gate, [rule Act.b]) - [rule NW.e] / 2}]
}

# Size and count of the equal copies that one stage is drawn as: the fewest
# whose fingers fold and stay within the tap rule. The count is odd, because
# the copies alternate and must end on a vss rail at one side and a vdd rail
# at the other, as a single cell does.
proc emprow::stage {command kind size skew} {
    variable copies_max
    for {set copies 1} {$copies <= $copies_max} {incr copies 2} {
        set part $size
        if {$copies > 1} {
            set part [format %.3f [expr {double($size) / $copies}]]
        }
        if {$kind eq "inv"} {
            set failed [catch {fold_inv $part} fold]
        } else {
            set failed [catch {fold_nand 3 $part $skew} fold]
        }
        if {$failed} {
            # A finger too wide to fold asks for more copies, and anything else is an error
            if {![string match "*over the*" $fold]} {
                error "$command: $fold"
            }
            continue
        }
        if {[dict get $fold wn] <= [finger_reach n] + 1e-9 && [dict get $fold wp] <= [finger_reach p] + 1e-9} {
            return [list $part $copies]
        }
    }
    error "$command: a $kind of size $size needs more than $copies_max copies to keep its fingers within the tap rule"
}

# Rows of a predecoder, bottom up, each with the gate of its left slot and of
# its right slot (or none). A gate is {kind size skew inputs output copies},
# inputs ordered from the one next to vss, with the size of one copy. Six rows
# hold the literal drivers, the true literals first, so that the pins of one
# sense lie side by side. Eight rows hold a line each: its whole predecode gate
# and its whole line driver.
proc emprow::predec_rows {command group sizes} {
    set values [predec_group $command $group]
    set first [dict get $values first]
    set prefix [dict get $values prefix]
    foreach key {gates buffer skew first_stage} {
        if {![dict exists $sizes $key]} {
            error "$command: the sizes file has no $key"
        }
    }
    if {![dict exists $sizes $group size]} {
        error "$command: the sizes file has no $group size"
    }
    if {[lrange [dict get $sizes gates] 0 2] ne {inv nand3 inv} || [dict get $sizes buffer] != 0} {
        error "$command: the sizes file does not size literal driver, NAND3 and line driver with no input buffer"
    }
    lassign [dict get $sizes $group size] literal predecode driver
    set skew [dict get $sizes skew]

    # Literal drivers: the complement pin drives the true literal and the reverse
    set rows {}
    lassign [stage $command inv $literal 1] literal_part literal_copies
    foreach {sense pin} {t a_b c a} {
        for {set bit $first} {$bit < $first + 3} {incr bit} {
            lappend rows [list [list inv $literal_part 1 [list $pin$bit] $sense$bit $literal_copies] {}]
        }
    }

    # Predecode gates, bit 0 of the group next to vss and bit 2 next to the output, each into its line driver
    lassign [stage $command nand3 $predecode $skew] gate_part gate_copies
    lassign [stage $command inv $driver 1] driver_part driver_copies
    for {set line 0} {$line < 8} {incr line} {
        set inputs {}
        for {set index 0} {$index < 3} {incr index} {
            set bit [expr {$first + $index}]
            lappend inputs [expr {($line >> $index) & 1 ? "t$bit" : "c$bit"}]
        }
        set node $prefix${line}_b
        lappend rows [list [list nand3 $gate_part $skew $inputs $node $gate_copies] \
            [list inv $driver_part 1 [list $node] $prefix$line $driver_copies]]
    }
    return $rows
}

# Pins of a predecoder in port order
proc emprow::predec_ports {command group} {
    set values [predec_group $command $group]
    set first [dict get $values first]
    set ports {}
    foreach sense {a a_b} {
        for {set bit $first} {$bit < $first + 3} {incr bit} {
            lappend ports $sense$bit
        }
    }
    for {set line 0} {$line < 8} {incr line} {
        lappend ports [dict get $values prefix]$line
    }
    return [concat $ports {vdd vss}]
}

# Literal tracks left of the line field, nearest first
proc emprow::predec_literals {command group} {
    set first [dict get [predec_group $command $group] first]
    set literals {}
    foreach sense {t c} {
        for {set bit $first} {$bit < $first + 3} {incr bit} {
            lappend literals $sense$bit
        }
    }
    return $literals
}

# Rows of the en buffer: one row, each stage whole, from the en pin to the en track
proc emprow::enbuf_rows {command sizes} {
    if {![dict exists $sizes en size]} {
        error "$command: the sizes file has no en size"
    }
    set stages [dict get $sizes en size]
    if {[llength $stages] != 2} {
        error "$command: the sizes file gives the en buffer [llength $stages] stages, not 2"
    }
    lassign $stages first second
    lassign [stage $command inv $first 1] first_part first_copies
    lassign [stage $command inv $second 1] second_part second_copies
    return [list [list [list inv $first_part 1 {en} en_b $first_copies] \
        [list inv $second_part 1 {en_b} en_line $second_copies]]]
}

proc emprow::enbuf_ports {} {
    return {en en_line vdd vss}
}
