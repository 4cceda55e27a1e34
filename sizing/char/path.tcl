# Sized decoder path

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $char::root tcl]
package require emprow::sizing
source [file join $char::root study decoder.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh sizing/char/path.tcl SIZES CONSTANTS OUTROOT"
    exit 2
}
lassign $argv sizes_path constants_path outroot
source $sizes_path
source $constants_path
set sizes $rowdec6_wl32

# Check that the stages are a path this deck can build
set gates [dict get $sizes gates]
if {$gates ni {{inv nand3 inv nand3 inv} {inv inv nand3 inv nand3 inv}}} {
    puts stderr "path: cannot build the stages \"$gates\", expected inv nand3 inv nand3 inv with or without an input inverter"
    exit 1
}
foreach group {low high} {
    if {[llength [dict get $sizes $group size]] != [llength $gates]} {
        puts stderr "path: $group group has [llength [dict get $sizes $group size]] sizes for [llength $gates] stages"
        exit 1
    }
}

# Read the pull-up skew of the predecode and row gates
foreach key {skew row_skew} {
    if {![dict exists $sizes $key]} {
        puts stderr "path: $sizes_path has no $key, size the decoder again with sizing/rowdec6.tcl"
        exit 1
    }
}
set skew [dict get $sizes skew]
set row_skew [dict get $sizes row_skew]
set skews [lrepeat [llength $gates] 1]
lset skews end-3 $skew
lset skews end-1 $row_skew

set wire_width 0.20
set literal_sections 4
set line_sections 8

# Input edge and windows, in ps
# The falling edge starts 2 ns after the rising one, more than twice the slowest
# estimate (ss), so the path has settled before it turns round.
set ramp_ps 30
set rise_ps 100
set fall_ps 2100
set stop_ps 4100
set max_step_ps 1

set wl32_path [file join $char::root spice wl32.spice]

proc inverter {name input output size} {
    return "x$name $input $output vdd 0 [study::gate_name inv $size 1]"
}

# Place a NAND3 with the path on input c and the others at vdd
proc nand3 {name input output size skew} {
    return "x$name vdd vdd $input $output vdd 0 [study::gate_name nand3 $size $skew]"
}

# Split a Metal2 wire into pi sections from net start to nets prefix1 to prefixN,
# with a side NAND3 and its load at every tap but the last
proc tapped {prefix start length sections ff_per_um sheet_res gate skew load} {
    global wire_width
    set res [expr {$sheet_res * $length / $wire_width / $sections}]
    set cap [expr {$ff_per_um * $length / $sections / 2.0}]
    set lines {}
    set near $start
    for {set index 1} {$index <= $sections} {incr index} {
        set far $prefix$index
        lappend lines \
            [format "R%s %s %s %.4g" $far $near $far $res] \
            [format "C%s_near %s 0 %.4gf" $far $near $cap] \
            [format "C%s_far %s 0 %.4gf" $far $far $cap]
        set near $far
    }
    for {set tap 1} {$tap < $sections} {incr tap} {
        set tag ${prefix}_side$tap
        lappend lines [nand3 $tag $prefix$tap ${tag}_y $gate $skew]
        lappend lines [inverter ${tag}_load ${tag}_y ${tag}_load_y $load]
    }
    return $lines
}

# Build one group's path, from the shaping copies to the wordline
proc group_path {group corner} {
    global sizes sg13g2 literal_sections line_sections skew row_skew
    global ramp_ps rise_ps fall_ps
    set stage_sizes [dict get $sizes $group size]
    set count [llength $stage_sizes]
    set first [lindex $stage_sizes 0]
    set fanout [expr {round([lindex [dict get $sizes $group effort] 0])}]
    set track [emprow::sizing::track_wire [dict get $sg13g2 $corner] [dict get $sizes track_space_um]]
    set ff_per_um [dict get $track bus]
    set sheet_res [dict get [char::corner $corner metal2] sheet_res]
    set params [join [lmap {key value} [char::corner $corner metal2] {string cat $key = $value}]]
    set lengths [dict get $sizes wire_um]
    set width [expr {$fall_ps - $rise_ps - $ramp_ps}]
    set lines [list "" "* Group $group, $count stages, shaping fan-out $fanout"]

    # Shape the edge through two copies of stage 1 at the path's fan-out
    lappend lines "V$group ${group}_in 0 pulse(0 {vdd} ${rise_ps}p ${ramp_ps}p ${ramp_ps}p ${width}p 10n)"
    lappend lines {*}[study::shaping_stages ::inverter $group ${group}_in \
        [list ${group}_shape_y1 ${group}_n0] $first $fanout]
    set net ${group}_n0

    # Add the input buffer of a six-stage path
    if {$count == 6} {
        lappend lines [inverter ${group}_stage1 ${group}_n0 ${group}_n1 $first]
    }

    # Load the literal wire by three side predecoders and the path's one at the far end
    set stage [expr {$count - 4}]
    lassign [lrange $stage_sizes $stage-1 end] literal predecode line row wordline
    lappend lines [inverter ${group}_stage$stage ${group}_n[expr {$stage - 1}] ${group}_n$stage $literal]
    lappend lines {*}[tapped ${group}_literal ${group}_n$stage [dict get $lengths literal] \
        $literal_sections $ff_per_um $sheet_res $predecode $skew $line]
    incr stage
    lappend lines [nand3 ${group}_stage$stage ${group}_literal$literal_sections ${group}_n$stage $predecode $skew]

    # Predecoded line driver and its line, seven side row gates and the path's one at the far end
    incr stage
    lappend lines [inverter ${group}_stage$stage ${group}_n[expr {$stage - 1}] ${group}_n$stage $line]
    lappend lines {*}[tapped ${group}_line ${group}_n$stage [dict get $lengths $group] \
        $line_sections $ff_per_um $sheet_res $row $row_skew $wordline]
    incr stage
    lappend lines [nand3 ${group}_stage$stage ${group}_line$line_sections ${group}_n$stage $row $row_skew]

    # Wordline driver and its load
    incr stage
    lappend lines [inverter ${group}_stage$stage ${group}_n[expr {$stage - 1}] ${group}_wl $wordline]
    lappend lines "x${group}_wl32 ${group}_wl vdd 0 wl32 $params"
    return $lines
}

# Measure both edges of each group from stage 1's input to the wordline's near end
# Name each edge after the wordline. A path of five stages inverts, so its
# wordline rises on the falling input.
proc control {corner} {
    global sizes gates
    set half [expr {[char::corner $corner vdd] / 2.0}]
    set inverts [expr {[llength $gates] % 2}]
    set lines [list "" .control run]
    foreach group {low high} {
        foreach edge {rise fall} other {fall rise} {
            set input [expr {$inverts ? $other : $edge}]
            lappend lines "meas tran ${group}_$edge trig v(${group}_n0) val=$half $input=1 targ v(${group}_wl) val=$half $edge=1" \
                "let path_${group}_${edge}_ps = ${group}_$edge * 1e12"
        }
        set rise path_${group}_rise_ps
        set fall path_${group}_fall_ps
        lappend lines \
            "let path_${group}_ps = ($rise + $fall) / 2" \
            "let path_${group}_worse_ps = ($rise + $fall + abs($rise - $fall)) / 2"
        foreach name [list path_${group}_ps path_${group}_worse_ps $rise $fall] {
            lappend lines "echo figure $name \$&$name"
        }
        lappend lines "echo figure path_${group}_estimate_ps [dict get $sizes delay_ps $corner $group]"
    }
    lappend lines .endc
    return $lines
}

# Write one deck per corner
foreach corner {tt ss ff} {
    set body [list ".include $wl32_path" ""]

    # Type out one subcircuit per size and skew
    set typed {}
    foreach group {low high} {
        foreach size [dict get $sizes $group size] kind $gates stage_skew $skews {
            if {[lsearch -exact $typed $kind/$size/$stage_skew] >= 0} {
                continue
            }
            lappend typed $kind/$size/$stage_skew
            lappend body {*}[study::gate_subckt $kind $size $stage_skew]
        }
    }
    lappend body "" "Vdd vdd 0 {vdd}"
    foreach group {low high} {
        lappend body {*}[group_path $group $corner]
    }
    lappend body "" ".tran 1p ${stop_ps}p 0 ${max_step_ps}p" {*}[control $corner]

    set folder [file join $outroot path-$corner]
    char::write_run $folder sizing/char/path.tcl "Sized decoder path" $corner [join $body \n]
    puts "path: wrote $folder"
}
