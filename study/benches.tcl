# Prototype delay, glitch and droop decks

namespace eval study {
    variable ramp_ps 30

    # Margin of the stop time off the 20 ps step grid. ngspice 45 can stop with
    # "timestep too small" when its last step lands a rounding error short of a
    # stop time on the grid.
    variable stop_margin_ps 7

    # Address edges of the droop deck after the droop starts, in ps
    variable alignments_ps {200 1000 1800 2000}

    # Aggressor of the droop deck: 120 mA through the 1 ohm supply resistance
    variable aggressor_ma 120
    variable aggressor_edge_ps 100
    variable aggressor_flat_ps 2000
}

# Transient to the stop time, at most 20 ps a step
proc study::transient {stop_ps} {
    variable stop_margin_ps
    return ".tran 1p [expr {$stop_ps + $stop_margin_ps}]p 0 20p"
}

# Bit b of an address
proc study::bit {address bit} {
    return [expr {($address >> $bit) & 1}]
}

# Piecewise-linear source of one bench driver's input. The driver inverts, so
# its input carries the complement of the pin. Each event is {time_ps address
# low_offset_ps high_offset_ps}.
proc study::pin_source {pin start events} {
    variable ramp_ps
    regexp {^(a|ab)([0-5])$} $pin -> sense bit
    set offset_index [expr {$bit < 3 ? 2 : 3}]
    set level [expr {[bit $start $bit] ^ ($sense eq "a")}]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach event $events {
        set time [expr {[lindex $event 0] + [lindex $event $offset_index]}]
        set next [expr {[bit [lindex $event 1] $bit] ^ ($sense eq "a")}]
        if {$next == $level} {
            continue
        }
        lappend points ${time}p [expr {$level ? "{vdd}" : 0}] \
            [expr {$time + $ramp_ps}]p [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "Vin_$pin in_$pin 0 pwl([join $points])"
}

# Bench drivers, loads and the decoder. Drivers sit on the node named by
# driver_supply, four minimum inverters each.
proc study::bench_core {start events watched driver_supply} {
    set lines [list "" "* Address drivers, four minimum inverters each"]
    foreach pin [pins] {
        lappend lines [pin_source $pin $start $events] \
            "XNdrive_$pin $pin in_$pin 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1" \
            "XPdrive_$pin $pin in_$pin $driver_supply $driver_supply sg13_lv_pmos w=2.4u l=0.13u ng=1"
    }

    # Wordline loads: wl32 on the watched rows, the lumped equivalent elsewhere
    lappend lines "" "* Wordline loads" "Vbitline bitline 0 {vdd}"
    set metal "sheet_res={m2_rsh} area_cap={m2_area} edge_cap={m2_edge}"
    for {set row 0} {$row < 64} {incr row} {
        if {$row in $watched} {
            lappend lines "xload$row wl$row bitline 0 wl32 $metal"
        } else {
            lappend lines "xload$row wl$row bitline 0 wl32_lumped $metal"
        }
    }

    lappend lines "" "* Decoder, en held high, its supply current sensed" \
        "Ven en 0 {vdd}" \
        "Vsense vdd_block vdd_dut 0" \
        "xdut [join [pins]] en [join [wordlines]] vdd_dut 0 rowdec6"
    return $lines
}

# Far end of a watched wordline
proc study::far {row} {
    return "v(xload$row.n32)"
}

# Delay and slew of one access from a pin to the rising and the falling
# wordline. The delay is timed from the pin and from its complement, and the
# longer is kept, because on a drooping supply the two cross half of vdd apart.
proc study::access_measures {tag time_ps rising falling {bit 0}} {
    set from "td=[expr {$time_ps - 100}]p"
    set lines {}
    foreach pin [list a$bit ab$bit] {
        lappend lines \
            ".meas tran ${tag}_rise_$pin trig v($pin) val={vdd/2} cross=1 $from targ [far $rising] val={vdd/2} rise=1 $from" \
            ".meas tran ${tag}_fall_$pin trig v($pin) val={vdd/2} cross=1 $from targ [far $falling] val={vdd/2} fall=1 $from"
    }
    lappend lines \
        ".meas tran ${tag}_rise param='max(${tag}_rise_a$bit,${tag}_rise_ab$bit)'" \
        ".meas tran ${tag}_fall param='max(${tag}_fall_a$bit,${tag}_fall_ab$bit)'" \
        ".meas tran ${tag}_rise_slew trig [far $rising] val={0.1*vdd} rise=1 $from targ [far $rising] val={0.9*vdd} rise=1 $from" \
        ".meas tran ${tag}_fall_slew trig [far $falling] val={0.9*vdd} fall=1 $from targ [far $falling] val={0.1*vdd} fall=1 $from"
    return $lines
}

# Largest of a list of measured names, as a chain of max()
proc study::largest {names} {
    if {[llength $names] == 0} {
        error "study: largest of an empty list of measures"
    }
    set expression [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set expression "max($expression,$name)"
    }
    return $expression
}

# Train of accesses alternating addresses 0 and 63, one every period
proc study::train {count period_ps {first_ps 1000}} {
    set events {}
    for {set index 0} {$index < $count} {incr index} {
        set address [expr {$index % 2 ? 0 : 63}]
        lappend events [list [expr {$first_ps + $index * $period_ps}] $address 0 0]
    }
    return $events
}

# Supply figures around one access: the resting drop before it, the sag during
# it and the charge it draws
proc study::supply_measures {time_ps period_ps} {
    set before [expr {$time_ps - 50}]
    set end [expr {$time_ps + $period_ps - 100}]
    return [list \
        ".meas tran vdd_int_before find v(xdut.vdd_int) at=${before}p" \
        ".meas tran vdd_int_low min v(xdut.vdd_int) from=${before}p to=${end}p" \
        ".meas tran access_charge integ i(Vsense) from=${before}p to=${end}p" \
        ".meas tran vdd_int_min min v(xdut.vdd_int)" \
        ".meas tran vdd_int_min_v param='vdd_int_min'" \
        ".meas tran rest_drop_mv param='(vdd - vdd_int_before)*1000'" \
        ".meas tran sag_mv param='(vdd_int_before - vdd_int_low)*1000'" \
        ".meas tran access_charge_pc param='access_charge*1e12'"]
}

# Delay deck: the train, then one access each way between address 0 and each
# target, measured at the end of it. The default targets change every bit
# (63), one bit of the low group (1) and one bit of the high group (8). A
# one-bit change leaves one pull-up to deselect the old line and the old row.
proc study::delay_deck {count period_ps {targets {63 1 8}}} {
    set events [train $count $period_ps]
    set time [expr {[lindex $events end 0] + $period_ps}]
    set measured {}
    foreach target $targets {
        lappend events [list $time $target 0 0] [list [expr {$time + $period_ps}] 0 0 0]
        lappend measured [list $target $time [expr {$time + $period_ps}]]
        incr time [expr {2 * $period_ps}]
    }
    set lines [list "* emprow prototype delay bench" \
        "* Generated by study/benches.tcl, do not edit" \
        "* $count accesses alternating addresses 0 and 63 every $period_ps ps, then 0 to each of [join $targets {, }] and back measured"]
    lappend lines {*}[bench_core 0 $events [concat 0 $targets] vdd_block] "" "Vsupply vdd_block 0 {vdd}"
    lappend lines "" [transient $time] ""
    set names {rise fall rise_slew fall_slew}
    foreach name $names {
        set $name {}
    }
    foreach item $measured {
        lassign $item target up down

        # Time from the lowest pin that the change toggles
        set bit 0
        while {!(($target >> $bit) & 1)} {
            incr bit
        }
        lappend lines {*}[access_measures up$target $up $target 0 $bit] \
            {*}[access_measures down$target $down 0 $target $bit]
        foreach tag [list up$target down$target] {
            foreach name $names {
                lappend $name ${tag}_$name
            }
        }
    }
    lappend lines {*}[supply_measures [lindex $measured 0 1] $period_ps]
    lappend lines \
        ".meas tran delay_rise_ps param='[largest $rise]*1e12'" \
        ".meas tran delay_fall_ps param='[largest $fall]*1e12'" \
        ".meas tran delay_ps param='max(delay_rise_ps,delay_fall_ps)'" \
        ".meas tran wl_rise_ps param='[largest $rise_slew]*1e12'" \
        ".meas tran wl_fall_ps param='[largest $fall_slew]*1e12'" \
        .end
    return [join $lines \n]
}

# Glitch deck: address 0 to each target and back, one group of pins skew_ps
# ahead of the other in both orders. From 0 to 9 rows 1 and 8 are decoded for
# a moment, and from 0 to 63 rows 7 and 56.
proc study::glitch_deck {period_ps skew_ps {targets {9 63}}} {
    set events {}
    set time 1000
    set selected 0
    set watched 0
    foreach target $targets {
        lappend selected $target
        lappend watched $target [expr {$target & 7}] [expr {$target & 56}]
        foreach lead {low high} {
            foreach address [list $target 0] {
                if {$lead eq "low"} {
                    lappend events [list $time $address 0 $skew_ps]
                } else {
                    lappend events [list $time $address $skew_ps 0]
                }
                incr time $period_ps
            }
        }
    }
    set watched [lsort -integer -unique $watched]
    set lines [list "* emprow prototype glitch bench" \
        "* Generated by study/benches.tcl, do not edit" \
        "* Address 0 to each of [join $targets {, }] and back every $period_ps ps, the low group $skew_ps ps ahead, then the high group"]
    lappend lines {*}[bench_core 0 $events $watched vdd_block] "" "Vsupply vdd_block 0 {vdd}"
    lappend lines "" [transient $time] "" {*}[glitch_measures $selected $watched $time] .end
    return [join $lines \n]
}

# Peak of every unselected row up to the stop time, at the far end of a watched
# row and at the driver elsewhere, and the largest in percent of vdd
proc study::glitch_measures {selected watched stop_ps} {
    set lines {}
    set names {}
    for {set row 0} {$row < 64} {incr row} {
        if {$row in $selected} {
            continue
        }
        set node [expr {$row in $watched ? [far $row] : "v(wl$row)"}]
        lappend lines ".meas tran peak$row max $node from=900p to=${stop_ps}p"
        lappend names peak$row
    }
    lappend lines ".meas tran glitch_pct param='[largest $names]/vdd*100'"
    return $lines
}

# Droop deck: the train runs throughout, and four of its accesses from 0 to 63
# each fall in a droop at one alignment. The same access two periods earlier,
# after the rail has recovered, is the reference. With ideal_drivers the
# address drivers sit on their own ideal supply, so only the rail droops.
proc study::droop_deck {count period_ps spacing ideal_drivers {aggressor_ma ""}} {
    variable alignments_ps
    variable aggressor_edge_ps
    variable aggressor_flat_ps
    if {$aggressor_ma eq ""} {
        set aggressor_ma $study::aggressor_ma
    }
    set total [expr {$count + [llength $alignments_ps] * $spacing + 1}]
    set events [train $total $period_ps]
    set title [expr {$ideal_drivers ? "droop bench, address drivers on an ideal supply" : "droop bench"}]
    set lines [list "* emprow prototype $title" \
        "* Generated by study/benches.tcl, do not edit" \
        "* $count accesses alternating addresses 0 and 63 every $period_ps ps, then a droop every $spacing accesses"]
    set supply [expr {$ideal_drivers ? "vdd_drivers" : "vdd_block"}]
    lappend lines {*}[bench_core 0 $events {0 63} $supply]

    # Aggressor pulses
    set points {0 0}
    set measured {}
    set index $count
    foreach alignment $alignments_ps {
        incr index $spacing
        if {$index % 2} {
            incr index
        }
        set access [lindex $events $index 0]
        set start [expr {$access - $alignment}]
        lappend points ${start}p 0 [expr {$start + $aggressor_edge_ps}]p ${aggressor_ma}m \
            [expr {$start + $aggressor_edge_ps + $aggressor_flat_ps}]p ${aggressor_ma}m \
            [expr {$start + 2 * $aggressor_edge_ps + $aggressor_flat_ps}]p 0
        lappend measured [list $alignment $access [lindex $events [expr {$index - 2}] 0]]
    }
    set stop [expr {[lindex $events end 0] + $period_ps}]
    lappend lines "" "* Supply: 1 ohm shared with the aggressor" \
        "Vsupply supply 0 {vdd}" \
        "Rsupply supply vdd_block 1" \
        "Iaggressor vdd_block 0 pwl([join $points])"
    # The drivers' own supply has 10 mohm in series, because ngspice 45 stops with
    # "timestep too small" on the branch of a bare source there at TT.
    if {$ideal_drivers} {
        lappend lines "Vdrivers drivers_source 0 {vdd}" "Rdrivers drivers_source vdd_drivers 10m"
    }
    lappend lines "" [transient $stop] ""
    set increases {}
    foreach item $measured {
        lassign $item alignment access reference
        set tag d$alignment
        lappend lines {*}[access_measures $tag $access 63 0] {*}[access_measures ${tag}_ref $reference 63 0] \
            ".meas tran ${tag}_ps param='max(${tag}_rise,${tag}_fall)*1e12'" \
            ".meas tran ${tag}_ref_ps param='max(${tag}_ref_rise,${tag}_ref_fall)*1e12'" \
            ".meas tran increase_$alignment param='(${tag}_ps/${tag}_ref_ps - 1)*100'"
        lappend increases increase_$alignment
    }
    lappend lines ".meas tran vdd_int_min min v(xdut.vdd_int)" \
        ".meas tran vdd_int_min_v param='vdd_int_min'" \
        ".meas tran delay_increase_pct param='[largest $increases]'" .end
    return [join $lines \n]
}

# Leakage deck: an operating point with address 0 selected and en high, the
# decoder on one supply and a copy of its filter alone on another. The
# wordlines carry no load, because the array's gate leakage is not the block's.
proc study::leakage_deck {} {
    set lines [list "* emprow prototype leakage bench" \
        "* Generated by study/benches.tcl, do not edit" \
        "* Operating point with address 0 selected and en high, and the filter alone"]

    lappend lines "" "* Address 0 and en from ideal sources"
    foreach pin [pins] {
        set level [expr {[string match ab* $pin] ? "{vdd}" : 0}]
        lappend lines "Vpin_$pin $pin 0 $level"
    }
    lappend lines "Ven en 0 {vdd}"

    lappend lines "" "* Decoder and filter, each on its own supply" \
        "Vsupply vdd_dut 0 {vdd}" \
        "xdut [join [pins]] en [join [wordlines]] vdd_dut 0 rowdec6" \
        "Vfilter vdd_filter 0 {vdd}" \
        "xfilter_alone vdd_filter vdd_int_alone 0 filter"

    # Subtract from 0 rather than negate, because ngspice prints a negated 0 as -0
    lappend lines "" ".control" "op" \
        "let whole_leak_na = 0 - i(Vsupply)*1e9" \
        "let filter_leak_na = 0 - i(Vfilter)*1e9" \
        "let logic_leak_na = whole_leak_na - filter_leak_na" \
        "print whole_leak_na" "print filter_leak_na" "print logic_leak_na" \
        ".endc" .end
    return [join $lines \n]
}
