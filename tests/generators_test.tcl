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

# Row slice, slice-pair taps and the row column
set cases [file join [file dirname [file normalize [info script]]] cases]

test slice-name {a slice is named from its row and sizes} -body {
    emprow::slice -row 3 -gate 1.873 -driver 5.993
} -result emprow_slice_3_1p873_5p993

test slice-outline {a slice is one pitch high} -body {
    load [emprow::slice -row 0 -gate 1.873 -driver 5.993]
    lindex [property FIXED_BBOX] 3
} -result 2.5

test slice-bad-row {a row past the decoder is refused} -body {
    refused slice -row 64 -gate 1.873 -driver 5.993
} -result {{emprow::slice: -row must be a row from 0 to 63, not "64"} left {}}

test slice-missing-row {a slice without -row names -row} -body {
    refused slice -gate 1.873 -driver 5.993
} -result {{emprow::slice: option -row needs a value} left {}}

test slice-missing-gate {a slice without -gate names -gate} -body {
    refused slice -row 0 -driver 5.993
} -result {{emprow::slice: option -gate needs a value} left {}}

test slice-zero-driver {a zero driver is refused} -body {
    refused slice -row 0 -gate 1.873 -driver 0
} -result {{emprow::slice: -driver must be above zero, not 0} left {}}

test slice-narrow-space {a track space under the Metal2 space is refused} -body {
    refused slice -row 0 -gate 1.873 -driver 5.993 -space 0.2
} -result {{emprow::slice: -space 0.2 is under the Metal2 space of 0.21 um} left {}}

test slice-small-driver {a driver too narrow to keep its input clear of the wordline cuts is refused} -body {
    refused slice -row 0 -gate 1.873 -driver 4
} -result {{emprow::slice: a driver of size 4 leaves 0.080 um of Metal2 between its input and the wordline's two cuts, under the 0.21 um of M2.b} left {}}

test slice-driver-at-bound {the smallest driver that keeps the wordline cuts clear draws} -body {
    emprow::slice -row 0 -gate 1.873 -driver 4.5
} -result emprow_slice_0_1p873_4p5

test slice-driver-past-fold {a driver past the fold leaves neither gate nor slice} -body {
    lindex [refused slice -row 0 -gate 1.5 -driver 20.01] 1 2
} -result {}

test tracks-order {the line field keeps lines one bit apart off neighbouring tracks} -body {
    emprow::check_tracks test $emprow::tracks
} -result {l0 l3 l5 l6 l1 l2 l4 l7 en h0 h3 h5 h6 h1 h2 h4 h7}

test tracks-neighbours {a field with h4 beside h5 is refused} -body {
    catch {emprow::check_tracks test {l0 l3 l5 l6 l1 l2 l4 l7 en h0 h3 h4 h5 h6 h1 h2 h7}} message
    set message
} -result {test: tracks h4 and h5 are neighbours but differ in one bit}

test tracks-missing {a field without en is refused} -body {
    catch {emprow::check_tracks test {l0 l3 l5 l6 l1 l2 l4 l7 h0 h3 h5 h6 h1 h2 h4 h7}} message
    string range $message 0 46
} -result {test: the track field must hold l0 to l7, h0 to}

test tap-name {a pair's tap is named from the pitch and slice sizes} -body {
    emprow::tap -pitch 2.5 -gate 1.873 -driver 5.993
} -result emprow_tap_2p5_1p873_5p993

test tap-bad-pitch {a tap off the row pitch is refused} -body {
    refused tap -pitch 3 -gate 1.873 -driver 5.993
} -result {{emprow::tap: -pitch must be the row pitch 2.5, not 3} left {}}

test tap-reach {every diffusion of the wl32 pair lies within the tap rule} -body {
    set frame [emprow::slice_frame test [emprow::slice_values test {-gate 1.873 -driver 5.993}]]
    format %.2f [emprow::tie_reach $frame]
} -result 2.25

test tap-past-rule {a row gate whose NMOS reaches past the tap rule is refused} -body {
    lindex [refused tap -pitch 2.5 -gate 5 -driver 6] 0
} -result {emprow::tap: a diffusion lies 4.83 um from its tie, past the tap rule of 4.0 um}

test rows-name {rows 0 to 7 draw emprow_rows8} -body {
    emprow::rows -first 0 -count 8
} -result emprow_rows8

test rows-outline {the column is eight pitches high} -body {
    load [emprow::rows -first 0 -count 8]
    lindex [property FIXED_BBOX] 3
} -result 20

test rows-odd-first {a column that starts inside a pair is refused} -body {
    refused rows -first 1 -count 8
} -result {{emprow::rows: -first must be even, because rows come in mirrored pairs, not 1} left {}}

test rows-odd-count {an odd row count is refused} -body {
    refused rows -first 0 -count 3
} -result {{emprow::rows: -count must be an even number of rows from 2, not 3} left {}}

test rows-past-last {rows past row 63 are refused} -body {
    refused rows -first 60 -count 8
} -result {{emprow::rows: rows 60 to 67 pass the last row, 63} left {}}

test rows-missing-sizes {a missing sizes file is named} -body {
    refused rows -first 0 -count 8 -sizes /nonexistent/rowdec6_wl32.tcl
} -result {{emprow::rows: no sizes file /nonexistent/rowdec6_wl32.tcl} left {}}

test rows-garbled-sizes {a sizes file cut off mid-line is refused} -body {
    string match "emprow::rows: * cannot be read: *" [lindex [refused rows -first 0 -count 8 -sizes [file join $cases sizes_garbled.tcl]] 0]
} -result 1

test rows-nand2-sizes {a sizes file with another row gate is refused} -body {
    string match "*does not size a five-stage path with a NAND3 row gate" [lindex [refused rows -first 0 -count 8 -sizes [file join $cases sizes_nand2_row.tcl]] 0]
} -result 1

test rows-draw-failure {a drawing error in the column leaves none of its cells} -setup {
    foreach cell [lsearch -all -inline -glob [cellname list allcells] emprow_*] { catch {cellname delete $cell} }
    rename emprow::draw_rows saved_draw_rows
    proc emprow::draw_rows {args} { error "column failed" }
} -body {
    refused rows -first 0 -count 8
} -cleanup {
    rename emprow::draw_rows {}
    rename saved_draw_rows emprow::draw_rows
} -result {{column failed} left {}}

# Guard ring
test ring-name {a ring is named from the cell inside it} -body {
    emprow::ring -around [emprow::rows -first 0 -count 2]
} -result emprow_rows2_ring

test ring-outline {the ring's outer edge lies the gap and one tie width outside the cell} -body {
    set cell [emprow::rows -first 0 -count 2]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    select clear
    load [emprow::ring -around $cell]
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    set margin [expr {$emprow::ring_gap + $emprow::tie_width}]
    list [format %.3f [expr {$left - $x0}]] [format %.3f [expr {$y1 - $top}]] [format %.3f $margin]
} -result {0.670 0.670 0.670}

test ring-keeps-ports {the ring cell carries the block's ports in their order} -body {
    set cell [emprow::rows -first 0 -count 2]
    load $cell
    set inner [list [port first] [port last] [port vss index] [port wl1 index]]
    load [emprow::ring -around $cell]
    list {*}$inner [port first] [port last] [port vss index] [port wl1 index]
} -result {1 21 21 19 1 21 21 19}

test ring-missing-cell {a ring around a cell that does not exist is refused} -body {
    refused ring -around emprow_nothing
} -result {{emprow::ring: no cell named "emprow_nothing" to draw a ring around} left {}}

test ring-missing-around {a ring without -around names -around} -body {
    refused ring
} -result {{emprow::ring: option -around needs a value} left {}}

test ring-no-vss {a cell without a vss pin is refused} -setup {
    cellname create emprow_bare
    load emprow_bare
    box values 0um 0um 1um 1um
    paint metal1
    label vdd c metal1
    port make 1
} -body {
    refused ring -around emprow_bare
} -cleanup {
    catch {cellname delete emprow_bare}
} -result {{emprow::ring: emprow_bare has no vss pin to tie a ring to} left {}}

test ring-inner-vss {a vss pin away from the outline is refused} -setup {
    cellname create emprow_inner
    load emprow_inner
    box values 0um 0um 3um 3um
    paint metal2
    box values 1um 1um 2um 2um
    paint metal1
    label vss c metal1
    port make 1
} -body {
    refused ring -around emprow_inner
} -cleanup {
    catch {cellname delete emprow_inner}
} -result {{emprow::ring: emprow_inner has no Metal1 vss pin on its outline} left {}}

test ring-draw-failure {a drawing error in the ring leaves no ring cell} -setup {
    set cell [emprow::rows -first 0 -count 2]
    rename emprow::draw_ring saved_draw_ring
    proc emprow::draw_ring {args} { error "ring failed" }
} -body {
    refused ring -around $cell
} -cleanup {
    rename emprow::draw_ring {}
    rename saved_draw_ring emprow::draw_ring
} -result {{ring failed} left {}}

# Predecoders

# Write a copy of the sizes file with one line replaced, for a case that must be refused
proc sizes_with {name old new} {
    set channel [open [emprow::sizes_file]]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "sizes_with: the sizes file has no \"$old\""
    }
    set channel [file tempfile path $name]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $path
}

test predec-name {the low group's predecoder is named from its bits and group} -body {
    emprow::predec -bits 3 -group low
} -result emprow_predec3_low

test predec-ports {the high group's predecoder carries its pins in the schematic's order} -body {
    load [emprow::predec -bits 3 -group high]
    list [port first] [port last] [port a3 index] [port a_b5 index] [port h0 index] [port vss index]
} -result {1 16 1 6 7 16}

test predec-rows {a predecoder holds six literal rows and one row for each line} -body {
    load [emprow::predec -bits 3 -group low]
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    format %.3f [expr {($y1 - $y0) / $emprow::pitch}]
} -result 14.000

test predec-whole-gates {each line's predecode gate and driver are drawn whole, the driver as three copies} -body {
    emprow::predec -bits 3 -group low
    list [expr {"emprow_nand3_3p59_k1p6_nt" in [cellname list allcells]}] \
        [expr {"emprow_inv_4p095_x3_nt" in [cellname list allcells]}] \
        [llength [lsearch -all -inline -glob [cellname list allcells] emprow_nand3_1p197*]]
} -result {1 1 0}

test predec-pins-on-foot {every address pin sits on the bottom edge, on Metal3} -body {
    set name [emprow::predec -bits 3 -group high]
    load $name
    set found {}
    foreach entry [emprow::labels test $name] {
        lassign $entry text layer x0 y0 x1 y1
        if {[string match a* $text]} { lappend found [list $text $layer $y0] }
    }
    lsort $found
} -result {{a3 metal3 0} {a4 metal3 0} {a5 metal3 0} {a_b3 metal3 0} {a_b4 metal3 0} {a_b5 metal3 0}}

test predec-lines-at-right {every predecoded line leaves the right edge on Metal4} -body {
    set name [emprow::predec -bits 3 -group low]
    load $name
    lassign [property FIXED_BBOX] - - right
    set found {}
    foreach entry [emprow::labels test $name] {
        lassign $entry text layer x0 y0 x1 y1
        if {[string match l* $text]} { lappend found [list $text $layer [expr {abs($x1 - $right) < 1e-6}]] }
    }
    lsort $found
} -result {{l0 metal4 1} {l1 metal4 1} {l2 metal4 1} {l3 metal4 1} {l4 metal4 1} {l5 metal4 1} {l6 metal4 1} {l7 metal4 1}}

test predec-bits {a predecoder of other than three bits is refused} -body {
    refused predec -bits 4 -group low
} -result {{emprow::predec: -bits must be 3, not "4"} left {}}

test predec-group {an unknown group is refused} -body {
    refused predec -bits 3 -group middle
} -result {{emprow::predec: -group must be low or high, not "middle"} left {}}

test predec-missing-sizes {a missing sizes file is named} -body {
    refused predec -bits 3 -group high -sizes /nonexistent/rowdec6_wl32.tcl
} -result {{emprow::predec: no sizes file /nonexistent/rowdec6_wl32.tcl} left {}}

test predec-copied-nand {a predecode gate too large for one cell is refused, because only inverters are drawn as copies} -setup {
    foreach cell [lsearch -all -inline -glob [cellname list allcells] emprow_*] { catch {cellname delete $cell} }
} -body {
    refused predec -bits 3 -group low -sizes [sizes_with sizes_wide_predecode.tcl "8.000 3.590 12.284" "8.000 6.000 12.284"]
} -result {{emprow::predec: a NAND3 of 3 copies of size 2.000, but only inverters are drawn as copies} left {}}

test finger-reach {a finger may run 3.67 um in NMOS and 3.55 um in PMOS from the tie of its rail} -body {
    list [format %.3f [emprow::finger_reach n]] [format %.3f [emprow::finger_reach p]]
} -result {3.670 3.550}

test stage-copies {a stage is split into the fewest odd copies whose fingers stay within the tap rule} -body {
    list [emprow::stage test inv 12.284 1] [emprow::stage test inv 10.682 1] [emprow::stage test inv 42.546 1] \
        [emprow::stage test nand3 3.590 1.6]
} -result {{4.095 3} {10.682 1} {8.509 5} {3.590 1}}

test stage-reach-edge {a PMOS finger just within the reach is one copy, and one just past it is three} -body {
    list [emprow::stage test inv 11.83 1] [emprow::stage test inv 11.85 1]
} -result {{11.83 1} {3.950 3}}

test stage-too-large {a stage that needs more than the most copies is refused by name} -body {
    catch {emprow::stage test inv 1000 1} message
    set message
} -result {test: a inv of size 1000 needs more than 15 copies to keep its fingers within the tap rule}

test front-empty-slot {a block whose right slot holds no gate in any row is refused} -body {
    set gate [emprow::gate_cell nand {-inputs 3 -size 3.590 -skew 1.6 -taps 0}]
    catch {emprow::front_frame test [list [list $gate {}] [list $gate {}]]} message
    set message
} -result {test: a block needs a gate in each slot of some row}

test front-tap-reach {a row whose PMOS lies past the tap rule of its rails' ties is refused, one just inside is drawn} -body {
    set gate [emprow::gate_cell nand {-inputs 3 -size 3.590 -skew 1.6 -taps 0}]
    set wide [emprow::gate_cell inv {-size 12.284 -taps 0}]
    set narrow [emprow::gate_cell inv {-size 10.682 -taps 0}]
    catch {emprow::front_frame test [list [list $gate $wide]]} message
    list $message [dict get [emprow::front_frame test [list [list $gate $narrow]]] driver_x]
} -result {{test: row 0 has diffusion 4.13 um from its tie, past the tap rule of 4.0 um} 9.445}

test predec-draw-failure {a drawing error in the block leaves none of its cells} -setup {
    foreach cell [lsearch -all -inline -glob [cellname list allcells] emprow_*] { catch {cellname delete $cell} }
    rename emprow::draw_block saved_draw_block
    proc emprow::draw_block {args} { error "predecoder failed" }
} -body {
    refused predec -bits 3 -group low
} -cleanup {
    rename emprow::draw_block {}
    rename saved_draw_block emprow::draw_block
} -result {{predecoder failed} left {}}

# En buffer
test enbuf-name {the en buffer is named as the block} -body {
    emprow::enbuf
} -result emprow_enbuf

test enbuf-ports {the en buffer carries en, en_line and the supplies in order} -body {
    load [emprow::enbuf]
    list [port first] [port last] [port en index] [port en_line index] [port vss index]
} -result {1 4 1 2 4}

test enbuf-one-row {the en buffer is one row, its second stage five copies of one cell} -body {
    load [emprow::enbuf]
    lassign [property FIXED_BBOX] - - - top
    list $top [expr {"emprow_inv_8p509_x5_nt" in [cellname list allcells]}]
} -result {2.5 1}

test enbuf-unknown-option {an unknown option is named} -body {
    refused enbuf -size 8
} -result {{emprow::enbuf: unknown option -size} left {}}

test enbuf-missing-sizes {a missing sizes file is named} -body {
    refused enbuf -sizes /nonexistent/rowdec6_wl32.tcl
} -result {{emprow::enbuf: no sizes file /nonexistent/rowdec6_wl32.tcl} left {}}

test enbuf-three-stages {a sizes file with a three-stage en buffer is refused} -body {
    refused enbuf -sizes [sizes_with sizes_en_three_stages.tcl "8.000 42.546" "3.000 11.300 42.546"]
} -result {{emprow::enbuf: the sizes file gives the en buffer 3 stages, not 2} left {}}

# Supply filter
test filter-name {a filter is named from its capacitance, resistance, PMOS area and width} -body {
    emprow::filter -c 50p -r 160 -pmos 1000 -width 40
} -result emprow_filter_c50p_r160_p1000_w40

test filter-named {a filter takes the name it is given} -body {
    emprow::filter -c 35p -r 228.6 -pmos 950 -width 24.865 -name emprow_filter_half
} -result emprow_filter_half

test filter-ports {the filter carries vdd, vdd_int and vss in order} -body {
    load [emprow::filter -c 35p -r 228.6 -pmos 950 -width 24.865 -name emprow_filter_half]
    list [port first] [port last] [port vdd index] [port vdd_int index] [port vss index]
} -result {1 3 1 2 3}

test filter-outline {the filter is as wide as asked and keeps its paint inside} -body {
    load [emprow::filter -c 35p -r 228.6 -pmos 950 -width 24.865 -name emprow_filter_half]
    select top cell
    lassign [box values] x0 y0 x1 y1
    lassign [property FIXED_BBOX] left bottom right top
    list $left $right [expr {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top}]
} -result {0 24.865 1}

test filter-rails {the vdd_int pin sits on the row column's vdd rail} -body {
    set sizes [emprow::read_sizes test [emprow::sizes_file]]
    set frame [emprow::slice_frame test [emprow::slice_values test [emprow::slice_arguments $sizes]]]
    load [emprow::filter -c 35p -r 228.6 -pmos 950 -width 24.865 -name emprow_filter_half]
    set found {}
    foreach entry [emprow::labels test emprow_filter_half] {
        if {[lindex $entry 0] eq "vdd_int"} { set found [lindex $entry 2] }
    }
    expr {abs($found - [dict get $frame driver_x]) < 1e-6}
} -result 1

test filter-capacitance {the drawn devices give the asked capacitance at TT} -body {
    set plan [emprow::filter_plan -c 35p -r 228.6 -pmos 950 -width 24.865]
    expr {abs([dict get $plan capacitance_pf] - 35.0) < 0.175}
} -result 1

test filter-mim-only {a filter with no PMOS draws MIM plates alone} -body {
    set plan [emprow::filter_plan -c 20p -r 400 -pmos 0 -width 24.865]
    list [dict get $plan pmos count] [expr {[dict get $plan mim count] > 0}]
} -result {0 1}

test filter-bad-capacitance {a capacitance that is no number is named} -body {
    refused filter -c big -r 160 -pmos 1000 -width 40
} -result {{emprow::filter: -c must be a capacitance such as 50p, not "big"} left {}}

test filter-zero-capacitance {a zero capacitance is refused} -body {
    refused filter -c 0p -r 160 -pmos 1000 -width 40
} -result {{emprow::filter: -c must lie between 0.1 pF and 10 nF, not 0p} left {}}

test filter-negative-resistance {a negative resistance is refused} -body {
    refused filter -c 50p -r -160 -pmos 1000 -width 40
} -result {{emprow::filter: -r must be above zero, not -160} left {}}

test filter-zero-resistance {a zero resistance is refused} -body {
    refused filter -c 50p -r 0 -pmos 1000 -width 40
} -result {{emprow::filter: -r must be above zero, not 0} left {}}

test filter-bad-pmos {a PMOS area that is no number is named} -body {
    refused filter -c 50p -r 160 -pmos lots -width 40
} -result {{emprow::filter: -pmos must be a number of um2, not "lots"} left {}}

test filter-negative-pmos {a negative PMOS area is refused} -body {
    refused filter -c 50p -r 160 -pmos -1 -width 40
} -result {{emprow::filter: -pmos must not be negative, not -1} left {}}

test filter-zero-width {a zero width is refused} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 0
} -result {{emprow::filter: -width must be above zero, not 0} left {}}

test filter-narrow {a width too small for the resistor and one capacitor is refused} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 10
} -result {{emprow::filter: -width 10 is too narrow for the resistor and one capacitor} left {}}

test filter-narrower-than-column {a width under the row column's is refused} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 20
} -result {{emprow::filter: -width 20 is narrower than the row column's 24.865 um} left {}}

test filter-pmos-past-capacitance {a PMOS area that alone passes the capacitance is refused} -body {
    refused filter -c 5p -r 160 -pmos 1000 -width 40
} -result {{emprow::filter: -pmos 1000 alone gives 11.1 pF, which leaves no MIM plate under -c 5p} left {}}

test filter-short-resistor {a resistance under half a square is refused} -body {
    lindex [refused filter -c 50p -r 100 -pmos 1000 -width 40] 0
} -result {emprow::filter: -r 100 is under the 135 ohm of a half-square rppd}

test filter-bad-name {a name outside the filter family is refused} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 40 -name emprow_inv_9
} -result {{emprow::filter: -name must begin with emprow_filter_, not "emprow_inv_9"} left {}}

test filter-unknown-option {an unknown option is named} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 40 -mim 100
} -result {{emprow::filter: unknown option -mim} left {}}

test filter-missing-devices {a missing device file is named} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 40 -devices /nonexistent/filter_devices.tcl
} -result {{emprow::filter: no filter device file /nonexistent/filter_devices.tcl} left {}}

test filter-draw-failure {a drawing error leaves no filter cell} -setup {
    rename emprow::draw_filter saved_draw_filter
    proc emprow::draw_filter {args} { error "filter failed" }
} -body {
    refused filter -c 50p -r 160 -pmos 1000 -width 40
} -cleanup {
    rename emprow::draw_filter {}
    rename saved_draw_filter emprow::draw_filter
} -result {{filter failed} left {}}

# Whole decoder
test rowdec-name {the decoder is named as the block} -body {
    emprow::rowdec -bits 6 -load wl32
} -result emprow_rowdec6

test rowdec-ports {the decoder carries its 79 pins in the schematic's order} -body {
    load emprow_rowdec6
    list [port first] [port last] [port a0 index] [port a_b5 index] [port en index] [port wl0 index] \
        [port wl63 index] [port vdd index] [port vss index]
} -result {1 79 1 12 13 14 77 78 79}

test rowdec-outline {the ring closes around both filter halves, the rows and the front blocks left of them} -body {
    load emprow_rowdec6
    lassign [property FIXED_BBOX] left bottom right top
    list [expr {$left < -35}] [expr {$bottom < -744}] [expr {$right > 24.865}] [expr {$top > 160 + 744}]
} -result {1 1 1 1}

test rowdec-front-span {the address pins lie left of the line field, between wl31 and wl32} -body {
    load emprow_rowdec6
    set places {}
    foreach entry [emprow::labels test emprow_rowdec6] {
        lassign $entry text layer x0 y0 x1 y1
        if {$text in {a0 a5 wl31 wl32}} { dict set places $text [list $x1 $y0] }
    }
    set low [lindex [dict get $places wl31] 1]
    set high [lindex [dict get $places wl32] 1]
    set found {}
    foreach pin {a0 a5} {
        lassign [dict get $places $pin] x y
        lappend found [expr {$x < 0 && $y > $low && $y < $high}]
    }
    set found
} -result {1 1}

test rowdec-bits {a decoder of other than six bits is refused} -body {
    refused rowdec -bits 5 -load wl32
} -result {{emprow::rowdec: -bits must be 6, not "5"} left {}}

test rowdec-load {an unknown load is refused} -body {
    refused rowdec -bits 6 -load wl64
} -result {{emprow::rowdec: unknown load "wl64", expected wl32} left {}}

test rowdec-missing-sizes {a missing sizes file is named} -body {
    refused rowdec -bits 6 -load wl32 -sizes /nonexistent/rowdec6_wl32.tcl
} -result {{emprow::rowdec: no sizes file /nonexistent/rowdec6_wl32.tcl} left {}}

test rowdec-draw-failure {a drawing error in the decoder leaves none of its cells} -setup {
    foreach cell [lsearch -all -inline -glob [cellname list allcells] emprow_*] { catch {cellname delete $cell} }
    rename emprow::draw_rowdec saved_draw_rowdec
    proc emprow::draw_rowdec {args} { error "decoder failed" }
} -body {
    refused rowdec -bits 6 -load wl32
} -cleanup {
    rename emprow::draw_rowdec {}
    rename saved_draw_rowdec emprow::draw_rowdec
} -result {{decoder failed} left {}}

cleanupTests
quit -noprompt
