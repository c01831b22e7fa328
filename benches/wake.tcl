#!/usr/bin/env tclsh
# Usage: tclsh benches/wake.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
set config [bench::setup wake]
dict with config {}
set cd [bench::value [bench::setting CD 20n]]
set rs 2.0
set cosim [file join $root build cosim akari_cosim.so]
if {![file isfile $cosim]} {
    error "wake: missing $cosim"
}
set hold [bench::cosim_hold [file join $root rtl Makefile.inc] akari_cosim.so]

# With -standby the run stops as pd falls and prints the power-down figures
# alone, a short run for the standby row and its fault.
set standbyOnly [expr {$argv eq "-standby"}]
if {!$standbyOnly && [llength $argv]} {
    error "wake: unknown arguments $argv"
}

# Supply ramp, power-down and run lengths, in seconds. pd is high from the
# start and falls at release. The channel is in run mode from one code past
# the first trial, plus 40 us, and then pd rises again at entry for the
# last 8 us of the run.
set rampStart 1e-6
set rampEnd 11e-6
set resetEnd 12e-6
set release 41e-6
set window 5e-6
set clock 50e-9
set wait 1024
set trial 33
set entry [expr {$release + ($hold + $wait + 2*$trial + 4)*$clock + 40e-6}]
set stop [expr {$entry + 8e-6}]
set tail 20e-6
set half [expr {$vddDig/2}]
set ramp [list $rampStart $rampEnd]

# DECK PARTS
# The 20 uA into ibias stands for the chip's own bias. It still flows into
# bias_gen's diode in power-down and is not part of the current from vdd.
proc power_down {} {
    global vddDig rampStart rampEnd release entry standbyOnly
    set levels "0 0 $rampStart 0 $rampEnd $vddDig $release $vddDig [expr {$release + 1e-9}] 0"
    if {!$standbyOnly} {
        append levels " $entry 0 [expr {$entry + 1e-9}] $vddDig"
    }
    return [join [list "vpd pd_s 0 pwl($levels)" "rpd pd_s pd_d 100"] \n]
}

proc logic {} {
    global cosim clock vddDig resetEnd
    set low {d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start}
    set bridged [list rst_n d_rst_n flag_d d_flag pd_d d_pd]
    foreach net $low {
        lappend bridged 0 $net
    }
    return [bench::calibration $cosim $clock $vddDig $resetEnd \
        [list {*}$low d_pd d_flag d_rst_n d_clk] $bridged]
}

set instance [bench::channel_instance]

# The top with a meter on the array's emitter strap, for the array's current
set top [bench::array_meter_copy $top]

# NODE NAMES
# Names of the channel's nodes, for the node sets of the run-mode operating
# point, from an operating point with every source at 0 V: the follower state
# with the supplies up found no operating point at ff, 3.6 V, 85 C.
set log [bench::ngspice names [bench::deck "wake node names" \
    [list [bench::channel_sources $config $cd $rs $ramp] [bench::static_logic 0 1] \
        ".include $top" $instance] {"op" "print all"}]]
set names [bench::node_names $log {vdd vdd_dig clr_s inj_s rst_s en_s pd_s code_s0 code_s1 code_s2 code_s3 vtest_src}]

# POWER-DOWN AND WAKE-UP
# Steps of 10 ns at most, as in the start-up bench, and fine steps where pd
# rises again. At ss_cold the run stopped with 'timestep too small' on an
# array device at the end of the first test charge and finished with an 8 ns
# largest step, so a run that stops that way is tried once more with it. The
# run-mode state is read at the last time point before entry. Around the
# entry ngspice takes steps of under 1 ps, which wrdata's nine digits do not
# tell apart at 200 us, so the record is written with fifteen.
set steps {}
set last "length(time) - 1"
if {$standbyOnly} {
    set stop $release
} else {
    set steps [bench::time_steps steps_entry $entry]
    set last "floor(mean(time lt $entry)*length(time) + 0.5) - 1"
}
set saved {v(in) v(outp) v(outn) v(x1.col) v(done_a) v(x1.vss_strap) i(v.x1.vm_array)}
set deck [bench::deck "wake from power-down" \
    [list [bench::channel_sources $config $cd $rs $ramp] [power_down] [logic] $steps \
        ".include $top" $instance] \
    [list "save all" \
        "tran 10n $stop 0 10n" \
        "let last = $last" \
        "let idd = -i(vsup)" \
        "let idig = -i(vdig)" \
        "meas tran idd_early avg idd from=[expr {$release - 2*$window}] to=[expr {$release - $window}]" \
        "meas tran idd_late avg idd from=[expr {$release - $window}] to=$release" \
        "meas tran idig_pd avg idig from=[expr {$release - $window}] to=$release" \
        "meas tran in_pd find v(in) at=$release" \
        "meas tran col_pd find v(x1.col) at=$release" \
        "meas tran emitter_pd find v(x1.vss_strap) at=$release" \
        "meas tran outp_pd find v(outp) at=$release" \
        "meas tran done_pd max v(done_a) from=$rampEnd to=$release" \
        "meas tran rst_pd min v(x1.rst_h) from=$rampEnd to=$release" \
        "meas tran cmp_pd max v(x1.cmp_en_h) from=$rampEnd to=$release" \
        "let code = (v(code_d0)\[last\] gt $half) + 2*(v(code_d1)\[last\] gt $half) + 4*(v(code_d2)\[last\] gt $half) + 8*(v(code_d3)\[last\] gt $half)" \
        "let done = v(done_a)\[last\] gt $half" \
        "let fail = v(fail_a)\[last\] gt $half" \
        "print code done fail" \
        {*}[expr {$standbyOnly ? {} : [list "meas tran done_at when v(done_a)=$half rise=1" \
            {*}[bench::print_last $names] "set numdgt=15" "wrdata wake.txt $saved"]}]]]
if {[catch {bench::ngspice wake $deck} log]} {
    set channel [open wake.err]
    set stops [read $channel]
    close $channel
    if {![string match "*imestep too small*" $stops]} {
        error $log
    }
    set log [bench::ngspice wake_fine [string map [list "tran 10n $stop 0 10n" "tran 10n $stop 0 8n"] $deck]]
}

# Power-down state
set iddEarly [bench::logged $log idd_early]
set iddLate [bench::logged $log idd_late]
set iddPd [expr {max($iddEarly, $iddLate)}]
set idigPd [bench::logged $log idig_pd]
set outpPd [bench::logged $log outp_pd]
if {$iddPd < 0} {
    error "wake: vdd delivers [format %.3g $iddPd] A in power-down"
}
if {[bench::logged $log done_pd] > $half} {
    error "wake: done rose in power-down"
}
if {[bench::logged $log rst_pd] < $vdd/2} {
    error "wake: amp_rst fell in power-down"
}
if {[bench::logged $log cmp_pd] > $vdd/2} {
    error "wake: cmp_en rose in power-down"
}
set inPd [bench::logged $log in_pd]
if {abs($inPd) > 0.1} {
    error "wake: in is at $inPd V in power-down, the array is not off"
}

# The array at rest in power-down: the larger of V_CE and V_CB
set colPd [bench::logged $log col_pd]
set arrayPd [expr {max($colPd - [bench::logged $log emitter_pd], $colPd - $inPd)}]
if {$standbyOnly} {
    puts [format "idd_pd_ua = %.4f" [expr {$iddPd*1e6}]]
    puts [format "idig_pd_ua = %.4f" [expr {$idigPd*1e6}]]
    puts [format "array_pd_v = %.4f" $arrayPd]
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

# Wake-up
if {[bench::logged $log done] != 1} {
    error "wake: done is not high at the pd entry, [format %.1f [expr {$entry*1e6}]] us"
}
set doneTime [bench::logged $log done_at]
if {$doneTime <= $release} {
    error "wake: done rose at [format %.3f [expr {$doneTime*1e6}]] us, before the release"
}
set code [expr {int([bench::logged $log code])}]
set failed [expr {int([bench::logged $log fail])}]
set channel [open nodeset.inc w]
puts $channel [bench::nodesets $log $names]
close $channel
lassign [measure::read_wrdata wake.txt 8] tAll vinAll voutpAll voutnAll vcolAll vdoneAll vemitAll iarrAll

# The wake-up record ends at the last point before entry, the entry record
# starts there.
set first [lsearch -bisect -real $tAll $entry]
if {$first >= 0 && [lindex $tAll $first] == $entry} {
    incr first -1
}
if {$first < 1 || $first >= [llength $tAll] - 2} {
    error "wake: no record on both sides of the pd entry at [format %.3f [expr {$entry*1e6}]] us"
}
foreach name {t vin voutp voutn vcol} {
    set $name [lrange [set ${name}All] 0 $first]
}
set tEntry [lrange $tAll $first end]
set vceEntry [lmap c [lrange $vcolAll $first end] e [lrange $vemitAll $first end] {expr {$c - $e}}]
set iEntry [lrange $iarrAll $first end]
set vcbEntry [lmap c [lrange $vcolAll $first end] b [lrange $vinAll $first end] {expr {$c - $b}}]

# Largest V_CE of the array once it conducts again
set vceMax -Inf
foreach time $t v $vcol base $vin {
    if {$time > $release && $base > 0.5 && $v > $vceMax} {
        set vceMax $v
    }
}
if {$vceMax == -Inf} {
    error "wake: the array's base never rose above 0.5 V after the release"
}

# RUN MODE AT THE CHOSEN CODE
# At ff_hot_low with a 3.6 V supply ngspice's default sparse solver found no
# operating point from these node sets (gmin and source stepping failed, and
# the transient operating point stopped on an array device), and KLU found
# it, so an operating point that fails is tried once more with KLU.
set deck [bench::deck "wake run mode" \
    [list [bench::channel_sources $config $cd $rs] [bench::static_logic $vddDig 0 $code] \
        ".include $top" $instance ".include [file join $dir nodeset.inc]"] \
    [list "op" "print v(in) v(outp) v(outn)"]]
if {[catch {bench::ngspice run $deck} log]} {
    if {![string match "*op failed*" $log] && ![string match "*stepping failed*" $log]} {
        error $log
    }
    set klu [string map {"rshunt=1e12" "rshunt=1e12 klu"} $deck]
    if {$klu eq $deck} {
        error "wake: the run-mode deck has no option line to add KLU to"
    }
    set log [bench::ngspice run_klu $klu]
}
set finals [dict create in [bench::logged $log v(in)] outp [bench::logged $log v(outp)] \
    outn [bench::logged $log v(outn)]]
if {[dict get $finals in] < 0.6 || [dict get $finals in] > 0.9} {
    error "wake: v(in) in run mode is [dict get $finals in] V, outside 0.6 to 0.9 V"
}

# SETTLING
lassign [bench::settle_time $t [dict create outp $voutp outn $voutn in $vin] $finals $tail $doneTime] \
    settleTime settleNode

# POWER-DOWN ENTERED FROM RUN MODE
# The record starts where the channel rests at its code: every output has
# settled above, and the array carries its run-mode current there. The row is
# the largest V_CE while the array's current exceeds 10 uA.
set arrayRun [lindex $iEntry 0]
set vceRun [lindex $vceEntry 0]
if {$arrayRun < 0.3e-3 || $arrayRun > 3e-3 || $vceRun > 1.5} {
    error [format "wake: at the pd entry the array carries %.4g mA at V_CE %.4f V, not run mode" \
        [expr {$arrayRun*1e3}] $vceRun]
}
set entryLimit [measure::largest_while $tEntry $vceEntry $iEntry 10e-6]
set entryLarge [measure::largest_while $tEntry $vceEntry $iEntry 0.1e-3]
set vcePd [lindex $vceEntry end]
set vcbPd [lindex $vcbEntry end]

# FACTS
set channel [open facts.txt w]
puts $channel [format "power-down: vdd %.4g uA (%.4g uA in the window before), vdd_dig %.4g uA, in %.4f V, outp %.4f V, col %.4f V" \
    [expr {$iddLate*1e6}] [expr {$iddEarly*1e6}] [expr {$idigPd*1e6}] $inPd $outpPd $colPd]
puts $channel [format "release at %.3f us, done at %.3f us, code %d, cal_fail %d, last to settle: %s" \
    [expr {$release*1e6}] [expr {$doneTime*1e6}] $code $failed $settleNode]
puts $channel [format "pd entry at %.3f us: array %.4g mA at V_CE %.4f V; largest V_CE %.4f V above 10 uA (at +%.1f ns), %.4f V above 0.1 mA; under 10 uA from +%.3f us; V_CE %.4f V and V_CB %.4f V at +%.1f us" \
    [expr {$entry*1e6}] [expr {$arrayRun*1e3}] $vceRun [dict get $entryLimit value] \
    [expr {([dict get $entryLimit time] - $entry)*1e9}] [dict get $entryLarge value] \
    [expr {([dict get $entryLimit until] - $entry)*1e6}] $vcePd $vcbPd [expr {($stop - $entry)*1e6}]]
close $channel

# FIGURES
puts [format "idd_pd_ua = %.4f" [expr {$iddPd*1e6}]]
puts [format "wake_us = %.2f" [expr {($settleTime - $release)*1e6}]]
puts [format "wake_done_us = %.2f" [expr {($doneTime - $release)*1e6}]]
puts [format "code = %d" $code]
puts [format "vce_wake_v = %.4f" $vceMax]
puts [format "vce_pd_entry_v = %.4f" [dict get $entryLimit value]]
puts [format "vce_pd_entry_100ua_v = %.4f" [dict get $entryLarge value]]
puts [format "array_off_us = %.3f" [expr {([dict get $entryLimit until] - $entry)*1e6}]]
puts [format "array_pd_v = %.4f" $arrayPd]
puts [format "cpu_s = %.1f" [bench::cpu]]
