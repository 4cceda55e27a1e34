# Unit delay of the minimum inverter

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell emprow_inv_1
set fanouts {1 2 3 4 6 8}
set rise_ps 100
set fall_ps 1300
set ramp_ps 30
set stop_ps 2600
set max_step_ps 1

# Drive one DUT through two shaping copies and load it by f loaded copies.
# Every stage before and after the DUT has the same fan-out f, so its input edge
# grows with the load as in a chain. A fixed fan-out-of-4 edge would add the
# edge's own effect to the slope and give a parasitic delay near 4.
proc block {fanout} {
    global rise_ps fall_ps ramp_ps
    set tag f$fanout
    set width [expr {$fall_ps - $rise_ps - $ramp_ps}]
    set lines [list "V${tag} ${tag}_in 0 pulse(0 {vdd} ${rise_ps}p ${ramp_ps}p ${ramp_ps}p ${width}p 10n)"]

    # Shape the edge through two copies, each with f - 1 loaded side copies
    set net ${tag}_in
    foreach stage {1 2} {
        lappend lines [char::copy $::cell ${tag}_shape$stage $net ${tag}_shape_y$stage]
        set net ${tag}_shape_y$stage
        for {set side 1} {$side < $fanout} {incr side} {
            lappend lines {*}[char::loaded $::cell ${tag}_shape${stage}_side$side $net $fanout]
        }
    }

    # Load the DUT by f copies that switch as in a chain
    lappend lines [char::copy $::cell ${tag}_dut $net ${tag}_dut_y]
    for {set index 1} {$index <= $fanout} {incr index} {
        lappend lines {*}[char::loaded $::cell ${tag}_fan$index ${tag}_dut_y $fanout]
    }
    return $lines
}

# Measure each fan-out and fit tp against f by least squares
proc control {half} {
    global fanouts
    set lines [list .control run]
    set names {}
    foreach fanout $fanouts {
        set tag f$fanout
        lappend lines \
            "meas tran hl_$tag trig v(${tag}_shape_y2) val=$half rise=1 targ v(${tag}_dut_y) val=$half fall=1" \
            "meas tran lh_$tag trig v(${tag}_shape_y2) val=$half fall=1 targ v(${tag}_dut_y) val=$half rise=1" \
            "let tp_${tag}_ps = (hl_$tag + lh_$tag) / 2 * 1e12"
        lappend names "\$&tp_${tag}_ps"
    }
    lappend lines \
        "compose fanout values $fanouts" \
        "compose tp values [join $names]" \
        "let slope = (mean(fanout * tp) - mean(fanout) * mean(tp)) / (mean(fanout * fanout) - mean(fanout) ^ 2)" \
        "let intercept = mean(tp) - slope * mean(fanout)" \
        "let tp0_ps = slope" \
        "let pinv = intercept / slope" \
        "let fit_error_ps = vecmax(abs(tp - intercept - slope * fanout))" \
        "echo figure tp0_ps \$&tp0_ps" \
        "echo figure pinv \$&pinv" \
        "echo figure fit_error_ps \$&fit_error_ps"
    foreach fanout $fanouts {
        lappend lines "echo figure tp_f${fanout}_ps \$&tp_f${fanout}_ps"
    }
    lappend lines .endc
    return $lines
}

if {$argc != 1} {
    puts stderr "usage: tclsh tp0.tcl OUTROOT"
    exit 2
}
set outroot [lindex $argv 0]

foreach corner {tt ss ff} {
    set half [expr {[char::corner $corner vdd] / 2.0}]
    set body [list "Vdd vdd 0 {vdd}"]
    foreach fanout $fanouts {
        lappend body {*}[block $fanout]
    }
    lappend body ".tran 1p ${stop_ps}p 0 ${max_step_ps}p" {*}[control $half]

    set folder [file join $outroot tp0-$corner]
    char::write_run $folder sizing/char/tp0.tcl "Unit delay of $cell against fan-out" $corner \
        [join $body \n] [list $cell]
    puts "tp0: wrote $folder"
}
