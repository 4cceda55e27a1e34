# Schematic parts shared by the xschem generators

# Escape text for an xschem property block
proc escape {text} {
    return [string map [list \\ \\\\ \" \\\" \{ \\\{ \} \\\}] $text]
}

proc microns {value} {
    return [format %gu $value]
}

proc picoseconds {seconds} {
    return [format %gp [expr {$seconds * 1e12}]]
}

# Start a file, its banner names the script that sourced this one
proc header {} {
    global banner
    return [list "v {xschem version=3.4.7 file_version=1.2" $banner "}" "G {}"]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote [file tail $path]"
}

# Net label on a pin, vertical pins get a short stub so the text stays level
proc label {x y net side {stub 20}} {
    set lines {}
    switch -- $side {
        left {
            set rotation 0
        }
        right {
            set rotation 2
        }
        top {
            lappend lines "N $x $y $x [expr {$y - $stub}] {}"
            set y [expr {$y - $stub}]
            set rotation 2
        }
        bottom {
            lappend lines "N $x $y $x [expr {$y + $stub}] {}"
            set y [expr {$y + $stub}]
            set rotation 2
        }
    }
    lappend lines "C {lab_pin.sym} $x $y $rotation 0 {name=l[incr ::label_count] sig_type=std_logic lab=[escape $net]}"
    return $lines
}

# Place a kit MOS device with a label on every terminal
proc device {name type x y drain gate source bulk width length fingers {multiplier 1}} {
    set lines [list "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name\nl=[microns $length]\nw=[microns $width]\nng=$fingers\nm=$multiplier\nmodel=sg13_lv_$type\nspiceprefix=X\n}"]

    # Drain and source swap ends between the two kit symbols
    if {$type eq "nmos"} {
        set top $drain
        set bottom $source
    } else {
        set top $source
        set bottom $drain
    }
    lappend lines {*}[label [expr {$x + 20}] [expr {$y - 30}] $top top 30]
    lappend lines {*}[label [expr {$x + 20}] [expr {$y + 30}] $bottom bottom 30]
    lappend lines {*}[label [expr {$x - 20}] $y $gate left]

    # Run the bulk stub past the parameter text
    lappend lines "N [expr {$x + 20}] $y [expr {$x + 100}] $y {}"
    lappend lines {*}[label [expr {$x + 100}] $y $bulk right]
    return $lines
}

proc voltage_source {name x y net value} {
    return [list \
        "C {vsource.sym} $x $y 0 0 {name=$name value=\"[escape $value]\" savecurrent=false}" \
        {*}[label $x [expr {$y - 30}] $net top] \
        {*}[label $x [expr {$y + 30}] 0 bottom]]
}

proc capacitor {name x y net value} {
    return [list \
        "C {capa.sym} $x $y 0 0 {name=$name m=1 value=\"[escape $value]\"}" \
        {*}[label $x [expr {$y - 30}] $net top] \
        {*}[label $x [expr {$y + 30}] 0 bottom]]
}

# Place a text block that xschem copies into the netlist
proc code_block {name x y lines} {
    return "C {code_shown.sym} $x $y 0 0 {name=$name only_toplevel=false value=\"[escape [join $lines \n]]\"}"
}

# Take the output folder from the first argument, else the script's own folder
proc output_folder {script arguments} {
    set folder [file dirname [file normalize $script]]
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments 0]
    }
    file mkdir $folder
    return $folder
}

# Write the input of a bench inverter that drives a net through the given levels,
# one per vector, inverted because the inverter follows it. An entry of delays
# moves that vector's edge later.
proc drive_waveform {levels period ramp {delays {}}} {
    set level [lindex $levels 0]
    set points [list 0 [expr {$level ? 0 : "{vdd}"}]]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set next [lindex $levels $index]
        if {$next == $level} {
            continue
        }
        set start [expr {$index * $period + [expr {$index < [llength $delays] ? [lindex $delays $index] : 0}]}]
        lappend points [picoseconds $start] [lindex $points end]
        lappend points [picoseconds [expr {$start + $ramp}]] [expr {$next ? 0 : "{vdd}"}]
        set level $next
    }
    return "pwl([join $points])"
}

# Nest a two-argument function over terms, as .meas needs for max and min
proc nest {function terms} {
    set result [lindex $terms 0]
    foreach term [lrange $terms 1 end] {
        set result "$function\($result,$term)"
    }
    return $result
}

# Read the ports, default parameters and elements of the lumped load
proc read_load {path name} {
    global command
    set channel [open $path]
    set text [read $channel]
    close $channel

    set header {}
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[string match -nocase ".subckt $name *" $line]} {
                set header $line
                set inside 1
            }
            continue
        }
        if {[string match -nocase ".ends*" $line]} {
            set inside 0
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend body $line
    }
    if {$header eq "" || $inside} {
        error "$command: $path has no complete subcircuit $name"
    }

    set ports {}
    set parameters {}
    foreach token [lrange $header 2 end] {
        if {[regexp {^(\w+)=(.+)$} $token -> key value]} {
            if {![string is double -strict $value]} {
                error "$command: $name parameter $key has no plain default, \"$value\""
            }
            dict set parameters $key $value
        } else {
            lappend ports $token
        }
    }
    return [dict create ports $ports parameters $parameters elements $body]
}

# Evaluate a braced expression of the load at its default parameters
proc load_value {text parameters} {
    global command
    set text [string trim $text "{}'"]
    foreach word [regexp -all -inline {\m[A-Za-z_]\w*\M} $text] {
        if {![dict exists $parameters $word]} {
            error "$command: the load value \"$text\" names $word, which is no parameter"
        }
    }
    regsub -all {\m([A-Za-z_]\w*)\M} $text {[dict get $parameters \1]} script
    return [expr [subst $script]]
}

proc micron_value {text} {
    global command
    if {![regexp {^([0-9.eE+-]+)u$} $text -> value]} {
        error "$command: the load device size \"$text\" is not in um"
    }
    return $value
}

# Place the load's devices and capacitors on one wordline
proc load_parts {load nets stem x y} {
    global command
    set parameters [dict get $load parameters]
    set lines {}
    set column $x
    foreach element [dict get $load elements] {
        set kind [string toupper [string index $element 0]]
        set name [lindex $element 0]
        switch -- $kind {
            X {
                lassign $element - drain gate source bulk model
                if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
                    error "$command: load device $name is a $model, not a low-voltage kit MOS"
                }
                set values {ng 1 m 1}
                foreach token [lrange $element 6 end] {
                    lassign [split $token =] key value
                    dict set values $key $value
                }
                set terminals {}
                foreach node [list $drain $gate $source $bulk] {
                    lappend terminals [dict get $nets $node]
                }
                lappend lines {*}[device M${stem}_$name [string map {sg13_lv_ ""} $model] $column $y {*}$terminals \
                    [micron_value [dict get $values w]] [micron_value [dict get $values l]] \
                    [dict get $values ng] [dict get $values m]]
            }
            C {
                lassign $element - plus minus value
                if {[dict get $nets $minus] ne "0"} {
                    error "$command: load capacitor $name does not return to vss"
                }
                set farads [format %.6g [load_value $value $parameters]]
                lappend lines {*}[capacitor C${stem}_$name $column $y [dict get $nets $plus] $farads]
            }
            default {
                error "$command: load element $name is of a kind this script does not place"
            }
        }
        incr column 240
    }
    return $lines
}

# Sense a pin's current with a zero-volt source
proc sense_source {name x y plus minus} {
    return [list \
        "C {vsource.sym} $x $y 0 0 {name=$name value=0 savecurrent=false}" \
        {*}[label $x [expr {$y - 30}] $plus top] \
        {*}[label $x [expr {$y + 30}] $minus bottom]]
}

# Integrate a pin's sensed current over the first vector of the given ones in
# which it rises and the first in which it falls. The charge of the two edges
# over vdd is the capacitance that the bench driver switches.
proc pin_charge_measures {pin levels indices period command} {
    set measures {}
    set edges {}
    foreach index $indices {
        set before [lindex $levels [expr {$index - 1}]]
        set after [lindex $levels $index]
        set edge [expr {$after ? "rise" : "fall"}]
        if {$before != $after && ![dict exists $edges $edge]} {
            set window "from=[picoseconds [expr {$index * $period}]] to=[picoseconds [expr {($index + 1) * $period}]]"
            lappend measures ".meas tran q_${pin}_$edge integ i(Vsense_$pin) $window"
            dict set edges $edge $index
        }
    }
    if {[dict size $edges] != 2} {
        error "$command: pin $pin does not both rise and fall in the vectors that time it"
    }
    lappend measures ".meas tran c_$pin param='(q_${pin}_rise-q_${pin}_fall)/2/vdd'"
    return $measures
}

# Symbol of a block with its inputs on the left, its outputs on the right and
# the supplies on top and bottom, its pins in subcircuit order
proc column_symbol {ports offsets outputs} {
    set lines [header]

    # Keep the block definition out of testbench netlists, the sign-off supplies an extracted one
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\nspice_primitive=true\n}"
    lappend lines "V {}" "S {}" "E {}"

    # Draw the body
    set top [expr {[lindex [dict get $offsets vdd] 1] + 20}]
    set bottom [expr {[lindex [dict get $offsets vss] 1] - 20}]
    lappend lines "L 4 -100 $top 100 $top {}" "L 4 100 $top 100 $bottom {}" \
        "L 4 100 $bottom -100 $bottom {}" "L 4 -100 $bottom -100 $top {}"
    lappend lines "T {@name} -90 [expr {$top - 22}] 0 0 0.2 0.2 {}"
    lappend lines "T {@symname} -90 [expr {$bottom + 6}] 0 0 0.2 0.2 {}"

    # Draw pins in subcircuit order
    foreach net $ports {
        lassign [dict get $offsets $net] x y
        set box "[expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]"
        if {$net in $outputs} {
            lappend lines "L 4 100 $y $x $y {}" "B 5 $box {name=$net dir=out}" "T {$net} 95 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            continue
        }
        switch -- $net {
            vdd {
                lappend lines "L 4 0 $top 0 $y {}" "B 5 $box {name=$net dir=inout}" "T {$net} 4 [expr {$top + 3}] 0 0 0.2 0.2 {}"
            }
            vss {
                lappend lines "L 4 0 $bottom 0 $y {}" "B 5 $box {name=$net dir=inout}" "T {$net} 4 [expr {$bottom - 14}] 0 0 0.2 0.2 {}"
            }
            default {
                lappend lines "L 4 $x $y -100 $y {}" "B 5 $box {name=$net dir=in}" "T {$net} -95 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
        }
    }
    return $lines
}

# Pin names and spots of a block symbol, in its subcircuit order
proc symbol_pins {path} {
    if {![file readable $path]} {
        error "no symbol $path, write the block views first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {- x0 y0 x1 y1 name} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=} $text] {
        lappend pins $name [list [format %g [expr {($x0 + $x1) / 2}]] [format %g [expr {($y0 + $y1) / 2}]]]
    }
    if {$pins eq ""} {
        error "$path has no pins"
    }
    return $pins
}

# Place a block from the symbol in folder with a label on every pin, each pin
# on the net that nets gives it
proc symbol_instance {folder symbol name x y nets} {
    set lines [list "C {$symbol.sym} $x $y 0 0 {name=$name}"]
    foreach {pin spot} [symbol_pins [file join $folder $symbol.sym]] {
        lassign $spot dx dy
        set side [expr {$dx < 0 ? "left" : $dx > 0 ? "right" : $dy < 0 ? "top" : "bottom"}]
        set net [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : $pin}]
        lappend lines {*}[label [expr {$x + $dx}] [expr {$y + $dy}] $net $side]
    }
    return $lines
}
