# Sizing script tests

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require emprow::sizing

configure -verbose {start pass error}

# Worked example of EECS 141 SRAM term project, Report 2, Hand Design of the Decoder
set reference_load 60.5772
set reference_electrical 27.2286
set reference_input [expr {$reference_load / $reference_electrical}]
set reference_stages {
    {gate inv}
    {gate inv branch 4}
    {gate nand3}
    {gate inv branch 8}
    {gate nand3}
    {gate inv}
}
set reference_inputs {2.2248 8.1521 7.4677 16.4174 7.5198 16.5325}
set reference [dict create tp0 20.79 cinv $reference_input load $reference_load \
    input $reference_input stages $reference_stages]

# Compare within an absolute or a relative tolerance
proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc near_relative {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}

# Return each stage whose value misses the reference, with its relative error
proc misses {expected actual tolerance} {
    set missed {}
    set stage 0
    foreach want $expected got $actual {
        incr stage
        if {![near_relative $want $got $tolerance]} {
            lappend missed $stage [expr {($got - $want) / $want}]
        }
    }
    return $missed
}

proc sized {args} {
    emprow::sizing::size [dict merge $::reference {*}$args]
}

# Error message of a call that must fail
proc refused {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "accepted"
}

# Tolerance helpers, a case just past each tolerance
test near-inside {664.45 +- 0.01 holds 664.4599} -body {
    near 664.45 664.4599 0.01
} -result 1

test near-past {664.45 +- 0.01 refuses 664.4601} -body {
    near 664.45 664.4601 0.01
} -result 0

test near-past-below {664.97 +- 0.01 refuses 664.9599} -body {
    near 664.97 664.9599 0.01
} -result 0

test relative-inside {1e-4 relative holds 0.99e-4 off} -body {
    near_relative 16.5325 [expr {16.5325 * (1 + 0.99e-4)}] 1e-4
} -result 1

test relative-past {1e-4 relative refuses 1.01e-4 off} -body {
    near_relative 16.5325 [expr {16.5325 * (1 + 1.01e-4)}] 1e-4
} -result 0

test relative-past-below {1e-4 relative refuses 1.01e-4 low} -body {
    near_relative 2.2248 [expr {2.2248 * (1 - 1.01e-4)}] 1e-4
} -result 0

test misses-one-stage {a list with one stage just past 1e-4 is caught} -body {
    set shifted [lreplace $reference_inputs 3 3 [expr {16.4174 * (1 + 1.01e-4)}]]
    llength [misses $reference_inputs $shifted 1e-4]
} -result 2

# Reference worked example
test reference-path-effort {F = 27.2286, B = 32, G = 25/9 give H = 2420} -body {
    set result [sized]
    list [near 2420 [dict get $result H] 0.5] [dict get $result B] [near [expr {25.0 / 9}] [dict get $result G] 1e-12]
} -result {1 32.0 1}

test reference-stage-effort {h = H^(1/6) = 3.6642} -body {
    near 3.6642 [dict get [sized] h] 5e-5
} -result 1

test reference-delay-two-decimals {D = 664.45 ps with h taken to two decimals} -body {
    set effort [format %.2f [dict get [sized] h]]
    set delay [emprow::sizing::delay_equation 20.79 {1 1 3 1 3 1} $effort]
    list $effort [near 664.45 $delay 0.01]
} -result {3.66 1}

test reference-delay-exact {D = 664.97 ps with the exact h} -body {
    near 664.97 [dict get [sized] delay] 0.01
} -result 1

test reference-delay-equation {the delay equation gives the same D as the summed stage efforts} -body {
    set result [sized]
    near [dict get $result delay] [emprow::sizing::delay_equation 20.79 {1 1 3 1 3 1} [dict get $result h]] 1e-9
} -result 1

test reference-input-capacitance {stage input capacitances within 1e-4 relative} -body {
    misses $reference_inputs [dict get [sized] cin] 1e-4
} -result {}

test reference-sizes {stage sizes are the input capacitances over g times the first stage's} -body {
    set expected {}
    foreach input $reference_inputs g {1 1 1.6666666666666667 1 1.6666666666666667 1} {
        lappend expected [expr {$input / ($g * 2.2248)}]
    }
    misses $expected [dict get [sized] size] 1e-4
} -result {}

# Wires and the solved stage effort
test wire-keeps-input {a wired path is solved back to its own input capacitance} -body {
    set stages [lreplace $reference_stages 3 3 {gate inv branch 8 wire 40}]
    set result [sized [dict create stages $stages]]
    list [near_relative $reference_input [lindex [dict get $result cin] 0] 1e-9] \
        [expr {[dict get $result h] > 3.6642}]
} -result {1 1}

test wire-equal-efforts {every stage of a wired path bears the same effort} -body {
    set stages [lreplace $reference_stages 1 1 {gate inv branch 4 wire 5}]
    set result [sized [dict create stages $stages]]
    set spread 0.0
    foreach effort [dict get $result effort] {
        set spread [expr {max($spread, abs($effort / [dict get $result h] - 1))}]
    }
    expr {$spread < 1e-9}
} -result 1

test wire-one-stage {one inverter into a wired load takes h = (load + wire) / input} -body {
    set result [sized [dict create load 10.0 input 2.0 stages {{gate inv wire 6}}]]
    near 8.0 [dict get $result h] 1e-9
} -result 1

# Decoder with its own wire on each group's predecoded line
set decoder [dict merge $reference [dict create literal_wire 0 low_wire 0 high_wire 0]]

test decoder-no-wire {with no wire both groups equal the reference path} -body {
    set result [emprow::sizing::decoder $decoder]
    list [misses $reference_inputs [dict get $result groups low cin] 1e-4] \
        [misses $reference_inputs [dict get $result groups high cin] 1e-4] \
        [near 664.97 [dict get $result delay] 0.01]
} -result {{} {} 1}

test decoder-low-heavier {the low group's longer line gives it the larger stage 4 and the delay} -body {
    set result [emprow::sizing::decoder [dict merge $decoder {low_wire 40 high_wire 15}]]
    set low [dict get $result groups low]
    set high [dict get $result groups high]
    list [dict get $result worst] \
        [expr {[lindex [dict get $low size] 3] > [lindex [dict get $high size] 3]}] \
        [near [dict get $low delay] [dict get $result delay] 1e-9] \
        [expr {[dict get $low delay] > [dict get $high delay]}]
} -result {low 1 1 1}

test decoder-high-heavier {the same wires in the other order swap the groups} -body {
    set result [emprow::sizing::decoder [dict merge $decoder {low_wire 15 high_wire 40}]]
    set low [dict get $result groups low]
    set high [dict get $result groups high]
    list [dict get $result worst] \
        [expr {[lindex [dict get $high size] 3] > [lindex [dict get $low size] 3]}] \
        [near [dict get $high delay] [dict get $result delay] 1e-9]
} -result {high 1 1}

test decoder-shared-tail {both groups share the row gate and the wordline driver} -body {
    set result [emprow::sizing::decoder [dict merge $decoder {low_wire 40 high_wire 15}]]
    string equal [lrange [dict get $result groups low size] 4 5] [lrange [dict get $result groups high size] 4 5]
} -result 1

test decoder-lighter-front {the lighter group's front stages keep the first stage's input} -body {
    set result [emprow::sizing::decoder [dict merge $decoder {low_wire 40 high_wire 15}]]
    near_relative $reference_input [lindex [dict get $result groups high cin] 0] 1e-9
} -result 1

# Bad input
test bad-missing-constant {a missing tp0 is named} -body {
    refused emprow::sizing::size [dict remove $reference tp0]
} -result {sizing: constant tp0 is missing}

test bad-missing-cinv {a missing minimum inverter capacitance is named} -body {
    refused emprow::sizing::size [dict remove $reference cinv]
} -result {sizing: constant cinv is missing}

test bad-zero-load {a zero load is refused} -body {
    refused sized {load 0}
} -result {sizing: load must be a positive number, got "0"}

test bad-negative-load {a negative load is refused} -body {
    refused sized {load -60.5772}
} -result {sizing: load must be a positive number, got "-60.5772"}

test bad-text-load {a load that is no number is refused} -body {
    refused sized {load 60fF}
} -result {sizing: load must be a positive number, got "60fF"}

test bad-no-stages {a path of no stages is refused} -body {
    refused sized {stages {}}
} -result {sizing: the path needs N >= 1 stages, got 0}

test bad-count {N < 1 is refused by the stage effort} -body {
    refused emprow::sizing::stage_effort 2420 0
} -result {sizing: stage count N must be an integer of at least 1, got "0"}

test bad-gate {an unknown gate is named} -body {
    refused sized {stages {{gate inv} {gate nor3}}}
} -result {sizing: unknown gate "nor3", expected one of inv nand2 nand3 nand4}

test bad-stage-without-gate {a stage with no gate is named} -body {
    refused sized {stages {{gate inv} {branch 4}}}
} -result {sizing: stage 2 key gate is missing}

test bad-negative-wire {a negative wire is refused} -body {
    refused sized {stages {{gate inv wire -1}}}
} -result {sizing: stage 1 wire must be zero or a positive capacitance, got "-1"}

test bad-branch {a zero branching is refused} -body {
    refused sized {stages {{gate inv branch 0}}}
} -result {sizing: stage 1 branch must be a positive number, got "0"}

test bad-decoder-wire {a decoder without the low group's wire is refused} -body {
    refused emprow::sizing::decoder [dict remove $decoder low_wire]
} -result {sizing: constant low_wire is missing}

# Topologies of the study: no input buffer, another row gate, a group's own predecode gate
test decoder-without-buffer {buffer 0 leaves five stages, the literal driver first} -body {
    set stages [emprow::sizing::decoder_stages [dict merge $decoder {buffer 0}] 10]
    list [llength $stages] [dict get [lindex $stages 0] branch] [dict get [lindex $stages 2] wire]
} -result {5 4 10}

test decoder-bad-buffer {a buffer flag other than 0 or 1 is refused} -body {
    emprow::sizing::decoder_stages [dict merge $decoder {buffer 2}] 10
} -returnCodes error -result {sizing: buffer must be 0 or 1, got "2"}

test decoder-row-gate {a NAND2 row gate and the high group's NAND4 take their own g and p} -body {
    set spec [dict merge $decoder {row_gate nand2 row_g 1.2 high_predecode {gate nand4 g 2.1 p 4}}]
    set low [emprow::sizing::decoder_stages $spec 0 low]
    set high [emprow::sizing::decoder_stages $spec 0 high]
    list [dict get [lindex $low 4] gate] [dict get [lindex $low 4] g] [dict get [lindex $low 2] gate] \
        [dict get [lindex $high 2] gate] [dict get [lindex $high 2] g]
} -result {nand2 1.2 nand3 nand4 2.1}

# The order with the smaller worse delay is kept, whichever group is sized whole
proc order_kept {spec} {
    set result [emprow::sizing::decoder $spec]
    set low [dict get [emprow::sizing::decoder_order $spec low high [dict get $spec low_wire] [dict get $spec high_wire]] delay]
    set high [dict get [emprow::sizing::decoder_order $spec high low [dict get $spec high_wire] [dict get $spec low_wire]] delay]
    set kept [expr {$low <= $high ? "low" : "high"}]
    list [expr {$low != $high}] [string equal [dict get $result whole] $kept] \
        [near [expr {min($low, $high)}] [dict get $result delay] 1e-9]
}

test decoder-order-low-heavier {the smaller worse delay is kept with the low line heavier} -body {
    order_kept [dict merge $decoder {low_wire 40 high_wire 15}]
} -result {1 1 1}

test decoder-order-high-heavier {the smaller worse delay is kept with the high line heavier} -body {
    order_kept [dict merge $decoder {low_wire 15 high_wire 40}]
} -result {1 1 1}

# Metal2 track between two neighbours at a wider space
set metal2 {m2_isolated_ff_per_um 0.0732 m2_bus_ff_per_um 0.4624 m2_couple_ff_per_um 0.2277 m2_sidewall_offset_um -0.033
    m2_track_space_um 0.63 m2_track_bus_ff_per_um 0.1502 m2_track_couple_ff_per_um 0.0683}

test track-wire-minimum {at the minimum space the track is the bus line} -body {
    set track [emprow::sizing::track_wire $metal2 0.21]
    list [near 0.4624 [dict get $track bus] 1e-9] [near 0.2277 [dict get $track couple] 1e-9] \
        [near 0.0070 [dict get $track ground] 1e-9] [near 0.0331 [dict get $track fringe] 1e-9]
} -result {1 1 1 1}

test track-wire-track-space {at the track space the track is the extracted line} -body {
    set track [emprow::sizing::track_wire $metal2 0.63]
    list [near 0.1502 [dict get $track bus] 1e-9] [near 0.0683 [dict get $track couple] 1e-9] \
        [near 0.0136 [dict get $track ground] 1e-9]
} -result {1 1 1}

test track-wire-between {between the two the ground term is interpolated and the nearer coupling scaled} -body {
    set track [emprow::sizing::track_wire $metal2 0.525]
    list [near 0.01195 [dict get $track ground] 1e-9] \
        [near_relative [expr {0.0683 * 0.597 / 0.492}] [dict get $track couple] 1e-9]
} -result {1 1}

test track-wire-nearer-minimum {a space nearer the minimum scales its coupling} -body {
    set track [emprow::sizing::track_wire $metal2 0.315]
    list [near 0.00865 [dict get $track ground] 1e-9] \
        [near_relative [expr {0.2277 * 0.177 / 0.282}] [dict get $track couple] 1e-9]
} -result {1 1}

test track-wire-wider {beyond the track space the ground term stays and the coupling goes as 1 / (space + offset)} -body {
    set track [emprow::sizing::track_wire $metal2 0.84]
    list [near 0.0136 [dict get $track ground] 1e-9] \
        [near_relative [expr {0.0683 * 0.597 / 0.807}] [dict get $track couple] 1e-9]
} -result {1 1}

test track-wire-below-offset {a space below the sidewall offset is refused} -body {
    emprow::sizing::track_wire $metal2 0.02
} -returnCodes error -result {sizing: track space 0.02 is below the sidewall offset 0.033}

test track-wire-missing {a missing Metal2 figure is named} -body {
    emprow::sizing::track_wire [dict remove $metal2 m2_couple_ff_per_um] 0.42
} -returnCodes error -result {sizing: constant m2_couple_ff_per_um is missing}

test track-wire-missing-track {a missing track figure is named} -body {
    emprow::sizing::track_wire [dict remove $metal2 m2_track_bus_ff_per_um] 0.42
} -returnCodes error -result {sizing: constant m2_track_bus_ff_per_um is missing}

test track-wire-committed {the committed sizing takes the extraction at its own track space} -body {
    set folder [file join [file dirname [file normalize [info script]]] .. sizing]
    source [file join $folder sg13g2.tcl]
    source [file join $folder rowdec6_wl32.tcl]
    set results {}
    foreach corner {tt ss ff} {
        set figures [dict get $sg13g2 $corner]
        set track [emprow::sizing::track_wire $figures [dict get $rowdec6_wl32 track_space_um]]
        lappend results [near [dict get $figures m2_track_space_um] [dict get $rowdec6_wl32 track_space_um] 1e-9] \
            [near [dict get $figures m2_track_bus_ff_per_um] [dict get $track bus] 1e-9]
    }
    set results
} -result {1 1 1 1 1 1}

# Skewed NAND effort and parasitic delay, hand values
test nand-effort-skewed {a NAND3 at skew 1.6 has effort 1.0075} -body {
    near 1.0075 [emprow::sizing::nand_effort 3 1.6] 1e-9
} -result 1

test nand-parasitic-skewed {a NAND3 at skew 1.6 and pinv 1.0 has p = 3.4125} -body {
    near 3.4125 [emprow::sizing::nand_parasitic 3 1.6 1.0] 1e-9
} -result 1

test nand-effort-unskewed {the unskewed NAND3 is the measured gate} -body {
    near 1.0 [emprow::sizing::nand_effort 3 1] 1e-9
} -result 1

test nand-parasitic-unskewed {the unskewed NAND3 has p = 3 pinv} -body {
    near 2.55 [emprow::sizing::nand_parasitic 3 1 0.85] 1e-9
} -result 1

test nand-effort-past-above {1.0075 + 1.01e-9 misses the effort} -body {
    near 1.00750000101 [emprow::sizing::nand_effort 3 1.6] 1e-9
} -result 0

test nand-effort-past-below {1.0075 - 1.01e-9 misses the effort} -body {
    near 1.00749999899 [emprow::sizing::nand_effort 3 1.6] 1e-9
} -result 0

test nand-parasitic-past-above {3.4125 + 1.01e-9 misses the parasitic delay} -body {
    near 3.41250000101 [emprow::sizing::nand_parasitic 3 1.6 1.0] 1e-9
} -result 0

test nand-parasitic-past-below {3.4125 - 1.01e-9 misses the parasitic delay} -body {
    near 3.41249999899 [emprow::sizing::nand_parasitic 3 1.6 1.0] 1e-9
} -result 0

test nand-input-bounds {one and four inputs are taken} -body {
    list [near 0.6 [emprow::sizing::nand_effort 1 1] 1e-9] [near 1.2 [emprow::sizing::nand_effort 4 1] 1e-9]
} -result {1 1}

test nand-bad-inputs-text {an input count that is no number is refused} -body {
    emprow::sizing::nand_effort three 1.6
} -returnCodes error -result {sizing: NAND inputs must be an integer from 1 to 4, got "three"}

test nand-bad-inputs-zero {zero inputs are refused} -body {
    emprow::sizing::nand_effort 0 1.6
} -returnCodes error -result {sizing: NAND inputs must be an integer from 1 to 4, got "0"}

test nand-bad-inputs-five {five inputs are refused} -body {
    emprow::sizing::nand_effort 5 1.6
} -returnCodes error -result {sizing: NAND inputs must be an integer from 1 to 4, got "5"}

test nand-bad-inputs-fraction {a fractional input count is refused} -body {
    emprow::sizing::nand_parasitic 2.5 1.6 1.0
} -returnCodes error -result {sizing: NAND inputs must be an integer from 1 to 4, got "2.5"}

test nand-bad-skew-zero {a zero skew is refused} -body {
    emprow::sizing::nand_effort 3 0
} -returnCodes error -result {sizing: NAND skew must be a positive number, got "0"}

test nand-bad-skew-text {a skew that is no number is refused} -body {
    emprow::sizing::nand_effort 3 1.6x
} -returnCodes error -result {sizing: NAND skew must be a positive number, got "1.6x"}

test nand-bad-skew-negative {a negative skew is refused by the parasitic delay} -body {
    emprow::sizing::nand_parasitic 3 -1.6 1.0
} -returnCodes error -result {sizing: NAND skew must be a positive number, got "-1.6"}

test nand-bad-pinv-zero {a zero pinv is refused} -body {
    emprow::sizing::nand_parasitic 3 1.6 0
} -returnCodes error -result {sizing: inverter parasitic delay pinv must be a positive number, got "0"}

test nand-bad-pinv-text {a pinv that is no number is refused} -body {
    emprow::sizing::nand_parasitic 3 1.6 one
} -returnCodes error -result {sizing: inverter parasitic delay pinv must be a positive number, got "one"}

# Exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
