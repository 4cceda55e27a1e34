# Ring oscillators of the minimum inverter

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell emprow_inv_1
set stages 11
set settle_cycles 2
set measured_cycles 5
set max_step_ps 2

# Allow eight periods of the fan-out-of-4 ring at each corner
set stop_ns {tt 13 ss 21 ff 9}

# Close a ring of inverters, each with a number of loaded side copies
proc ring {tag sides} {
    global stages
    set lines {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        set output ${tag}_n[expr {($stage + 1) % $stages}]
        lappend lines [char::copy $::cell ${tag}_stage$stage ${tag}_n$stage $output]
        for {set side 1} {$side <= $sides} {incr side} {
            lappend lines {*}[char::loaded $::cell ${tag}_stage${stage}_side$side $output 4]
        }
    }

    # Hold one node low at the operating point, so that the ring starts at once
    lappend lines ".ic v(${tag}_n0)=0"
    return $lines
}

# Measure each ring's period after it settles, and take the stage delay from it
proc control {half} {
    global stages settle_cycles measured_cycles
    set first [expr {$settle_cycles + 1}]
    set last [expr {$first + $measured_cycles}]
    set lines [list .control run]
    foreach tag {f1 f4} {
        lappend lines \
            "meas tran span_$tag trig v(${tag}_n0) val=$half rise=$first targ v(${tag}_n0) val=$half rise=$last" \
            "let tp_ring_${tag}_ps = span_$tag / $measured_cycles / (2 * $stages) * 1e12"
    }
    lappend lines \
        "let tp0_ring_ps = (tp_ring_f4_ps - tp_ring_f1_ps) / 3" \
        "let pinv_ring = tp_ring_f1_ps / tp0_ring_ps - 1" \
        "echo figure tp_ring_f1_ps \$&tp_ring_f1_ps" \
        "echo figure tp_ring_f4_ps \$&tp_ring_f4_ps" \
        "echo figure tp0_ring_ps \$&tp0_ring_ps" \
        "echo figure pinv_ring \$&pinv_ring" \
        .endc
    return $lines
}

if {$argc != 1} {
    puts stderr "usage: tclsh ring.tcl OUTROOT"
    exit 2
}
set outroot [lindex $argv 0]

foreach corner {tt ss ff} {
    set half [expr {[char::corner $corner vdd] / 2.0}]
    set body [list "Vdd vdd 0 {vdd}"]
    lappend body {*}[ring f1 0] {*}[ring f4 3]
    lappend body ".tran 1p [dict get $stop_ns $corner]n 0 ${max_step_ps}p" {*}[control $half]

    set folder [file join $outroot ring-$corner]
    char::write_run $folder sizing/char/ring.tcl "Ring oscillators of $cell, fan-out 1 and 4" $corner \
        [join $body \n] [list $cell]
    puts "ring: wrote $folder"
}
