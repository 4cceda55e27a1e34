# Size the 6-to-64 decoder for the wl32 load

set home [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $home] tcl]
package require emprow::sizing

# Topology of the decoder, chosen by the study in doc/study.md. Each key can be
# given on the command line to size another topology.
set topology [dict create \
    -first 8 \
    -buffer 0 \
    -row nand3 \
    -skew 1.6 \
    -row_skew 1.0 \
    -space 0.63]

set usage "usage: tclsh sizing/rowdec6.tcl CONSTANTS OUTPUT ?-first S? ?-buffer 0|1? ?-row nand3|nand2? ?-skew K? ?-row_skew K? ?-space UM?"
if {[llength $argv] < 2 || [llength $argv] % 2 != 0} {
    puts stderr $usage
    exit 2
}
lassign $argv constants output
foreach {key value} [lrange $argv 2 end] {
    if {![dict exists $topology $key]} {
        puts stderr "rowdec6: unknown option $key\n$usage"
        exit 2
    }
    dict set topology $key $value
}
dict with topology {
    set first_stage ${-first}
    set buffer ${-buffer}
    set row_gate ${-row}
    set skew ${-skew}
    set row_skew ${-row_skew}
    set space ${-space}
}
if {[catch {
    emprow::sizing::positive "-first" $first_stage
    emprow::sizing::positive "-skew" $skew
    emprow::sizing::positive "-row_skew" $row_skew
    emprow::sizing::positive "-space" $space
    if {$buffer ni {0 1}} {
        error "-buffer must be 0 or 1, got \"$buffer\""
    }
    if {$row_gate ni {nand3 nand2}} {
        error "-row must be nand3 or nand2, got \"$row_gate\""
    }
} message]} {
    puts stderr "rowdec6: $message"
    exit 2
}
source $constants

# Floorplan estimates of the long Metal2 nets, in um. The low-group line taps rows
# j to j + 56, so it spans the whole column. The predecoders sit at mid-height, so
# the farthest high-group line reaches 32 rows.
set row_pitch 2.5
set lengths [dict create \
    literal [expr {8 * $row_pitch}] \
    low [expr {64 * $row_pitch}] \
    high [expr {32 * $row_pitch}] \
    en [expr {64 * $row_pitch}]]

# Corner that sets the sizes, and the row gate that the NAND3 constants were measured on
set sized_at ss
set measured_size 2.03

# Build the sizing input of one corner
proc corner_spec {corner} {
    global sg13g2 lengths first_stage measured_size buffer row_gate skew row_skew space
    set figures [dict get $sg13g2 $corner]
    set cinv [dict get $figures cinv_ff]
    set pinv [dict get $figures pinv]
    set widest 0.0
    foreach input {a b c} {
        set widest [expr {max($widest, [dict get $figures cnand3_${input}_ff])}]
    }
    set g3 [expr {$widest / ($measured_size * $cinv)}]
    set spec [dict create \
        tp0 [dict get $figures tp0_ps] \
        cinv $cinv \
        load [dict get $figures cwl32_ff] \
        input [expr {$first_stage * $cinv}] \
        buffer $buffer \
        inv_p $pinv \
        nand3_p [emprow::sizing::nand_parasitic 3 $skew $pinv] \
        nand3_g [expr {$g3 * [emprow::sizing::nand_effort 3 $skew]}] \
        row_gate nand3 \
        row_g [expr {$g3 * [emprow::sizing::nand_effort 3 $row_skew]}] \
        row_p [emprow::sizing::nand_parasitic 3 $row_skew $pinv]]

    # A NAND2 row gate leaves en to the high group's predecode gate, a NAND4
    if {$row_gate eq "nand2"} {
        dict set spec row_gate nand2
        dict set spec row_g [expr {$g3 * [emprow::sizing::nand_effort 2 $row_skew]}]
        dict set spec row_p [emprow::sizing::nand_parasitic 2 $row_skew $pinv]
        dict set spec high_predecode [dict create gate nand4 \
            g [expr {$g3 * [emprow::sizing::nand_effort 4 $skew]}] p [emprow::sizing::nand_parasitic 4 $skew $pinv]]
    }

    set track [emprow::sizing::track_wire $figures $space]
    dict set spec wire_ff_per_um [dict get $track bus]
    foreach net {literal low high} {
        dict set spec ${net}_wire [expr {[dict get $lengths $net] * [dict get $track bus]}]
    }
    return $spec
}

# Size the en chain, an even number of inverters from the first stage's size to
# every gate that en enters and its line
proc en_chain {spec sized} {
    global row_gate lengths first_stage
    set cinv [dict get $spec cinv]
    if {$row_gate eq "nand2"} {
        set gates [expr {8 * [dict get $spec high_predecode g] * [lindex [dict get $sized groups high size] [expr {1 + [dict get $spec buffer]}]] * $cinv}]
        set wire [expr {[dict get $lengths literal] * [dict get $spec wire_ff_per_um]}]
    } else {
        set row [expr {[llength [dict get $sized groups low size]] - 2}]
        set gates [expr {64 * [lindex [dict get $sized groups low cin] $row]}]
        set wire [expr {[dict get $lengths en] * [dict get $spec wire_ff_per_um]}]
    }
    set load [expr {$gates + $wire}]
    set count [expr {max(2, 2 * round(log($load / ($first_stage * $cinv)) / log(4) / 2))}]
    set stages [lrepeat $count [dict create gate inv p [dict get $spec inv_p]]]
    set chain [emprow::sizing::size [dict merge $spec [dict create load $load stages $stages]]]
    return [dict get $chain size]
}

# Size at the binding corner
set spec [corner_spec $sized_at]
set sized [emprow::sizing::decoder $spec]
set en_sizes [en_chain $spec $sized]
puts "rowdec6: sized at $sized_at, worst group [dict get $sized worst]"

# Estimate each corner's delay with those sizes
set estimates {}
foreach corner {tt ss ff} {
    set spec [corner_spec $corner]
    foreach group {low high} {
        set stages [emprow::sizing::stages [emprow::sizing::decoder_stages $spec [dict get $spec ${group}_wire] $group]]
        set inputs {}
        foreach stage $stages size [dict get $sized groups $group size] {
            lappend inputs [expr {$size * [dict get $stage g] * [dict get $spec cinv]}]
        }
        set path [emprow::sizing::path_delay [dict get $spec tp0] $stages $inputs [dict get $spec load]]
        dict set estimates $corner $group [dict get $path delay]
        dict set estimates $corner ${group}_effort [dict get $path effort]

        # Keep the front end apart, stages 1 to 3, for the predecoder bench
        set front 0.0
        set last [expr {[dict get $spec buffer] + 2}]
        foreach effort [lrange [dict get $path effort] 0 $last] parasitic [lrange [dict get $path p] 0 $last] {
            set front [expr {$front + $effort + $parasitic}]
        }
        dict set estimates $corner ${group}_front [expr {[dict get $spec tp0] * $front}]
    }
    puts [format "rowdec6: %s low %.1f ps, high %.1f ps" $corner \
        [dict get $estimates $corner low] [dict get $estimates $corner high]]
}

proc rounded {values format} {
    set list {}
    foreach value $values {
        lappend list [format $format $value]
    }
    return $list
}

# Write the stage sizes and estimates
set gates [expr {$buffer ? "inv inv nand3 inv $row_gate inv" : "inv nand3 inv $row_gate inv"}]
set handle [open $output w]
puts $handle "# Stage sizes of emprow_rowdec6 for the wl32 load"
puts $handle "# Generated by sizing/rowdec6.tcl from [file tail $constants], do not edit"
puts $handle ""
puts $handle "set rowdec6_wl32 {}"
puts $handle "dict set rowdec6_wl32 sized_at $sized_at"
puts $handle "dict set rowdec6_wl32 first_stage $first_stage"
puts $handle "dict set rowdec6_wl32 buffer $buffer"
puts $handle "dict set rowdec6_wl32 row_gate $row_gate"
puts $handle "dict set rowdec6_wl32 skew $skew"
puts $handle "dict set rowdec6_wl32 row_skew $row_skew"
puts $handle "dict set rowdec6_wl32 track_space_um $space"
puts $handle [format "dict set rowdec6_wl32 wire_um {literal %g low %g high %g en %g}" \
    [dict get $lengths literal] [dict get $lengths low] [dict get $lengths high] [dict get $lengths en]]
puts $handle ""
puts $handle "# Stage sizes in minimum inverters, from the address pin to the wordline"
puts $handle "dict set rowdec6_wl32 gates {$gates}"
foreach group {low high} {
    puts $handle "dict set rowdec6_wl32 $group size {[rounded [dict get $sized groups $group size] %.3f]}"
}
puts $handle "dict set rowdec6_wl32 en size {[rounded $en_sizes %.3f]}"
puts $handle ""
puts $handle "# Stage efforts at $sized_at"
foreach group {low high} {
    puts $handle "dict set rowdec6_wl32 $group effort {[rounded [dict get $estimates $sized_at ${group}_effort] %.3f]}"
}
puts $handle ""
puts $handle "# Estimated delay in ps, tp0 x (sum of p + stage efforts), no droop"
foreach corner {tt ss ff} {
    foreach group {low high} {
        puts $handle [format "dict set rowdec6_wl32 delay_ps %s %-4s %.1f" $corner $group \
            [dict get $estimates $corner $group]]
    }
}
puts $handle ""
puts $handle "# Estimated delay in ps of the predecoder, from the address pin to the predecoded line"
foreach corner {tt ss ff} {
    foreach group {low high} {
        puts $handle [format "dict set rowdec6_wl32 front_ps %s %-4s %.1f" $corner $group \
            [dict get $estimates $corner ${group}_front]]
    }
}
close $handle
