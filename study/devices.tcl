# Supply filter device benches

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing char common.tcl]

namespace eval devices {
    # Resistor and capacitor sections of each corner, next to common.tcl's MOS ones
    variable libraries {
        tt {res res_typ cap cap_typ}
        ss {res res_wcs cap cap_wcs}
        ff {res res_bcs cap cap_bcs}
    }

    # Drawn geometry, in um
    # The MOS capacitors take the widest W of the model's valid range, which
    # sg13g2_moslv_parm.lib gives as W 0.15 to 10 um and L 0.13 to 10 um.
    variable geometry {
        pmos {w 10 l 5}
        nmos {w 10 l 5}
        mim {w 20 l 20}
        rsil {w 1 l 20}
        rppd {w 1 l 10}
    }

    # Temperature coefficients of the resistor bodies, from the rmod_rsil and
    # res_rppd models in resistors_mod.lib
    variable temperature_coefficients {
        rsil {tc1 3100e-6 tc2 0.3e-6}
        rppd {tc1 170e-6 tc2 0.4e-6}
    }

    # Edges of the charge benches, in ps, and the last step below vdd, in V
    # Each edge stops short of the rail for half a window, so the last step
    # gives the charge of a small swing at the rail's bias.
    variable ramp 75
    variable window 1000
    variable step 0.025

    # Rail bias sweep and frequency of the AC benches
    # The psp103va model is quasi-static, so the frequency only has to keep the
    # gate leakage conductance small against the capacitive admittance.
    variable bias_points 121
    variable frequency 1e6

    # Discharge window of the floating capacitors, in ns
    # The node droops by less than 1 % by the end of the window at every corner,
    # so the leakage stays within a few percent of its value at vdd.
    variable float_start 10
    variable float_stop 110

    # Voltage across the resistors, with pin 1 on the rail and bn at 0
    variable resistor_drop 0.05
}

proc devices::dimension {device key} {
    variable geometry
    return [dict get $geometry $device $key]
}

proc devices::area {device} {
    return [expr {[dimension $device w] * [dimension $device l]}]
}

proc devices::squares {device} {
    return [expr {double([dimension $device l]) / [dimension $device w]}]
}

proc devices::library {corner kind} {
    variable libraries
    return [dict get $libraries $corner $kind]
}

proc devices::geometry_text {device} {
    return "w=[dimension $device w]u l=[dimension $device l]u"
}

# Drive the rail to vdd less the step, then to vdd, and back the same way,
# one edge 100 ps into each half window
proc devices::edge {source node vdd} {
    variable ramp
    variable window
    variable step
    set half [expr {$window / 2}]
    set low [expr {$vdd - $step}]
    set points {0 0}
    foreach {start from to} [list 0 0 $low $half $low $vdd $window $vdd $low [expr {$window + $half}] $low 0] {
        lappend points [expr {$start + 100}]p $from [expr {$start + 100 + $ramp}]p $to
    }
    return "$source $node 0 pwl([join $points])"
}

# Place a MOS capacitor with its plate on node, the PMOS as d g s b = node 0 node node
# and the NMOS as 0 node 0 0
proc devices::mos {device name node} {
    if {$device eq "pmos"} {
        set pins [list $node 0 $node $node]
    } else {
        set pins [list 0 $node 0 0]
    }
    return "X$name [join $pins] sg13_lv_$device [geometry_text $device] ng=1"
}

# Build the devices and the control block of one corner
proc devices::deck_body {corner} {
    variable window
    variable step
    variable bias_points
    variable frequency
    variable float_start
    variable float_stop
    variable resistor_drop
    variable temperature_coefficients
    set vdd [char::corner $corner vdd]
    set delta [format %g [expr {[char::corner $corner temp] - 27.0}]]
    set half [expr {$window / 2}]
    set lines {}

    lappend lines ".lib cornerRES.lib [library $corner res]"
    lappend lines ".lib cornerCAP.lib [library $corner cap]" ""

    # Keep the edge, AC and floating copies apart, because ngspice notes every
    # operating point of a source whose DC value differs from its waveform's
    # start on stderr, and the notes can land inside a figure line of the log.
    lappend lines "* PMOS decoupling capacitor, source, drain and bulk on the plate and the gate at 0"
    lappend lines "* NMOS capacitor, gate on the plate and source, drain and bulk at 0"
    lappend lines "* Each has a copy driven by edges, one biased for AC, and one left floating at vdd"
    foreach device {pmos nmos} {
        lappend lines [edge V$device ${device}_plate $vdd]
        lappend lines [mos $device $device ${device}_plate]
        lappend lines "V${device}_ac ${device}_ac_plate 0 dc 0 ac 1"
        lappend lines [mos $device ${device}_ac ${device}_ac_plate]
        lappend lines [mos $device ${device}_float ${device}_float]
        lappend lines ".ic v(${device}_float)=$vdd" ""
    }

    lappend lines "* MIM capacitor driven by edges and held at vdd, and the kit's area value in fF/um2"
    lappend lines [edge Vmim mim_plate $vdd]
    lappend lines "Xmim mim_plate 0 cap_cmim [geometry_text mim]"
    lappend lines "Vmim_dc mim_dc_plate 0 {vdd}"
    lappend lines "Xmim_dc mim_dc_plate 0 cap_cmim [geometry_text mim]"
    lappend lines "Vmim_hand mim_hand 0 {cap_carea*1e15}" ""

    lappend lines "* Resistors, pin 1 on the rail, and sheet value times squares at the corner's temperature"
    foreach resistor {rsil rppd} {
        set tc1 [dict get $temperature_coefficients $resistor tc1]
        set tc2 [dict get $temperature_coefficients $resistor tc2]
        set squares [format %g [squares $resistor]]
        lappend lines "V${resistor}_1 ${resistor}_1 0 {vdd}"
        lappend lines "V${resistor}_2 ${resistor}_2 0 {vdd-$resistor_drop}"
        lappend lines "X$resistor ${resistor}_1 ${resistor}_2 0 $resistor [geometry_text $resistor] b=0"
        lappend lines "V${resistor}_hand ${resistor}_hand 0\
            {rsh_$resistor*$squares*(1+$tc1*($delta)+$tc2*($delta)*($delta))}"
    }
    lappend lines ""

    lappend lines ".control"
    lappend lines "* Create the sweep sums and the rail capacitances before any analysis"
    lappend lines "* Vectors made in the const plot stay visible and writable from every later plot."
    foreach device {pmos nmos} {
        lappend lines "let sum_$device = 0" "let ${device}_cap_vdd_ff_per_um2 = 0"
    }
    lappend lines "let point = 0" ""

    lappend lines "* Integrate the rail charge over the full swing and over the last step"
    lappend lines "tran 0.5p [expr {2 * $window}]p 0 0.5p"
    foreach device {pmos nmos mim} {
        set source V$device
        set area [area $device]
        foreach {name from to} [list low_rise 0 $half step_rise $half $window \
                step_fall $window [expr {$window + $half}] low_fall [expr {$window + $half}] [expr {2 * $window}]] {
            lappend lines "meas tran q_${device}_$name integ i($source) from=${from}p to=${to}p"
        }
        lappend lines "let ${device}_cap_ff_per_um2 = (q_${device}_step_fall + q_${device}_low_fall\
            - q_${device}_low_rise - q_${device}_step_rise)/2/$vdd/$area*1e15"
        lappend lines "echo figure ${device}_cap_ff_per_um2 \$&${device}_cap_ff_per_um2"
        if {$device ne "mim"} {
            lappend lines "let ${device}_cap_vdd_step_ff_per_um2 = (q_${device}_step_fall\
                - q_${device}_step_rise)/2/$step/$area*1e15"
            lappend lines "echo figure ${device}_cap_vdd_step_ff_per_um2 \$&${device}_cap_vdd_step_ff_per_um2"
        }
    }
    lappend lines ""

    lappend lines "* Sweep the rail bias and average the AC capacitance"
    lappend lines "while point < $bias_points"
    lappend lines "  let bias = point*$vdd/[expr {$bias_points - 1}]"
    foreach device {pmos nmos} {
        lappend lines "  alter V${device}_ac dc = bias"
    }
    lappend lines "  ac lin 1 $frequency $frequency"
    lappend lines "  let weight = 1"
    lappend lines "  if point = 0 | point = [expr {$bias_points - 1}]"
    lappend lines "    let weight = 0.5"
    lappend lines "  end"
    foreach device {pmos nmos} {
        lappend lines "  let sum_$device = sum_$device - weight*imag(i(V${device}_ac))"
    }
    lappend lines "  destroy \$curplot"
    lappend lines "  let point = point + 1"
    lappend lines "end"
    foreach device {pmos nmos} {
        set area [area $device]
        lappend lines "let ${device}_cap_ac_ff_per_um2 = sum_$device/(2*pi*$frequency)/[expr {$bias_points - 1}]/$area*1e15"
        lappend lines "echo figure ${device}_cap_ac_ff_per_um2 \$&${device}_cap_ac_ff_per_um2"
    }
    lappend lines ""

    lappend lines "* Take the small-signal capacitance at the rail bias"
    lappend lines "ac lin 1 $frequency $frequency"
    foreach device {pmos nmos} {
        set area [area $device]
        lappend lines "let ${device}_cap_vdd_ff_per_um2 = -imag(i(V${device}_ac))/(2*pi*$frequency)/$area*1e15"
        lappend lines "echo figure ${device}_cap_vdd_ff_per_um2 \$&${device}_cap_vdd_ff_per_um2"
    }
    lappend lines ""

    lappend lines "* Take the leakage and the resistances at the rail bias"
    lappend lines "* cap_cmim is a capacitor behind 55 mohm with no DC path, so its current is exactly 0."
    lappend lines "op"

    # Subtract from 0 rather than negate, because ngspice prints a negated 0 as -0
    foreach {device source} {pmos Vpmos_ac nmos Vnmos_ac mim Vmim_dc} {
        set area [area $device]
        lappend lines "let ${device}_leak_na_per_um2 = 0 - i($source)/$area*1e9"
        lappend lines "echo figure ${device}_leak_na_per_um2 \$&${device}_leak_na_per_um2"
    }
    lappend lines "let mim_cap_hand_ff_per_um2 = v(mim_hand)"
    lappend lines "echo figure mim_cap_hand_ff_per_um2 \$&mim_cap_hand_ff_per_um2"
    foreach resistor {rsil rppd} {
        lappend lines "* $resistor [geometry_text $resistor], [format %g [squares $resistor]] squares"
        lappend lines "let ${resistor}_ohm = $resistor_drop/(-i(V${resistor}_1))"
        lappend lines "let ${resistor}_ohm_per_sq = ${resistor}_ohm/[squares $resistor]"
        lappend lines "let ${resistor}_hand_ohm = v(${resistor}_hand)"
        foreach name [list ${resistor}_ohm ${resistor}_ohm_per_sq ${resistor}_hand_ohm] {
            lappend lines "echo figure $name \$&$name"
        }
    }
    lappend lines ""

    lappend lines "* Measure the droop of the floating copies, charged to vdd at the start"
    lappend lines "tran 0.1n ${float_stop}n 0 0.1n"
    foreach device {pmos nmos} {
        lappend lines "meas tran ${device}_float_start find v(${device}_float) at=${float_start}n"
        lappend lines "meas tran ${device}_float_stop find v(${device}_float) at=${float_stop}n"
        lappend lines "let ${device}_slope = (${device}_float_start - ${device}_float_stop)/[format %g [expr {($float_stop - $float_start) * 1e-9}]]"
        lappend lines "let ${device}_leak_slope_na_per_um2 = ${device}_cap_vdd_ff_per_um2*${device}_slope*1e-6"
        lappend lines "echo figure ${device}_leak_slope_na_per_um2 \$&${device}_leak_slope_na_per_um2"
    }
    lappend lines "quit" ".endc"
    return [join $lines \n]
}

# Write one deck per corner
proc devices::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh study/devices.tcl OUTROOT"
        exit 2
    }
    set out_root [file normalize [lindex $arguments 0]]
    foreach corner {tt ss ff} {
        set folder [file join $out_root devices-$corner]
        puts "devices: writing $folder"
        char::write_run $folder study/devices.tcl "Supply filter devices" $corner [deck_body $corner]
    }
}

# Run only when called as a script, because devices_collect.tcl sources this file
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    devices::main $argv
}
