# emprow row decoder generators

package provide emprow 0.1

namespace eval emprow {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules fold draw gate} {
    source [file join $emprow::home $part.tcl]
}
