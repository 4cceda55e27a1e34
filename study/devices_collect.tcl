# Supply filter device constants

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Constants that the filter study reads, with what each one is
set pmos "sg13_lv_pmos [devices::geometry_text pmos], gate at 0 and the rest on the rail"
set nmos "sg13_lv_nmos [devices::geometry_text nmos], gate on the rail and the rest at 0"
set constants [list \
    pmos_cap_ff_per_um2     "$pmos, charge from 0 to vdd over vdd" \
    pmos_cap_vdd_ff_per_um2 "$pmos, small-signal at vdd" \
    pmos_leak_na_per_um2    "$pmos, gate current at vdd" \
    nmos_cap_ff_per_um2     "$nmos, charge from 0 to vdd over vdd" \
    nmos_cap_vdd_ff_per_um2 "$nmos, small-signal at vdd" \
    nmos_leak_na_per_um2    "$nmos, gate current at vdd" \
    mim_cap_ff_per_um2      "cap_cmim [devices::geometry_text mim], charge from 0 to vdd over vdd" \
    mim_leak_na_per_um2     "cap_cmim, current at vdd, which has no DC path in the model" \
    rsil_ohm                "rsil [devices::geometry_text rsil] b=0, bn at 0" \
    rsil_ohm_per_sq         "rsil_ohm over its [format %g [devices::squares rsil]] drawn squares" \
    rppd_ohm                "rppd [devices::geometry_text rppd] b=0, bn at 0" \
    rppd_ohm_per_sq         "rppd_ohm over its [format %g [devices::squares rppd]] drawn squares" \
]

# Second-method pairs: figure, second figure, largest ratio either way less one,
# and what the second one is
set pairs {
    pmos_cap_ff_per_um2      pmos_cap_ac_ff_per_um2         0.05 "AC admittance averaged over the bias"
    pmos_cap_vdd_ff_per_um2  pmos_cap_vdd_step_ff_per_um2   0.05 "charge of the last 25 mV below vdd"
    nmos_cap_ff_per_um2      nmos_cap_ac_ff_per_um2         0.05 "AC admittance averaged over the bias"
    nmos_cap_vdd_ff_per_um2  nmos_cap_vdd_step_ff_per_um2   0.05 "charge of the last 25 mV below vdd"
    pmos_leak_na_per_um2     pmos_leak_slope_na_per_um2     0.20 "droop of the floating capacitor"
    nmos_leak_na_per_um2     nmos_leak_slope_na_per_um2     0.20 "droop of the floating capacitor"
    mim_cap_ff_per_um2       mim_cap_hand_ff_per_um2        0.10 "cap_carea of cornerCAP.lib"
    rsil_ohm                 rsil_hand_ohm                  0.10 "rsh_rsil times squares, with the body's temperature coefficients"
    rppd_ohm                 rppd_hand_ohm                  0.10 "rsh_rppd times squares, with the body's temperature coefficients"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/devices_collect.tcl OUTROOT OUTPUT"
    exit 2
}
lassign $argv out_root output

# Read every corner's figures
set expected [dict keys $constants]
foreach {first second tolerance method} $pairs {
    lappend expected $first $second
}
set expected [lsort -unique $expected]
set table {}
foreach corner {tt ss ff} {
    set folder [file join $out_root devices-$corner]
    if {![file isdirectory $folder]} {
        puts stderr "devices_collect: run folder $folder is missing"
        exit 1
    }
    if {[catch {char::read_figures $folder $expected} figures]} {
        puts stderr "devices_collect: $figures"
        exit 1
    }
    dict set table $corner $figures
    puts "devices_collect: read $folder"
}

# Compare each pair, larger over smaller less one
set failures {}
set checks {}
foreach corner {tt ss ff} {
    foreach {first second tolerance method} $pairs {
        set a [dict get $table $corner $first]
        set b [dict get $table $corner $second]
        if {!($a > 0 && $b > 0) || $a == Inf || $b == Inf} {
            lappend failures "$corner $first $a cannot be compared with $second $b, both must be positive"
            continue
        }
        set spread [expr {max($a, $b) / min($a, $b) - 1.0}]
        dict set checks $corner $first/$second $spread
        if {$spread > $tolerance} {
            lappend failures [format "%s %s %s is %.1f %% from %s %s (%s), more than %g %%" \
                $corner $first $a [expr {100 * $spread}] $second $b $method [expr {100 * $tolerance}]]
        }
    }
}

# Print the figures and the comparisons
puts [format "%-30s %10s %10s %10s" figure tt ss ff]
foreach name $expected {
    puts [format "%-30s %10.4g %10.4g %10.4g" $name \
        [dict get $table tt $name] [dict get $table ss $name] [dict get $table ff $name]]
}
puts ""
puts [format "%-56s %6s %6s %6s %6s" "figure against second method" limit tt ss ff]
foreach {first second tolerance method} $pairs {
    set row [format "%-56s %5.1f%%" "$first / $second" [expr {100 * $tolerance}]]
    foreach corner {tt ss ff} {
        if {[dict exists $checks $corner $first/$second]} {
            append row [format " %5.2f%%" [expr {100 * [dict get $checks $corner $first/$second]}]]
        } else {
            append row "      -"
        }
    }
    puts $row
}

if {$failures ne ""} {
    foreach failure $failures {
        puts stderr "devices_collect: $failure"
    }
    exit 1
}

# Write the constants file
set handle [open $output w]
puts $handle "# SG13G2 supply filter devices"
puts $handle "# Generated by study/devices_collect.tcl from the study device runs, do not edit"
puts $handle ""
puts $handle "set devices {}"
foreach corner {tt ss ff} {
    puts $handle ""
    puts $handle "# [string toupper $corner]: [char::corner $corner model], [devices::library $corner res],\
        [devices::library $corner cap], [char::corner $corner temp] C, [char::corner $corner vdd] V"
    foreach {name about} $constants {
        set value [format %.4g [dict get $table $corner $name]]
        puts $handle [format "dict set devices %s %-24s %-10s ;# %s" $corner $name $value $about]
    }
}
close $handle
puts "devices_collect: wrote $output"
