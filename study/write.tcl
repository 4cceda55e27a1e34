# Study run folders

set home [file dirname [file normalize [info script]]]
set root [file dirname $home]
source [file join $root sizing char common.tcl]
source [file join $home decoder.tcl]
source [file join $home benches.tcl]
source [file join $home devices.tcl]
lappend auto_path [file join $root tcl]
package require emprow::sizing

# Supply filter between vdd and vdd_int: none, an ideal R and C for the sweep,
# the kit's devices sized at TT, for a capacitance or for PMOS and MIM areas, or
# the two signed-off halves as the decoder places them
proc study::filter {kind {resistance 80} {capacitance 100e-12} {areas {}}} {
    switch -- $kind {
        halves {
            return [filter_halves]
        }
        none {
            return [list ".subckt filter vdd vdd_int vss" "Rfilter vdd vdd_int 1m" .ends]
        }
        ideal {
            return [list ".subckt filter vdd vdd_int vss" \
                "Rfilter vdd vdd_int {filter_r}" \
                "Cfilter vdd_int vss {filter_c}" .ends]
        }
        kit {
            if {[llength $areas] == 2} {
                return [kit_filter_areas $resistance {*}$areas]
            }
            return [kit_filter $resistance $capacitance]
        }
        default {
            error "study: unknown filter \"$kind\", expected none, ideal, kit or halves"
        }
    }
}

# Read the TT device figures of study/filter_devices.tcl
proc study::filter_devices_tt {} {
    source [file join $::char::root study filter_devices.tcl]
    return [dict get $devices tt]
}

# Count PMOS capacitors of 10 x 5 um for an area, rounded up to whole devices
proc study::pmos_units {area} {
    return [expr {int(ceil($area / 50.0))}]
}

# Split an area into MIM plates of at most 75 um a side, because rule MIM.g
# allows at most 5625 um2 a plate
proc study::mim_plates {area} {
    set plates [expr {int(ceil($area / (75.0 * 75.0)))}]
    set side [format %.2f [expr {sqrt($area / $plates)}]]
    return [list $plates $side]
}

# Filter of kit devices for a capacitance: PMOS capacitors of 10 x 5 um with
# their gates at vss and MIM capacitors over the same area. The sizes follow
# the TT figures of study/filter_devices.tcl.
proc study::kit_filter {resistance capacitance} {
    set tt [filter_devices_tt]
    set density [expr {[dict get $tt pmos_cap_vdd_ff_per_um2] + [dict get $tt mim_cap_ff_per_um2]}]
    set units [expr {int(ceil($capacitance * 1e15 / ($density * 50.0)))}]
    return [kit_devices $resistance $units 0]
}

# Filter of kit devices for a PMOS area, each PMOS under MIM, and an area of
# MIM alone, both in um2
proc study::kit_filter_areas {resistance pmos_area mim_area} {
    set number {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    foreach {option value} [list -pmos $pmos_area -mim $mim_area] {
        if {![regexp $number $value]} {
            error "$option \"$value\" must be an area of at least 0 um2"
        }
    }
    if {$pmos_area == 0 && $mim_area == 0} {
        error "-pmos $pmos_area and -mim $mim_area leave the filter without a capacitor"
    }
    if {![regexp $number $resistance] || $resistance == 0} {
        error "-r \"$resistance\" must be a resistance above 0 ohm"
    }
    return [kit_devices $resistance [pmos_units $pmos_area] $mim_area]
}

# Type out the rppd, the PMOS capacitors with their MIM plates, and the MIM
# plates alone. Each plate is an instance of its own, because cap_cmim takes no m.
proc study::kit_devices {resistance units alone} {
    set tt [filter_devices_tt]
    set lines [list ".subckt filter vdd vdd_int vss"]
    if {$units > 0} {
        lassign [mim_plates [expr {$units * 50.0}]] plates side
        lappend lines "* $units PMOS capacitors of 10 x 5 um, $plates MIM plates of $side um over them"
    }
    if {$alone > 0} {
        lassign [mim_plates $alone] alone_plates alone_side
        lappend lines "* $alone_plates MIM plates of $alone_side um alone"
    }

    # rppd at 10 um wide: 35 ohm um at each end, the rest by the sheet
    set width 10.0
    set ends [expr {2 * 35.0 / $width}]
    set sheet [expr {([dict get $tt rppd_ohm] - 2 * 35.0) / 10.0}]
    set length [format %.3f [expr {($resistance - $ends) / $sheet * $width}]]
    lappend lines "Xresistor vdd vdd_int vss rppd w=${width}u l=${length}u b=0"

    if {$units > 0} {
        lappend lines "Xpmos_cap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=$units"
        for {set plate 1} {$plate <= $plates} {incr plate} {
            lappend lines "Xmim$plate vdd_int vss cap_cmim w=${side}u l=${side}u"
        }
    }
    if {$alone > 0} {
        for {set plate 1} {$plate <= $alone_plates} {incr plate} {
            lappend lines "Xmim_alone$plate vdd_int vss cap_cmim w=${alone_side}u l=${alone_side}u"
        }
    }
    lappend lines .ends
    return $lines
}

# Plan of emprow_filter_half, from its entry in the block list
proc study::filter_half_plan {} {
    return [emprow::filter_plan {*}[emprow::filter_half_arguments study::filter]]
}

# Both filter halves, each with the devices of its drawn plan, in parallel
# between vdd and vdd_int. Every device is an instance of its own, as the
# schematic places it.
proc study::filter_halves {} {
    set plan [filter_half_plan]
    set lines [list ".subckt filter vdd vdd_int vss" \
        [format "* Two %s of %.1f pF and %.1f ohm: %d PMOS capacitors of %s x %s um and %d MIM plates of %s x %s um each" \
            [dict get $plan name] [dict get $plan capacitance_pf] [dict get $plan resistance_ohm] \
            [dict get $plan pmos count] [dict get $plan pmos w] [dict get $plan pmos l] \
            [dict get $plan mim count] [dict get $plan mim w] [dict get $plan mim l]]]
    foreach half {low high} {
        dict with plan resistor {
            lappend lines "X${half}_resistor vdd vdd_int vss rppd w=${w}u l=${l}u b=0"
        }
        dict with plan pmos {
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines "X${half}_pmos$index vdd_int vss vdd_int vdd_int sg13_lv_pmos w=${w}u l=${l}u ng=1"
            }
        }
        dict with plan mim {
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines "X${half}_mim$index vdd_int vss cap_cmim w=${w}u l=${l}u"
            }
        }
    }
    lappend lines .ends
    return $lines
}

# Corner lines that the kit's resistor and capacitor models and the wires need
proc study::corner_lines {corner figures space params} {
    set metal [char::corner $corner metal2]
    set track [emprow::sizing::track_wire $figures $space]
    set lines [list \
        ".lib cornerRES.lib [devices::library $corner res]" \
        ".lib cornerCAP.lib [devices::library $corner cap]" \
        [format ".param m2_rsh=%g m2_area=%g m2_edge=%g" \
            [dict get $metal sheet_res] [dict get $metal area_cap] [dict get $metal edge_cap]] \
        [format ".param m2_ground=%.5g m2_couple=%.5g m2_fringe=%.5g m2_bus=%.5g" \
            [dict get $track ground] [dict get $track couple] [dict get $track fringe] [dict get $track bus]]]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# Write the netlist and one run folder for each bench and corner
proc study::write {sizes_path constants_path outroot options} {
    variable root
    set settings [dict merge [list -aggressor $study::aggressor_ma] {
        -corners {tt ss ff} -benches {delay glitch droop droop_rail} -filter ideal -form plain
        -r 160 -c 50p -pmos {} -mim {} -period 5000 -count 16 -skew 30 -spacing 8 -targets {63 1 8} -decks {}
    } $options]
    set aggressor [dict get $settings -aggressor]

    # Take the kit filter by its areas where -pmos or -mim is given, a missing one at 0
    set areas {}
    if {[dict get $settings -pmos] ne "" || [dict get $settings -mim] ne ""} {
        if {[dict get $settings -filter] ne "kit"} {
            error "-pmos and -mim need -filter kit, not -filter [dict get $settings -filter]"
        }
        if {[dict exists $options -c]} {
            error "-c [dict get $options -c] cannot be given with -pmos and -mim"
        }
        foreach option {-pmos -mim} {
            set area [dict get $settings $option]
            if {$area eq ""} {
                set area 0
            }
            lappend areas $area
        }
    }

    # The halves take their values from the drawn plan alone
    if {[dict get $settings -filter] eq "halves"} {
        foreach option {-r -c} {
            if {[dict exists $options $option]} {
                error "$option [dict get $options $option] cannot be given with -filter halves"
            }
        }
    }

    source $sizes_path
    source $constants_path
    set sizes $rowdec6_wl32

    set filter [study::filter [dict get $settings -filter] [dict get $settings -r] \
        [expr {[string map {p e-12} [dict get $settings -c]]}] $areas]

    file mkdir $outroot
    set netlist [file join [file normalize $outroot] rowdec6.spice]
    set handle [open $netlist w]
    puts $handle "* Study netlist of emprow_rowdec6, [dict get $settings -filter] filter"
    puts $handle "* Generated by study/write.tcl from [file tail $sizes_path], do not edit"
    puts $handle [join $filter \n]
    puts $handle [join [study::core $sizes [dict get $settings -form]] \n]
    puts $handle [join [study::decoder $sizes] \n]
    close $handle

    set wl32 [file join $::char::root spice wl32.spice]
    set period [dict get $settings -period]
    set count [dict get $settings -count]
    set folders {}
    foreach bench [dict get $settings -benches] {
        switch -- $bench {
            delay {set deck [delay_deck $count $period [dict get $settings -targets]]}
            glitch {set deck [glitch_deck $period [dict get $settings -skew]]}
            droop {set deck [droop_deck $count $period [dict get $settings -spacing] 0 $aggressor]}
            droop_rail {set deck [droop_deck $count $period [dict get $settings -spacing] 1 $aggressor]}
            leakage {set deck [leakage_deck]}
            default {error "study: unknown bench \"$bench\""}
        }
        # Take a committed prototype deck where one is named. It carries the
        # default aggressor, so another one is refused.
        if {[dict get $settings -decks] ne ""} {
            if {[dict get $settings -aggressor] != $study::aggressor_ma} {
                error "a committed deck cannot take -aggressor [dict get $settings -aggressor]"
            }
            set path [file join [dict get $settings -decks] $bench.sp]
            if {![file exists $path]} {
                error "deck $path is missing"
            }
            set handle [open $path]
            set deck [string trimright [read $handle]]
            close $handle
        }
        foreach corner [dict get $settings -corners] {
            set params [dict create filter_r [dict get $settings -r] filter_c [dict get $settings -c]]
            if {$areas ne ""} {
                dict unset params filter_c
            }
            if {[dict get $settings -filter] eq "halves"} {
                set params {}
            }
            set body [concat \
                [corner_lines $corner [dict get $sg13g2 $corner] [dict get $sizes track_space_um] $params] \
                [list ".include $netlist" ".include $wl32" "" $deck]]
            set folder [file join $outroot $bench-$corner]
            char::write_run $folder study/write.tcl "emprow study, $bench" $corner [join $body \n]
            lappend folders $folder
        }
    }
    return $folders
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 3 || $argc % 2 == 0} {
        puts stderr "usage: tclsh study/write.tcl SIZES CONSTANTS OUTROOT ?-option value ...?"
        exit 2
    }
    if {[catch {study::write {*}[lrange $argv 0 2] [lrange $argv 3 end]} folders]} {
        puts stderr "study: $folders"
        exit 1
    }
    foreach folder $folders {
        puts "study: wrote $folder"
    }
}
