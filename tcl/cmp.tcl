package provide akari::cmp 1.0

namespace eval ::cmp {}

# string is double takes nan and inf, which no value here may be
proc ::cmp::Number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Bits 3 to 0 of a bank code.
proc ::cmp::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "cmp: no bank code \"$code\""
    }
    return [lmap bit {3 2 1 0} {expr {($code >> $bit) & 1}}]
}

# Counts from the deck's lines "flag CODE HALF RING OVER CLEAN ...", one triple
# of latched flag voltages for each level. A ringing step whose flag stays
# below half the supply is missed, and a clean or 3 % step whose flag rises
# above it is a false flag. Every code from 0 to 15 must be there once.
proc ::cmp::tally {log levels} {
    set missed [lrepeat $levels 0]
    set false [lrepeat $levels 0]
    set seen {}
    foreach line [split $log \n] {
        if {![regexp {^flag\s+(\d+)\s+(.*)$} [string trim $line] -> code values]} {
            continue
        }
        if {$code in $seen} {
            error "cmp: code $code is in the log twice"
        }
        if {[llength $values] != 1 + 3*$levels} {
            error "cmp: code $code has [llength $values] values, not [expr {1 + 3*$levels}]"
        }
        foreach value $values {
            if {![Number $value]} {
                error "cmp: code $code has the value \"$value\""
            }
        }
        lappend seen $code
        set half [lindex $values 0]
        for {set level 0} {$level < $levels} {incr level} {
            lassign [lrange $values [expr {1 + 3*$level}] [expr {3 + 3*$level}]] ring over clean
            if {$ring < $half} {
                lset missed $level [expr {[lindex $missed $level] + 1}]
            }
            foreach value [list $over $clean] {
                if {$value > $half} {
                    lset false $level [expr {[lindex $false $level] + 1}]
                }
            }
        }
    }
    if {[lsort -integer $seen] ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
        error "cmp: the log has codes [lsort -integer $seen], not 0 to 15"
    }
    return [dict create missed $missed false_flags $false]
}

# The channel's run mode, from an operating point: the input at about V_BE and
# outp between the OTA's floor and its rest level. The other solution has
# the outputs at the rails.
proc ::cmp::run_mode {in outp outn} {
    foreach value [list $in $outp $outn] {
        if {![Number $value]} {
            error "cmp: operating point value \"$value\""
        }
    }
    if {$in < 0.6 || $in > 0.9 || $outp < 0.7 || $outp > 1.8} {
        error "cmp: the channel is not in run mode (in $in V, outp $outp V, outn $outn V)"
    }
    return $outn
}

# Node sets from the "name = value" lines that "print all" gives after an
# operating point, less branch currents.
proc ::cmp::op_nodesets {log} {
    set lines {}
    foreach {- name value} [regexp -all -inline -line {^([a-z0-9_.]+) = (\S+)$} $log] {
        if {![Number $value]} {
            error "cmp: operating point value \"$value\" of $name"
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {[llength $lines] < 50} {
        error "cmp: the operating point gave only [llength $lines] nodes"
    }
    return [join $lines \n]
}
