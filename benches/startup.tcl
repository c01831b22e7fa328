#!/usr/bin/env tclsh
# Usage: tclsh benches/startup.tcl ?-ramp SECONDS?, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
set config [bench::setup startup]
dict with config {}
set cd [bench::value [bench::setting CD 20n]]
set rs 2.0
set cosim [file join $root build cosim akari_cosim.so]
if {![file isfile $cosim]} {
    error "startup: missing $cosim"
}

set hold [bench::cosim_hold [file join $root rtl Makefile.inc] akari_cosim.so]

# Supply ramp, reset release and run lengths, in seconds. The logic sits in
# reset through the ramp and is released 1 us after it. The run lasts until
# one code past the first trial could have been judged, then 40 us more.
# The ramp's length can be set on the command line (-ramp 1m).
set ramp 10e-6
foreach {option text} $argv {
    switch -- $option {
        -ramp {set ramp [bench::value $text]}
        default {error "startup: unknown option $option"}
    }
}
if {$ramp <= 0} {
    error "startup: the ramp must be longer than 0 s"
}
set rampStart 1e-6
set rampEnd [format %.9g [expr {$rampStart + $ramp}]]
set resetEnd [format %.9g [expr {$rampEnd + 1e-6}]]
set clock 50e-9
set wait 1024
set trial 33
set stop [expr {$resetEnd + ($hold + $wait + 2*$trial + 4)*$clock + 40e-6}]
set tail 20e-6

# Drain terminal currents of the two clamps (switched and always on). PSP's
# ids is the channel current alone, which reads 0 with the gate at vdd, so
# ide is read to include GIDL and the drain junction.
set clamps [list @n.x1.xref.xmcl.nsg13_hv_pmos\[ide\] @n.x1.xref.xmpup.nsg13_hv_pmos\[ide\]]
proc clamp_current {log} {
    set sum 0.0
    foreach name $::clamps {
        set sum [expr {$sum + [bench::logged $log $name]}]
    }
    return $sum
}

proc within {what number low high} {
    if {$number < $low || $number > $high} {
        error "startup: $what is $number V, outside $low to $high V"
    }
}

# DECK PARTS
# A ramped source is at 0 until the ramp starts, so the transient's own
# operating point has every capacitor, C_D included, discharged.
proc common {ramp} {
    global config cd rs rampStart rampEnd
    return [bench::channel_sources $config $cd $rs [expr {$ramp ? [list $rampStart $rampEnd] : {}}]]
}

proc logic {reset {code 0}} {
    return [bench::static_logic $::vddDig $reset $code]
}

# The calibration logic under d_cosim, wired as in the fe bench, with its
# reset held low until resetEnd. The clock reaches nothing but the logic, so it
# comes from a digital oscillator: an analog clock through a bridge gave the
# same release time at six times the CPU time of the run.
# Bridge edges of 1 ns stopped the run with 'timestep too small' at the release
# (ff_cold) and at the first inj edge (ss_hot), so the bridges drive the
# buffers with 5 ns edges.
proc calibration {} {
    global vddDig cosim resetEnd clock
    set bridged {rst_n d_rst_n flag_d d_flag pd_d d_pd}
    foreach net {d_cal_start d_force_en d_fc3 d_fc2 d_fc1 d_fc0 d_tp_req} {
        lappend bridged 0 $net
    }
    return [join [list "vpd pd_s 0 0" "rpd pd_s pd_d 100" \
        [bench::calibration $cosim $clock $vddDig $resetEnd \
            {d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start d_pd d_flag d_rst_n d_clk} $bridged]] \n]
}

set instance [lrange [bench::channel_instance] 0 end-1]

# NODE NAMES
# Names of the channel's nodes from an operating point in the follower state,
# for the node sets of the run-mode operating point.
set log [bench::ngspice names [bench::deck "startup node names" \
    [list [common 0] [logic 1] ".include $top" "$instance akari_fe"] {"op" "print all"}]]
set names [bench::node_names $log {vdd vdd_dig clr_s inj_s rst_s en_s pd_s code_s0 code_s1 code_s2 code_s3 vtest_src}]

# SUPPLY RAMP WITH THE LOGIC ACTING
# Steps of 20 ns at most have stopped on the first inj edge with 'timestep
# too small' (ss_cold), so the transient runs at 10 ns at most.
set half [expr {$vddDig/2}]
set ramped {v(in) v(outp) v(outn) v(x1.col) v(vdd) v(x1.rst_h) v(done_a)}
set log [bench::ngspice ramp [bench::deck "startup supply ramp to done" \
    [list [common 1] [calibration] ".include $top" "$instance akari_fe"] \
    [list "save all" \
        "tran 10n $stop 0 10n" \
        "let last = length(time) - 1" \
        "print v(in)\[0\]" \
        "let code = (v(code_d0)\[last\] gt $half) + 2*(v(code_d1)\[last\] gt $half) + 4*(v(code_d2)\[last\] gt $half) + 8*(v(code_d3)\[last\] gt $half)" \
        "let done = v(done_a)\[last\] gt $half" \
        "let fail = v(fail_a)\[last\] gt $half" \
        "meas tran done_at when v(done_a)=$half rise=1" \
        "meas tran release_at when v(x1.rst_h)=[expr {$vdd/2}] fall=1" \
        "print code done fail" \
        {*}[bench::print_last $names] \
        "wrdata ramp.txt $ramped"]]]
if {abs([bench::logged $log v(in)\[0\]]) > 1e-3} {
    error "startup: C_D starts at [bench::logged $log v(in)\[0\]] V, not discharged"
}
if {[bench::logged $log done] != 1} {
    error "startup: done is not high at [format %.1f [expr {$stop*1e6}]] us"
}
set code [expr {int([bench::logged $log code])}]
set failed [expr {int([bench::logged $log fail])}]
set doneTime [bench::logged $log done_at]
set releaseTime [bench::logged $log release_at]
set channel [open nodeset.inc w]
puts $channel [bench::nodesets $log $names]
close $channel
lassign [measure::read_wrdata ramp.txt 8] t vin voutp voutn vcol vsupply vreset vdone

# Largest V_CE of the array, whose emitters are on vss
set vceMax -Inf
foreach time $t v $vcol supply $vsupply reset $vreset {
    if {$time >= $rampStart && $v > $vceMax} {
        set vceMax $v
        set vceTime $time
        set vceSupply $supply
        set vceReset $reset
    }
}

# RUN MODE AT THE CHOSEN CODE
# Plain op in run mode may find the solution with outp at the top rail, so it
# starts from node sets taken at the end of the ramp run.
set log [bench::ngspice run [bench::deck "startup run mode" \
    [list [common 0] [logic 0 $code] ".include $top" "$instance akari_fe" \
        ".include [file join $dir nodeset.inc]"] \
    [list "op" "print v(in) v(outp) v(outn) v(x1.col) v(x1.vpark)" {*}[lmap name $clamps {string cat "print " $name}]]]]
within "v(in) in run mode" [bench::logged $log v(in)] 0.6 0.9
within "outp in run mode" [bench::logged $log v(outp)] 0.7 1.8
set clampRun [clamp_current $log]
set vceRun [bench::logged $log v(x1.col)]
set vparkError [expr {[bench::logged $log v(x1.vpark)] - [bench::logged $log v(in)]}]
set ends [dict create in [bench::logged $log v(in)] outp [bench::logged $log v(outp)] \
    outn [bench::logged $log v(outn)]]

# SETTLING
lassign [bench::settle_time $t [dict create outp $voutp outn $voutn in $vin] $ends $tail $doneTime] \
    settleTime settleNode
if {$settleTime == $doneTime} {
    set settleNode done
}

# TIAN PROBE COPY
set probe [bench::probe_copy $top]

# RESET-MODE LOOP
set log [bench::ngspice follower [bench::deck "startup follower loop" \
    [list [common 0] [logic 1] ".include $probe" \
        "x1 fb [lrange $instance 1 end] akari_fe_probe" \
        "vi outp fb dc 0 ac 0" \
        "ii 0 outp dc 0 ac 0"] \
    [list "op" "print v(in)" {*}[lmap name $clamps {string cat "print " $name}] \
        "save v(outp) i(vi)" \
        "alter vi acmag=1" \
        "ac dec 40 1k 2g" \
        "alter vi acmag=0" \
        "alter ii acmag=1" \
        "ac dec 40 1k 2g" \
        "wrdata loop.txt ac1.v(outp) ac1.i(vi) ac2.v(outp) ac2.i(vi)"]]]
within "v(in) in follower mode" [bench::logged $log v(in)] 0.6 0.9
set clampReset [clamp_current $log]

lassign [measure::read_wrdata loop.txt 9] f v1r v1i i1r i1i v2r v2i i2r i2i
lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
    [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] re im
set margin [measure::phase_margin $f $re $im]

# FACTS
set channel [open facts.txt w]
puts $channel [format "V_CE peak %.4f V at %.3f us after the ramp start, vdd %.3f V, rst_h %.3f V" \
    $vceMax [expr {($vceTime - $rampStart)*1e6}] $vceSupply $vceReset]
puts $channel [format "hold %d cycles, rst_h falls at %.3f us, done at %.3f us, code %d, cal_fail %d" \
    $hold [expr {$releaseTime*1e6}] [expr {$doneTime*1e6}] $code $failed]
puts $channel "last to settle: $settleNode"
dict for {node final} $ends {
    puts $channel [format "%s in run mode: %.4f V" $node $final]
}
puts $channel [format "run mode: col %.4f V, clamp %.4g A" $vceRun $clampRun]
close $channel

# FIGURES
puts [format "vce_max_v = %.4f" $vceMax]
puts [format "vce_max_us = %.3f" [expr {($vceTime - $rampStart)*1e6}]]
puts [format "settle_us = %.2f" [expr {($settleTime - $rampStart)*1e6}]]
puts [format "done_us = %.2f" [expr {($doneTime - $rampStart)*1e6}]]
puts [format "release_us = %.2f" [expr {($releaseTime - $rampStart)*1e6}]]
puts [format "code = %d" $code]
puts [format "reset_pm_deg = %.2f" [dict get $margin pm_deg]]
puts [format "reset_pm_f_mhz = %.3f" [expr {[dict get $margin f_hz]/1e6}]]
puts [format "reset_crossings = %d" [dict get $margin crossings]]
puts [format "clamp_run_ua = %.4g" [expr {abs($clampRun)*1e6}]]
puts [format "clamp_reset_ua = %.3f" [expr {abs($clampReset)*1e6}]]
puts [format "vce_run_v = %.4f" $vceRun]
puts [format "vpark_err_mv = %.2f" [expr {1e3*$vparkError}]]
puts [format "cpu_s = %.1f" [bench::cpu]]
