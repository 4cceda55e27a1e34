# Supply filter candidates

set home [file dirname [file normalize [info script]]]
source [file join $home write.tcl]

namespace eval filters {
    variable time_constant_ns 8

    # PMOS area of the mixed candidates. At 0.07757 nA/um2 it keeps the
    # filter's own leakage under 150 nA at TT, which allows up to 1,933 um2.
    variable pmos_area 1900
    variable pmos_leakage_na 150

    # Capacitances of the search for the smallest filter of MIM alone, in pF
    variable search_pf {30 35 40 45}
}

# Read the chosen topology and its sizing options from study/study.tcl
proc filters::chosen_topology {} {
    set handle [open [file join $::home study.tcl]]
    set text [read $handle]
    close $handle
    if {![regexp {\nset topologies \{(.*?)\n\}} $text -> topologies]
            || ![regexp {\nset chosen (\S+)} $text -> chosen]} {
        error "study/study.tcl names no topologies or no chosen one"
    }
    return [list $chosen [dict get $topologies $chosen]]
}

# Size the chosen topology once, as study.tcl's sized does
proc filters::sizes {outroot} {
    lassign [chosen_topology] name options
    set path [file join $outroot sizes $name rowdec6_wl32.tcl]
    file mkdir [file dirname $path]
    set command [list tclsh [file join $char::root sizing rowdec6.tcl] \
        [file join $char::root sizing sg13g2.tcl] $path {*}$options]
    if {[catch {exec {*}$command} message]} {
        error "sizing $name failed: $message"
    }
    return $path
}

# TT capacitance in pF of the drawn PMOS units and MIM plates
proc filters::capacitance_pf {pmos_area mim_area} {
    set tt [study::filter_devices_tt]
    set pmos [expr {[study::pmos_units $pmos_area] * 50.0}]
    set mim 0.0
    if {$mim_area > 0} {
        lassign [study::mim_plates $mim_area] plates side
        set mim [expr {$plates * $side * $side}]
    }
    set density [dict get $tt mim_cap_ff_per_um2]
    return [expr {($pmos * ([dict get $tt pmos_cap_vdd_ff_per_um2] + $density) + $mim * $density) / 1000.0}]
}

# Options of a kit filter of a total TT capacitance in pF, with a PMOS area
# under MIM and the rest as MIM alone, and R for the time constant
proc filters::kit_options {total_pf pmos_area} {
    variable time_constant_ns
    set tt [study::filter_devices_tt]
    set pmos [expr {[study::pmos_units $pmos_area] * 50.0}]
    set pmos_pf [expr {$pmos * ([dict get $tt pmos_cap_vdd_ff_per_um2] + [dict get $tt mim_cap_ff_per_um2]) / 1000.0}]
    if {$pmos_pf > $total_pf} {
        error "$pmos um2 of PMOS alone give $pmos_pf pF, more than $total_pf pF"
    }
    set mim [format %.0f [expr {($total_pf - $pmos_pf) * 1000.0 / [dict get $tt mim_cap_ff_per_um2]}]]
    set resistance [format %.2f [expr {$time_constant_ns * 1000.0 / [capacitance_pf $pmos_area $mim]}]]
    return [list -filter kit -r $resistance -pmos $pmos_area -mim $mim]
}

# Candidates with PMOS, each on the decoder in the layout's form. c70 is drawn
# as the two halves of emprow_filter_half, so it runs on their devices rather
# than on those that kit_options sizes.
proc filters::candidates {} {
    variable pmos_area
    return [list \
        c100_pmos {-filter kit -c 100p -r 80 -form drawn} \
        c50 [concat [kit_options 50 $pmos_area] -form drawn] \
        c70 {-filter halves -form drawn}]
}

# Write the delay and droop runs at every corner and the leakage run at TT
proc filters::candidate {sizes outroot name options} {
    set constants [file join $char::root sizing sg13g2.tcl]
    set folder [file join $outroot $name]
    set folders [study::write $sizes $constants $folder [concat $options {-benches {delay droop}}]]
    lappend folders {*}[study::write $sizes $constants $folder [concat $options {-benches leakage -corners tt}]]
    return $folders
}

proc filters::list_folders {path folders} {
    set handle [open $path w]
    puts $handle [join $folders \n]
    close $handle
    puts "filters: [llength $folders] run folders listed in $path"
}

# Candidates with PMOS, and the search of MIM alone at FF
proc filters::first {outroot} {
    variable pmos_area
    variable pmos_leakage_na
    variable search_pf
    set leakage [expr {$pmos_area * [dict get [study::filter_devices_tt] pmos_leak_na_per_um2]}]
    if {$leakage >= $pmos_leakage_na} {
        error "$pmos_area um2 of PMOS leak [format %.1f $leakage] nA at TT, not under $pmos_leakage_na nA"
    }
    set sizes [sizes $outroot]
    set folders {}
    foreach {name options} [candidates] {
        puts "filters: $name [join $options]"
        lappend folders {*}[candidate $sizes $outroot $name $options]
    }

    # Run only the FF delay deck of each search step, where the sag is largest
    set constants [file join $char::root sizing sg13g2.tcl]
    foreach capacitance $search_pf {
        set options [concat [kit_options $capacitance 0] -form drawn]
        puts "filters: search c$capacitance [lrange $options 2 end]"
        lappend folders {*}[study::write $sizes $constants [file join $outroot search c$capacitance] \
            [concat $options {-benches delay -corners ff}]]
    }
    list_folders [file join $outroot folders.txt] $folders
}

# Candidate of MIM alone at the capacitance that the search picked
proc filters::mim {outroot capacitance} {
    variable search_pf
    if {$capacitance ni $search_pf} {
        error "mim capacitance \"$capacitance\" is not one of the search's $search_pf pF"
    }
    set sizes [file join $outroot sizes [lindex [chosen_topology] 0] rowdec6_wl32.tcl]
    if {![file exists $sizes]} {
        error "$sizes is missing, write the first runs before the mim candidate"
    }
    set options [concat [kit_options $capacitance 0] -form drawn]
    puts "filters: mim [lrange $options 2 end]"
    list_folders [file join $outroot mim_folders.txt] [candidate $sizes $outroot mim $options]
}

# Run only when called as a script, because the tests source this file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 1} {
        set step [list filters::first [file normalize [lindex $argv 0]]]
    } elseif {$argc == 3 && [lindex $argv 1] eq "mim"} {
        set step [list filters::mim [file normalize [lindex $argv 0]] [lindex $argv 2]]
    } else {
        puts stderr "usage: tclsh study/filters.tcl OUTROOT ?mim PF?"
        exit 2
    }
    if {[catch $step message]} {
        puts stderr "filters: $message"
        exit 1
    }
}
