package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# CALIBRATION LOGIC IN ICARUS
test logic-1.1 {calib_fsm keeps code 0 when clean, two codes above the first clean one after a flag, walks to cal_fail, keeps a forced code, and runs a test charge and a recalibration} -body {
    set log [exec make -s -C $root --no-print-directory rtl-sim 2>@1]
    expr {"PASS" in [split $log \n] && "FAIL" ni [split $log \n]}
} -result 1

test logic-1.2 {both cosimulation libraries build from source} -body {
    exec make -s -C $root --no-print-directory cosim 2>@1
    list [file isfile [file join $root build cosim akari_cosim.so]] \
        [file isfile [file join $root build cosim akari_cosim_fast.so]]
} -result {1 1}

cleanupTests
