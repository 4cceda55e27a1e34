# Row gate and wordline driver, full and halved

if {[info commands study::corner_lines] eq ""} {
    source [file join [file dirname [file normalize [info script]]] write.tcl]
}

namespace eval driver {
    # Input edge and windows, in ps
    # The falling input starts 2 ns after the rising one, several times the
    # slowest stage delays at SS, so every chain settles before it turns round.
    variable ramp_ps 30
    variable rise_ps 100
    variable fall_ps 2100
    variable stop_ps 4100
    variable max_step_ps 1

    # Pi sections of the predecoded line, one row gate at the end of each
    variable sections 8

    variable metal "sheet_res={m2_rsh} area_cap={m2_area} edge_cap={m2_edge}"
}

# Place an inverter or a NAND3 row gate on the bench's supply
proc driver::inverter {name input output size} {
    return "x$name $input $output vdd vss [study::gate_name inv $size 1]"
}

proc driver::row_gate {name inputs output size skew} {
    return "x$name [join $inputs] $output vdd vss [study::gate_name nand3 $size $skew]"
}

# One chain: shaping copies, the line driver on its loaded line, the row gate
# and a wordline driver of the given size on the full wl32
proc driver::chain {tag sizes driver_size} {
    variable sections
    variable metal
    set size [dict get $sizes low size]
    lassign [lrange $size end-2 end] line_size row_size
    set fanout [expr {round([lindex [dict get $sizes low effort] end-2])}]
    set row_skew [dict get $sizes row_skew]
    set lines [list "" "* Chain $tag, wordline driver of [study::size_tag $driver_size]"]

    # Shape the edge through two copies of the line driver at the line's fan-out
    lappend lines {*}[study::shaping_stages driver::inverter $tag in \
        [list ${tag}_shape1 ${tag}_shape2] $line_size $fanout]
    set net ${tag}_shape2

    # Drive the low group's line, with a row gate at every tap
    # The side rows hold their high line low and en high, as the other rows of
    # the old line do after a one-bit change, so their outputs stay high.
    lappend lines [inverter ${tag}_line_driver $net ${tag}_line $line_size]
    lappend lines {*}[study::short_wire ${tag}_line ${tag}_line [dict get $sizes wire_um low] $sections]
    for {set tap 1} {$tap < $sections} {incr tap} {
        set name ${tag}_side$tap
        lappend lines [row_gate $name [list vdd vss ${tag}_line_$tap] ${name}_b $row_size $row_skew]
        lappend lines [inverter ${name}_driver ${name}_b ${name}_wl [lindex $size end]]
    }

    # Drive the row gate on the input next to its output, with en and the high line held high
    lappend lines [row_gate ${tag}_row [list vdd vdd ${tag}_line_$sections] ${tag}_row_b $row_size $row_skew]
    lappend lines [inverter ${tag}_driver ${tag}_row_b ${tag}_wl $driver_size]
    lappend lines "x${tag}_wl32 ${tag}_wl vdd vss wl32 $metal"
    return $lines
}

# One delay from node to node, 50% to 50%, with its figure in ps
proc driver::delay {name from from_edge to to_edge window} {
    return [list \
        [string trimright ".meas tran $name trig $from val={vdd/2} $from_edge=1 $window\
            targ $to val={vdd/2} $to_edge=1 $window"] \
        ".meas tran ${name}_ps param='$name*1e12'"]
}

# Delays of one chain from the row gate's input to the far end of wl32, and
# split at the row gate's and the driver's outputs
proc driver::measures {tag} {
    variable fall_ps
    variable sections
    set points [list v(${tag}_line_$sections) v(${tag}_row_b) v(${tag}_wl) v(x${tag}_wl32.n32)]
    set late "td=[expr {$fall_ps - 100}]p"
    set lines {}

    # The first input edge deselects the row, the second selects it again
    foreach edge {fall rise} gate_edge {rise fall} input_edge {fall rise} window [list "" $late] {
        set edges [list $input_edge $gate_edge $edge $edge]
        foreach name [list ${tag}_$edge ${tag}_gate_$edge ${tag}_driver_$edge ${tag}_wire_$edge] \
                from {0 0 1 2} to {3 1 2 3} {
            lappend lines {*}[delay $name [lindex $points $from] [lindex $edges $from] \
                [lindex $points $to] [lindex $edges $to] $window]
        }
    }
    lappend lines ".meas tran ${tag}_delay_ps param='max(${tag}_rise_ps,${tag}_fall_ps)'"
    return $lines
}

# Deck of one corner: the full and the halved chain from one source, and a
# halved driver on the full chain's edge
proc driver::deck {sizes} {
    variable ramp_ps
    variable rise_ps
    variable fall_ps
    variable stop_ps
    variable max_step_ps
    variable metal
    set size [dict get $sizes low size]
    set full [lindex $size end]
    set half [expr {$full / 2.0}]
    set lines [list "* Row gate and wordline driver of the low group, the driver at [study::size_tag $full] and halved"]

    # Type out the gates in use
    set typed {}
    foreach key [list [list inv [lindex $size end-2] 1] [list nand3 [lindex $size end-1] [dict get $sizes row_skew]] \
            [list inv $full 1] [list inv $half 1]] {
        if {$key ni $typed} {
            lappend typed $key
            lappend lines {*}[study::gate_subckt {*}$key]
        }
    }

    set width [expr {$fall_ps - $rise_ps - $ramp_ps}]
    lappend lines "" "Vdd vdd 0 {vdd}" "Vss vss 0 0" \
        "Vin in 0 pulse(0 {vdd} ${rise_ps}p ${ramp_ps}p ${ramp_ps}p ${width}p 10n)"
    lappend lines {*}[chain full $sizes $full] {*}[chain half $sizes $half]

    # Copy the full chain's row gate output onto a halved driver. Its input edge
    # stays that of the full width, so only its own load changes.
    lappend lines "" "* Halved driver on the input edge of the full width" \
        "Eheld held_row_b 0 full_row_b 0 1" \
        [inverter held_driver held_row_b held_wl $half] \
        "xheld_wl32 held_wl vdd vss wl32 $metal"

    lappend lines "" ".tran 1p [expr {$stop_ps + $study::stop_margin_ps}]p 0 ${max_step_ps}p" ""
    lappend lines {*}[measures full] {*}[measures half]

    # Added delay of each edge and of the worse one, and its split: the cost of
    # the doubled load with the edge held, less what the row gate and the
    # sharper edge give back
    set late "td=[expr {$fall_ps - 100}]p"
    foreach edge {fall rise} gate_edge {rise fall} window [list "" $late] {
        lappend lines ".meas tran added_${edge}_ps param='half_${edge}_ps-full_${edge}_ps'"
        lappend lines {*}[delay held_$edge v(full_row_b) $gate_edge v(xheld_wl32.n32) $edge $window]
        lappend lines \
            ".meas tran held_cost_${edge}_ps param='held_${edge}_ps-full_driver_${edge}_ps-full_wire_${edge}_ps'" \
            ".meas tran given_back_${edge}_ps param='held_cost_${edge}_ps-added_${edge}_ps'"
    }
    lappend lines ".meas tran added_ps param='half_delay_ps-full_delay_ps'"
    return $lines
}

# Write one run folder per corner
proc study::driver_runs {sizes_path constants_path outroot {corners {tt ss ff}}} {
    source $sizes_path
    source $constants_path
    set sizes $rowdec6_wl32
    if {[dict get $sizes gates] ne {inv nand3 inv nand3 inv} || [dict get $sizes row_gate] ne "nand3"} {
        error "driver: [file tail $sizes_path] is not a five-stage path with a NAND3 row gate"
    }
    set wl32 [file join $::char::root spice wl32.spice]
    set folders {}
    foreach corner $corners {
        set body [concat \
            [corner_lines $corner [dict get $sg13g2 $corner] [dict get $sizes track_space_um] {}] \
            [list ".include $wl32" ""] [driver::deck $sizes]]
        set folder [file join $outroot driver-$corner]
        char::write_run $folder study/driver.tcl "emprow wordline driver halved" $corner [join $body \n]
        lappend folders $folder
    }
    return $folders
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 3 || $argc > 4} {
        puts stderr "usage: tclsh study/driver.tcl SIZES CONSTANTS OUTROOT ?CORNERS?"
        exit 2
    }
    if {[catch {study::driver_runs {*}$argv} folders]} {
        puts stderr "driver: $folders"
        exit 1
    }
    foreach folder $folders {
        puts "driver: wrote $folder"
    }
}
