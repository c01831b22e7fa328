package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
lappend auto_path [file join $root tcl]
package require akari::bench 1.0

# HELPERS
proc Contents {path} {
    set channel [open [file join $::root $path]]
    set text [read $channel]
    close $channel
    return $text
}

# The figure that layout/hbt_stage.tcl printed in the Magic log
proc Printed {name} {
    set log [Contents build/layout/hbt_stage.log]
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $lines] != 2} {
        error "build/layout/hbt_stage.log prints $name [expr {[llength $lines] / 2}] times"
    }
    set value [lindex $lines 1]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# The value of a resistor in a netlist of the project
proc DeckValue {element {path benches/hbt.sp}} {
    set deck [Contents $path]
    if {![regexp -nocase -line "^$element\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*\$" $deck -> value]} {
        error "$path has no resistor $element"
    }
    return [bench::value $value]
}

proc Same {printed element {path benches/hbt.sp}} {
    set value [DeckValue $element $path]
    if {abs($value - $printed) > 1e-9} {
        return "$element is $value ohm, the layout gives $printed"
    }
    return ""
}

# STRAP FIGURES
test straps-1.1 {the emitter strap is at most 0.3 ohm} -body {
    expr {[Printed strap_emitter_ohm] <= 0.3}
} -result 1

test straps-1.2 {the base strap is at most 0.3 ohm} -body {
    expr {[Printed strap_base_ohm] <= 0.3}
} -result 1

# STAND-IN IN THE HBT BENCH
test straps-2.1 {rstrap_vss is the printed emitter figure} -body {
    Same [Printed strap_emitter_ohm] rstrap_vss
} -result ""

test straps-2.2 {rstrap_in is the printed base figure} -body {
    Same [Printed strap_base_ohm] rstrap_in
} -result ""

# STAND-IN IN THE CHANNEL
test straps-3.1 {the top's rstrap_vss is the printed emitter figure} -body {
    Same [Printed strap_emitter_ohm] rstrap_vss spice/akari_fe.spice
} -result ""

test straps-3.2 {the top's rstrap_in is the printed base figure} -body {
    Same [Printed strap_base_ohm] rstrap_in spice/akari_fe.spice
} -result ""

cleanupTests
