package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root benches logic.tcl]

set scratch [file join $testsDirectory cases scratch-logic-[pid]]
configure -tmpdir $scratch

# FIGURES
test figure-1.1 {a count among failure lines and the finish message} -body {
    logic::figure "fail: no code flagged, cycle 12: done not raised\nfailures = 3\nlogic_tb.sv:251: \$finish called\n" failures
} -result 3

test figure-1.2 {a missing figure fails} -body {
    logic::figure "fail: scenario, cycle 3: wrong code kept\n" failures
} -returnCodes error -match glob -result {*no line "failures = N"*}

test figure-1.3 {a figure printed twice fails} -body {
    logic::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -match glob -result {*failures printed 2 times*}

test figure-1.4 {a figure that is not a count fails} -body {
    lmap text {"failures = x" "failures = -1" "failures = 1.5" "failures = "} {
        catch {logic::figure $text failures}
    }
} -result {1 1 1 1}

test figure-1.5 {a name is matched whole, not as a prefix} -body {
    logic::figure "unknown_outputs_extra = 0\n" unknown_outputs
} -returnCodes error -match glob -result {*no line*}

test figure-1.6 {a count with a leading zero is read in decimal} -body {
    logic::figure "failures = 010\n" failures
} -result 10

# OPTIONS
test options-1.1 {reduced hold and wait become parameters} -body {
    logic::options {-hold 40 -wait 32}
} -result {HOLD 40 WAIT 32}

test options-1.2 {an unknown option fails} -body {
    logic::options {-gap 4}
} -returnCodes error -match glob -result {*unknown option -gap*}

test options-1.3 {a cycle count must be a positive whole number} -body {
    lmap arguments {{-hold 0} {-wait x} {-hold}} {catch {logic::options $arguments}}
} -result {1 1 1}

# COMMANDS
test run-1.1 {a command that exits non-zero fails with its log's tail} -setup {
    set directory [makeDirectory run]
} -body {
    logic::run [file join $directory failing.log] sh -c "echo compiled; echo syntax error >&2; exit 3"
} -returnCodes error -match glob -result "*sh failed*failing.log\ncompiled\nsyntax error"

test run-1.2 {output on standard error alone does not fail} -setup {
    set directory [makeDirectory run2]
} -body {
    logic::run [file join $directory warning.log] sh -c "echo warning >&2"
    viewFile warning.log $directory
} -result warning

# WHOLE BENCH
# Reduced hold and wait keep these runs under a second each.
proc logic_bench {project directory} {
    set here [pwd]
    cd $project
    try {
        set ::env(SIGNOFF_DIR) $directory
        return [exec [info nameofexecutable] benches/logic.tcl -hold 40 -wait 32 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        cd $here
    }
}

test bench-1.1 {the logic passes and every output is known after reset} -setup {
    set directory [makeDirectory bench]
} -body {
    logic_bench $root $directory
} -result "failures = 0\nunknown_outputs = 0"

# A copy of the logic and its benches with one patch applied
proc patched_copy {name patch} {
    set project [makeDirectory $name]
    foreach path {rtl benches} {
        file copy [file join $::root $path] [file join $project $path]
    }
    exec patch -s -p1 -d $project -i $patch
    return $project
}

test bench-1.2 {the planted stale flag is caught} -setup {
    set project [patched_copy flag_early [file join $root tests faults flag_early.patch]]
    set directory [makeDirectory flag_early_run]
} -body {
    set output [logic_bench $project $directory]
    expr {[logic::figure $output failures] > 0}
} -result 1

test bench-1.3 {a comparator woken only at the arming cycle is caught} -setup {
    set project [patched_copy cmp_en_late [file join $testsDirectory cases cmp_en_late.patch]]
    set directory [makeDirectory cmp_en_late_run]
} -body {
    set output [logic_bench $project $directory]
    expr {[logic::figure $output failures] > 0}
} -result 1

test bench-1.4 {a comparator left on in run mode is caught} -setup {
    set project [patched_copy cmp_en_left_on [file join $testsDirectory cases cmp_en_left_on.patch]]
    set directory [makeDirectory cmp_en_left_on_run]
} -body {
    set output [logic_bench $project $directory]
    expr {[logic::figure $output failures] > 0}
} -result 1

test bench-1.5 {a test charge that wakes the comparator only at its arming cycle is caught} -setup {
    set project [patched_copy cmp_en_test_late [file join $testsDirectory cases cmp_en_test_late.patch]]
    set directory [makeDirectory cmp_en_test_late_run]
} -body {
    set output [logic_bench $project $directory]
    expr {[logic::figure $output failures] > 0}
} -result 1

cleanupTests
file delete -force $scratch
