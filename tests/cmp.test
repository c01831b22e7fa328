package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
lappend auto_path [file join $root tcl]
package require akari::cmp 1.0

# Log of the steps deck for two levels: half the supply, then ring, 3 % and
# clean flags at the level and at 0.1 V below.
proc steps_log {{skip ""} {extra {}}} {
    set lines {"Circuit: cmp test steps"}
    for {set code 0} {$code < 16} {incr code} {
        if {$code eq $skip} {
            continue
        }
        set values [list 3.3 0 0 3.3 0 0]
        if {[dict exists $extra $code]} {
            set values [dict get $extra $code]
        }
        lappend lines "flag $code 1.65 [join $values]"
    }
    return [join $lines \n]
}

# CODE BITS
test bits-1.1 {bits 3 to 0, most significant first} -body {
    list [cmp::code_bits 0] [cmp::code_bits 1] [cmp::code_bits 8] [cmp::code_bits 11] [cmp::code_bits 15]
} -result {{0 0 0 0} {0 0 0 1} {1 0 0 0} {1 0 1 1} {1 1 1 1}}

test bits-1.2 {a code outside the bank fails} -body {
    cmp::code_bits 16
} -returnCodes error -match glob -result {*no bank code "16"}

test bits-1.3 {a code that is no integer fails} -body {
    cmp::code_bits 2.5
} -returnCodes error -match glob -result {*no bank code*}

# TALLY
test tally-1.1 {every ring flagged and no clean step flagged} -body {
    cmp::tally [steps_log] 2
} -result {missed {0 0} false_flags {0 0}}

test tally-1.2 {a missed ring and false flags are counted at their own level} -body {
    cmp::tally [steps_log "" {3 {0.01 0 0 3.3 3.2 0} 7 {3.3 0 0 3.3 0 3.1} 12 {0.2 0 0 0.1 0 0}}] 2
} -result {missed {2 1} false_flags {0 2}}

test tally-1.3 {the same counts with the lines in the other order} -body {
    set lines [lreverse [split [steps_log "" {3 {0.01 0 0 3.3 3.2 0} 7 {3.3 0 0 3.3 0 3.1} 12 {0.2 0 0 0.1 0 0}}] \n]]
    cmp::tally [join $lines \n] 2
} -result {missed {2 1} false_flags {0 2}}

test tally-1.4 {a flag just below half the supply is missed, just above is false} -body {
    cmp::tally [steps_log "" {5 {1.64 1.66 0 3.3 0 0}}] 2
} -result {missed {1 0} false_flags {1 0}}

test tally-1.5 {a missing code fails} -body {
    cmp::tally [steps_log 9] 2
} -returnCodes error -match glob -result {*not 0 to 15}

test tally-1.6 {a code given twice fails} -body {
    cmp::tally "[steps_log]\nflag 4 1.65 3.3 0 0 3.3 0 0" 2
} -returnCodes error -match glob -result {*code 4 is in the log twice}

test tally-1.7 {a line with too few values fails} -body {
    cmp::tally [steps_log "" {6 {3.3 0 0}}] 2
} -returnCodes error -match glob -result {*code 6 has 4 values, not 7}

test tally-1.8 {a garbled value fails} -body {
    cmp::tally [steps_log "" {6 {3.3 0 nan 3.3 0 0}}] 2
} -returnCodes error -match glob -result {*code 6 has the value "nan"}

test tally-1.9 {an empty log fails} -body {
    cmp::tally "" 2
} -returnCodes error -match glob -result {*not 0 to 15}

# RUN MODE
test run-1.1 {run mode gives outn} -body {
    cmp::run_mode 0.78 1.05 1.8427
} -result 1.8427

test run-1.2 {outputs at the rails fail} -body {
    cmp::run_mode 0.02 3.2 0.1
} -returnCodes error -match glob -result {*not in run mode*}

test run-1.5 {outp at the rest level that RX sets at ss_hot passes} -body {
    cmp::run_mode 0.667 1.47 1.33
} -result 1.33

test run-1.3 {the follower state's input fails} -body {
    cmp::run_mode 1.2 1.05 1.8
} -returnCodes error -match glob -result {*not in run mode*}

test run-1.4 {a value that is no number fails} -body {
    cmp::run_mode 0.78 nan 1.8
} -returnCodes error -match glob -result {*operating point value "nan"}

# NODE SETS
test nodesets-1.1 {node sets from print all, branch currents left out} -body {
    set log "Circuit: x\nsd = 1.2\nvsup#branch = -1e-4\n"
    for {set i 0} {$i < 60} {incr i} {
        append log "x1.n$i = $i.5\n"
    }
    lrange [split [cmp::op_nodesets $log] \n] 0 2
} -result {{.nodeset v(sd)=1.2} {.nodeset v(x1.n0)=0.5} {.nodeset v(x1.n1)=1.5}}

test nodesets-1.2 {too few nodes fail} -body {
    cmp::op_nodesets "sd = 1.2\nsig = 1.3\n"
} -returnCodes error -match glob -result {*only 2 nodes}

test nodesets-1.3 {a garbled value fails} -body {
    cmp::op_nodesets "sd = 1.2x\n"
} -returnCodes error -match glob -result {*value "1.2x" of sd}

cleanupTests
