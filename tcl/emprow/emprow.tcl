# emprow row decoder generators

package provide emprow 0.1

namespace eval emprow {
    variable home [file dirname [file normalize [info script]]]
    variable shapes
    array set shapes {}
}

foreach part {rules fold draw gate column slice ring predec filter rowdec} {
    source [file join $emprow::home $part.tcl]
}
