# Row cell generator tests

package require tcltest
namespace import ::tcltest::*
package require emprow

configure -verbose {start pass error}

proc emprow_cells {} {
    lsort [lsearch -all -inline -glob [cellname list allcells] emprow_*]
}

# Run a generator call that must fail, and return its message and any cell it left
proc refused {command args} {
    set before [emprow_cells]
    if {![catch {emprow::$command {*}$args} message]} {
        return "drew $message"
    }
    set left {}
    foreach cell [emprow_cells] {
        if {$cell ni $before} { lappend left $cell }
    }
    return [list $message left $left]
}

# Names and drawing
test inv-name {inverter of size 3.69 is named from its size} -body {
    emprow::inv -size 3.69
} -result emprow_inv_3p69

test nand-name {NAND3 of size 2.04 is named from inputs and size} -body {
    emprow::nand -inputs 3 -size 2.04
} -result emprow_nand3_2p04

test nand-skew-name {a skewed NAND without taps carries both in its name} -body {
    emprow::nand -inputs 2 -size 1 -skew 1.15 -taps 0
} -result emprow_nand2_1_k1p15_nt

test redraw {drawing a cell twice keeps one cell of that name} -body {
    emprow::inv -size 1
    emprow::inv -size 1
    llength [lsearch -all -exact [cellname list allcells] emprow_inv_1]
} -result 1

test outline {the inverter outline is one pitch high} -body {
    load [emprow::inv -size 3.69]
    lindex [property FIXED_BBOX] 3
} -result 2.5

test outline-holds-paint {every listed cell keeps its paint inside its outline} -body {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tcl cells.tcl]
    set outside {}
    foreach entry $emprow_cells {
        set name [emprow::[lindex $entry 0] {*}[lrange $entry 1 end]]
        load $name
        select top cell
        lassign [box values] x0 y0 x1 y1
        lassign [property FIXED_BBOX] left bottom right top
        if {$x0 < $left || $y0 < $bottom || $x1 > $right || $y1 > $top || $top != 2.5} {
            lappend outside "$name [box values] outside $left $bottom $right $top"
        }
    }
    set outside
} -result {}

# Bad arguments name the argument and leave no cell
test unknown-option {an unknown option is named} -body {
    refused inv -size 1 -width 2
} -result {{emprow::inv: unknown option -width} left {}}

test missing-value {an option without a value is named} -body {
    refused inv -size
} -result {{emprow::inv: option -size needs a value} left {}}

test missing-size {a call without -size names -size} -body {
    refused nand -inputs 3
} -result {{emprow::nand: option -size needs a value} left {}}

test non-numeric {a size that is no number is named} -body {
    refused inv -size big
} -result {{emprow::inv: -size must be a number, not "big"} left {}}

test zero-size {a zero size is refused} -body {
    refused inv -size 0
} -result {{emprow::inv: -size must be above zero, not 0} left {}}

test negative-size {a negative size is refused} -body {
    refused nand -inputs 2 -size -1
} -result {{emprow::nand: -size must be above zero, not -1} left {}}

test inputs-four {four inputs are refused} -body {
    refused nand -inputs 4 -size 1
} -result {{emprow::nand: -inputs must be 2 or 3, not "4"} left {}}

test inputs-one {one input is refused} -body {
    refused nand -inputs 1 -size 1
} -result {{emprow::nand: -inputs must be 2 or 3, not "1"} left {}}

test bad-skew {a zero skew is refused} -body {
    refused nand -inputs 3 -size 1 -skew 0
} -result {{emprow::nand: -skew must be above zero, not 0} left {}}

test bad-taps {taps other than 0 or 1 are refused} -body {
    refused inv -size 1 -taps yes
} -result {{emprow::inv: -taps must be 0 or 1, not "yes"} left {}}

# Sizes at each bound of the fold
test inv-above-fold {an inverter just past the pitch's fold is refused} -body {
    lindex [refused inv -size 20.01] 0
} -result {emprow::inv: -size 20.01 needs a 6.005 um finger, over the 6.0 um that the 2.5 um pitch folds}

test inv-at-fold {an inverter at the largest fold draws} -body {
    emprow::inv -size 20
} -result emprow_inv_20

test inv-below-contact {an inverter under the contacted finger is refused} -body {
    lindex [refused inv -size 0.99] 0
} -result {emprow::inv: -size 0.99 gives a 0.295 um finger, under the 0.300 um that holds a contact}

test inv-at-contact {the minimum inverter draws} -body {
    emprow::inv -size 1
} -result emprow_inv_1

test nand3-above-fold {a NAND3 just past the fold is refused} -body {
    lindex [refused nand -inputs 3 -size 6.68] 0
} -result {emprow::nand: -size 6.68 needs a 6.010 um finger, over the 6.0 um that the 2.5 um pitch folds}

test nand3-at-fold {a NAND3 just inside the fold draws} -body {
    emprow::nand -inputs 3 -size 6.66
} -result emprow_nand3_6p66

test nand3-below-contact {a NAND3 whose PMOS is under a contacted finger is refused} -body {
    lindex [refused nand -inputs 3 -size 0.49] 0
} -result {emprow::nand: -size 0.49 with -skew 1 gives a 0.295 um finger, under the 0.300 um that holds a contact}

test nand3-at-contact {a NAND3 at the contacted finger draws} -body {
    emprow::nand -inputs 3 -size 0.5
} -result emprow_nand3_0p5

test nand2-at-fold {a NAND2 at the largest fold draws} -body {
    emprow::nand -inputs 2 -size 10
} -result emprow_nand2_10

test skew-above-fold {a skew that widens the PMOS past the fold is refused} -body {
    lindex [refused nand -inputs 2 -size 10 -skew 1.01] 0
} -result {emprow::nand: -size 10 with -skew 1.01 needs a 6.060 um finger, over the 6.0 um that the 2.5 um pitch folds}

# A failure while drawing removes the half-drawn cell
test draw-failure {a drawing error leaves no partial cell} -setup {
    rename emprow::contact_row saved_contact_row
    proc emprow::contact_row {args} { error "contact row failed" }
} -body {
    refused inv -size 2.5
} -cleanup {
    rename emprow::contact_row {}
    rename saved_contact_row emprow::contact_row
} -result {{contact row failed} left {}}

cleanupTests
quit -noprompt
