#!/usr/bin/env tclsh
# Usage: tclsh benches/startup.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
set config [bench::setup startup]
dict with config {}
set cd [bench::value [bench::setting CD 20n]]
set rs 2.0

# Supply ramp and run lengths, in seconds
set rampStart 1e-6
set rampEnd 11e-6
set stop 250e-6
set tail 20e-6
set release 1e-6
set runLength 60e-6

# Drain terminal currents of the two clamps (switched and always on). PSP's
# ids is the channel current alone, which reads 0 with the gate at vdd, so
# ide is read to include GIDL and the drain junction.
set clamps [list @n.x1.xhbt.xmcl.nsg13_hv_pmos\[ide\] @n.x1.xhbt.xmpup.nsg13_hv_pmos\[ide\]]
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
proc level {value ramp} {
    global rampStart rampEnd
    if {$ramp} {
        return "pwl(0 0 $rampStart 0 $rampEnd $value)"
    }
    return $value
}

proc common {ramp} {
    global header netlist stdcells root vdd vddDig cd rs
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".option method=gear reltol=1e-4" \
        "vsup vdd 0 [level $vdd $ramp]" \
        "vdig vdd_dig 0 [level $vddDig $ramp]" \
        "ibias 0 ibias [level 20u $ramp]" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        ".include [file join $root spice sipm.spice]" \
        "xsipm in sipm cd=$cd rs=$rs q=0"] \n]
}

# Logic levels through 100 ohm, the high ones following vdd_dig
proc logic {reset ramp} {
    global vddDig release
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "vcode$bit code_s$bit 0 0" "rcode$bit code_s$bit code_d$bit 100"
    }
    switch -- $reset {
        high {lappend lines "vrst rst_s 0 [level $vddDig $ramp]"}
        low {lappend lines "vrst rst_s 0 0"}
        release {
            lappend lines [format "vrst rst_s 0 pwl(0 %g %g %g %g 0)" \
                $vddDig $release $vddDig [expr {$release + 10e-9}]]
        }
    }
    lappend lines "rrst rst_s rst_d 100" \
        "vclr clr_s 0 [level $vddDig $ramp]" "rclr clr_s clr_d 100" \
        "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
        "cflag flag_d 0 5f"
    return [join $lines \n]
}

proc deck {title parts control} {
    return [join [list $title {*}$parts ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" {*}$control "quit" ".endc" ".end"] \n]
}

set instance "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d flag_d vdd vdd_dig 0"

# SUPPLY RAMP
# Steps of 50 ns at most have stopped on fast edges with 'timestep too
# small', so the transients run at 20 ns at most.
set ramped {v(in) v(outp) v(outn) v(x1.col) v(vdd) v(x1.rst_h)}
set log [bench::ngspice ramp [deck "startup supply ramp" \
    [list [common 1] [logic high 1] ".include $top" "$instance akari_fe"] \
    [list "save $ramped" \
        "tran 10n $stop 0 20n" \
        "print v(in)\[0\]" \
        "wrdata ramp.txt $ramped"]]]
if {abs([bench::logged $log v(in)\[0\]]) > 1e-3} {
    error "startup: C_D starts at [bench::logged $log v(in)\[0\]] V, not discharged"
}
lassign [measure::read_wrdata ramp.txt 7] t vin voutp voutn vcol vsupply vreset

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

# Settling to 1 % of the end value, with the end checked for drift
set settleTime $rampStart
set settleNode ""
set ends {}
foreach node {outp outn in} y [list $voutp $voutn $vin] {
    set final [lindex $y end]
    set band [expr {0.01*abs($final)}]
    set low Inf
    set high -Inf
    foreach time $t v $y {
        if {$time >= $stop - $tail} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$high - $low > 0.002*abs($final)} {
        error [format "startup: %s still drifts by %.3g V in the last %g us" \
            $node [expr {$high - $low}] [expr {$tail*1e6}]]
    }
    for {set index [expr {[llength $y] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $y $index] - $final) > $band} {
            break
        }
    }
    if {$index >= 0} {
        set y0 [expr {abs([lindex $y $index] - $final)}]
        set y1 [expr {abs([lindex $y $index+1] - $final)}]
        set t0 [lindex $t $index]
        set t1 [lindex $t $index+1]
        set crossing [expr {$t0 + ($y0 - $band)/($y0 - $y1)*($t1 - $t0)}]
        if {$crossing > $settleTime} {
            set settleTime $crossing
            set settleNode $node
        }
    }
    dict set ends $node $final
}

# TIAN PROBE COPY
set probe [bench::probe_copy $top]

# RESET-MODE LOOP
set log [bench::ngspice follower [deck "startup follower loop" \
    [list [common 0] [logic high 0] ".include $probe" \
        "x1 fb [lrange $instance 1 end] akari_fe_probe" \
        "vi outp fb dc 0 ac 0" \
        "ii 0 outp dc 0 ac 0"] \
    [list "op" "print all" {*}[lmap name $clamps {string cat "print " $name}] \
        "save v(outp) i(vi)" \
        "alter vi acmag=1" \
        "ac dec 40 1k 2g" \
        "alter vi acmag=0" \
        "alter ii acmag=1" \
        "ac dec 40 1k 2g" \
        "wrdata loop.txt ac1.v(outp) ac1.i(vi) ac2.v(outp) ac2.i(vi)"]]]
within "v(in) in follower mode" [bench::logged $log in] 0.6 0.9
foreach node {outp outn in} {
    set difference [expr {[bench::logged $log $node] - [dict get $ends $node]}]
    if {abs($difference) > 5e-3} {
        error [format "startup: the follower operating point has %s %.4f V, the ramp ended at %.4f V" \
            $node [bench::logged $log $node] [dict get $ends $node]]
    }
}
set clampReset [clamp_current $log]

set names [bench::node_names $log {fb vdd vdd_dig clr_s inj_s rst_s code_s0 code_s1 code_s2 code_s3 vtest_src}]

lassign [measure::read_wrdata loop.txt 9] f v1r v1i i1r i1i v2r v2i i2r i2i
lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
    [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] re im
set margin [measure::phase_margin $f $re $im]

# RUN MODE
# Plain op in run mode may find the solution with outp at the top rail, so the
# channel starts as a follower, is released and settles, and the operating
# point starts from node sets taken at the end of that transient.
set log [bench::ngspice release [deck "startup release to run mode" \
    [list [common 0] [logic release 0] ".include $top" "$instance akari_fe"] \
    [list "save all" \
        "tran 10n [expr {$release + $runLength}] 0 20n" \
        "let last = length(time) - 1" \
        {*}[bench::print_last $names]]]]
set resetLevel [bench::logged $log "v(x1.rst_h)\[last\]"]
if {$resetLevel > 0.1*$vdd} {
    error "startup: rst_h is still at $resetLevel V after the release"
}
set channel [open nodeset.inc w]
puts $channel [bench::nodesets $log $names]
close $channel

set log [bench::ngspice run [deck "startup run mode" \
    [list [common 0] [logic low 0] ".include $top" "$instance akari_fe" \
        ".include [file join $dir nodeset.inc]"] \
    [list "op" "print v(in) v(outp) v(outn) v(x1.col)" {*}[lmap name $clamps {string cat "print " $name}]]]]
within "v(in) in run mode" [bench::logged $log v(in)] 0.6 0.9
within "outp in run mode" [bench::logged $log v(outp)] 0.7 1.4
set clampRun [clamp_current $log]
set vceRun [bench::logged $log v(x1.col)]

# FACTS
set channel [open facts.txt w]
puts $channel [format "V_CE peak %.4f V at %.3f us after the ramp start, vdd %.3f V, rst_h %.3f V" \
    $vceMax [expr {($vceTime - $rampStart)*1e6}] $vceSupply $vceReset]
puts $channel [format "last node to settle: %s" [expr {$settleNode eq "" ? "none" : $settleNode}]]
dict for {node final} $ends {
    puts $channel [format "%s at the end of the ramp run: %.4f V" $node $final]
}
puts $channel [format "run mode: col %.4f V, clamp %.4g A" $vceRun $clampRun]
close $channel

# FIGURES
puts [format "vce_max_v = %.4f" $vceMax]
puts [format "vce_max_us = %.3f" [expr {($vceTime - $rampStart)*1e6}]]
puts [format "settle_us = %.2f" [expr {($settleTime - $rampStart)*1e6}]]
puts [format "reset_pm_deg = %.2f" [dict get $margin pm_deg]]
puts [format "reset_pm_f_mhz = %.3f" [expr {[dict get $margin f_hz]/1e6}]]
puts [format "reset_crossings = %d" [dict get $margin crossings]]
puts [format "clamp_run_ua = %.4g" [expr {abs($clampRun)*1e6}]]
puts [format "clamp_reset_ua = %.3f" [expr {abs($clampReset)*1e6}]]
puts [format "vce_run_v = %.4f" $vceRun]
puts [format "cpu_s = %.1f" [bench::cpu]]
