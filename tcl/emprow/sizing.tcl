# Logical-effort sizing of the row decoder

package provide emprow::sizing 0.1

namespace eval emprow::sizing {
    # Logical effort and parasitic delay of each gate, with Wp/Wn = 2
    variable gates {
        inv   {g 1.0 p 1.0}
        nand2 {g 1.3333333333333333 p 2.0}
        nand3 {g 1.6666666666666667 p 3.0}
        nand4 {g 2.0 p 4.0}
    }
}

proc emprow::sizing::positive {what value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "sizing: $what must be a positive number, got \"$value\""
    }
    return $value
}

proc emprow::sizing::required {spec key {what constant}} {
    if {![dict exists $spec $key]} {
        error "sizing: $what $key is missing"
    }
    return [dict get $spec $key]
}

# Return g and p of a named gate
proc emprow::sizing::gate {name} {
    variable gates
    if {![dict exists $gates $name]} {
        error "sizing: unknown gate \"$name\", expected one of [dict keys $gates]"
    }
    return [dict get $gates $name]
}

# Fill in each stage's g, p, branching and wire
proc emprow::sizing::stages {stages} {
    if {[llength $stages] < 1} {
        error "sizing: the path needs N >= 1 stages, got [llength $stages]"
    }
    set filled {}
    set index 0
    foreach stage $stages {
        incr index
        set gate [gate [required $stage gate "stage $index key"]]
        set full [dict merge {branch 1 wire 0} $gate $stage]
        foreach key {g p branch} {
            positive "stage $index $key" [dict get $full $key]
        }
        set wire [dict get $full wire]
        if {![string is double -strict $wire] || $wire < 0} {
            error "sizing: stage $index wire must be zero or a positive capacitance, got \"$wire\""
        }
        lappend filled $full
    }
    return $filled
}

# Path effort H = F x B x G
proc emprow::sizing::path_effort {electrical branching logical} {
    foreach what {electrical branching logical} {
        positive "$what effort" [set $what]
    }
    return [expr {$electrical * $branching * $logical}]
}

# Stage effort h = H^(1/N)
proc emprow::sizing::stage_effort {path_effort count} {
    positive "path effort H" $path_effort
    if {![string is integer -strict $count] || $count < 1} {
        error "sizing: stage count N must be an integer of at least 1, got \"$count\""
    }
    return [expr {pow($path_effort, 1.0 / $count)}]
}

# Delay equation D = tp0 x (sum of p + N x h)
proc emprow::sizing::delay_equation {tp0 parasitics effort} {
    positive tp0 $tp0
    positive "stage effort h" $effort
    set sum 0.0
    foreach p $parasitics {
        set sum [expr {$sum + $p}]
    }
    return [expr {$tp0 * ($sum + [llength $parasitics] * $effort)}]
}

# Work each stage's input capacitance back from the load at stage effort h
proc emprow::sizing::work_back {stages load effort} {
    set inputs {}
    set next $load
    foreach stage [lreverse $stages] {
        dict with stage {
            set next [expr {($branch * $next + $wire) * $g / $effort}]
        }
        set inputs [linsert $inputs 0 $next]
    }
    return $inputs
}

# Effort that each stage actually bears with the given input capacitances
proc emprow::sizing::efforts {stages inputs load} {
    set efforts {}
    foreach stage $stages input $inputs next [lrange [concat $inputs [list $load]] 1 end] {
        dict with stage {
            lappend efforts [expr {$g * ($branch * $next + $wire) / $input}]
        }
    }
    return $efforts
}

# Find the equal stage effort that brings the wire-loaded path back to its input
proc emprow::sizing::solve_effort {stages load input} {
    set low 1e-3
    set high 1e4
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [work_back $stages $load $middle] 0] > $input} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low - 1.0 < 1e-13} {
            break
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Size one path from a dictionary of constants, load and stages
proc emprow::sizing::size {spec} {
    foreach key {tp0 cinv load input} {
        positive $key [required $spec $key]
    }
    set stages [stages [required $spec stages]]
    set load [dict get $spec load]
    set input [dict get $spec input]
    set cinv [dict get $spec cinv]

    # Efforts of the path
    set branching 1.0
    set logical 1.0
    set wired 0
    foreach stage $stages {
        set branching [expr {$branching * [dict get $stage branch]}]
        set logical [expr {$logical * [dict get $stage g]}]
        if {[dict get $stage wire] > 0} {
            set wired 1
        }
    }
    set electrical [expr {$load / $input}]
    set path [path_effort $electrical $branching $logical]
    set count [llength $stages]

    # Equal stage effort, solved again where wires load the stages
    if {$wired} {
        set effort [solve_effort $stages $load $input]
    } else {
        set effort [stage_effort $path $count]
    }

    set inputs [work_back $stages $load $effort]
    set sizes {}
    foreach stage $stages input $inputs {
        lappend sizes [expr {$input / ([dict get $stage g] * $cinv)}]
    }
    return [dict merge [dict create F $electrical B $branching G $logical H $path N $count \
        h $effort cin $inputs size $sizes] [path_delay [dict get $spec tp0] $stages $inputs $load]]
}

# Delay of a path whose input capacitances are fixed
proc emprow::sizing::path_delay {tp0 stages inputs load} {
    set efforts [efforts $stages $inputs $load]
    set parasitics {}
    set total 0.0
    foreach stage $stages borne $efforts {
        lappend parasitics [dict get $stage p]
        set total [expr {$total + [dict get $stage p] + $borne}]
    }
    return [dict create effort $efforts p $parasitics delay [expr {$tp0 * $total}]]
}

# Stages of the decoder path for the predecoded line of one group. The spec may
# leave out the input buffer (buffer 0), name another row gate (row_gate with
# row_g and row_p) and give a group its own predecode gate (GROUP_predecode).
proc emprow::sizing::decoder_stages {spec line_wire {group ""}} {
    set nand [dict create gate nand3]
    foreach key {g p} {
        if {[dict exists $spec nand3_$key]} {
            dict set nand $key [dict get $spec nand3_$key]
        }
    }
    set inverter [dict create gate inv]
    if {[dict exists $spec inv_p]} {
        dict set inverter p [dict get $spec inv_p]
    }

    # Row gate and predecode gate
    set row $nand
    if {[dict exists $spec row_gate]} {
        set row [dict create gate [dict get $spec row_gate]]
        foreach key {g p} {
            if {[dict exists $spec row_$key]} {
                dict set row $key [dict get $spec row_$key]
            }
        }
    }
    set predecode $nand
    if {$group ne "" && [dict exists $spec ${group}_predecode]} {
        set predecode [dict get $spec ${group}_predecode]
    }

    set buffer [expr {[dict exists $spec buffer] ? [dict get $spec buffer] : 1}]
    if {$buffer ni {0 1}} {
        error "sizing: buffer must be 0 or 1, got \"$buffer\""
    }
    set literal_wire [expr {[dict exists $spec literal_wire] ? [dict get $spec literal_wire] : 0}]
    set stages [list \
        [dict merge $inverter [dict create branch 4 wire $literal_wire]] \
        $predecode \
        [dict merge $inverter [dict create branch 8 wire $line_wire]] \
        $row \
        $inverter]
    if {$buffer} {
        set stages [linsert $stages 0 $inverter]
    }
    return $stages
}

# Size the decoder with the predecoded line driver of each group driving its own
# line. One group is sized as a whole path and the other group's predecoder into
# the row gates that it fixes, and the order with the smaller worse delay is kept.
proc emprow::sizing::decoder {spec} {
    foreach group {low high} {
        set wire($group) [required $spec ${group}_wire]
        if {![string is double -strict $wire($group)] || $wire($group) < 0} {
            error "sizing: ${group}_wire must be zero or a positive capacitance, got \"$wire($group)\""
        }
    }
    set best {}
    foreach {whole other} {low high high low} {
        set tried [decoder_order $spec $whole $other $wire($whole) $wire($other)]
        if {$best eq "" || [dict get $tried delay] < [dict get $best delay]} {
            set best $tried
        }
    }
    return $best
}

proc emprow::sizing::decoder_order {spec whole_group other whole_wire other_wire} {
    set whole [size [dict merge $spec [dict create stages [decoder_stages $spec $whole_wire $whole_group]]]]

    # Size the other group's predecoder into the row gates just fixed
    set count [llength [dict get $whole size]]
    set row [expr {$count - 2}]
    set row_gate [lindex [dict get $whole cin] $row]
    set other_stages [decoder_stages $spec $other_wire $other]
    set front [size [dict merge $spec [dict create load $row_gate \
        stages [lrange $other_stages 0 [expr {$row - 1}]]]]]

    set inputs [concat [dict get $front cin] [lrange [dict get $whole cin] $row end]]
    set stages [stages $other_stages]
    set sizes [concat [dict get $front size] [lrange [dict get $whole size] $row end]]
    set groups [dict create $whole_group $whole]
    dict set groups $other [dict merge [dict create h [dict get $front h] cin $inputs size $sizes] \
        [path_delay [dict get $spec tp0] $stages $inputs [dict get $spec load]]]

    set slower [expr {[dict get $groups low delay] >= [dict get $groups high delay] ? "low" : "high"}]
    return [dict create groups $groups delay [dict get $groups $slower delay] worst $slower whole $whole_group]
}

proc emprow::sizing::nand_inputs {inputs} {
    if {![string is integer -strict $inputs] || $inputs < 1 || $inputs > 4} {
        error "sizing: NAND inputs must be an integer from 1 to 4, got \"$inputs\""
    }
    return $inputs
}

# Logical effort of an N-input NAND with pull-up skew K, relative to the measured
# NAND3. Its input capacitance goes as 0.30 N + 0.60 K against 0.90 + 0.60, and
# the effort is the mean of the pull-down's and the pull-up's, whose strength
# goes as K.
proc emprow::sizing::nand_effort {inputs skew} {
    nand_inputs $inputs
    positive "NAND skew" $skew
    return [expr {(0.30 * $inputs + 0.60 * $skew) / 1.5 * (1 + 1.0 / $skew) / 2}]
}

# Parasitic delay of the same NAND: the output carries one NMOS drain of 0.30 N
# and N PMOS drains of 0.60 K each, again as the mean of both edges
proc emprow::sizing::nand_parasitic {inputs skew pinv} {
    nand_inputs $inputs
    positive "NAND skew" $skew
    positive "inverter parasitic delay pinv" $pinv
    return [expr {$inputs * $pinv * (1 + 2.0 * $skew) / 3 * (1 + 1.0 / $skew) / 2}]
}

# Metal2 capacitances per um of a track between two neighbours at the given
# space. Magic's extraction of the bus line at the minimum space and at the
# track space is taken as it is. Between the two, the ground term is
# interpolated, because the neighbours shield less of the fringe as they move
# away, and the coupling is scaled from the nearer measured space as
# 1 / (space + offset), the way Magic's sidewall rule goes.
proc emprow::sizing::track_wire {figures space {measured_space 0.21}} {
    foreach key {m2_isolated_ff_per_um m2_bus_ff_per_um m2_couple_ff_per_um m2_sidewall_offset_um
                 m2_track_space_um m2_track_bus_ff_per_um m2_track_couple_ff_per_um} {
        required $figures $key
    }
    positive "track space" $space
    set offset [dict get $figures m2_sidewall_offset_um]
    if {$space + $offset <= 0} {
        error "sizing: track space $space is below the sidewall offset [expr {-$offset}]"
    }
    set isolated [dict get $figures m2_isolated_ff_per_um]

    # Measured points: space, ground term and coupling to one neighbour
    set points {}
    foreach {at bus couple} [list $measured_space [dict get $figures m2_bus_ff_per_um] \
            [dict get $figures m2_couple_ff_per_um] \
            [dict get $figures m2_track_space_um] [dict get $figures m2_track_bus_ff_per_um] \
            [dict get $figures m2_track_couple_ff_per_um]] {
        positive "measured space" $at
        lappend points [list $at [expr {$bus - 2 * $couple}] $couple]
    }
    set points [lsort -real -index 0 $points]
    lassign $points near far
    lassign $near near_space near_ground near_couple
    lassign $far far_space far_ground far_couple

    # Take the nearer point's coupling, and the ground term between the two
    if {abs($space - $near_space) <= abs($space - $far_space)} {
        lassign $near at ground couple
    } else {
        lassign $far at ground couple
    }
    set couple [expr {$couple * ($at + $offset) / ($space + $offset)}]
    if {$far_space - $near_space > 1e-9 && $space > $near_space && $space < $far_space} {
        set ground [expr {$near_ground + ($far_ground - $near_ground) * ($space - $near_space) / ($far_space - $near_space)}]
    }
    set fringe [expr {($isolated - $ground) / 2}]
    return [dict create ground $ground couple $couple fringe $fringe bus [expr {$ground + 2 * $couple}]]
}
