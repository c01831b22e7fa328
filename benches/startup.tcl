#!/usr/bin/env tclsh
# Usage: tclsh benches/startup.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure

# SETTINGS
proc setting {name default} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    if {$default eq "required"} {
        error "startup: SIGNOFF_$name is not set"
    }
    return $default
}

proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "startup: cannot read the value \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number*[dict get $scale [string tolower $suffix]]}]
}

set dir [setting DIR required]
set header [setting HEADER required]
set netlist [setting NETLIST required]
set vdd [value [setting VDD required]]
set vddDig [value [setting VDD_DIG required]]
set cd [value [setting CD 20n]]
set rs 2.0

# Supply ramp and run lengths, in seconds
set rampStart 1e-6
set rampEnd 11e-6
set stop 250e-6
set tail 20e-6
set release 1e-6
set runLength 60e-6

set clamp @n.x1.xhbt.xmcl.nsg13_hv_pmos\[ids\]

set pdk $::env(PDK_ROOT)/ihp-sg13g2
set stdcells $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set top [file join $root spice akari_fe.spice]
foreach needed [list $header $netlist $stdcells $top] {
    if {![file isfile $needed]} {
        error "startup: missing $needed"
    }
}

file copy -force $pdk/libs.tech/ngspice/.spiceinit [file join $dir .spiceinit]
set ::env(PDK) ihp-sg13g2
cd $dir
set cpuSeconds 0.0

# NGSPICE RUN
proc ngspice {name deck} {
    set channel [open $name.sp w]
    puts $channel $deck
    close $channel
    # bash's times reports the CPU time of the finished child
    if {[catch {exec bash -c "ngspice -b $name.sp > $name.log 2>&1; status=\$?; times; exit \$status"} times]} {
        error "startup: ngspice run $name failed: $times"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s\s*$} $times -> um us sm ss]} {
        error "startup: no CPU time for run $name"
    }
    set ::cpuSeconds [expr {$::cpuSeconds + 60*$um + $us + 60*$sm + $ss}]
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    foreach pattern {{Error} {[Tt]imestep too small} {[Ss]imulation interrupted} {doAnalyses}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            error "startup: ngspice run $name: $line"
        }
    }
    return $log
}

proc logged {log name} {
    regsub -all {[][()\\.*+?^${}|]} $name {\\&} quoted
    if {![regexp -line "^$quoted\\s*=\\s*(\\S+)" $log -> number]
            || ![string is double -strict $number]} {
        error "startup: no value of $name in the ngspice log"
    }
    return $number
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
    global header netlist stdcells vdd vddDig cd rs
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
        "cdet det 0 $cd" \
        "rser det in $rs"] \n]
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
        release {lappend lines "vrst rst_s 0 pwl(0 $vddDig $release $vddDig [expr {$release + 10e-9}] 0)"}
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
set ramped {v(in) v(outp) v(outn) v(x1.col) v(vdd) v(x1.rst_h)}
set log [ngspice ramp [deck "startup supply ramp" \
    [list [common 1] [logic high 1] ".include $top" "$instance akari_fe"] \
    [list "save $ramped" \
        "tran 10n $stop 0 50n" \
        "print v(in)\[0\]" \
        "wrdata ramp.txt $ramped"]]]
if {abs([logged $log v(in)\[0\]]) > 1e-3} {
    error "startup: C_D starts at [logged $log v(in)\[0\]] V, not discharged"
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
set channel [open $top]
set text [read $channel]
close $channel
set probe [string map {
    ".subckt akari_fe in outp outn" ".subckt akari_fe_probe fb in outp outn"
    "xbank outp in" "xbank fb in"
    ".ends akari_fe" ".ends akari_fe_probe"} $text]
if {$probe eq $text || ![string match *akari_fe_probe*fb*in* $probe]} {
    error "startup: the probe copy of akari_fe did not take"
}
set channel [open akari_fe_probe.spice w]
puts $channel $probe
close $channel

# RESET-MODE LOOP
set log [ngspice follower [deck "startup follower loop" \
    [list [common 0] [logic high 0] ".include [file join $dir akari_fe_probe.spice]" \
        "x1 fb [lrange $instance 1 end] akari_fe_probe" \
        "vi outp fb dc 0 ac 0" \
        "ii 0 outp dc 0 ac 0"] \
    [list "op" "print all" "print $clamp" \
        "save v(outp) i(vi)" \
        "alter vi acmag=1" \
        "ac dec 40 1k 2g" \
        "alter vi acmag=0" \
        "alter ii acmag=1" \
        "ac dec 40 1k 2g" \
        "wrdata loop.txt ac1.v(outp) ac1.i(vi) ac2.v(outp) ac2.i(vi)"]]]
within "v(in) in follower mode" [logged $log in] 0.6 0.9
foreach node {outp outn in} {
    set difference [expr {[logged $log $node] - [dict get $ends $node]}]
    if {abs($difference) > 5e-3} {
        error [format "startup: the follower operating point has %s %.4f V, the ramp ended at %.4f V" \
            $node [logged $log $node] [dict get $ends $node]]
    }
}
set clampReset [logged $log $clamp]

set names {}
foreach {- name -} [regexp -all -inline -line {^([a-z0-9_.]+) = (\S+)$} $log] {
    if {$name ni {fb vdd vdd_dig clr_s inj_s rst_s code_s0 code_s1 code_s2 code_s3 vtest_src}} {
        lappend names $name
    }
}
if {[llength $names] < 50} {
    error "startup: the follower operating point gave only [llength $names] nodes"
}

lassign [measure::read_wrdata loop.txt 9] f v1r v1i i1r i1i v2r v2i i2r i2i
proc complex {re im} {
    return [lmap r $re i $im {list $r $i}]
}
lassign [measure::tian_loop_gain [complex $v1r $v1i] [complex $i1r $i1i] \
    [complex $v2r $v2i] [complex $i2r $i2i]] re im
set margin [measure::phase_margin $f $re $im]

# RUN MODE
# Plain op in run mode may find the solution with outp at the top rail, so the
# channel starts as a follower, is released and settles, and the operating
# point starts from node sets taken at the end of that transient.
set log [ngspice release [deck "startup release to run mode" \
    [list [common 0] [logic release 0] ".include $top" "$instance akari_fe"] \
    [list "save all" \
        "tran 10n [expr {$release + $runLength}] 0 50n" \
        "let last = length(time) - 1" \
        {*}[lmap name $names {string cat "print v($name)\[last\]"}]]]]
set nodes {}
foreach name $names {
    lappend nodes ".nodeset v($name)=[logged $log "v($name)\[last\]"]"
}
set channel [open nodeset.inc w]
puts $channel [join $nodes \n]
close $channel

set log [ngspice run [deck "startup run mode" \
    [list [common 0] [logic low 0] ".include $top" "$instance akari_fe" \
        ".include [file join $dir nodeset.inc]"] \
    [list "op" "print v(in) v(outp) v(outn) v(x1.col)" "print $clamp"]]]
within "v(in) in run mode" [logged $log v(in)] 0.6 0.9
within "outp in run mode" [logged $log v(outp)] 0.7 1.4
set clampRun [logged $log $clamp]
set vceRun [logged $log v(x1.col)]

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
puts [format "clamp_run_ua = %.6f" [expr {abs($clampRun)*1e6}]]
puts [format "clamp_reset_ua = %.3f" [expr {abs($clampReset)*1e6}]]
puts [format "vce_run_v = %.4f" $vceRun]
puts [format "cpu_s = %.1f" $cpuSeconds]
