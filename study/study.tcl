# Topology and supply filter study

set home [file dirname [file normalize [info script]]]
source [file join $home write.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh study/study.tcl OUTROOT"
    exit 2
}
set outroot [lindex $argv 0]
set constants [file join $char::root sizing sg13g2.tcl]

# Topologies, each with the filter of 100 pF and 80 ohm
set topologies {
    reference    {-first 1 -buffer 1 -row nand3 -skew 1 -row_skew 1 -space 0.21}
    first8       {-first 8 -buffer 1 -row nand3 -skew 1 -row_skew 1 -space 0.21}
    first8_skew  {-first 8 -buffer 1 -row nand3 -skew 0.6 -row_skew 0.6 -space 0.21}
    first8_split {-first 8 -buffer 1 -row nand3 -skew 1.3 -row_skew 0.6 -space 0.63}
    five_skew    {-first 8 -buffer 0 -row nand3 -skew 0.6 -row_skew 0.6 -space 0.42}
    five_nand2   {-first 8 -buffer 0 -row nand2 -skew 1.3 -row_skew 0.6 -space 0.63}
    five_split   {-first 8 -buffer 0 -row nand3 -skew 1.3 -row_skew 0.6 -space 0.63}
    five         {-first 8 -buffer 0 -row nand3 -skew 1.6 -row_skew 1.0 -space 0.63}
}
set chosen five

# Filters of the chosen topology: capacitance, resistance and access period
set filters {
    none          {-filter none}
    c25_r320      {-c 25p -r 320}
    c50_r160      {-c 50p -r 160}
    c100_r80      {-c 100p -r 80}
    c200_r40      {-c 200p -r 40}
    c100_r40      {-c 100p -r 40}
    c100_r120     {-c 100p -r 120}
    c100_r80_f100 {-c 100p -r 80 -period 10000}
}
set rail_filters {none c100_r80}

# Size one topology
proc sized {name options} {
    global outroot constants
    set folder [file join $outroot sizes $name]
    file mkdir $folder
    set sizes [file join $folder rowdec6_wl32.tcl]
    set command [list tclsh [file join $char::root sizing rowdec6.tcl] $constants $sizes {*}$options]
    if {[catch {exec {*}$command} message]} {
        error "sizing $name failed: $message"
    }
    return $sizes
}

set folders {}
foreach {name options} $topologies {
    set sizes [sized $name $options]
    lappend folders {*}[study::write $sizes $constants [file join $outroot topology $name] \
        {-benches {delay glitch droop} -c 100p -r 80}]
}

set sizes [sized $chosen [dict get $topologies $chosen]]
foreach {name options} $filters {
    set benches [expr {$name in $rail_filters ? {delay droop droop_rail} : {delay droop}}]
    lappend folders {*}[study::write $sizes $constants [file join $outroot filter $name] \
        [concat [list -benches $benches] $options]]
}

# The chosen filter of kit devices, and the glitch bench at wider skews
lappend folders {*}[study::write $sizes $constants [file join $outroot kit c100_r80] \
    {-benches {delay glitch droop droop_rail} -filter kit -c 100p -r 80}]
foreach skew {40 50 60} {
    lappend folders {*}[study::write $sizes $constants [file join $outroot kit skew$skew] \
        [list -benches glitch -filter kit -c 100p -r 80 -skew $skew]]
}

# Droop decks with the aggressor at zero, whose increase must vanish
lappend folders {*}[study::write $sizes $constants [file join $outroot check no_aggressor] \
    {-benches {droop droop_rail} -filter kit -c 100p -r 80 -aggressor 0}]

# Transition classes at SS beside the delay bench's own 63, 1 and 8: all bits
# of one group (7, 56), one bit of each group (9), and neighbouring tracks
# swapping in both groups (27)
foreach target {7 56 9 27} {
    lappend folders {*}[study::write $sizes $constants [file join $outroot transition to$target] \
        [list -benches delay -corners ss -c 100p -r 80 -targets $target]]
}

# Wordline driver halved, as the planted fault of R3 will do it
source $sizes
foreach group {low high} {
    set size [dict get $rowdec6_wl32 $group size]
    dict set rowdec6_wl32 $group size [lreplace $size end end [expr {[lindex $size end] / 2.0}]]
}
set halved [file join $outroot sizes driver_halved rowdec6_wl32.tcl]
file mkdir [file dirname $halved]
set handle [open $halved w]
puts $handle "# Chosen sizes with the wordline driver halved"
puts $handle [list set rowdec6_wl32 $rowdec6_wl32]
close $handle
lappend folders {*}[study::write $halved $constants [file join $outroot fault driver_halved] \
    {-benches delay -c 100p -r 80}]

# Short deck of the row gate and the wordline driver, full and halved
source [file join $home driver.tcl]
lappend folders {*}[study::driver_runs $sizes $constants [file join $outroot fault driver_short]]

set handle [open [file join $outroot folders.txt] w]
puts $handle [join $folders \n]
close $handle
puts "study: [llength $folders] run folders listed in [file join $outroot folders.txt]"
