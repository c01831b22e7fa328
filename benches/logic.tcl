#!/usr/bin/env tclsh
# Usage: tclsh benches/logic.tcl ?-hold CYCLES? ?-wait CYCLES?, from the project root, under signoff or alone.

namespace eval ::logic {
    variable sources {rtl/calib_fsm.sv benches/logic/channel_model.sv}
}

# Runs a command with its standard output and error in a log, and fails with
# the log's last lines if the command exits non-zero.
proc ::logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail ""
        if {[file isfile $log]} {
            set channel [open $log]
            set tail [join [lrange [split [string trimright [read $channel]] \n] end-9 end] \n]
            close $channel
        }
        error "logic: [file tail [lindex $args 0]] failed ($message), see $log\n$tail"
    }
}

# Value of the single line "name = N" of a testbench log, a count.
proc ::logic::figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*$" $text]
    if {[llength $lines] == 0} {
        error "logic: no line \"$name = N\" in the testbench output"
    }
    if {[llength $lines] > 1} {
        error "logic: $name printed [llength $lines] times"
    }
    if {![regexp "^$name = (\\d+)$" [lindex $lines 0] -> count]} {
        error "logic: cannot read \"[lindex $lines 0]\""
    }
    return [scan $count %d]
}

proc ::logic::options {arguments} {
    set parameters {}
    foreach {option text} $arguments {
        if {![string is integer -strict $text] || $text < 1} {
            error "logic: $option needs a whole number of cycles, not \"$text\""
        }
        switch -- $option {
            -hold {lappend parameters HOLD $text}
            -wait {lappend parameters WAIT $text}
            default {error "logic: unknown option $option"}
        }
    }
    return $parameters
}

# Compiles a testbench with the logic and the channel model, runs it and
# returns its output.
proc ::logic::simulate {root dir top parameters} {
    variable sources
    set overrides [lmap {name value} $parameters {string cat -P $top.$name=$value}]
    set files [lmap path [list {*}$sources benches/logic/$top.sv] {file join $root $path}]
    set binary [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    run [file join $dir $top.compile.log] iverilog -g2012 -Wall -Wno-timescale \
        -s $top {*}$overrides -o $binary {*}$files
    run $log vvp -n $binary
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# The bench runs only as the script itself, so tests can source the procedures.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    if {![file isfile [file join $root rtl calib_fsm.sv]]} {
        error "logic: run from the project root, rtl/calib_fsm.sv is not here"
    }
    set parameters [logic::options $argv]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir

    # TESTBENCHES
    set failures [logic::figure [logic::simulate $root $dir logic_tb $parameters] failures]
    set output [logic::simulate $root $dir reset_tb $parameters]
    set unknown [logic::figure $output unknown_outputs]
    if {[logic::figure $output checked_times] == 0} {
        error "logic: the reset test checked no outputs"
    }

    # FIGURES
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
