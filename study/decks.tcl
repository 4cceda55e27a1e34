# Prototype decks of the chosen study settings

set home [file dirname [file normalize [info script]]]
source [file join $home decoder.tcl]
source [file join $home benches.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh study/decks.tcl OUTDIR"
    exit 2
}
set outdir [lindex $argv 0]
file mkdir $outdir

# Rated access every 5 ns, a train of 16 accesses, 30 ps of group skew
set period_ps 5000
set count 16
set skew_ps 30
set spacing 8

set decks [dict create \
    delay [study::delay_deck $count $period_ps] \
    glitch [study::glitch_deck $period_ps $skew_ps] \
    droop [study::droop_deck $count $period_ps $spacing 0] \
    droop_rail [study::droop_deck $count $period_ps $spacing 1]]
dict for {name text} $decks {
    set path [file join $outdir $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    puts "decks: wrote $path"
}
