# Input capacitance benches

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh cap.tcl OUTROOT"
    exit 1
}
set out_root [file normalize [lindex $argv 0]]

# Input edge and windows, in ps
# The charge of a full swing depends only on the end states, so the ramp is
# not critical. Ramps of 20 ps and 200 ps move every figure by less than 0.05 %.
set ramp 75
set rise_at 100
set fall_at 1100
set window 1000

# Bias points and frequency of the AC sweep
# At 1 MHz every driven node follows the input, because the slowest output pole
# here is above 100 MHz. The NAND3 stack nodes above an off device are held by
# leakage alone and follow only in part, which moves the AC figures of inputs a
# and b by up to 2 % between 10 kHz and 1 MHz.
set bias_points 121
set frequency 1e6

# Inputs under test: figure name and source
set inputs {
    cinv vinv
    cnand3_a vnand_a
    cnand3_b vnand_b
    cnand3_c vnand_c
    cwl32 vwl
}

set cells {emprow_inv_1 emprow_nand3_2p03}
set wl32_path [file join $char::root spice wl32.spice]

# Drive a rising and then a falling edge
proc edge {source node vdd} {
    global ramp rise_at fall_at
    set points [list 0 0 ${rise_at}p 0 [expr {$rise_at + $ramp}]p $vdd \
        ${fall_at}p $vdd [expr {$fall_at + $ramp}]p 0]
    return "$source $node 0 dc 0 ac 1 pwl([join $points])"
}

# Build the circuits and the control block of one corner
proc deck_body {corner} {
    global window bias_points frequency inputs wl32_path
    set vdd [char::corner $corner vdd]
    set wire [char::corner $corner metal2]
    set wire_params [join [lmap {key value} $wire {string cat $key = $value}]]
    set lines {}

    lappend lines "" ".include $wl32_path" ""
    lappend lines "* Load of the row gate, four inverters of its drive"
    lappend lines ".subckt load_inv a y vdd vss"
    lappend lines "X1 y a vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1"
    lappend lines "X2 y a vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1"
    lappend lines ".ends" ""
    lappend lines "Vdd vdd 0 {vdd}" ""

    lappend lines "* Minimum inverter at fan-out of four"
    lappend lines [edge Vinv in_inv $vdd]
    lappend lines "Xinv in_inv y_inv vdd 0 emprow_inv_1"
    foreach index {1 2 3 4} {
        lappend lines "Xinv_load$index y_inv y_inv_load$index vdd 0 emprow_inv_1"
    }
    lappend lines ""

    lappend lines "* Row gate, one input switching and the others at vdd"
    foreach pin {a b c} {
        lappend lines [edge Vnand_$pin in_$pin $vdd]
        set ports [lmap other {a b c} {expr {$other eq $pin ? "in_$pin" : "vdd"}}]
        lappend lines "Xnand_$pin [join $ports] y_$pin vdd 0 emprow_nand3_2p03"
        foreach index {1 2 3 4} {
            lappend lines "Xnand_${pin}_load$index y_$pin y_${pin}_load$index vdd 0 load_inv"
        }
    }
    lappend lines ""

    lappend lines "* Wordline load and its lumped equivalent"
    lappend lines [edge Vwl wl $vdd]
    lappend lines "Xwl32 wl vdd 0 wl32 $wire_params"
    lappend lines [edge Vwl_lumped wl_lumped $vdd]
    lappend lines "Xwl32_lumped wl_lumped vdd 0 wl32_lumped $wire_params"
    lappend lines ""

    lappend lines ".control"
    lappend lines "* Create the sweep sums before any analysis"
    lappend lines "* Vectors made in the const plot stay visible and writable from every later plot."
    foreach {name source} $inputs {
        lappend lines "let sum_$name = 0"
    }
    lappend lines "let point = 0" ""

    lappend lines "* Integrate the input charge over each edge"
    lappend lines "tran 0.5p [expr {2 * $window}]p 0 0.5p"
    set sources [concat $inputs {cwl32_lumped vwl_lumped}]
    foreach {name source} $sources {
        lappend lines "meas tran q_${name}_rise integ i($source) from=0 to=${window}p"
        lappend lines "meas tran q_${name}_fall integ i($source) from=${window}p to=[expr {2 * $window}]p"
        lappend lines "let ${name}_ff = (q_${name}_fall - q_${name}_rise)/2/$vdd*1e15"
        lappend lines "echo figure ${name}_ff \$&${name}_ff"
    }
    lappend lines ""

    lappend lines "* Sweep the input bias and integrate the AC capacitance"
    lappend lines "while point < $bias_points"
    lappend lines "  let bias = point*$vdd/[expr {$bias_points - 1}]"
    foreach {name source} $inputs {
        lappend lines "  alter $source dc = bias"
    }
    lappend lines "  ac lin 1 $frequency $frequency"
    lappend lines "  let weight = 1"
    lappend lines "  if point = 0 | point = [expr {$bias_points - 1}]"
    lappend lines "    let weight = 0.5"
    lappend lines "  end"
    foreach {name source} $inputs {
        lappend lines "  let sum_$name = sum_$name - weight*imag(i($source))"
    }
    lappend lines "  destroy \$curplot"
    lappend lines "  let point = point + 1"
    lappend lines "end"
    foreach {name source} $inputs {
        lappend lines "let ${name}_ac_ff = sum_$name/(2*pi*$frequency)/[expr {$bias_points - 1}]*1e15"
        lappend lines "echo figure ${name}_ac_ff \$&${name}_ac_ff"
    }
    lappend lines "quit" ".endc"
    return [join $lines \n]
}

# Write one deck per corner
foreach corner {tt ss ff} {
    set folder [file join $out_root cap-$corner]
    puts "cap: writing $folder"
    char::write_run $folder sizing/char/cap.tcl "Input capacitance" $corner [deck_body $corner] $cells
}
